# ----------------------------------------------------------------------------
# distortion.py   THD of the filter from the OTAs' static transfer
# ----------------------------------------------------------------------------
import math

import numpy as np

from model.filter import Biquad

RECORD_POINTS = 2 ** 16
RECORD_PERIODS = 17
SETTLE_PERIODS = 3
SUBSTEPS = 4
MAX_SUBSTEPS = 64
FAST_POLE_RATIO = 100   # a second pole this far above unity gain adds < 0.6 deg there
HARMONICS = 9


# ---- static transfer ------------------------------------------------------------
def fit_static(x, y, swing, order=7):
    """Coefficients c (c[1] = 1) of y = A (x + c2 x^2 + c3 x^3 + ...) about the
    zero crossing, over the part of a DC sweep where |y| <= swing, and the
    input span (past the offset) over which they hold.

    The offset is taken out first, so x is the OTA's input past its own
    offset, and A is the slope there. An OTA that cannot reach the swing is
    fitted over 95 % of what it reaches, and saturates at the ends of that
    span (see polynomial).
    """
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if np.any(np.diff(x) <= 0):
        raise ValueError("static sweep input does not rise")
    crossing = np.nonzero(np.diff(y > 0))[0]
    if crossing.size != 1:
        raise ValueError(f"static transfer crosses zero {crossing.size} times")
    k = crossing[0]
    x0 = x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    reach = min(-float(y.min()), float(y.max()))
    swing = min(swing, 0.95 * reach)
    keep = np.abs(y) <= swing
    if keep.sum() < 5 * order:
        raise ValueError(f"only {keep.sum()} static points within +-{swing:.3f} V")
    span = np.max(np.abs(x[keep] - x0))
    t = (x[keep] - x0) / span
    coefficients = np.polynomial.polynomial.polyfit(t, y[keep], order)
    slope = coefficients[1] / span
    c = [coefficients[n] / span ** n / slope for n in range(order + 1)]
    c[0] = 0.0
    low, high = float(np.min(x[keep] - x0)), float(np.max(x[keep] - x0))
    return slope, c, (low, high)


def polynomial(c, limits=(-math.inf, math.inf)):
    """Static shape x -> x + c2 x^2 + ..., Horner form for plain floats,
    held at its value at the ends of the fitted input span."""
    top = list(reversed(c[1:]))
    low, high = limits

    def shape(x):
        x = min(max(x, low), high)
        total = 0.0
        for coefficient in top:
            total = total * x + coefficient
        return total * x
    return shape


# ---- time-domain record ----------------------------------------------------------
def record(biquad: Biquad, shape1, shape2, amplitude, fundamental):
    """Differential output over RECORD_PERIODS whole periods, RECORD_POINTS
    samples, after SETTLE_PERIODS, by fixed-step fourth-order Runge-Kutta.

    Each OTA is a dominant pole, then its static shape scaled by a0, then
    its second pole, so its small-signal gain is Ota.gain exactly. The states
    are the two capacitor voltages (output less virtual ground) and the two
    pole states of each OTA. A fixed step keeps the linear part free of
    harmonics, so only the static shapes make distortion. A second pole more
    than FAST_POLE_RATIO times above the OTA's unity-gain frequency is taken
    as following at once: it would only set the step, not the shape.
    """
    o1, o2 = biquad.ota1, biquad.ota2

    def second(ota):
        w2 = 2 * math.pi * ota.pole2
        return math.inf if w2 > FAST_POLE_RATIO * 2 * math.pi * ota.gbw else w2

    w11, w12 = 2 * math.pi * o1.pole1, second(o1)
    w21, w22 = 2 * math.pi * o2.pole1, second(o2)
    a1, a2 = o1.a0, o2.a0
    g1, gq = 1 / (biquad.r1 + biquad.rs), 1 / biquad.rq
    g2, g3 = 1 / biquad.r2, 1 / biquad.r3
    c1, c2 = biquad.c1, biquad.c2
    omega = 2 * math.pi * fundamental

    # An OTA with no second pole follows its static shape at once
    def outputs(state):
        y1 = state[3] if math.isfinite(w12) else a1 * shape1(state[2])
        y2 = state[5] if math.isfinite(w22) else a2 * shape2(state[4])
        return y1, y2

    def derivative(t, state):
        vc1, vc2, p1, _, p2, _ = state
        y1, y2 = outputs(state)
        u1 = y1 - vc1
        u2 = y2 - vc2
        vin = amplitude * math.sin(omega * t)
        return (
            -(g1 * (vin - u1) + gq * (y1 - u1) + g3 * (-y2 - u1)) / c1,
            -(g2 * (y1 - u2)) / c2,
            w11 * (-u1 - p1),
            w12 * (a1 * shape1(p1) - y1) if math.isfinite(w12) else 0.0,
            w21 * (-u2 - p2),
            w22 * (a2 * shape2(p2) - y2) if math.isfinite(w22) else 0.0,
        )

    # At least SUBSTEPS steps a sample, and more where a pole needs them
    sample = RECORD_PERIODS / (fundamental * RECORD_POINTS)
    fastest = 0.0
    for a, w1, w2 in ((a1, w11, w12), (a2, w21, w22)):
        unity = a * w1
        fastest = max(fastest, unity, *((w2, math.sqrt(unity * w2)) if math.isfinite(w2) else ()))
    substeps = max(SUBSTEPS, math.ceil(fastest * sample / 0.5))
    if substeps > MAX_SUBSTEPS:
        raise ValueError(f"a pole at {fastest:.3g} rad/s needs {substeps} steps a sample")
    step = sample / substeps

    settle = int(round(SETTLE_PERIODS / RECORD_PERIODS * RECORD_POINTS))
    state = (0.0,) * 6
    t = 0.0
    out = np.empty(RECORD_POINTS)
    for index in range(settle + RECORD_POINTS):
        for _ in range(substeps):
            k1 = derivative(t, state)
            k2 = derivative(t + step / 2, tuple(s + step / 2 * k for s, k in zip(state, k1)))
            k3 = derivative(t + step / 2, tuple(s + step / 2 * k for s, k in zip(state, k2)))
            k4 = derivative(t + step, tuple(s + step * k for s, k in zip(state, k3)))
            state = tuple(s + step / 6 * (a + 2 * b + 2 * c + d)
                          for s, a, b, c, d in zip(state, k1, k2, k3, k4))
            t += step
        if index >= settle:
            out[index - settle] = outputs(state)[1]
    return out


def harmonic_distortion(signal, periods, harmonics=HARMONICS):
    """THD in dB and the fundamental's peak-to-peak of a coherent record."""
    spectrum = np.abs(np.fft.rfft(signal)) * 2 / len(signal)
    top = periods * harmonics
    if top >= len(spectrum):
        raise ValueError(f"harmonic {harmonics} lies past the record's Nyquist bin")
    carrier = spectrum[periods]
    if carrier <= 0:
        raise ValueError("no fundamental in the record")
    distortion = math.sqrt(sum(spectrum[periods * h] ** 2 for h in range(2, harmonics + 1)))
    return 20 * math.log10(distortion / carrier), 2 * carrier


def thd(biquad, shape1, shape2, output_vppd, fundamental=50e3):
    """THD at an output swing set through the model's own linear gain."""
    gain = abs(biquad.transfer(np.array([fundamental]))[0])
    amplitude = output_vppd / 2 / gain
    signal = record(biquad, shape1, shape2, amplitude, fundamental)
    return harmonic_distortion(signal, RECORD_PERIODS)
