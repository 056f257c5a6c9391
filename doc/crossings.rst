.. Written by make crossings (python3 -m lna.crossings). Do not edit by hand.

Crossings
=========

The crossings run simulates the LNA once at each crossing of process, supply, temperature and passives that the locked corners leave out. At every crossing it runs each block's shortest testbench (rf for lna_core, startup for lna_bias, supply for lna_decap), the iip3, function and stability testbenches, and the devices testbench on the schematic, with no mismatch. Each row is met or missed as signoff judged it, against the locked limits and the project's own rows that hold at every corner. You regenerate this page with ``make crossings`` (``python3 -m lna.crossings``), which runs outside CI. The run below took 17 minutes with 4 simulations at once.

The figures below come from the netlists at commit 0c81804. The runs reported these views:

- Schematic of lna_bias, lna_decap; lna_core extracted by Magic: iip3, function, startup, stability, rf, supply
- Schematic of lna_core, lna_bias, lna_decap: devices

Corners
-------

The sf and fs crossings keep the passives typical, so that they show the transistor skew alone.

=============  =======  ======  ===========  ========
Crossing       Process  Supply  Temperature  Passives
=============  =======  ======  ===========  ========
slow_hot       ss       1.08 V  85 C         wcs
fast_cold      ff       1.32 V  -40 C        bcs
fast_hot_low   ff       1.08 V  85 C         bcs
sf_low_cold    sf       1.08 V  -40 C        typical
fs_low_cold    fs       1.08 V  -40 C        typical
sf_high_hot    sf       1.32 V  85 C         typical
fs_high_hot    fs       1.32 V  85 C         typical
slow_cold_bcs  ss       1.08 V  -40 C        bcs
fast_hot_wcs   ff       1.32 V  85 C         wcs
=============  =======  ======  ===========  ========

Figures
-------

A value marked *miss* missed its row. A testbench that failed at a crossing shows *failed* there, and the reason is listed below.

