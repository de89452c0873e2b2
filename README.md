# errant-biquad

errant-biquad is a 1.2 V fully differential second-order Butterworth low-pass
filter for the receiver of a wearable bio-impedance and PPG chip in SKY130. It
is an active-RC Tow-Thomas biquad of two NMOS-inverter OTAs, which have no
differential pair, on res_high_po resistors and MIM capacitors. The mode pin
selects a 400 kHz cutoff (full mode) or a 100 kHz cutoff (low-power mode) by
switching every resistor bank and the OTA current by four, and the enable pin
wakes the filter from a power-down state. Five static trim pins set the four
capacitor arrays, so that a tester can bring the cutoff to within 2 % of
400 kHz and 3 % of 100 kHz at the supply and temperature at which the part
was trimmed (section 3.2). A self-biased β-multiplier sets the OTA current
and the common-mode level, so the OTA transconductance tracks the filter's
resistors.

The circuit exists as transistors. Every analog leaf is drawn (section 4):
the OTA core, two bank cells, the capacitor array pair, the bias and
gatedrive. Every filter testbench simulates their capacitance-only
extraction in every filter position, with the control cells and the wires
between the blocks as schematics with estimated loads. A Python model of the
filter (model/) takes its parameters from block runs at each corner. The datasheet, doc/datasheet.rst, gives every row at each
corner on the schematics, on the extracted leaves and from the model, with
the run that made it.

## 1 Block diagram

The diagram shows one signal path for both halves. R3 is crossed from the
outputs back into OTA1, which gives the loop inversion without a third
amplifier.

```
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
```

Each block is one file, listed in the following table.

| Block     | File               | Contents |
|-----------|--------------------|----------|
| ota       | ip/ota.spice       | NMOS-inverter OTA with cross-coupled CM feedforward, resistive CM detector on cmo and cmi, mode-switched Miller Rc and Cc |
| bias      | ip/bias.spice      | β-multiplier with start-up, four switched legs, vbp servo for the long loads, vcm replica, power-down clamps |
| rbank     | ip/rbank.spice     | four res_high_po units, each ended by a transmission gate at the virtual ground, with its gates and deep n-well on the gatedrive lines |
| carray    | ip/carray.spice    | 64 equal MIM units, 33 fixed and 31 trim units in binary groups, each trim unit switched at the OTA output by its own transmission gate, off groups held at vcm for DC only |
| gatedrive | ip/gatedrive.spice | quiet rail (vdd through 594 kΩ into 50 pF) and the inverters on it that drive every bank and trim gate line, so that no switch gate or well carries supply ripple |
| ctrl      | rtl/ctrl.sv        | mode, enable and trim decode, synthesised to sky130_fd_sc_hd cells by `make ctrl` |
| biquad    | ip/biquad.spice    | top level: two OTAs, bias, gatedrive, eight banks, four capacitor arrays, ctrl. Its core subcircuit brings each OTA output and CM link out as a port pair, which the top level joins and the stab testbench opens for its probes |

## 2 Pins

The pins of the top level are listed in the following table.

| Pin       | Direction | Range        | Description |
|-----------|-----------|--------------|-------------|
| inp, inm  | input     | vcm ± 0.2 V  | differential input, 100 Ω source per side |
| outp, outm| output    | vcm ± 0.2 V  | differential output, loaded by 30 kΩ (120 kΩ in low-power mode) to vcm and 2 pF per side |
| vcm       | output    | 0.42 V to 0.52 V | common-mode level for the driving stage (bias testbench over corners and modes) |
| en        | input     | 0 V or vdd   | high wakes the filter, low powers it down |
| mode      | input     | 0 V or vdd   | high selects full mode (400 kHz), low selects low-power mode (100 kHz) |
| trim[4:0] | input     | 0 V or vdd   | static cutoff trim, a two's-complement code k from −16 to +15, higher k for a higher cutoff; low pins (k = 0) give the untrimmed filter (section 3.2) |
| vdd       | supply    | 1.14 V to 1.32 V | supply, 0 °C to 70 °C |
| vss       | supply    | 0 V          | ground |

## 3 Results

