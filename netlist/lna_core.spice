* lna_core
.include netlist/lna_match.spice
.include netlist/lna_couple.spice
.include netlist/lna_cancel.spice

.subckt lna_core rfin fb out ib1 ib2 ibp en vdd vss

* blocks
Xmatch rfin fb tap stg g1 enb r3 vdd vss lna_match
Xcouple rfin tap stg g1 g2 g3 ib1 ib2 r3 vss lna_couple
Xcancel g2 g3 out ib2 ibp vdd vss lna_cancel

* M1n reference
XM1r ib1 ib1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ reference finger, four between the M1n quarters set 12:1
XM1rb ib1 ib1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ reference finger
XM1rc ib1 ib1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ reference finger
XM1rd ib1 ib1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ reference finger

* dummy gates beside the M1r drains
* Each reference shares the diffusion of its quarters, so the dummy on its drain side is an off device from ib1
* to vss that LVS extracts; the dummy on its source side is shorted and dropped.
XM1rx ib1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ dummy
XM1rxb ib1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ dummy
XM1rxc ib1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ dummy
XM1rxd ib1 vss vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ dummy

* RB3 driver, so that M3's gate falls with en
* A switch on g3 alone would leave RB3 drawing 14 to 24 uA from vdd in power-down.
XMe1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input stage, the only load on en; enb also drives M1p's switch and the rfin hold
XMe1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ input stage
XMe2n r3 enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pulls g3 down through RB3 in power-down
XMe2p r3 enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ under 1 kohm on, small beside RB3's 84 kohm

.ends lna_core
