#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cutoff.py   passband gain and -3 dB cutoff from an AC sweep
# ----------------------------------------------------------------------------
"""Each argument is FILE:NAME, where FILE holds frequency and gain in dB
(relative to $SIGNOFF_DIR when that is set). Prints gain_NAME_db at the
reference frequency and fc_NAME_khz, the first frequency above it where the
gain falls 3.01 dB below the reference gain."""
import argparse
import math
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from measure.waveform import MeasureError, load_sweeps, report  # noqa: E402

DROP_DB = 10 * math.log10(2)


def passband_gain(frequency, gain_db, reference):
    if not frequency[0] <= reference <= frequency[-1]:
        raise MeasureError(f"reference {reference} Hz outside the sweep")
    return float(np.interp(math.log10(reference), np.log10(frequency), gain_db))


def cutoff(frequency, gain_db, reference):
    """First downward crossing of reference gain less 3.01 dB."""
    level = passband_gain(frequency, gain_db, reference) - DROP_DB
    above = frequency >= reference
    freq = frequency[above]
    gain = gain_db[above]
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasureError("the gain never falls 3 dB below its passband value")
    index = below[0]
    if index == 0:
        raise MeasureError("the gain is already 3 dB down at the reference frequency")
    f1, f2 = math.log10(freq[index - 1]), math.log10(freq[index])
    g1, g2 = gain[index - 1], gain[index]
    return 10 ** (f1 + (level - g1) * (f2 - f1) / (g2 - g1))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweeps", nargs="+", metavar="FILE:NAME")
    parser.add_argument("--reference", type=float, default=1e3, help="passband frequency, Hz")
    args = parser.parse_args(argv)

    def measure():
        figures = []
        for label, frequency, gain_db in load_sweeps(args.sweeps):
            gain = passband_gain(frequency, gain_db, args.reference)
            corner = cutoff(frequency, gain_db, args.reference)
            figures += [(f"gain_{label}_db", f"{gain:.4f}"),
                        (f"fc_{label}_khz", f"{corner / 1e3:.3f}")]
        return figures

    return report("cutoff.py", measure)


if __name__ == "__main__":
    sys.exit(main())
