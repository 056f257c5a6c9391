# kuro-splitfeed

kuro-splitfeed is a wideband, inductorless, noise-canceling receive LNA for a broadband coax transceiver on IHP SG13G2. It matches a 50 ohm port from 50 MHz to 2 GHz, runs from a 1.2 V analog rail (1.08 to 1.32 V, -40 to 85 C) and drives a passive-mixer load of 1 kohm in parallel with 0.3 pF. Every figure is untrimmed.

A CMOS inverter with resistive shunt feedback matches the input. Its feedback resistor is split into Rf2 (input side) and Rf1 (output side), and the canceller is driven from the tap between them, where the signal is only (1 - gm1 Rf2) times the input swing. The inverter's channel noise appears in phase at the tap and at the stage output, while the signal appears in antiphase. A common-source M2 from the tap and a source follower M3 from the stage output are summed at the output, so the inverter's noise and distortion cancel while the signal adds. Because the tap swing is smaller than the input swing (the signal-suppression condition 0 < gm1 Rf2 < 2), M2 handles a smaller signal than the canceller of a classic noise-canceling LNA that taps the input node. The technique follows "A Power-Efficient Noise Canceling Technique Using Signal-Suppression Feed-forward for Wideband LNAs" (Oki et al.), Section 3.

```
 VDDX --- 1 nH + 0.63 ohm bondwire (testbench) --- vdd ---+-------------+----------------------+
                                                          |             |                      |
                                                      lna_decap     lna_bias: beta multiplier  |
                                                     (C + series R)  with rppd, start-up,      |
                                                                     current outputs           |
                                                                   ib1 |   ib2 |   ibp |       |
 50 ohm port -- 10 nF (board) --+                                      |       |       |       |
                                |                                     M1r     M2r     Mpr   (references)
                          rfin (pad) -- M1p gate                       |RB1    |RB2    |RBp
                           |   +-- C1 -- g1 -- M1n gate ---------------+       |       |
                           fb -- Rf2 -- tap -- Rf1 -- stg                      |       |
                                         |              |                      |       |
                                         +-- C2 -- g2 --+----------------------+       |
                                                        +-- C3 -- g3 (RB3 to vdd)      |
                             g2 -- M2 (common source) --+                              |
                             g3 -- M3 (follower) -------+-- out -- 1 kohm || 0.3 pF    |
                             Mp (PMOS current source) --+   (mixer load, testbench)  --+
```

M1n is AC-coupled through C1 and mirrors the bias current ib1 through M1r, while M1p is self-biased through Rf1 + Rf2. The constant-gm bias is built from one finger of M2 with K = 64, so it holds the transconductance of M2 itself, not of a long-channel unit. A replica of the follower (M3r, gate at vdd like g3) holds the drains of M2r and of the bias unit at out's DC level, so the mirrors see the drain voltage of the devices that they set. Each reference has four fingers interleaved with its device in the drawn core. Mp supplies most of M2's current at out, so M3 runs at a lower current and gm2/gm3 is about 2.3. Mp's gate is filtered to vdd, so that its gm does not turn supply ripple into output current.

The pin en powers the LNA down. In the core, one input inverter on en drives every hold: M1p's supply switch Msw opens, RB3's top end falls so that M3 turns off, and a 0.3 uA diode and sink hold rfin near its operating level, so that the 10 nF board capacitor is still charged at wake-up. In the bias, a second inverter stage from the bias's own input inverter, of the core's size, holds every PMOS gate at vdd, so one threshold sets the whole mode. At power-up, a PMOS diode from rfin to vdd, switched by a 1 pF timing capacitor and a weak pull-up, charges the board capacitor for about 4 us and then lets go (schematic runs recorded in `doc/failures.rst`), so that rfin, the tap and stg move less than 2 mV in the 500 ns before the function testbench applies its tone, 10 us after the start of its 1 us supply ramp (1.82 mV at worst, function testbench on the extracted core at the corners in the signoff run of ff3609c and at the crossings of 242c29d).

![Drawn core lna_core, 171.7 x 182.2 um](doc/lna_core_layout.png)

