"""Thevenin driver into a pi load (Dartu, Menezes & Pileggi, "Performance computation for
precharacterized CMOS gates with RC loads", IEEE TCAD 15(5), 1996).

The driver is a saturated ramp source (start t0, length dt) behind a resistance rd.  rd comes
from the table's transition slope d(transition)/dC at the total load (rd = slope / ln 4, the
resistance whose single-pole 20-80 % time grows at that rate; where the transition table is flat
or falling there, far outside its grid, ln 2 x the delay slope); dt and t0 are fitted so that the
source driving a lumped Ceff reproduces the table's 20-80 % transition and 50 % delay.  The same source
then drives the pi (C_near, R, C_far) in closed form (two real poles), which gives the driver-
node waveform with its resistive-shielding tail; Ceff is updated so that it takes the charge the
pi takes up to the 50 % point, and the loop repeats until Ceff settles.

rd from the transition slope, not from the delay slope (ln 2 x d(delay)/dC, used before): measured
on tests/cases/branch_nets (buf_8 into a 1000 um Metal4 trunk), the source played back in ngspice
into the whole RC tree (playback.py) moved from -4.2 % to -1.4 % of the transistor-level stage at
the far sinks: with the smaller delay-slope rd the driver pin's tail, which the far sinks see
through the wire, came out too fast (driver-pin transition 94 ps against 109 ps in ngspice).
"""
from __future__ import annotations

import math

import numpy as np
from scipy.optimize import brentq

from epric import EpricError
from epric.dcalc import awe

MAX_ITER = 40
TOL = 1e-5          # relative change of Ceff that ends the iteration
DC_FRAC = 0.05      # relative capacitance step of the table slope


def _pk_lumped(rd, c):
    p = -1.0 / (rd * c)
    return [(p, -p)]


def _pk_pi(rd, c1, r, c2):
    """Poles/residues of V1/Vs and V2/Vs for source rd into C1 || (R + C2)."""
    a2 = rd * r * c1 * c2
    a1 = rd * (c1 + c2) + r * c2
    if a2 <= 0:
        return _pk_lumped(rd, c1 + c2), _pk_lumped(rd, c1 + c2)
    p = np.roots([a2, a1, 1.0]).real
    p0, p1 = float(p[0]), float(p[1])
    k1 = [((1 + q * r * c2) / (a2 * (q - o))) for q, o in ((p0, p1), (p1, p0))]
    k2 = [(1.0 / (a2 * (q - o))) for q, o in ((p0, p1), (p1, p0))]
    return list(zip((p0, p1), k1)), list(zip((p0, p1), k2))


def resp(t, pk, dt):
    """Response at t to a 0->1 ramp of length dt starting at 0."""
    return awe.ramp_response(t, pk, dt)


def cross(level, pk, dt):
    return awe.crossing(level, pk, dt)


def fit_driver(delay, slew, rd, c, lo=0.2, hi=0.8, mid=0.5):
    """(t0, dt, rd) of the source behind rd: dt makes the lo-hi transition into lumped c equal the
    table's; t0 puts the mid crossing at the table's delay.  Where even an abrupt source
    (dt -> 0) is slower than the table's transition, dt stays at its floor."""
    pk = _pk_lumped(rd, c)
    s_of = lambda dt: cross(hi, pk, dt) - cross(lo, pk, dt)
    dmin, dmax = 1e-3 * slew, 20.0 * slew
    if s_of(dmin) >= slew:
        dt = dmin
    else:
        while s_of(dmax) < slew:
            dmax *= 2
        dt = brentq(lambda x: s_of(x) - slew, dmin, dmax, xtol=1e-6 * slew)
    t0 = delay - cross(mid, pk, dt)
    return t0, dt, rd


def solve(c_near, r, c_far, delay_at, slew_at, lo=0.2, hi=0.8, mid=0.5):
    """Gate delay and driver-node 20-80 transition into the pi, and the Ceff that gives them.
    delay_at(C), slew_at(C): the library at the stage's input slew."""
    c = c_near + c_far
    dc = c * DC_FRAC
    slope = (slew_at(c + dc) - slew_at(c)) / dc     # driver strength at the total load
    rd = slope / math.log((1 - lo) / (1 - hi))      # single pole: lo-hi time = ln(0.8/0.2) R C
    if not rd > 0:   # a transition table flat or falling there (far outside its grid): the delay slope
        rd = (delay_at(c + dc) - delay_at(c)) / dc * math.log(1.0 / mid)
    if not rd > 0:
        raise EpricError(f"library delay and transition do not grow with load at C = {c:.3g} F")
    for _ in range(MAX_ITER):
        t0, dt, rd = fit_driver(delay_at(c), slew_at(c), rd, c, lo, hi, mid)
        pk1, pk2 = _pk_pi(rd, c_near, r, c_far)
        t50 = cross(mid, pk1, dt)
        new = c_near + c_far * resp(t50, pk2, dt) / resp(t50, pk1, dt)
        done = abs(new - c) <= TOL * c
        c = new
        if done:
            break
    else:
        raise EpricError(f"DMP Ceff did not converge (pi {c_near:.3g}, {r:.3g}, {c_far:.3g})")
    t0, dt, rd = fit_driver(delay_at(c), slew_at(c), rd, c, lo, hi, mid)
    pk1, _ = _pk_pi(rd, c_near, r, c_far)
    return {"ceff": c, "delay": t0 + cross(mid, pk1, dt),
            "slew": cross(hi, pk1, dt) - cross(lo, pk1, dt), "rd": rd, "dt": dt, "t0": t0}
