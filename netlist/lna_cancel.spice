* lna_cancel
.subckt lna_cancel g2 g3 out r2 ibp vdd vss

* common source, 112 fingers of M2r
XM2 out g2 vss vss sg13_lv_nmos w=56u l=0.13u ng=28 $ quarter of M2, 4.4 mA and 46 mS in all
XM2b out g2 vss vss sg13_lv_nmos w=56u l=0.13u ng=28 $ quarter of M2
XM2c out g2 vss vss sg13_lv_nmos w=56u l=0.13u ng=28 $ quarter of M2
XM2d out g2 vss vss sg13_lv_nmos w=56u l=0.13u ng=28 $ quarter of M2
XM2r r2 r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ one finger of M2 at ib2

* follower
XM3 vdd g3 out vss sg13_lv_nmos w=80u l=0.13u ng=20 $ 17 mS at 1.8 mA, Vgs3 0.65 V keeps out near 0.55 V

* current source, 80 fingers of Mpr
XMp out gp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 $ quarter of Mp, 3.1 mA in all, leaves M3 1.8 mA for gm2/gm3 near 2.6
XMpb out gp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 $ quarter of Mp
XMpc out gp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 $ quarter of Mp
XMpd out gp vdd vdd sg13_lv_pmos w=40u l=0.3u ng=20 $ quarter of Mp
XMpr ibp ibp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ one finger of Mp at ibp

* Mp gate filter
XRBp ibp gp vdd rhigh w=0.5u l=50u b=0 $ 160 kohm
XCp gp vdd cap_cmim w=30u l=30u $ 1.4 pF plus Cgs of Mp, corner below 0.7 MHz

.ends lna_cancel
