# ----------------------------------------------------------------------------
# trim.py   cutoff trim search over the five-bit code
# ----------------------------------------------------------------------------
import math
import re

from measure.cutoff import DROP_DB
from measure.waveform import MeasureError

BITS = 5
LOWEST = -(1 << (BITS - 1))
HIGHEST = (1 << (BITS - 1)) - 1


# ---- search ---------------------------------------------------------------------
def search(relative_gain):
    """Code whose gain at the test frequency lies nearest 3.01 dB below the
    passband, as a tester finds it.

    relative_gain(code) is the gain there in dB relative to the passband, and
    must fall as the code falls. Returns the code and the gains measured, by
    code in the order taken. No code is measured twice.
    """
    measured = {}

    def gain(code):
        if code not in measured:
            value = float(relative_gain(code))
            if not math.isfinite(value):
                raise MeasureError(f"code {code}: gain reads {value}")
            measured[code] = value
        return measured[code]

    # successive approximation in offset binary
    offset = 0
    for bit in reversed(range(BITS)):
        trial = offset | (1 << bit)
        if gain(trial + LOWEST) < -DROP_DB:
            offset = trial

    # The approximation stops on the highest code still below the level, so
    # the next code up may lie nearer.
    below = offset + LOWEST
    if below == HIGHEST:
        return below, measured
    gain(below)
    return nearer(below, measured[below], below + 1, gain(below + 1)), measured


def nearer(code_a, gain_a, code_b, gain_b):
    """The code of the two whose gain lies nearer -3.01 dB; the first on a tie."""
    if abs(gain_b + DROP_DB) < abs(gain_a + DROP_DB):
        return code_b
    return code_a


def error_pct(measured, nominal):
    if not (math.isfinite(measured) and nominal > 0):
        raise MeasureError(f"cannot compare {measured} with {nominal}")
    return 100 * (measured / nominal - 1)


# ---- trim pins --------------------------------------------------------------------
def code_from_levels(levels, vdd):
    """Two's-complement code of the pin levels, most significant first."""
    if len(levels) != BITS:
        raise MeasureError(f"expected {BITS} pin levels, got {len(levels)}")
    bits = []
    for level in levels:
        if math.isclose(level, 0, abs_tol=1e-6):
            bits.append(0)
        elif math.isclose(level, vdd, rel_tol=1e-6):
            bits.append(1)
        else:
            raise MeasureError(f"pin level {level} V is neither 0 nor {vdd} V")
    word = int("".join(map(str, bits)), 2)
    return word - (1 << BITS) if bits[0] else word


# ---- simulator output -----------------------------------------------------------------
def printed(lines, name):
    """Value of the one line `name = number` among the simulator's lines."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = [match.group(1) for match in map(pattern.match, lines) if match]
    if len(found) != 1:
        raise MeasureError(f"{name}: printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{name}: not a number: {found[0]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name}: not finite")
    return value
