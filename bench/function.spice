function bench: supply ramp, settling, then a 1 GHz tone
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/lna_core.spice
.include netlist/lna_bias.spice
.include netlist/lna_decap.spice
.include netlist/lna.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* -30 dBm available; the 10 nF board capacitor charges at power-up, so the tone waits 10 us
.param ptone=-30
.param atone={sqrt(8*50*1e-3*pwr(10, ptone/10))}
.param ttone=10u

* supply ramp through the bondwire
Vddx vddx 0 pwl(0 0 1u {vdd})
Lbond vddx vddb 1n
Rbond vddb vdd 0.63

* en from a digital output on the same ramp, through its output resistance, never above vdd
Ren vdd en 1k

* tone source, noiseless, and board coupling
Vsrc emf 0 dc 0 sin(0 {atone} 1g {ttone})
Rsrc emf port 50 noisy=0
Cboard port rfin 10n

Xlna rfin out en vdd 0 lna

* Mark 64 time points a tone period while the tone runs. With only the 2 ns
* step limit the solver can stride whole tone periods and sample the sine at one
* phase, which turned a 15.7 dB gain into 20.4 dB at ff, 1.32 V, 85 C, wcs. A
* repeating pwl is used because ngspice drops the later edges of a fast pulse.
Vmark mark 0 pwl(0 0 15.625p 1 31.25p 0) td={ttone} r=0
Rmark mark 0 1k

* mixer load
XRload out 0 0 rppd w=2u l=7.47u b=0
XCload out 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vddx) i(vddx) v(emf) v(rfin) v(xlna.xcore.tap) v(xlna.xcore.stg) v(out)
tran 10p 10.04u 0 2n
let tap = v(xlna.xcore.tap)
let stg = v(xlna.xcore.stg)
wrdata function_tran.txt v(vddx) i(vddx) v(emf) v(rfin) tap stg v(out)
.endc
.end
