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

M1n is AC-coupled through C1 and mirrors the bias current ib1 through M1r, while M1p is self-biased through Rf1 + Rf2. The constant-gm bias sets the transconductance of M1n and M2 through their references. Mp supplies most of M2's current at out, so M3 runs at a low current and the cancelling ratio gm2/gm3 can reach about 3.3 within a 1.08 V supply. Mp's gate is filtered to vdd, so that its gm does not turn supply ripple into output current.

## Results

The table is the output of `signoff run signoff/lna.toml` of the netlists at commit 92a31dc, run in this checkout at every corner with 12 mismatch samples at tt; its verdict was SIGNOFF OPEN, with only the model row open. Every figure comes from the schematic (transistor netlists with estimated wire loads), because the core is not drawn yet. Corners are tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, passives wcs) and fast_hot (ff, 1.32 V, 85 C, passives bcs). Mismatch rows run 12 fixed-seed samples at tt.

| Row | Limit | tt | slow_cold | fast_hot | Worst | View |
|---|---|---|---|---|---|---|
| S11, 50 MHz to 2 GHz | at most -10 dB | -13.67 dB | -14.53 dB | -12.19 dB | -12.19 dB (fast_hot) | schematic |
| Gain into the load, 50 MHz to 2 GHz | at least 12 dB | 13.93 dB | 12.56 dB | 14.80 dB | 12.56 dB (slow_cold) | schematic |
| NF, 200 MHz to 2 GHz | at most 4.5 dB | 2.96 dB | 2.97 dB | 3.00 dB | 3.00 dB (fast_hot) | schematic |
| IIP3, 840 and 860 MHz | at least -10 dBm | 2.12 dBm | 1.88 dBm | 0.90 dBm | 0.90 dBm (fast_hot) | schematic |
| Supply margin, 10 MHz to 2 GHz | at least 9 dB | 14.72 dB | 14.42 dB | 14.88 dB | 14.42 dB (slow_cold) | schematic |
| Power | at most 14 mW at tt | 8.34 mW | | | | schematic |
| Function, 1 GHz tone after the supply ramp | at least 12 dB | 14.72 dB | 13.93 dB | 15.30 dB | 13.93 dB (slow_cold) | schematic |
| Phase margin, source and open input | at least 45 deg | 90.2 deg | 86.6 deg | 93.5 deg | 86.6 deg (slow_cold) | schematic |
| Bias current after every ramp | at least 10 uA | 39.8 uA | 23.5 uA | 61.8 uA | 23.5 uA (slow_cold) | schematic |
| Model gain error at 1 GHz | at most 0.5 dB | not built | | | | model |
| S11 over mismatch (12 samples) | at most -10 dB | -13.27 dB worst | | | | schematic |
| Gain over mismatch | at least 12 dB | 13.61 dB worst | | | | schematic |
| NF over mismatch | at most 4.5 dB | 3.06 dB worst | | | | schematic |
| IIP3 over mismatch | at least -10 dBm | 1.75 dBm worst | | | | schematic |
| Supply margin over mismatch | at least 9 dB | 13.90 dB worst | | | | schematic |
| NF at 1 GHz (stretch) | at most 3.5 dB at tt | 2.86 dB | | | | schematic |
| Canceller current ratio (stretch) | at most 0.7 | 1.41, missed | | | | sizing script |
| Core area (reported only) | none | not drawn | | | | layout |

![S11, gain and noise figure at tt](doc/rf_tt.png)

The plot is generated by `make plots` (`doc/plot_rf.py`) from the rf testbench at tt of the same netlists (schematic).

At tt the rf testbench also prints out at 0.552 V DC (also M2's Vds) and an inverter current of 1.85 mA. At slow_cold out sits at 0.423 V, at fast_hot at 0.672 V. The iip3 testbench's IM3 slope between -30 and -40 dBm is 3.04 to 3.05 at the three corners, against 3 +- 0.05.

## Getting started

You need:
- ngspice 45 with OSDI support, and the IHP SG13G2 PDK (0.3.0) under `$PDK_ROOT/ihp-sg13g2`;
- `signoff`, the project's sign-off command, on the PATH (a required tool);
- Python 3 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, pytest, matplotlib).

Two commands do all the work:

