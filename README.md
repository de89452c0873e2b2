# errant-biquad

errant-biquad is a 1.2 V fully differential second-order Butterworth low-pass
filter for the receiver of a wearable bio-impedance and PPG chip in SKY130. It
is an active-RC Tow-Thomas biquad of two NMOS-inverter OTAs, which have no
differential pair, on res_high_po resistors and MIM capacitors. The mode pin
selects a 400 kHz cutoff (full mode) or a 100 kHz cutoff (low-power mode) by
switching every resistor bank and the OTA current by four, and the enable pin
wakes the filter from a power-down state. A self-biased β-multiplier sets the
OTA current and the common-mode level, so the OTA transconductance tracks the
filter's resistors.

The circuit exists as transistors at schematic level, and the OTA core is
also drawn (section 4). The filter figures in section 3 still come from the
schematic.

## 1 Block diagram

The diagram shows one signal path for both halves. R3 is crossed from the
outputs back into OTA1, which gives the loop inversion without a third
amplifier.

```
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
```

Each block is one file, listed in the following table.

| Block     | File               | Contents |
|-----------|--------------------|----------|
| ota       | ip/ota.spice       | NMOS-inverter OTA with cross-coupled CM feedforward, resistive CM detector on cmo and cmi, mode-switched Miller Rc and Cc |
| bias      | ip/bias.spice      | β-multiplier with start-up, four switched legs, vbp servo for the long loads, vcm replica, power-down clamps |
| rbank     | ip/rbank.spice     | four res_high_po units, each ended by a transmission gate at the virtual ground, with its gates and deep n-well on the gatedrive lines |
| gatedrive | ip/gatedrive.spice | quiet rail (vdd through 594 kΩ into 50 pF) and the two bank gate-line inverters on it, so that no switch gate or well carries supply ripple |
| ctrl      | rtl/ctrl.sv        | mode and enable decode, synthesised to sky130_fd_sc_hd cells by `make ctrl` |
| biquad    | ip/biquad.spice    | top level: two OTAs, bias, gatedrive, eight banks, four capacitor arrays, ctrl |

## 2 Pins

The pins of the top level are listed in the following table.

| Pin       | Direction | Range        | Description |
|-----------|-----------|--------------|-------------|
| inp, inm  | input     | vcm ± 0.2 V  | differential input, 100 Ω source per side |
| outp, outm| output    | vcm ± 0.2 V  | differential output, loaded by 30 kΩ (120 kΩ in low-power mode) to vcm and 2 pF per side |
| vcm       | output    | 0.42 V to 0.52 V | common-mode level for the driving stage (bias testbench over corners and modes) |
| en        | input     | 0 V or vdd   | high wakes the filter, low powers it down |
| mode      | input     | 0 V or vdd   | high selects full mode (400 kHz), low selects low-power mode (100 kHz) |
| vdd       | supply    | 1.14 V to 1.32 V | supply, 0 °C to 70 °C |
| vss       | supply    | 0 V          | ground |

## 3 Results

The following table gives every binding row of the specification at tt, from
`signoff run signoff/biquad.toml` on the schematic (transistor netlists of
every block, with junction areas and estimated wire loads). The PSRR rows
give the worst of 20 fixed-seed mismatch samples. The same run judges every
row without samples at slow and fast as well, and its report is build/signoff/biquad/spec/table.md.

| Row              | Limit            | Value at tt | Unit  | Netlist   |
|------------------|------------------|-------------|-------|-----------|
| gain_full        | -0.4 to 0.4      | -0.056      | dB    | schematic |
| gain_lp          | -0.4 to 0.4      | -0.036      | dB    | schematic |
| fc_full          | 300 to 500       | 383.1       | kHz   | schematic |
| fc_lp            | 75 to 125        | 95.5        | kHz   | schematic |
| thd_full         | at most -46      | -89.2       | dB    | schematic |
| pm_dm_full       | at least 45      | 65.7        | deg   | schematic |
| pm_dm_lp         | at least 45      | 62.0        | deg   | schematic |
| pm_cm_full       | at least 45      | 108.8       | deg   | schematic |
| pm_cm_lp         | at least 45      | 117.7       | deg   | schematic |
| noise_full       | at most 80       | 69.2        | µVrms | schematic |
| psrr_full        | at least 40      | 63.8        | dB    | schematic |
| psrr_lp          | at least 40      | 58.6        | dB    | schematic |
| idd_full         | at most 1100     | 1055.9      | µA    | schematic |
| idd_lp           | at most 320      | 293.5       | µA    | schematic |
| wake             | at most 50       | 15.3        | µs    | schematic |
| bias_start       | at most 50       | 0           | µs    | schematic |
| function_tt_pass | -1 to 1          | -0.048      | dB    | schematic |
| function_tt_stop | at least 20      | 32.8        | dB    | schematic |
| function_pass    | -1 to 1          | -0.048      | dB    | schematic |
| function_stop    | at least 20      | 32.8        | dB    | schematic |
| rewake           | at most 50       | 12.0        | µs    | schematic |
| preset           | at most 50       | 15.1        | µs    | schematic |

