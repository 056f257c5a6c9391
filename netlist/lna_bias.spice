* lna_bias
.subckt lna_bias ib1 ib2 ibp vdd vss

* beta multiplier
XMn1 nb nb vss vss sg13_lv_nmos w=4u l=2u ng=1 $ unit device, long channel for low DIBL
XMn2 pg nb rs vss sg13_lv_nmos w=16u l=2u ng=4 $ four units, K = 4 sets gm of the unit to 1/R
XRs rs vss vss rppd w=1u l=24u b=0 $ 6.2 kohm sets 20 uA a branch at tt
XMp1 nb pg vdd vdd sg13_lv_pmos w=32u l=2u ng=4 $ Vsg near 0.5 V at 20 uA leaves Vds,sat for Mn2 at 1.08 V
XMp2 pg pg vdd vdd sg13_lv_pmos w=32u l=2u ng=4 $ matches Mp1
XCpg pg vdd cap_cmim w=26u l=26u $ 1 pF holds Vsg of every PMOS against supply ripple
XCnb nb vss cap_cmim w=26u l=26u $ 1 pF filters the NMOS gate line

* start-up, off once nb rises
XMs1 sense vss vdd vdd sg13_lv_pmos w=0.3u l=40u ng=1 $ weak pull-up, under 0.5 uA when running
XMs2 sense nb vss vss sg13_lv_nmos w=2u l=1u ng=1 $ overpowers Ms1 once nb reaches a Vgs
XMs3 pg sense nb vss sg13_lv_nmos w=1u l=1u ng=1 $ kicks current from pg into nb, reverse biased when running

* output mirrors, 2:1 from the branch current
XMo1 ib1 pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8 $ twice Mp2, sources 40 uA into M1r
XMo2 ib2 pg vdd vdd sg13_lv_pmos w=64u l=2u ng=8 $ twice Mp2, sources 40 uA into M2r
XMo3 ibp nb vss vss sg13_lv_nmos w=8u l=2u ng=2 $ twice Mn1, sinks 40 uA from Mpr

* routes to the references in the core
Xwib1 ib1 vss cparasitic c=20f $ about 150 um of Metal2
Xwib2 ib2 vss cparasitic c=20f $ about 150 um of Metal2
Xwibp ibp vss cparasitic c=20f $ about 150 um of Metal2

.ends lna_bias
