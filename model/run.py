#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run.py   filter model from block runs, beside the transistors
# ----------------------------------------------------------------------------
"""Runs the block decks at the corner that signoff sets, builds the model of
both modes from them, runs the transistor filter's ac and noise decks (and
its PSRR deck in a mismatch sample), and prints both sets of figures. The
model's parameters are written to model.json in the run folder."""
import dataclasses
import json
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.cutoff import cutoff, passband_gain  # noqa: E402
from measure.qfit import fit as fit_q  # noqa: E402
from measure.waveform import MeasureError, load_columns  # noqa: E402
from model import blocks, distortion  # noqa: E402
from model.blocks import POSITIONS, BlockError, echoed  # noqa: E402
from model.filter import Biquad, Ota, integrate  # noqa: E402

READING = {"full": 400e3, "lp": 100e3}
PSRR_FREQUENCY = 100e3
THD_SWING = 0.8
STATIC_SWING = 0.6
AC_GRID = np.logspace(2, 7, 5 * 40 + 1)


# ---- model of one mode ---------------------------------------------------------
def build(mode, banks, capacitor, bottom, otas, loads, temperature):
    r = banks[mode]["resistance"]

    def side_mean(name):
        return 0.5 * (r[name + "p"] + r[name + "m"])

    def ota(position):
        block = otas[(position, mode)]
        gain, impedance = blocks.thevenin(block, loads["resistance"][mode]["dm"][position - 1],
                                          loads["capacitance"][position - 1])
        fitted = Ota.from_openloop(block["frequency"], gain, READING[mode])
        fitted.output = lambda frequency: complex_at(frequency, block["frequency"], impedance)
        return fitted

    def plate(frequency):
        return 2j * math.pi * np.asarray(frequency, dtype=float) * bottom

    def next_stage(frequency):
        return 1 / side_mean("r1") + plate(frequency) * (1 + blocks.NEXT_STAGE_CAP / bottom)

    ota1, ota2 = ota(1), ota(2)
    loaded = [Ota.from_openloop(otas[(p, mode)]["frequency"], otas[(p, mode)]["gain"], READING[mode])
              for p in (1, 2)]
    data = banks[mode]
    grid = data["frequency"]

    def bank_mean(kind, name, frequency):
        pair = data[kind][name + "p"] + data[kind][name + "m"]
        return complex_at(frequency, grid, pair / 2)

    def series(frequency):
        return tuple(bank_mean("series", name, frequency) for name in ("r1", "rq", "r2", "r3"))

    def node(position, names):
        block = otas[(position, mode)]

        def admittance(frequency):
            ends = sum(bank_mean("shunt", name, frequency) for name in names)
            return complex_at(frequency, block["frequency"], block["input_admittance"]) + ends
        return admittance

    biquad = Biquad(r1=side_mean("r1"), rq=side_mean("rq"), r2=side_mean("r2"), r3=side_mean("r3"),
                    c1=capacitor, c2=capacitor, ota1=ota1, ota2=ota2, temperature=temperature,
                    node1=node(1, ("r1", "rq", "r3")), node2=node(2, ("r2",)), out1=plate,
                    out2=next_stage, banks=series)

    # The time-domain model takes each OTA as loaded by its position, with no
    # output impedance or node loads, to keep it an ordinary ODE.
    return biquad, dataclasses.replace(biquad, ota1=loaded[0], ota2=loaded[1], node1=None,
                                       node2=None, out1=None, out2=None, banks=None)


def complex_at(frequency, grid, values):
    return np.interp(frequency, grid, values.real) + 1j * np.interp(frequency, grid, values.imag)


def virtual_ground_currents(bank_data, frequency):
    """Differential supply injection into u1 and u2: the m side less the p side."""
    currents = {"x1": 0.0, "x2": 0.0}
    for bank, (node, side) in POSITIONS.items():
        value = complex_at(frequency, bank_data["inject_frequency"], bank_data["injection"][bank])
        currents[node] = currents[node] + (value if side == "m" else -value)
    return currents["x1"], currents["x2"]


def cutoff_error_pct(model, transistor):
    """Worse of the modes' |model / transistor - 1| in percent."""
    if set(model) != set(transistor) or not model:
        raise ValueError(f"modes differ: {sorted(model)} against {sorted(transistor)}")
    return max(100 * abs(model[mode] / transistor[mode] - 1) for mode in model)


def response_figures(biquad):
    gain_db = 20 * np.log10(np.abs(biquad.transfer(AC_GRID)))
    corner = cutoff(AC_GRID, gain_db, 1e3)
    q = fit_q(AC_GRID, gain_db)[2]
    return passband_gain(AC_GRID, gain_db, 1e3), corner, q


# ---- transistor filter ------------------------------------------------------------
def transistor_runs(simulator, sample):
    root = blocks.ROOT
    figures = {}
    work, _ = simulator.run("filter_ac", (root / "benches" / "ac.sp").read_text())
    for mode in ("full", "lp"):
        data = load_columns(work / f"ac_{mode}.txt", 2)
        figures[f"fc_{mode}"] = cutoff(data[:, 0], data[:, 1], 1e3)
    _, log = simulator.run("filter_noise", (root / "benches" / "noise.sp").read_text())
    figures["noise_full"] = echoed(log, "in_full_uvrms")
    figures["noise_lp"] = echoed(log, "in_lp_uvrms")
    if sample:
        _, log = simulator.run("filter_psrr", (root / "benches" / "psrr.sp").read_text())
        figures["psrr_full"] = echoed(log, "psrr_full_db")
        figures["psrr_lp"] = echoed(log, "psrr_lp_db")
    return figures


