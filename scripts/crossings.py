#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   corner crossings document from the signoff runs
# ----------------------------------------------------------------------------
"""Writes doc/crossings.rst from the run of signoff/crossings.toml and, unless
--ci-only is given, the run of scripts/crossings_long.toml. It copies the
figures and verdicts as signoff reported them and judges nothing."""
import argparse
import csv
import hashlib
import json
import math
import pathlib
import re
import subprocess
import sys
import textwrap
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CI = ("signoff/crossings.toml", "build/signoff/crossings")
LONG = ("scripts/crossings_long.toml", "build/signoff/crossings_long")
FIGURE_LINE = re.compile(r"^([a-z_]\w*) = (\S+)$")
SCHEMATIC_NOTE = re.compile(r"^(.+): simulated from the SPICE netlist")

# Trim bench figures: printed name, column heading
TRIM_COLUMNS = [
    ("code", "Code"),
    ("fc_full_khz", "Full (kHz)"),
    ("fc_full_err_pct", "Error (%)"),
    ("fc_full_err_lower_pct", "Code - 1 (%)"),
    ("fc_full_err_upper_pct", "Code + 1 (%)"),
    ("fc_lp_khz", "Low power (kHz)"),
    ("fc_lp_err_pct", "Error (%)"),
    ("noise_full_uvrms", "Noise (µVrms)"),
]


class ReportError(Exception):
    pass


# ---- configuration ---------------------------------------------------------------
def load_config(path, root=ROOT):
    """Corners, rows and cells of a configuration, its own ahead of those of
    the files it includes."""
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from None
    merged = {"corner": data.get("corner", []), "spec": data.get("spec", []),
              "cells": data.get("library", {}).get("cells", [])}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, values in load_config(name, root).items():
            merged[key] = merged[key] + values
    return merged


# ---- runs ----------------------------------------------------------------------------
def load_run(config, folder, root=ROOT):
    report_path = root / folder / "report.json"
    try:
        report = json.loads(report_path.read_text())
        spec = report["checks"]["spec"]
        run = {"config": config, "folder": folder, "name": report["name"],
               "verdict": report["verdict"], "not_run": report["not_run"],
               "inputs": report["inputs"], "seconds": spec["seconds"],
               "items": {item["name"]: item for item in spec["items"]},
               "notes": spec["notes"]}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{report_path}: unreadable report ({error!r})") from None
    run["values"] = read_values(root / folder / "spec" / "values.csv")
    return run


