Design failures
===============

Each entry gives what failed, the cause, and the fix. Entries are in the order they were met. Every figure comes from the schematic. Where an entry names no signoff run, its figures come from plain ngspice runs of copies of the named testbench made while designing, which are not kept.

Core gain below the limit in the first cut
------------------------------------------
The first core gave 13.0 dB at low frequency and 11.85 dB at 2 GHz (rf testbench at tt, schematic), below the 12 dB limit. The inverter's output resistance cut the stage gain to -4.75, and the coupling capacitors lost signal: C1 at 1.35 pF passed 0.83 of rfin to M1n, and C2 at 5 pF passed 0.84 of the tap to M2. C1 was raised to 4.1 pF, C2 to 15 pF, gm1 to about 32 mS (1.85 mA), Rf1 + Rf2 to 398 ohm with Rf2 at 13.7 ohm, which gave 15.0 dB at low frequency and 13.7 dB at 2 GHz.

Longer inverter channels
------------------------
M1n at L = 0.2 um lost gm1n for no gain in stage gain, and M1p at L = 0.2 um added capacitance at stg. Both were returned to 0.13 um.

Wide long-channel PMOS source
-----------------------------
Mp at L = 0.5 um needed 380 um of width, and its drain capacitance loaded out. It was moved to L = 0.3 um at about 20 uA/um.

Bias mirror PMOS short of headroom
----------------------------------
With Mp1 and Mp2 of the beta multiplier at 8/2 um, their Vsg at 33 uA was 0.8 V, too much to leave Mn2 in saturation at 1.08 V. They were widened to 32 um, which brought Vsg to 0.51 V at tt.

Start-up leg drawing current when running
-----------------------------------------
The always-on pull-up of the start-up circuit (Ms1) at L = 20 um drew 0.54 uA at tt and 0.9 uA at ff, -40 C. Lengthening it to 40 um brought that to 0.15 to 0.45 uA with the same start-up at every corner.

Noise table not written by the rf testbench
-------------------------------------------
The rf deck's `save` list named only node voltages, so the noise analysis kept no `onoise_spectrum` and every noise table was missing. The deck now saves vectors only for the ac analyses. The single-point noise runs also make no integrated-noise plot, so plot names such as noise5 did not exist. The deck now writes each single-point table from the current plot.

Noise and ac sweeps on different grids
--------------------------------------
ngspice spreads `ac dec 40 10meg 3g` to end on 3 GHz, while `noise` steps by exactly 10^(1/40), so no noise point except 10 MHz had an ac row to refer the output noise to the source. The noise figure is now taken from `inoise_spectrum`, which the noise analysis itself refers to the source EMF.

IM3 leakage from settling drift
-------------------------------
The -40 dBm level of the iip3 testbench failed its 3:1 slope check (IM3 moved 14.5 dB for 10 dB of input) because out still drifted by millivolts from the coupling networks' settling, and a plain DFT leaked that ramp into the IM3 bins at the level of a -85 dBc product. The tones are now fitted together with a quadratic baseline, which gives a slope of 3.04 at tt.

Tone met an unsettled input in the function testbench
-----------------------------------------------------
With the tone at 6 us, stg still moved 15 mV in the last 500 ns before it. At power-up the 10 nF board capacitor charges through Rf1 + Rf2 and the source, not through the matched 50 ohm, so it settles with a time constant near 1.5 us instead of 1 us. The tone now starts at 10 us, where rfin, tap and stg move less than 1.5 mV in 500 ns at tt and slow_cold.

Canceller current ratio above the stretch goal
----------------------------------------------
The stretch goal asks for a canceller current of at most 0.7 times that of an Rf2 = 0 design of equal NF. Three attempts were made in the sizing script (`python3 -m lna.sizing`), and all three miss. Every figure below comes from the script's model, not from a simulation of the circuit. The row prints the figure of attempt 2, the lowest one from a comparison at equal NF and equal linearity with the chosen Rf2.

Attempt 1 gave both designs the same gm/Id and gave a ratio of 1.41 (current_ratio_equal_gm_id). Rf2 adds noise and lowers the signal at the tap, so the Rf2 = 0 design reaches the same NF with less gm2. With M2's overdrive scaled down by the tap swing the ratio was 1.04 (current_ratio_scaled_overdrive), but NF was not solved again, and by the fit of attempt 2 that M2 is 1.04 dB less linear than the reference's, so it is not an equal-linearity comparison.

