Design review
=============

The plan was reviewed before any transistor was drawn, by reading and hand calculation from three sides: normal operation, limits and mode changes, and the budgets. Each row below gives the failing case that was shown against the first plan, its severity, the fix taken into the architecture, and the test or run that covers it now. Figures in the last column name the run that produced them and come from the schematic unless stated otherwise. No requirement or limit was changed by the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case (first plan)
     - Severity
     - Fix
     - Covered by
   * - R1
     - M3 stacked on M2 carries 4.5 mA, so gm2/gm3 = 6 needs Vgs3 of 0.95 V or more and puts M2 in triode. With Vgs3 held to 0.7 V the ratio is only 1.1 to 2.8.
     - serious
     - A PMOS current source Mp at out supplies most of M2's current, and M3 runs at a low current.
     - rf rows gain and nf at every corner (13.93 / 12.56 / 14.80 dB and 2.96 / 2.97 / 3.00 dB at tt / slow_cold / fast_hot); the rf testbench prints out DC and M2's Vds (0.552 / 0.423 / 0.672 V); the sizing test that the chosen ratio is reachable within 1.08 V (passes)
   * - R2
     - The canceller gain was taken as gm2/(gm3 + gmb3 + 1/ZL) and set near 6. Both paths share the load, so the ratio is gm2/gm3, and the plan over-cancelled by about 30%.
     - serious
     - The ratio is gm2/gm3. M1 is cancelled at 1 + Rf1/(Rs + Rf2), and the design ratio minimises total F.
     - sizing tests against the closed forms and an independent nodal solve (pass); rf row nf (2.96 dB at tt)
   * - R3
     - The self-biased inverter at slow_cold sits in weak inversion (Vgs,n + Vsg,p = 1.08 V), so gm1 falls to 3 to 9 mS and S11 to -2 to -9.5 dB.
     - serious
     - M1n is AC-coupled through C1 and mirrors lna_bias through M1r, while M1p stays self-biased through Rf.
     - rf row s11 at slow_cold (-14.53 dB); the crossings run (not yet run)
   * - R4
     - The input capacitance was not budgeted. At 2 GHz, M1's Miller and gate capacitance and M2's load through the tap give S11 of about -9.4 dB.
     - serious
     - Budget 0.7 pF at 2 GHz, M2's load included, and keep M1 at minimum length.
     - rf row s11, whose worst point is 2 GHz at every corner (-13.67 / -14.53 / -12.19 dB)
   * - R5
     - The function testbench charged a 1 uF board capacitor through about 100 ohm, so the tone met a railed inverter and the power was read while charging.
     - serious
     - 10 nF board coupling, and the tone and power window only after rfin, tap and stg settle within 5 mV.
     - function rows (function_tt 14.72 dB, function 13.93 dB worst, power 8.34 mW); the settle check before the tone (1.2 to 1.5 mV over the last 500 ns)
   * - R6
     - With a matched input the loop gain at the Tian probe stays near 0.95 and never crosses unity, so a measured crossing fails on a stable loop.
     - serious
     - The margin is computed in Python from the complex loop gain, 180 degrees where the magnitude stays below 1, worst over every crossing and both source cases.
     - stability row (86.6 deg worst, slow_cold); measurement tests of a loop that never crosses, one that crosses twice and a missing file (pass)
   * - R7
     - A bias-generator supply current of 10 uA passes in the zero state, and with M2 off the follower alone still gives 14.8 dB, so a dead bias went unseen.
     - serious
     - lna_bias delivers ib1, ib2 and ibp to references in the core, and bias_ua is the smallest of them after every ramp. M1n depends on the bias, so a dead bias also kills the gain.
     - startup row at every corner (39.8 / 23.5 / 61.8 uA); function rows
   * - R8
     - At fast_hot the noise budget did not close (NF 4.15 to 4.75 dB).
     - serious
     - Ratio by minimum F, budget at 358 K, coupling corners at 1 MHz or below, Rf2 from the sizing script.
     - rf row nf at fast_hot (3.00 dB); nf_mismatch (3.06 dB worst)
   * - R9
     - Without a filter, Mp's gm turns supply ripple into about +4 dB of supply-to-output gain.
     - serious
     - Mp's gate is referenced to vdd through an rhigh and cap_cmim filter.
     - supply row at every corner (14.42 dB worst, slow_cold); supply_rejection_mismatch (13.90 dB worst)
   * - R10
     - At slow_cold out sits near 0.29 V, and the two-tone signal drives M2 into triode on its peaks.
     - minor
     - Keep out at or above Vds,sat2 + 0.15 V at 1.08 V, cold and hot.
     - iip3 row at slow_cold (1.88 dBm, slope 3.048); out at 0.423 V at slow_cold; crossings run at ss, 1.08 V, 85 C (not yet run)
   * - R11
     - M2's diode reference sits near 0.6 V while M2 sits at out, so DIBL moves I2 by 9 to 40% at slow_cold.
     - minor
     - References sit in lna_core beside their devices; M2r's drain is to be held near out's DC where the error matters.
     - rf rows at slow_cold (gain 12.56 dB); a drain servo was tried and not taken (see the design failures); crossings run (not yet run)
   * - R12
     - The output pole ignored device capacitance, so it lies at 3.2 to 4.2 GHz, not above 4 GHz.
     - minor
     - Budget G(out) against 0.45 pF.
     - rf row gain, whose worst point is 2 GHz at every corner
   * - R13
     - The coupling corners of 5 MHz at tt move to 8.5 MHz at fast_hot and cost 2.3 dB of canceller gain at 10 MHz.
     - minor
     - Coupling corners at 1 MHz or below at tt.
     - supply row at fast_hot (14.88 dB)
   * - R14
     - 2 mA at gm/Id of 10 /V in each device gives 40 mS, not 20 to 24 mS.
     - minor
     - 1.2 to 2 mA for 20 to 24 mS.
     - rf row s11; the rf testbench prints the inverter current (1.85 mA at tt, for 33 mS because the inverter's output resistance loads stg)

The figures above come from `signoff run signoff/lna.toml` on the netlists at commit 92a31dc (schematic, three corners, 12 mismatch samples at tt). The servo tried for R11 changed the design inside lna_cancel and was checked by simulation alone. Its second stable state is recorded in the design failures, and it is not in the netlist.

Review of the schematic at every corner
---------------------------------------

The schematic that met every row at three corners was read again before the core was drawn, cross-checked with ngspice's own S-parameter analysis, run at nine crossings and over 12 mismatch samples at slow_cold. The rows below are what stood between it and a drawn core, with the fix now in the design. The last column names the check and its figure. Unless a row says otherwise, figures come from `signoff run signoff/lna.toml` on the extracted core (lna_core drawn and extracted, lna_bias and lna_decap schematic) at commit 0c81804, and the corners are slow_cold / slow_hot / tt / fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R15
     - C2 was one 15 pF cap_cmim of 10,000 um2, over the 5625 um2 that one MIM device may cover (rule MIM.g) and over the PCell's 8 pF. The bottom plates were not budgeted.
     - serious
     - C2 is three 58 x 58 um instances with their bottom plates on g2, where M2's gate already loads the node. C1's bottom plate faces g1 and C3's faces g3, and each is counted in the extracted load (g2 148 fF, g3 27 fF).
     - DRC of the drawn core (`signoff run signoff/core.toml`, no violation); rf rows on the extracted core
   * - R16
     - The bias held 1/R for its own 4/2 um unit, so gm2 spread 1.85 over the corners and the gain at slow_cold had 0.56 dB of margin.
     - serious
     - The constant-gm unit is one M2 finger (2/0.13 um) with K = 64, and a replica of the follower holds the drains of the unit and of M2r at out's DC level. gm2 is 51.0 / 50.4 / 58.7 / 67.8 mS, a spread of 1.35 (devices testbench, schematic).
     - devices testbench on the schematic at each corner (gm1, gm2, gm3, M3's current); the design failures record the five loops that were compared
   * - R17
     - M1r, M2r and Mpr were single fingers at another drain voltage than their devices, and 12 mismatch samples at slow_cold gave 12.06 dB of gain (sigma 0.32 dB).
     - serious
     - Each reference has four fingers interleaved with the quarters of its device, with dummies at both ends of each array. M2r's drains sit at out's level through the replica M3r.
     - project row gain_mismatch_slow_cold, 12 samples: 13.35 dB worst, sigma 0.11 dB; LVS of the drawn arrays
   * - R18
     - The gain margin was 0.56 dB at slow_cold, and slow_hot, where gds rather than gm limits the gain, was not budgeted.
     - serious
     - gm2 held by the bias, 72 Mp fingers for more M3 current, and Rf1 raised to 441 ohm (Rf2 15.8 ohm). The drawn core was routed tight around stg and out.
     - rf row gain on the extracted core: 13.53 / 12.85 / 14.11 / 14.58 dB
   * - R19
     - The iip3 measurement failed its own slope check at three crossings and in 3 of 12 mismatch samples at slow_cold.
     - serious
     - Tones at -40 and -50 dBm available, the deck's own reltol=1e-6 and vntol=1e-9 kept, and the numerical floor read in each recorded level at the empty bins beside the IM3 (810, 830, 870 and 890 MHz). The measurement fails when the floor is less than 20 dB under that level's IM3.
     - iip3 row at every corner and crossing, iip3_mismatch; IIP3 -1.74 / -2.71 / 0.76 / 0.35 dBm; at slow_cold the slope is 3.015 and the floor lies 45.6 dB under the IM3; the crossings run had no failed iip3 run
   * - R20
     - The rf testbench printed device probes, which an extracted core renumbers, so every rf row would have been voided.
     - serious
     - The rf testbench prints figures from nodes and its own sources only. Device figures come from the devices testbench, which runs on the schematic alone (`--schematic`).
     - rf rows on the extracted core at every corner
   * - R21
     - At ss, 1.08 V, 85 C the noise figure was the worst seen and the iip3 testbench stopped.
     - minor
     - slow_hot is a corner of the project's configuration.
     - every row at slow_hot; NF 3.37 dB there
   * - R22
     - A loop holding a reference's drain at out could keep a second state with M2 off, which the bias currents alone do not show.
     - serious
     - The reference drains are held by a replica cascode, which is no loop. The startup testbench also prints out's DC level and the supply current after each of its four events.
     - project rows startup_out_high, startup_out_low and startup_supply at every corner (out 0.349 to 0.630 V, supply current 6.8 to 13.5 mA)

Lesser findings: the rfin pad (31 fF) and its route (15 fF) are in the top level. The decoupling uses 137,200 um2 of MIM, and with the core (15,000 um2) and the bias (1,350 um2) the LNA uses 153,600 um2, 88% of the kit's recommended total per chip (MIM.gR).

Review of the model plan
------------------------

The plan for the Verilog-A model, its fit, the fault that moves a model figure and the datasheet's extra testbenches was given, with the requirements alone, to a reviewer who had no part in it. The reviewer ran the extracted core at tt with other sources, loads, supplies and temperatures, and small OpenVAF test modules. The rows below are its findings, with the fix taken. Unless a row says otherwise, the model figures come from the model testbench (`signoff sim signoff/lna.toml model --corner C`) at slow_cold / slow_hot / tt / fast_hot on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case (plan)
     - Severity
     - Fix
     - Covered by
   * - R23
     - The pad fault was to fail the s11 row only. A fault simulates its row alone, so the model testbench never ran on the faulted copy, and no figure of the model was checked.
     - serious
     - A project row model_s11 holds the model's own S11 to at most -10 dB, and a second fault entry with the same patch must fail it. The model testbench must then fit the faulted input, which needed complex pole pairs in the fit (see the design failures).
     - fault entries pad_capacitance_units and pad_capacitance_units_model, both caught in `signoff run signoff/lna.toml` at commit f109c69: S11 of the transistors -0.06 to -0.03 dB and of the model -0.05 to -0.03 dB, with a fitted input capacitance of 29 to 35 pF
   * - R24
     - The model has no temperature or supply law, so model curves against temperature would be flat. The transistors' NF at tt moves from 2.26 to 3.19 dB between -40 and 85 C at 1.08 V.
     - serious
     - `make sweeps` fits the model at every temperature and supply point and states so, with the model's error at each point.
     - the sweeps record at commit 9b56dd3 (gain within 0.002 dB and NF within 0.032 dB of the transistors at all ten points)
   * - R25
     - Only the real part of the noise correlation was to be fitted. Its imaginary part is -0.26 at 1 GHz and -0.46 at 2 GHz, which puts the NF behind 50 ohm plus j50 ohm 0.36 dB off.
     - moderate
     - A noise run behind 50 ohm plus 8 nH, and a quadrature noise term from the derivative of the shared noise node.
     - nf_reactive_source_error_max_db 0.028 / 0.028 / 0.019 / 0.090 dB
   * - R26
     - The model has no reverse transmission, while the magnitude of S12 S21 reaches 0.087 at 1 GHz, so the model's S11 does not follow the load.
     - moderate
     - The model is a two-port in Y parameters with a reverse admittance, fitted from the signal run and a run that drives out. The fit takes complex pole pairs, which the unloaded admittances need.
     - gain_other_load_error_db 0.010 / 0.008 / 0.002 / 0.002 dB (50 ohm at out); s11_other_load_error_max_db 0.10 / 0.08 / 0.05 / 0.02 dB (2 pF more at out), commit 9b56dd3; before the fix 0.46 to 0.54 dB and 3.0 to 4.3 dB
   * - R27
     - model_gain compares the model with the transistors where the transconductance was fitted, so it measures fit residual only.
     - moderate
     - The testbench also compares both into loads that the fit does not see (50 ohm and 2 pF more at out).
     - the figures of R26
   * - R28
     - A pure cubic puts P1dB at IIP3 less 9.6 dB, -8.9 dBm at tt, while the compression testbench gives -11.90 dBm.
     - moderate
     - A fifth-order term fitted to a 1 GHz tone at -10 dBm with the third-order term fitted to the two-tone run. The validity comment limits the model to about 0.12 V peak at rfin.
     - iip3_error_db and compression_error_db of the model testbench (under 0.02 dB at every corner)
   * - R29
     - Noise behind `ddt()` of a node tied to ground alone is lost in ngspice's .noise.
     - minor
     - The quadrature noise node has its branch to vss. The rising noise is a flicker source of exponent -2.
     - closed-form noise test of the compiled model behind 50 ohm plus 8 nH
   * - R30
     - A series R and C cannot give the die's supply conductance (28.9 mS at 1 MHz).
     - minor
     - A parallel conductance and poles in the supply admittance.
     - supply_impedance_error_max_db (0.09 dB at tt)

Lesser finding from the datasheet's two-port testbench: the input match depends on the load at out through S12, and with 50 ohm at out S11 is -10.70 dB at slow_hot against -11.92 dB with the mixer load.

Review of the second-release plan and the redrawn core
------------------------------------------------------

The first release was read again as an SoC team would place it: the drawn core with wire resistance extracted, its current density at fast_hot against the kit's limits, the kit's antenna deck, the references and guard rings in the layout, and the power-down plan worked by hand. The redrawn core with its power-down pin was then probed net by net against the layout script's current table, run in power-down at seven corners with slow en edges, and run at the nine crossings. The rows below give the failing case, the fix in the design, and the check that covers it now. Unless a row says otherwise, figures come from `signoff run signoff/lna.toml` on the extracted core at commit ff3609c, and the corners are slow_cold / slow_hot / tt / fast_hot.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R31
     - With wire resistance extracted, the first release's core gave 11.87 dB of gain and 4.10 dB of NF at slow_hot (12.85 dB and 3.37 dB with capacitance only). The vss rail put 1.33 ohm in M2's source, shared in part with M1n's, and M3's drain had one cut per via level.
     - serious
     - Rails on Metal4 and Metal5 straps with cut arrays, vss reaching M2 at its centre, M1n returning on its own strap, Rf heads strapped on Metal2 and Metal3, gate routes on TopMetal1.
     - `make rc` (rf at slow_hot, wire resistance against capacitance only): 12.47 dB of gain and 3.61 dB of NF with wire resistance against 12.84 and 3.38 dB with capacitance only (0.36 and 0.23 dB, commit ff3609c), so the 0.2 dB aim is still missed; the README says what remains
   * - R32
     - At fast_hot the drain of M3, the out bar, the stg riser and both rails were 1.15 to 11 times over the kit's current density.
     - serious
     - Every segment's width and cut count from its current at fast_hot, in one table in the layout script, which stops the build on a shortfall.
     - `make layout` (the table against the kit's limits); `make rules` and the pytest tests (the table against the built GDS, see R47)
   * - R33
     - The kit's antenna deck gave ratios of 306 on g1 and 367 on g2 (limit 200), because the Metal5 bottom plates of C1 and C2 reached only gates.
     - serious
     - The gates are reached from TopMetal1 through a stack that stands on each gate strap, so the plates join the gates only on the top metal.
     - `make antenna` in CI (the kit's deck, no marker); a 'tool:' row in `signoff/pending` says that signoff leaves antennas out
   * - R34
     - M1r, M2r and Mpr were single fingers in islands of their own, so STI stress could offset the mirror ratios, which the kit's models cannot show.
     - serious
     - Each reference finger sits in the diffusion of its device's quarters, between dummy gates on the source rail (see R48).
     - LVS; the stress terms that `make layout` prints
   * - R35
     - M1n and M1p had no guard ring, and M1n's only substrate tie was shared with M2's return.
     - moderate
     - A ptap ring around M1n and an ntap ring around M1p, each on its own return.
     - DRC and LVS (`signoff run signoff/core.toml`); the drawing
   * - R36
     - The rppd and rhigh body terminals were on vdd in the schematic and on vss in the layout.
     - minor
     - Body terminals on vss in the schematic.
     - the supply row on the schematic view
   * - R43
     - A sleep current read 20 us after en falls would measure M1p charging the board capacitor, not the leakage.
     - serious
     - The powerdown testbench starts from the operating point with en low, where the board capacitor is open, so rfin begins at its long-sleep level. M1p's supply switch and the rfin hold keep that level near the operating one.
     - powerdown rows: sleep current 0.40 / 0.30 / 0.51 / 1.86 uA, with rfin resting at 0.37 / 0.41 / 0.51 / 0.64 V; the bench refuses a reading while rfin moves more than 5 uV (R52)
   * - R46
     - Pulling g3 low while RB3 stays on vdd would draw 14 to 24 uA through RB3 in power-down.
     - moderate
     - RB3's top end is driven by an inverter from en.
     - planted fault rb3_top_on_vdd (RB3 on vdd in both views), caught by the row powerdown_current
   * - R47
     - The stg bars under M1n were 0.4 um of Metal3 carrying 0.95 mA at fast_hot (limit 0.80 mA), and the table's test checked the table's numbers, never the drawing.
     - serious
     - Each drain bar is sized for the jumpers on each side of its riser (M1n bars 0.65 um for 1.19 mA). Every table entry names the place of its segment, and `layout/check_currents.py` compares the drawn width and the cut count of each array with the entry, both ways.
     - `make rules`; pytest cases on the built core (passes), with a narrowed, a widened and a removed bar (each fails)
   * - R48
     - Each reference was a three-gate island 0.8 um from its quarters, with a stress term 1/(SA+L/2) + 1/(SB+L/2) of 2.19 /um against 0.64 /um for an M2 finger.
     - serious
     - Each reference finger is drawn in the diffusion of its quarters with a dummy gate on the source rail on each side, and the end dummies abut the outer quarters.
     - `make layout` prints the stress terms: M1r 0.325 /um against its quarters' 0.349 /um (-6.9%), M2r 0.261 against 0.256 (+1.7%), Mpr 0.258 against 0.246 (+4.9%); LVS
   * - R49
     - Msw's comment gave about 1 ohm and a leakage near 1 uA, and the sleep current at slow_cold was said to be under 1 nA.
     - minor
     - The comments give what the runs give: 2.45 ohm at tt and 3.44 ohm at slow_hot with about 0.5 ohm of metal, 0.2 uA of leakage, and 0.40 uA of sleep current at slow_cold.
     - the comments in `netlist/lna_match.spice`; the powerdown rows (sleep current 0.40 uA at slow_cold)
   * - R50
     - The vdd strap under M1p was narrower than its table entry, and out, ib1, ib2 and ibp ended inside the cell. The rfin landing could not take a TopVia2.
     - minor
     - A table entry for every strap section, the vdd pin at the end of the strap from which the current does not cross the narrow section, and every port on the cell edge on the metal that the top level will use (rfin on TopMetal2, fb and en on Metal3, ib1, ib2 and ibp on Metal5, all at the left edge; out on Metal4 and vss on Metal5 at the bottom; vdd on Metal5 at the right).
     - `make layout` (the port table checked while drawing); `make rules`
   * - R51
     - The bias let go near 0.97 V of en at fast_hot, while the en inverters switch near 0.7 V, so a 10 us en edge stretched the wake-up to 8.4 us after en's half level in the review's run (7.20 us in the powerdown testbench's slow-edge run at fast_hot, bias of commit 9dbd0e1).
     - minor
     - Every hold of the bias hangs on its input inverter, which has the size of the core's, so one threshold sets the mode.
     - powerdown testbench, a third wake on a 10 us en edge counted from en's half level, in the row wake_up: the slow-edge wake takes 3.42 / 6.53 / 1.83 / 1.44 us, and the worst of the three wakes 6.13 / 6.53 / 4.81 / 5.18 us (limit 10 us)
   * - R52
     - The sleep reading's drift guard (0.1 mV over 2 us) admitted 0.5 uA into the board capacitor, and a failed operating point would have passed unnoticed.
     - minor
     - The guard is 5 uV over the 2 us window, and the measurement fails when the log has no initial transient solution or shows a transient operating point.
     - measurement tests (2 uV passes, 10 uV fails, a log with a transient operating point fails, a missing log fails)
   * - R53
     - After a 1 us supply ramp the function testbench read no figure at sf 1.32 V 85 C and at ff 1.32 V 85 C wcs, because stg still moved 5.09 and 7.95 mV before the tone. `make crossings` did not build the model and exited 0 with failed runs.
     - moderate
     - A switched PMOS diode on rfin, released by an RC about 4 us after the ramp, charges the board capacitor at power-up. `make crossings` depends on the model and exits non-zero after recording a failed run.
     - `make crossings` (commit 242c29d): every row met and every testbench gave its figures at all nine crossings; before the tone, rfin, the tap and stg move at most 1.54 mV at sf 1.32 V 85 C and 1.82 mV at ff 1.32 V 85 C wcs (5.09 and 7.95 mV before the fix), and the wake-up at the latter takes 6.68 us (7.64 us before); the crossings tests (a failed run gives a non-zero exit after the record is written, and the target needs the model)
