* lna_bias
.subckt lna_bias ib1 ib2 ibp en vdd vss

* constant-gm pair, built from M2's own finger
XMn1 nd nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one M2 finger at M2's current density, so its gm tracks gm2
XMc1 nb vdd nd vss sg13_lv_nmos w=2u l=0.13u ng=1 $ follower from vdd like M3, holds the unit's drain at out's DC level
XMn2 pg nb rs vss sg13_lv_nmos w=128u l=0.13u ng=64 $ K = 64; a large K drops most of the gate step across Rs and swamps DIBL
XRs rs vss vss rppd w=1u l=15.8u b=0 $ 4.2 kohm sets the unit's gm near 0.52 mS at tt
XMp1 nb pg vdd vdd sg13_lv_pmos w=32u l=1u ng=4 $ mirror, Vsg near 0.5 V at 57 uA
XMp2 pg pg vdd vdd sg13_lv_pmos w=32u l=1u ng=4 $ matches Mp1
XCpg pg vdd cap_cmim w=26u l=26u $ 1 pF holds Vsg of every PMOS against supply ripple
XCnb nb vss cap_cmim w=26u l=26u $ 1 pF filters the NMOS gate line

* start-up, off once nb rises
XMs1 sense enb vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 $ weak pull-up, under 0.5 uA when running, off in power-down
XMs2 sense nb vss vss sg13_lv_nmos w=0.3u l=4u ng=1 $ weak, so the kick lasts until nb is near 0.47 V and the loop starts fast at slow_cold
XMs3 pg sense nb vss sg13_lv_nmos w=1u l=1u ng=1 $ kicks current from pg into nb, off once sense falls

* power-down: both gate lines and the start-up held off
* Every hold hangs on the input inverter, the same as the core's, so that one threshold sets the mode.
XMe1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ input stage, the only load on en
XMe1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ input stage
XMe2n enabled enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ second stage for the PMOS hold
XMe2p enabled enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ second stage
XMh1 nb enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds the NMOS gates and the unit at zero current
XMh2 pg enabled vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ holds every PMOS gate at vdd
XMh3 sense enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ keeps Ms3 off, so no kick fights the holds

* output mirrors, one unit current per reference finger
XMo1 ib1 pg vdd vdd sg13_lv_pmos w=96u l=1u ng=12 $ 3 units: four 1.5 um M1r fingers at M2's density
XMo2 ib2 pg vdd vdd sg13_lv_pmos w=128u l=1u ng=16 $ 4 units into the four M2r fingers
XMo3 ibp nb vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ 4 units from the four Mpr fingers, same finger as Mn1

* routes to the references in the core
Xwib1 ib1 vss cparasitic c=20f $ about 150 um of Metal2
Xwib2 ib2 vss cparasitic c=20f $ about 150 um of Metal2
Xwibp ibp vss cparasitic c=20f $ about 150 um of Metal2

.ends lna_bias