Attempt 2 compared the two designs at equal NF and at equal IIP3 of M2, which is where "A Power-Efficient Noise Canceling Technique Using Signal-Suppression Feed-forward for Wideband LNAs", Section 3, places the saving. A square law with mobility degradation could not be used. One ngspice run of an M2 finger (sg13_lv_nmos, 2 by 0.13 um, tt, 27 C, Vds of 0.49 V, the deck `tests/cases/sizing_m2_finger.spice`) shows g3 positive at every gm/Id above the sweet spot near 7.8 /V, where that model makes it negative. The script therefore uses g3/gm = 0.110 gm/Id (gm/Id - 7.88), fitted to that run within 10% from 8.5 to 16 /V. At the chosen gm/Id of 11 /V, M2 alone sets an IIP3 of +14.1 dBm. The tap swing of 0.71 lets this M2 distort 2.7 times more than the reference's for the same IIP3. The reference reaches the same IIP3 at a gm/Id of 9.25 /V, which costs it only 19% more current per unit of gm, while the split design needs 41% more gm2 (49.2 against 35.0 mS) for the same NF. The canceller currents are 4.97 and 4.28 mA, a ratio of 1.16 (current_ratio).

Attempt 3 swept gm1 Rf2 from 0.01 to 1.99 in steps of 0.01 with the comparison of attempt 2, and sized each point to the hot NF budget like the chosen design but without the gm2 ceiling. The ratio rises steadily with Rf2, from 1.003 at Rf2 = 0.5 ohm, the first step (current_ratio_best_rf2), to 1.43 at gm1 Rf2 = 0.47. From 0.48 to 0.91 the reference would need a gm/Id below the fit, and a reference at the sweet spot, which draws the most that such a reference can, still bounds the ratio to at least 1.33. Above 0.91 the hot NF budget is out of reach. The least ratio therefore lies at Rf2 going to 0, where the two designs become one and the ratio is 1.

The goal is out of reach in this architecture under the script's model, because at equal NF the noise of Rf2 and the smaller tap signal cost more gm2 than the relaxed linearity saves in overdrive. The fit holds at tt only. The same deck with the ss and ff sections puts the sweet spot at 8.71 and 7.55 /V. Only M2's distortion is counted, not that of M3 or Mp.

M2 mirror error from its drain voltage (design review R11)
----------------------------------------------------------
M2r's drain sits at its Vgs while M2's sits at out. With L = 0.13 um the drain-induced barrier lowering made I2 run 12% low at slow_cold and 7% high at fast_hot, so M3's current (the small difference I2 + I_load - Ip) ran from 0.57 to 2.42 mA and the gain at slow_cold fell to 12.23 dB at 2 GHz. A servo that held M2r's drain at a filtered copy of out held I2 within 2%, but the loop through M2 and out has a second stable state with M2 off and out near vdd. At slow_cold the function testbench found out at 0.99 V 4 us after the ramp and a gain of 10.76 dB, so the servo was not taken. The mirror error itself stays open for the corners step.

Mp ratio against linearity at slow_cold
---------------------------------------
Without the servo, fewer Mp fingers raise M3's current and gm3, which lifts the out pole and the gain at slow_cold. At 72 fingers the gain at slow_cold rose to 12.67 dB (rf testbench, schematic), but out fell to 0.41 V and the iip3 testbench's slope check failed at slow_cold: IM3 moved 30.51 dB for 10 dB of input. A rerun with half the time step, a tenth of the tolerance and twice the settling gave the same IM3 within 0.01 dB, and a third level at -50 dBm gave IIP3 within 0.1 dB of the -40 dBm figure, so the excess slope is the circuit's fifth-order term at -30 dBm, not numerical error. Mp now has 80 fingers, which gives 12.56 dB of gain and a slope of 3.048 at slow_cold. Both margins are thin and are carried into the corners step.


Constant-gm unit of long channel
--------------------------------
The first bias held 1/R for its own 4/2 um unit, not for the 0.13 um fingers of M1n and M2 that mirror it, so gm2 ran 32 / 45 / 60 mS at slow_cold / tt / fast_hot (a spread of 1.85). A bias-only run at slow_cold, slow_hot, tt and fast_hot, reading the gm of one M2 finger at 0.5 V of drain voltage, gave these spreads (largest gm over smallest):

