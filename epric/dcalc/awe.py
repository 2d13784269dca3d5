"""Two-pole moment matching of a wire's transfer function, and its response to a ramp.

Asymptotic waveform evaluation (Pillage & Rohrer, IEEE TCAD 9(4), 1990) at order 2: the Pade
approximant H(s) = (1 + a1 s) / (1 + b1 s + b2 s^2) matching m0 = 1, m1, m2, m3 of the transfer
function to a load.  When the two poles are not both real and negative (possible for a
near-lumped net), the model falls back to one pole at -1/Elmore (stated in the result).
The driver is a saturated ramp (0 to 1 over tr); the response is in closed form.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from epric import EpricError

REL_TOL = 1e-9      # root finding of threshold crossings (relative to the time scale)


def two_pole(m1, m2, m3):
    """Poles p and residues k of H(s) = sum k_i/(s - p_i) matching m1..m3 (m0 = 1)."""
    det = m1 * m1 - m2            # from: m2 + b1 m1 + b2 = 0 ; m3 + b1 m2 + b2 m1 = 0
    if abs(det) < 1e-30:
        return None
    b1 = (m3 - m1 * m2) / det
    b2 = -m2 - b1 * m1
    a1 = m1 + b1
    disc = b1 * b1 - 4 * b2
    if b2 <= 0 or disc < 0:
        return None
    roots = np.roots([b2, b1, 1.0])
    if np.any(roots.real >= 0) or np.any(np.abs(roots.imag) > 0):
        return None
    p = roots.real
    if abs(p[0] - p[1]) < 1e-12 * abs(p[0]):
        return None
    # residues of (1 + a1 s) / (b2 (s - p0)(s - p1))
    k0 = (1 + a1 * p[0]) / (b2 * (p[0] - p[1]))
    k1 = (1 + a1 * p[1]) / (b2 * (p[1] - p[0]))
    return [(p[0], k0), (p[1], k1)]


def one_pole(m1):
    tau = -m1
    return [(-1.0 / tau, 1.0 / tau)]


def model(m1, m2, m3):
    pk = two_pole(m1, m2, m3)
    return (pk, "two-pole") if pk else (one_pole(m1), "one-pole (two-pole unstable)")


def _g(t, pk):
    """Integral of the step response: t + sum (k/p^2)(e^{pt} - 1), for t >= 0."""
    if t <= 0:
        return 0.0
    return t + sum(k / (p * p) * (math.exp(p * t) - 1.0) for p, k in pk)


def ramp_response(t, pk, tr):
    """Output at time t for a 0->1 input ramp of length tr starting at t = 0."""
    if tr <= 0:
        return 1.0 + sum(k / p * math.exp(p * t) for p, k in pk) if t > 0 else 0.0
    return (_g(t, pk) - _g(t - tr, pk)) / tr


def crossing(level, pk, tr):
    """First time the ramp response reaches `level` (0..1)."""
    scale = tr + sum(-1.0 / p for p, _ in pk)
    hi = scale
    while ramp_response(hi, pk, tr) < level:
        hi *= 2
        if hi > 1e6 * scale:
            raise EpricError(f"waveform model never reaches {level:.0%} of the swing")
    return brentq(lambda t: ramp_response(t, pk, tr) - level, 0.0, hi, xtol=REL_TOL * scale)
