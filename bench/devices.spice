devices bench: operating point of the inverter, M2 and M3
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
Vsrc emf 0 dc 0
Rsrc emf port 50 noisy=0
Cboard port rfin 10n

Xlna rfin out en vdd 0 lna

* mixer load
XRload out 0 0 rppd w=2u l=7.47u b=0
XCload out 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1

* Device probes name the schematic's instances, which extraction renumbers.
* Run this bench with --schematic only, and list each new instance below.
set match = xlna.xcore.xmatch
set cancel = xlna.xcore.xcancel
set m1n = ( xm1n xm1nb xm1nc xm1nd )
set m1p = ( xm1p )
set m2 = ( xm2 xm2b xm2c xm2d )
set m3 = ( xm3 )
set mp = ( xmp xmpb xmpc xmpd )

op

* sum over the instances of each device
let gm1 = 0
foreach name $m1n
  let gm1 = gm1 + @n.{$match}.{$name}.nsg13_lv_nmos[gm]
end
let inverter = 0
foreach name $m1p
  let gm1 = gm1 + @n.{$match}.{$name}.nsg13_lv_pmos[gm]
  let inverter = inverter + abs(@n.{$match}.{$name}.nsg13_lv_pmos[ids])
end
let gm2 = 0
let i2 = 0
foreach name $m2
  let gm2 = gm2 + @n.{$cancel}.{$name}.nsg13_lv_nmos[gm]
  let i2 = i2 + @n.{$cancel}.{$name}.nsg13_lv_nmos[ids]
  let vds2 = @n.{$cancel}.{$name}.nsg13_lv_nmos[vds]
end
let gm3 = 0
let i3 = 0
foreach name $m3
  let gm3 = gm3 + @n.{$cancel}.{$name}.nsg13_lv_nmos[gm]
  let i3 = i3 + @n.{$cancel}.{$name}.nsg13_lv_nmos[ids]
end

let ip = 0
foreach name $mp
  let ip = ip + abs(@n.{$cancel}.{$name}.nsg13_lv_pmos[ids])
end

* print in mS, mA and V; the supply current from the op sizes wires only, never the power
let gm1_ms = gm1 * 1000
let gm2_ms = gm2 * 1000
let gm3_ms = gm3 * 1000
let i3_ma = i3 * 1000
let i2_ma = i2 * 1000
let ip_ma = ip * 1000
let supply_ma = -i(vddx) * 1000
let inverter_ma = inverter * 1000
let vout = v(out)
echo "gm1_ms = $&gm1_ms"
echo "gm2_ms = $&gm2_ms"
echo "gm3_ms = $&gm3_ms"
echo "i3_ma = $&i3_ma"
echo "i2_ma = $&i2_ma"
echo "ip_ma = $&ip_ma"
echo "supply_ma = $&supply_ma"
echo "inverter_ma = $&inverter_ma"
echo "m2_vds_v = $&vds2"
echo "out_dc_v = $&vout"
.endc
.end
