# ----------------------------------------------------------------------------
# test_trim.py   known-answer tests of the trim search
# ----------------------------------------------------------------------------
import importlib.util
import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import trim  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402


def butterworth(untrimmed_hz, frequency=400e3):
    """Gain at frequency, relative to the passband, of a filter whose array
    holds 48 - k units at code k."""
    def gain(code):
        corner = untrimmed_hz * 48 / (48 - code)
        return -10 * math.log10(1 + (frequency / corner) ** 4)
    return gain


def best_code(gain):
    return min(range(trim.LOWEST, trim.HIGHEST + 1), key=lambda code: abs(gain(code) + 3.0103))


# ---- search -----------------------------------------------------------------------
def test_typical_part_gets_code_2():
    code, measured = trim.search(butterworth(382.6e3))
    assert code == 2
    assert len(measured) <= 6


@pytest.mark.parametrize("untrimmed_khz", [278, 290, 300.5, 331, 357.2, 382.6, 401, 440, 488, 523])
def test_search_finds_the_nearest_code(untrimmed_khz):
    gain = butterworth(untrimmed_khz * 1e3)
    code, measured = trim.search(gain)
    assert code == best_code(gain)
    assert len(measured) <= 6
    assert measured[code] == gain(code)


def test_search_takes_the_code_above_when_nearer():
    # code 1 is still below -3.01 dB, code 2 just above it and nearer
    gains = {code: -3.0103 - 0.3 * (1.5 - code) for code in range(-16, 16)}
    gains[1], gains[2] = -3.20, -3.005
    assert trim.search(gains.__getitem__)[0] == 2


def test_search_keeps_the_code_below_when_nearer():
    gains = {code: -3.0103 - 0.3 * (1.5 - code) for code in range(-16, 16)}
    gains[1], gains[2] = -3.02, -2.80
    assert trim.search(gains.__getitem__)[0] == 1


def test_end_codes():
    assert trim.search(lambda code: -1.0)[0] == trim.LOWEST
    assert trim.search(lambda code: -6.0)[0] == trim.HIGHEST


def test_unreadable_gain_fails():
    with pytest.raises(MeasureError):
        trim.search(lambda code: math.nan)


@pytest.mark.parametrize("first, second", [((1, -3.20), (2, -3.005)), ((2, -3.005), (1, -3.20))])
def test_nearer_in_both_orders(first, second):
    assert trim.nearer(*first, *second) == 2


# ---- figures ------------------------------------------------------------------------
def test_error_sign_and_size():
    assert trim.error_pct(408e3, 400e3) == pytest.approx(2.0)
    assert trim.error_pct(98e3, 100e3) == pytest.approx(-2.0)
    with pytest.raises(MeasureError):
        trim.error_pct(math.nan, 400e3)


def pin_levels(code, vdd=1.14):
    word = code + 32
    return [vdd * ((word >> bit) & 1) for bit in range(4, -1, -1)]


@pytest.mark.parametrize("code", [-16, -3, 0, 2, 15])
def test_code_from_pin_levels(code):
    assert trim.code_from_levels(pin_levels(code), 1.14) == code


@pytest.mark.parametrize("levels", [[0, 0, 0.6, 0, 0], [0, 0, 0, 0]])
def test_bad_pin_levels_fail(levels):
    with pytest.raises(MeasureError):
        trim.code_from_levels(levels, 1.2)


def test_printed_value():
    lines = ["ngspice 12 -> print point", "point = -3.0053e+00"]
    assert trim.printed(lines, "point") == pytest.approx(-3.0053)


@pytest.mark.parametrize("lines", [[], ["point = abc"], ["point = nan"], ["point = 1", "point = 2"],
                                   ["other = 1"]])
def test_missing_or_garbled_value_fails(lines):
    with pytest.raises(MeasureError):
        trim.printed(lines, "point")


# ---- interactive ngspice ----------------------------------------------------------------
def bench_module():
    spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "benches" / "trim.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


RC_DECK = "rc low-pass\nvin in 0 dc 0 ac 1\nr1 in out 1k\nc1 out 0 1n\n.end\n"


def test_ngspice_answers_each_command(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    with bench_module().Ngspice(tmp_path, "rc.sp") as spice:
        corner = 1 / (2 * math.pi * 1e-6)
        spice.run(f"ac lin 1 {corner:.6g} {corner:.6g}")
        spice.run("let point = db(v(out))")
        values = [trim.printed(spice.run("print point"), "point")]
        spice.run("ac lin 1 1k 1k")
        spice.run("let point = db(v(out))")
        values.append(trim.printed(spice.run("print point"), "point"))
    assert values[0] == pytest.approx(-3.0103, abs=0.01)
    assert values[1] == pytest.approx(0, abs=0.01)


def test_ngspice_error_fails(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK)
    with pytest.raises(MeasureError, match="no such"):
        with bench_module().Ngspice(tmp_path, "rc.sp") as spice:
            spice.run("print @v.xtrim.vb4[dc]")


def test_garbled_deck_fails(tmp_path):
    (tmp_path / "rc.sp").write_text(RC_DECK.replace("r1 in out 1k", "x1 in out nosuchcell"))
    with pytest.raises(MeasureError):
        with bench_module().Ngspice(tmp_path, "rc.sp"):
            pass
