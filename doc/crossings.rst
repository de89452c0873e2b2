.. Written by scripts/crossings.py (make crossings). Do not edit.

Corner Crossings
================

The filter is signed off at tt, slow and fast. The specification's ranges also
allow crossings of these corners, where the passives, the transistors, the
supply and the temperature sit at opposite ends. The crossings are run outside
CI, and every figure below is from the extracted layout of ota (capacitance
only), with bias, rbank, gatedrive, ctrl simulated from their schematics.

1 Crossings
-----------

The crossings are defined in the following table.

================  =======  =======  =========  ===========
Crossing          Process  VDD (V)  Temp (°C)  Res and cap
================  =======  =======  =========  ===========
ss_hot_high       ss       1.14     70         high
ff_cold_low       ff       1.32     0          low
ff_cold_low_1v14  ff       1.14     0          low
ff_hot_high_1v14  ff       1.14     70         high
ss_cold_low_1v14  ss       1.14     0          low
================  =======  =======  =========  ===========

2 Results
---------

The following table gives the worst figure of every row at each crossing. A
cross marks a figure outside the row's limit. Rows with samples give the worst
of their fixed-seed mismatch samples. Rows marked with corners are bounded at
those corners only, and rows marked (stretch) gate nothing, so their crosses
are for information. The run of each bench is listed in section 4.

==============================  ==========  ================  ===========  ===========  ================  ================  ================
Row                             Bench       Limit             ss_hot_high  ff_cold_low  ff_cold_low_1v14  ff_hot_high_1v14  ss_cold_low_1v14
==============================  ==========  ================  ===========  ===========  ================  ================  ================
gain_full                       ac          -0.4 to 0.4 dB    -0.0647      -0.0686      -0.0725           -0.0649           -0.0727
gain_lp                         ac          -0.4 to 0.4 dB    -0.0477      -0.0441      -0.0481           -0.0484           -0.0479
fc_full                         ac          300 to 500 kHz    296.2 ✗      507.8 ✗      508.5 ✗           287.1 ✗           522.5 ✗
fc_lp                           ac          75 to 125 kHz     74.07 ✗      126.6 ✗      126.7 ✗           72.18 ✗           129.7 ✗
thd_full                        thd         ≤ -46 dB          -84.18       -88.35       -85.91            -82.86            -86.21
pm_dm_full                      stab        ≥ 45 deg          62.52        59.01        62.05             64.05             54.22
pm_dm_lp                        stab        ≥ 45 deg          58.63        51.45        58.28             55.31             61.92
pm_cm_full                      stab        ≥ 45 deg          114.3        109.7        109.2             113.6             111.1
pm_cm_lp                        stab        ≥ 45 deg          111.9        107.2        106.9             112.1             106.8
noise_full                      noise       ≤ 80 uVrms        79.12        56.33        56.89             80.5 ✗            56.29
psrr_full                       psrr        ≥ 40 dB           65.06        62.47        61.83             65.14             61.55
psrr_lp                         psrr        ≥ 40 dB           58.56        60.66        60.56             58.59             59.95
psrr_full_stretch (stretch)     psrr        ≥ 55 dB           65.06        62.47        61.83             65.14             61.55
psrr_lp_stretch (stretch)       psrr        ≥ 55 dB           58.56        60.66        60.56             58.59             59.95
idd_full (tt)                   idd         ≤ 1100 uA         1002         1299 ✗       1172 ✗            1027              1140 ✗
idd_lp (tt)                     idd         ≤ 320 uA          279.5        359.4 ✗      325.6 ✗           286.9             316.3
wake                            startup     ≤ 50 us           18.25        11.32        11.72             18.51             11.04
bias_start                      bias        ≤ 50 us           0            0            0                 0                 0
q_full                          ac          0.6717 to 0.7424  0.7055       0.7052       0.7083            0.7039            0.7118
q_lp                            ac          0.6717 to 0.7424  0.7067       0.7057       0.7079            0.7093            0.7045
psrr_full_corners (slow, fast)  psrr        ≥ 40 dB           65.06        62.47        61.83             65.14             61.55
psrr_lp_corners (slow, fast)    psrr        ≥ 40 dB           58.56        60.66        60.56             58.59             59.95
mode_settle                     modechange  ≤ 50 us           0.4445       0.35         0.3698            0.3208            0.4154
mismatch_gain                   mismatch    -0.4 to 0.4 dB    -0.06973     -0.06364     -0.06799          -0.07181          -0.06833
mismatch_polarity               mismatch    ≤ 0               0            0            0                 0                 0
==============================  ==========  ================  ===========  ===========  ================  ================  ================

