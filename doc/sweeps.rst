Model sweeps
============

The figures on this page come from the Verilog-A model (``model/lna.va``), not from a transistor run. You regenerate them with ``make sweeps`` (``python3 -m lna.model sweeps``), which runs outside CI and writes ``build/sweeps/temperature.csv``, ``build/sweeps/im3.csv`` and ``build/sweeps/sweeps.json``. The run below was made at commit 9b56dd3 with the level list of the next commit (two-tone levels up to -20 dBm), with lna_core extracted by Magic, and took about 15 minutes with two simulations at once.

Temperature and supply
----------------------

The model has no temperature or supply dependence of its own, so each point below is its own fit. At every point the model testbench fits the model to the extracted transistors at process tt, at that temperature and supply (``signoff sim signoff/lna.toml model --corner tt --at temp=... --at vdd=...``), and the fitted model is then simulated in the same testbenches. The model figures follow the transistors only as closely as the errors in the last two columns, which are the testbench's own comparison at that point (gain at 1 GHz, NF from 200 MHz to 2 GHz).

======  =====  ===============  ===========  ===============  ============
Supply  Temp   Gain at 1 GHz    Worst NF     Gain error       NF error
======  =====  ===============  ===========  ===============  ============
1.08 V  -40 C  15.03 dB         2.26 dB      0.002 dB         0.018 dB
1.08 V  -10 C  14.87 dB         2.49 dB      0.002 dB         0.022 dB
1.08 V  27 C   14.64 dB         2.76 dB      0.002 dB         0.025 dB
1.08 V  55 C   14.44 dB         2.97 dB      0.001 dB         0.029 dB
1.08 V  85 C   14.22 dB         3.19 dB      0.001 dB         0.032 dB
1.32 V  -40 C  16.02 dB         2.14 dB      0.000 dB         0.021 dB
1.32 V  -10 C  15.88 dB         2.36 dB      0.000 dB         0.020 dB
1.32 V  27 C   15.67 dB         2.62 dB      0.000 dB         0.024 dB
1.32 V  55 C   15.50 dB         2.82 dB      0.000 dB         0.027 dB
1.32 V  85 C   15.31 dB         3.02 dB      0.000 dB         0.030 dB
======  =====  ===============  ===========  ===============  ============

Over these points the model's IIP3 lies within 0.01 dB of the transistors' (from -2.63 dBm at 1.08 V and 85 C to 2.17 dBm at 1.32 V and -40 C) and its worst S11 within 0.04 dB.

Two-tone sweep
--------------

The IM3 sweep uses the model fitted at tt, 1.2 V and 27 C, which lies 0.0001 dB from the transistors in gain at 1 GHz, 0.02 dB in NF and 0.002 dB in IIP3 (0.51 dBm for the transistors at -30 dBm a tone). Tones of equal available power are placed at 840 and 860 MHz, and the table gives the tone and the larger IM3 product at out.

=========  ===========  ===========
Per tone   Tone at out  IM3 at out
=========  ===========  ===========
-45 dBm    -39.45 dBV   -131.01 dBV
-40 dBm    -34.46 dBV   -115.88 dBV
-35 dBm    -29.46 dBV   -100.78 dBV
-30 dBm    -24.48 dBV   -85.49 dBV
-25 dBm    -19.53 dBV   -69.63 dBV
-20 dBm    -14.75 dBV   -52.23 dBV
=========  ===========  ===========

IM3 rises 3 dB for each dB of input up to -25 dBm a tone, and 3.5 dB for each dB between -25 and -20 dBm, where the fifth-order term of the model begins to show. The sweep stops at -20 dBm a tone, the model's stated level limit, because beyond it the polynomial folds back instead of saturating, and at -10 dBm a tone the transient stopped. The transistors were simulated only at -30 dBm a tone in this run.

.. figure:: model_tt.png

   S11, gain and NF of the model against the extracted transistors at tt, from the model testbench at commit 9b56dd3 (``doc/plot_model.py``).
