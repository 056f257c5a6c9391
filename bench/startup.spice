startup bench: bias, out and supply current after slow, fast, brown-out and paused supply ramps
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/lna_core.spice
.include netlist/lna_bias.spice
.include netlist/lna_decap.spice
.param vdd=1.2
.csparam vdd={vdd}
.options method=gear reltol=1e-4

* supply through the bondwire, shape set per run below
Vddx vddx 0 pwl(0 0 100u {vdd})
Lbond vddx vddb 1n
Rbond vddb vdd 0.63

* en from a digital output on the same ramp, through its output resistance, never above vdd
Ren vdd en 1k

* source, noiseless, and board coupling
Vsrc emf 0 dc 0
Rsrc emf port 50 noisy=0
Cboard port rfin 10n

* leaves, fb tied to rfin at the pad
Xcore rfin rfin out ib1 ib2 ibp en vdd 0 lna_core
Xbias bias1 bias2 biasp en vdd 0 lna_bias
Xdecap vdd 0 lna_decap

* probe the bias currents, positive as delivered
Vp1 bias1 ib1 0
Vp2 bias2 ib2 0
Vp3 ibp biasp 0

* mixer load
XRload out 0 0 rppd w=2u l=7.47u b=0
XCload out 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(out) i(vp1) i(vp2) i(vp3) i(vddx)
let vfinal = vdd

* Remove files of an earlier run first. A run that stops early writes nothing, so no stale file can pass for it.
shell rm -f startup_slow.txt startup_fast.txt startup_brownout.txt startup_pause.txt

* ramp in 100 us
destroy all
alter @vddx[pwl] = [ 0 0 100u $&vfinal ]
let tstop = 100u + 20u
let tend = 0
tran 10n $&tstop 0 20n
let tend = time[length(time)-1]
if tend > tstop - 1n
  wrdata startup_slow.txt v(vdd) v(out) i(vp1) i(vp2) i(vp3) i(vddx)
else
  echo "startup: slow run stopped early, no file written"
end

* ramp in 100 ns
destroy all
alter @vddx[pwl] = [ 0 0 100n $&vfinal ]
let tstop = 100n + 20u
let tend = 0
tran 1n $&tstop 0 2n
let tend = time[length(time)-1]
if tend > tstop - 1n
  wrdata startup_fast.txt v(vdd) v(out) i(vp1) i(vp2) i(vp3) i(vddx)
else
  echo "startup: fast run stopped early, no file written"
end

* drop to 0.4 V for 2 us after 20 us at vdd, 100 ns edges
destroy all
alter @vddx[pwl] = [ 0 0 1u $&vfinal 20u $&vfinal 20.1u 0.4 22.1u 0.4 22.2u $&vfinal ]
let tstop = 22.2u + 20u
let tend = 0
tran 10n $&tstop 0 10n
let tend = time[length(time)-1]
if tend > tstop - 1n
  wrdata startup_brownout.txt v(vdd) v(out) i(vp1) i(vp2) i(vp3) i(vddx)
else
  echo "startup: brown-out run stopped early, no file written"
end

* ramp at 0.1 V/us, pausing 10 us at 0.7 V
destroy all
let tresume = 17u + (vfinal - 0.7) * 10u
alter @vddx[pwl] = [ 0 0 7u 0.7 17u 0.7 $&tresume $&vfinal ]
let tstop = tresume + 20u
let tend = 0
tran 10n $&tstop 0 10n
let tend = time[length(time)-1]
if tend > tstop - 1n
  wrdata startup_pause.txt v(vdd) v(out) i(vp1) i(vp2) i(vp3) i(vddx)
else
  echo "startup: pause run stopped early, no file written"
end
.endc
.end
