#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_figures.py   datasheet curves from testbench runs
# ----------------------------------------------------------------------------
"""Draws one datasheet figure from the run folders of signoff sim runs."""
import argparse
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker as ticker  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, load_columns  # noqa: E402
from scripts.datasheet_tables import simple_table, splice  # noqa: E402

MODES       = (("full", "full mode"), ("lp", "low-power mode"))
COLOURS     = {"full": "tab:blue", "lp": "tab:orange"}
LINES       = {"tt": "-", "slow": "--", "fast": ":"}
SIZE        = (6, 4)
DPI         = 100
SOURCE      = "extracted leaves"
EDGE_S      = 2e-6          # tedge of the startup testbench


class FigureError(Exception):
    pass


def run_figure(folder, name, log="run.log"):
    """A figure that the deck or its post script printed as 'name = number'."""
    path = pathlib.Path(folder) / log
    if not path.is_file():
        raise FigureError(f"{path}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)")
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            return float(match.group(1))
    raise FigureError(f"{path}: prints no {name}")


def sample_folders(folder, corner):
    folders = sorted(pathlib.Path(folder).glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise FigureError(f"{folder}: no {corner} sample runs")
    return folders


def code_folders(folder, corner):
    """Run folders of one corner by trim code, from signoff sim --at code=..."""
    found = {}
    for path in pathlib.Path(folder).glob(f"{corner}_code_*"):
        found[round(float(path.name.rsplit("_", 1)[1]))] = path
    if not found:
        raise FigureError(f"{folder}: no {corner} runs at a trim code")
    return dict(sorted(found.items()))


def finish(figure, axes, title, out):
    if title:
        axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=DPI)
    plt.close(figure)
    print(f"wrote {out}")


