#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_bode.py   Bode magnitude plot of an ac testbench run
# ----------------------------------------------------------------------------
"""Plots the gain files that benches/ac.sp writes (ac_full.txt, ac_lp.txt)
from one run folder into a PNG."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, load_columns  # noqa: E402

MODES = (("full", "full mode"), ("lp", "low-power mode"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder of the ac testbench")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--title", default="Filter gain at tt")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.run)

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    try:
        for name, label in MODES:
            data = load_columns(folder / f"ac_{name}.txt", 2)
            axes.semilogx(data[:, 0], data[:, 1], label=label)
    except MeasureError as error:
        sys.exit(f"plot_bode.py: {error}")
    axes.set_xlim(1e3, 1e7)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.set_title(args.title)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
