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
the filter from power-down. A self-biased β-multiplier on res_high_po sets the
OTA current and the common-mode level, so the OTA transconductance tracks the
filter's resistors.

The IP is delivered as SPICE netlists (ip/), the control logic as
SystemVerilog (rtl/ctrl.sv), the OTA core as a Magic layout script
(layout/ota.tcl) and a Python model of the filter (model/). The OTA core is
the only drawn block, and every figure marked extracted comes from its
capacitance-only extraction in both filter positions, with the other blocks
as schematics.

2 Block diagram
---------------

The diagram shows one signal path for both halves. R3 is crossed from the
outputs back into OTA1, which gives the loop inversion without a third
amplifier.

::

      mode ─┐ en ─┐
            ▼     ▼
          ┌─────────┐ full full_b en_i en_b   (sky130_fd_sc_hd cells)
          │  ctrl   ├──────────────┬───────────────────────────┐
          └────┬────┘              ▼                           ▼
               ▼            ┌─────────────┐ vbp      ┌─────────────────────────┐
       ┌──────────────┐     │    bias     ├─────────►│ OTA1, OTA2 (PMOS loads) │
       │  gatedrive   │     │ β-mult + SU ├──► vcm   └─────────────────────────┘
       │ quiet rail   │     └─────────────┘
       └──────┬───────┘ gate_n gate_p quiet, to every bank
       inp ─[R1]─┐         ┌─[RQ ∥ C1]─┐              ┌─[C2]─┐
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
gatedrive  ip/gatedrive.spice  quiet rail (594 kΩ into 50 pF) and the bank gate-line inverters
ctrl       rtl/ctrl.sv         mode and enable decode, full = en & mode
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
Mismatch               20 fixed-seed samples where a row has samples
Netlists               OTA extracted (capacitance only), other blocks schematic
=====================  ==============================================================

5 Electrical characteristics
----------------------------

