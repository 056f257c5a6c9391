* lna
.subckt lna rfin out vdd vss

* pad route, 40 um of Metal5 beside the ESD-free pad
Xwrfin rfin vss cparasitic c=15f

* core, fb returned at the pad
Xcore rfin rfin out ib1 ib2 ibp vdd vss lna_core

* bias and decoupling
Xbias ib1 ib2 ibp vdd vss lna_bias
Xdecap vdd vss lna_decap

.ends lna