The drawn core lna_core covers 31,275 um2 (171.7 x 182.2 um, the row core_area of `signoff run signoff/lna.toml`). The coupling capacitors C1, three C2 units, C3 and Mp's filter capacitor Cp fill the upper part. The inverter with its Rf units, M1p's supply switch in a row above it, M3, the precharge and the three matched arrays (M1n with M1r, M2 with M2r, Mp with Mpr, each with dummies) sit in rows between vdd and vss straps on Metal4 and Metal5. Every port is on the cell edge, on the metal that the top level will use: rfin on TopMetal2, fb and en on Metal3, and ib1, ib2 and ibp on Metal5, all at the left edge; out on Metal4 and vss on Metal5 at the bottom; vdd on Metal5 at the right. The picture is made by `make plots` (`layout/plot_layout.py`) from the built GDS.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), is the guide for a user of the IP: pins, operating conditions, the board and package interface, the electrical characteristics over corners and crossings, power-on, the plots, Touchstone files (`make touchstone`) and the model.

## Results

The table is the output of `signoff run signoff/lna.toml` at commit ff3609c, with lna_core drawn and extracted by Magic and lna_bias and lna_decap as schematics; its verdict was SIGNOFF PASS (25 of 25 rows, 4 of 4 planted faults caught). "Extracted" means that the core's extracted netlist (capacitance only, as signoff extracts it) was simulated. The model rows compare the Verilog-A model, fitted at each corner, with the extracted transistors. The row iip3 is bound on the schematic by the specification, and is run here on the extracted core as well; the schematic figures follow the table. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs), slow_hot (ss, 1.08 V, 85 C, passives wcs, the project's own corner) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Mismatch rows run 12 fixed-seed samples at tt, and the project's own gain row at slow_hot. The layout of commit a398a9c holds M1.e under two vp buses (each 0.04 um narrower on Metal1 than at ff3609c); `signoff run signoff/lna.toml` on it (fresh clone, `.ci/run`) gave SIGNOFF PASS with the same worst, least and greatest figure of every row as the table, to the table's precision. The figures between the least and the greatest were not compared.

| Row | Limit | tt | slow_cold | slow_hot | fast_hot | Worst | View |
|---|---|---|---|---|---|---|---|
| S11, 50 MHz to 2 GHz | at most -10 dB | -11.74 dB | -11.96 dB | -11.24 dB | -11.29 dB | -11.24 dB (slow_hot) | extracted |
| Gain into the load, 50 MHz to 2 GHz | at least 12 dB | 14.15 dB | 13.49 dB | 12.84 dB | 14.67 dB | 12.84 dB (slow_hot) | extracted |
| NF, 200 MHz to 2 GHz | at most 4.5 dB | 2.68 dB | 2.42 dB | 3.38 dB | 2.84 dB | 3.38 dB (slow_hot) | extracted |
| IIP3, 840 and 860 MHz | at least -10 dBm | -0.03 dBm | -2.21 dBm | -3.20 dBm | -0.63 dBm | -3.20 dBm (slow_hot) | extracted |
| Supply margin, 10 MHz to 2 GHz | at least 9 dB | 13.23 dB | 12.94 dB | 12.78 dB | 13.33 dB | 12.78 dB (slow_hot) | extracted |
| Power | at most 14 mW at tt | 11.13 mW | | | | | extracted |
| Function, 1 GHz tone after the supply ramp | at least 12 dB | 15.51 dB | 15.27 dB | 14.42 dB | 15.71 dB | 14.42 dB (slow_hot) | extracted |
| Phase margin, source and open input | at least 45 deg | 94.0 deg | 92.1 deg | 92.8 deg | 95.8 deg | 92.1 deg (slow_cold) | extracted |
| Bias current after every ramp | at least 10 uA | 169.4 uA | 124.3 uA | 151.4 uA | 223.8 uA | 124.3 uA (slow_cold) | extracted |
| Model gain error at 1 GHz | at most 0.5 dB | 0.0001 dB | 0.0021 dB | 0.0009 dB | 0.00002 dB | 0.0021 dB (slow_cold) | model against extracted |
| S11 over mismatch (12 samples at tt) | at most -10 dB | -11.64 dB worst | | | | | extracted |
| Gain over mismatch | at least 12 dB | 13.71 dB worst | | | | | extracted |
| NF over mismatch | at most 4.5 dB | 2.83 dB worst | | | | | extracted |
| IIP3 over mismatch | at least -10 dBm | -0.42 dBm worst | | | | | extracted |
| Supply margin over mismatch | at least 9 dB | 12.65 dB worst | | | | | extracted |
| NF at 1 GHz (stretch) | at most 3.5 dB at tt | 2.51 dB | | | | | extracted |
| Canceller current ratio (stretch), equal NF and equal M2 IIP3 | at most 0.7 | 1.16, missed | | | | | sizing script |
| Core area (reported only) | none | 31,275 um2 | | | | | layout |
| Power-down current, en low (specification row) | at most 10 uA | 0.507 uA | 0.400 uA | 0.304 uA | 1.865 uA | 1.865 uA (fast_hot) | extracted |
| Power-down current at tt (goal) | at most 1 uA | 0.507 uA | | | | | extracted |
| Wake-up, worst of three wakes from en's half level | at most 10 us | 4.81 us | 6.13 us | 6.53 us | 5.18 us | 6.53 us (slow_hot) | extracted |
| Gain of a 1 GHz tone after the second wake-up | at least 12 dB | 15.49 dB | 15.24 dB | 14.41 dB | 15.70 dB | 14.41 dB (slow_hot) | extracted |
| Bias current after each wake-up | at least 10 uA | 169.4 uA | 124.3 uA | 151.4 uA | 223.8 uA | 124.3 uA (slow_cold) | extracted |
| Gain over mismatch at slow_hot (project row, 12 samples) | at least 12 dB | | | 12.42 dB worst | | | extracted |
| out after every ramp, highest (project row) | at most 0.8 V | 0.506 V | 0.361 V | 0.382 V | 0.647 V | 0.647 V (fast_hot) | extracted |
| out after every ramp, lowest (project row) | at least 0.3 V | 0.506 V | 0.361 V | 0.382 V | 0.647 V | 0.361 V (slow_cold) | extracted |
| Model S11, 50 MHz to 2 GHz (project row) | at most -10 dB | -11.72 dB | -11.93 dB | -11.21 dB | -11.28 dB | -11.21 dB (slow_hot) | model |
| Supply current after every ramp, lowest (project row) | at least 4 mA | 9.24 mA | 6.54 mA | 7.95 mA | 12.89 mA | 6.54 mA (slow_cold) | extracted |

