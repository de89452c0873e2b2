.. Written by scripts/crossings.py from the signoff runs. Do not edit.

Corner Crossings
================

The filter is signed off at tt, slow and fast. The specification's ranges also
allow crossings of these corners, where the passives, the transistors, the
supply and the temperature sit at opposite ends. Five crossings are the
corners of a configuration of their own, signoff/crossings.toml, which CI runs
whole with the ac, noise and trim testbenches. signoff judges every row. This
document copies its figures and verdicts and judges nothing.

Every figure below comes from runs on the sources of commit c4b616a, with ota
simulated from its extracted layout (capacitance only) and ctrl, bias,
gatedrive, rbank, carray from their schematics.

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

2 Rows Judged in CI
-------------------

The following table gives every row of the configuration at each crossing and
signoff's verdict on the row over all five. The rows without trim have the
pins low (code 0), and the trim rows are read at the code that the trim search
finds. An open row stands in the pending list, which section 4 quotes.
``signoff run signoff/crossings.toml`` ended SIGNOFF OPEN, and its spec check
took 0.7 minutes.

=================  ================  =====  ===========  ===========  ================  ================  ================  =============
Row                Limit             Unit   ss_hot_high  ff_cold_low  ff_cold_low_1v14  ff_hot_high_1v14  ss_cold_low_1v14  Verdict
=================  ================  =====  ===========  ===========  ================  ================  ================  =============
gain_full          -0.4 to 0.4       dB     -0.0609      -0.0648      -0.0686           -0.0604           -0.0694           met
gain_lp            -0.4 to 0.4       dB     -0.0467      -0.043       -0.047            -0.0472           -0.0471           met
fc_full            300 to 500        kHz    293.6        513.5        514.3             284.8             524.2             open
fc_lp              75 to 125         kHz    73.38        127.8        127.9             71.53             131               open
noise_full         ≤ 80              uVrms  76.49        54.2         54.83             77.46             54.53             met
q_full             0.6717 to 0.7424         0.7009       0.7008       0.7037            0.6991            0.7037            met
q_lp               0.6717 to 0.7424         0.7063       0.7054       0.7077            0.7088            0.7043            met
trim_fc_full       -2 to 2           %      -0.845       0.129        0.194             -0.929            0.375             met
trim_fc_lp         -3 to 3           %      -2.599       0.858        0.891             -2.319            1.76              met
trim_code          -15 to 14                12           -13          -13               13                -14               met
trim_noise         ≤ 80              uVrms  72.63        55.47        56.15             73.26             55.89             met
trim_fc_full_fine  -1 to 1           %      -0.845       0.129        0.194             -0.929            0.375             met (stretch)
=================  ================  =====  ===========  ===========  ================  ================  ================  =============

3 Trim Search
-------------

The trim testbench searches for the code as a production tester does, then
runs the ac sweep in both modes and the full-mode noise at that code. The
following table gives what it printed at each crossing, with the full-mode
cutoff errors of the two neighbouring codes against 400 kHz.

================  ====  ==========  =========  ============  ============  ===============  =========  =============
Crossing          Code  Full (kHz)  Error (%)  Code - 1 (%)  Code + 1 (%)  Low power (kHz)  Error (%)  Noise (µVrms)
================  ====  ==========  =========  ============  ============  ===============  =========  =============
ss_hot_high       +12   396.6       -0.845     -3.726        2.087         97.4             -2.599     72.63
ff_cold_low       -13   400.5       0.129      -1.553        1.805         100.9            0.858      55.47
ff_cold_low_1v14  -13   400.8       0.194      -1.488        1.878         100.9            0.891      56.15
ff_hot_high_1v14  +13   396.3       -0.929     -3.881        2.103         97.68            -2.319     73.26
ss_cold_low_1v14  -14   401.5       0.375      -1.271        2.029         101.8            1.76       55.89
================  ====  ==========  =========  ============  ============  ===============  =========  =============

4 Open Rows
-----------

The following rows are open, with the reasons that the pending list gives for
them.

- fc_full: untrimmed, 293.6 kHz at ss_hot_high and 284.8 kHz at
  ff_hot_high_1v14 against 300 kHz, and 513.5, 514.3 and 524.2 kHz at
  ff_cold_low, ff_cold_low_1v14 and ss_cold_low_1v14 against 500 kHz. The
  passives alone move RC by 1.683 at one temperature against the 1.667 that
  the window allows, and res_high_po rises with temperature, so the largest RC
  is hot with the passives high and the smallest cold with them low. No
  untrimmed centre holds all five, and the trimmed cutoff (trim_fc_full) does.

- fc_lp: untrimmed, 73.38 kHz at ss_hot_high and 71.53 kHz at ff_hot_high_1v14
  against 75 kHz, and 127.8, 127.9 and 131.0 kHz at ff_cold_low,
  ff_cold_low_1v14 and ss_cold_low_1v14 against 125 kHz. The modes change R
  and never C, so the passive spread of 1.683 against the window's 1.667 moves
  this cutoff as it moves fc_full, and the trimmed cutoff (trim_fc_lp) holds.

5 Long Testbenches
------------------

The testbenches too long for CI run at the same crossings through
scripts/crossings_long.toml, which includes the configuration of section 2 and
adds them with the rows that they feed (``make crossings``, outside CI). Rows
with samples give the least and greatest of their fixed-seed mismatch samples.
The following table gives the rows that section 2 does not hold, misses
included. ``signoff run scripts/crossings_long.toml`` ended SIGNOFF FAIL, and
its spec check took 28.4 minutes.

=================  ===========  ====  ====================  ====================  ====================  ====================  ====================  =======
Row                Limit        Unit  ss_hot_high           ff_cold_low           ff_cold_low_1v14      ff_hot_high_1v14      ss_cold_low_1v14      Verdict
=================  ===========  ====  ====================  ====================  ====================  ====================  ====================  =======
thd_full           ≤ -46        dB    -82.61                -88.94                -85.74                -83.66                -80.32                met
pm_dm_full         ≥ 45         deg   67.45                 59.43                 60.38                 67.57                 59.7                  met
pm_dm_lp           ≥ 45         deg   58.74                 51.31                 57.72                 55.4                  61.18                 met
pm_cm_full         ≥ 45         deg   110.4                 106.1                 105.8                 109.7                 107.8                 met
pm_cm_lp           ≥ 45         deg   110.8                 106.1                 105.9                 110.9                 105.8                 met
wake               ≤ 50         us    18.45                 10.85                 11.41                 18.74                 10.96                 met
bias_start         ≤ 50         us    0                     0                     0                     0                     0                     met
mode_settle        ≤ 50         us    0.3496                0.3419                0.3705                0.324                 0.4548                met
psrr_full          ≥ 40         dB    64.64 to 89.42        63.33 to 91.73        62.76 to 91.17        64.32 to 87.17        62.71 to 95.14        met
psrr_lp            ≥ 40         dB    58.28 to 83.15        59.51 to 87.24        59.67 to 87.85        58.66 to 81.58        58.94 to 84.3         met
mismatch_gain      -0.4 to 0.4  dB    -0.06988 to -0.02434  -0.06328 to -0.02317  -0.06745 to -0.02743  -0.07192 to -0.02431  -0.06727 to -0.02805  met
mismatch_polarity  ≤ 0                0                     0                     0                     0                     0                     met
=================  ===========  ====  ====================  ====================  ====================  ====================  ====================  =======

The rows that failed in this run are fc_full and fc_lp. The pending list names
the configuration of section 2 only, so rows that are open there fail here.