.. list-table::
   :header-rows: 1

   * - Constant-gm unit
     - gm2 spread
   * - 4/2 um unit, K = 4 (the first bias)
     - 1.68
   * - one M2 finger, K = 4, rppd source resistor
     - 1.54
   * - one M2 finger, K = 16
     - 1.43
   * - one M2 finger, K = 64
     - 1.39
   * - one M2 finger, K = 64, with a resistor lowering the unit's drain by 0.2 V
     - 1.60

A short-channel unit does not hold gm = 2 (1 - 1/sqrt K) / R, and the DIBL between the diode and the K device moves it further. A large K puts most of the gate step across Rs, where it no longer depends on the devices. A resistor in the diode's drain moved the unit's drain away from the K device's at fast_hot and was dropped. In the whole LNA the spread was 1.54 with K = 64, because M2 sits at out (0.37 to 0.66 V) while M2r and the unit sat at their own Vgs (0.58 to 0.70 V).

Reference drains away from out's level
--------------------------------------
The fix is a replica of the follower. M3r, an M3 finger at M3's current density with its gate on vdd (g3's DC level), sits between the M2r gates and their drains, so the M2r drains rest at vdd - Vgs3 like out. In the bias, Mc1 does the same for the unit's drain. Neither is a loop that can hold a second state: M3r is a cascode inside the diode connection of M2r. With both, gm2 is 50.5 / 51.1 / 58.8 / 68.0 mS at slow_hot / slow_cold / tt / fast_hot, a spread of 1.35, from a bias operating-point run of the whole LNA on the schematic (netlists of the commit that adds M3r). At fast_hot, out (0.64 V) rises above M2r's Vgs (0.58 V), and M3r leaves the M2r drains there, so M2 runs about 5% high at fast_hot, where the gain has margin.

Gain at slow_hot limited by the stage output
---------------------------------------------
With gm2 at 50 mS at slow_hot the gain there was 13.11 dB (rf testbench, schematic), 0.2 dB short of the 13.3 dB wanted before drawing. The stage output stg falls from 5.79 to 5.22 times the input between 100 MHz and 2 GHz at slow_hot, so the loss is in the inverter's own pole, not in the canceller. Three changes were tried at slow_hot: M3 at 112 um and then 120 um (out rose by 0.03 to 0.04 V, but the gain fell by 0.13 to 0.2 dB from the larger gate on g3), M2 at L = 0.16 um (gds2 fell by only 1%, because M2 sits near its saturation edge, not in DIBL, and the gain fell by 0.03 dB), and 128 M2 fingers at a higher Rs (the inverter's current fell with the unit current, and the gain fell by 0.3 dB). The change that worked is a longer Rf unit (1.33 um, Rf1 = 416 ohm, Rf2 = 14.8 ohm), which gave 13.34 dB at slow_hot with S11 at -12.26 dB, and 72 Mp fingers, which raise M3's current.

Gain lost to the drawn core's wiring
------------------------------------
On the first extracted core the gain at slow_hot fell from 13.34 to 12.68 dB (rf testbench, extracted core), 0.12 dB under the 12.8 dB planned for the drawn core. The extraction put 46 fF on stg, 79 fF on out and 26 fF on g3, against the 10, 20 and 10 fF estimated in the schematic. Most of it lies inside the transistor cells and under C3's bottom plate, and the wire edges dominate the rest, so a denser route only recovered 0.045 dB (M1p beside the stg spine, drain bars of 0.3 um). The Rf unit was lengthened again, to 1.43 um (Rf1 = 441 ohm, Rf2 = 15.8 ohm), which gives 12.85 dB at slow_hot with S11 at -11.41 dB at fast_hot on the extracted core.

Function testbench sampling its tone at one phase
-------------------------------------------------
At the crossing ff, 1.32 V, 85 C with wcs passives the function testbench gave 20.39 dB of gain, while the rf testbench gave 15.72 dB at 1 GHz (crossings run, extracted core). The transient's only step limit was 2 ns, and there the solver strode whole periods of the 1 GHz tone, so the source itself showed 1.5 mV peak to peak instead of 40 mV and both fitted amplitudes were noise. A pulse source outside the circuit was tried first, but ngspice kept only its first edge as a time point and the steps stayed near 80 ps. A repeating pwl source outside the circuit now marks 64 time points a tone period from the tone's start, and the measurement refuses a fit window with fewer than 16 samples a period. Even where the coarse steps had not locked to the tone, they read the gain 0.14 dB low at tt (15.07 against 15.21 dB, with the rf testbench at 15.21 dB at 1 GHz). The crossing now gives 15.73 dB (`signoff sim` of the crossings configuration, function testbench).