The powerdown testbench reads the supply current with en low from the long-sleep state, then wakes the LNA three times: from the long-sleep state (1.49 / 5.84 / 6.22 / 5.18 us at tt / slow_cold / slow_hot / fast_hot), after 20 us of sleep (4.81 / 6.13 / 5.83 / 3.34 us) and on an en edge that rises over about 8 us (10 to 90%) through the driver's 1 kohm (1.83 / 3.42 / 6.53 / 1.44 us). Each wake is counted from en's half level until out, rfin and stg stay within 5 mV of their final levels. In sleep rfin rests at 0.508 / 0.368 / 0.409 / 0.640 V, near its operating level. `signoff run signoff/core.toml` on the same commit passes DRC with no violation and LVS with a match, and gives core_gain (the gain row on lna_core alone, from the same extraction) of 14.15 / 13.49 / 14.67 dB at tt / slow_cold / fast_hot in 20 seconds; its verdict is SIGNOFF PASS. `make rules` (`layout/rules.py`, the project's own check of LU.b and the wide-metal spacing, and `layout/check_currents.py`, the current table against the GDS) and `make antenna` (the kit's antenna deck) pass on the built core.

### Margin against the earlier commits

Several locked rows have less margin than before this step. Against the start of this step (commit 9411147; rf, supply and stability run at its four corners, iip3 and function at slow_hot, with `signoff sim` on the extracted core, and iip3 and rf at slow_hot on the schematic) and against the first release (commit f109c69, `signoff run`), the final core gives:

| Row, worst corner | First release (f109c69) | Start of this step (9411147) | Final (ff3609c) |
|---|---|---|---|
| S11 | -11.41 dB (fast_hot) | -11.41 dB (slow_hot) | -11.24 dB (slow_hot) |
| Gain | 12.85 dB (slow_hot) | 12.87 dB (slow_hot) | 12.84 dB (slow_hot) |
| NF | 3.37 dB (slow_hot) | 3.37 dB (slow_hot) | 3.38 dB (slow_hot) |
| IIP3 | -2.71 dBm (slow_hot) | -3.21 dBm (slow_hot) | -3.20 dBm (slow_hot) |
| Supply margin | 13.08 dB (slow_hot) | 12.78 dB (slow_hot) | 12.78 dB (slow_hot) |
| Phase margin | 92.8 deg (slow_cold) | 92.3 deg (slow_cold) | 92.1 deg (slow_cold) |
| Function | 14.16 dB (slow_hot) | 14.47 dB (slow_hot) | 14.42 dB (slow_hot) |
| IIP3 on the schematic (the view that the specification binds) | -3.15 dBm (slow_hot) | -3.75 dBm (slow_hot) | -3.75 dBm (slow_hot) |
| S11 on the schematic, slow_hot | -12.58 dB | -12.14 dB | -12.02 dB |