| Command | What it does |
|---|---|
| `make run` | runs the sizing script, then simulates the LNA at the typical corner on every testbench (`signoff sim signoff/lna.toml BENCH --corner tt --samples 0`) and prints its figures |
| `make test` | runs the Python tests (pytest), then `signoff run` on each configuration in `signoff/`, then prints `signoff/pending` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, with its reason. The run leaves every figure in `build/signoff/lna/report.json` and a table in `build/signoff/lna/spec/table.md`. To work on one bench at one corner, use `signoff sim signoff/lna.toml rf --corner tt` (add `--samples 12` for mismatch).

## Ports

| Cell | Ports | View |
|---|---|---|
| lna | rfin out vdd vss | schematic, top level |
| lna_core | rfin fb out ib1 ib2 ibp vdd vss | schematic (to be drawn) |
| lna_bias | ib1 ib2 ibp vdd vss | schematic |
| lna_decap | vdd vss | schematic |

In `lna`, fb is tied to rfin at the pad, so the feedback return includes the pad route. fb exists as a pin so that the stability testbench can break the loop at the input. lna_bias delivers currents: ib1 and ib2 flow into the core's NMOS references, and ibp flows out of the core's PMOS reference.

## Testbenches

Each testbench is a plain ngspice deck in `bench/` that includes the leaf netlists and `netlist/lna.spice`. signoff supplies the device models and the corner. `lna/measure.py` reads the tables that a deck writes and prints its figures, and fails on a missing or garbled table.

| Testbench | Analysis | Figures |
|---|---|---|
| rf | .noise and .ac, 10 MHz to 3 GHz at 40 points a decade, band edges as extra points | s11_max_db, gain_min_db, gain_1g_db, nf_max_db, nf_1g_db; also out_dc_v, m2_vds_v, inverter_ma |
| iip3 | .tran, two tones of -30 dBm available at 840 and 860 MHz, then 10 dB lower | iip3_dbm, with the 3:1 slope checked within 0.5 dB |
| supply | .ac with the supply driven at VDDX, outside the bondwire | margin_db (signal gain less supply gain, worst from 10 MHz to 2 GHz) |
| function | .tran: 1 us supply ramp, settling, then a -30 dBm tone at 1 GHz | gain_db, power_mw |
| stability | .ac with a Tian probe between fb and rfin, 1 MHz to 30 GHz | phase_margin_deg, worst over every unity crossing, with the 50 ohm source and with the input open |
| startup | .tran after slow (100 us), fast (100 ns), brown-out (0.4 V for 2 us) and paused (10 us at 0.7 V) ramps | bias_ua, the smallest bias current 20 us after each event |
| sizing | the sizing script, no corner | current_ratio |

Every testbench uses a noiseless 50 ohm source whose noise is added at 290 K in the noise figure, 10 nF of board coupling at the input, the 1 nH + 0.63 ohm bondwire in the supply, and the 1 kohm rppd with 0.3 pF cap_cmim load. Idle power is taken from a transient, never from an operating point.

## Sizing script

`python3 -m lna.sizing` computes the noise-factor terms from a nodal analysis of the small-signal circuit, the ratio gm2/gm3 = 1 + Rf1/(Rs + Rf2) that cancels the inverter's noise, the ratio that minimises the total noise factor, the signal-suppression condition and the tap swing, and the first-cut gm and current targets. The script chooses Rf1 = 355.5 ohm, Rf2 = 14.5 ohm (gm1 Rf2 = 0.29, a tap swing of 0.71), gm2 = 49 mS and gm2/gm3 = 3.36 at gm1 = 20 mS. The netlist was then tuned one testbench and one corner at a time and now has Rf1 = 384 ohm, Rf2 = 13.7 ohm, gm1 of about 33 mS (1.85 mA), gm2 = 45 mS and gm2/gm3 = 2.6 at tt. The inverter's output resistance (about 510 ohm) loads stg, which the script takes as infinite, so a 50 ohm match needs more gm1. The noise of Mp, which the script counts with a gm/Id of 6 /V, favours a lower ratio in the circuit than in the script.

## Files

| Folder | Contents |
|---|---|
| `netlist/` | hand-written SPICE, one block a file |
| `bench/` | ngspice testbenches |
| `lna/` | sizing script and measurement code |
| `tests/` | pytest tests; project-written inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the copied limits, and `pending` |
| `doc/` | design review, design failures, and the generated plot with its script |

## Status

The whole LNA works at the typical corner and at both corner extremes on the schematic. The drawn core, the Verilog-A model, the planted faults, the crossings run and the datasheet are not built yet, and each stands in `signoff/pending` with its reason.