iip3 testbench too slow on the extracted core
---------------------------------------------
With lna_core extracted, one iip3 run at tt took 440 s with a 2 ps step (against about 60 s on the schematic), so the 16 iip3 runs of the corners and the mismatch samples would have taken about two hours of simulation. The same run with a 5 ps step took 195 s and gave the same IIP3 within 0.001 dB and the same numerical floor within 0.01 dB, at tt (0.762 dBm, floor 44.4 dB under the IM3) and at slow_cold (-1.740 dBm, 45.6 dB) (`signoff sim` of a copy of the configuration, iip3 testbench, extracted core). The testbench now steps at 5 ps. The deck's own reltol=1e-6 and vntol=1e-9 stay. Its abstol rose from 1e-15 to 1e-13 A, because at sf, 1.08 V, -40 C the extracted core stopped at 1 fs with a time step too small in a decoupling resistor, and the change moves IIP3 at tt by 0.0003 dB.

IIP3 floor set by the fit, not the solver
-----------------------------------------
A third iip3 transient with the tones off read a floor of -258 dB, because the circuit then sits at DC, so it showed nothing about the runs with tones. The floor is now read in each recorded level at the empty bins beside the IM3, where a response periodic in 50 ns has no product. There the old fit itself set the floor at -171 dB at tt and -162 dB at slow_cold, only 21 to 25 dB under the -50 dBm IM3, because of its linear resampling and of products left out of the fit leaking into its baseline. The fit now resamples with a cubic spline and fits every multiple of 20 MHz up to 5 GHz with a cubic baseline, which puts the floor at -187 to -191 dB, 42 to 46 dB under the IM3 at the corners (iip3 testbench, extracted core).

Model capacitors and noise that ngspice did not see
---------------------------------------------------
Two constructs of the first model compiled with OpenVAF and loaded into ngspice 45 without an error, but did nothing. A capacitor written as `ddt(V(out, vss))` added no admittance, so every capacitor of the model now takes the derivative of a variable that holds the node voltage. A noise node whose branch was written to ground alone (`I(u) <+ V(u)`) lost its noise in .noise wherever a `ddt` or a pole state followed it. The rising part of the noise current is therefore a flicker source of exponent -2, and the node of the quadrature term has its branch written to vss, which a closed-form test of the compiled model checks (tests of the model, behind 50 ohm plus 8 nH).

Model fit stopped on the planted pad fault
------------------------------------------
The first `signoff run` with the fault entry on model_s11 did not count it as caught, because the model testbench stopped at fast_hot on the faulted copy: the output admittance fit missed its bound (weighted error 0.0134 against 0.01 with two real poles). A third real pole fixed the output, but then the transconductance (0.0088 against 0.005) and the supply coupling (0.0129 against 0.01) missed, and more real poles met the bounds only with branches of 1e5 to 1e6 that cancel. The 31 pF on rfin puts a resonance near 300 MHz into these responses, which real poles cannot follow. With pole pairs in the fit every block meets its bound with sound branches, and the faulted copy runs to the end with the model's S11 at -0.03 to -0.05 dB, so the row fails as it must.

Model input that did not see the load
-------------------------------------
The first model fitted the input admittance, the output admittance and the transconductance with the mixer load in place, and had no path from out back to the input. The transistors' reverse admittance at 1 GHz is -0.53 mS and -142 fF at tt, and the magnitude of S12 S21 reaches 0.087 at 1 GHz. Into loads that the fit did not see, the model's gain into 50 ohm was 0.46 to 0.54 dB high, and with about 2 pF more at out the transistors' S11 moved to -16.39 dB while the model's stayed at -12.06 dB (model testbench at the four corners, figures gain_other_load_error_db and s11_other_load_error_max_db). A reverse admittance was tried first with real poles alone. The unloaded input and output admittances then reached the error bound only with branches of opposite sign that cancel at one pole (8.6 kS on the input, 357 S on the output), so it was not taken.

The data have complex pole pairs between 300 and 450 MHz. The rational fit now takes pole pairs, and rejects a fit whose branches exceed 100 times the data at their pole's rate. The model is a two-port in Y parameters, fitted from the signal run and a run that drives out, with the board capacitor and the source removed. Its reverse path first gave the DC loop through the compressed transconductance a second operating point (out at -54 V), which ngspice found at slow_cold, where the two-tone run stopped with a time step too small. The reverse path is now cut off below 10 kHz, which moves it by 0.1% at 10 MHz. Into 50 ohm the gain error is now at most 0.01 dB and with 2 pF more at out the S11 error at most 0.1 dB (model testbench at the four corners).

