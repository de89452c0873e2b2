Design review record
====================

1 Findings on the plan
----------------------

The plan was reviewed before design for faults that could be shown with a
concrete case. Each finding below gives the failing case, its severity, the
fix taken or the reason for none, and the testbench that covers it. Figures
are from ``signoff run signoff/biquad.toml`` on the schematic, at tt unless a
corner is named. The ota and rbank testbenches hold no locked row, so
``signoff run`` does not run them, and their figures are from ``signoff sim
signoff/biquad.toml ota`` and ``rbank`` at each corner (``make sim``). The
diagnostic figures of the bias, stab and thd testbenches were read from
``signoff sim`` runs of the same netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 14 16

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Figure at tt
   * - DR1
     - Mode gates at the virtual ground sit at the trip level, which is
       highest at slow. With the NMOS body on vss the gate barely conducts
       at slow and fc_full and fc_lp leave their windows.
     - High
     - NMOS in an isolated p-well, both bodies on the virtual-ground end,
       gates sized at slow (W = 100 µm NMOS, 160 µm PMOS). The bank
       capacitance is counted in every filter bench.
     - rbank (Ron of one unit at the trip level), ac at slow
     - Ron 63.6 Ω (0.05 % of a unit), 480.5 Ω at slow. fc at slow
       304.2 kHz and 76.7 kHz.
   * - DR2
     - A pfet_01v8 β-multiplier and a short-L vbp diode starve at slow.
     - High
     - pfet_01v8_lvt mirrors. The loads are long (W/L = 100/0.5), so vbp
       comes from a low-voltage servo on a replica leg, the alternative
       that the plan allows.
     - bias (vbp, leg VDS, current ratio, reference against its
       resistor-set value), ota (A0)
     - vbp 0.276 V (0.157 V slow, 0.480 V fast). Minimum leg VDS 0.771 V.
       Load unit to reference 1.094 (1.041 slow, 1.170 fast). Reference to
       resistor-set current 1.019 (0.982 slow, 1.059 fast). OTA A0
       54.5 dB full, 54.3 dB low-power.
   * - DR3
     - The input noise of the first stage was counted too low.
     - High
     - The count of the plan stands, since the feedforward inverter carries
       the differential signal. First-stage NMOS at L = 2 µm, loads long
       and at low gm.
     - ota (.noise density with per-device groups, both modes), noise at
       slow
     - OTA density 15.6 nV/√Hz full (signal NMOS 8.3, −1 stage NMOS 8.1,
       CM NMOS 4.8, loads 3.6 to 6.0) and 23.6 nV/√Hz low-power.
       noise_full 69.2 µV, 73.2 µV at slow.
   * - DR4
     - The resistors close a positive CM loop around each OTA, which
       latches when the OTA CM gain reaches 1.27.
     - Medium
     - The first-stage feedforward holds the CM gain low. Wakes start from
       the power-down state.
     - ota (CM gain), stab (network CM loop gain), startup, wake, preset
     - CM gain 0.085 full, 0.089 low-power. Network CM loop 0.024 full,
       0.023 low-power.
   * - DR5
     - The poly width follows the corner, and Ron spread and OTA droop
       split the modes.
     - Medium
     - Unit width 0.69 µm. The split left by the low-power Rc is trimmed
       (section 2).
     - ac at tt, slow and fast in both modes
     - 383.1 kHz and 95.5 kHz (+0.3 % and 0.0 % from the centre),
       ratio 4.012.
   * - DR6
     - Low-power settling and vbp slewing overrun the wake budget at slow.
     - Medium
     - 15 µs filter budget in low-power mode. No vbp decoupling is added
       beyond the load gates, about 10 pF per OTA.
     - startup (bias-ready, CM-ready and settling times)
     - Settling 7.7 µs full and 15.3 µs low-power (18.6 µs at slow).
       Bias ready 4.2 µs, CM ready 5.0 µs.
   * - DR7
     - A fixed Miller Rc puts the zero in the right half-plane in
       low-power mode.
     - Medium
     - Rc follows the mode, 3.0 kΩ plus a gate in full mode and about
       11 kΩ in low-power mode. A triode Rc that tracks 1/gm was built
       first and failed on large swings (failure notes).
     - stab in both modes at every corner, ota open loop
     - pm_dm 65.7° full and 62.0° low-power (51.8° low-power at fast).
       OTA GBW 27.0 MHz and 9.0 MHz.
   * - DR8
     - The bottom of a 0.8 Vppd output nears VDS(sat) of the output NMOS at
       fast.
     - Medium
     - Swing checked at fast, and once at 0.9 Vppd.
     - thd (minimum output VDS at 0.8 Vppd and 0.9 Vppd)
     - 0.279 V. At fast 0.254 V, and 0.230 V at 0.9 Vppd. THD is
       measured at 0.8 Vppd only.
   * - DR9
     - The CM detector loop is inside the OTA, so a probe at its ports
       finds no CM crossover.
     - High
     - The averaging node and the CM error input come out as cmo and cmi.
       The filter's core subcircuit brings them and each OTA output out as
       port pairs, which the top level joins and the stab testbench opens
       for its probes, so no testbench holds a copy of the top level.
     - stab
     - pm_cm_full 108.2° and pm_cm_lp 108.6° at tt with the extracted OTA
       core, from the run of section 6.

