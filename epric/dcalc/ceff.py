"""Effective capacitance of a pi load for an NLDM driver.

After Qian, Pullela & Pillage, "Modeling the effective capacitance for the RC interconnect of
CMOS gates", IEEE TCAD 13(12), 1994, and Dartu, Menezes & Pileggi, "Performance computation for
precharacterized CMOS gates with RC loads", IEEE TCAD 15(5), 1996: the driver output is a ramp
whose length comes from the library at the load Ceff; Ceff is the capacitance that takes the same
charge as the pi (C_near, R, C_far) up to a threshold crossing of that ramp.  For a ramp of slope
k applied at t = 0, the pi takes Q(t) = C_near k t + C_far k (t - tau (1 - e^{-t/tau})),
tau = R C_far, so Ceff(t) = C_near + C_far (1 - (tau/t)(1 - e^{-t/tau})).  Two Ceffs: one matched
at the 50 % crossing (for the delay), one at the upper slew threshold (for the transition).
"""
from __future__ import annotations

import math

from .. import EpricError

MAX_ITER = 50
TOL = 1e-6     # relative change of Ceff that ends the iteration


def ceff_at(t, c_near, r, c_far):
    if t <= 0 or r <= 0 or c_far <= 0:
        return c_near + c_far
    tau = r * c_far
    x = t / tau
    return c_near + c_far * (1.0 - (1.0 - math.exp(-x)) / x)


def solve(c_near, r, c_far, slew_at, lo=0.2, hi=0.8, mid=0.5):
    """(Ceff for delay, Ceff for slew, ramp length) with slew_at(C) = library transition (s).
    The ramp spans 0..100 %: length = slew / (hi - lo)."""
    c_d = c_s = c_near + c_far
    for _ in range(MAX_ITER):
        tr = slew_at(c_s) / (hi - lo)
        new_s = ceff_at(hi * tr, c_near, r, c_far)
        tr_d = slew_at(c_d) / (hi - lo)
        new_d = ceff_at(mid * tr_d, c_near, r, c_far)
        done = abs(new_s - c_s) <= TOL * c_s and abs(new_d - c_d) <= TOL * c_d
        c_d, c_s = new_d, new_s
        if done:
            return c_d, c_s, slew_at(c_s) / (hi - lo)
    raise EpricError(f"Ceff did not converge in {MAX_ITER} iterations (pi {c_near:.3g}, {r:.3g}, {c_far:.3g})")
