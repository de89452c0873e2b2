#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py   run the benches at the corner crossings
# ----------------------------------------------------------------------------
"""Runs testbenches at the crossings of scripts/crossings.toml through
signoff sim, one bench at a time on two cores, and writes every row figure
with its limit into doc/crossings.rst."""
import argparse
import csv
import json
import math
import pathlib
import re
import shlex
import subprocess
import sys
import textwrap
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
LIMITS = "signoff/biquad.limits.toml"
SIGNOFF = "signoff/biquad.toml"
BENCHES = ("bias", "ota", "rbank", "ac", "stab", "noise", "thd", "idd",
           "startup", "modechange", "psrr", "mismatch")
BASE_CORNERS = {"tt", "slow", "fast"}

# figures with no limit that the document reports, as a range over samples
REPORTED = {
    "ota":      ("ota_a0_full_db", "ota_a0_lp_db", "ota_gbw_full_mhz", "ota_gbw_lp_mhz"),
    "noise":    ("in_lp_uvrms",),
    "mismatch": ("offset_worst_mv", "ota_gain_min_db", "a1_max_db"),
}
CORES = 2
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CrossingError(Exception):
    pass


def load_toml(path):
    with open(ROOT / path, "rb") as handle:
        return tomllib.load(handle)


# ---- rows and corners -------------------------------------------------------
def crossing_corners(chosen):
    corners = load_toml(CONFIG).get("corner", [])
    if not corners:
        raise CrossingError(f"{CONFIG} defines no corner")
    names = [corner["name"] for corner in corners]
    for name in chosen or []:
        if name not in names:
            raise CrossingError(f"no crossing {name}; there are {', '.join(names)}")
    return [corner for corner in corners if not chosen or corner["name"] in chosen]


def bench_rows(benches):
    rows = load_toml(LIMITS).get("spec", []) + load_toml(SIGNOFF).get("spec", [])
    kept = []
    for row in rows:
        bench, _, figure = row["figure"].partition(".")
        if bench not in benches:
            continue

        # Each crossing sets its own temperature, so a row that only moves the
        # temperature is judged through the row of the same figure without it.
        if set(row.get("at", {})) == {"temp"}:
            if not any(other["figure"] == row["figure"] and "at" not in other for other in rows):
                raise CrossingError(f"row {row['name']} moves the temperature and no row of {row['figure']} stands without it")
            continue
        for key in ("at", "statistic"):
            if key in row:
                raise CrossingError(f"row {row['name']} has '{key}', which this script does not apply")
        if "min" not in row and "max" not in row:
            raise CrossingError(f"row {row['name']} has no limit")
        kept.append(dict(row, bench=bench, name_in_bench=figure))
    return kept


def binding(row):
    """A row binds at the crossings when it holds at every corner of the
    sign-off configuration."""
    return not row.get("stretch") and BASE_CORNERS <= set(row.get("corners", BASE_CORNERS))


# ---- simulation ---------------------------------------------------------------
def run_bench(bench, corners, samples, log_folder, cores=CORES, reuse=False):
    out = f"build/crossings/{bench}"
    command = ["signoff", "sim", CONFIG, bench,
               "--corner", ",".join(corner["name"] for corner in corners),
               "-j", str(cores), "--out", out]
    if samples:
        command += ["--samples", str(samples)]
    log = log_folder / f"{bench}.log"
    if reuse:
        if not log.is_file():
            raise CrossingError(f"{log} is missing, so {bench} cannot be reused")
        return command, ROOT / out / "spec", schematic_cells(log.read_text(), bench)
    print("crossings: " + shlex.join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)

    # A missed row is a result here. Runs that gave no value are caught when
    # the figures are read.
    if result.returncode not in (0, 1):
        raise CrossingError(f"{bench}: signoff sim exited {result.returncode}, see build/crossings/{bench}.log")
    return command, ROOT / out / "spec", schematic_cells(result.stdout, bench)


def schematic_cells(text, bench):
    """Cells that signoff sim simulated from their schematics, from its last line."""
    match = re.search(r"Schematic of ([^;]+);", text)
    if not match and "Configured netlists;" in text:
        return set()
    if not match:
        raise CrossingError(f"{bench}: the log does not say which cells were simulated from schematics")
    return {name.strip() for name in match.group(1).split(",")}


def read_figures(folder):
    figures = {}
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise CrossingError(f"{folder}: no run.log")
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            figures.setdefault(name, []).append((value, text))
    if not figures:
        raise CrossingError(f"{folder}: no figure printed")
    return figures


def run_folders(spec, bench, corner, samples):
    if not samples:
        return [spec / bench / corner]
    return [spec / bench / f"{corner}_sample_{index}" for index in range(1, samples + 1)]


# ---- judging -------------------------------------------------------------------
def margin(row, value):
    bounds = []
    if "min" in row:
        bounds.append(value - row["min"])
    if "max" in row:
        bounds.append(row["max"] - value)
    return min(bounds)


def worst(row, values):
    return min(values, key=lambda value: margin(row, value))


