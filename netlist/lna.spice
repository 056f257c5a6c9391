* lna
.subckt lna rfin out en vdd vss

* pad and its route
Xpad rfin vss cparasitic c=31f $ 60 um square pad on TopMetal2
Xwrfin rfin vss cparasitic c=15f $ 40 um of Metal5 to the core

* core, fb returned at the pad
Xcore rfin rfin out ib1 ib2 ibp en vdd vss lna_core

* bias and decoupling
Xbias ib1 ib2 ibp en vdd vss lna_bias
Xdecap vdd vss lna_decap

.ends lna