The following table gives every row of the filter's configuration at its
worst corner over tt, slow and fast, on the schematics and with every drawn
leaf extracted (capacitance only). Rows with samples give the worst of 20
fixed-seed mismatch samples (5 for the model's PSRR rows). The extracted
column comes from `signoff run signoff/biquad.toml` (`make signoff`), the
schematic column from the same configuration without the leaves' layout
keys, and the table was written by
`make results` (scripts/results_table.py) from the two reports. Open items
stand in signoff/pending, which .ci/run prints.

| Row | Limit | Unit | Schematic, worst | Extracted leaves, worst |
|---|---|---|---|---|
| gain_full | at least -0.4, at most 0.4 | dB | -0.0638 at fast | -0.0643 at fast |
| gain_lp | at least -0.4, at most 0.4 | dB | -0.048 at slow | -0.049 at slow |
| fc_full | at least 300, at most 500 | kHz | 509 at fast (fail) | 304.4 at slow |
| fc_lp | at least 75, at most 125 | kHz | 128.2 at fast (fail) | 76.82 at slow |
| thd_full | at most -46 | dB | 3 of 3 runs gave no value: at tt, ngspice had not finished after 8 minutes (patience = 3 triples every time-out); see build/signoff/schematic/spec/thd/tt/run.log | -72.05 at slow |
| pm_dm_full | at least 45 | deg | 62.43 at fast | 59.36 at fast |
| pm_dm_lp | at least 45 | deg | 47.71 at fast | 51.76 at fast |
| pm_cm_full | at least 45 | deg | 107.6 at fast | 106.3 at fast |
| pm_cm_lp | at least 45 | deg | 108.6 at fast | 106.3 at fast |
| noise_full | at most 80 | uVrms | 65.73 at slow | 66.33 at slow |
| psrr_full | at least 40 | dB | 65.26 at slow sample 16 | 61.77 at slow sample 5 |
| psrr_lp | at least 40 | dB | 57.88 at slow sample 15 | 53.92 at slow sample 10 |
| idd_full | at most 1100 | uA | 1061 at tt | 1033 at tt |
| idd_lp | at most 320 | uA | 294.8 at tt | 287.1 at tt |
| wake | at most 50 | us | 28.45 at slow | 17.15 at slow |
| bias_start | at most 50 | us | 0 at tt | 0 at tt |
| function_tt_pass | at least -1, at most 1 | dB | -0.0629 at tt | -0.0634 at tt |
| function_tt_stop | at least 20 | dB | 27.88 at tt | 28.26 at tt |
| function_pass | at least -1, at most 1 | dB | -0.0642 at fast | -0.0643 at fast |
| function_stop | at least 20 | dB | 23.53 at fast | 24.02 at fast |
| model_fc | at most 5 | % | 2.947 at fast | 0.492 at fast |
| logic_bench | at most 0 |  | 0 at tt | 0 at tt |
| logic_reset | at most 0 |  | 0 at tt | 0 at tt |
| flow_clean | at most 0 |  | 0 at tt | 0 at tt |
| flow_slack_slow | at least 0 | ns | 0.6566 at tt | 0.6566 at tt |
| flow_slack_fast | at least 0 | ns | 3.611 at tt | 3.611 at tt |
| q_full | at least 0.6717, at most 0.7424 |  | 0.7001 at fast | 0.7013 at fast |
| q_lp | at least 0.6717, at most 0.7424 |  | 0.7175 at slow | 0.7123 at slow |
| trim_fc_full | at least -2, at most 2 | % | 0.678 at tt | -0.251 at fast |
| trim_fc_lp | at least -3, at most 3 | % | 1.709 at tt | -0.77 at slow |
| trim_code | at least -15, at most 14 |  | -13 at fast | 11 at slow |
| trim_noise | at most 80 | uVrms | 63.66 at fast | 63.79 at fast |
| rewake | at most 50 | us | 14.04 at slow | 15.08 at slow |
| preset | at most 50 | us | 13.76 at slow | 14.32 at slow |
| noise_full_hot | at most 80 | uVrms | 75.8 at slow temp=70 | 76.53 at slow temp=70 |
| trim_ron16 | at most 1200 | ohm | 973.6 at slow | 981.4 at slow |
| trim_hold | at least 5 | Mohm | 8.706 at fast | 8.694 at fast |
| trim_vg_load | at most 0.7 | pF | 0.487 at slow | 0.487 at slow |
| trim_out_load | at most 2 | pF | 1.377 at fast | 1.377 at fast |
| trim_pm_dm_full | at least 45 | deg | 58.43 at fast code=-16 | 55.44 at fast code=-16 |
| trim_pm_dm_lp | at least 45 | deg | 43.79 at fast code=-16 (fail) | 47.96 at fast code=-16 |
| trim_pm_cm_full | at least 45 | deg | 106.9 at fast code=-16 | 105.6 at fast code=-16 |
| trim_pm_cm_lp | at least 45 | deg | 107.9 at fast code=-16 | 105.6 at fast code=-16 |
| trim_thd | at most -46 | dB | -68.24 at slow code=-16 | -67.42 at slow code=-16 |
| mode_settle | at most 50 | us | 0.3609 at slow | 0.5935 at slow |
| mismatch_gain | at least -0.4, at most 0.4 | dB | -0.06697 at slow sample 14 | -0.06124 at slow sample 4 |
| mismatch_polarity | at most 0 |  | 0 at tt sample 1 | 0 at tt sample 1 |
| model_thd | at most -46 | dB | -72.33 at slow | -71.16 at slow |
| model_psrr_full | at least 40 | dB | 65.65 at tt sample 1 | 71.24 at tt sample 4 |
| model_psrr_lp | at least 40 | dB | 71.07 at tt sample 1 | 70.24 at tt sample 5 |

The schematic column simulates every leaf's schematic. It reads fc_full
509 kHz and fc_lp 128.2 kHz at fast, outside their windows, and
trim_pm_dm_lp 43.8° at fast and k = −16, because the array pair's schematic
units are drawn at 11.49 µm and leave out the plate fringe of about 8 fF
that extraction adds to each unit (doc/failures/mim-fringe.rst), so C is
about 3 % small. The filter is judged on the extraction, where these rows
hold. The planted bias fault
patches the drawn layout, so the schematic run cannot catch it. When
ip/ota.spice still gave each device group as one wide device, the schematic
read 26 µA less in full mode than the extracted core (1035.2 µA against
1061.2 µA at tt). The OTA schematic now lists every
finger, unit and dummy that layout/ota.tcl draws, and the idd testbench on
it reads the extracted figures, 1061.2 µA in full mode and 294.8 µA in
low-power mode at tt (`signoff sim signoff/biquad.toml idd --corner tt
--schematic`). A 100/0.5 load unit drawn in four fingers of 25 µm carries
2.8 % more current than one 100 µm device at the same bias
(doc/failures/ota-fingers.rst). The trim rows run at the code that their
testbench finds or at the end codes (section 3.2), and every other row with
the trim pins low. The following table gives figures of the same extracted
run that have no limit.

| Figure                                   | tt     | slow   | fast   | Unit  |
|------------------------------------------|--------|--------|--------|-------|
| noise, low power, 1 kHz to 400 kHz       | 263.5  | 354.7  | 203.7  | µVrms |
| noise, low power, 1 kHz to 100 kHz       | 59.3   | 62.3   | 58.1   | µVrms |
| stopband floor, full, 3 MHz to 10 MHz    | -35.7  | -39.4  | -31.6  | dB    |
| stopband floor, low power, 3 MHz to 10 MHz | -46.8 | -48.1 | -45.6  | dB    |
| untrimmed output offset, worst of 20 samples | 11.2 | 11.1 | 11.3 | mV |
| OTA area                                 | 29545  |        |        | µm²   |

mode_settle changes the mode while the filter runs with 0.1 V of DC input,
full to low power and back. mismatch_gain is the DC gain from a transient
after the wake in the mode furthest from 0 dB, so a latched sample fails it,
and mismatch_polarity counts the modes in which a third OTA, measured alone,
has its DC gain reversed by the first stage's cross-coupled CM pair. The
figures at the crossings of the specification's ranges are in
doc/crossings.rst.

The gain of both modes at tt is plotted below. The plot was made by
`make demo` (scripts/plot_bode.py on the ac testbench run).

![Filter gain at tt](doc/figures/bode_tt.png)

### 3.1 Typical curves

The curves of this section were drawn by `make figures`
(scripts/plot_figures.py) from `signoff sim` runs of the filter with the
extracted OTA core. The gain of both modes at tt, slow and fast is taken from
the ac testbench.

![Filter gain at tt, slow and fast](doc/figures/gain_corners.png)

The input-referred noise density at tt and 27 °C is the spectrum of the noise
testbench, and the legend gives the figure that the testbench integrates over
1 kHz to 400 kHz.

![Input-referred noise at tt](doc/figures/noise_tt.png)

Supply rejection comes from mismatch alone, because the nominal circuit is
symmetric. It was swept from 1 kHz to 1 MHz for the first five fixed-seed
samples at tt by a plot-only deck (scripts/figures/psrr_sweep.sp), which has
the psrr testbench's circuit and its definition, the signal gain over the
supply-to-output gain at the same frequency. Its 100 kHz points are therefore
the psrr testbench's figures, and the five samples of `make signoff` read
the same to 0.01 dB. Above the cutoff the signal gain falls, and the rejection
referred to the input falls with it. The deck's configuration,
scripts/figures.toml, lies outside signoff/, so CI never runs it.

The following table gives the 100 kHz points of the five samples.

| Sample | Full mode | Low-power mode | Unit |
|--------|-----------|----------------|------|
| 1      | 81.74     | 71.22          | dB   |
| 2      | 79.12     | 67.24          | dB   |
| 3      | 76.25     | 74.77          | dB   |
| 4      | 63.78     | 60.95          | dB   |
| 5      | 73.49     | 72.21          | dB   |

![Differential PSRR at tt](doc/figures/psrr_tt.png)

The wake from the enable edge is the startup testbench at tt with 0.1 V of
DC input. The dashed lines mark the 1 % settling times that the testbench
prints, and vbp is the bias node of the PMOS loads, held at vdd while the
filter is off.

![Wake from enable at tt](doc/figures/wake_tt.png)

### 3.2 Cutoff trim

Each capacitor array is 64 equal MIM units, 33 fixed and 31 trim units in
binary groups of 1, 2, 4, 8 and 16, each trim unit switched at the OTA
output by its own transmission gate. The pins carry a two's-complement code
k, and ctrl switches in 15 − k trim units, so the pins low (k = 0) give 48
units, the untrimmed centre on which every locked row is judged. One code
serves both modes, because the modes change R and never C. The datasheet
(section 6) gives the design, the switch budgets and the cutoff at all 32
codes at tt.

A tester trims each part once in full mode: it reads the gain at 1 kHz,
then searches the offset-binary word w = k + 16 from its top bit down over
five steps, keeping a bit while the gain at 400 kHz relative to the 1 kHz
gain is still below −3.01 dB, then compares the code found with the next
code up and keeps the one nearer −3.01 dB. The trim testbench does the same
at every corner, then runs .ac in both modes and .noise in full mode at the
code found. The following table gives its figures at tt, slow and fast from
`signoff run signoff/biquad.toml` and at the five crossings from
`signoff run signoff/crossings.toml`, both on the extracted leaves
(printed by `make datasheet`). The errors are against 400 kHz and 100 kHz,
and the columns k − 1 and k + 1 give the full-mode errors of the
neighbouring codes. The rows hold the full-mode error within ±2 %
(trim_fc_full), the low-power error within ±3 % (trim_fc_lp), the code
within −15 to +14 (trim_code) and the noise at 80 µVrms (trim_noise).

Each row trims at that corner's own supply and temperature. A stored code
does not follow temperature and fails the ±2 % window over 0 °C to 70 °C:
code +11, found at slow, gives −3.51 % at ss_hot_high (column k − 1).

| Corner | Conditions | Code | Full error, % | Low-power error, % | k - 1, % | k + 1, % | Q, full | Noise, µVrms |
|---|---|---|---|---|---|---|---|---|
| tt | tt, 1.2 V, 27 °C | +2 | +0.148 | -0.125 | -2.048 | +2.463 | 0.7042 | 63.08 |
| slow | ss, passives high, 1.14 V, 0 °C | +11 | -0.210 | -0.770 | -3.115 | +2.596 | 0.7182 | 63.42 |
| fast | ff, passives low, 1.32 V, 70 °C | -11 | -0.251 | +0.234 | -1.968 | +1.467 | 0.6941 | 63.79 |
| ss_hot_high | ss, passives high, 1.14 V, 70 °C | +12 | -0.671 | -2.056 | -3.510 | +2.161 | 0.7170 | 72.70 |
| ff_cold_low | ff, passives low, 1.32 V, 0 °C | -13 | +0.017 | +0.769 | -1.713 | +1.658 | 0.6937 | 55.55 |
| ff_cold_low_1v14 | ff, passives low, 1.14 V, 0 °C | -13 | +0.092 | +0.807 | -1.639 | +1.738 | 0.6957 | 56.23 |
| ff_hot_high_1v14 | ff, passives high, 1.14 V, 70 °C | +13 | -0.796 | -2.111 | -3.688 | +2.244 | 0.7168 | 73.36 |
| ss_cold_low_1v14 | ss, passives low, 1.14 V, 0 °C | -14 | +0.217 | +1.863 | -1.389 | +1.909 | 0.6942 | 55.95 |

The curve below gives the cutoff over the nominal against the code in both
modes at tt, slow and fast, from the ac testbench with the extracted OTA
core at each code (`make trim-figure`). The grey band is ±2 %.

![Cutoff against trim code](doc/figures/trim_codes.png)

## 4 Layout

Every analog leaf is drawn by a short Magic script of its
own, which places the kit's device cells on a fixed track plan with no
general router. `make layout` writes every drawn cell into build/layout/, and
signoff/biquad.toml lists each with its layout, so every row of the filter
simulates their capacitance-only extraction. Each cell is signed off alone
by a configuration of its own, with a row on that block.

### 4.1 OTA core

The OTA core is drawn by layout/ota.tcl, a Magic script that places the kit's
own device cells and wires them on a fixed track plan. `make layout` writes
build/layout/ota.gds, and `make signoff-ota` judges it with
signoff/ota.toml at tt, slow and fast.

Every NMOS pair is built from half units in one finger, 14/2 for the
main, feedforward and -1 stages and 12/2 for the cross-coupled pair, the
output inverters and the CM error sinks. The halves of each pair are placed
common-centroid within their row, with a dummy at each row end, and LVS
merges them into the schematic's devices. The PMOS loads are units of
100/0.5 in four fingers, in two rows of the same centroid pattern. The
following table gives the unit count of each group.

| Group                           | Unit     | Units per side |
|---------------------------------|----------|----------------|
| main and feedforward inverters  | 14/2     | 8 each         |
| -1 stage inverter and diode     | 14/2     | 8 each         |
| cross-coupled CM pair           | 12/2     | 2 each         |
| output inverters                | 12/2     | 12             |
| CM error sinks                  | 12/2     | 12             |
| loads on n1                     | 100/0.5  | 10             |
| loads on the -1 stage           | 100/0.5  | 8              |
| output loads                    | 100/0.5  | 9              |
| mode-sense load                 | 100/0.5  | 1 (shared)     |
| CM offset units, n1 to cmo      | 1.26/18  | 1              |
| Miller Cc                       | 29 x 29  | 5              |

Both arrays have tap rings and tap strips between rows. The two Rc switches
sit in isolated p-wells tied to their sources. The MIM units stand in rows
of three, one column over the resistors and two over the arrays, on either
side of a channel of metal 3 trunks. The outer column reaches the trunks
through the gaps between the rows. The ports are labelled on the trunks.

ip/ota.spice gives every device as it is drawn, one instance per finger with
the junction areas of its own strips, together with the dummies and the
resistor segments, so LVS matches it device for device. Each drawn unit is
compared with one single device at the OTA's bias by `signoff sim
scripts/fingers.toml fingers --schematic`, which lies outside signoff/, so
CI never runs it (doc/failures/ota-fingers.rst). The following table gives
the OTA testbench's GBW and full-mode current at each corner from `signoff
sim signoff/ota.toml ota --corner CORNER` on the extracted layout
(capacitance only), and with `--schematic` for comparison. The schematic and
the extraction now share their operating point, so the currents agree and
the GBW differs by the wiring alone. The area and the total wiring
capacitance are from `signoff run signoff/ota.toml`.

| Figure                      | tt     | slow   | fast   | Unit |
|-----------------------------|--------|--------|--------|------|
| ota_gbw_full_mhz, extracted | 19.58  | 18.33  | 20.60  | MHz  |
| ota_gbw_full_mhz, schematic | 20.57  | 19.16  | 21.77  | MHz  |
| ota_idd_full_ua, extracted  | 439.5  | 429.5  | 455.0  | µA   |
| ota_idd_full_ua, schematic  | 439.5  | 429.5  | 455.0  | µA   |
| area                        | 29545  |        |        | µm²  |
| wiring capacitance, total   | 4923   |        |        | fF   |

The gbw_full row requires at least 15 MHz. Magic's DRC, the kit's KLayout
deck and netgen's LVS are clean. The wiring capacitance of the signal pairs,
summed per net from the extracted netlist of `signoff extract`, is listed in
the following table. The mp and mm figures include about 75 fF that Magic
extracts between the plates of each kit MIM unit, in parallel with Cc.

| Net pair   | p side | m side | Unit |
|------------|--------|--------|------|
| n1p, n1m   | 408    | 410    | fF   |
| mp, mm     | 496    | 502    | fF   |
| outp, outm | 1042   | 998    | fF   |

The picture below was rendered from build/layout/ota.gds by
`make layout-figure` (scripts/plot_layout.py). The MIM plates are drawn
hollow.

![OTA core layout](doc/figures/ota_layout.png)

### 4.2 Resistor banks

The banks are drawn by layout/rbank.tcl as two cells of one unit length
each, rbank_r for R1, R2 and R3 and rbank_q for RQ, with the low-power
unit's length fixed in each. `make layout-rbank` writes
build/layout/rbank_r.gds and build/layout/rbank_q.gds, and
`make signoff-rbank` judges both with signoff/rbank.toml at tt, slow and
fast. Their schematics stand beside the parameterised rbank in
ip/rbank.spice, which the top level uses no longer and the bank, gatedrive
diagnostic and model block testbenches keep for banks of their own.

Each unit is four res_high_po segments in series, and the 16 segments are
interleaved 1234 4321 1234 4321, so every unit has the same centroid. A
dummy segment on vss closes each end of the row, and a vss tap ring surrounds
it. The segments are 0.84 µm shorter than a quarter unit, because each of the
three extra heads adds about 1.12 µm of body. The transmission gates stand
above the resistors at the b end. The NMOS are two rows of 20 fingers of
10/0.15 in one isolated p-well, tapped on b, whose deep n-well ring sits on
quiet. The PMOS are one row of 32 fingers of 20/0.35 in an n-well tapped on
b, with the dummy of the low-power unit at the row end. a leaves at the bottom
on metal 3 and b at the top. quiet, full, full_b and vss run edge to edge on
metal 4, so the p and m banks of a pair abut side by side in one orientation
at the cell pitch of 26 µm and share these rails. A pair of each cell at
that pitch is clean in Magic's full rules and in the kit's KLayout deck. The
sign-off command judges each cell alone, so this pair was checked with the
same decks outside it.

The following table gives the figures of the rbank_ratio testbench on the
extracted cells from `signoff run signoff/rbank.toml`. Both ends of each bank
sit at the trip level of its mode, with gatedrive on the gate lines. The
mode_ratio row holds the low-power to full-mode ratio of each cell within
±0.5 % of its drawn value 1 + 3·lpscale (3.985 and 4.164). The deviation rows
compare each drawn cell with the parameterised rbank of the same length.

| Figure                                   | tt     | slow   | fast   | Unit |
|------------------------------------------|--------|--------|--------|------|
| rbank_r, full mode                       | 30.02  | 33.32  | 26.62  | kΩ   |
| rbank_r, low-power mode                  | 119.60 | 132.50 | 106.06 | kΩ   |
| rbank_q, full mode                       | 20.19  | 22.44  | 17.90  | kΩ   |
| rbank_q, low-power mode                  | 84.02  | 93.14  | 74.50  | kΩ   |
| mode ratio error, rbank_r                | -0.022 | -0.199 | -0.009 | %    |
| mode ratio error, rbank_q                | -0.071 | -0.344 | -0.048 | %    |
| full mode against parameterised, rbank_r | +0.011 | +0.027 | +0.010 | %    |
| full mode against parameterised, rbank_q | +0.013 | +0.037 | +0.012 | %    |
| unit Ron, b = 0.45 V                     | 46     | 176    | 20     | Ω    |
| unit Ron, b = 0.50 V                     | 67     | 370    | 24     | Ω    |
| unit Ron, b = 0.55 V                     | 97     | 533    | 28     | Ω    |
| unit Ron, b = 0.60 V                     | 126    | 441    | 34     | Ω    |
| load on b at 1 MHz, full mode            | 1848   | 1381   | 2268   | fF   |
| load on b at 1 MHz, parameterised        | 1896   | 1433   | 2311   | fF   |
| area, rbank_r                            | 3436   |        |        | µm²  |
| area, rbank_q                            | 2937   |        |        | µm²  |

The unit Ron moves at most 436 Ω between tt and slow over b = 0.45 V to
0.60 V, against the 600 Ω that the plan allows. The load on b is about 50 fF
below that of the parameterised bank. Magic extracts the n-well and the deep
n-well to the substrate but not the p-well to deep n-well junction, about
120 fF from b to quiet at tt for the drawn 345 µm², and the schematic of a
drawn cell cannot carry it, because LVS refuses ideal elements. The
extracted load is therefore short by about that much. The eight banks take
6 × 3436 + 2 × 2937 = 26,490 µm², against the 19,300 µm² of the area
estimate in the datasheet. The width of 26 µm is set by the PMOS row and the
deep n-well's spacing to the next cell, and the height by the segments.

The picture below was rendered from build/layout/rbank_r.gds by
`make layout-figure-rbank` (scripts/plot_layout.py).

![rbank_r layout](doc/figures/rbank_r_layout.png)

### 4.3 Bias

The bias cell is drawn by layout/bias.tcl in the same manner. `make
layout-bias` writes build/layout/bias.gds, and `make signoff-bias` judges it
with signoff/bias.toml at tt, slow and fast.

Every 24/2 NMOS unit is built from two 12/2 halves in one array of three
rows, which holds the β-multiplier's pair, the four legs, the follower sink
and the vcm replica. The halves of xmn1 sit at its centre, every device's
halves are placed symmetric about that centre, and each row ends in a
shorted dummy. The PMOS mirror is built from 8/2 quarters in one row
(P Q Q P P Q Q P), the servo and vcm replicas from the OTA's load cell in
one row (R V V R R V V R), and both rows end in dummies. The reference
resistor has a dummy strip on each side. The ten MIM units stand in two
columns of five over the devices. Their bottom plates on rep form one sheet
of metal 3 and their top plates on vbp are joined on metal 4. The following
table gives the unit count of each group.

| Group                         | Unit             | Units                |
|-------------------------------|------------------|----------------------|
| β-multiplier, xmn1            | 12/2             | 2                    |
| β-multiplier, xmn2            | 12/2             | 16                   |
| legs 1 to 4                   | 12/2             | 2 each               |
| follower sink                 | 12/2             | 2                    |
| vcm replica NMOS              | 12/2             | 8                    |
| NMOS array dummies            | 12/2             | 6                    |
| PMOS mirror, xmp1 and xmp2    | 8/2              | 4 each, 2 dummies    |
| servo and vcm replicas        | 100/0.5          | 4 each, 2 dummies    |
| follower                      | 48/1, 4 fingers  | 1                    |
| reference resistor            | 0.69 x 20.4      | 1, 2 dummy strips    |
| decoupling MIM                | 30 x 30          | 10                   |

The iref row compares the current of xmn1 with the value that the same pair
and resistor set with ideal mirrors, within the ±10 % window in which
bias_start takes the reference as started. The bias_ref testbench reads the
current of xmn1 through a copy of its two halves held at ngate. The
following table gives its figures from `signoff run signoff/bias.toml` on the
extracted cell (capacitance only) and from `signoff sim signoff/bias.toml
bias_ref --schematic`. The load unit is a 100/0.5 PMOS on vbp with its drain
at 0.5 V.

| Figure                                | tt     | slow   | fast   | Unit |
|---------------------------------------|--------|--------|--------|------|
| iref, extracted                       | 2.62   | -2.99  | 8.74   | %    |
| iref, schematic                       | 2.26   | -3.54  | 8.61   | %    |
| reference current, extracted          | 7.92   | 6.29   | 10.59  | µA   |
| resistor-set value                    | 7.72   | 6.49   | 9.74   | µA   |
| load unit current, extracted          | 8.37   | 6.44   | 11.75  | µA   |
| load unit current, schematic          | 8.62   | 6.64   | 12.09  | µA   |
| vcm, extracted                        | 0.499  | 0.519  | 0.478  | V    |
| area                                  | 12912  |        |        | µm²  |
| wiring capacitance, total             | 2470   |        |        | fF   |

Magic's DRC, the kit's KLayout deck and netgen's LVS are clean. The PMOS
mirror's drain mismatch puts the reference near +9 % at fast on both
netlists. The load unit carries about 3 % less with the drawn bias at tt and
slow, which the idd testbench sees too: with the bias and the OTA core both
extracted (`signoff sim` at tt with the bias layout added to
signoff/biquad.toml in a copy outside signoff/), idd_full reads 1032.7 µA and
idd_lp 287.1 µA, against 1061.2 µA and 294.8 µA with the bias schematic. The
planted fault tests/faults/bias_drawn_reference_length.patch draws the
resistor and its dummies at twice their length, and the row reads −50 %,
−53 % and −47 % at tt, slow and fast.

The picture below was rendered from build/layout/bias.gds by
`make layout-bias-figure` (scripts/plot_layout.py). The MIM plates are
drawn hollow.

![Bias cell layout](doc/figures/bias_layout.png)

### 4.4 Capacitor array pair

The two arrays of one integrator (C1p with C1m, or C2p with C2m) are drawn
as one cell, carray_pair, by layout/carray.tcl. `make layout-carray` writes
build/layout/carray_pair.gds, and `make signoff-carray`, which `make test`
runs, judges it with signoff/carray.toml at tt, slow and fast. Its
schematic in ip/carray.spice holds what is drawn, and the top level places
one pair for each integrator (ports topp, bottomp, topm, bottomm, tn4 to
tn0, tp4 to tp0, vcm, quiet, vss). The carray subcircuit beside it, one
array of 11.66 µm units with estimated wire loads, stays for the carray and
model block testbenches, so the rows trim_ron16 and trim_hold read the
schematic array.

The 128 units stand in twelve rows of eleven columns with empty corners.
The halves are interdigitated by rows, the m half being the p half turned
by 180 degrees, and the outer rows and columns are fixed units, so every
trim unit sits inside a ring of the pair's own fixed units. Each trim group
is mirror-symmetric about the middle column and keeps to as few rows as its
centroid allows. Groups 4 and 3 have their centroids on the centre of the
array, and groups 2 to 0 lie half a row below it. Each group is switched by
one multi-finger transmission gate and held by one standing 0.42/8 PMOS,
whose widths add up to the unit switches of carray. They lie under the
fixed units of the outer row of their half, in islands under a metal 2
shield on vss, on both sides of the group's plate trunk. The units are drawn
11.49 µm square with their metal 4 contact inset, so that with the fringe
that extraction adds they equal the 11.66 µm unit of carray
(doc/failures/mim-fringe.rst).

The following table gives the figures of the carray_pair testbench from
`signoff run signoff/carray.toml` on the extracted pair (capacitance only).
The centre is the feedback capacitance of each half at code 0 against 48
units of carray, and the added capacitance is the worst of k = −16, 0 and
+15 at 400 kHz and 10 MHz, as in the carray testbench.

| Figure                                   | tt     | slow   | fast   | Limit    | Unit |
|------------------------------------------|--------|--------|--------|----------|------|
| pair_centre, code 0 against 48 units     | +0.15  | −0.17  | +0.56  | ±1       | %    |
| pair_vg_load, added to a virtual ground  | 0.516  | 0.496  | 0.561  | 0.7      | pF   |
| pair_out_load, added to an output        | 1.280  | 1.168  | 1.478  | 2        | pF   |
| p half against m half at code 0          | 0.000  | 0.000  | 0.000  |          | %    |
| worst code step against the mean step    | 0.053  | 0.048  | 0.060  |          | LSB  |
| area                                     | 27,827 |        |        |          | µm²  |
| wiring capacitance, total                | 2,945  |        |        |          | fF   |

Magic's DRC, the kit's KLayout deck and netgen's LVS are clean, and the
planted fault tests/faults/carray_hold_gate.patch (the holds' gates on the
tp lines) fails LVS. The sign-off extracts no wire resistance. Extracted
with resistance (parasitics = "rc") outside the sign-off, the same layout
put about 62 Ω more in series with the 16-unit group between the ports at
slow, beside the Ron16 of 974 Ω that the carray testbench reads there on the
schematic against 1.2 kΩ.

The picture below was rendered from build/layout/carray_pair.gds by
`make carray-figure` (scripts/plot_layout.py). The MIM plates are drawn
hollow.

![Capacitor array pair layout](doc/figures/carray_layout.png)

### 4.5 Quiet rail and gate drivers

The gatedrive cell is drawn by layout/gatedrive.tcl (`make layout-gatedrive`,
build/layout/gatedrive.gds) and signed off alone by signoff/gatedrive.toml
(`make signoff-gatedrive`). Two rows of 20/20 reservoir fingers, eight and
seven, fill most of it. Above them the rail resistor runs as six straight
strips of res_high_po at 0.83 µm pitch, the four folds in series between two
dummy strips on vss. The twelve inverters stand in one row of columns at
1.9 µm pitch beside the shorter reservoir row, the NMOS on a substrate tap
and the PMOS in one n-well on quiet. The logic and line ports are labelled
on metal 3 at the top edge, quiet on its metal 3 trunk, vdd on metal 2 at
the right edge and vss on the tap ring.

The drawn devices are listed in the following table.

| Devices                     | W/L, µm    | Fingers                     |
|-----------------------------|------------|-----------------------------|
| reservoir                   | 20/20      | 8 and 7                     |
| rail resistor               | 0.35/160   | 4 folds and 2 dummy strips  |
| bank line inverters         | 4/0.35 and 2/0.15 | 1 each               |
| trim line inverters         | 1/0.35 and 0.5/0.35 | 1 each             |

The rail testbench (benches/rail.sp) drives the cell from inputs at vdd, so
that they carry the ripple as the control cells' outputs do, with the trim
pins low. The filter's drawn cells load its lines (six rbank_r, two rbank_q
and two carray_pair), with every signal node at 0.49 V. The row is the ripple on quiet over vdd at
100 kHz in the worse mode, at most −20 dB, which keeps the rail's pole
within about twice its 4.6 kHz design value. The testbench also prints the
pole, the rest level below vdd, and the dip and line edges when the mode
steps from low power to full. The following table gives the figures of
`signoff run signoff/gatedrive.toml` on the extracted cell (capacitance
only), and the row from `signoff sim signoff/gatedrive.toml rail --corner
CORNER --schematic` for comparison.

| Figure                          | tt     | slow   | fast   | Unit |
|---------------------------------|--------|--------|--------|------|
| rail_ripple_100k_db, extracted  | −26.42 | −27.07 | −25.61 | dB   |
| rail_ripple_100k_db, schematic  | −26.39 | −27.04 | −25.58 | dB   |
| rail pole, worse mode           | 4.77   | 4.42   | 5.23   | kHz  |
| rest below vdd                  | 0.046  | 0.046  | 0.079  | mV   |
| dip at the mode step            | 54.2   | 48.6   | 64.4   | mV   |
| gate_n rise, 10 % to 90 %       | 109.9  | 323.6  | 48.1   | ns   |
| gate_p fall, 90 % to 10 %       | 12.4   | 16.9   | 10.7   | ns   |
| area                            | 9667   |        |        | µm²  |
| wiring capacitance, total       | 241    |        |        | fF   |

Magic's DRC, the kit's KLayout deck and netgen's LVS are clean. The rail
rests within 0.08 mV of vdd. A first cut of the testbench loaded the lines
with four sized schematic arrays (carray) instead of the two drawn pairs and
read up to 0.19 mV; which of their devices draws the extra leakage from
quiet was not isolated. The cell takes
9,667 µm² against the 6,500 µm² of the area estimate in doc/datasheet.rst,
because the reservoir is drawn in the cell itself. In the macro it may sit
under the arrays with a metal 2 shield on vss.

The picture below was rendered from build/layout/gatedrive.gds by
`make layout-gatedrive-figure` (scripts/plot_layout.py).

![Quiet rail and gate driver layout](doc/figures/gatedrive_layout.png)

## 5 Use

Two commands do all the set-up on a fresh machine. The first runs the filter
at tt in both modes, prints its gain and cutoff figures and writes
build/bode_tt.png:

    make demo

The second is the test command that CI runs. It installs the packages it uses,
builds the control netlist, runs the pytest suite of the measurement scripts
and runs the sign-off:

    .ci/run

`make test` runs the same tests without the installation. `make sim
BENCH=noise CORNER=slow` runs one testbench at one corner, and `make gmid`
sweeps the gm/ID tables of the kit devices at the three corners.
`make flow` takes ctrl through the stock OpenROAD flow on sky130hd
(scripts/ctrl_flow.sh, configuration and constraints in flow/) and prints its
routing and antenna violations and its routed slack at the slow and fast
Liberty corners. The flow bench of signoff/biquad.toml runs the same script.

`make logic` runs the logic bench of ctrl in Icarus Verilog, on the RTL and on
the synthesised cells through the kit's functional cell models. The
self-checking testbench (tests/logic/ctrl_tb.sv) compares the nine outputs
with a truth-table model after every vector of all 64 sequences of three
(en, mode) vectors at each of the 32 trim codes. The reset test
(tests/logic/ctrl_reset_tb.sv) powers up one copy of ctrl at each input
vector and counts outputs that are x or z after power-up and after each input
transition. The testbenches sit under
tests/ because they verify the IP and are not delivered with it. The
following table gives the figures of `signoff sim signoff/biquad.toml logic`.

| Run | Checks | Failed or unknown |
|---|---|---|
| testbench, RTL | 225280 | 0 |
| testbench, cells | 225280 | 0 |
| reset test, RTL | 147456 | 0 |
| reset test, cells | 147456 | 0 |

The planted fault tests/faults/full_from_or.patch decodes full as en | mode.
On a copy of the project it gives 22528 failed checks on the RTL and 22528 on
the cells (failures = 45056), while the reset test still reads 0. The
planted fault tests/faults/trim_gate_lines_crossed.patch crosses the two
gate lines of the 16-unit trim group in ip/carray.spice, so that the group is
in while its bit asks for it out and floats while its bit asks for it in.
The carray testbench then reads its Ron as 2.3 GΩ, and trim_ron16 fails.

`make figures` runs the ac, noise, startup and PSRR sweep testbenches on two
cores into build/figures and draws the curves of section 3.1 into
doc/figures.

The crossings of the corners that the specification's ranges allow are the
corners of signoff/crossings.toml, which CI signs off with the ac, noise and
trim testbenches (`make signoff-crossings`). It shares its cells, benches and
project rows with signoff/biquad.toml through signoff/biquad.shared.toml.
`make crossings` runs it, then the long testbenches there (thd, stab, the
wakes, and 20 PSRR and mismatch samples) through scripts/crossings_long.toml,
which includes it and lies outside signoff/, so CI never runs them. That run
takes about two hours on two cores and about half an hour on eight
(`CROSSINGS_CORES=8`), and
scripts/crossings.py then writes doc/crossings.rst from the reports of both
runs without judging any figure.
`make trim-figure` runs the ac testbench at all 32 trim codes at tt, slow
and fast, and draws doc/figures/trim_codes.png and the datasheet's table of
the cutoff at every code.
`make results` runs the configuration once more on the schematic OTA and
prints the table of section 3 from that run and the last `make signoff`, and
`make datasheet` then writes the per-corner tables of doc/datasheet.rst from
the same two runs.

The model bench of signoff/biquad.toml (`python3 model/run.py`) simulates the
OTA, bank and capacitor blocks at the corner through the sign-off header,
builds the model of both modes from them, runs the transistor filter's ac and
noise testbenches beside it, and prints the model's cutoff error, noise, THD
at 0.8 Vppd and, in a mismatch sample, its PSRR next to the transistors'.
`make model-thd` runs it once at tt and sweeps the model's THD from 0.1 to
1.0 Vppd into doc/figures/thd_model_tt.png.

The project needs ngspice, Yosys, Icarus Verilog, OpenROAD with its flow scripts
(FLOW_HOME) and the machine's sign-off command
`signoff`, which judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that what
failed is all on the pending list. signoff/biquad.toml and signoff/ota.toml
end SIGNOFF PASS, and signoff/crossings.toml ends SIGNOFF OPEN, because the
untrimmed cutoff leaves its window at the crossings (section 3.2) and those
rows stand in signoff/pending with their figures. The other rows there are
the project's own (a budget of the plan that the OTA misses in its filter
position, and the area budget of the macro, which is measured once the
arrays are drawn), which the sign-off does not judge.

## 6 Documents

doc/datasheet.rst is the datasheet of the IP. doc/design_review.rst keeps
the review of the plan and of the changes made since, with the testbench and tt figure of each finding. doc/failures/ holds
a short note for each design failure met on the way, with its cause and fix.
doc/crossings.rst lists the figures at the crossings from the last
`make crossings`.
