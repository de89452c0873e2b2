.. Written by scripts/crossings.py from the signoff runs. Do not edit.

Corner Crossings
================

The filter is signed off at tt, slow and fast. The specification's ranges also
allow crossings of these corners, where the passives, the transistors, the
supply and the temperature sit at opposite ends. Five crossings are the
corners of a configuration of their own, signoff/crossings.toml, which CI runs
whole with the ac, noise and trim testbenches. signoff judges every row. This
document copies its figures and verdicts and judges nothing.

Every figure below comes from runs on the sources of commit 73e9444, with ota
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
took 1.3 minutes.

=================  ================  =====  ===========  ===========  ================  ================  ================  ================
Row                Limit             Unit   ss_hot_high  ff_cold_low  ff_cold_low_1v14  ff_hot_high_1v14  ss_cold_low_1v14  Verdict
=================  ================  =====  ===========  ===========  ================  ================  ================  ================
gain_full          -0.4 to 0.4       dB     -0.0647      -0.0686      -0.0725           -0.0649           -0.0727           met
gain_lp            -0.4 to 0.4       dB     -0.0477      -0.0441      -0.0481           -0.0484           -0.0479           met
fc_full            300 to 500        kHz    293.1        513          513.7             284.5             524.2             open
fc_lp              75 to 125         kHz    73.38        127.8        127.9             71.53             131               open
noise_full         ≤ 80              uVrms  79.52        56.41        56.92             80.97             56.33             open
q_full             0.6717 to 0.7424         0.705        0.706        0.7089            0.7037            0.709             met
q_lp               0.6717 to 0.7424         0.7069       0.7063       0.7085            0.7095            0.7048            met
trim_fc_full       -2 to 2           %      -1.122       0.08         0.128             -1.107            0.457             met
trim_fc_lp         -3 to 3           %      -2.58        0.87         0.898             -2.225            1.747             met
trim_code          -15 to 14                12           -13          -13               13                -14               met
trim_noise         ≤ 80              uVrms  75.44        57.79        58.35             76.43             57.77             met
trim_fc_full_fine  -1 to 1           %      -1.122       0.08         0.128             -1.107            0.457             missed (stretch)
=================  ================  =====  ===========  ===========  ================  ================  ================  ================

3 Trim Search
-------------

The trim testbench searches for the code as a production tester does, then
runs the ac sweep in both modes and the full-mode noise at that code. The
following table gives what it printed at each crossing, with the full-mode
cutoff errors of the two neighbouring codes against 400 kHz.

================  ====  ==========  =========  ============  ============  ===============  =========  =============
Crossing          Code  Full (kHz)  Error (%)  Code - 1 (%)  Code + 1 (%)  Low power (kHz)  Error (%)  Noise (µVrms)
================  ====  ==========  =========  ============  ============  ===============  =========  =============
ss_hot_high       +12   395.5       -1.122     -3.96         1.801         97.42            -2.58      75.44
ff_cold_low       -13   400.3       0.08       -1.615        1.74          100.9            0.87       57.79
ff_cold_low_1v14  -13   400.5       0.128      -1.562        1.804         100.9            0.898      58.35
ff_hot_high_1v14  +13   395.6       -1.107     -4.045        1.911         97.78            -2.225     76.43
ss_cold_low_1v14  -14   401.8       0.457      -1.17         2.118         101.7            1.747      57.77
================  ====  ==========  =========  ============  ============  ===============  =========  =============

4 Open Rows
-----------

The following rows are open, with the reasons that the pending list gives for
them.

- fc_full: untrimmed, 293.1 kHz at ss_hot_high and 284.5 kHz at
  ff_hot_high_1v14 against 300 kHz, and 513.0, 513.7 and 524.2 kHz at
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

- noise_full: untrimmed, 80.97 uVrms at ff_hot_high_1v14 against 80 (79.52 at
  ss_hot_high). The untrimmed cutoff falls lowest there (284.5 kHz), so the 1
  kHz to 400 kHz band takes in the most noise past it, with kT and R at their
  highest. At the code that the trim search finds there (+13) the same
  crossing gives 76.43 uVrms (trim_noise).

5 Long Testbenches
------------------

The testbenches too long for CI run at the same crossings through
scripts/crossings_long.toml, which includes the configuration of section 2 and
adds them with the rows that they feed (``make crossings``, outside CI). Rows
with samples give the least and greatest of their fixed-seed mismatch samples.
The following table gives the rows that section 2 does not hold, misses
included. ``signoff run scripts/crossings_long.toml`` ended SIGNOFF FAIL, and
its spec check took 118.0 minutes.

=================  ===========  ====  ====================  ==================  ====================  ====================  ====================  =======
Row                Limit        Unit  ss_hot_high           ff_cold_low         ff_cold_low_1v14      ff_hot_high_1v14      ss_cold_low_1v14      Verdict
=================  ===========  ====  ====================  ==================  ====================  ====================  ====================  =======
thd_full           ≤ -46        dB    -84.46                -88.21              -85.95                -83.02                -83.08                met
pm_dm_full         ≥ 45         deg   63.53                 60.2                62.67                 65.27                 56.22                 met
pm_dm_lp           ≥ 45         deg   59.99                 53.81               59.92                 57.08                 62.98                 met
pm_cm_full         ≥ 45         deg   113.2                 108.7               108.2                 112.5                 110                   met
pm_cm_lp           ≥ 45         deg   110.8                 106.1               105.8                 110.9                 105.7                 met
wake               ≤ 50         us    18.48                 11.22               11.52                 18.3                  10.89                 met
bias_start         ≤ 50         us    0                     0                   0                     0                     0                     met
mode_settle        ≤ 50         us    0.4767                0.3719              0.3799                0.368                 0.4215                met
psrr_full          ≥ 40         dB    67.85 to 89.72        65.19 to 92.06      64.81 to 90.65        67.99 to 89.94        64.58 to 91.05        met
psrr_lp            ≥ 40         dB    54.23 to 84.17        56.89 to 82.99      56.98 to 84.11        54.2 to 83.13         56.79 to 86.27        met
mismatch_gain      -0.4 to 0.4  dB    -0.06794 to -0.02427  -0.0611 to -0.0232  -0.06537 to -0.02695  -0.07043 to -0.02489  -0.06531 to -0.02656  met
mismatch_polarity  ≤ 0                0                     0                   0                     0                     0                     met
=================  ===========  ====  ====================  ==================  ====================  ====================  ====================  =======

The rows that failed in this run are fc_full, fc_lp and noise_full. The
pending list names the configuration of section 2 only, so rows that are open
there fail here.