The rows model_fc, logic_bench, logic_reset, flow_clean, flow_slack_slow and
flow_slack_fast are not measured yet, because the model, the logic testbench
and the logic flow are not built. The two PSRR rows were taken after the
gate drivers were added, with `signoff sim signoff/biquad.toml psrr --corner
tt --samples 20`. The project's rows psrr_full_corners and psrr_lp_corners hold
the same limit over 20 samples at slow and fast, where the worst samples are
62.7 dB and 55.9 dB (slow) and 64.9 dB and 60.7 dB (fast) by the same command.
Every open item stands in signoff/pending with its figure and reason, and
.ci/run prints that list. The rows rewake and preset belong to the project's
own configuration and test wakes from a short disable and from outputs held
at vdd.

The project's configuration also holds the rows of the following table,
which were run one testbench at a time with `signoff sim` on the schematic.
mode_settle changes the mode while the filter runs with 0.1 V of DC input,
full to low power and back, and takes the worse settling to 1 % of each
mode's output. The mismatch rows run 20 fixed-seed samples at each of tt,
slow and fast. mismatch_gain is the DC gain from a transient after the wake,
the mode furthest from 0 dB, so a latched sample fails it. mismatch_polarity
counts the modes in which a third OTA, measured alone, has its DC gain
reversed by the first stage's cross-coupled CM pair.

| Row               | Limit       | tt      | slow    | fast    | Unit |
|-------------------|-------------|---------|---------|---------|------|
| mode_settle       | at most 50  | 0.27    | 0.35    | 0.28    | µs   |
| mismatch_gain     | -0.4 to 0.4 | -0.072  | -0.077  | -0.070  | dB   |
| mismatch_polarity | at most 0   | 0       | 0       | 0       |      |

Over those samples the OTA alone kept at least 53.0 dB of DC gain, and its
first-stage gain stayed between 32.3 dB and 36.4 dB. The untrimmed
differential output offset, which the specification does not bound, reached
9.5 mV.

The gain of both modes at tt is plotted below. The plot was made by
`make demo` (scripts/plot_bode.py on the ac testbench run, schematic).

![Filter gain at tt, schematic](doc/figures/bode_tt.png)

## 4 OTA core layout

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
| Miller Cc                       | 29 x 29  | 5              |

Both arrays have tap rings and tap strips between rows. The two Rc switches
sit in isolated p-wells tied to their sources. The MIM units stand in rows
of three, one column over the resistors and two over the arrays, on either
side of a channel of metal 3 trunks. The outer column reaches the trunks
through the gaps between the rows. The ports are labelled on the trunks.

The following table gives the OTA testbench's GBW at each corner from
`signoff sim signoff/ota.toml ota --corner CORNER` on the extracted layout
(capacitance only), and with `--schematic` for comparison. The area and the
total wiring capacitance are from `signoff run signoff/ota.toml`.

| Figure                      | tt     | slow   | fast   | Unit |
|-----------------------------|--------|--------|--------|------|
| ota_gbw_full_mhz, extracted | 19.58  | 18.34  | 20.60  | MHz  |
| ota_gbw_full_mhz, schematic | 20.62  | 19.34  | 21.68  | MHz  |
| area                        | 29545  |        |        | µm²  |
| wiring capacitance, total   | 4890   |        |        | fF   |

The gbw_full row requires at least 15 MHz. Magic's DRC, the kit's KLayout
deck and netgen's LVS are clean. The wiring capacitance of the signal pairs,
summed per net from the extracted netlist of `signoff extract`, is listed in
the following table. The mp and mm figures include about 75 fF that Magic
extracts between the plates of each kit MIM unit, in parallel with Cc.

| Net pair   | p side | m side | Unit |
|------------|--------|--------|------|
| n1p, n1m   | 397    | 398    | fF   |
| mp, mm     | 496    | 502    | fF   |
| outp, outm | 1026   | 1001   | fF   |

The picture below was rendered from build/layout/ota.gds by
`make layout-figure` (scripts/plot_layout.py). The MIM plates are drawn
hollow.

![OTA core layout](doc/figures/ota_layout.png)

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

`make crossings` runs the testbenches once at the crossings of the corners
that the specification's ranges allow, on two cores, and writes
doc/crossings.rst. Its configuration, scripts/crossings.toml, lies outside
signoff/, so CI never runs it. A trial takes flags, for example
`make crossings CROSSINGS_FLAGS="--bench ac --crossing ss_hot_high"`.

The project needs ngspice, Yosys and the machine's sign-off command
`signoff`, which judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that what
failed is all on the pending list, which is the state of this design.

## 6 Documents

doc/design_review.rst keeps the review of the plan and of the changes made
since, with the testbench and tt figure of each finding. doc/failures/ holds
a short note for each design failure met on the way, with its cause and fix.
doc/crossings.rst lists the figures at the crossings from the last
`make crossings`.
