.. Written by make crossings (python3 -m lna.crossings). Do not edit by hand.

Crossings
=========

The crossings run simulates the LNA once at each crossing of process, supply, temperature and passives that the locked corners leave out. At every crossing it runs each block's shortest testbench (rf for lna_core, startup for lna_bias, supply for lna_decap), the iip3, function, stability and powerdown testbenches, and the devices testbench on the schematic, with no mismatch. Each row is met or missed as signoff judged it, against the locked limits and the project's own rows that hold at every corner. You regenerate this page with ``make crossings`` (``python3 -m lna.crossings``), which runs outside CI. The run below took 31 minutes with 4 simulations at once.

The figures below come from the netlists at commit 242c29d. The runs reported these views:

- Schematic of lna_bias, lna_decap; lna_core extracted by Magic: iip3, function, startup, powerdown, stability, rf, supply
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

=============================  =================  ================  ========  =========  ============  ===========  ===========  ===========  ===========  =============  ============
Figure                         Row                Limit             slow_hot  fast_cold  fast_hot_low  sf_low_cold  fs_low_cold  sf_high_hot  fs_high_hot  slow_cold_bcs  fast_hot_wcs
=============================  =================  ================  ========  =========  ============  ===========  ===========  ===========  ===========  =============  ============
rf.out_dc_v                                                         0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
rf.s11_max_db                  s11                at most -10 dB    -11.24    -11.38     -11.15        -11.89       -11.66       -11.82       -11.64       -11.89         -11.53
rf.gain_min_db                 gain               at least 12 dB    12.84     15.31      13.62         14.01        13.84        14.38        14.28        13.73          14.58
rf.gain_1g_db                                                       14.44     16.47      14.67         15.47        15.27        15.71        15.57        15             16.02
rf.nf_max_db                   nf                 at most 4.5 dB    3.385     1.997      3.012         2.239        2.28         3.011        3.018        2.277          2.957
rf.nf_1g_db                                                         3.166     1.873      2.838         2.084        2.122        2.83         2.838        2.132          2.768
rf.nf_low_max_db                                                    3.83      2.527      3.77          2.602        2.658        3.625        3.657        2.788          3.451
startup.bias_ua                startup            at least 10 uA    151.4     187.6      208.5         149.3        148.2        190          190.2        161.8          175.4
startup.out_min_v              startup_out_low    at least 0.3 V    0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
startup.out_max_v              startup_out_high   at most 0.8 V     0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
startup.supply_min_ma          startup_supply     at least 4 mA     7.949     10.66      11.24         7.93         7.862        10.65        10.85        8.413          10.4
startup.supply_max_ma                                               7.949     10.66      11.24         7.931        7.862        10.65        10.85        8.413          10.4
startup.bias_slow_ua                                                151.4     187.6      208.5         149.3        148.2        190          190.2        161.8          175.4
startup.bias_fast_ua                                                151.4     187.6      208.5         149.3        148.2        190          190.2        161.8          175.4
startup.bias_brownout_ua                                            151.4     187.6      208.5         149.3        148.2        190          190.2        161.8          175.4
startup.bias_pause_ua                                               151.4     187.6      208.5         149.3        148.2        190          190.2        161.8          175.4
startup.out_slow_v                                                  0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
startup.out_fast_v                                                  0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
startup.out_brownout_v                                              0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
startup.out_pause_v                                                 0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
startup.supply_slow_ma                                              7.949     10.66      11.24         7.93         7.862        10.65        10.85        8.413          10.4
startup.supply_fast_ma                                              7.949     10.66      11.24         7.931        7.862        10.65        10.85        8.413          10.4
startup.supply_brownout_ma                                          7.949     10.66      11.24         7.93         7.862        10.65        10.85        8.413          10.4
startup.supply_pause_ma                                             7.949     10.66      11.24         7.931        7.862        10.65        10.85        8.413          10.4
supply.margin_db               supply_rejection   at least 9 dB     12.78     13.67      12.92         13.3         12.97        13.27        13.14        13.23          13.04
supply.supply_gain_max_db                                           2.283     3.228      2.131         2.735        2.836        2.943        2.91         2.242          3.511
iip3.iip3_dbm                  iip3               at least -10 dBm  -3.196    1.238      -2.659        -2.084       -1.58        -0.1814      0.07271      -3.736         -1.271
iip3.iip3_lo_dbm                                                    -3.136    1.27       -2.621        -2.017       -1.517       -0.1531      0.09792      -3.653         -1.232
iip3.im3_slope                                                      3.011     3.006      3.007         3.013        3.012        3.005        3.005        3.016          3.008
iip3.im3_floor_db                                                   -179.4    -188.5     -178.6        -181.9       -183.9       -191.4       -190.5       -174.2         -187.1
iip3.im3_floor_margin_db                                            41.48     42.4       39.08         42.08        42.97        47.97        46.55        37.1           46.3
function.gain_db               function           at least 12 dB    14.42     16.47      14.65         15.47        15.26        15.7         15.57        14.98          16
function.power_mw                                                   8.601     14.1       12.16         8.595        8.517        14.1         14.36        9.103          13.78
function.settle_mv                                                  0.5974    1.417      0.5827        1.267        1.061        1.541        1.368        0.7529         1.82
stability.phase_margin_deg     stability          at least 45 deg   92.85     95.32      95.47         93.25        93.76        94.2         94.63        93.05          95.28
stability.loop_gain_source_db                                       -5.723    -3.492     -5.902        -4.114       -4.405       -4.625       -4.828       -4.906         -4.226
stability.loop_gain_open_db                                         19.62     20.16      17.98         20.51        20.19        19.77        19.54        19.54          20.27
powerdown.sleep_ua             powerdown_current  at most 10 uA     0.3038    0.9448     1.474         0.4893       0.4976       0.785        0.9693       0.4002         1.863
powerdown.wake_us              wake_up            at most 10 us     6.532     4.931      5.799         5.458        5.113        5.021        5.12         5.301          6.675
powerdown.wake_long_us                                              6.223     4.931      3.914         5.088        3.99         5.021        5.12         5.301          6.675
powerdown.wake_short_us                                             5.829     3.808      3.681         5.148        5.113        4.356        4.517        4.815          4.768
powerdown.wake_slow_us                                              6.532     4.476      5.799         5.458        2.889        3.119        2.025        3.514          5.356
powerdown.slow_edge_us                                              8.004     8.005      8.006         8.005        8.005        8.005        8.005        8.005          8.005
powerdown.bias_ua              wake_bias          at least 10 uA    151.4     187.6      208.5         149.3        148.2        190          190.2        161.8          175.4
powerdown.gain_db              wake_gain          at least 12 dB    14.41     16.46      14.64         15.45        15.24        15.69        15.56        14.96          15.99
powerdown.rfin_sleep_v                                              0.4092    0.6171     0.4936        0.4499       0.3728       0.6402       0.5649       0.3683         0.6404
devices.gm1_ms                                                      27.42     40.94      36.32         32.37        31.7         35.27        34.92        32.45          35.49
devices.gm2_ms                                                      47.15     63.35      58.66         53.31        53.04        55.21        56.51        55.84          54.94
devices.gm3_ms                                                      20.51     26.75      25.92         21.68        23.05        23.14        25.01        23.75          23.62
devices.i3_ma                                                       2.529     3.116      3.579         2.219        2.451        3.118        3.475        2.537          3.147
devices.i2_ma                                                       5.383     6.822      7.481         5.306        5.251        6.893        7.066        5.72           6.709
devices.ip_ma                                                       3.199     4.404      4.385         3.458        3.21         4.371        4.223        3.558          4.171
devices.supply_ma                                                   7.949     10.66      11.24         7.93         7.862        10.65        10.85        8.413          10.4
devices.inverter_ma                                                 1.585     2.329      2.406         1.61         1.574        2.346        2.338        1.632          2.315
devices.m2_vds_v                                                    0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
devices.out_dc_v                                                    0.3816    0.6267     0.4395        0.3694       0.4067       0.6018       0.6386       0.3355         0.6755
=============================  =================  ================  ========  =========  ============  ===========  ===========  ===========  ===========  =============  ============

Misses and failed runs
----------------------

No row was missed, and every run printed its figures.