Model two-tone sweep beyond its level limit
-------------------------------------------
After the model became a two-port, `make sweeps` stopped at two tones of -10 dBm with a time step too small in the load resistor. That level is beyond the model's stated limit (a peak of about 0.12 V at rfin, two tones of -20 dBm), where the fifth-order polynomial folds back instead of saturating. The sweep now stops at -20 dBm a tone, and the record says why.

Slow bias start after en rises
------------------------------
The first power-down bias started 2.04 us after en rose at slow_cold (powerdown testbench, schematic). Ms2 (2/1 um) ended the start-up kick when nb had reached only 0.33 V, and the loop then crept up in weak inversion. Ms2 is now 0.3/4 um, so the kick lasts until nb is near 0.47 V, and the bias starts within 0.32 us at every corner. While running, sense stays at or below 34 mV at every corner, so Ms3 stays off.

Wake-up from the long sleep beyond 10 us
----------------------------------------
With nothing to stop M1p in power-down, it charged the 10 nF board capacitor until rfin sat at 0.90 V at slow_cold, 1.11 V at tt and 1.24 V at fast_hot, against 0.39 to 0.72 V in operation. From there rfin must slew and then settle through the board capacitor with a time constant of 1.8 to 2.2 us, and stg, which moves 2.2 times as much as rfin at these frequencies, was the last node inside 5 mV. The wake-up took 11.0 / 13.1 / 12.5 / 9.1 us at tt / slow_cold / slow_hot / fast_hot (powerdown testbench, schematic). The bias block cannot hold rfin, so the mend is in the core. Four variants were simulated on copies of the schematic:

- A transmission gate between the tap and Rf1 with a resistive hold on rfin woke in 3.9 to 8.6 us, but its 85 to 110 ohm mid-rail resistance sat in the feedback, S11 lost up to 0.4 dB, NF rose by 0.09 to 0.24 dB, and the iip3 testbench failed its 3:1 slope check at tt. It was not taken.
- A PMOS switch in M1p's source with a resistive divider on rfin woke in 6.7 to 9.7 us, depending on the divider ratio, because a fixed fraction of vdd cannot follow rfin's operating level (0.37 to 0.54 of vdd over the corners). The divider also needed about 1000 um of rhigh.
- The same switch at l = 0.13 um with its source side pulled to vss leaked 6.0 uA at fast_hot, because the whole supply then stands across it. At l = 0.2 um the leakage fell to about 1 uA.
- A resistor in the switch's gate, to turn M1p on only after the bias, gave no shorter wake-up.

The switch now in lna_match is 1600 um at l = 0.2 um. Its side toward M1p is pulled to vss in power-down, and rfin is held by a small PMOS diode and a 0.3 uA sink, so it sleeps at vdd less about one Vsg, as it runs. The wake-up is 4.7 / 6.0 / 5.7 / 6.8 us and the sleep current 0.53 / 0.41 / 0.37 / 3.07 uA at tt / slow_cold / slow_hot / fast_hot (powerdown testbench, schematic). The switch's resistance in M1p's source cost 0.10 dB of gain and 0.04 dB of NF at slow_hot on the schematic, and improved S11 at fast_hot by 0.07 dB.

Gain and NF lost to the redrawn core's wiring
---------------------------------------------
The first redraw for current density gave 12.60 dB of gain and an NF of 3.39 dB at slow_hot (rf testbench, extracted core), below the 12.85 dB of the first release. Two risers on stg, a larger g3 and wider out bars beside the g2 strap had added capacitance. Single Metal5 risers on stg, narrow drain bars, holes in the vdd Metal5 over the quiet crossings and the Metal4 out bar moved away from the g2 strap brought it to about 12.70 dB and 3.38 dB, where the wide risers and rails that the current density needs set the limit. Rf1's unit then grew from 1.43 to 1.6 um and M2 went from 112 to 104 fingers, so that S11 at fast_hot held, which gave 12.92 dB and 3.35 dB at slow_hot and -11.49 dB of S11 at fast_hot. The longer Rf1 costs 0.33 dB of supply margin at slow_hot (13.07 to 12.75 dB) and IIP3 moved from -2.71 to -2.91 dBm there (supply and iip3 testbenches, extracted core).

