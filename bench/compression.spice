compression bench: one tone at 1 GHz and at 200 MHz, swept in level
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include netlist/lna_core.spice
.include netlist/lna_bias.spice
.include netlist/lna_decap.spice
.include netlist/lna.spice
.param vdd=1.2
.options method=gear reltol=1e-4

* tone EMF for an available power: P = A^2 / (8 Rs)
.param ptone=-30
.param atone={sqrt(8*50*1e-3*pwr(10, ptone/10))}
.param ftone=1g

* supply through the bondwire
Vddx vddx 0 {vdd}
Lbond vddx vddb 1n
Rbond vddb vdd 0.63

* en held high by the digital core, through its output resistance
Ven enx 0 dc {vdd}
Ren enx en 1k

* tone source, noiseless, and board coupling
Vsrc emf 0 dc 0 sin(0 {atone} {ftone})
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

* Remove files of an earlier run first, so that a run that stops early leaves no stale level.
shell rm -f compression_*.txt

* The coupling networks settle in 0.2 to 5 us, far longer than a run, so each
* level is a burst of 25 tone periods from the operating point, and the fit takes
* the last 10. The step limit of 64 points a period keeps the solver from
* striding whole periods at the small levels. A pwl marker as in the function
* bench does the same, but each of its edges restarts the step, which took 7
* times as long.
set levels = ( -30 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 )

* sweep at 1 GHz
let index = 0
foreach level $levels
  alterparam ptone=$level
  alterparam ftone=1g
  reset
  tran 15.625p 25n 14.9n 15.625p
  let index = index + 1
  wrdata compression_1g_{$&index}.txt v(emf) v(out)
end

* sweep at 200 MHz
let index = 0
foreach level $levels
  alterparam ptone=$level
  alterparam ftone=200meg
  reset
  tran 78.125p 125n 74.9n 78.125p
  let index = index + 1
  wrdata compression_200m_{$&index}.txt v(emf) v(out)
end
.endc
.end