Against the start of this step, the S11 margin lost 0.17 dB, most of it to the precharge diode, whose off-state capacitance on rfin costs about 0.12 dB (rf testbench, schematic), and the rest to the longer rfin and fb straps that bring both ports to the cell edge. The gain at slow_hot lost 0.035 dB to the same straps and the wider vdd path, the NF 0.015 dB, the phase margin 0.2 deg and the function testbench's gain 0.05 dB. IIP3 and the supply margin held. Against the first release, IIP3 and the supply margin were spent by the rise of Rf1 from 441 to about 500 ohm, which held the gain at slow_hot with the redrawn core's wiring and M1p's supply switch. Every row still holds its limit at every corner and crossing; `doc/failures.rst` records each change.

### Wire resistance

signoff extracts capacitance only. `make rc` runs the rf testbench at slow_hot on the core extracted with wire resistance (`signoff/rc/core_rc.toml`) and then with capacitance only. At commit ff3609c it gives a gain of 12.47 dB and an NF of 3.61 dB with wire resistance, against 12.84 and 3.38 dB with capacitance only: 0.36 dB of gain and 0.23 dB of NF, so the plan's aim of 0.2 dB is missed. Both views meet the gain and NF limits with room (12 dB, 4.5 dB). What remains is spread over the supply, out, stg, vp, rfin and fb nets, none of which holds more than 0.08 dB when its wire resistance alone is shorted (extracted netlist of commit 25ca5a0, since repaired), and lies mostly in the straps that bring every port to its edge of the cell.

### Schematic and devices

The same testbenches on the schematic of the core (`signoff sim signoff/lna.toml rf iip3 devices --corner C --schematic`, commit ff3609c; no wire loads, since the estimates left the schematic with the layout) give a gain of 15.28 / 14.84 / 14.09 / 15.63 dB, S11 of -12.20 / -12.61 / -12.02 / -11.70 dB, NF of 2.57 / 2.28 / 3.23 / 2.78 dB and IIP3 (the view that the specification binds) of -0.53 / -2.79 / -3.75 / -1.08 dBm at tt / slow_cold / slow_hot / fast_hot. The drawn core loses 0.96 to 1.35 dB of gain to its wiring, most of it at slow_cold and slow_hot.

The devices testbench on the schematic (`make run`, or `signoff sim signoff/lna.toml devices --corner C --schematic`) gives these operating points (same runs), from which the gm2 spread over the four corners is 63.3 / 47.2 = 1.34:

| Corner | gm1 | gm2 | gm3 | M2 current | M3 current | Mp current | Inverter current | out |
|---|---|---|---|---|---|---|---|---|
| slow_cold | 28.0 mS | 47.7 mS | 20.0 mS | 4.40 mA | 1.93 mA | 2.80 mA | 1.27 mA | 0.361 V |
| slow_hot | 27.4 mS | 47.2 mS | 20.5 mS | 5.38 mA | 2.53 mA | 3.20 mA | 1.59 mA | 0.382 V |
| tt | 33.7 mS | 54.8 mS | 23.5 mS | 6.06 mA | 2.81 mA | 3.76 mA | 1.95 mA | 0.506 V |
| fast_hot | 40.4 mS | 63.3 mS | 27.4 mS | 8.36 mA | 3.96 mA | 5.11 mA | 2.85 mA | 0.647 V |

![S11, gain and noise figure at tt, extracted core](doc/rf_tt.png)

The plot is drawn by `doc/plot_rf.py` from the rf testbench at tt of the signoff run above (extracted core).

The power at tt (11.13 mW) lies within the 14 mW of the specification. The bias with the references that it feeds draws about 0.72 mA at tt (the supply current less the inverter, Mp and M3), 0.61 mA of it in the four-finger references, which run at their devices' current density. M2 runs 6.1 mA at tt, so that gm2 holds 47 mS at slow_hot.

## Crossings