LVS mismatch of the new reference cells
---------------------------------------
The first three-finger reference cells did not match, because their gate tracks had no Via2 and LVS did not drop a drain-side dummy whose gate was on the rail. Via2 was added, and the drain-side dummy now has its gate on the drain net, where LVS drops it as a shorted device.

Wire resistance in series with Rf2
----------------------------------
The first redraw still lost 0.34 dB of gain and 0.37 dB of NF at slow_hot with wire resistance extracted. The Rf head bars were Metal1 only, in series with Rf2's 15.8 ohm, and the gate routes had few cuts. The heads are now strapped on Metal2 and Metal3 and the gate routes run on TopMetal1, which brought the difference to 0.19 dB of gain and 0.20 dB of NF (rf testbench at slow_hot, capacitance only against wire resistance).

S11 lost to gate landings
-------------------------
A gate route that landed on the M2 and M1n gate straps at several points reached -11.29 dB of S11 at fast_hot (rf testbench, extracted core), because the landings added Miller capacitance from g2 to out and capacitance on g1. The landings now sit midway between the Mp risers.

Abutted arrays broke the poly and metal spacing rules
-----------------------------------------------------
The first drawing of the arrays as abutted islands failed DRC with 8 Gat.b, 4 M1.b and 6 M2.b errors (`signoff run signoff/core.toml`). Each piece of a quarter drew its own gate strap, so two abutted pieces left 0.17 um of poly and 0.01 um of Metal1 and Metal2 between their straps, and the two end dummies of an M1n island had poly pads 0.17 um apart. One strap is now drawn over each run of abutted pieces, and the pads of neighbouring dummies are joined.

Wider M1n drain bars met the g1 strap
-------------------------------------
At 0.65 um the M1n drain bars pushed the lower stack of each stg riser to 0.165 um from the g1 strap, which failed M3.b and M3.e (`signoff run signoff/core.toml`). The lower stack now overhangs its bar by 0.25 um instead of 0.45 um, and still holds its four Via3 and Via4 cuts.

Shorter M1n array under the switch row
--------------------------------------
Abutting the M1n islands shortened the array by 5.7 um, so the stg spine beside its ring moved under the switch row, and `make layout` stopped. The ring now keeps the width of the switch row above it, and the array is centred in it, so M1p, rfin and the vp risers keep their places.

Bias released above the mode threshold
--------------------------------------
Mh2, which holds every PMOS gate of the bias at vdd in power-down, had its gate on en itself, so it let go only near vdd less one PMOS threshold, while the en inverters of the core and the bias switch near 0.7 V. On a 10 us en ramp from its 1 kohm driver at fast_hot, the supply switch closed as en passed 0.70 V, but the bias current reached the core only with en near 0.92 V, and the wake-up took 7.20 us from en's half level (powerdown testbench with its slow-edge run, fast_hot, extracted core, bias of commit 9dbd0e1). Mh2 is now driven by a second inverter stage from the bias's own input inverter, which has the same size as the core's, so one threshold sets the mode. The same run then wakes in 5.45 us.

Input not settled after power-up at two crossings
-------------------------------------------------
The function testbench read no figure at sf, 1.32 V, 85 C and at ff, 1.32 V, 85 C with wcs passives, because stg still moved 5.09 and 7.95 mV in the 500 ns before the tone (function testbench of the crossings configuration, extracted core, commit 9dbd0e1). After the 1 us supply ramp the 10 nF board capacitor charges through Rf from stg, which stays near vdd for 3 to 5 us, and then settles with a time constant near 1.8 us. That is set by the 50 ohm source and the input resistance below 1 MHz, where C1 passes nothing to M1n, so only M1p's gain lowers Rf. The tone is not moved. Devices that let the inverter charge the board capacitor faster while stg is far above rfin were simulated on copies of the schematic (function testbench at ff, 1.32 V, 85 C, wcs, `--schematic`), against 7.96 mV without them:

- A PMOS diode from stg to rfin (w = 4, 12 and 24 um) gave 6.10, 4.62 and 3.79 mV.
- An NMOS follower from vdd with its gate on stg and its source on rfin (w = 6, 12 and 20 um) gave 4.61, 3.53 and 3.00 mV. At w = 12 um it moved the gain at fast_hot from 15.63 to 15.54 dB and S11 from -11.80 to -11.77 dB (rf testbench, schematic).
- An NMOS diode from stg to the tap (w = 12 um) gave 4.28 mV and moved the gain at slow_hot from 14.09 to 13.98 dB (rf testbench, schematic).

