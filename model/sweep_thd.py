#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sweep_thd.py   model THD against output swing
# ----------------------------------------------------------------------------
"""Reads model.json, which a run of the model bench left in its run folder,
sweeps the full-mode THD of the model from 0.1 to 1.0 Vppd at 50 kHz, and
writes a table and a plot."""
import argparse
import json
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import distortion  # noqa: E402
from model.filter import Biquad, Ota  # noqa: E402


def loaded_biquad(record, mode):
    """The time-domain model of one mode, as the model bench built it."""
    data = record["modes"][mode]
    otas = [Ota(a0=a0, pole1=pole1, pole2=pole2) for a0, pole1, pole2 in (data["ota1"], data["ota2"])]
    return Biquad(r1=data["r1"], rq=data["rq"], r2=data["r2"], r3=data["r3"], rs=data["rs"],
                  c1=record["capacitor"], c2=record["capacitor"], ota1=otas[0], ota2=otas[1],
                  temperature=record["temperature"]), data["static"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", type=pathlib.Path, help="model.json of a model run")
    parser.add_argument("--table", type=pathlib.Path, required=True)
    parser.add_argument("--plot", type=pathlib.Path, required=True)
    parser.add_argument("--title", default="model, full mode, 50 kHz")
    args = parser.parse_args(argv)

    if not args.record.is_file():
        print(f"sweep_thd: {args.record}: no such file", file=sys.stderr)
        return 1
    try:
        record = json.loads(args.record.read_text())
        biquad, static = loaded_biquad(record, "full")
    except (ValueError, KeyError, TypeError) as error:
        print(f"sweep_thd: {args.record}: not a model record ({error})", file=sys.stderr)
        return 1

    shapes = [distortion.polynomial(entry["shape"], entry["limits"]) for entry in static]
    swings = np.round(np.arange(0.1, 1.0001, 0.1), 2)
    rows = []
    for swing in swings:
        value, measured = distortion.thd(biquad, shapes[0], shapes[1], float(swing))
        rows.append((swing, measured, value))
        print(f"{swing:.1f} Vppd: thd {value:.2f} dB")

    args.table.parent.mkdir(parents=True, exist_ok=True)
    with args.table.open("w") as out:
        out.write("swing_vppd out_vppd thd_db\n")
        for swing, measured, value in rows:
            out.write(f"{swing:.2f} {measured:.4f} {value:.3f}\n")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot([r[0] for r in rows], [r[2] for r in rows], "o-", color="tab:blue")
    axes.axhline(-46, color="tab:red", linestyle="--", linewidth=1, label="specification, 0.8 Vppd")
    axes.axhline(-56, color="tab:orange", linestyle=":", linewidth=1, label="stretch")
    axes.axvline(0.8, color="grey", linewidth=0.8)
    axes.set_xlabel("differential output swing (Vppd)")
    axes.set_ylabel("THD (dB)")
    axes.set_title(args.title)
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    args.plot.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
