errant-biquad datasheet
=======================

1 Description
-------------

errant-biquad is a fully differential second-order Butterworth low-pass
channel filter for the receiver of a wearable bio-impedance and PPG chip in
SKY130, supplied from 1.14 V to 1.32 V. It is an active-RC Tow-Thomas biquad
of two NMOS-inverter OTAs, which have no differential pair, on res_high_po
resistors and cap_mim_m3_1 capacitors. The mode pin selects a 400 kHz cutoff
(full mode) or a 100 kHz cutoff (low-power mode) by switching every resistor
bank and the OTA current by four at constant capacitance. The enable pin wakes
the filter from power-down, and five static trim pins set the four capacitor
arrays, so that a tester can bring the cutoff to within 2 % of 400 kHz and
3 % of 100 kHz at the supply and temperature at which the part was trimmed
(section 6). A self-biased β-multiplier on res_high_po sets the OTA current
and the common-mode level, so the OTA transconductance tracks the filter's
resistors.

The IP is delivered as SPICE netlists (ip/), the control logic as
SystemVerilog (rtl/ctrl.sv), the drawn leaves as Magic layout scripts
(layout/ota.tcl, rbank.tcl, bias.tcl, carray.tcl and gatedrive.tcl) and a
Python model of the filter (model/). Every analog leaf is drawn, and every
figure marked extracted comes from their capacitance-only extraction in
every filter position, with the control cells and the wires between the
blocks as schematics with estimated wire loads.

2 Block diagram
---------------

The diagram shows one signal path for both halves. R3 is crossed from the
outputs back into OTA1, which gives the loop inversion without a third
amplifier.

::

      mode ─┐ en ─┐ trim[4:0] ─┐
            ▼     ▼             ▼
          ┌──────────────────────┐ full full_b en_i en_b t[4:0]  (sky130_fd_sc_hd cells)
          │         ctrl         ├──────────────┬──────────────────────────────┐
          └──────────┬───────────┘              ▼                              ▼
                     ▼                   ┌─────────────┐ vbp      ┌─────────────────────────┐
       ┌───────────────────────────┐     │    bias     ├─────────►│ OTA1, OTA2 (PMOS loads) │
       │ gatedrive: quiet rail and │     │ β-mult + SU ├──► vcm   └─────────────────────────┘
       │ every switch gate line    │     └─────────────┘
       └─────────────┬─────────────┘ bank lines to every bank, trim lines to every array
       inp ─[R1]─┐         ┌─[RQ ∥ C1(t)]─┐           ┌─[C2(t)]─┐
       inm ─[R1]─┴─► x1 ─► OTA1 ─► y1 ─[R2]─► x2 ─► OTA2 ─► y2 ─┬─► outp, outm
                     ▲                                          │
                     └──────────── [R3] crossed ◄───────────────┘

The blocks are listed in the following table.

=========  ==================  ===================================================================
Block      File                Contents
=========  ==================  ===================================================================
ota        ip/ota.spice        NMOS-inverter OTA, cross-coupled CM feedforward, resistive CM
                               detector, mode-switched Miller Rc, drawn by layout/ota.tcl
bias       ip/bias.spice       β-multiplier with start-up, four switched legs, vbp servo, vcm
                               replica, power-down clamps
rbank      ip/rbank.spice      four res_high_po units, each ended by a transmission gate at the
                               virtual ground
carray     ip/carray.spice     64 equal MIM units: 33 fixed and 31 trim units in binary groups of
                               1 to 16, each trim unit switched at the OTA output by its own
                               transmission gate, off groups held at vcm for DC only
gatedrive  ip/gatedrive.spice  quiet rail (594 kΩ into 50 pF) and the inverters on it that drive
                               every bank and trim gate line
ctrl       rtl/ctrl.sv         mode, enable and trim decode: full = en & mode, t = {trim[4],
                               ~trim[3:0]}
biquad     ip/biquad.spice     top level: two OTAs, bias, gatedrive, eight banks, four capacitor
                               arrays, ctrl
=========  ==================  ===================================================================

3 Pins
------

The pins of the top level are listed in the following table.

==========  ======  =========  ==================  ==========================================
Pin         Type    Direction  Range               Description
==========  ======  =========  ==================  ==========================================
inp, inm    analog  input      vcm ± 0.2 V         differential input
outp, outm  analog  output     vcm ± 0.2 V         differential output
vcm         analog  output     0.42 V to 0.52 V    common-mode level for the driving stage
en          logic   input      0 V or vdd          high wakes the filter, low powers it down
mode        logic   input      0 V or vdd          high selects full mode, low low-power mode
trim[4:0]   logic   input      0 V or vdd          static cutoff trim, two's-complement code k
                                                   from −16 to +15, higher k for a higher
                                                   cutoff; low pins (k = 0) give the untrimmed
                                                   filter (section 6)
vdd         supply  input      1.14 V to 1.32 V    supply
vss         supply  input      0 V                 ground
==========  ======  =========  ==================  ==========================================

4 Default conditions
--------------------