Each of these loads stg and rfin, or the tap, during operation as well, and the best (3.0 mV) cost about 0.1 dB of gain. The fix that was taken acts at power-up only. A 24 um PMOS diode from rfin to vdd, through a 48 um PMOS switch whose gate q is held low by 1 pF and released by a weak pull-up about 4 us after the ramp, charges the board capacitor to near M1p's Vsg within about 3 us. stg then moves 1.61 and 1.40 mV before the tone at ff, 1.32 V, 85 C, wcs and at sf, 1.32 V, 85 C (function testbench, schematic), against 0.87 and 0.90 mV with a 32 um diode. The switched-off diode costs 0.12 dB of S11 at fast_hot (-11.80 to -11.68 dB, rf testbench, schematic), and leaves the gain and NF at slow_hot, the sleep current (1.98 uA at fast_hot), the wake-up and the startup figures as they were (schematic).

Precharge timer without room near vss
-------------------------------------
The precharge as first built had a 26 x 26 um timing capacitor from q to vss and a pull-up 40 um long, and the drawn core had no free area next to vss that held either. The capacitor is now 36 x 18.8 um, the same 677 um2, and lies below the vdd strap at the right, its bottom plate joined to the vss strap. The pull-up is two 20 um halves in series, in their own ring under the capacitor. The switch and the diode sit in a ring beside the switch row, next to C1's top plate, and q runs to them on Metal5 above the vdd strap. stg then moves 1.65 and 1.43 mV before the tone at ff, 1.32 V, 85 C, wcs and at sf, 1.32 V, 85 C (function testbench, schematic), against 1.61 and 1.40 mV before. The precharge devices were first named after their nets, and the diode's name Mpd was that of Mp's fourth quarter, which the layout script reads as a size key, so they are now Mcs, Mcd, Mct, Mctb and Ct.

Start-up fault patch out of date
--------------------------------
The bias's power-down section gained a comment line with the second inverter stage, and the planted start-up fault's patch no longer applied (`git apply --check`), so its sign-off fault would have failed to build. The patch now carries the new context.

Wire resistance after the ports moved to the cell edges
-------------------------------------------------------
With every port on the cell edge and the vdd pin at the right end of its strap, `make rc` gave 12.121 dB of gain and 3.758 dB of NF at slow_hot with wire resistance, against 12.860 and 3.372 dB with capacitance only (extracted core, layout of commit 25ca5a0): 0.74 and 0.39 dB. The supply current now crossed the whole vdd strap, fb reached its TopMetal2 pin through a 0.6 um Metal4 riser and one TopVia2, and rfin's climb to TopMetal1 and the gp and Cp paths had few cuts. TopMetal1 now runs over the Metal5 pieces of the vdd strap, the right-edge vdd riser is 2 um wide with Metal5 beside it, gp and Cp's vdd side are wider, rfin's landing holds more TopVia1 cuts, fb's strap runs on Metal2 and Metal3 to a Metal3 port at the left edge, and out leaves on Metal3 and Metal4 1.6 um wide. Shorting one net's wire resistance at a time in the extracted netlist of that change showed no net in control (vdd 0.074 dB, out 0.055, stg 0.051, vp 0.045, rfin 0.042, fb 0.040, vss 0.022, gp 0.019, g1 0.018, g2 0.011, g3 0.007). A thicker fb strap on Metal2 to Metal4 took 0.02 dB more off the wire-resistance gap but cost 0.022 dB of S11 at fast_hot, and three TopVia2 cuts on the rfin pin changed nothing, so both were left out. On the capacitance-only view the change cost 0.007 dB of gain at slow_hot (12.845 to 12.838 dB) and 0.006 dB of S11 at fast_hot. The precharge diode Mcd went from 24 to 21 um, which gave that S11 back (-11.283 to -11.288 dB at fast_hot, rf testbench, extracted core), while stg moves 1.82 mV instead of 1.60 mV before the tone at ff, 1.32 V, 85 C, wcs (function testbench of the crossings configuration, extracted core).

