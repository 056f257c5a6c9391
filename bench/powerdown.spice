powerdown bench: current in power-down, wake-up after a long and a short sleep, a 1 GHz tone, then a wake on a slow en edge
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/lna_core.spice
.include netlist/lna_bias.spice
.include netlist/lna_decap.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* event times: long sleep from the operating point, wake, 20 us sleep, wake, tone
.param twake1=4u
.param tfall=34u
.param twake2=54u
.param ttone=84u
.param tedge=2n
.csparam tstop={ttone+50n}

* second run: long sleep from the operating point, then en rising over 10 us
.csparam tslowstart={twake1}
.csparam tslowedge=10u
.csparam tslowstop={twake1+36u}

* -30 dBm available at 1 GHz
.param ptone=-30
.param atone={sqrt(8*50*1e-3*pwr(10, ptone/10))}

* supply through the bondwire
Vddx vddx 0 {vdd}
Lbond vddx vddb 1n
Rbond vddb vdd 0.63

* en from a digital output on the on-die supply, through its output resistance
Vctl ctl 0 pwl(0 0 {twake1} 0 {twake1+tedge} 1 {tfall} 1 {tfall+tedge} 0 {twake2} 0 {twake2+tedge} 1)
Ben enx 0 v = v(vdd) * v(ctl)
Ren enx en 1k

* tone source, noiseless, and board coupling
Vsrc emf 0 dc 0 sin(0 {atone} 1g {ttone})
Rsrc emf port 50 noisy=0
Cboard port rfin 10n

* pad and route loads of the top level, fb tied to rfin at the pad
Xpad rfin 0 cparasitic c=31f
Xwrfin rfin 0 cparasitic c=15f

* leaves
Xcore rfin rfin out ib1 ib2 ibp en vdd 0 lna_core
Xbias bias1 bias2 biasp en vdd 0 lna_bias
Xdecap vdd 0 lna_decap

* probe the bias currents, positive as delivered
Vp1 bias1 ib1 0
Vp2 bias2 ib2 0
Vp3 ibp biasp 0

* Mark 32 time points a tone period while the tone runs. With only the step
* limit the solver can stride whole tone periods and sample the sine at one phase.
Vmark mark 0 pwl(0 0 31.25p 1 62.5p 0) td={ttone} r=0
Rmark mark 0 1k

* mixer load
XRload out 0 0 rppd w=2u l=7.47u b=0
XCload out 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(en) i(vddx) v(emf) v(rfin) v(xcore.stg) v(out) i(vp1) i(vp2) i(vp3)

* Remove the tables of an earlier run first, so a run that stops early leaves none.
shell rm -f powerdown_tran.txt powerdown_slow.txt

* Start from the operating point with en low. The board capacitor is open there, so
* rfin begins at its long-sleep level and the sleep current holds no charging of it.
let tend = 0
tran 1n $&tstop 0 20n
let tend = time[length(time)-1]
let stg = v(xcore.stg)
if tend > tstop - 1p
  wrdata powerdown_tran.txt v(en) i(vddx) v(emf) v(rfin) stg v(out) i(vp1) i(vp2) i(vp3)
else
  echo "powerdown: run stopped early, no table written"
end

* wake again from the long sleep, with en driven through its output resistance on a 10 us ramp
destroy all
let tslowend = tslowstart + tslowedge
alter @vctl[pwl] = [ 0 0 $&tslowstart 0 $&tslowend 1 ]
let tend = 0
tran 1n $&tslowstop 0 20n
let tend = time[length(time)-1]
let stg = v(xcore.stg)
if tend > tslowstop - 1p
  wrdata powerdown_slow.txt v(en) i(vddx) v(emf) v(rfin) stg v(out) i(vp1) i(vp2) i(vp3)
else
  echo "powerdown: slow-edge run stopped early, no table written"
end
.endc
.end
