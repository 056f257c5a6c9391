* lna_match
.subckt lna_match rfin fb tap stg g1 enb r3 vdd vss

* inverter
XM1n stg g1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 $ quarter of M1n, 48 fingers at 1.96 mA and 18 mS in all
XM1nb stg g1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 $ quarter of M1n
XM1nc stg g1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 $ quarter of M1n
XM1nd stg g1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 $ quarter of M1n
XM1p stg rfin vp vdd sg13_lv_pmos w=112u l=0.13u ng=28 $ 16 mS at Vsg 0.63 V, puts stg near 0.57 V

* M1p's supply switch, open in power-down
* Nothing else stops M1p, which would charge the 10 nF board capacitor toward vdd and leave
* rfin 0.35 to 0.5 V away from its operating level, so the wake-up would take 11 to 13 us.
XMsw vp enb vdd vdd sg13_lv_pmos w=396u l=0.2u ng=18 $ quarter of 1584 um in 22 um fingers; the channel is 2.45 ohm at tt and 3.44 ohm at slow_hot, plus about 0.5 ohm of metal, for 0.12 dB of gain at slow_hot; l=0.2 keeps its leakage near 0.2 uA
XMswb vp enb vdd vdd sg13_lv_pmos w=396u l=0.2u ng=18 $ quarter
XMswc vp enb vdd vdd sg13_lv_pmos w=396u l=0.2u ng=18 $ quarter
XMswd vp enb vdd vdd sg13_lv_pmos w=396u l=0.2u ng=18 $ quarter

* rfin hold in power-down
XMhp rfin rfin vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 $ diode, Vsg at its 0.3 uA near M1p's at 2 mA, so rfin sleeps near its operating level
XMhn rfin enb hn1 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ quarter of a 0.3 uA sink into r3, which is vss in power-down and vdd when enabled
XMhnb hn1 enb hn2 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ quarter
XMhnc hn2 enb hn3 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ quarter
XMhnd hn3 enb r3 vss sg13_lv_nmos w=0.15u l=10u ng=1 $ quarter

* Rf2, seven units in parallel
XRf2a fb tap vss rppd w=4u l=1.43u b=0 $ 110 ohm unit, Rf2 = 15.8 ohm, gm1 Rf2 near 0.53
XRf2b fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2c fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2d fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2e fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2f fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2g fb tap vss rppd w=4u l=1.43u b=0 $ unit

* Rf1, four units in series
XRf1a tap rf1a vss rppd w=4u l=1.69u b=0 $ unit, Rf1 near 500 ohm, raised from 441 ohm to hold the gain at slow_hot with the drawn core's wiring and M1p's supply switch
XRf1b rf1a rf1b vss rppd w=4u l=1.69u b=0 $ unit
XRf1c rf1b rf1c vss rppd w=4u l=1.69u b=0 $ unit
XRf1d rf1c stg vss rppd w=4u l=1.69u b=0 $ unit

* rfin precharge at power-up
* After a supply ramp the 10 nF board capacitor would charge through Rf alone, and stg
* moved up to 8 mV 9 us later at the fast, hot crossings. A diode pulls rfin up to near
* M1p's Vsg until q has charged. Once off, it costs about 0.12 dB of S11 at fast_hot.
XMct q vss qm vdd sg13_lv_pmos w=0.3u l=20u ng=1 $ half of a weak pull-up 40 um long, q reaches vdd about 4 us after the ramp
XMctb qm vss vdd vdd sg13_lv_pmos w=0.3u l=20u ng=1 $ half, two in series so that the pair fits under Ct
XCt q vss cap_cmim w=36u l=18.8u $ 1 pF holds q low while vdd ramps, long and low to fit below the vdd strap
XMcs pc q vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 $ twice the diode, so it drops little of the precharge
XMcd rfin rfin pc vdd sg13_lv_pmos w=21u l=0.13u ng=6 $ 21 um leaves 1.8 mV of stg movement at ff 1.32 V 85 C wcs; 24 um gave 1.6 mV for 0.01 dB more S11 at fast_hot

.ends lna_match