2 Changes since the plan
------------------------

Two changes depart from the plan's block descriptions. Rc in the OTA is split
and half of it is shorted by an NMOS gate in full mode, driven from a
mode-sense node in the OTA (one load unit into 200 kΩ), because no port
carries a mode signal. The always-on unit of every resistor bank carries a
trim (lp_trim), because the larger low-power Rc lowered the low-power cutoff
against full mode. Both were run through the ac, stab, wake and preset
testbenches at tt, slow and fast. The repairs of section 4 later added a
gate driver cell on a filtered rail (gatedrive) between ctrl and the banks,
and set RQ from the fitted Q rather than from 0.707 R.

3 Cases from the second review
------------------------------

A second reading of the plan gave four more cases. They are listed with the
same fields.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 14 16

   * - ID
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
     - Figure at tt
   * - R1
     - After a short disable with the inputs above vcm, the OTAs wake with
       the first stage collapsed and the output NMOS off, and only the CM
       error devices can pull the outputs down. Too few of them hold the
       filter latched high.
     - High
     - Reproduced with four CM error units. Six units out-sink the output
       loads with the output NMOS off, and the mode-switched Rc removes the
       low-power limit cycle that followed.
     - wake (5 µs off, inputs 50 mV up) and preset (outputs held at vdd),
       both modes, rows rewake and preset of the project's configuration
     - rewake 12.0 µs, preset 15.1 µs (15.0 µs and 28.3 µs at slow).
   * - R2
     - A dead start-up passes a row that compares each waveform with its
       own final value.
     - High
     - The bias testbench judges the reference against a resistor-set
       copy, on a 20 µs and a 1 ms supply ramp with en high. startup, wake
       and preset judge the output against the input times the passband
       gain, in both modes.
     - bias (start_us), startup, wake, preset
     - start_us 0 µs on both ramps. Reference within 10 % from
       vdd = 0.73 V.
   * - R3
     - No configuration judges the drawn and extracted OTA, so a layout
       error or a parasitic margin loss fails nothing.
     - Medium
     - The OTA is drawn by layout/ota.tcl. signoff/ota.toml (kind analog)
       gates it on Magic and KLayout DRC and netgen LVS and holds its GBW,
       and signoff/biquad.toml simulates its capacitance-only extraction in
       both filter positions in every testbench.
     - signoff/ota.toml (gbw_full, drc, lvs, a planted layout fault),
       every row of signoff/biquad.toml
     - See section 4.
   * - R4
     - A long first-stage L raises the trip level at slow, where the
       resistor gates would need huge widths and load x1 and x2.
     - Medium
     - Already handled. The gates are sized at the highest trip level at
       slow and their capacitance is in every bench.
     - rbank, noise
     - Trip level 0.494 V (0.530 V at slow). Ron moves 417 Ω from tt to
       slow, under the 600 Ω allowance. Bank capacitance 1.9 pF at b.

