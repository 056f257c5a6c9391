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

.ends lna_core
