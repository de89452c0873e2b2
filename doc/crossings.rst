.. Written by scripts/crossings.py (make crossings). Do not edit.

Corner Crossings
================

The filter is signed off at tt, slow and fast. The specification's ranges also
allow crossings of these corners, where the passives, the transistors, the
supply and the temperature sit at opposite ends. The crossings are run outside
CI, and every figure below is from the schematic.

1 Crossings
-----------

The crossings are defined in the following table.

===========  =======  =======  =========  ===========
Crossing     Process  VDD (V)  Temp (°C)  Res and cap
===========  =======  =======  =========  ===========
ss_hot_high  ss       1.14     70         high
===========  =======  =======  =========  ===========

2 Results
---------

The following table gives the worst figure of every row at each crossing. A
cross marks a figure outside the row's limit. Rows with samples give the worst
of their fixed-seed mismatch samples. Rows marked (tt) are bounded at the
typical corner only, and rows marked (stretch) gate nothing, so their crosses
are for information. The run of each bench is listed in section 4.

===========================  =====  ==============  ===========
Row                          Bench  Limit           ss_hot_high
===========================  =====  ==============  ===========
gain_full                    ac     -0.4 to 0.4 dB  -0.053
gain_lp                      ac     -0.4 to 0.4 dB  -0.0367
fc_full                      ac     300 to 500 kHz  300.8
fc_lp                        ac     75 to 125 kHz   74.24 ✗
psrr_full                    psrr   ≥ 40 dB         52.16
psrr_lp                      psrr   ≥ 40 dB         35.19 ✗
psrr_full_stretch (stretch)  psrr   ≥ 55 dB         52.16 ✗
psrr_lp_stretch (stretch)    psrr   ≥ 55 dB         35.19 ✗
bias_start                   bias   ≤ 50 us         0
===========================  =====  ==============  ===========

3 Rows Missed
-------------

The following binding rows miss their limit at a crossing.

- fc_lp at ss_hot_high: 74.24 kHz, limit 75 to 125 kHz
- psrr_lp at ss_hot_high: 35.19 dB, limit ≥ 40 dB

The untrimmed cutoff is not expected to hold at every crossing. The passive
corners alone move RC by a ratio of 1.683 at one temperature, against the
1.667 that the window of 0.75 to 1.25 times nominal allows, and res_high_po
rises with temperature, so the largest RC is hot with the passives high and
the smallest is cold with the passives low. Misses of fc_full and fc_lp at
those crossings are recorded here and are left to a trim.

4 Runs
------

The figures were made by ``make crossings`` at commit f466553, in 0.6 minutes
on 2 cores. Each bench ran once at every crossing with the command in the
following table.

This was a partial run of the benches and crossings listed here. The other
benches and crossings have not been run.

=====  =============================================================================================================
Bench  Command
=====  =============================================================================================================
bias   ``signoff sim scripts/crossings.toml bias --corner ss_hot_high -j 2 --out build/crossings/bias``
ac     ``signoff sim scripts/crossings.toml ac --corner ss_hot_high -j 2 --out build/crossings/ac``
psrr   ``signoff sim scripts/crossings.toml psrr --corner ss_hot_high -j 2 --out build/crossings/psrr --samples 20``
=====  =============================================================================================================
