* lna_cancel
.subckt lna_cancel g2 g3 out r2 ibp vdd vss

* common source, 104 fingers, with its reference
XM2 out g2 vss vss sg13_lv_nmos w=52u l=0.13u ng=26 $ quarter of M2, 26 fingers instead of 28 to keep S11 at fast_hot once Rf1 grew
XM2b out g2 vss vss sg13_lv_nmos w=52u l=0.13u ng=26 $ quarter of M2
XM2c out g2 vss vss sg13_lv_nmos w=52u l=0.13u ng=26 $ quarter of M2
XM2d out g2 vss vss sg13_lv_nmos w=52u l=0.13u ng=26 $ quarter of M2
XM2r r2d r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ reference finger, four between the M2 quarters set 26:1
XM2rb r2d r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ reference finger
XM2rc r2d r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ reference finger
XM2rd r2d r2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ reference finger
XM2rx r2d vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ dummy gate on the reference's drain side, an off device in the shared diffusion
XM2rxb r2d vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ dummy
XM2rxc r2d vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ dummy
XM2rxd r2d vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ dummy
XM3r r2 vdd r2d vss sg13_lv_nmos w=6u l=0.13u ng=2 $ M3 replica with its gate at g3's DC level holds the M2r drains at out's DC level

* follower
XM3 vdd g3 out vss sg13_lv_nmos w=80u l=0.13u ng=20 $ 25 mS at 3.1 mA, gm2/gm3 near 2.3

* current source, 72 fingers, with its reference
XMp out gp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=18 $ quarter of Mp, 3.8 mA in all, leaves M3 3.1 mA
XMpb out gp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=18 $ quarter of Mp
XMpc out gp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=18 $ quarter of Mp
XMpd out gp vdd vdd sg13_lv_pmos w=36u l=0.3u ng=18 $ quarter of Mp
XMpr ibp ibp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ reference finger, four between the Mp quarters set 18:1
XMprb ibp ibp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ reference finger
XMprc ibp ibp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ reference finger
XMprd ibp ibp vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ reference finger
XMprx ibp vdd vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ dummy gate on the reference's drain side, an off device in the shared diffusion
XMprxb ibp vdd vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ dummy
XMprxc ibp vdd vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ dummy
XMprxd ibp vdd vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 $ dummy

* Mp gate filter
XRBp ibp gp vss rhigh w=0.5u l=50u b=0 $ 160 kohm
XCp gp vdd cap_cmim w=30u l=30u $ 1.4 pF plus Cgs of Mp, corner below 0.7 MHz

.ends lna_cancel