4 Review of the first circuit
-----------------------------

The first whole circuit was reviewed on the schematic at the three corners and
at the crossings, and its responses were fitted against an ideal Butterworth.
The six findings and their repairs are listed below. The figures of sections
1 to 3 come from the circuit before these repairs. The figures in the last
column come from ``signoff run signoff/biquad.toml`` with the drawn OTA core
extracted (capacitance only) in both filter positions, worst over tt, slow and
fast unless a corner is named. Mismatch figures are the worst of 20 fixed-seed
samples.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 14 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - RV1
     - psrr_lp was 38.8 dB at tt and 36.4 dB at slow. full_b rested at the
       rippling vdd on the gates of the off bank PMOS, whose wells sit on the
       virtual grounds. The dummy gate and the deep n-well were on vdd too.
     - High
     - A gate driver cell (gatedrive) runs every bank gate line, the dummy
       gate and the deep n-wells from a quiet rail, vdd filtered to 4.6 kHz
       by 594 kΩ and about 50 pF. Each line is held by one on device in
       either state, so the off state and the wake are unchanged. See the
       note on gate ripple in doc/failures/.
     - psrr (rows psrr_full and psrr_lp, 20 samples at each of tt, slow
       and fast), wake, preset, rbank
     - psrr_full 63.6 dB and psrr_lp 58.8 dB at tt, 62.4 dB and 56.2 dB
       at slow. The stretch rows of 55 dB are met.
   * - RV2
     - The OTA gave 23.8 dB at 400 kHz (GBW 6.2 MHz read as \|A\|·f), so the
       filter fitted Q = 0.84 (full) and 0.79 (low power) with f0 13 % low.
     - High
     - Miller Cc cut from eleven to five units of 1.7 pF per side, the first
       stage moved to four wider units per branch (see RV3), RQ set from the
       fitted Q (168 µm units, rq_lptrim 1.06) and C recentred from the
       transistor run (28.77 µm units, lp_trim 0.995). The three attempts
       are in the note on OTA droop in doc/failures/.
     - ota (ota_gbw_full_mhz, row gbw_full of signoff/ota.toml), ac (rows
       q_full and q_lp by measure/qfit.py), stab
     - GBW 19.58, 18.33 and 20.60 MHz at tt, slow and fast (extracted
       OTA alone). Q 0.700 to 0.709 in both modes. DM margin 59.7° full
       and 50.3° low power at fast.
   * - RV3
     - noise_full was 84.7 µVrms at ss, 1.14 V, 70 °C with the passives
       high.
     - High
     - Four first-stage units of 28/2 per branch and per −1 stage branch
       for a higher gm/ID, paid for by nine output loads and six output
       NMOS per side. The attempts are in the note on hot noise in
       doc/failures/.
     - noise, row noise_full_hot (at 70 °C at every corner)
     - noise_full_hot 76.5 µVrms at slow and 70 °C, noise_full 66.3 µVrms
       at slow and 63.4 µVrms at tt.
   * - RV4
     - The untrimmed cutoff leaves its window at the crossings.
     - Medium
     - The five-bit trim of section 6. The crossings are the corners of
       signoff/crossings.toml, which CI signs off with the ac, noise and
       trim testbenches. The untrimmed cutoff misses stand in
       signoff/pending under crossing keys with their figures, and
       doc/crossings.rst is written from the run's report.
     - ac and trim at the crossings
     - Untrimmed fc_full 284.8 kHz to 524.2 kHz; trimmed within −0.929 %
       to +0.375 % of 400 kHz.
   * - RV5
     - The pending reason for psrr_lp named PMOS load mismatch, which RV1
       disproved.
     - Medium
     - The row left signoff/pending once met. Every reason there states a
       measured figure and cause.
     - signoff/pending
     - none
   * - RV6
     - The locked goal on low-power noise could never be measured.
     - Low
     - The goal left the lock. The noise testbench prints low-power noise
       over 1 kHz to 400 kHz and over 1 kHz to 100 kHz.
     - noise
     - 261.9 µVrms and 59.3 µVrms at tt.

