# ----------------------------------------------------------------------------
# test_model.py   known answers of the filter model
# ----------------------------------------------------------------------------
import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.qfit import fit as fit_q  # noqa: E402
from model import blocks, distortion  # noqa: E402
from model.filter import Biquad, Ota, integrate  # noqa: E402
from model.run import cutoff_error_pct, virtual_ground_currents  # noqa: E402

IDEAL = Ota(a0=1e12, pole1=1e9)


def natural(biquad, low, high):
    """f0 where the phase crosses -90 deg, and |H| there, which is Q."""
    def lag(frequency):
        return np.angle(biquad.transfer(np.array([frequency]))[0]) + math.pi / 2
    for _ in range(100):
        middle = 0.5 * (low + high)
        if lag(middle) > 0:
            low = middle
        else:
            high = middle
    f0 = 0.5 * (low + high)
    return f0, abs(biquad.transfer(np.array([f0]))[0])


# ---- linear model ------------------------------------------------------------------
def test_ideal_otas_give_the_rc_values():
    r1, rq, r2, r3, c1, c2 = 25e3, 19e3, 31e3, 28e3, 12e-12, 15e-12
    biquad = Biquad(r1, rq, r2, r3, c1, c2, IDEAL, IDEAL, rs=0)
    f0 = 1 / (2 * math.pi * math.sqrt(r2 * r3 * c1 * c2))
    q = rq * math.sqrt(c1 / (c2 * r2 * r3))
    frequency = np.logspace(2, 7, 401)
    response = 20 * np.log10(np.abs(biquad.transfer(frequency)))
    gain, fitted_f0, fitted_q, _ = fit_q(frequency, response)
    assert fitted_f0 == pytest.approx(f0, rel=1e-4)
    assert fitted_q == pytest.approx(q, rel=1e-4)
    assert 10 ** (gain / 20) == pytest.approx(r3 / r1, rel=1e-4)


def test_finite_gbw_gives_the_first_order_shift():
    """Equal R and C, RQ = Q R, one-pole OTAs of unity frequency f0/eps.
    To first order in eps the characteristic polynomial is
    1 + s (1 + eps)/Q + s^2 (1 + eps (3 + 2/Q)) + 2 eps s^3 (s in units of
    1/RC), so f0 falls by eps (3/2 + 1/Q) and Q rises by eps (1/2 + 1/Q + 2Q)."""
    resistance, capacitance, q, eps = 30e3, 13e-12, 0.707, 1e-3
    f0 = 1 / (2 * math.pi * resistance * capacitance)
    ota = Ota(a0=1e12, pole1=f0 / eps / 1e12)
    biquad = Biquad(resistance, q * resistance, resistance, resistance, capacitance,
                    capacitance, ota, ota, rs=0)
    shifted_f0, shifted_q = natural(biquad, 0.5 * f0, 1.5 * f0)
    assert (shifted_f0 / f0 - 1) / eps == pytest.approx(-(1.5 + 1 / q), rel=0.02)
    assert (shifted_q / q - 1) / eps == pytest.approx(0.5 + 1 / q + 2 * q, rel=0.02)


def test_ota_poles_fit_the_reading_exactly():
    truth = Ota(a0=480, pole1=44e3, pole2=21e6)
    frequency = np.logspace(2, 8, 241)
    fitted = Ota.from_openloop(frequency, truth.gain(frequency), 400e3)
    assert fitted.a0 == pytest.approx(480, rel=1e-4)
    assert fitted.pole1 == pytest.approx(44e3, rel=1e-3)
    assert fitted.pole2 == pytest.approx(21e6, rel=1e-3)


def test_ota_without_a_pole_is_refused():
    frequency = np.logspace(2, 8, 241)
    with pytest.raises(ValueError, match="not past a dominant pole"):
        Ota.from_openloop(frequency, np.full(frequency.shape, 500.0 + 0j), 400e3)


def test_resistor_noise_of_an_ideal_filter():
    """With ideal OTAs at DC, y1 carries -e_r2 because C2 passes no current,
    and the output is (G1 e_r1 + GQ (e_rq - e_r2) + G3 e_r3) / G3. For
    R1 = R3 the input-referred PSD is 8kT (R1 + R3 + (R1/RQ)^2 (RQ + R2))."""
    resistance, rq = 30e3, 21e3
    biquad = Biquad(resistance, rq, resistance, resistance, 13e-12, 13e-12, IDEAL, IDEAL,
                    rs=0, temperature=27)
    density = biquad.input_noise(np.array([1.0]), 0.0, 0.0)[0]
    kt8 = 8 * 1.380649e-23 * 300.15
    expected = kt8 * (2 * resistance + (resistance / rq) ** 2 * (rq + resistance))
    assert density == pytest.approx(math.sqrt(expected), rel=1e-3)


def test_integrate_flat_density():
    frequency = np.linspace(1e3, 401e3, 101)
    assert integrate(frequency, np.full(101, 10e-9)) == pytest.approx(10e-9 * math.sqrt(400e3))


