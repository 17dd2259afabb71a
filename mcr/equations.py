"""MCR design equations.

The relations follow the wideband Ka-band power amplifier paper with
staggering tuned MCRs (Wang, Wang, Liu, Electronics, 2023), Section 2.1
(symmetrical output MCR, equations 6 to 10) and Section 2.3 (input MCR
with w1/w2 = Q1/Q2).
"""

import math
from dataclasses import dataclass

import numpy as np


class SizingError(ValueError):
    """An input that the equations cannot size."""


def _positive(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise SizingError(f"{name} must be a number, got {value!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise SizingError(f"{name} must be finite and positive, got {value!r}")
    return number


def _impedance(value):
    if value is None:
        raise SizingError("impedance is missing")
    if isinstance(value, str):
        try:
            value = complex(value.replace(" ", "").replace("i", "j"))
        except ValueError:
            raise SizingError(f"impedance {value!r} cannot be read") from None
    try:
        z = complex(value)
    except (TypeError, ValueError):
        raise SizingError(f"impedance {value!r} cannot be read") from None
    if not (math.isfinite(z.real) and math.isfinite(z.imag)):
        raise SizingError(f"impedance {value!r} is not finite")
    if z.real <= 0:
        raise SizingError(f"impedance {value!r} has no positive real part")
    return z


def omega(f_hz):
    return 2 * math.pi * _positive("frequency", f_hz)


def parallel_equivalent(impedance, f_hz):
    """Return (R, C) of the parallel tank that has this impedance at f_hz.

    A negative C means the impedance is inductive there.
    """
    z = _impedance(impedance)
    y = 1 / z
    return 1 / y.real, y.imag / omega(f_hz)


def resonant_inductance(capacitance, f_hz):
    return 1 / (omega(f_hz) ** 2 * _positive("capacitance", capacitance))


def tank_q(resistance, capacitance, f_hz):
    return omega(f_hz) * _positive("resistance", resistance) * _positive(
        "capacitance", capacitance)


@dataclass
class SymmetricalMcr:
    q: float
    k: float
    l1: float
    l2: float
    c1: float
    c2: float


def symmetrical_mcr(r1, c1, fc_hz, r2=None):
    """Size a symmetrical MCR for no in-band ripple (equations 6 to 10)."""
    r1 = _positive("R1", r1)
    c1 = _positive("C1", c1)
    r2 = r1 if r2 is None else _positive("R2", r2)
    x = omega(fc_hz) * r1 * c1
    q = math.sqrt((-1 + math.sqrt(1 + 4 * x ** 4)) / 2)
    k = 1 / math.sqrt(1 + q ** 2)
    l1 = r1 ** 2 * c1 / q ** 2
    return SymmetricalMcr(q=q, k=k, l1=l1, l2=l1 * r2 / r1, c1=c1,
                          c2=c1 * r1 / r2)


def symmetrical_c1_for_k(k, r1, fc_hz):
    """Return the C1 that makes equation 7 give coupling k."""
    k = _positive("k", k)
    if k >= 1:
        raise SizingError(f"coupling k must be below 1, got {k}")
    q2 = 1 / k ** 2 - 1
    x = (q2 * (q2 + 1)) ** 0.25
    return x / (omega(fc_hz) * _positive("R1", r1))


@dataclass
class StaggeredMcr:
    q1: float
    q2: float
    l1: float
    l2: float
    c1: float
    c2: float


def staggered_mcr(r1, r2, c2, f1_hz, f2_hz):
    """Size an input MCR with w1/w2 = Q1/Q2 (Section 2.3).

    The secondary tank (R2, C2) resonates at f2, the primary at f1, and
    the primary capacitance is chosen so that Q1 = Q2 * w1 / w2.
    """
    r1 = _positive("R1", r1)
    l2 = resonant_inductance(c2, f2_hz)
    q2 = tank_q(r2, c2, f2_hz)
    q1 = q2 * omega(f1_hz) / omega(f2_hz)
    c1 = q1 / (omega(f1_hz) * r1)
    l1 = resonant_inductance(c1, f1_hz)
    return StaggeredMcr(q1=q1, q2=q2, l1=l1, l2=l2, c1=c1, c2=c2)


def critical_coupling(q1, q2):
    """Coupling of two tanks tuned alike that makes them match (k^2 Q1 Q2 = 1)."""
    return 1 / math.sqrt(_positive("Q1", q1) * _positive("Q2", q2))


def peak_frequencies(f0_hz, k):
    """Z21 peaks of two tanks tuned alike at f0 with coupling k."""
    f0 = _positive("f0", f0_hz)
    return f0 / math.sqrt(1 + k), f0 / math.sqrt(1 - k)


def transformer_efficiency(k, q1, q2):
    """Best passive efficiency of a transformer with winding Qs q1, q2."""
    x = k ** 2 * q1 * q2
    return 1 / (1 + 2 / x * (1 + np.sqrt(1 + x)))
