iip3 bench: two tones at 840 and 860 MHz
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/lna_core.spice
.include netlist/lna_bias.spice
.include netlist/lna_decap.spice
.include netlist/lna.spice
.param vdd=1.2

* Keep these tolerances in the deck, where they override the configuration's
* reltol=1e-4. abstol stays at 1e-13, because at 1e-15 the first step fails with
* the extracted core at sf, 1.08 V, -40 C (timestep too small in a decap resistor).
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-13

* tone EMF for an available power per tone: P = A^2 / (8 Rs)
.param ptone=-40
.param atone={sqrt(8*50*1e-3*pwr(10, ptone/10))}

* supply through the bondwire
Vddx vddx 0 {vdd}
Lbond vddx vddb 1n
Rbond vddb vdd 0.63

* en held high by the digital core, through its output resistance
Ven enx 0 dc {vdd}
Ren enx en 1k

* two-tone source, noiseless, and board coupling
Vtone1 emf mid dc 0 sin(0 {atone} 840meg)
Vtone2 mid 0 dc 0 sin(0 {atone} 860meg)
Rsrc emf port 50 noisy=0
Cboard port rfin 10n

Xlna rfin out en vdd 0 lna

* mixer load
XRload out 0 0 rppd w=2u l=7.47u b=0
XCload out 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(emf) v(out)

* Settle 30 ns, then record two 50 ns periods of the 20 MHz tone spacing. The
* record starts 0.1 ns early, because the first stored step after the start time
* can be late by a picosecond or two. A 5 ps step gives the same IIP3 as 2 ps
* within 0.001 dB and takes 195 s instead of 440 s on the extracted core.
tran 5p 130n 29.9n 5p
wrdata iip3_hi.txt v(emf) v(out)

* second level 10 dB lower for the 3:1 slope
alterparam ptone=-50
reset
tran 5p 130n 29.9n 5p
wrdata iip3_lo.txt v(emf) v(out)
.endc
.end
