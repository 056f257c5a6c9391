rf bench: S11, gain and noise figure
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/lna_core.spice
.include netlist/lna_bias.spice
.include netlist/lna_decap.spice
.include netlist/lna.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* supply through the bondwire
Vddx vddx 0 {vdd}
Lbond vddx vddb 1n
Rbond vddb vdd 0.63

* en held high by the digital core, through its output resistance
Ven enx 0 dc {vdd}
Ren enx en 1k

* source, noiseless, and board coupling
Vsrc emf 0 dc 0 ac 1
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

* Print the operating point from nodes only. Device figures are in the devices
* bench, because extraction renumbers the devices that a probe would name.
op
let vout = v(out)
echo "out_dc_v = $&vout"

* noise sweep, then the band edges; a one-point run makes only the spectrum plot
noise v(out) vsrc dec 40 10meg 3g
setplot noise1
wrdata rf_noise.txt inoise_spectrum
set appendwrite
noise v(out) vsrc lin 1 200meg 200meg
wrdata rf_noise.txt inoise_spectrum
noise v(out) vsrc lin 1 1g 1g
wrdata rf_noise.txt inoise_spectrum
noise v(out) vsrc lin 1 2g 2g
wrdata rf_noise.txt inoise_spectrum
unset appendwrite

* small-signal sweep and band edges
save v(port) v(rfin) v(out)
ac dec 40 10meg 3g
wrdata rf_ac.txt v(port) v(rfin) v(out)
set appendwrite
ac lin 1 50meg 50meg
wrdata rf_ac.txt v(port) v(rfin) v(out)
ac lin 1 200meg 200meg
wrdata rf_ac.txt v(port) v(rfin) v(out)
ac lin 1 1g 1g
wrdata rf_ac.txt v(port) v(rfin) v(out)
ac lin 1 2g 2g
wrdata rf_ac.txt v(port) v(rfin) v(out)
.endc
.end
