* lna_match
.subckt lna_match rfin fb tap stg g1 vdd vss

* inverter
XM1n stg g1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 $ quarter of M1n, 48 fingers at 1.96 mA and 18 mS in all
XM1nb stg g1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 $ quarter of M1n
XM1nc stg g1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 $ quarter of M1n
XM1nd stg g1 vss vss sg13_lv_nmos w=18u l=0.13u ng=12 $ quarter of M1n
XM1p stg rfin vdd vdd sg13_lv_pmos w=112u l=0.13u ng=28 $ 16 mS at Vsg 0.63 V, puts stg near 0.57 V

* Rf2, seven units in parallel
XRf2a fb tap vss rppd w=4u l=1.43u b=0 $ 110 ohm unit, Rf2 = 15.8 ohm, gm1 Rf2 near 0.53
XRf2b fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2c fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2d fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2e fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2f fb tap vss rppd w=4u l=1.43u b=0 $ unit
XRf2g fb tap vss rppd w=4u l=1.43u b=0 $ unit

* Rf1, four units in series
XRf1a tap rf1a vss rppd w=4u l=1.6u b=0 $ unit, Rf1 near 480 ohm, raised from 441 ohm to hold the gain at slow_hot with the drawn core's risers and rails
XRf1b rf1a rf1b vss rppd w=4u l=1.6u b=0 $ unit
XRf1c rf1b rf1c vss rppd w=4u l=1.6u b=0 $ unit
XRf1d rf1c stg vss rppd w=4u l=1.6u b=0 $ unit

.ends lna_match