# ---- figures --------------------------------------------------------------------------
def measure():
    simulator = blocks.Simulator.from_environment()
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    banks, capacitor, bottom = blocks.run_passives(simulator)
    resistance, cload1, cload2 = blocks.position_loads(banks, capacitor, bottom)
    otas = blocks.run_otas(simulator, resistance, cload1, cload2)
    loads = {"resistance": resistance, "capacitance": (cload1, cload2)}
    transistor = transistor_runs(simulator, sample)

    figures, record = [], {"temperature": temperature, "capacitor": capacitor, "modes": {}}
    model_fc, transistor_fc = {}, {}
    for mode in ("full", "lp"):
        biquad, loaded = build(mode, banks, capacitor, bottom, otas, loads, temperature)
        gain, corner, q = response_figures(biquad)
        model_fc[mode], transistor_fc[mode] = corner, transistor[f"fc_{mode}"]
        error = cutoff_error_pct({mode: corner}, {mode: transistor_fc[mode]})

        noise_frequency = otas[(1, mode)]["noise_frequency"]
        density = biquad.input_noise(noise_frequency, otas[(1, mode)]["noise_density"],
                                     otas[(2, mode)]["noise_density"])
        noise = integrate(noise_frequency, density) * 1e6

        figures += [
            (f"gain_{mode}_db", f"{gain:.4f}"),
            (f"fc_{mode}_khz", f"{corner / 1e3:.3f}"),
            (f"fc_{mode}_transistor_khz", f"{transistor[f'fc_{mode}'] / 1e3:.3f}"),
            (f"fc_err_{mode}_pct", f"{error:.3f}"),
            (f"q_{mode}", f"{q:.4f}"),
            (f"noise_{mode}_uvrms", f"{noise:.2f}"),
            (f"noise_{mode}_transistor_uvrms", f"{transistor[f'noise_{mode}']:.2f}"),
        ]
        gbws, gains = [], []
        for position, ota, full_model in ((1, loaded.ota1, biquad.ota1), (2, loaded.ota2, biquad.ota2)):
            gbw = abs(ota.gain(READING[mode])) * READING[mode]
            gbws.append(gbw)
            gains.append(ota.a0)
            figures += [
                (f"ota{position}_a0_{mode}_db", f"{20 * math.log10(ota.a0):.3f}"),
                (f"ota{position}_gbw_{mode}_mhz", f"{gbw / 1e6:.3f}"),
                (f"ota{position}_pole2_{mode}_mhz", f"{ota.pole2 / 1e6:.3f}"),
                (f"ota{position}_zout_{mode}_kohm",
                 f"{abs(full_model.output_impedance(READING[mode])) / 1e3:.3f}"),
            ]
        figures += [(f"ota_gbw_{mode}_mhz", f"{min(gbws) / 1e6:.3f}"),
                    (f"ota_a0_{mode}_db", f"{20 * math.log10(min(gains)):.3f}")]

        # THD is a full-mode row, so only full mode needs the static shapes
        statics = []
        for position in (1, 2) if mode == "full" else ():
            block = otas[(position, mode)]
            slope, shape, limits = distortion.fit_static(block["static_input"],
                                                         block["static_output"], STATIC_SWING)
            statics.append({"shape": shape, "limits": limits})
        record["modes"][mode] = {
            "r1": biquad.r1, "rq": biquad.rq, "r2": biquad.r2, "r3": biquad.r3, "rs": biquad.rs,
            "ota1": [loaded.ota1.a0, loaded.ota1.pole1, loaded.ota1.pole2],
            "ota2": [loaded.ota2.a0, loaded.ota2.pole1, loaded.ota2.pole2], "static": statics,
            "noise_frequency": list(noise_frequency), "noise_density": list(density),
        }

        if mode == "full":
            value, swing = distortion.thd(
                loaded, *(distortion.polynomial(static["shape"], static["limits"]) for static in statics),
                THD_SWING)
            figures += [("thd_db", f"{value:.3f}"), ("thd_out_vppd", f"{swing:.4f}")]

        if sample:
            f = np.array([PSRR_FREQUENCY])
            j1, j2 = virtual_ground_currents(banks[mode], f)
            s1, s2 = (complex_at(f, otas[(p, mode)]["supply_frequency"], otas[(p, mode)]["supply"])
                      for p in (1, 2))
            rejection = float(biquad.supply_rejection_db(f, s1, s2, j1, j2)[0])
            figures += [(f"psrr_{mode}_db", f"{rejection:.2f}"),
                        (f"psrr_{mode}_transistor_db", f"{transistor[f'psrr_{mode}']:.2f}")]

    figures.append(("fc_err_pct", f"{cutoff_error_pct(model_fc, transistor_fc):.3f}"))
    (simulator.folder / "model.json").write_text(json.dumps(record, indent=1, default=float))
    return figures


def main():
    try:
        figures = measure()
    except (BlockError, MeasureError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, text in figures:
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
