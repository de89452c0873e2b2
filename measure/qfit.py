#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# qfit.py   Q and f0 fitted to a whole low-pass response
# ----------------------------------------------------------------------------
"""Each argument is FILE:NAME, where FILE holds frequency and gain in dB
(relative to $SIGNOFF_DIR when that is set). A second-order low-pass,
G / (1 - x^2 + j x / Q) with x = f / f0, is fitted in dB by least squares to
the response from its first frequency down to 20 dB below its passband.
Prints q_NAME, f0_NAME_khz and fit_NAME_db, the largest misfit in dB."""
import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, load_sweeps, report  # noqa: E402

FIT_DEPTH_DB = 20.0
MISFIT_LIMIT_DB = 0.5


def lowpass_db(frequency, gain_db, corner, quality):
    x = frequency / corner
    return gain_db - 10 * np.log10((1 - x * x) ** 2 + (x / quality) ** 2)


def fit_span(frequency, response_db):
    """Points from the start down to FIT_DEPTH_DB below the first point."""
    below = np.nonzero(response_db < response_db[0] - FIT_DEPTH_DB)[0]
    if below.size == 0:
        raise MeasureError(f"the gain never falls {FIT_DEPTH_DB:g} dB below its passband value")
    stop = below[0]
    if stop < 12:
        raise MeasureError(f"only {stop} points above {FIT_DEPTH_DB:g} dB down")
    return frequency[:stop], response_db[:stop]


def fit(frequency, response_db):
    """Gain (dB), f0 (Hz) and Q by damped Gauss-Newton on log f0 and log Q."""
    frequency, response_db = fit_span(frequency, response_db)
    level = response_db[0] - 3.01
    start = frequency[np.nonzero(response_db < level)[0][0]] if np.any(response_db < level) \
        else frequency[-1] / 3
    params = np.array([response_db[0], math.log(start), math.log(1 / math.sqrt(2))])

    def residual(p):
        return lowpass_db(frequency, p[0], math.exp(p[1]), math.exp(p[2])) - response_db

    damping = 1e-3
    cost = float(np.sum(residual(params) ** 2))
    for _ in range(200):
        error = residual(params)
        jacobian = np.empty((frequency.size, 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6
            jacobian[:, k] = (residual(params + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error
        while True:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            trial = params + delta
            trial_cost = float(np.sum(residual(trial) ** 2))
            if trial_cost <= cost:
                params, cost = trial, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                break
        if np.max(np.abs(delta)) < 1e-10 or damping > 1e9:
            break

    misfit = float(np.max(np.abs(residual(params))))
    if misfit > MISFIT_LIMIT_DB:
        raise MeasureError(f"no second-order low-pass fits within {MISFIT_LIMIT_DB} dB "
                           f"(misfit {misfit:.2f} dB)")
    return params[0], math.exp(params[1]), math.exp(params[2]), misfit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", nargs="+", metavar="FILE:NAME")
    args = parser.parse_args(argv)

    def measure():
        figures = []
        for label, frequency, response_db in load_sweeps(args.sweeps):
            _, corner, quality, misfit = fit(frequency, response_db)
            figures += [(f"q_{label}", f"{quality:.4f}"),
                        (f"f0_{label}_khz", f"{corner / 1e3:.3f}"),
                        (f"fit_{label}_db", f"{misfit:.4f}")]
        return figures

    return report("qfit.py", measure)


if __name__ == "__main__":
    sys.exit(main())