Table 5.1 gives every row of signoff/biquad.toml at each corner, on the
extracted OTA core (``signoff run signoff/biquad.toml``, the run of CI),
on the schematic OTA (``make results``, the same configuration without the
OTA's layout key) and from the model where the model bench gives that
figure. A figure followed by a count in parentheses is the worst of that
many mismatch samples. Rows that run at one corner or one temperature show
a dash at the others, and noise_full_hot runs at 70 °C at every corner. The
tables are written by ``make datasheet`` (scripts/datasheet_tables.py) from
those runs, and the text between the markers is generated.

.. begin generated results

Table 5.1. Every row at each corner.

=================  ====================  =====  =========  ============  ============  ============
Row                Limit                 Unit   Source     tt            slow          fast
=================  ====================  =====  =========  ============  ============  ============
gain_full          >= -0.4, <= 0.4       dB     extracted  -0.0664       -0.0666       -0.0677
gain_full          >= -0.4, <= 0.4       dB     schematic  -0.0672       -0.0677       -0.0683
gain_full          >= -0.4, <= 0.4       dB     model      -0.0664       -0.0651       -0.0690
gain_lp            >= -0.4, <= 0.4       dB     extracted  -0.0458       -0.0489       -0.0434
gain_lp            >= -0.4, <= 0.4       dB     schematic  -0.0471       -0.0505       -0.0445
gain_lp            >= -0.4, <= 0.4       dB     model      -0.0458       -0.0478       -0.0440
fc_full            >= 300, <= 500        kHz    extracted  382.6         306.7         489.5
fc_full            >= 300, <= 500        kHz    schematic  382.2         306.5         488.9
fc_full            >= 300, <= 500        kHz    model      383.5         307.6         490.6
fc_lp              >= 75, <= 125         kHz    extracted  95.54         77.00         121.7
fc_lp              >= 75, <= 125         kHz    schematic  95.47         76.95         121.6
fc_lp              >= 75, <= 125         kHz    model      95.72         77.13         121.9
thd_full           <= -46                dB     extracted  -85.79        -81.78        -88.01
thd_full           <= -46                dB     schematic  -85.40        -81.39        -87.74
thd_full           <= -46                dB     model      -77.11        -71.73        -81.86
pm_dm_full         >= 45                 deg    extracted  62.10         58.85         58.66
pm_dm_full         >= 45                 deg    schematic  64.67         60.71         60.62
pm_dm_lp           >= 45                 deg    extracted  56.57         63.71         50.52
pm_dm_lp           >= 45                 deg    schematic  59.47         66.44         52.03
pm_cm_full         >= 45                 deg    extracted  111.9         114.4         110.2
pm_cm_full         >= 45                 deg    schematic  111.8         114.3         110.1
pm_cm_lp           >= 45                 deg    extracted  109.6         111.3         107.6
pm_cm_lp           >= 45                 deg    schematic  110.1         111.7         108.1
noise_full         <= 80                 uVrms  extracted  65.67         68.45         64.71
noise_full         <= 80                 uVrms  schematic  65.84         68.79         64.78
noise_full         <= 80                 uVrms  model      64.62         66.42         64.32
psrr_full          >= 40                 dB     extracted  63.16 (20)    -             -
psrr_full          >= 40                 dB     schematic  64.87 (20)    -             -
psrr_full          >= 40                 dB     model      65.35 (5)     -             -
psrr_lp            >= 40                 dB     extracted  59.64 (20)    -             -
psrr_lp            >= 40                 dB     schematic  59.94 (20)    -             -
psrr_lp            >= 40                 dB     model      68.44 (5)     -             -
psrr_full_stretch  >= 55                 dB     extracted  63.16 (20)    -             -
psrr_full_stretch  >= 55                 dB     schematic  64.87 (20)    -             -
psrr_lp_stretch    >= 55                 dB     extracted  59.64 (20)    -             -
psrr_lp_stretch    >= 55                 dB     schematic  59.94 (20)    -             -
idd_full           <= 1100               uA     extracted  1083          -             -
idd_full           <= 1100               uA     schematic  1056          -             -
idd_lp             <= 320                uA     extracted  300.8         -             -
idd_lp             <= 320                uA     schematic  293.5         -             -
wake               <= 50                 us     extracted  14.79         17.77         11.12
wake               <= 50                 us     schematic  14.74         17.78         11.02
bias_start         <= 50                 us     extracted  0             0             0
bias_start         <= 50                 us     schematic  0             0             0
function_tt_pass   >= -1, <= 1           dB     extracted  -0.0665       -             -
function_tt_pass   >= -1, <= 1           dB     schematic  -0.0674       -             -
function_tt_stop   >= 20                 dB     extracted  28.65         -             -
function_tt_stop   >= 20                 dB     schematic  28.64         -             -
function_pass      >= -1, <= 1           dB     extracted  -0.0665       -0.0666       -0.0678
function_pass      >= -1, <= 1           dB     schematic  -0.0674       -0.0678       -0.0685
function_stop      >= 20                 dB     extracted  28.65         32.54         24.39
function_stop      >= 20                 dB     schematic  28.64         32.54         24.37
model_fc           <= 5                  %      extracted  0.2520        0.2740        0.2140
model_fc           <= 5                  %      schematic  0.2450        0.2620        0.2040
model_thd_stretch  <= -56                dB     extracted  -77.11        -71.73        -81.86
model_thd_stretch  <= -56                dB     schematic  -76.94        -71.53        -81.85
logic_bench        <= 0                         extracted  0             -             -
logic_bench        <= 0                         schematic  0             -             -
logic_reset        <= 0                         extracted  0             -             -
logic_reset        <= 0                         schematic  0             -             -
flow_clean         <= 0                         extracted  0             -             -
flow_clean         <= 0                         schematic  0             -             -
flow_slack_slow    >= 0                  ns     extracted  0.8991        -             -
flow_slack_slow    >= 0                  ns     schematic  0.8991        -             -
flow_slack_fast    >= 0                  ns     extracted  3.635         -             -
flow_slack_fast    >= 0                  ns     schematic  3.635         -             -
rewake             <= 50                 us     extracted  11.54         14.33         8.995
rewake             <= 50                 us     schematic  11.48         14.27         8.960
preset             <= 50                 us     extracted  10.88         13.94         8.510
preset             <= 50                 us     schematic  10.89         17.07         8.525
q_full             >= 0.6717, <= 0.7424         extracted  0.7057        0.7083        0.7045
q_full             >= 0.6717, <= 0.7424         schematic  0.7046        0.7074        0.7030
q_full             >= 0.6717, <= 0.7424         model      0.7036        0.7057        0.7025
q_lp               >= 0.6717, <= 0.7424         extracted  0.7065        0.7097        0.7033
q_lp               >= 0.6717, <= 0.7424         schematic  0.7056        0.7091        0.7023
q_lp               >= 0.6717, <= 0.7424         model      0.7038        0.7072        0.7007
noise_full_hot     <= 80                 uVrms  extracted  71.55         79.12         64.71
noise_full_hot     <= 80                 uVrms  schematic  71.73         79.47         64.78
psrr_full_corners  >= 40                 dB     extracted  -             62.27 (20)    64.25 (20)
psrr_full_corners  >= 40                 dB     schematic  -             64.00 (20)    66.07 (20)
psrr_lp_corners    >= 40                 dB     extracted  -             56.23 (20)    62.63 (20)
psrr_lp_corners    >= 40                 dB     schematic  -             56.71 (20)    62.74 (20)
mode_settle        <= 50                 us     extracted  0.4347        0.5331        0.3399
mode_settle        <= 50                 us     schematic  0.3820        0.3792        0.3144
mismatch_gain      >= -0.4, <= 0.4       dB     extracted  -0.0647 (20)  -0.0704 (20)  -0.0623 (20)
mismatch_gain      >= -0.4, <= 0.4       dB     schematic  -0.0777 (20)  -0.0840 (20)  -0.0742 (20)
mismatch_polarity  <= 0                         extracted  0 (20)        0 (20)        0 (20)
mismatch_polarity  <= 0                         schematic  0 (20)        0 (20)        0 (20)
model_thd          <= -46                dB     extracted  -77.11        -71.73        -81.86
model_thd          <= -46                dB     schematic  -76.94        -71.53        -81.85
model_psrr_full    >= 40                 dB     extracted  65.35 (5)     -             -
model_psrr_full    >= 40                 dB     schematic  70.18 (5)     -             -
model_psrr_lp      >= 40                 dB     extracted  68.44 (5)     -             -
model_psrr_lp      >= 40                 dB     schematic  74.14 (5)     -             -
=================  ====================  =====  =========  ============  ============  ============

Table 5.2. Figures of the extracted run that no row holds.

================================================  =====  ==========  ==========  ==========
Figure                                            Unit   tt          slow        fast
================================================  =====  ==========  ==========  ==========
supply current, powered down (en low), mode high  nA     0.7208      -           -
supply current, powered down (en low), mode low   nA     0.7208      -           -
input noise, low-power mode, 1 kHz to 400 kHz     µVrms  266.0       354.2       206.9
input noise, low-power mode, 1 kHz to 100 kHz     µVrms  59.79       62.59       58.55
stopband floor, full mode, 3 MHz to 10 MHz        dB     -36.46      -40.27      -32.29
stopband floor, low-power mode, 3 MHz to 10 MHz   dB     -45.89      -47.13      -44.82
untrimmed output offset, worst of the samples     mV     8.859 (20)  8.842 (20)  8.897 (20)
================================================  =====  ==========  ==========  ==========

Table 5.3. Figures of the model bench beside the transistor filter.

=======================================================  =====  ======  ======  ======
Figure                                                   Unit   tt      slow    fast
=======================================================  =====  ======  ======  ======
cutoff error against the transistors, worse mode         %      0.2520  0.2740  0.2140
input noise, full mode, 1 kHz to 400 kHz                 µVrms  64.62   66.42   64.32
the same, transistor filter                              µVrms  65.67   68.45   64.71
input noise, low-power mode, 1 kHz to 400 kHz            µVrms  238.9   315.8   187.8
the same, transistor filter                              µVrms  266.0   354.2   206.9
THD at 0.8 Vppd, 50 kHz, full mode                       dB     -77.11  -71.73  -81.86
OTA GBW in the filter position, full mode, worse OTA     MHz    13.13   9.924   17.90
the same, low-power mode                                 MHz    3.966   2.948   5.569
OTA A0 into its filter load, full mode, worse OTA        dB     50.64   50.27   50.89
the same, low-power mode                                 dB     50.15   49.56   50.78
PSRR at 100 kHz, full mode, worst sample (5 at tt)       dB     65.35   -       -
the same, transistor filter, same samples (5 at tt)      dB     64.93   -       -
PSRR at 100 kHz, low-power mode, worst sample (5 at tt)  dB     68.44   -       -
the same, transistor filter, same samples (5 at tt)      dB     59.64   -       -
=======================================================  =====  ======  ======  ======

.. end generated results

The model reads the OTAs' GBW in their filter positions below the plan's
budget of 15 MHz in full mode and 3.75 MHz in low-power mode (table 5.3),
because the filter's virtual grounds sit 20 mV to 30 mV below vcm. Every
filter row holds, since C, RQ and the low-power trim were centred on
transistor runs, and the item stands in signoff/pending.

6 Current, offset and area
--------------------------

The supply current at tt is the idd row of table 5.1. The power-down current
in table 5.2 is the mean from 0.5 µs to 1.5 µs of the idd testbench's
transient, before the enable edge. The extracted core draws about 27 µA more
than the schematic in full mode. Its NMOS fingers of 12 µm and 14 µm and PMOS fingers
of 25 µm are simulated apart, where the schematic has single wide devices.
A lone-device check at ss found narrow fingers off by several percent of
current per width, which is the likely cause. The offset is not trimmed and has no limit. Table 5.2 gives the
worst output offset of the 20 samples at each corner from the mismatch
testbench.

The OTA area is that of the drawn core, from ``signoff run
signoff/ota.toml``. The other blocks are not drawn, so the IP's area is an
estimate made by hand from their device and well sizes, as the following
table lists.

==================  =========  =====================================================
Part                Area, µm²  Basis
==================  =========  =====================================================
two OTAs            59,090     drawn core, 29,545 µm² each
four C arrays       26,490     eight 28.77 µm × 28.77 µm MIM units each
eight banks         19,300     per bank: 1,400 µm² of resistor at 1.4 µm pitch, wells
                               of 365 µm² and 650 µm² with the switches
bias                11,000     ten 30 µm × 30 µm MIM units, about 2,000 µm² of devices
gatedrive           6,500      reservoir of 6,000 µm², rail resistors and drivers
ctrl                2,500      the flow's die, 50 µm × 50 µm
routing             37,500     30 % of the sum above
total               162,000    about 0.16 mm²
==================  =========  =====================================================

7 Typical curves
----------------

The curves below come from ``signoff sim`` runs of the filter with the
extracted OTA core, drawn by ``make figures`` (scripts/plot_figures.py),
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

8 Behavioural model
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
so its GBW is |A|·f there. G1, GQ, G2 and G3 are the banks' measured series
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
noise reads up to 3 % low in full mode and about 10 % low in low-power mode,
and its full-mode PSRR agrees with the transistors' within about 5 dB in the
same five sample runs. Each run's seed draws the block decks' mismatch apart
from the filter's, so the two agree in spread and not sample by sample. Its low-power PSRR reads 4 dB to 16 dB high, because it leaves out
common-mode ripple that bank mismatch turns differential. The history of the noise
figure is in doc/failures/model-noise.rst.

9 Control logic
---------------

ctrl decodes full = en & mode, full_b, en_i and en_b. The logic bench runs a
self-checking testbench (tests/logic/ctrl_tb.sv) through all 64 sequences of
three (en, mode) vectors and a power-up reset test
(tests/logic/ctrl_reset_tb.sv), both in Icarus Verilog on the RTL and on the
synthesised cells. The flow bench takes ctrl through the stock OpenROAD flow
on sky130hd (scripts/ctrl_flow.sh, flow/) against a 10 ns virtual clock
with 4 ns of input delay and 2 ns of output delay, and times the routed
design with a 5 % derate at ss_n40C_1v28 and ff_100C_1v95, each with only
its own Liberty loaded. Their figures are the logic and flow rows of table
5.1. The slow Liberty is for 1.28 V, above the 1.14 V at which the analog
blocks are judged, so the slow slack is somewhat optimistic for the chip's
lowest supply. The flow synthesises its own cells from rtl/ctrl.sv, while the
analog testbenches simulate the cell netlist of ``make ctrl``
(scripts/ctrl_netlist.py, with buf_16 and buf_4 output drivers). The logic
bench checks that netlist's cells as well as the RTL.

10 Crossings
------------

``make crossings`` ran the short testbenches once at the crossings of the
specification's ranges, outside CI, and doc/crossings.rst holds every figure.
The untrimmed cutoff leaves its window at five crossings, because the
passives alone move RC by a factor of 1.683 at one temperature against the
window's 1.667 and res_high_po rises with temperature. Full-mode noise
reaches 80.5 µVrms with ff transistors, 1.14 V, 70 °C and the passives high.
These cases stand in signoff/pending with their figures.

11 Unmet items
--------------

signoff/pending lists every open item, and .ci/run prints it. These are the
crossing cases of section 10, the OTA's GBW and A0 in its filter position
against the plan's budget (section 5), and two finds in documents that the
project does not own. Every row of the specification is met at tt, slow and
fast on the extracted OTA core. The stretch rows are met.

12 Runs
-------

The following table names the run that made each figure of this datasheet.

==============================  ===================================================================
Figures                         Run
==============================  ===================================================================
Table 5.1, extracted            ``signoff run signoff/biquad.toml`` (``make signoff``, in CI)
Table 5.1, schematic            ``make results`` (build/schematic.toml, no OTA layout key)
Table 5.1, model; table 5.3     the model bench of the extracted run
Table 5.2                       the idd, noise, ac and mismatch testbenches of the extracted run
OTA area                        ``signoff run signoff/ota.toml`` (``make signoff-ota``)
Curves of section 7             ``make figures``, ``make model-thd``, ``make layout-figure``
Crossings                       ``make crossings``
==============================  ===================================================================