def tabulated(spec, rows, corners, results):
    """Checks every figure against the values that signoff sim tabulated and
    returns the netlists those values came from."""
    table = spec / "values.csv"
    if not table.is_file():
        raise CrossingError(f"{table} is missing")
    seen, netlists = {}, set()
    with open(table, newline="") as handle:
        for entry in csv.DictReader(handle):
            corner = entry["where"].split(" sample ")[0]
            seen.setdefault((entry["row"], corner), []).append(float(entry["value"]))
            netlists.add(entry["netlist"])
    for row in rows:
        for corner in corners:
            listed = seen.get((row["name"], corner["name"]))
            if not listed:
                raise CrossingError(f"{table}: no value of row {row['name']} at {corner['name']}")
            read = results[row["name"]][corner["name"]]["values"]
            for value in listed:
                if not any(math.isclose(value, other, rel_tol=1e-3, abs_tol=1e-9) for other in read):
                    raise CrossingError(f"{table}: {row['name']} at {corner['name']} is {value}, "
                                        f"but the logs print {read}")
    return netlists


def collect(rows, corners, samples, spec, bench, reported):
    results = {}
    for corner in corners:
        folders = run_folders(spec, bench, corner["name"], samples)
        figures = [read_figures(folder) for folder in folders]
        for name in REPORTED.get(bench, ()):
            values = [value for folder, printed in zip(folders, figures)
                      for value, _ in printed.get(name, [(math.nan, "nothing")])]
            if not all(math.isfinite(value) for value in values):
                raise CrossingError(f"{spec / bench / corner['name']}: {bench}.{name} is missing or no number")
            reported.setdefault(f"{bench}.{name}", {})[corner["name"]] = (min(values), max(values))
        for row in rows:
            values = []
            for folder, printed in zip(folders, figures):
                if row["name_in_bench"] not in printed:
                    raise CrossingError(f"{folder}: {row['figure']} was not printed")
                for value, text in printed[row["name_in_bench"]]:
                    if not math.isfinite(value):
                        raise CrossingError(f"{folder}: {row['figure']} = {text} is no number")
                    values.append(value)
            chosen = worst(row, values)
            results.setdefault(row["name"], {})[corner["name"]] = {
                "values": values, "worst": chosen, "met": margin(row, chosen) >= 0}
    return results


# ---- document ------------------------------------------------------------------
def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}"
    elif "min" in row:
        text = f"≥ {row['min']:g}"
    else:
        text = f"≤ {row['max']:g}"
    return f"{text} {unit}".strip()


def cell_text(entry):
    return f"{entry['worst']:.4g}" + ("" if entry["met"] else " ✗")


def rst_table(header, body):
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body]
    lines.append(rule)
    return lines


def describe(corner):
    passives = corner.get("res", "typical")
    if corner.get("cap", "typical") != passives:
        passives = f"res {passives}, cap {corner.get('cap', 'typical')}"
    return [corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives]


def netlist_text(schematic):
    cells = load_toml(SIGNOFF)["library"]["cells"]
    extracted = [cell for cell in cells if cell not in schematic]
    if not extracted:
        return "the schematic"
    return (f"the extracted layout of {', '.join(extracted)} (capacitance only), "
            f"with {', '.join(cell for cell in cells if cell in schematic)} simulated from "
            "their schematics")


def range_text(low, high):
    return f"{low:.4g}" if math.isclose(low, high, rel_tol=1e-4) else f"{low:.4g} to {high:.4g}"


def paragraph(text):
    return textwrap.wrap(text, 78) + [""]


