#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# datasheet_tables.py   per-corner results tables of the datasheet
# ----------------------------------------------------------------------------
"""Writes the results tables of doc/datasheet.rst between its generated
markers, from the values of two sign-off runs (extracted leaves and
their schematics) and the model bench's own figures in the extracted run, and
the table of trimmed figures from the trim bench of the extracted run and of
the crossings run, which it also prints in Markdown for the README."""
import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "slow", "fast")
BEGIN = ".. begin generated results"
END = ".. end generated results"
TRIM_BEGIN = ".. begin generated trimmed figures"
TRIM_END = ".. end generated trimmed figures"

# Trim bench figures, by printed name, and their column headings
TRIM_FIGURES = [("code", "Code", "{:+.0f}"), ("fc_full_err_pct", "Full error, %", "{:+.3f}"),
                ("fc_lp_err_pct", "Low-power error, %", "{:+.3f}"),
                ("fc_full_err_lower_pct", "k - 1, %", "{:+.3f}"),
                ("fc_full_err_upper_pct", "k + 1, %", "{:+.3f}"), ("q_full", "Q, full", "{:.4f}"),
                ("noise_full_uvrms", "Noise, µVrms", "{:.2f}")]

# Spec rows that the model bench gives a figure for, by its printed name
MODEL_FIGURES = {
    "gain_full": "gain_full_db", "gain_lp": "gain_lp_db",
    "fc_full": "fc_full_khz", "fc_lp": "fc_lp_khz",
    "q_full": "q_full", "q_lp": "q_lp",
    "thd_full": "thd_db", "noise_full": "noise_full_uvrms",
    "psrr_full": "psrr_full_db", "psrr_lp": "psrr_lp_db",
}


def fail(message):
    sys.exit(f"datasheet_tables.py: {message}")


def rows_of_config():
    """Every spec row in order, with its limit text and unit."""
    rows = []
    for path in ("signoff/biquad.limits.toml", "signoff/biquad.toml", "signoff/biquad.shared.toml"):
        data = tomllib.loads((ROOT / path).read_text())
        for spec in data.get("spec", []):
            bounds = []
            if "min" in spec:
                bounds.append(f">= {spec['min']:g}")
            if "max" in spec:
                bounds.append(f"<= {spec['max']:g}")
            rows.append({"name": spec["name"], "limit": ", ".join(bounds),
                         "unit": spec.get("unit", ""), "bounds": (spec.get("min"), spec.get("max"))})
    return rows


def read_values(path):
    """row -> corner -> list of (value, where) from a run's values.csv."""
    path = ROOT / path
    if not path.is_file():
        fail(f"{path} is missing")
    table = {}
    with path.open() as handle:
        for record in csv.DictReader(handle):
            where = record["where"]
            corner = where.split()[0]
            try:
                value = float(record["value"])
            except ValueError:
                fail(f"{path}: row {record['row']} at {where}: not a number: {record['value']!r}")
            table.setdefault(record["row"], {}).setdefault(corner, []).append((value, where))
    if not table:
        fail(f"{path} holds no values")
    return table