After that repair, `make rc` gave 12.475 dB of gain and 3.612 dB of NF at slow_hot with wire resistance, against 12.838 and 3.385 dB with capacitance only (rf testbench at slow_hot, extracted core, commit ff3609c, whose layout is that of 242c29d): 0.36 and 0.23 dB, so the 0.2 dB aim of the plan is still missed. The three attempts on this aim are recorded above: the first redraw (0.34 and 0.37 dB), the strapped Rf heads and TopMetal1 gate routes (0.19 and 0.20 dB, before the ports moved to the cell edges), and this repair of the edge ports (0.74 and 0.39 dB before it). What remains is spread over the supply, out, stg, vp, rfin and fb nets, none above 0.08 dB, and lies mostly in the long straps that bring every port to its edge of the cell.

Model testbench singular at tt
------------------------------
The first `signoff run signoff/lna.toml` on the final core (commit 242c29d with the documents of 0b5ea6a) gave no model figure at tt: in the deck that reads the noise behind the 8 nH source, ngspice's first Newton step of the operating point found a singular matrix at the middle node of an Rf1 unit pair, and the bench refuses any log with "singular matrix" in it, even though ngspice went on by gmin stepping. The rows model_gain and model_s11 therefore had no value at tt, and the planted fault pad_capacitance_units_model could not be judged, so the verdict was SIGNOFF FAIL. The same deck at the other three corners was regular. A 1 Tohm shunt in that deck alone moved the failure to the deck with the other loads, where the operating points after each load change were singular at two such nodes (model testbench at tt). Every deck of the model testbench now sets ngspice's rshunt to 1 Tohm at every node (1 pA at 1 V). It moved the input noise behind the inductor by 0.003% at tt (that deck run by hand with and without the option). The bench still fails on any singular matrix.

Locked rows with less margin than at the start of the step
----------------------------------------------------------
The step was to repair the redrawn core without any locked row losing margin, and four rows did lose some. Against the start of the step (commit 9411147, rf, supply and stability at the four corners with `signoff sim`, extracted core), the final core (commit ff3609c) gives S11 of -11.24 dB at slow_hot instead of -11.41 dB, a gain of 12.84 dB at slow_hot instead of 12.87 dB, an NF of 3.38 dB instead of 3.37 dB, and a phase margin of 92.1 deg at slow_cold instead of 92.3 deg. On the schematic S11 at slow_hot went from -12.14 to -12.02 dB, and the function testbench's gain at slow_hot from 14.47 to 14.42 dB (extracted core). IIP3 (-3.75 dBm on the schematic and -3.20 dBm extracted at slow_hot) and the supply margin (12.78 dB) held. The precharge diode, added for the settling at the fast, hot crossings, costs about 0.12 dB of S11 through its off-state capacitance on rfin, and the straps that bring rfin, fb, out and vdd to the cell edges cost the rest. A smaller diode gives S11 back only slowly (24 to 21 um returned 0.005 dB) while the settling worsens (1.60 to 1.82 mV), and a thicker fb strap cost S11 as well, so the margins stand as they are and the README states them. Every row still meets its limit at every corner and crossing.

Metal1 space between a ring's tie and a bus of another net
----------------------------------------------------------
The drawn core broke M1.e twice (a report on commit 7646a3e, reproduced here with the corrected `layout/rules.py`): at (27.89, 13.56) um M1p's vp bus (Metal1 0.65 um wide) ran 15.7 um beside the lower tie of M1p's ring (0.94 um), and at (25.73, 23.51) um the switch row's vp bus (1.6 um) ran 46.7 um beside the lower tie of the switch ring, both 0.18 um apart against 0.22 um. Both sides are wider than 0.3 um and carry different nets (vp and vdd). Neither `layout/rules.py` nor the kit's deck (`run_drc.py`, full deck and metal1 table, deep and flat) reported them: both measure a wide part against the whole Metal1 layer, and that check passes over a space whose two sides are wide. The script now also measures the wide parts against each other, and its cases include lines and a notch with both sides wide. In the layout script the M1p vp bus starts 0.04 um higher (0.61 um wide) and the switch row's bus 0.04 um higher (1.56 um wide), each 0.22 um above its ring's tie, with the current table changed to match. Lowering the switch ring instead brought its nBuLay to 1.48 um from M1p's ring, against 1.5 um (NBL.b, the kit's full deck), so the ring stays where it was. `signoff run signoff/core.toml` then passed (core_gain 13.49 dB at its worst corner), `make rules` and `make antenna` passed, and the kit's full deck gave no violation other than its global density rules (the least density of Activ, GatPoly, Metal1 to Metal4 and TopMetal2, and the most of Metal5), which it measures over the core alone, a block without fill, as it did on commit 7646a3e.
