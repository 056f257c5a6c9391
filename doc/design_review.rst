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