# ---- worst picks ----------------------------------------------------------------------
def test_cutoff_error_takes_the_worse_mode_in_either_order():
    assert cutoff_error_pct({"full": 404, "lp": 97}, {"full": 400, "lp": 100}) == pytest.approx(3)
    assert cutoff_error_pct({"full": 412, "lp": 101}, {"full": 400, "lp": 100}) == pytest.approx(3)
    with pytest.raises(ValueError):
        cutoff_error_pct({"full": 400}, {"lp": 100})


def test_virtual_ground_injection_takes_m_less_p():
    frequency = np.array([1e3, 1e6])
    injection = {bank: np.zeros(2, dtype=complex) for bank in blocks.POSITIONS}
    injection["r1p"][:] = 2.0    # into x1m
    injection["r3p"][:] = 0.5    # into x1p
    injection["r2m"][:] = 1.0    # into x2p
    j1, j2 = virtual_ground_currents({"inject_frequency": frequency, "injection": injection},
                                     np.array([1e4]))
    assert j1[0] == pytest.approx(1.5)
    assert j2[0] == pytest.approx(-1.0)


# ---- distortion ---------------------------------------------------------------------------
def tone(amplitudes, points=2 ** 16, periods=17):
    t = np.arange(points) / points
    return sum(a * np.sin(2 * math.pi * periods * (h + 1) * t + 0.3 * h)
               for h, a in enumerate(amplitudes))


def test_thd_of_a_known_tone():
    value, swing = distortion.harmonic_distortion(tone([0.4, 4e-4, 4e-5]), 17)
    assert value == pytest.approx(20 * math.log10(math.sqrt(1e-6 + 1e-8)), abs=1e-6)
    assert swing == pytest.approx(0.8)


def test_thd_resolves_below_minus_100_db():
    value, _ = distortion.harmonic_distortion(tone([0.4, 0, 4e-6]), 17)
    assert value == pytest.approx(-100, abs=1e-3)


def test_static_fit_recovers_a_cubic():
    x = np.linspace(-2e-3, 2e-3, 201)
    y = 500 * (x - 1e-5) * (1 - 6e4 * (x - 1e-5) ** 2)
    slope, c, limits = distortion.fit_static(x, y, 0.6, order=5)
    assert slope == pytest.approx(500, rel=1e-6)
    assert c[3] == pytest.approx(-6e4, rel=1e-4)
    assert abs(c[2]) < 1e-3


def test_static_fit_saturates_past_its_reach():
    x = np.linspace(-2e-3, 2e-3, 401)
    y = np.clip(500 * x, -0.3, 0.3)
    slope, c, limits = distortion.fit_static(x, y, 0.6, order=3)
    assert slope == pytest.approx(500, rel=1e-6)
    assert limits[1] == pytest.approx(0.95 * 0.3 / 500, rel=0.02)
    shape = distortion.polynomial(c, limits)
    assert shape(1.0) == pytest.approx(shape(limits[1]))
    assert shape(-1.0) == pytest.approx(shape(limits[0]))


def test_static_fit_refuses_a_flat_sweep():
    x = np.linspace(-1e-4, 1e-4, 101)
    with pytest.raises(ValueError, match="crosses zero"):
        distortion.fit_static(x, np.full(101, 0.1), 0.6)


def test_linear_otas_make_no_distortion():
    ota = Ota(a0=480, pole1=44e3, pole2=21e6)
    biquad = Biquad(30e3, 20e3, 30e3, 30e3, 13e-12, 13e-12, ota, ota)
    line = distortion.polynomial([0.0, 1.0])
    value, swing = distortion.thd(biquad, line, line, 0.8)
    assert value < -200
    assert swing == pytest.approx(0.8, rel=1e-3)


# ---- block outputs ---------------------------------------------------------------------------
def test_missing_block_table_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="no such file"):
        blocks.table(tmp_path / "openloop_full.txt", 9)


def test_garbled_block_table_fails(tmp_path):
    path = tmp_path / "static_full.txt"
    path.write_text("v-sweep y1 y2\n-1e-3 0.1 0.2\n0 0.0 nan?\n1e-3 -0.1 -0.2\n")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.table(path, 3)
    path.write_text("v-sweep y1\n-1e-3 0.1\n0 0.0\n")
    with pytest.raises(blocks.BlockError, match="expected 3 columns"):
        blocks.table(path, 3)
    path.write_text("-1e-3 0.1 0.2\n0 0.0 0.0\n")
    with pytest.raises(blocks.BlockError, match="vector names"):
        blocks.table(path, 3)


def test_missing_figure_in_a_log_fails():
    with pytest.raises(blocks.BlockError, match="no figure c_array_f"):
        blocks.echoed("c_bottom_f = 2.8e-13\n", "c_array_f")
    with pytest.raises(blocks.BlockError, match="not a number"):
        blocks.echoed("c_array_f = x\n", "c_array_f")


def test_model_bench_outside_signoff_fails_clearly(tmp_path):
    env = {"PATH": "/usr/bin:/bin", "HOME": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "not set: SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""