# ---- gain over corners ---------------------------------------------------------
def plot_gain(args):
    figure, axes = plt.subplots(figsize=SIZE)
    for item in args.runs:
        corner, _, folder = item.partition("=")
        if not folder:
            raise FigureError(f"{item}: expected CORNER=FOLDER")
        for mode, label in MODES:
            data = load_columns(pathlib.Path(folder) / f"ac_{mode}.txt", 2)
            axes.semilogx(data[:, 0], data[:, 1], color=COLOURS[mode],
                          linestyle=LINES.get(corner, "-."), label=f"{label}, {corner}")
    axes.axhline(-3, color="grey", linewidth=0.8)
    axes.text(1.2e3, -2.6, "-3 dB", fontsize=8, color="grey")
    axes.set_xlim(1e3, 1e7)
    axes.set_ylim(-60, 5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Gain (dB)")
    axes.legend(fontsize=7, ncol=2, loc="lower left")
    corners = [item.partition("=")[0] for item in args.runs]
    corners = " and ".join(filter(None, (", ".join(corners[:-1]), corners[-1])))
    finish(figure, axes, f"Filter gain at {corners}, {SOURCE}", args.out)


# ---- input-referred noise ---------------------------------------------------------
def plot_noise(args):
    figure, axes = plt.subplots(figsize=SIZE)
    for mode, label in MODES:
        data = load_columns(pathlib.Path(args.run) / f"noise_{mode}.txt", 2)
        total = run_figure(args.run, f"in_{mode}_uvrms")
        axes.loglog(data[:, 0], data[:, 1] * 1e9, color=COLOURS[mode],
                    label=f"{label}, {total:.1f} µVrms from 1 kHz to 400 kHz")
    axes.set_xlim(1e3, 4e5)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input-referred noise (nV/√Hz)")
    axes.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.yaxis.set_minor_formatter(ticker.FormatStrFormatter("%g"))
    axes.legend(fontsize=8)
    finish(figure, axes, f"Input-referred differential noise at {args.corner}, {SOURCE}", args.out)


# ---- supply rejection -----------------------------------------------------------
def plot_psrr(args):
    figure, axes = plt.subplots(figsize=SIZE)
    folders = sample_folders(args.run, args.corner)
    for mode, label in MODES:
        for index, folder in enumerate(folders):
            data = load_columns(folder / f"psrr_{mode}.txt", 2)
            axes.semilogx(data[:, 0], data[:, 1], color=COLOURS[mode], linewidth=1,
                          alpha=0.8, label=label if index == 0 else None)
    axes.axvline(1e5, color="grey", linewidth=0.8)
    axes.text(1.08e5, 0.04, "psrr testbench", transform=axes.get_xaxis_transform(),
              fontsize=8, color="grey")
    axes.set_xlim(1e3, 1e6)
    axes.set_xlabel("Supply ripple frequency (Hz)")
    axes.set_ylabel("Differential PSRR (dB)")
    axes.legend(fontsize=8)
    title = f"Differential PSRR at {args.corner}, {len(folders)} mismatch samples, {SOURCE}"
    finish(figure, axes, title, args.out)


# ---- cutoff against trim code --------------------------------------------------------
NOMINAL_KHZ = {"full": 400, "lp": 100}


def plot_trim(args):
    figure, axes = plt.subplots(figsize=SIZE)
    rows = []
    for corner in args.corners:
        folders = code_folders(args.run, corner)
        missing = sorted(set(range(-16, 16)) - set(folders))
        if missing:
            raise FigureError(f"{args.run}: no {corner} run at codes {missing}")
        for mode, label in MODES:
            cutoffs = [run_figure(path, f"fc_{mode}_khz", "post.log") for path in folders.values()]
            ratio = [cutoff / NOMINAL_KHZ[mode] for cutoff in cutoffs]
            axes.plot(list(folders), ratio, color=COLOURS[mode], linestyle=LINES.get(corner, "-."),
                      marker=".", markersize=3, label=f"{label}, {corner}")
            if corner == args.table_corner:
                rows.append((mode, dict(zip(folders, cutoffs))))
    axes.axhspan(0.98, 1.02, color="grey", alpha=0.2, linewidth=0)
    axes.axhline(1, color="grey", linewidth=0.8)
    axes.set_xlim(-16, 15)
    axes.set_xlabel("Trim code k")
    axes.set_ylabel("Cutoff over nominal (400 kHz, 100 kHz)")
    axes.legend(fontsize=7, ncol=2, loc="upper left")
    finish(figure, axes, f"Cutoff against trim code, {SOURCE}", args.out)

    if args.table:
        write_trim_table(rows, args.table)


TRIM_BEGIN = ".. begin generated trim table"
TRIM_END   = ".. end generated trim table"


def write_trim_table(rows, out):
    """The cutoff at every code, spliced into the datasheet between its markers."""
    by_mode = dict(rows)
    if set(by_mode) != {"full", "lp"}:
        raise FigureError("the table needs both modes at its corner")
    body = [(code, f"{full:.2f}", f"{by_mode['lp'][code]:.2f}", f"{full / by_mode['lp'][code]:.3f}")
            for code, full in by_mode["full"].items()]
    lines = [TRIM_BEGIN, ""]
    lines += simple_table(("Code", "Full mode (kHz)", "Low-power mode (kHz)", "Ratio"), body)
    lines += ["", TRIM_END]
    splice(pathlib.Path(out), TRIM_BEGIN, TRIM_END, lines)
    print(f"wrote the trim table into {out}")


# ---- wake from enable -------------------------------------------------------------
def plot_wake(args):
    figure, (output, bias) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for mode, label in MODES:
        data = load_columns(pathlib.Path(args.run) / f"startup_{mode}.txt", 3)
        settle = run_figure(args.run, f"settle_{mode}_us")
        time = (data[:, 0] - EDGE_S) * 1e6
        output.plot(time, data[:, 1] * 1e3, color=COLOURS[mode],
                    label=f"{label}, settled to 1 % at {settle:.1f} µs")
        output.axvline(settle, color=COLOURS[mode], linewidth=0.8, linestyle="--")
        bias.plot(time, data[:, 2], color=COLOURS[mode], label=label)
    output.set_ylabel("Differential\noutput (mV)")
    output.legend(fontsize=7)
    output.grid(True, alpha=0.3)
    bias.set_ylabel("vbp (V)")
    bias.set_xlabel("Time from the enable edge (µs)")
    bias.set_xlim(-EDGE_S * 1e6, min(args.until, time[-1]))
    output.set_title(f"Wake from enable, 0.1 V DC input, at {args.corner}, {SOURCE}", fontsize=10)
    finish(figure, bias, None, args.out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    kinds = parser.add_subparsers(dest="kind", required=True)

    gain = kinds.add_parser("gain", help="ac testbench runs, both modes")
    gain.add_argument("runs", nargs="+", help="CORNER=FOLDER of each ac run")
    gain.set_defaults(plot=plot_gain)

    for kind, plot, what in (("noise", plot_noise, "noise testbench run"),
                             ("psrr", plot_psrr, "folder of the sweep's sample runs"),
                             ("wake", plot_wake, "startup testbench run")):
        parser_kind = kinds.add_parser(kind)
        parser_kind.add_argument("run", help=what)
        parser_kind.add_argument("--corner", default="tt")
        parser_kind.set_defaults(plot=plot)

    kinds.choices["wake"].add_argument("--until", type=float, default=30,
                                       help="end of the time axis (us)")

    trim = kinds.add_parser("trim", help="ac testbench runs at every trim code")
    trim.add_argument("run", help="folder of the ac runs by corner and code")
    trim.add_argument("--corners", nargs="+", default=["tt", "slow", "fast"])
    trim.add_argument("--table", help="document whose trim table markers take the cutoff at every code")
    trim.add_argument("--table-corner", default="tt")
    trim.set_defaults(plot=plot_trim)

    for parser_kind in kinds.choices.values():
        parser_kind.add_argument("--out", required=True, help="PNG to write")

    args = parser.parse_args(argv)
    try:
        args.plot(args)
    except (MeasureError, FigureError, ValueError) as error:
        sys.exit(f"plot_figures.py: {error}")


if __name__ == "__main__":
    main()
