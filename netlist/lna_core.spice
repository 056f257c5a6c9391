* lna_core
.include netlist/lna_match.spice
.include netlist/lna_couple.spice
.include netlist/lna_cancel.spice

.subckt lna_core rfin fb out ib1 ib2 ibp vdd vss

* blocks
Xmatch rfin fb tap stg g1 vdd vss lna_match
Xcouple rfin tap stg g1 g2 g3 ib1 ib2 vdd lna_couple
Xcancel g2 g3 out ib2 ibp vdd vss lna_cancel

* M1n reference
XM1r ib1 ib1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ reference finger, four between the M1n quarters set 12:1
XM1rb ib1 ib1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ reference finger
XM1rc ib1 ib1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ reference finger
XM1rd ib1 ib1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ reference finger

* wire loads, Metal2 to Metal4 at 0.1 fF/um
Xwrfin rfin vss cparasitic c=10f $ 100 um to M1p, C1 and Rf2
Xwtap tap vss cparasitic c=5f $ 50 um to C2
Xwstg stg vss cparasitic c=10f $ 100 um to C3 and the M1 drains
Xwg1 g1 vss cparasitic c=30f $ 150 um plus the bottom plate of C1
Xwg2 g2 vss cparasitic c=80f $ 200 um across the M2 array plus the bottom plate of C2
Xwg3 g3 vss cparasitic c=10f $ 100 um to M3
Xwout out vss cparasitic c=20f $ 200 um across M2, M3 and Mp

.ends lna_core