The repairs brought three more cases, each kept as a row of the project's
configuration. A mode change while the filter runs with 0.1 V of DC input
settles to 1 % in 0.56 µs at worst (mode_settle). Twenty mismatch samples at
each corner show no latch and no reversed OTA gain (mismatch_gain −0.070 dB
at worst, mismatch_polarity 0), and the untrimmed differential output offset,
which the specification does not bound, reaches 7.5 mV. In low-power mode the
Miller resistor's outer part had to grow from 32 µm to 36 µm, because at 32 µm
the filter fell into a 1.5 MHz limit cycle after a preset at slow on the
schematic, and the preset row now gives 14.3 µs at slow.

The stopband floor from 3 MHz to 10 MHz is −35.8 dB (full) and −45.9 dB
(low power) at tt, and −31.6 dB and −44.7 dB at fast (ac testbench, figures
stop_full_db and stop_lp_db, run of section 6). In full mode the response is still falling at
3 MHz. In low-power mode it levels off near −49 dB from about 2 MHz, where
the loop gain of the low-power OTAs (GBW about 6 MHz by \|A\|·f at 100 kHz)
runs out, so each integrator no longer holds its virtual ground and the input
couples through R and C into the OTA outputs. A bump of about 3 dB near
7 MHz sits at the unity crossing of the low-power OTAs (7.7 MHz to 8.4 MHz in
the ota testbench at the crossings), where each OTA's own loop peaks. Its DM
margins of 50.5° or more show that no loop near its margin sets the floor. A trial with the
output stage half again as strong lowered the floor by about 6 dB, but it also
moved the output operating point, so the output impedance of the second stage
is the likely cause and was not isolated further.

5 Review with the model
-----------------------

The model of the filter (model/) was built from block runs at each corner and
compared with the transistor filter on the same corner. The cases it showed
are listed below. Figures are from ``signoff sim signoff/biquad.toml model``
on the extracted OTA core at the named corner.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - MV1
     - With its inputs at the CM level that the filter gives them and its
       loads returned to the DC levels of their far ends, each OTA reads a
       GBW of 13.1 MHz at tt and 9.9 MHz at slow in full mode, and 2.95 MHz
       at slow in low-power mode, against the plan's 15 MHz and 3.75 MHz.
       The virtual grounds sit 20 mV (x1) and 30 mV (x2) below vcm at tt,
       because the OTA outputs rest about 30 mV below the trip level.
     - Medium
     - None yet. Every filter row holds, because C, RQ and the low-power
       trim were centred on transistor runs. Raising the output CM to the
       trip level is the likely fix and was not tried.
     - model (printed), signoff/pending
     - 13.1 / 9.9 / 17.9 MHz full, 3.97 / 2.95 / 5.57 MHz low power
   * - MV2
     - The first model biased its OTA blocks at vcm and read the noise 14 %
       (full) and 34 % (low power) below the transistors.
     - Low
     - The OTA blocks take the filter's CM levels
       (doc/failures/model-noise.rst). Low-power noise still reads about
       10 % low at every corner.
     - model
     - 62.3 against 63.4 µVrms full, 233.5 against 261.9 µVrms low power, tt
   * - MV3
     - The model's low-power PSRR reads from 1 dB below to 17 dB above the
       transistors' in the same five sample runs, while its full-mode PSRR
       lies within 8 dB of theirs. The block decks draw their own mismatch in each run. It counts each OTA's own supply-to-DM gain with the CM ripple
       that the filter puts on its inputs, and the banks' injection into the
       virtual grounds, but not CM ripple that bank mismatch turns
       differential.
     - Low
     - None. The transistor row psrr_lp holds the limit at every corner.
     - model, psrr
     - Worst of five at tt: 71.3 against 61.0 dB (low power), 68.6 against
       63.8 dB (full)

6 Review of the trim
--------------------

