# ----------------------------------------------------------------------------
# test_measure.py   known-answer tests of the measurement scripts
# ----------------------------------------------------------------------------
import math
import subprocess
import sys
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import cutoff, qfit, thd  # noqa: E402
from measure.waveform import MeasureError, load_columns  # noqa: E402


def write(path, columns):
    np.savetxt(path, np.column_stack(columns), fmt="%.12e")
    return path


def lowpass_db(frequency, corner, quality, gain_db=0.0):
    s = 1j * frequency / corner
    response = 1 / (s * s + s / quality + 1)
    return gain_db + 20 * np.log10(np.abs(response))


def run(script, *args, cwd):
    return subprocess.run([sys.executable, str(ROOT / "measure" / script), *args],
                          cwd=cwd, capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


# ---- cutoff -------------------------------------------------------------------
FREQUENCY = np.logspace(2, 8, 601)


def test_butterworth_cutoff(tmp_path):
    write(tmp_path / "ac.txt", [FREQUENCY, lowpass_db(FREQUENCY, 382e3, 1 / math.sqrt(2), -0.25)])
    result = run("cutoff.py", "ac.txt:full", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["gain_full_db"] == pytest.approx(-0.25, abs=0.005)
    assert values["fc_full_khz"] == pytest.approx(382.0, rel=0.003)


def test_peaked_response_uses_first_fall():
    quality = 2.0
    gain = lowpass_db(FREQUENCY, 100e3, quality)
    # -3 dB point of a second-order low-pass, solved in closed form
    a = 1 / quality ** 2 - 2
    x = (-a + math.sqrt(a * a + 4)) / 2
    assert cutoff.cutoff(FREQUENCY, gain, 1e3) == pytest.approx(100e3 * math.sqrt(x), rel=0.003)


@pytest.mark.parametrize("script, quality_lp, quality_full, expected", [
    ("cutoff.py", 0.7071, 0.7071, {"fc_lp_khz": 87.0, "fc_full_khz": 382.0}),
    ("qfit.py", 0.78, 0.70, {"q_lp": 0.78, "q_full": 0.70, "f0_lp_khz": 87.0, "f0_full_khz": 382.0}),
])
def test_two_modes_in_both_orders(tmp_path, script, quality_lp, quality_full, expected):
    write(tmp_path / "a.txt", [FREQUENCY, lowpass_db(FREQUENCY, 87e3, quality_lp)])
    write(tmp_path / "b.txt", [FREQUENCY, lowpass_db(FREQUENCY, 382e3, quality_full)])
    for order in (("a.txt:lp", "b.txt:full"), ("b.txt:full", "a.txt:lp")):
        values = figures(run(script, *order, cwd=tmp_path).stdout)
        for name, value in expected.items():
            assert values[name] == pytest.approx(value, rel=0.003)


def test_highpass_has_no_cutoff():
    s = 1j * FREQUENCY / 1e5
    gain = 20 * np.log10(np.abs(s * s / (s * s + 1.414 * s + 1)))
    with pytest.raises(cutoff.MeasureError):
        cutoff.cutoff(FREQUENCY, gain, 1e3)


# ---- Q fit -------------------------------------------------------------------------
@pytest.mark.parametrize("corner, quality", [(382e3, 0.7071), (332e3, 0.84), (95.5e3, 0.62)])
def test_qfit_known_response(tmp_path, corner, quality):
    write(tmp_path / "ac.txt", [FREQUENCY, lowpass_db(FREQUENCY, corner, quality, -0.1)])
    result = run("qfit.py", "ac.txt:full", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["q_full"] == pytest.approx(quality, rel=0.002)
    assert values["f0_full_khz"] == pytest.approx(corner / 1e3, rel=0.002)
    assert values["fit_full_db"] < 0.01


def test_qfit_reads_shape_not_only_cutoff():
    # Same -3 dB point, other Q: the fit must tell them apart.
    butterworth = lowpass_db(FREQUENCY, 382e3, 1 / math.sqrt(2))
    target = cutoff.cutoff(FREQUENCY, butterworth, 1e3)
    peaked = 0.9
    a = 1 / peaked ** 2 - 2
    scale = math.sqrt((-a + math.sqrt(a * a + 4)) / 2)
    other = lowpass_db(FREQUENCY, target / scale, peaked)
    assert cutoff.cutoff(FREQUENCY, other, 1e3) == pytest.approx(target, rel=0.003)
    assert qfit.fit(FREQUENCY, other)[2] == pytest.approx(peaked, rel=0.002)


def test_qfit_first_order_reads_low_q():
    gain = -10 * np.log10(1 + (FREQUENCY / 100e3) ** 2)
    assert qfit.fit(FREQUENCY, gain)[2] < 0.3


def test_qfit_misshapen_response_fails():
    gain = lowpass_db(FREQUENCY, 382e3, 0.7071) - 6 * np.exp(-np.log(FREQUENCY / 50e3) ** 2 / 0.05)
    with pytest.raises(qfit.MeasureError):
        qfit.fit(FREQUENCY, gain)

# ---- THD ------------------------------------------------------------------------
def uneven_time(stop, points, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_thd_known_harmonics(tmp_path):
    time = uneven_time(100e-6, 20000)
    omega = 2 * math.pi * 50e3
    signal = (0.4 * np.sin(omega * time + 0.3) + 4e-3 * np.sin(2 * omega * time)
              + 2e-3 * np.cos(3 * omega * time) + 0.01)
    write(tmp_path / "out.txt", [time, signal])
    result = run("thd.py", "out.txt", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    expected = 20 * math.log10(math.hypot(4e-3, 2e-3) / 0.4)
    assert values["thd_db"] == pytest.approx(expected, abs=0.05)
    assert values["out_vppd"] == pytest.approx(0.8, rel=1e-3)


def test_thd_tracks_the_fundamental_not_the_harmonic():
    time = uneven_time(100e-6, 20000)
    omega = 2 * math.pi * 50e3
    small = 0.01 * np.sin(omega * time) + 0.1 * np.sin(2 * omega * time)
    value, swing = thd.thd(time, small, 50e3, 2, 9)
    assert value == pytest.approx(20.0, abs=0.05)
    assert swing == pytest.approx(0.02, rel=1e-3)


def test_thd_short_record_fails():
    time = np.linspace(0, 30e-6, 3000)
    with pytest.raises(thd.MeasureError):
        thd.thd(time, np.sin(2 * math.pi * 50e3 * time), 50e3, 2, 9)


# ---- two tones ----------------------------------------------------------------------
def two_tone(low_gain, high_gain):
    time = uneven_time(120e-6, 60000)
    low = 2 * math.pi * 20e3 * time
    high = 2 * math.pi * 2e6 * time
    source = 0.1 * np.sin(low) + 0.1 * np.sin(high)
    output = 0.1 * low_gain * np.sin(low - 0.2) + 0.1 * high_gain * np.sin(high - 2.0)
    return time, source, output


@pytest.mark.parametrize("low_gain, high_gain", [(0.95, 0.03), (0.03, 0.95)])
def test_tone_gains_both_orders(tmp_path, low_gain, high_gain):
    write(tmp_path / "func.txt", list(two_tone(low_gain, high_gain)))
    result = run("tones.py", "func.txt", cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["pass_db"] == pytest.approx(20 * math.log10(low_gain), abs=0.01)
    assert values["stop_db"] == pytest.approx(20 * math.log10(low_gain / high_gain), abs=0.02)


# ---- bad input to every script ------------------------------------------------------
GARBLED = [
    ("cutoff.py", "ac.txt:full", ["", "1e3 0.0\nabc def\n", "1e3 0.0 1.0\n" * 20]),
    ("qfit.py", "ac.txt:full", ["", "1e3 0.0\nabc def\n", "1e3 0.0 1.0\n" * 20]),
    ("thd.py", "out.txt", ["", "0 0\n1 nan\n" * 10, "0 0\n" * 20]),
    ("tones.py", "func.txt", ["", "0 0\n" * 30, "0 0 0\n1 x 0\n" * 10]),
]


@pytest.mark.parametrize("script, argument, content",
                         [(script, argument, content)
                          for script, argument, contents in GARBLED for content in contents])
def test_garbled_input_fails(tmp_path, script, argument, content):
    (tmp_path / argument.split(":")[0]).write_text(content)
    result = run(script, argument, cwd=tmp_path)
    assert result.returncode != 0
    assert f"{script}:" in result.stderr


@pytest.mark.parametrize("script, argument", [("cutoff.py", "absent.txt:full"),
                                              ("qfit.py", "absent.txt:full"),
                                              ("thd.py", "absent.txt"),
                                              ("tones.py", "absent.txt")])
def test_missing_input_fails(tmp_path, script, argument):
    result = run(script, argument, cwd=tmp_path)
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_second_sweep_garbled_prints_no_figure(tmp_path):
    write(tmp_path / "ac_full.txt", [FREQUENCY, lowpass_db(FREQUENCY, 400e3, 0.707)])
    (tmp_path / "ac_lp.txt").write_text("1e3 0.0\nabc def\n")
    result = run("cutoff.py", "ac_full.txt:full", "ac_lp.txt:lp", cwd=tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# ---- tables with a line of vector names --------------------------------------------
def test_named_table_skips_its_names(tmp_path):
    path = tmp_path / "static_full.txt"
    path.write_text("v-sweep y1 y2\n-1e-3 -0.5 -0.4\n0 0 0\n1e-3 0.5 0.4\n")
    data = load_columns(path, 3, least_rows=2, names=True)
    assert data.shape == (3, 3)
    assert data[0, 1] == -0.5


def test_named_table_without_its_names_fails(tmp_path):
    path = tmp_path / "static_full.txt"
    path.write_text("-1e-3 -0.5 -0.4\n0 0 0\n1e-3 0.5 0.4\n")
    with pytest.raises(MeasureError, match="expected a line of vector names"):
        load_columns(path, 3, least_rows=2, names=True)
