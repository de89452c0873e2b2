# ----------------------------------------------------------------------------
# filter.py   Tow-Thomas biquad with finite-gain OTAs
# ----------------------------------------------------------------------------
import math
from dataclasses import dataclass
from typing import Callable, Optional

import numpy as np

BOLTZMANN = 1.380649e-23


# ---- OTA -------------------------------------------------------------------------
@dataclass
class Ota:
    """Open-circuit gain A(s) = a0 / ((1 + s/w1)(1 + s/w2)), poles in Hz,
    behind an output impedance per side (a function of frequency, or none)."""
    a0: float
    pole1: float
    pole2: float = math.inf
    output: Optional[Callable] = None

    def output_impedance(self, frequency):
        if self.output is None:
            return np.zeros(np.shape(frequency), dtype=complex)
        return self.output(frequency)

    def gain(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        second = 1 if math.isinf(self.pole2) else 1 + s / (2 * math.pi * self.pole2)
        return self.a0 / ((1 + s / (2 * math.pi * self.pole1)) * second)

    @property
    def gbw(self):
        """|A| f in the 20 dB per decade region, without the second pole."""
        return self.a0 * self.pole1

    @classmethod
    def from_openloop(cls, frequency, gain, reading):
        """Fit both poles to the measured A at the reading frequency.

        a0 is the gain at the lowest frequency. The magnitude and the phase at
        the reading frequency then fix the two poles exactly.
        """
        frequency = np.asarray(frequency, dtype=float)
        gain = np.asarray(gain)
        if not frequency[0] < reading < frequency[-1]:
            raise ValueError(f"reading frequency {reading} Hz outside the sweep")
        a0 = abs(gain[0])
        log_f = np.log10(frequency)
        magnitude = 10 ** np.interp(math.log10(reading), log_f, np.log10(np.abs(gain)))
        phase = np.interp(math.log10(reading), log_f, np.unwrap(np.angle(gain)))
        lag = -phase
        if magnitude >= a0 or not 0 < lag < math.pi:
            raise ValueError(f"open loop at {reading} Hz (|A| {magnitude:.4g}, "
                             f"phase {math.degrees(phase):.2f} deg) is not past a dominant pole")

        # x1 = f/p1 and x2 = f/p2 from atan(x1) + atan(x2) = lag and |A|
        x1, x2 = a0 / magnitude, 0.0
        for _ in range(200):
            x2 = math.tan(max(lag - math.atan(x1), 0.0))
            x1 = math.sqrt(max((a0 / magnitude) ** 2 / (1 + x2 * x2) - 1, 1e-12))
        pole2 = reading / x2 if x2 > 1e-9 else math.inf
        return cls(a0=a0, pole1=reading / x1, pole2=pole2)


# ---- one mode of the filter -----------------------------------------------------
@dataclass
class Biquad:
    """Differential half circuit; resistances per side, Rs is the source's."""
    r1: float
    rq: float
    r2: float
    r3: float
    c1: float
    c2: float
    ota1: Ota
    ota2: Ota
    rs: float = 100.0
    temperature: float = 27.0
    node1: Optional[Callable] = None
    node2: Optional[Callable] = None
    out1: Optional[Callable] = None
    out2: Optional[Callable] = None
    banks: Optional[Callable] = None

    def bank_admittance(self, frequency):
        """Series admittance per side of R1, RQ, R2 and R3; plain 1/R unless
        the banks' measured two-port is given."""
        if self.banks is not None:
            return self.banks(frequency)
        ones = np.ones(np.shape(frequency))
        return tuple(ones / r for r in (self.r1, self.rq, self.r2, self.r3))

    @staticmethod
    def _admittances(frequency, first, second):
        zero = np.zeros(np.shape(frequency), dtype=complex)
        return (zero if first is None else first(frequency),
                zero if second is None else second(frequency))

    def node_admittance(self, frequency):
        """Per-side admittance to ground at u1 and u2 (OTA inputs, bank ends)."""
        return self._admittances(frequency, self.node1, self.node2)

    def output_admittance(self, frequency):
        """Per-side admittance to ground at y1 and v (plates, next stage)."""
        return self._admittances(frequency, self.out1, self.out2)

    def respond(self, frequency, vin=0.0, e_r1=0.0, e_rq=0.0, e_r2=0.0, e_r3=0.0,
                e_ota1=0.0, e_ota2=0.0, j1=0.0, j2=0.0):
        """Output for sources at the input, in series with each resistor, at
        each OTA input, and as currents into the two virtual grounds.

        Unknowns are the virtual grounds u1, u2 and the OTA outputs y1, v, all
        differential. Each OTA is y = A (e - u) - Zo i, where i is the current
        that leaves its output. KCL at u1 and u2:
          G1 (vin + e_r1 - u1) + GQ (y1 + e_rq - u1) + sC1 (y1 - u1)
            + G3 (-v + e_r3 - u1) - Y1 u1 + j1 = 0
          G2 (y1 + e_r2 - u2) + sC2 (v - u2) - Y2 u2 + j2 = 0
        and the output currents:
          i1 = GQ (y1 + e_rq - u1) + sC1 (y1 - u1) + G2 (y1 + e_r2 - u2) + Yo1 y1
          i2 = sC2 (v - u2) + G3 (v - e_r3 + u1) + Yo2 v
        """
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        s = 2j * math.pi * frequency
        a1, a2 = self.ota1.gain(frequency), self.ota2.gain(frequency)
        z1, z2 = self.ota1.output_impedance(frequency), self.ota2.output_impedance(frequency)
        y_r1, gq, g2, g3 = self.bank_admittance(frequency)
        g1 = 1 / (self.rs + 1 / y_r1)
        feed1, feed2 = gq + s * self.c1, s * self.c2
        node1, node2 = self.node_admittance(frequency)
        out1, out2 = self.output_admittance(frequency)
        zero = np.zeros_like(s)

        def row(*terms):
            return np.stack([np.broadcast_to(term, s.shape) for term in terms], axis=-1)

        # columns: u1, y1, u2, v
        matrix = np.stack([
            row(-(g1 + feed1 + g3 + node1), feed1, zero, -g3 + zero),
            row(zero, g2 + zero, -(g2 + feed2 + node2), feed2),
            row(a1 - z1 * feed1, 1 + z1 * (feed1 + g2 + out1), -z1 * g2, zero),
            row(z2 * g3, zero, a2 - z2 * feed2, 1 + z2 * (feed2 + g3 + out2)),
        ], axis=-2)
        source = row(
            -(g1 * (vin + e_r1) + gq * e_rq + g3 * e_r3 + j1),
            -(g2 * e_r2 + j2),
            a1 * e_ota1 - z1 * (gq * e_rq + g2 * e_r2),
            a2 * e_ota2 + z2 * g3 * e_r3,
        )
        return np.linalg.solve(matrix, source[..., None])[..., 3, 0]

    def transfer(self, frequency):
        return self.respond(frequency, vin=1.0)

    # ---- noise ------------------------------------------------------------------
    def input_noise(self, frequency, ota1_density, ota2_density):
        """Input-referred density (V/sqrt(Hz)) from the resistors and OTAs.

        Each side carries its own resistor, so the differential series source
        of a bank is 8kTR. The OTA densities are differential already.
        """
        kt8 = 8 * BOLTZMANN * (self.temperature + 273.15)
        y_r1, y_rq, y_r2, y_r3 = self.bank_admittance(frequency)
        sources = [
            ({"e_r1": 1.0}, kt8 * (np.real(1 / y_r1) + self.rs)),
            ({"e_rq": 1.0}, kt8 * np.real(1 / y_rq)),
            ({"e_r2": 1.0}, kt8 * np.real(1 / y_r2)),
            ({"e_r3": 1.0}, kt8 * np.real(1 / y_r3)),
            ({"e_ota1": 1.0}, np.asarray(ota1_density) ** 2),
            ({"e_ota2": 1.0}, np.asarray(ota2_density) ** 2),
        ]
        signal = np.abs(self.transfer(frequency)) ** 2
        output = sum(np.abs(self.respond(frequency, **source)) ** 2 * density
                     for source, density in sources)
        return np.sqrt(output / signal)

    # ---- supply rejection ------------------------------------------------------
    def supply_rejection_db(self, frequency, ota1_supply, ota2_supply, j1, j2):
        """Signal gain over supply-to-output gain; OTA terms are the measured
        supply-to-differential-output gains of each OTA open loop."""
        a1, a2 = self.ota1.gain(frequency), self.ota2.gain(frequency)
        ripple = self.respond(frequency, e_ota1=ota1_supply / a1, e_ota2=ota2_supply / a2,
                              j1=j1, j2=j2)
        return 20 * np.log10(np.abs(self.transfer(frequency)) / np.abs(ripple))


def integrate(frequency, density):
    """rms of a density over its whole grid, by the trapezoid rule.

    The grid is that of the transistor bench's .noise sweep, so both
    integrate over the same points.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("noise grid must rise over two points or more")
    return math.sqrt(float(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(frequency))))