def write_document(path, corners, rows, results, reported, runs, seconds, revision, schematic, partial):
    lines = [".. Written by scripts/crossings.py (make crossings). Do not edit.", ""]
    lines += ["Corner Crossings", "================", ""]
    lines += paragraph(
        "The filter is signed off at tt, slow and fast. The specification's ranges "
        "also allow crossings of these corners, where the passives, the transistors, "
        "the supply and the temperature sit at opposite ends. The crossings are run "
        f"outside CI, and every figure below is from {netlist_text(schematic)}.")

    lines += ["1 Crossings", "-----------", ""]
    lines += paragraph("The crossings are defined in the following table.")
    lines += rst_table(["Crossing", "Process", "VDD (V)", "Temp (°C)", "Res and cap"],
                       [describe(corner) for corner in corners])

    lines += ["", "2 Results", "---------", ""]
    lines += paragraph(
        "The following table gives the worst figure of every row at each crossing. "
        "A cross marks a figure outside the row's limit. Rows with samples give the "
        "worst of their fixed-seed mismatch samples. Rows marked with corners are "
        "bounded at those corners only, and rows marked (stretch) gate nothing, so "
        "their crosses are for information. The run of each bench is listed in section 4.")
    header = ["Row", "Bench", "Limit"] + [corner["name"] for corner in corners]
    body = []
    for row in rows:
        name = row["name"]
        if row.get("stretch"):
            name += " (stretch)"
        elif not binding(row):
            name += f" ({', '.join(row['corners'])})"
        body.append([name, row["bench"], limit_text(row)] +
                    [cell_text(results[row["name"]][corner["name"]]) for corner in corners])
    lines += rst_table(header, body)

    if reported:
        lines += [""] + paragraph(
            "The following figures have no limit. A bench with mismatch samples gives "
            "the range over them. The differential output offset is untrimmed.")
        lines += rst_table(["Figure"] + [corner["name"] for corner in corners],
                           [[name] + [range_text(*reported[name][corner["name"]]) for corner in corners]
                            for name in reported])

    misses = [(row, corner) for row in rows for corner in corners
              if binding(row) and not results[row["name"]][corner["name"]]["met"]]
    lines += ["", "3 Rows Missed", "-------------", ""]
    if misses:
        lines += paragraph("The following binding rows miss their limit at a crossing.")
        for row, corner in misses:
            entry = results[row["name"]][corner["name"]]
            unit = f" {row['unit']}" if row.get("unit") else ""
            lines.append(f"- {row['name']} at {corner['name']}: {entry['worst']:.4g}{unit}, "
                         f"limit {limit_text(row)}")
        lines.append("")
    else:
        lines += paragraph("No binding row misses its limit at a crossing.")
    lines += paragraph(
        "The untrimmed cutoff is not expected to hold at every crossing. The passive "
        "corners alone move RC by a ratio of 1.683 at one temperature, against the "
        "1.667 that the window of 0.75 to 1.25 times nominal allows, and res_high_po "
        "rises with temperature, so the largest RC is hot with the passives high and "
        "the smallest is cold with the passives low. Misses of fc_full and fc_lp at "
        "those crossings are recorded here and are left to a trim.")

    lines += ["4 Runs", "------", ""]
    silent = [bench for bench, _ in runs
              if not any(row["bench"] == bench for row in rows) and bench not in REPORTED]
    text = (f"The figures were made by ``make crossings`` at commit {revision}, in "
            f"{seconds / 60:.1f} minutes. Each bench ran once at every "
            "crossing with the command in the following table.")
    if silent:
        plural = len(silent) > 1
        text += (f" The {' and '.join(silent)} testbench{'es' if plural else ''} gave no figure "
                 f"above, and {'their' if plural else 'its'} logs stay in build/crossings.")
    lines += paragraph(text)
    if partial:
        lines += paragraph(
            "This was a partial run of the benches and crossings listed here. The "
            "other benches and crossings have not been run.")
    lines += rst_table(["Bench", "Command"], [[bench, f"``{shlex.join(command)}``"] for bench, command in runs])
    path.write_text("\n".join(lines) + "\n")


def revision_text():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                          capture_output=True, text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no",
                            "ip", "benches", "measure", "signoff", "scripts/crossings.toml"],
                           cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    return head + (" with local changes to the circuit, benches or configuration" if dirty else "")


# ---- main -----------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/crossings.rst")
    parser.add_argument("--bench", action="append", choices=BENCHES,
                        help="run only this bench (repeatable)")
    parser.add_argument("--crossing", action="append",
                        help="run only at this crossing (repeatable)")
    parser.add_argument("--cores", type=int, default=CORES,
                        help="simulations run at once")
    parser.add_argument("--reuse", action="store_true",
                        help="write the document again from the runs in build/crossings")
    args = parser.parse_args(argv)

    start = time.monotonic()
    benches = [bench for bench in BENCHES if not args.bench or bench in args.bench]
    corners = crossing_corners(args.crossing)
    rows = bench_rows(benches)
    log_folder = ROOT / "build" / "crossings"
    log_folder.mkdir(parents=True, exist_ok=True)
    record = log_folder / "run.json"
    if args.reuse:
        if not record.is_file():
            raise CrossingError(f"{record} is missing, so there is no run to reuse")
        earlier = json.loads(record.read_text())
        revision, seconds = earlier["revision"], earlier["seconds"]
    else:
        revision = revision_text()

    results, reported, runs, netlists, schematic = {}, {}, [], set(), set()
    for bench in benches:
        own_rows = [row for row in rows if row["bench"] == bench]
        samples = max((row.get("samples", 0) for row in own_rows), default=0)
        command, spec, simulated = run_bench(bench, corners, samples, log_folder, args.cores, args.reuse)
        schematic |= simulated
        runs.append((bench, command))
        figures = collect(own_rows, corners, samples, spec, bench, reported)
        if own_rows:
            netlists |= tabulated(spec, own_rows, corners, figures)
        results.update(figures)
    if not netlists:
        raise CrossingError("no bench with a row was run")

    if not args.reuse:
        seconds = time.monotonic() - start
        record.write_text(json.dumps({"revision": revision, "seconds": seconds}))
    partial = bool(args.bench or args.crossing)
    write_document(ROOT / args.out, corners, rows, results, reported, runs,
                   seconds, revision, schematic, partial)
    print(f"crossings: wrote {args.out} in {(time.monotonic() - start) / 60:.1f} min")


if __name__ == "__main__":
    try:
        main()
    except CrossingError as error:
        sys.exit(f"crossings: {error}")
