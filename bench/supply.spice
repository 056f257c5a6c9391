supply bench: supply-to-output gain against signal gain
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/lna_core.spice
.include netlist/lna_bias.spice
.include netlist/lna_decap.spice
.include netlist/lna.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* supply driven outside the bondwire
Vddx vddx 0 dc {vdd} ac 0
Lbond vddx vddb 1n
Rbond vddb vdd 0.63

* en held high by the digital core, through its output resistance
Ven enx 0 dc {vdd}
Ren enx en 1k

* input terminated in the 50 ohm source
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
save v(vddx) v(rfin) v(out)

* signal path
ac dec 40 10meg 3g
wrdata supply_signal.txt v(rfin) v(out)
set appendwrite
ac lin 1 2g 2g
wrdata supply_signal.txt v(rfin) v(out)
unset appendwrite

* supply path, input source quiet
alter vsrc acmag=0
alter vddx acmag=1
ac dec 40 10meg 3g
wrdata supply_vdd.txt v(vddx) v(out)
set appendwrite
ac lin 1 2g 2g
wrdata supply_vdd.txt v(vddx) v(out)
.endc
.end