The five-bit cutoff trim and the drawn macro were reviewed as a plan before
any work on them, by hand calculation only. Its four findings, and what the
built trim showed, are listed below. The figures in the last column come
from ``signoff run signoff/biquad.toml`` (extracted OTA core, capacitance
only, the other blocks as schematics) and ``signoff run
signoff/crossings.toml``, worst over the corners named.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - RV7
     - Off trim groups held at vcm by a strong switch turn vcm into a
       differential ground, so every off unit loads the OTA output and the
       Miller second pole falls.
     - High
     - Each off group is held at vcm for DC only, by one device per group
       of at least 5 MΩ at fast. A long NMOS with its gate on the high
       line could not meet that without loading the virtual ground at
       400 kHz, so the hold is a pfet_01v8_lvt of 0.42/8 µm whose gate sits
       on the low line (see the note on the hold in doc/failures/).
     - carray (row trim_hold, output load of the off groups at 10 MHz),
       stab at k = −16 and +15 (rows trim_pm_*)
     - trim_hold 8.71 MΩ at fast, 54.5 MΩ at tt and 627 MΩ at slow. The
       least end-code margin is the low-power DM loop at fast and
       k = −16, 46.4° (trim_pm_dm_lp), against 50.3° at k = 0.
   * - RV8
     - Switches at the virtual-ground end put their channel and junctions
       on the node that sets OTA2's noise gain, and couple their gate
       lines into it.
     - High
     - Each trim unit is switched at the OTA-output end by its own
       transmission gate (nfet_01v8_lvt 10/0.15 µm, body on vss;
       pfet_01v8_lvt 4/0.35 µm, well on quiet), top plates on the virtual
       ground, every gate line from a quiet-rail inverter in gatedrive.
     - carray (rows trim_ron16, trim_vg_load, trim_out_load), noise_full_hot
       at k = 0, thd at k = −16 and +15 (row trim_thd)
     - trim_ron16 974 Ω at slow; trim_vg_load 0.487 pF at slow and
       trim_out_load 1.38 pF at fast, each the worst of k = −16, 0, +15 at
       10 MHz and 400 kHz; noise_full_hot 76.5 µVrms at slow and 70 °C;
       trim_thd −68.6 dB at slow and k = −16.
   * - RV9
     - A search on the absolute gain at 400 kHz errs by +0.8 %, and a
       successive approximation stops up to one step below.
     - Medium
     - The trim testbench reads the 1 kHz gain once, compares the 400 kHz
       gain relative to it with −3.01 dB over five steps, then keeps the
       nearer of the code found and the next code up.
     - trim at tt, slow, fast and the five crossings (rows trim_fc_full,
       trim_fc_lp, trim_code, trim_noise)
     - trim_fc_full −0.415 % to +0.164 % at tt, slow and fast and
       −0.929 % to +0.375 % at the crossings; codes −11 to +11 at the
       corners and −14 to +13 at the crossings (trim_code).
   * - RV10
     - The drawn arrays with a dummy ring exceed the 0.2 mm² area budget.
     - Low
     - Each pair of arrays is ringed by its own fixed units, with the trim
       switches and their holds under the MIM behind a metal 2 shield on
       vss (layout/carray.tcl).
     - area of signoff/carray.toml; the macro's area from signoff, once
       the macro is drawn
     - 27,827 µm² per drawn pair, 55,654 µm² for both, against about
       60,000 µm² for arrays inside a dummy ring. Projected macro
       0.1996 mm² from the drawn leaves (163,814 µm²), ctrl's 2,500 µm² and
       20 % added for routing and the ring (datasheet section 7), against
       0.2 mm²; about 0.19 mm² with the gatedrive reservoir under the
       arrays.

The untrimmed array is built from the same unit as its trim groups, so
k = 0 holds 48 units at every capacitor corner. The kit's MIM has an edge
term that weighs more on the 11.66 µm unit than on the 28.77 µm unit that
the untrimmed filter used, so at cap high the array reads about 1 % more
than the old one and at cap low about 1 % less. The untrimmed cutoff
therefore spreads a little wider over the corners: fc_full reads 302.9 kHz
at slow and 495.2 kHz at fast, against 306.7 kHz at slow before the trim.

