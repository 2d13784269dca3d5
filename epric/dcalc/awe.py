"""Moment matching of a wire's transfer function (AWE), and the response to a saturated ramp.

Asymptotic waveform evaluation: L. T. Pillage and R. A. Rohrer, "Asymptotic Waveform
Evaluation for Timing Analysis", IEEE TCAD 9(4):352-366, 1990.  The transfer function from the
driving point (or the Thevenin source) to a node, H(s) = sum_k m_k s^k (m_0 = 1), is replaced by
its [q-1/q] Pade approximant
    H_q(s) = (1 + a_1 s + ... + a_{q-1} s^{q-1}) / (1 + b_1 s + ... + b_q s^q),
which matches m_1 .. m_{2q-1}: q = 2 (awe2) uses m_1..m_3, q = 3 (awe3) m_1..m_5.  The b_j solve
    m_k + sum_j b_j m_{k-j} = 0,  k = q .. 2q-1
(time scaled by the Elmore delay -m_1 first, so the system is well conditioned), the a_i follow,
and H_q = sum_i k_i / (s - p_i) with k_i = N(p_i) / D'(p_i).

Stability.  Moment matching does not guarantee stable poles (Pillage & Rohrer sec. IV; for RC
trees the exact poles are real and negative).  A pole set is accepted only if every pole is real
(|Im p| <= 1e-6 |p|), negative and distinct (relative gap > 1e-9), and the system for the b_j is
not singular (condition number <= 1e12); otherwise the model falls back to the next lower order: three poles -> two poles -> one pole at -1/Elmore.  The result
names the order used (`kind`), and tests/test_dcalc_nets.py plants a tree whose three-pole set
is unstable to check the fallback.
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from epric import EpricError

REL_TOL = 1e-9      # root finding of threshold crossings (relative to the time scale)
ORDER_NAMES = {1: "one-pole", 2: "two-pole", 3: "three-pole"}


def pade(m, q):
    """Poles and residues [(p, k)] of the [q-1/q] Pade approximant matching m[1] .. m[2q-1]
    (m[0] = 1), or None when the pole set is not stable (see the module text)."""
    if len(m) < 2 * q:
        raise EpricError(f"{2 * q - 1} moments needed for {q} poles, {len(m) - 1} given")
    tau = -m[1]
    if not tau > 0:
        return None
    mm = [m[k] / tau ** k for k in range(2 * q)]   # moments of H(s'/tau): O(1) numbers
    A = np.array([[mm[k - j] for j in range(1, q + 1)] for k in range(q, 2 * q)], float)
    rhs = -np.array([mm[k] for k in range(q, 2 * q)], float)
    try:
        if np.linalg.cond(A) > 1e12:
            return None
        b = np.linalg.solve(A, rhs)
    except np.linalg.LinAlgError:
        return None
    a = [mm[i] + sum(b[j - 1] * mm[i - j] for j in range(1, i + 1)) for i in range(1, q)]
    den = np.concatenate([[1.0], b])          # 1 + b1 s + ... + bq s^q   (scaled s)
    if abs(den[-1]) < 1e-14:
        return None
    roots = np.roots(den[::-1])
    if np.any(np.abs(roots.imag) > 1e-6 * np.abs(roots)) or np.any(roots.real >= 0):
        return None
    p = np.sort(roots.real)
    if np.any(np.abs(np.diff(p)) <= 1e-9 * np.abs(p[:-1])):
        return None
    num = np.concatenate([[1.0], a])
    dden = np.polyder(den[::-1])
    pk = []
    for pi in p:
        k = np.polyval(num[::-1], pi) / np.polyval(dden, pi)
        pk.append((pi / tau, k / tau))       # back to seconds: p/tau, residue/tau
    return pk


def two_pole(m1, m2, m3):
    """Poles p and residues k of H(s) = sum k_i/(s - p_i) matching m1..m3 (m0 = 1), or None."""
    return pade([1.0, m1, m2, m3], 2)


def one_pole(m1):
    tau = -m1
    return [(-1.0 / tau, 1.0 / tau)]


def model(m1, m2, m3, *more):
    """(poles/residues, kind): the highest order the moments allow (three poles with m1..m5,
    two with m1..m3), falling back order by order when a pole set is not stable."""
    m = [1.0, m1, m2, m3, *more]
    top = 3 if len(m) >= 6 else 2
    for q in range(top, 1, -1):
        pk = pade(m, q)
        if pk:
            kind = ORDER_NAMES[q]
            if q < top:
                kind += f" ({ORDER_NAMES[top]} unstable)"
            return pk, kind
    return one_pole(m1), f"one-pole ({ORDER_NAMES[top]} and lower unstable)"


def _g(t, pk):
    """Integral of the step response: t + sum (k/p^2)(e^{pt} - 1), for t >= 0."""
    if t <= 0:
        return 0.0
    return t + sum(k / (p * p) * math.expm1(p * t) for p, k in pk)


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
    # the first crossing: step through the interval so a non-monotone response is not skipped
    grid = np.linspace(0.0, hi, 65)
    for a, b in zip(grid[:-1], grid[1:]):
        if ramp_response(b, pk, tr) >= level:
            return brentq(lambda t: ramp_response(t, pk, tr) - level, a, b, xtol=REL_TOL * scale)
    return brentq(lambda t: ramp_response(t, pk, tr) - level, 0.0, hi, xtol=REL_TOL * scale)
