# ----------------------------------------------------------------------------
# waveform.py   read simulator columns and fit tones
# ----------------------------------------------------------------------------
import math
import os
import pathlib
import sys

import numpy as np


class MeasureError(Exception):
    """A measurement that cannot be made from its input."""


# ---- reading ------------------------------------------------------------------
def run_folder():
    """Folder of the testbench run: $SIGNOFF_DIR, or the current one."""
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def _numeric(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def load_columns(path, columns, least_rows=16, names=False):
    """Read a whitespace table of exactly `columns` numeric columns, after a
    line of vector names where `names` is set."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if names:
        if not lines or not lines[0].split() or _numeric(lines[0].split()[0]):
            raise MeasureError(f"{path}:1: expected a line of vector names")
        lines = [""] + lines[1:]
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(rows) < least_rows:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: first column does not rise")
    return data


def load_sweeps(items):
    """Read FILE:NAME pairs of frequency and dB columns from the run folder."""
    for item in items:
        if ":" not in item:
            raise MeasureError(f"{item}: expected FILE:NAME")
        name, label = item.rsplit(":", 1)
        data = load_columns(run_folder() / name, 2)
        if data[0, 0] <= 0:
            raise MeasureError(f"{name}: frequencies must be positive")
        yield label, data[:, 0], data[:, 1]


# ---- tone fitting ---------------------------------------------------------------
def last_periods(time, fundamental, periods):
    """Start and stop time of the last whole `periods` of `fundamental`."""
    span = periods / fundamental
    if time[-1] - time[0] < span * (1 - 1e-9):
        raise MeasureError(f"record of {time[-1] - time[0]:.3g} s is shorter than "
                           f"{periods} periods ({span:.3g} s)")
    return time[-1] - span, time[-1]


def fit_tones(time, signal, frequencies, start, stop, points=8192):
    """Least-squares amplitudes of sine tones over [start, stop].

    The record is resampled on a uniform grid first, because the simulator's
    time step varies. A constant term is fitted too.
    """
    grid = np.linspace(start, stop, points, endpoint=False)
    values = np.interp(grid, time, signal)
    basis = [np.ones_like(grid)]
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * grid
        basis += [np.sin(phase), np.cos(phase)]
    matrix = np.column_stack(basis)
    coefficients, *_ = np.linalg.lstsq(matrix, values, rcond=None)
    amplitudes = np.hypot(coefficients[1::2], coefficients[2::2])
    return amplitudes


def db(ratio):
    if ratio <= 0:
        raise MeasureError(f"cannot take dB of {ratio}")
    return 20 * math.log10(ratio)


# ---- reporting ------------------------------------------------------------------
def report(script, measure):
    """Print the (name, text) figures of measure(), or its error with exit 1.

    Nothing is printed unless every figure was measured, so a record that
    fails halfway leaves no figure behind.
    """
    try:
        figures = measure()
    except MeasureError as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, text in figures:
        print(f"{name} = {text}")
    return 0
