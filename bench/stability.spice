stability bench: Tian probe in the shunt-feedback loop
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/lna_core.spice
.include netlist/lna_bias.spice
.include netlist/lna_decap.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* supply through the bondwire
Vddx vddx 0 {vdd}
Lbond vddx vddb 1n
Rbond vddb vdd 0.63

* en held high by the digital core, through its output resistance
Ven enx 0 dc {vdd}
Ren enx en 1k

* 50 ohm source through the board capacitor
Vsrc emf 0 dc 0
Rsrc emf port 50 noisy=0
Cboard port rfin 10n

* leaves as in lna, with fb brought out to the probe
Xwrfin rfin 0 cparasitic c=15f
Xcore rfin fb out ib1 ib2 ibp en vdd 0 lna_core
Xbias ib1 ib2 ibp en vdd 0 lna_bias
Xdecap vdd 0 lna_decap

* probe: series voltage and shunt current injection at x
Vinj rfin x dc 0 ac 1
Vmeas x fb dc 0
Iinj 0 x dc 0 ac 0

* mixer load
XRload out 0 0 rppd w=2u l=7.47u b=0
XCload out 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfin) v(x) i(vmeas)

* with the 50 ohm source
ac dec 40 1meg 30g
wrdata stability_source_v.txt v(rfin) v(x) i(vmeas)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1meg 30g
wrdata stability_source_i.txt v(rfin) v(x) i(vmeas)

* with the input open
alter rsrc resistance=1e12
alter vinj acmag=1
alter iinj acmag=0
ac dec 40 1meg 30g
wrdata stability_open_v.txt v(rfin) v(x) i(vmeas)
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1meg 30g
wrdata stability_open_i.txt v(rfin) v(x) i(vmeas)
.endc
.end