Two more cases came out of the built trim. The ratio of the two modes'
cutoffs moves with the code, so one code does not centre both modes as the
plan's budget of −0.72 % to +0.55 % assumed (RV11), and a stored code does
not follow temperature (RV12).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - RV11
     - At ss_hot_high the trim needs k = +12, where the low-power cutoff
       sits 1.8 % further below 100 kHz than the full-mode cutoff below
       400 kHz. The ratio of the two cutoffs runs from 3.96 at k = −16 to
       4.11 at k = +15 at tt (``make trim-figure``), and about as far at
       ss_hot_high. A trial with the same capacitance
       in plainly scaled units at k = 0 gave the same ratio, so the
       switches do not cause it; its cause in the rest of the filter was
       not isolated.
     - Medium
     - None. The low-power limit of ±3 % holds the spread.
     - trim at the crossings (row trim_fc_lp)
     - trim_fc_lp −2.599 % at ss_hot_high, with the full-mode error at
       −0.845 %; −1.281 % to +0.300 % at tt, slow and fast.
   * - RV12
     - A stored code does not follow temperature.
     - Low
     - The cutoff windows are claimed only near the trim's supply and
       temperature.
     - trim at the crossings (column k − 1)
     - Code +11 from slow: −3.51 % at ss_hot_high.

7 Review of the drawn leaves
----------------------------

Drawing the banks, the array pairs, the bias and gatedrive, and giving the
OTA schematic its drawn fingers, brought the following findings. Each leaf's
figures come from its own sign-off run (``make signoff-rbank``,
``signoff-carray``, ``signoff-bias``, ``signoff-gatedrive`` and
``signoff-ota``) on the extracted cell.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 30 14 14

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure
   * - DL1
     - The OTA schematic gave each device group as one wide device, and a
       100/0.5 load drawn in four fingers of 25 µm carries 2.8 % more
       current, so the schematic read 26 µA below the extracted core.
     - Medium
     - ip/ota.spice lists every finger, unit and dummy that the layout
       draws (doc/failures/ota-fingers.rst).
     - ota, idd
     - ota_idd_full_ua 439.5 µA on both netlists at tt
   * - DL2
     - The kit's MIM cell extracts about 8 fF to 13 fF between its plates
       beside the model, which put the drawn array 4.4 % high and counted as
       load on the virtual ground.
     - Medium
     - The array draws its own unit of 11.49 µm with the metal 4 contact
       inset, which extracts as the 11.66 µm unit
       (doc/failures/mim-fringe.rst).
     - carray_pair (row pair_centre)
     - +0.15 %, −0.17 % and +0.56 % at tt, slow and fast
   * - DL3
     - Magic's extraction gives no p-well to deep n-well junction, so each
       drawn bank's b node is about 120 fF light at tt, and each OTA Rc
       switch well about 55 fF by hand estimate.
     - Low
     - None in the layout. The rbank_ratio testbench prints the load on b
       beside that of the sized schematic bank, which carries the junction.
     - rbank_ratio; pending row extraction-pwell-dnw
     - 1848 fF against 1896 fF at tt
   * - DL4
     - The drawn bias puts the reference 8.7 % above its resistor-set value
       at fast, from the PMOS mirror's drain mismatch, which the schematic
       shows too.
     - Low
     - None. The row iref holds it within ±10 %, the window in which the
       bias testbench takes the reference as started.
     - bias_ref (row iref)
     - +2.6 %, −3.0 % and +8.7 % at tt, slow and fast
   * - DL5
     - gatedrive takes 9,668 µm² with its reservoir inside the cell,
       against 6,500 µm² estimated.
     - Low
     - None yet. The reservoir may move under the arrays behind a metal 2
       shield when the macro is drawn. The rail rests within 0.08 mV of
       vdd with the drawn banks and pairs on its lines.
     - rail (row rail_ripple)
     - rail_ripple −26.4, −27.1 and −25.6 dB at tt, slow and fast