Every testbench runs under the conditions of the following table unless its
row says otherwise.

=====================  ==============================================================
Condition              Value
=====================  ==============================================================
Supply                 1.2 V at tt, 1.14 V at slow, 1.32 V at fast
Temperature            27 °C at tt, 0 °C at slow, 70 °C at fast
Process                tt; ss with res and cap high (slow); ff with res and cap low (fast)
Source                 ideal vcm buffer, 100 Ω per side
Load                   the next section's R1 bank to vcm (30 kΩ or 120 kΩ) and 2 pF per side
Logic pins             driven through 1 kΩ and 10 fF
Trim pins              low (k = 0), except in the trim bench and the end-code rows
Mismatch               20 fixed-seed samples where a row has samples
Netlists               OTA extracted (capacitance only), other blocks schematic
=====================  ==============================================================

5 Electrical characteristics
----------------------------

Table 5.1 gives every row of signoff/biquad.toml at each corner, on the
extracted leaves (``signoff run signoff/biquad.toml``, the run of CI), on
their schematics (``make results``, the same configuration without the
leaves' layout keys) and from the model where the model bench gives that
figure. A figure followed by a count in parentheses is the worst of that
many mismatch samples, or for the end-code rows (trim_pm_* and trim_thd) of
the two codes k = −16 and +15. Every other row runs with the trim pins low.
Rows that run at one corner or one temperature show a dash at the others,
and noise_full_hot runs at 70 °C at every corner. The
tables are written by ``make datasheet`` (scripts/datasheet_tables.py) from
those runs, and the text between the markers is generated.

.. begin generated results

Table 5.1. Every row at each corner.

=================  ====================  =====  =========  ============  ============  ============
Row                Limit                 Unit   Source     tt            slow          fast
=================  ====================  =====  =========  ============  ============  ============
gain_full          >= -0.4, <= 0.4       dB     extracted  -0.0632       -0.0636       -0.0643
gain_full          >= -0.4, <= 0.4       dB     schematic  -0.0626       -0.0628       -0.0638
gain_full          >= -0.4, <= 0.4       dB     model      -0.0632       -0.0622       -0.0655
gain_lp            >= -0.4, <= 0.4       dB     extracted  -0.0456       -0.0490       -0.0427
gain_lp            >= -0.4, <= 0.4       dB     schematic  -0.0448       -0.0480       -0.0419
gain_lp            >= -0.4, <= 0.4       dB     model      -0.0457       -0.0478       -0.0436
fc_full            >= 300, <= 500        kHz    extracted  383.7         304.4         494.0
fc_full            >= 300, <= 500        kHz    schematic  394.0         311.6         509.0
fc_full            >= 300, <= 500        kHz    model      383.7         304.8         495.8
fc_lp              >= 75, <= 125         kHz    extracted  95.87         76.82         122.7
fc_lp              >= 75, <= 125         kHz    schematic  99.65         79.51         128.2
fc_lp              >= 75, <= 125         kHz    model      95.98         76.67         123.3
thd_full           <= -46                dB     extracted  -84.31        -72.05        -89.03
thd_full           <= -46                dB     schematic  -             -             -
thd_full           <= -46                dB     model      -76.69        -71.16        -81.85
pm_dm_full         >= 45                 deg    extracted  63.28         67.40         59.36
pm_dm_full         >= 45                 deg    schematic  66.77         70.51         62.43
pm_dm_lp           >= 45                 deg    extracted  57.98         64.38         51.76
pm_dm_lp           >= 45                 deg    schematic  53.23         60.58         47.71
pm_cm_full         >= 45                 deg    extracted  108.0         110.6         106.3
pm_cm_full         >= 45                 deg    schematic  109.5         112.3         107.6
pm_cm_lp           >= 45                 deg    extracted  108.5         110.3         106.3
pm_cm_lp           >= 45                 deg    schematic  110.9         112.6         108.6
noise_full         <= 80                 uVrms  extracted  63.42         66.33         62.42
noise_full         <= 80                 uVrms  schematic  63.00         65.73         62.13
noise_full         <= 80                 uVrms  model      62.36         64.26         61.96
psrr_full          >= 40                 dB     extracted  63.57 (20)    61.77 (20)    65.11 (20)
psrr_full          >= 40                 dB     schematic  66.29 (20)    65.26 (20)    67.56 (20)
psrr_full          >= 40                 dB     model      71.24 (5)     -             -
psrr_lp            >= 40                 dB     extracted  56.07 (20)    53.92 (20)    57.95 (20)
psrr_lp            >= 40                 dB     schematic  60.16 (20)    57.88 (20)    62.04 (20)
psrr_lp            >= 40                 dB     model      70.24 (5)     -             -
psrr_full_stretch  >= 55                 dB     extracted  63.57 (20)    61.77 (20)    65.11 (20)
psrr_full_stretch  >= 55                 dB     schematic  66.29 (20)    65.26 (20)    67.56 (20)
psrr_lp_stretch    >= 55                 dB     extracted  56.07 (20)    53.92 (20)    57.95 (20)
psrr_lp_stretch    >= 55                 dB     schematic  60.16 (20)    57.88 (20)    62.04 (20)
idd_full           <= 1100               uA     extracted  1033          -             -
idd_full           <= 1100               uA     schematic  1061          -             -
idd_lp             <= 320                uA     extracted  287.1         -             -
idd_lp             <= 320                uA     schematic  294.8         -             -
wake               <= 50                 us     extracted  15.07         17.15         11.36
wake               <= 50                 us     schematic  14.29         28.45         10.68
bias_start         <= 50                 us     extracted  0             0             0
bias_start         <= 50                 us     schematic  0             0             0
function_tt_pass   >= -1, <= 1           dB     extracted  -0.0634       -             -
function_tt_pass   >= -1, <= 1           dB     schematic  -0.0629       -             -
function_tt_stop   >= 20                 dB     extracted  28.26         -             -
function_tt_stop   >= 20                 dB     schematic  27.88         -             -
function_pass      >= -1, <= 1           dB     extracted  -0.0634       -0.0638       -0.0643
function_pass      >= -1, <= 1           dB     schematic  -0.0629       -0.0635       -0.0642
function_stop      >= 20                 dB     extracted  28.26         32.10         24.02
function_stop      >= 20                 dB     schematic  27.88         31.84         23.53
model_fc           <= 5                  %      extracted  0.1140        0.1930        0.4920
model_fc           <= 5                  %      schematic  2.904         2.699         2.947
model_thd_stretch  <= -56                dB     extracted  -76.69        -71.16        -81.85
model_thd_stretch  <= -56                dB     schematic  -77.77        -72.33        -82.73
logic_bench        <= 0                         extracted  0             -             -
logic_bench        <= 0                         schematic  0             -             -
logic_reset        <= 0                         extracted  0             -             -
logic_reset        <= 0                         schematic  0             -             -
flow_clean         <= 0                         extracted  0             -             -
flow_clean         <= 0                         schematic  0             -             -
flow_slack_slow    >= 0                  ns     extracted  0.6566        -             -
flow_slack_slow    >= 0                  ns     schematic  0.6566        -             -
flow_slack_fast    >= 0                  ns     extracted  3.611         -             -
flow_slack_fast    >= 0                  ns     schematic  3.611         -             -
rewake             <= 50                 us     extracted  11.89         15.08         9.160
rewake             <= 50                 us     schematic  11.20         14.04         8.662
preset             <= 50                 us     extracted  11.01         14.32         8.955
preset             <= 50                 us     schematic  10.65         13.76         8.824
noise_full_hot     <= 80                 uVrms  extracted  69.09         76.53         62.42
noise_full_hot     <= 80                 uVrms  schematic  68.61         75.80         62.13
trim_ron16         <= 1200               ohm    extracted  -             981.4         -
trim_ron16         <= 1200               ohm    schematic  -             973.6         -
trim_hold          >= 5                  Mohm   extracted  54.26         622.1         8.694
trim_hold          >= 5                  Mohm   schematic  54.51         627.4         8.706
trim_vg_load       <= 0.7                pF     extracted  0.4677        0.4870        0.4822
trim_vg_load       <= 0.7                pF     schematic  0.4677        0.4870        0.4822
trim_out_load      <= 2                  pF     extracted  1.252         1.175         1.377
trim_out_load      <= 2                  pF     schematic  1.252         1.175         1.377
trim_pm_dm_full    >= 45                 deg    extracted  59.90 (2)     62.98 (2)     55.44 (2)
trim_pm_dm_full    >= 45                 deg    schematic  63.37 (2)     66.47 (2)     58.43 (2)
trim_pm_dm_lp      >= 45                 deg    extracted  53.28 (2)     59.61 (2)     47.96 (2)
trim_pm_dm_lp      >= 45                 deg    schematic  48.99 (2)     56.26 (2)     43.79 (2)
trim_pm_cm_full    >= 45                 deg    extracted  107.7 (2)     110.5 (2)     105.6 (2)
trim_pm_cm_full    >= 45                 deg    schematic  109.2 (2)     112.2 (2)     106.9 (2)
trim_pm_cm_lp      >= 45                 deg    extracted  108.0 (2)     110.0 (2)     105.6 (2)
trim_pm_cm_lp      >= 45                 deg    schematic  110.4 (2)     112.3 (2)     107.9 (2)
trim_thd           <= -46                dB     extracted  -             -67.42 (2)    -88.43 (2)
trim_thd           <= -46                dB     schematic  -             -68.24 (2)    -88.99 (2)
mode_settle        <= 50                 us     extracted  0.4597        0.5935        0.3241
mode_settle        <= 50                 us     schematic  0.2881        0.3609        0.3182
mismatch_gain      >= -0.4, <= 0.4       dB     extracted  -0.0578 (20)  -0.0612 (20)  -0.0559 (20)
mismatch_gain      >= -0.4, <= 0.4       dB     schematic  -0.0623 (20)  -0.0670 (20)  -0.0587 (20)
mismatch_polarity  <= 0                         extracted  0 (20)        0 (20)        0 (20)
mismatch_polarity  <= 0                         schematic  0 (20)        0 (20)        0 (20)
model_thd          <= -46                dB     extracted  -76.69        -71.16        -81.85
model_thd          <= -46                dB     schematic  -77.77        -72.33        -82.73
model_psrr_full    >= 40                 dB     extracted  71.24 (5)     -             -
model_psrr_full    >= 40                 dB     schematic  65.65 (5)     -             -
model_psrr_lp      >= 40                 dB     extracted  70.24 (5)     -             -
model_psrr_lp      >= 40                 dB     schematic  71.07 (5)     -             -
q_full             >= 0.6717, <= 0.7424         extracted  0.7025        0.7032        0.7013
q_full             >= 0.6717, <= 0.7424         schematic  0.7015        0.7022        0.7001
q_full             >= 0.6717, <= 0.7424         model      0.7025        0.7045        0.7016
q_lp               >= 0.6717, <= 0.7424         extracted  0.7087        0.7123        0.7051
q_lp               >= 0.6717, <= 0.7424         schematic  0.7148        0.7175        0.7118
q_lp               >= 0.6717, <= 0.7424         model      0.7059        0.7097        0.7023
trim_fc_full       >= -2, <= 2           %      extracted  0.1480        -0.2100       -0.2510
trim_fc_full       >= -2, <= 2           %      schematic  0.6780        -0.5500       -0.6650
trim_fc_lp         >= -3, <= 3           %      extracted  -0.1250       -0.7700       0.2340
trim_fc_lp         >= -3, <= 3           %      schematic  1.709         0.3560        1.013
trim_code          >= -15, <= 14                extracted  2.000         11.00         -11.00
trim_code          >= -15, <= 14                schematic  1.000         10.00         -13.00
trim_noise         <= 80                 uVrms  extracted  63.08         63.42         63.79
trim_noise         <= 80                 uVrms  schematic  62.84         63.21         63.66
trim_fc_full_fine  >= -1, <= 1           %      extracted  0.1480        -0.2100       -0.2510
trim_fc_full_fine  >= -1, <= 1           %      schematic  0.6780        -0.5500       -0.6650
=================  ====================  =====  =========  ============  ============  ============

Table 5.2. Figures of the extracted run that no row holds.

================================================  =====  ==========  ==========  ==========
Figure                                            Unit   tt          slow        fast
================================================  =====  ==========  ==========  ==========
supply current, powered down (en low), mode high  nA     1.062       -           -
supply current, powered down (en low), mode low   nA     1.062       -           -
input noise, low-power mode, 1 kHz to 400 kHz     µVrms  263.5       354.7       203.7
input noise, low-power mode, 1 kHz to 100 kHz     µVrms  59.33       62.25       58.05
stopband floor, full mode, 3 MHz to 10 MHz        dB     -35.67      -39.35      -31.62
stopband floor, low-power mode, 3 MHz to 10 MHz   dB     -46.75      -48.10      -45.56
untrimmed output offset, worst of the samples     mV     11.15 (20)  11.13 (20)  11.29 (20)
================================================  =====  ==========  ==========  ==========

Table 5.3. Figures of the model bench beside the transistor filter.

=======================================================  =====  ======  ======  ======
Figure                                                   Unit   tt      slow    fast
=======================================================  =====  ======  ======  ======
cutoff error against the transistors, worse mode         %      0.1140  0.1930  0.4920
input noise, full mode, 1 kHz to 400 kHz                 µVrms  62.36   64.26   61.96
the same, transistor filter                              µVrms  63.42   66.33   62.42
input noise, low-power mode, 1 kHz to 400 kHz            µVrms  234.8   314.9   183.1
the same, transistor filter                              µVrms  263.5   354.7   203.7
THD at 0.8 Vppd, 50 kHz, full mode                       dB     -76.69  -71.16  -81.85
OTA GBW in the filter position, full mode, worse OTA     MHz    14.16   10.58   19.52
the same, low-power mode                                 MHz    3.932   2.905   5.559
OTA A0 into its filter load, full mode, worse OTA        dB     51.15   50.72   51.48
the same, low-power mode                                 dB     50.19   49.55   50.88
PSRR at 100 kHz, full mode, worst sample (5 at tt)       dB     71.24   -       -
the same, transistor filter, same samples (5 at tt)      dB     63.57   -       -
PSRR at 100 kHz, low-power mode, worst sample (5 at tt)  dB     70.24   -       -
the same, transistor filter, same samples (5 at tt)      dB     58.26   -       -
=======================================================  =====  ======  ======  ======

.. end generated results

The model reads the OTAs' GBW in their filter positions below the plan's
budget of 15 MHz in full mode at tt and slow, and of 3.75 MHz in low-power
mode at slow (table 5.3), because the OTA output CM sits about 24 mV below
its trip level and the virtual grounds 16 mV to 22 mV below vcm at tt
(cmlevel testbench). Raising the output CM to the trip level cost the
full-mode DM margin at fast (doc/failures/output-cm.rst). Every filter row
holds, since C, RQ and the low-power trim were centred on transistor runs,
and the item stands in signoff/pending.

6 Cutoff trim
-------------

The untrimmed cutoff holds its window at tt, slow and fast, but not at the
crossings of the specification's ranges (section 11), where the passives
alone move RC by 1.683 against the 1.667 that the window allows. The trim
pins set all four capacitor arrays (C1p, C1m, C2p, C2m) to the same code, and
one code serves both modes, because the modes change R and never C.

Each array (ip/carray.spice) is 64 equal cap_mim_m3_1 units of
11.66 µm × 11.66 µm, C_centre/48 each: 33 fixed units and 31 trim units in
binary groups of 1, 2, 4, 8 and 16. ctrl decodes the group bits as
t = {trim[4], ~trim[3:0]}, so 15 − k trim units are in and the pins low
(k = 0) give 48 units, the untrimmed centre. The fixed part is built from the
same unit, so that the MIM's edge term keeps k = 0 on the centre at every
capacitor corner. The array spans 33/48 to 64/48 of the centre, and the
cutoff 0.75 to 1.45 of it in steps of about 2.1 % at the centre and 3 % at
the top code.

All top plates sit on the virtual ground, which sees MIM plates and no
switch junction. Each trim unit is switched at the OTA-output end by its own
transmission gate (nfet_01v8_lvt 10/0.15 with its body on vss,
pfet_01v8_lvt 4/0.35 with its well on quiet). An off group's free plates are
held at vcm for DC only by one pfet_01v8_lvt of 0.42/8 per group, whose gate
is on the group's NMOS gate line, so that they float in band. The plan's long
NMOS hold put too much channel on the virtual grounds
(doc/failures/hold-capacitance.rst). Every trim gate line comes from an
inverter on the quiet rail in gatedrive, as the bank lines do.

The switch budgets are rows of the carray testbench, which simulates one
array alone, loaded as in the filter. The end-code rows run the stab and thd
testbenches at k = −16 and k = +15, where C is smallest and largest. Their
figures at each corner are in table 5.1.

=================  ================================================  ==============
Row                Quantity                                          Limit
=================  ================================================  ==============
trim_ron16         Ron of the 16-unit group at the output's DC       ≤ 1200 Ω
                   level, slow
trim_hold          hold resistance of an off group, every corner     ≥ 5 MΩ
trim_vg_load       capacitance added on the virtual ground at        ≤ 0.7 pF
                   k = −16, 0, +15, at 10 MHz and 400 kHz
trim_out_load      capacitance added on the OTA output, the same     ≤ 2 pF
                   codes and frequencies
trim_pm_dm_full,   DM and CM phase margin of both loops in both      ≥ 45°
trim_pm_dm_lp,     modes at k = −16 and +15, OTA2 loaded by 2 pF
trim_pm_cm_full,
trim_pm_cm_lp
trim_thd           THD at 0.8 Vppd, 50 kHz, full mode, k = −16 and   ≤ −46 dB
                   +15, slow and fast
=================  ================================================  ==============

6.1 Trimmed cutoff
~~~~~~~~~~~~~~~~~~

The trim testbench (benches/trim.py with benches/trim.sp) searches the code
as a tester would, then runs .ac in both modes and .noise in full mode at the
code found. Its rows hold the trimmed full-mode cutoff within 2 % of 400 kHz
(trim_fc_full), the low-power cutoff at the same code within 3 % of 100 kHz
(trim_fc_lp), the code found within −15 to +14, one code short of each end
(trim_code), and the input noise at that code at 80 µVrms (trim_noise). The
stretch row trim_fc_full_fine prints the full-mode error against ±1 %, which
a sixth bit would need. Table 6.1 gives the bench's figures at tt, slow and
fast from ``signoff run signoff/biquad.toml`` and at the five crossings
from ``signoff run signoff/crossings.toml``, both on the extracted leaves.
The columns k − 1 and k + 1 are the full-mode errors of the two
neighbouring codes, so the code found is the nearer of each pair.

Each row trims at that corner's own supply and temperature. A stored code
does not follow temperature and fails the ±2 % window over 0 °C to 70 °C:
code +11, found at slow, gives −3.51 % at ss_hot_high (column k − 1).

.. begin generated trimmed figures

Table 6.1. The trim bench at the sign-off corners and the crossings.

================  ================================  ====  =============  ==================  ========  ========  =======  ============
Corner            Conditions                        Code  Full error, %  Low-power error, %  k - 1, %  k + 1, %  Q, full  Noise, µVrms
================  ================================  ====  =============  ==================  ========  ========  =======  ============
tt                tt, 1.2 V, 27 °C                  +2    +0.148         -0.125              -2.048    +2.463    0.7042   63.08
slow              ss, passives high, 1.14 V, 0 °C   +11   -0.210         -0.770              -3.115    +2.596    0.7182   63.42
fast              ff, passives low, 1.32 V, 70 °C   -11   -0.251         +0.234              -1.968    +1.467    0.6941   63.79
ss_hot_high       ss, passives high, 1.14 V, 70 °C  +12   -0.671         -2.056              -3.510    +2.161    0.7170   72.70
ff_cold_low       ff, passives low, 1.32 V, 0 °C    -13   +0.017         +0.769              -1.713    +1.658    0.6937   55.55
ff_cold_low_1v14  ff, passives low, 1.14 V, 0 °C    -13   +0.092         +0.807              -1.639    +1.738    0.6957   56.23
ff_hot_high_1v14  ff, passives high, 1.14 V, 70 °C  +13   -0.796         -2.111              -3.688    +2.244    0.7168   73.36
ss_cold_low_1v14  ss, passives low, 1.14 V, 0 °C    -14   +0.217         +1.863              -1.389    +1.909    0.6942   55.95
================  ================================  ====  =============  ==================  ========  ========  =======  ============

.. end generated trimmed figures

The low-power error is the full-mode error plus a mode ratio that moves with
the code: the cutoff of the low-power mode falls a little less than that of
full mode as C grows, so the ratio of the two cutoffs runs from 3.96 at
k = −16 to 4.11 at k = +15 at tt (table 6.2), and about as far at the
crossing ss_hot_high. A run with the
same capacitance in plainly scaled units at k = 0 gave the same ratio, so the
spread does not come from the switches; its cause in the rest of the filter
was not isolated. It is wider than the plan's budget of −0.72 % to +0.55 %,
and it is why the low-power error is the thinner of the two at the crossings
that need the end codes (table 6.1).

6.2 Cutoff at every code
~~~~~~~~~~~~~~~~~~~~~~~~

The curve below gives the cutoff of both modes over the nominal against the
code at tt, slow and fast. The grey band is ±2 %. The curve and table 6.2
(the cutoff at every code at tt) were made by ``make trim-figure``, which
runs the ac testbench with the extracted OTA core at each code and corner.

.. image:: figures/trim_codes.png

Table 6.2. The cutoff at every code at tt.

.. begin generated trim table

====  ===============  ====================  =====
Code  Full mode (kHz)  Low-power mode (kHz)  Ratio
====  ===============  ====================  =====
-16   284.75           71.95                 3.958
-15   289.29           73.06                 3.960
-14   294.14           74.25                 3.961
-13   299.24           75.46                 3.965
-12   304.19           76.67                 3.968
-11   309.48           77.95                 3.970
-10   315.16           79.33                 3.973
-9    320.71           80.65                 3.976
-8    326.56           82.06                 3.979
-7    332.85           83.57                 3.983
-6    339.14           85.08                 3.986
-5    345.67           86.64                 3.990
-4    352.73           88.31                 3.994
-3    359.79           90.02                 3.997
-2    367.18           91.76                 4.001
-1    375.23           93.65                 4.007
0     383.13           95.56                 4.009
1     391.64           97.54                 4.015
2     400.66           99.70                 4.019
3     409.74           101.83                4.024
4     419.73           104.11                4.031
5     429.75           106.55                4.033
6     440.54           109.00                4.042
7     451.86           111.69                4.046
8     463.67           114.39                4.053
9     476.41           117.31                4.061
10    489.45           120.36                4.066
11    503.74           123.56                4.077
12    518.34           127.00                4.081
13    534.37           130.55                4.093
14    550.93           134.41                4.099
15    568.94           138.39                4.111
====  ===============  ====================  =====

.. end generated trim table

6.3 Trim procedure
~~~~~~~~~~~~~~~~~~

A production tester trims each part once, in full mode, and stores the
code, which then serves both modes.

1. Power the part at its supply with en and mode high and a small
   differential sine through the 100 Ω source per side; 0.2 Vppd keeps the
   filter linear.
2. Read the output amplitude at 1 kHz. This is the passband gain.
3. Set the pins to the code k = w − 16, with w the five-bit offset-binary
   word. The pins carry w with its top bit inverted, so w = 16 is the pins
   low and k = 0.
4. Search w over five steps from its top bit down: set the bit, read the
   gain at 400 kHz relative to the 1 kHz gain, and keep the bit if that gain
   is still below −3.01 dB (the cutoff is still below 400 kHz), or clear it
   otherwise.
5. The search ends on the highest code still below −3.01 dB. Read the next
   code up as well, and keep whichever of the two lies nearer −3.01 dB.
6. Store the code in the part's trim memory and apply it at every power-up.
   The 2 % and 3 % windows then hold only near the supply and temperature of
   the trim (section 6.1).

A code found at −16 or +15 means that the part lies beyond the range that
the trim was designed for, which no corner or crossing in table 6.1 needs.

7 Current, offset and area
--------------------------

The supply current at tt is the idd row of table 5.1. The power-down current
in table 5.2 is the mean from 0.5 µs to 1.5 µs of the idd testbench's
transient, before the enable edge. Each drawn leaf's schematic lists every
finger, unit and dummy that its layout draws, so the schematic and the
extraction share their operating point (table 5.1). The array pair's
schematic units leave out the plate fringe that extraction adds, so C is
about 3 % small on the schematics, where fc_full (509 kHz), fc_lp
(128.2 kHz) and trim_pm_dm_lp (43.8° at k = −16) miss at fast, while the
extracted filter holds them. When ip/ota.spice still
gave each device group as one wide device, the schematic read 26 µA less in
full mode than the extracted OTA core, because a load unit drawn in fingers
of 25 µm carries 2.8 % more current than one device of 100 µm at the same
bias (doc/failures/ota-fingers.rst). The offset is not trimmed and has no limit. Table 5.2 gives the worst
output offset of the 20 samples at each corner from the mismatch testbench.

The areas of the drawn leaves are those that their own sign-off runs print
(``make signoff-ota``, ``signoff-rbank``, ``signoff-bias``,
``signoff-carray`` and ``signoff-gatedrive``). The top level is not drawn
yet, so its routing is an estimate, as the following table lists. The
reservoir of gatedrive (about 6,000 µm²) may move under the arrays behind a
metal 2 shield on vss, which would leave the macro near 0.19 mm².

==================  =========  =====================================================
Part                Area, µm²  Basis
==================  =========  =====================================================
two OTAs            59,090     drawn core, 29,545 µm² each
two array pairs     55,654     drawn pair, 27,827 µm² each, switches under the MIM
eight banks         26,490     drawn, six rbank_r of 3,436 µm², two rbank_q of
                               2,937 µm²
bias                12,912     drawn cell
gatedrive           9,668      drawn, with the reservoir inside the cell
ctrl                2,500      the flow's die, 50 µm × 50 µm
routing and ring    33,260     estimate: 20 % of the sum above
total               199,570    about 0.20 mm², against the budget of 0.2 mm²
==================  =========  =====================================================

8 Typical curves
----------------

The curves below come from ``signoff sim`` runs of the filter with the
extracted OTA core and the other leaves as schematics, made before those
leaves were drawn, by ``make figures`` (scripts/plot_figures.py),
except the THD curve, which is the model's (``make model-thd``). The gain in
both modes at tt, slow and fast is taken from the ac testbench.

.. image:: figures/gain_corners.png

The input-referred noise density at tt and 27 °C is the spectrum of the noise
testbench.

.. image:: figures/noise_tt.png

The THD against output swing is the model's, from a model bench run at tt
and a coherent record of 2^16 points over 17 periods of 50 kHz for each
swing. The model takes each OTA's static transfer from its block run and
holds it at the ends of what the OTA reached in that run.

.. image:: figures/thd_model_tt.png

Supply rejection comes from mismatch alone, because the nominal circuit is
symmetric. It was swept from 1 kHz to 1 MHz for five fixed-seed samples at tt
by a plot-only deck with the psrr testbench's circuit and definition
(scripts/figures/psrr_sweep.sp), so its 100 kHz points are that testbench's
figures.

.. image:: figures/psrr_tt.png

The wake from the enable edge is the startup testbench at tt with 0.1 V of
DC input. The dashed lines mark the 1 % settling times that it prints.

.. image:: figures/wake_tt.png

The OTA core layout was rendered from build/layout/ota.gds by
``make layout-figure``.

.. image:: figures/ota_layout.png

The drawn leaves below were rendered from their GDS in build/layout/ by
``make layout-figure-rbank`` (rbank_r, 3,436 µm²), ``make layout-bias-figure``
(bias, 12,912 µm²), ``make carray-figure`` (carray_pair, 27,827 µm²) and
``make layout-gatedrive-figure`` (gatedrive, 9,668 µm²). The
OTA core takes 29,545 µm² and rbank_q 2,937 µm². Each area is that of the
cell's own sign-off run. The MIM plates are drawn hollow.

.. image:: figures/rbank_r_layout.png

.. image:: figures/bias_layout.png

.. image:: figures/carray_layout.png

.. image:: figures/gatedrive_layout.png

9 Behavioural model
-------------------

The model (model/) is the differential half circuit of the Tow-Thomas
biquad. Its unknowns are the virtual grounds u1 and u2 and the OTA outputs y1
and v, which four equations tie together at each frequency:

* KCL at u1: G1 (vin − u1) + GQ (y1 − u1) + sC1 (y1 − u1) + G3 (−v − u1) − Y1 u1 = 0
* KCL at u2: G2 (y1 − u2) + sC2 (v − u2) − Y2 u2 = 0
* OTA1: y1 = −A1 u1 − Zo1 i1, where i1 is the current that leaves y1
* OTA2: v = −A2 u2 − Zo2 i2

Each OTA's open-circuit gain is A(s) = A0 / ((1 + s/ω1)(1 + s/ω2)), whose two
poles are fitted exactly to the measured gain at the mode's nominal cutoff,
so its GBW is \|A\|·f there. G1, GQ, G2 and G3 are the banks' measured series
admittances (with the 100 Ω source in G1), Y1 and Y2 the OTA input
admittance and the banks' shunt at their switch ends, and Zo the OTA output
impedance. Noise adds 8kT Re(1/G) in series with each bank and each OTA's
input-referred spectrum. PSRR takes each OTA's supply-to-differential-output
gain and each bank's supply-to-virtual-ground current from the same mismatch
sample. THD is a time-domain run of the same loop, with each OTA as its
dominant pole, its static transfer as a seventh-order polynomial and its
second pole.

Every parameter comes from three block decks run by the model bench at the
same corner (model/decks): the eight banks and one capacitor array in their
filter positions, and both OTAs biased by the filter's own bias, each at the
common-mode level that the filter gives its inputs and loaded by its
position's resistors to the DC levels of their far ends. The bench then
runs the transistor filter's ac and noise testbenches, and in a mismatch
sample its psrr testbench, and prints both sets of figures (table 5.3).
The model's cutoff holds within the 5 % of model_fc at every corner, its
noise reads up to 3 % low in full mode and 10 % to 12 % low in low-power
mode, and its full-mode PSRR lies within 8 dB of the transistors' in the
same five sample runs. Each run's seed draws the block decks' mismatch apart
from the filter's, so the two agree in spread and not sample by sample. Its
low-power PSRR reads from 1 dB below to 17 dB above theirs, because it
leaves out common-mode ripple that bank mismatch turns differential. The history of the noise
figure is in doc/failures/model-noise.rst.

10 Control logic
----------------

ctrl decodes full = en & mode, full_b, en_i and en_b, and the trim group
bits t = {trim[4], ~trim[3:0]}, which are static and do not depend on en.
The logic bench runs a self-checking testbench (tests/logic/ctrl_tb.sv)
through all 64 sequences of three (en, mode) vectors at each of the 32 trim
codes, 225,280 checks on the RTL and as many on the cells, and a power-up
reset test (tests/logic/ctrl_reset_tb.sv) of 147,456 checks, both in Icarus
Verilog on the RTL and on the synthesised cells. The flow bench takes ctrl
through the stock OpenROAD flow on sky130hd (scripts/ctrl_flow.sh, flow/) against a 10 ns virtual clock
with 4 ns of input delay and 2 ns of output delay, and times the routed
design with a 5 % derate at ss_n40C_1v28 and ff_100C_1v95, each with only
its own Liberty loaded. Their figures are the logic and flow rows of table
5.1. The slow Liberty is for 1.28 V, above the 1.14 V at which the analog
blocks are judged, so the slow slack is somewhat optimistic for the chip's
lowest supply. The flow synthesises its own cells from rtl/ctrl.sv, while the
analog testbenches simulate the cell netlist of ``make ctrl``
(scripts/ctrl_netlist.py, with buf_16 and buf_4 output drivers). The logic
bench checks that netlist's cells as well as the RTL.

11 Crossings
------------

The five crossings of the specification's ranges where the cutoff is
furthest from its centre are the corners of signoff/crossings.toml, which
CI signs off with the ac, noise and trim testbenches on the extracted
leaves. The untrimmed cutoff leaves its window at all five, because the
passives alone move RC by a factor of 1.683 at one temperature against the
window's 1.667 and res_high_po rises with temperature. These two rows
(fc_full and fc_lp with the pins low) stand in signoff/pending with their
figures, and every trimmed row holds at every crossing (table 6.1).
doc/crossings.rst holds every figure of that run and of ``make crossings``,
which also runs the long testbenches there outside CI (thd, stab, the wakes,
and 20 PSRR and mismatch samples).

12 Unmet items
--------------

signoff/pending lists every open item, and .ci/run prints it. These are the
untrimmed cutoff at the crossings (section 11), the OTA's GBW and A0 in its
filter position against the plan's budget (section 5), and the area budget
of the macro, which is measured once the macro is drawn, the p-well junction
that the extraction leaves out, and the stretch row psrr_lp_stretch, which
reads 53.92 dB at slow against 55 dB on the extracted leaves. Every row of
the specification and every trim row is met at tt, slow and fast on the
extracted leaves, and every trim row at every crossing. The other stretch
rows are met in the run of table 5.1.

13 Runs
-------

The following table names the run that made each figure of this datasheet.

==============================  ===================================================================
Figures                         Run
==============================  ===================================================================
Table 5.1, extracted            ``signoff run signoff/biquad.toml`` (``make signoff``, in CI)
Table 5.1, schematic            ``make results`` (build/schematic.toml, no layout keys)
Table 5.1, model; table 5.3     the model bench of the extracted run
Table 5.2                       the idd, noise, ac and mismatch testbenches of the extracted run
Table 6.1, tt, slow, fast       the trim testbench of ``make signoff``
Table 6.1, crossings            ``signoff run signoff/crossings.toml`` (``make signoff-crossings``,
                                in CI)
Table 6.2, trim curve           ``make trim-figure`` (ac testbench at 32 codes, extracted OTA core)
OTA area                        ``signoff run signoff/ota.toml`` (``make signoff-ota``)
Curves of section 8             ``make figures``, ``make model-thd``, ``make layout-figure``
Crossings                       ``make crossings``
==============================  ===================================================================