def read_bench(run, bench, check):
    """corner -> list of figure dicts of a bench's runs (corner and samples)."""
    figures = {}
    folder = ROOT / run / "spec" / bench
    if not folder.is_dir():
        fail(f"{folder} is missing")
    for log in sorted(folder.glob("*/run.log")) + sorted(folder.glob("*/command.log")):
        corner = log.parent.name.split("_sample_")[0]
        values = {}
        for line in log.read_text().splitlines():
            match = re.match(r"^\s*(\w+)\s*=\s*(\S+)", line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
        if check not in values:
            fail(f"{log}: no figure {check}")
        values["sample"] = "_sample_" in log.parent.name
        figures.setdefault(corner, []).append(values)
    return figures


def read_model(run):
    return read_bench(run, "model", "fc_err_pct")


def worst(entries, bounds):
    """The worst of several values against the row's bounds: the least for a
    lower bound, the greatest for an upper one, and the one furthest from the
    middle of a window."""
    if not entries:
        return None
    low, high = bounds
    if low is not None and high is not None:
        middle = 0.5 * (low + high)
        return max(entries, key=lambda entry: abs(entry[0] - middle))
    return (min if high is None else max)(entries, key=lambda entry: entry[0])


def fmt(value):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    digits = max(0, 3 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def table_lines(rows, extracted, schematic, model):
    header = ("Row", "Limit", "Unit", "Source", "tt", "slow", "fast")
    body = []
    for row in rows:
        name = row["name"]
        for source, table in (("extracted", extracted), ("schematic", schematic)):
            cells = []
            for corner in CORNERS:
                entries = table.get(name, {}).get(corner, [])
                best = worst(entries, row["bounds"])
                text = fmt(best[0]) if best else "-"
                if best and len(entries) > 1:
                    text += f" ({len(entries)})"
                cells.append(text)
            body.append((name, row["limit"], row["unit"], source, *cells))
        key = MODEL_FIGURES.get(name)
        if key:
            cells = []
            for corner in CORNERS:
                # Mismatch rows take the samples, the others the corner run
                sampled = name.startswith("psrr")
                entries = [(run[key], corner) for run in model.get(corner, [])
                           if key in run and run["sample"] == sampled]
                best = worst(entries, row["bounds"])
                text = fmt(best[0]) if best else "-"
                if best and len(entries) > 1:
                    text += f" ({len(entries)})"
                cells.append(text)
            body.append((name, row["limit"], row["unit"], "model", *cells))
    return simple_table(header, body)


def model_lines(model):
    names = [("fc_err_pct", "cutoff error against the transistors, worse mode", "%"),
             ("noise_full_uvrms", "input noise, full mode, 1 kHz to 400 kHz", "µVrms"),
             ("noise_full_transistor_uvrms", "the same, transistor filter", "µVrms"),
             ("noise_lp_uvrms", "input noise, low-power mode, 1 kHz to 400 kHz", "µVrms"),
             ("noise_lp_transistor_uvrms", "the same, transistor filter", "µVrms"),
             ("thd_db", "THD at 0.8 Vppd, 50 kHz, full mode", "dB"),
             ("ota_gbw_full_mhz", "OTA GBW in the filter position, full mode, worse OTA", "MHz"),
             ("ota_gbw_lp_mhz", "the same, low-power mode", "MHz"),
             ("ota_a0_full_db", "OTA A0 into its filter load, full mode, worse OTA", "dB"),
             ("ota_a0_lp_db", "the same, low-power mode", "dB")]
    header = ("Figure", "Unit", "tt", "slow", "fast")
    body = []
    for key, words, unit in names:
        cells = []
        for corner in CORNERS:
            runs = [run for run in model.get(corner, []) if key in run and not run["sample"]]
            cells.append(fmt(runs[0][key]) if runs else "-")
        body.append((words, unit, *cells))
    for key, words in (("psrr_full_db", "PSRR at 100 kHz, full mode, worst sample"),
                       ("psrr_full_transistor_db", "the same, transistor filter, same samples"),
                       ("psrr_lp_db", "PSRR at 100 kHz, low-power mode, worst sample"),
                       ("psrr_lp_transistor_db", "the same, transistor filter, same samples")):
        values = [run[key] for run in model.get("tt", []) if key in run]
        body.append((words + f" ({len(values)} at tt)", "dB", fmt(min(values)) if values else "-",
                     "-", "-"))
    return simple_table(header, body)


# Bench figures that no row holds: bench, figure, words, unit, worst pick
UNBOUND = [
    ("idd", "idd_off_full_ua", "supply current, powered down (en low), mode high", "nA", max, 1e3),
    ("idd", "idd_off_lp_ua", "supply current, powered down (en low), mode low", "nA", max, 1e3),
    ("noise", "in_lp_uvrms", "input noise, low-power mode, 1 kHz to 400 kHz", "µVrms", max, 1),
    ("noise", "in_lp_band_uvrms", "input noise, low-power mode, 1 kHz to 100 kHz", "µVrms", max, 1),
    ("ac", "stop_full_db", "stopband floor, full mode, 3 MHz to 10 MHz", "dB", max, 1),
    ("ac", "stop_lp_db", "stopband floor, low-power mode, 3 MHz to 10 MHz", "dB", max, 1),
    ("mismatch", "offset_worst_mv", "untrimmed output offset, worst of the samples", "mV",
     lambda values: max(values, key=abs), 1),
]


def unbound_lines(run):
    header = ("Figure", "Unit", "tt", "slow", "fast")
    body = []
    cache = {}
    for bench, key, words, unit, pick, scale in UNBOUND:
        if bench not in cache:
            cache[bench] = read_bench(run, bench, key)
        cells = []
        for corner in CORNERS:
            values = [scale * figures[key] for figures in cache[bench].get(corner, []) if key in figures]
            cells.append(fmt(pick(values)) + (f" ({len(values)})" if len(values) > 1 else "")
                         if values else "-")
        body.append((words, unit, *cells))
    return simple_table(header, body)


def corner_words(config):
    """Corner name -> its process, passives, supply and temperature in words."""
    data = tomllib.loads((ROOT / config).read_text())
    words = {}
    for corner in data.get("corner", []):
        parts = [corner["process"]]
        if "res" in corner:
            parts.append(f"passives {corner['res']}")
        words[corner["name"]] = ", ".join(parts + [f"{corner['vdd']:g} V", f"{corner['temp']:g} °C"])
    return words


def trim_rows(runs):
    """Header and rows of the trim bench's figures at each corner of each
    run, in run order."""
    header = ("Corner", "Conditions", *(heading for _, heading, _ in TRIM_FIGURES))
    body = []
    for run, config in runs:
        words = corner_words(config)
        figures = read_bench(run, "trim", "code")
        for corner in list(words):
            if corner not in figures:
                fail(f"{run}: the trim bench has no run at {corner}")
            values = figures[corner][0]
            missing = [key for key, _, _ in TRIM_FIGURES if key not in values]
            if missing:
                fail(f"{run}: the trim bench at {corner} printed no {', '.join(missing)}")
            cells = [form.format(values[key]) for key, _, form in TRIM_FIGURES]
            body.append((corner, words[corner], *cells))
    return header, body


def markdown_table(header, body):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(map(str, line)) + " |" for line in body]


def simple_table(header, body):
    widths = [max(len(str(line[i])) for line in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    for line in body:
        out.append("  ".join(str(c).ljust(w) for c, w in zip(line, widths)).rstrip())
    out.append(rule)
    return out


def splice(path, begin, end, lines):
    """Replace the text from the begin line to the end line, both included."""
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        fail(f"{path} must hold one '{begin}' and one '{end}' line")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + "\n".join(lines) + tail)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default="build/signoff/biquad")
    parser.add_argument("--schematic", default="build/signoff/schematic")
    parser.add_argument("--crossings", default="build/signoff/crossings")
    parser.add_argument("--datasheet", default="doc/datasheet.rst")
    args = parser.parse_args(argv)

    extracted = read_values(f"{args.extracted}/spec/values.csv")
    schematic = read_values(f"{args.schematic}/spec/values.csv")
    model = read_model(args.extracted)
    rows = rows_of_config()

    lines = [BEGIN, "", "Table 5.1. Every row at each corner.", ""]
    lines += table_lines(rows, extracted, schematic, model)
    lines += ["", "Table 5.2. Figures of the extracted run that no row holds.", ""]
    lines += unbound_lines(args.extracted)
    lines += ["", "Table 5.3. Figures of the model bench beside the transistor filter.", ""]
    lines += model_lines(model)
    lines += ["", END]

    splice(ROOT / args.datasheet, BEGIN, END, lines)

    lines = [TRIM_BEGIN, "", "Table 6.1. The trim bench at the sign-off corners and the crossings.", ""]
    header, body = trim_rows([(args.extracted, "signoff/biquad.limits.toml"),
                              (args.crossings, "signoff/crossings.toml")])
    lines += simple_table(header, body) + ["", TRIM_END]
    splice(ROOT / args.datasheet, TRIM_BEGIN, TRIM_END, lines)

    # The same table for the README, which takes it as printed
    print("\n".join(markdown_table(header, body)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