`make crossings` runs the rf, startup, supply, iip3, function, stability, powerdown and devices testbenches once at nine crossings outside the corners (ss 1.08 V 85 C, ff 1.32 V -40 C, ff 1.08 V 85 C, sf and fs at 1.08 V -40 C and 1.32 V 85 C, ss with bcs passives at 1.08 V -40 C, ff with wcs passives at 1.32 V 85 C) and writes every figure to [doc/crossings.rst](doc/crossings.rst). It compiles the model first, and exits non-zero after writing its record when a run failed. On commit 242c29d, whose netlists, layout script and testbenches are those of the results above, no row was missed and every testbench gave its figures at all nine crossings. The tightest figures were a gain of 12.84 dB at ss 1.08 V 85 C, S11 of -11.15 dB at ff 1.08 V 85 C, an IIP3 of -3.74 dBm and out at 0.336 V at ss 1.08 V -40 C with bcs passives, a sleep current of 1.86 uA and a wake-up of 6.68 us at ff 1.32 V 85 C with wcs passives. Before the tone of the function testbench, rfin, the tap and stg moved at most 1.82 mV, at that same crossing. The crossing ss, 1.08 V, 85 C is kept as the corner slow_hot.

## Getting started

You need:
- ngspice 45 with OSDI support, and the IHP SG13G2 PDK (0.3.0) under `$PDK_ROOT/ihp-sg13g2`;
- OpenVAF (`openvaf` on the PATH), which compiles the Verilog-A model;
- KLayout with its Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python3`), Magic and Netgen, which draw, check and extract the core;
- `signoff`, the project's sign-off command, on the PATH (a required tool);
- Python 3 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, pytest, matplotlib).

Two commands do all the work:

| Command | What it does |
|---|---|
| `make run` | compiles the model, runs the sizing script, draws the core, then simulates the LNA at the typical corner on every testbench (rf, iip3, supply, function, stability, startup, powerdown and model, with the extracted core) side by side, one ngspice run a core on `JOBS` cores (the machine's count by default), each in its own run folder under `build/signoff/run`, and prints their figures; then the device figures on the schematic |
| `make test` | compiles the model, runs the Python tests (pytest), draws the core, runs `layout/rules.py`, `layout/check_currents.py` and the kit's antenna deck on it, then `signoff run` on each configuration in `signoff/` (`core.toml` and `lna.toml`), then prints `signoff/pending` |

`make run` took 6.7 minutes (404 seconds) on 8 cores in a fresh clone at commit ff3609c, most of it in the model testbench, which runs the transistors, the fit and the model in turn while the other testbenches finish beside it. `make test` is the CI command. It took 38.7 minutes (2319 seconds) on 8 cores in a fresh clone with an empty HOME at commit 83291a0, whose code is that of ff3609c, and ended green: 353 pytest tests passed, `make rules` and `make antenna` passed, and both configurations gave SIGNOFF PASS. At commit a398a9c, `.ci/run` in a fresh clone with an empty HOME took 33.3 minutes (1997 seconds) on 8 cores and ended green, with 368 pytest tests passed. Most of it is `signoff run signoff/lna.toml`, which took 36 minutes on 8 cores here at commit ff3609c: 27 for the 25 rows and 9 for the four planted faults, against 20 seconds for `signoff run signoff/core.toml`. Of the rows' 180 core-minutes, the iip3 testbench takes about 130, because each of its 16 runs (four corners and 12 mismatch samples) is a transient at a 5 ps step, and the model testbench about 21. The faults run side by side, and the planted fault on the model, which runs the model testbench at every corner again, takes 8.8 of their 9 minutes. CI therefore misses the plan's aim of 30 minutes. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. The run leaves every figure in `build/signoff/NAME/report.json` and a table in `build/signoff/NAME/spec/table.md`. To work on one bench at one corner, use `signoff sim signoff/lna.toml rf --corner tt` (add `--samples 12` for mismatch, `--schematic` for the core's schematic). `make model` compiles the Verilog-A model, `make layout` builds `build/gds/lna_core.gds`, `make rules` checks it and its current table, `make antenna` runs the kit's antenna deck on it, `make rc` runs the rf testbench at slow_hot on the core extracted with wire resistance and then with capacitance only, `make plots` renews the committed plots, `make touchstone` writes the S-parameter files, `make sweeps` runs the model's sweeps (about 15 minutes), and `make crossings` runs the crossings (31 minutes with 4 runs at once on 8 cores, which other runs shared). These last five are outside CI.

## Ports

| Cell | Ports | View |
|---|---|---|
| lna | rfin out en vdd vss | schematic, top level, with the rfin pad (31 fF) and its route (15 fF) |
| lna_core | rfin fb out ib1 ib2 ibp en vdd vss | drawn (`layout/lna_core.py`), extracted for every row |
| lna_bias | ib1 ib2 ibp en vdd vss | schematic |
| lna_decap | vdd vss | schematic |

In `lna`, fb is tied to rfin at the pad, so the feedback return includes the pad route. fb exists as a pin so that the stability testbench can break the loop at the input. lna_bias delivers currents: ib1 and ib2 flow into the core's NMOS references, and ibp flows out of the core's PMOS reference. en is a CMOS input, high for on, driven from the same supply as vdd; it has no pull and must not be left open.

The MIM areas below are the sums of the cap_cmim sizes in the netlists. The decoupling uses 137,200 um2 of MIM. With the core (15,669 um2: C1, C2 and C3 14,092, Cp 900 and the precharge's Ct 677) and the bias (1,352 um2), the LNA uses 154,221 um2, 88% of the kit's recommended total per chip (174,800 um2, rule MIM.gR), so a chip that holds the LNA has little MIM left for other blocks. The next step of the second release redesigns the decoupling around MOS gate capacitance.

## Testbenches

Each testbench is a plain ngspice deck in `bench/` that includes the leaf netlists and `netlist/lna.spice`. signoff supplies the device models, the corner and, for lna_core, the extracted netlist. `lna/measure.py` reads the tables that a deck writes and prints its figures, and fails on a missing or garbled table. Every figure comes from nodes and from the testbench's own sources, except those of the devices testbench.

| Testbench | Analysis | Figures |
|---|---|---|
| rf | .noise and .ac, 10 MHz to 3 GHz at 40 points a decade, band edges as extra points | s11_max_db, gain_min_db, gain_1g_db, nf_max_db, nf_1g_db, out_dc_v |
| iip3 | .tran at a 5 ps step, two tones of -40 dBm available at 840 and 860 MHz, then -50 dBm | iip3_dbm and iip3_lo_dbm, with the 3:1 slope checked within 0.5 dB, and im3_floor_db, the numerical floor read at the empty bins beside the IM3, which must lie 20 dB or more under it |
| supply | .ac with the supply driven at VDDX, outside the bondwire | margin_db (signal gain less supply gain, worst from 10 MHz to 2 GHz) |
| function | .tran: 1 us supply ramp, settling, then a -30 dBm tone at 1 GHz with 64 time points a period | gain_db, power_mw |
| stability | .ac with a Tian probe between fb and rfin, 1 MHz to 30 GHz | phase_margin_deg, worst over every unity crossing, with the 50 ohm source and with the input open |
| startup | .tran after slow (100 us), fast (100 ns), brown-out (0.4 V for 2 us) and paused (10 us at 0.7 V) ramps | bias_ua, the smallest bias current 20 us after each event; out_min_v, out_max_v, supply_min_ma, supply_max_ma after each event |
| powerdown | .tran from the long-sleep state (the operating point with en low), a wake-up, 20 us of sleep, a second wake-up, then a -30 dBm tone at 1 GHz; a second .tran from the long-sleep state with en rising over 10 us through its driver's 1 kohm | sleep_ua, the supply current asleep, refused if rfin moves more than 5 uV in the 2 us window or if ngspice replaced the operating point by a transient one; wake_us, the latest of the three wake-ups (wake_long_us, wake_short_us, wake_slow_us, each from en's half level) until out, rfin and stg stay within 5 mV; slow_edge_us, en's 10 to 90% rise; bias_ua after each wake-up; gain_db; rfin_sleep_v |
| devices | operating point, schematic only (`--schematic`), used by no row | gm1_ms, gm2_ms, gm3_ms, i2_ma, i3_ma, ip_ma, inverter_ma, supply_ma, m2_vds_v, out_dc_v |
| model | command (`python3 -m lna.model`): transistor runs at the corner, the fit, then the model in the same circuits | gain_error_db, model_s11_max_db, the errors of S11, NF, supply gain, IIP3 and compression, the errors into loads that the fit does not see, and the fitted parameters |
| sparam | .ac, two-port with 50 ohm at both ports, 10 MHz to 3 GHz, used by no row | output impedance, S22, reverse isolation S12, and the table for `make touchstone` |
| compression | .tran, bursts of one tone at 1 GHz and 200 MHz from -30 to 0 dBm, used by no row | p1db_dbm |
| sizing | the sizing script, no corner | current_ratio |

Every testbench uses a noiseless 50 ohm source whose noise is added at 290 K in the noise figure, 10 nF of board coupling at the input, the 1 nH + 0.63 ohm bondwire in the supply, and the 1 kohm rppd with 0.3 pF cap_cmim load. Idle power is taken from a transient, never from an operating point. en is driven through 1 kohm, the output resistance of a digital driver: from a source held high in the testbenches that start from an operating point, from the on-die vdd in the startup and function testbenches, so that en follows the supply ramp and never rises above vdd, and with 2 ns edges scaled to the on-die vdd in the powerdown testbench's first run, and a 10 us edge in its second. The model testbench holds the transistor LNA's en high in the same way, and the model itself has no en pin yet.

## Layout

`layout/lna_core.py` places the kit's PCells and draws every wire by hand, and `make layout` runs it into `build/gds/lna_core.gds`. Its size table at the top follows the schematic's instances. `signoff/core.toml` (kind analog) runs the kit's DRC, LVS against `netlist/lna_core.spice` and the extraction, and holds the row core_gain. `layout/rules.py` measures two of the kit's rules on the GDS with layer numbers read from the kit. LU.b is measured from every point of each N+ area outside an NWell to the nearest substrate tie (20 um at most), which is stricter than the kit's own deck, which passes an N+ strip whose far end is beyond 20 um. The wide-metal spacing is 0.22 um on Metal1 beside a line wider than 0.3 um and 0.24 um on Metal2 to Metal5 beside a line wider than 0.39 um, over a run above 1 um, 0.6 um where width and run both pass 10 um, and 5 um on TopMetal2 beside a line wider than 5 um over a run above 50 um. A space counts whether the line beside the wide one is narrow or wide, and between two wide parts of one line (a notch). The kit's full deck, run on its own on the core (`run_drc.py`, one thread), reports no M1.e for a space whose two sides are both wide, so the script measures those spaces with a check of its own. Its tests build small GDS cases with `tests/cases/make_rules_cases.py`, just inside and just outside each distance.

Each matched array (M1n with M1r, M2 with M2r, Mp with Mpr) is drawn as two islands of shared diffusion, in which every PCell abuts its neighbour on a common source strip. A reference finger stands between two dummy gates tied to the source rail, and one or two end dummies close each island. The reference sits a few fingers in from the island's end, where its stress term 1/(SA+L/2) + 1/(SB+L/2) meets the mean over its quarters' fingers, so a quarter is drawn as two pieces. The dummy on a reference's drain side is an off device from the reference's drain to the rail, which LVS extracts, so the netlists carry it. `make layout` prints each reference finger's stress term beside its quarters' mean; the plan's aim is 10%:

| Reference | Stress term | Quarters' mean | Difference |
|---|---|---|---|
| M1r | 0.325 /um | 0.349 /um | -6.9% |
| M2r | 0.261 /um | 0.256 /um | +1.7% |
| Mpr | 0.258 /um | 0.246 /um | +4.9% |

The current table `CURRENTS` at the top of the layout script gives every segment's current at fast_hot, the metals that carry it, their drawn width, the cuts of each via array, and a point on the drawing where the segment and its cuts are found. Every section of the vdd and vss straps has its own entry. The script stops when an entry falls short of the kit's current density (SG13G2 Process Specification, Section 2.15), and when the jumpers beside a drain bar's riser carry more than the bar's entry. `layout/check_currents.py GDS` (run by `make rules`) reads the built GDS and fails when a drawn segment is narrower or wider than its entry, when an array has a different number of cuts, or when an entry cannot be found on the drawing. Its tests run it on a freshly built core (passes) and on copies made by `tests/cases/edit_gds.py` with one bar narrowed, one bar widened, a cut added and a bar removed, and with an entry that has no location (each fails). The vdd pin is at the right end of the vdd strap, so that only the switch's left feed crosses the 1.9 um step of the strap under M1p. The script also checks, while it draws, that every port lies on its edge of the cell on the metal of the port table.

Four planted faults are patches applied by signoff to a copy of the project; the first line of each says that it is a deliberate test bug. `tests/faults/startup_gate_on_nb.patch` puts the gate of the start-up device Ms3 on nb, and the startup row fails at slow_cold, where the beta multiplier no longer starts from leakage. `tests/faults/pad_capacitance_units.patch` types the rfin pad's wire load as 31 pF instead of 31 fF. Two entries apply it: the s11 row fails on the transistors, and the project row model_s11 fails on the model, whose fitted input capacitance follows the pad to 29 to 35 pF. `tests/faults/rb3_top_on_vdd.patch` puts RB3's top end on vdd in the netlist and in the layout script, so M3 stays biased in power-down and drives the mixer load, and the row powerdown_current fails. `tests/faults/layout_square_ties.patch` cuts every tie row of the drawn core to a 1 um square, and DRC fails (NBL.a, LU.a, LU.b).

## Model

`model/lna.va` is a Verilog-A model of `lna` for system simulations, compiled by `make model` with OpenVAF into `build/model/lna.osdi`, which `signoff/lna.toml` loads. It is a two-port in Y parameters (input, reverse and output admittances and the transconductance, fitted with real poles and complex pole pairs), and contains the input-referred noise voltage and current with their correlation (in phase and in quadrature, white, rising and flicker), the supply current, the on-die supply admittance, the coupling from vdd to out, and odd third- and fifth-order terms. The model testbench (`python3 -m lna.model`, run by signoff at every corner) simulates the LNA with the extracted core, fits every parameter with scipy, writes the card in its run folder, simulates the model in the same circuits and prints its errors. At the four corners the gain at 1 GHz is within 0.0021 dB of the transistors, S11 within 0.07 dB, NF within 0.05 dB with the 50 ohm source, supply gain within 0.022 dB and IIP3 within 0.008 dB (model testbench in the signoff run of commit ff3609c); the datasheet has the table. It is fitted with the mixer load, and its reverse admittance carries gain and match to other loads, which the testbench checks with 50 ohm and with 2 pF more at out. It holds for input peaks up to about 0.12 V at rfin. The datasheet gives its use and limits. `make sweeps` (outside CI) fits the model at ten temperature and supply points and runs a two-tone level sweep, recorded in [doc/sweeps.rst](doc/sweeps.rst).

## Sizing script

`python3 -m lna.sizing` computes the noise-factor terms from a nodal analysis of the small-signal circuit, the ratio gm2/gm3 = 1 + Rf1/(Rs + Rf2) that cancels the inverter's noise, the ratio that minimises the total noise factor, the signal-suppression condition and the tap swing, and the first-cut gm and current targets. The script chooses Rf1 = 355.5 ohm, Rf2 = 14.5 ohm (gm1 Rf2 = 0.29, a tap swing of 0.71), gm2 = 49 mS and gm2/gm3 = 3.36 at gm1 = 20 mS. The netlist was then tuned one testbench and one corner at a time and now has Rf1 of about 500 ohm (four 1.69 um rppd units in series), Rf2 = 15.8 ohm, gm1 of about 34 mS (1.95 mA), gm2 = 55 mS and gm2/gm3 = 2.3 at tt (devices testbench, schematic). The inverter's output resistance loads stg, which the script takes as infinite, so a 50 ohm match needs more gm1. The noise of Mp, which the script counts with a gm/Id of 6 /V, favours a lower ratio in the circuit than in the script, and the larger Rf1 buys gain at slow_hot, where the drawn core's wiring and M1p's supply switch cost the most.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | hand-written SPICE, one block a file |
| `bench/` | ngspice testbenches |
| `layout/` | the core's layout script with its current table, its picture script, the own rule check and the antenna check |
| `model/` | the Verilog-A model |
| `lna/` | sizing script, measurement code, the model's fit and testbench, the Touchstone writer and the crossings run |
| `tests/` | pytest tests; project-written inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configurations, the copied limits, and `pending` |
| `doc/` | datasheet, design review, design failures, crossings, model sweeps, and the generated plots with their scripts |

## Status

The first release and the second release's first step are built: the core is redrawn for its currents, its antennas and its matching, with every port on its edge, and the LNA has its power-down pin. The LNA meets every row at every corner and crossing with the core drawn, DRC-clean, LVS-matched and extracted, the Verilog-A model meets its rows at every corner, the four planted faults are caught, and the datasheet is written. `signoff/pending` holds what is open:

- canceller_current, the stretch row, missed after three recorded attempts (best 1.16 against 0.7);
- antenna, a 'tool:' row, since signoff leaves antennas out and `make antenna` (the kit's deck) stands in for it;
- bias_startup, decap_supply_rejection and top_s11, the locked rows of the blocks that the whole LNA drawn brings (lna_bias, lna_decap and the top level), not built yet;
- gain_step, the switched gain step of the last step of the second release, not built yet.

Two aims of the plan, which are not limits, are missed and stated above: gain and NF with wire resistance within 0.2 dB of the capacitance-only figures at slow_hot (0.36 and 0.23 dB), and CI within 30 minutes (38.7 minutes in a fresh clone at commit 83291a0). Several locked rows hold less margin than at the start of this step (see "Margin against the earlier commits").