The following figures have no limit. A bench with mismatch samples gives the
range over them. The differential output offset is untrimmed.

========================  ================  ================  ================  ================  ================
Figure                    ss_hot_high       ff_cold_low       ff_cold_low_1v14  ff_hot_high_1v14  ss_cold_low_1v14
========================  ================  ================  ================  ================  ================
ota.ota_a0_full_db        52.65             53.45             52.94             52.32             53.24
ota.ota_a0_lp_db          52.58             52.99             52.57             52.28             52.8
ota.ota_gbw_full_mhz      16.11             23.47             22.88             16.32             22.62
ota.ota_gbw_lp_mhz        4.986             7.235             7.041             5.056             6.949
noise.in_lp_uvrms         436.2             171.8             174.9             456.6             170.3
mismatch.offset_worst_mv  0.04205 to 8.978  0.08174 to 8.792  0.07825 to 8.795  0.04527 to 8.996  0.08087 to 8.793
mismatch.ota_gain_min_db  51.72 to 54.5     53.48 to 56.47    52.57 to 55.59    51.54 to 54.14    52.68 to 55.94
mismatch.a1_max_db        34.25 to 37.45    34.06 to 37.64    33.76 to 37.34    33.9 to 36.94     34.08 to 37.8
========================  ================  ================  ================  ================  ================

3 Rows Missed
-------------

The following binding rows miss their limit at a crossing.

- fc_full at ss_hot_high: 296.2 kHz, limit 300 to 500 kHz
- fc_full at ff_cold_low: 507.8 kHz, limit 300 to 500 kHz
- fc_full at ff_cold_low_1v14: 508.5 kHz, limit 300 to 500 kHz
- fc_full at ff_hot_high_1v14: 287.1 kHz, limit 300 to 500 kHz
- fc_full at ss_cold_low_1v14: 522.5 kHz, limit 300 to 500 kHz
- fc_lp at ss_hot_high: 74.07 kHz, limit 75 to 125 kHz
- fc_lp at ff_cold_low: 126.6 kHz, limit 75 to 125 kHz
- fc_lp at ff_cold_low_1v14: 126.7 kHz, limit 75 to 125 kHz
- fc_lp at ff_hot_high_1v14: 72.18 kHz, limit 75 to 125 kHz
- fc_lp at ss_cold_low_1v14: 129.7 kHz, limit 75 to 125 kHz
- noise_full at ff_hot_high_1v14: 80.5 uVrms, limit ≤ 80 uVrms

The untrimmed cutoff is not expected to hold at every crossing. The passive
corners alone move RC by a ratio of 1.683 at one temperature, against the
1.667 that the window of 0.75 to 1.25 times nominal allows, and res_high_po
rises with temperature, so the largest RC is hot with the passives high and
the smallest is cold with the passives low. Misses of fc_full and fc_lp at
those crossings are recorded here and are left to a trim.

4 Runs
------

The figures were made by ``make crossings`` at commit 53b5d12, in 40.8
minutes. Each bench ran once at every crossing with the command in the
following table. The rbank testbench gave no figure above, and its logs stay
in build/crossings.

==========  ====================================================================================================================================================================================
Bench       Command
==========  ====================================================================================================================================================================================
bias        ``signoff sim scripts/crossings.toml bias --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/bias``
ota         ``signoff sim scripts/crossings.toml ota --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/ota``
rbank       ``signoff sim scripts/crossings.toml rbank --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/rbank``
ac          ``signoff sim scripts/crossings.toml ac --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/ac``
stab        ``signoff sim scripts/crossings.toml stab --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/stab``
noise       ``signoff sim scripts/crossings.toml noise --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/noise``
thd         ``signoff sim scripts/crossings.toml thd --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/thd``
idd         ``signoff sim scripts/crossings.toml idd --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/idd``
startup     ``signoff sim scripts/crossings.toml startup --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/startup``
modechange  ``signoff sim scripts/crossings.toml modechange --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/modechange``
psrr        ``signoff sim scripts/crossings.toml psrr --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/psrr --samples 20``
mismatch    ``signoff sim scripts/crossings.toml mismatch --corner ss_hot_high,ff_cold_low,ff_cold_low_1v14,ff_hot_high_1v14,ss_cold_low_1v14 -j 2 --out build/crossings/mismatch --samples 20``
==========  ====================================================================================================================================================================================