=============================  ================  ================  ========  =========  ============  ===========  ===========  ===========  ===========  =============  ============
Figure                         Row               Limit             slow_hot  fast_cold  fast_hot_low  sf_low_cold  fs_low_cold  sf_high_hot  fs_high_hot  slow_cold_bcs  fast_hot_wcs
=============================  ================  ================  ========  =========  ============  ===========  ===========  ===========  ===========  =============  ============
rf.out_dc_v                                                        0.3676    0.6122     0.4241        0.3561       0.3941       0.5855       0.6229       0.3223         0.6599
rf.s11_max_db                  s11               at most -10 dB    -11.92    -11.32     -11.49        -12.15       -11.99       -12.07       -11.94       -12.2          -11.78
rf.gain_min_db                 gain              at least 12 dB    12.85     15.21      13.54         13.98        13.81        14.33        14.23        13.66          14.55
rf.gain_1g_db                                                      14.15     16.15      14.38         15.16        14.97        15.4         15.28        14.68          15.72
rf.nf_max_db                   nf                at most 4.5 dB    3.369     2.018      3.026         2.245        2.28         3.022        3.026        2.285          2.963
rf.nf_1g_db                                                        3.187     1.915      2.882         2.117        2.149        2.874        2.877        2.164          2.805
startup.bias_ua                startup           at least 10 uA    151.3     187.6      208.5         149.3        148.1        190          190.2        161.8          175.4
startup.out_min_v              startup_out_low   at least 0.3 V    0.3675    0.6122     0.4241        0.3561       0.3941       0.5855       0.6229       0.3223         0.6599
startup.out_max_v              startup_out_high  at most 0.8 V     0.3676    0.6122     0.4241        0.3561       0.3941       0.5855       0.6229       0.3223         0.6599
startup.supply_min_ma          startup_supply    at least 4 mA     8.301     11.12      11.74         8.281        8.213        11.11        11.32        8.791          10.85
startup.supply_max_ma                                              8.301     11.12      11.74         8.281        8.214        11.11        11.32        8.791          10.85
startup.bias_slow_ua                                               151.3     187.6      208.5         149.3        148.1        190          190.2        161.8          175.4
startup.bias_fast_ua                                               151.3     187.6      208.5         149.3        148.1        190          190.2        161.8          175.4
startup.bias_brownout_ua                                           151.3     187.6      208.5         149.3        148.1        190          190.2        161.8          175.4
startup.bias_pause_ua                                              151.3     187.6      208.5         149.3        148.1        190          190.2        161.8          175.4
startup.out_slow_v                                                 0.3676    0.6122     0.4241        0.3561       0.3941       0.5855       0.6229       0.3223         0.6599
startup.out_fast_v                                                 0.3675    0.6122     0.4241        0.3561       0.3941       0.5855       0.6229       0.3223         0.6599
startup.out_brownout_v                                             0.3676    0.6122     0.4241        0.3561       0.3941       0.5855       0.6229       0.3223         0.6599
startup.out_pause_v                                                0.3675    0.6122     0.4241        0.3561       0.3941       0.5855       0.6229       0.3223         0.6599
startup.supply_slow_ma                                             8.301     11.12      11.74         8.281        8.213        11.11        11.32        8.791          10.85
startup.supply_fast_ma                                             8.301     11.12      11.74         8.281        8.214        11.11        11.32        8.791          10.85
startup.supply_brownout_ma                                         8.301     11.12      11.74         8.281        8.213        11.11        11.32        8.791          10.85
startup.supply_pause_ma                                            8.301     11.12      11.74         8.281        8.213        11.11        11.32        8.791          10.85
supply.margin_db               supply_rejection  at least 9 dB     13.08     14.07      13.28         13.62        13.28        13.65        13.51        13.56          13.41
supply.supply_gain_max_db                                          1.557     2.409      1.399         1.967        2.105        2.135        2.14         1.485          2.735
iip3.iip3_dbm                  iip3              at least -10 dBm  -2.709    2.189      -1.986        -1.712       -0.8907      0.7195       1.009        -3.402         -0.3114
iip3.iip3_lo_dbm                                                   -2.659    2.215      -1.952        -1.648       -0.8344      0.7466       1.032        -3.33          -0.2825
iip3.im3_slope                                                     3.01      3.005      3.006         3.012        3.011        3.005        3.004        3.014          3.006
iip3.im3_floor_db                                                  -180.6    -191.6     -178.9        -183.1       -185.6       -193.6       -192.7       -174.9         -190.8
iip3.im3_floor_margin_db                                           41.08     42.93      37.4          41.93        42.72        47.7         46.16        36.56          47.43
function.gain_db               function          at least 12 dB    14.16     16.15      14.37         15.15        14.97        15.4         15.28        14.64          15.73
function.power_mw                                                  9.011     14.73      12.71         8.977        8.898        14.75        15.02        9.478          14.47
function.settle_mv                                                 1.655     1.771      1.334         1.342        1.049        3.034        2.381        0.7167         4.794
stability.phase_margin_deg     stability         at least 45 deg   93.43     96.1       96.08         94.01        94.5         94.86        95.28        93.79          95.95
stability.loop_gain_source_db                                      -4.956    -2.816     -5.084        -3.427       -3.692       -3.898       -4.081       -4.186         -3.489
stability.loop_gain_open_db                                        19.72     20.18      18.12         20.55        20.25        19.81        19.6         19.63          20.28
devices.gm1_ms                                                     27.49     40.99      36.41         32.42        31.76        35.33        34.98        32.52          35.54
devices.gm2_ms                                                     50.43     67.93      62.75         57.05        56.81        59.17        60.57        59.73          58.9
devices.gm3_ms                                                     22.17     29.2       28.03         23.77        25.11        25.13        27.06        25.83          25.69
devices.i3_ma                                                      2.869     3.569      4.053         2.56         2.793        3.565        3.937        2.904          3.587
devices.inverter_ma                                                1.592     2.333      2.415         1.614        1.579        2.352        2.345        1.638          2.321
devices.m2_vds_v                                                   0.3676    0.6122     0.4241        0.3561       0.3941       0.5854       0.6229       0.3223         0.6599
devices.out_dc_v                                                   0.3676    0.6122     0.4241        0.3561       0.3941       0.5854       0.6229       0.3223         0.6599
=============================  ================  ================  ========  =========  ============  ===========  ===========  ===========  ===========  =============  ============

Misses and failed runs
----------------------

No row was missed, and every run printed its figures.
