sparam bench: two-port S-parameters, 50 ohm at rfin and out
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

* port 1, noiseless, and board coupling
Vport1 emf1 0 dc 0 ac 1
Rport1 emf1 port1 50 noisy=0
Cboard port1 rfin 10n

Xlna rfin out en vdd 0 lna

* The mixer load is left off, because port 2 stands in its place and the
* output impedance is wanted without it. The 1 uF block keeps the 50 ohm port
* off out's DC level and is part of the test set, not of the board.
Cblock out port2 1u
Rport2 port2 emf2 50 noisy=0
Vport2 emf2 0 dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Print the input's self-bias level. out's level is the rf bench's, since the
* load that sets it is missing here.
op
let rfin_dc = v(rfin)
echo "rfin_dc_v = $&rfin_dc"

save v(port1) v(port2)

* drive port 1, then the band edges and the impedance points
ac dec 40 10meg 3g
wrdata sparam_fwd.txt v(port1) v(port2)
set appendwrite
ac lin 1 50meg 50meg
wrdata sparam_fwd.txt v(port1) v(port2)
ac lin 1 100meg 100meg
wrdata sparam_fwd.txt v(port1) v(port2)
ac lin 1 1g 1g
wrdata sparam_fwd.txt v(port1) v(port2)
ac lin 1 2g 2g
wrdata sparam_fwd.txt v(port1) v(port2)
unset appendwrite

* drive port 2, port 1 terminated
alter vport1 acmag=0
alter vport2 acmag=1
ac dec 40 10meg 3g
wrdata sparam_rev.txt v(port1) v(port2)
set appendwrite
ac lin 1 50meg 50meg
wrdata sparam_rev.txt v(port1) v(port2)
ac lin 1 100meg 100meg
wrdata sparam_rev.txt v(port1) v(port2)
ac lin 1 1g 1g
wrdata sparam_rev.txt v(port1) v(port2)
ac lin 1 2g 2g
wrdata sparam_rev.txt v(port1) v(port2)
.endc
.end