def read_values(path):
    """row -> corner -> values, samples included."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    values = {}
    with path.open(newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
                corner = record["where"].split()[0]
                row = record["row"]
            except (KeyError, ValueError, IndexError, AttributeError):
                raise ReportError(f"{path}: unreadable line {record}") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}: {row} at {record['where']} is {value}")
            values.setdefault(row, {}).setdefault(corner, []).append(value)
    if not values:
        raise ReportError(f"{path} holds no value")
    return values


def schematic_cells(run):
    for note in run["notes"]:
        match = SCHEMATIC_NOTE.match(note)
        if match:
            return [name.strip() for name in match.group(1).split(",")]
    return []


def trim_figures(folder, corner):
    """Figures that the trim bench printed at one corner; every line must be one."""
    path = folder / "spec" / "trim" / corner / "command.log"
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = FIGURE_LINE.match(line.strip())
        try:
            figures[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise ReportError(f"{path}:{number}: not a figure: {line!r}") from None
    for name in ("code", "fc_full_khz", "fc_full_err_pct", "fc_lp_khz", "fc_lp_err_pct",
                 "noise_full_uvrms"):
        if name not in figures:
            raise ReportError(f"{path}: no {name}")
    return figures


def revision(runs, root=ROOT):
    """Commit whose sources the runs read. Every tracked input must still
    equal what the run read, or the document would name the wrong sources."""
    tracked = set(subprocess.run(["git", "ls-files"], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.split())
    paths = set()
    for run in runs:
        for path, digest in run["inputs"].items():
            if path not in tracked:
                continue
            if hashlib.sha256((root / path).read_bytes()).hexdigest() != digest:
                raise ReportError(f"{path} has changed since the run of {run['config']}")
            paths.add(path)
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root,
                          capture_output=True, text=True, check=True).stdout.strip()
    changed = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", *sorted(paths)], cwd=root)
    return head if changed.returncode == 0 else f"{head} with local changes"


# ---- text ----------------------------------------------------------------------------
def rst_table(header, body):
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()
              for line in body]
    return lines + [rule, ""]


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def heading(text, underline):
    return [text, underline * len(text), ""]


def words_list(names):
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def limit_text(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}"
    return f"≥ {spec['min']:g}" if "min" in spec else f"≤ {spec['max']:g}"


def values_text(values):
    if not values:
        return "-"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def verdict_text(run, spec):
    """signoff's verdict on a row: an item of the spec check, or for a stretch
    row, which gates nothing, a note of it."""
    name = spec["name"]
    if spec.get("stretch"):
        for note in run["notes"]:
            match = re.match(rf"stretch row {re.escape(name)}, (\w+)", note)
            if match:
                return f"{match.group(1)} (stretch)"
        raise ReportError(f"{run['folder']}: the report has no note of stretch row {name}")
    item = run["items"].get(name)
    if item is None:
        raise ReportError(f"{run['folder']}: the report has no item for row {name}")
    if item.get("pending"):
        return "open"
    return {"pass": "met", "fail": "missed"}.get(item["status"], item["status"])


def rows_table(run, specs, corners, skip=()):
    header = ["Row", "Limit", "Unit"] + [corner["name"] for corner in corners] + ["Verdict"]
    body = []
    for spec in specs:
        if spec["name"] in skip:
            continue
        values = run["values"].get(spec["name"], {})
        body.append([spec["name"], limit_text(spec), spec.get("unit", "")] +
                    [values_text(values.get(corner["name"])) for corner in corners] +
                    [verdict_text(run, spec)])
    return rst_table(header, body)


def trim_text(figures, name):
    # an end code has one neighbour
    if name not in figures:
        return "-"
    return f"{int(figures[name]):+d}" if name == "code" else f"{figures[name]:.4g}"


def netlist_text(run, cells):
    schematic = schematic_cells(run)
    extracted = [cell for cell in cells if cell not in schematic]
    if not extracted:
        return "every cell simulated from its schematic"
    return (f"{', '.join(extracted)} simulated from {'its' if len(extracted) == 1 else 'their'} "
            f"extracted layout (capacitance only) and {', '.join(schematic)} from their schematics")


def run_text(run):
    minutes = run["seconds"] / 60
    text = (f"``signoff run {run['config']}`` ended SIGNOFF {run['verdict']}, and its spec "
            f"check took {minutes:.1f} minutes.")
    if run["not_run"]:
        text += f" It did not run {', '.join(run['not_run'])}."
    return text


# ---- document ----------------------------------------------------------------------------
def document(ci_run, ci_config, long_run, long_config, commit, root=ROOT):
    corners = ci_config["corner"]
    lines = [".. Written by scripts/crossings.py from the signoff runs. Do not edit.", ""]
    lines += heading("Corner Crossings", "=")
    lines += paragraph(
        "The filter is signed off at tt, slow and fast. The specification's ranges also "
        "allow crossings of these corners, where the passives, the transistors, the supply "
        "and the temperature sit at opposite ends. Five crossings are the corners of a "
        "configuration of their own, signoff/crossings.toml, which CI runs whole with the "
        "ac, noise and trim testbenches. signoff judges every row. This document copies "
        "its figures and verdicts and judges nothing.")
    lines += paragraph(
        f"Every figure below comes from runs on the sources of commit {commit}, with "
        f"{netlist_text(ci_run, ci_config['cells'])}.")

    lines += heading("1 Crossings", "-")
    lines += paragraph("The crossings are defined in the following table.")
    body = []
    for corner in corners:
        passives = corner.get("res", "typical")
        if corner.get("cap", passives) != passives:
            passives = f"res {passives}, cap {corner['cap']}"
        body.append([corner["name"], corner["process"], f"{corner['vdd']:g}",
                     f"{corner['temp']:g}", passives])
    lines += rst_table(["Crossing", "Process", "VDD (V)", "Temp (°C)", "Res and cap"], body)

    lines += heading("2 Rows Judged in CI", "-")
    lines += paragraph(
        "The following table gives every row of the configuration at each crossing and "
        "signoff's verdict on the row over all five. The rows without trim have the pins "
        "low (code 0), and the trim rows are read at the code that the trim search finds. "
        "An open row stands in the pending list, which section 4 quotes. " + run_text(ci_run))
    lines += rows_table(ci_run, ci_config["spec"], corners)

    lines += heading("3 Trim Search", "-")
    lines += paragraph(
        "The trim testbench searches for the code as a production tester does, then runs "
        "the ac sweep in both modes and the full-mode noise at that code. The following "
        "table gives what it printed at each crossing, with the full-mode cutoff errors "
        "of the two neighbouring codes against 400 kHz.")
    body = []
    for corner in corners:
        figures = trim_figures(root / ci_run["folder"], corner["name"])
        body.append([corner["name"]] + [trim_text(figures, name) for name, _ in TRIM_COLUMNS])
    lines += rst_table(["Crossing"] + [title for _, title in TRIM_COLUMNS], body)

    lines += heading("4 Open Rows", "-")
    pending = [(name, item["pending"]) for name, item in ci_run["items"].items()
               if item.get("pending")]
    if pending:
        lines += paragraph("The following rows are open, with the reasons that the pending "
                           "list gives for them.")
        for name, reason in pending:
            lines += textwrap.wrap(f"- {name}: {reason}", 78, subsequent_indent="  ") + [""]
    else:
        lines += paragraph("No row of the configuration is open.")

    lines += heading("5 Long Testbenches", "-")
    if long_run is None:
        lines += paragraph(
            "The testbenches too long for CI (thd, stab, the wakes and the PSRR and mismatch "
            "samples) were not run for this document.")
    else:
        lines += paragraph(
            f"The testbenches too long for CI run at the same crossings through "
            f"{long_run['config']}, which includes the configuration of section 2 and adds "
            "them with the rows that they feed (``make crossings``, outside CI). Rows with "
            "samples give the least and greatest of their fixed-seed mismatch samples. "
            "The following table gives the rows that section 2 does not hold, misses "
            f"included. {run_text(long_run)}")
        lines += rows_table(long_run, long_config["spec"], corners,
                            skip={spec["name"] for spec in ci_config["spec"]})
        failed = [name for name, item in long_run["items"].items() if item["status"] != "pass"]
        if failed:
            lines += paragraph(
                f"The rows that failed in this run are {words_list(failed)}. The pending list "
                "names the configuration of section 2 only, so rows that are open there fail here.")
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--ci-only", action="store_true",
                        help="write the document without the long run")
    args = parser.parse_args(argv)
    try:
        ci_config = load_config(CI[0])
        ci_run = load_run(*CI)
        long_config = long_run = None
        if not args.ci_only:
            long_config = load_config(LONG[0])
            long_run = load_run(*LONG)
        commit = revision([run for run in (ci_run, long_run) if run])
        text = document(ci_run, ci_config, long_run, long_config, commit)
    except ReportError as error:
        sys.exit(f"crossings: {error}")
    (ROOT / args.out).write_text(text)
    print(f"crossings: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
