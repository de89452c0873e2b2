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

The circuit exists as transistors at schematic level. The OTA core is not
drawn yet, and every figure below comes from the schematic.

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

The gain of both modes at tt is plotted below. The plot was made by
`make demo` (scripts/plot_bode.py on the ac testbench run, schematic).

![Filter gain at tt, schematic](doc/figures/bode_tt.png)

## 4 Use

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

The project needs ngspice, Yosys and the machine's sign-off command
`signoff`, which judges every row of the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that what
failed is all on the pending list, which is the state of this design.

## 5 Documents

doc/design_review.rst keeps the review of the plan and of the changes made
since, with the testbench and tt figure of each finding. doc/failures/ holds
a short note for each design failure met on the way, with its cause and fix.
