"""The wire models of `epric dcalc --wire`, one function each, registered by name in METHODS.

Each takes one net's RC tree (sink pin capacitances included), its sink nodes, the driver and
the thresholds, and returns the delay and transition at the driver pin and the wire delay and
transition at every sink:
  {"gate": s, "slew": s, "sinks": {node: {"wire": s, "slew": s}}, "detail": {...}}
The driver is either a cell (its NLDM delay and transition as functions of load at the stage's
input slew) or an ideal port ramp (`port_slew`, the 20-80 % time; no gate delay).

  elmore  gate at the total net capacitance; wire = the Elmore delay to the sink; sink slew
          sqrt(s_drv^2 + (ln 4 T_elmore)^2) (PERI with the 20-80 % step slew of a single pole).
  awe2    the driving point as an O'Brien-Savarino pi, a Thevenin ramp source fitted to the table
          (Dartu-Menezes-Pileggi, dmp.py) with Ceff by charge matching: gate delay and driver-pin
          transition; each sink's response to a saturated ramp of that transition through the
          two-pole Pade of its transfer moments (awe.py).
  awe3    the same Thevenin source (start t0, length dt, resistance rd) drives the whole RC tree:
          every node's transfer from the source, rd included, reduced to three poles by moment
          matching (m1..m5, awe.py), falling back to two and one pole where a pole set is not
          stable; gate delay = the driver pin's 50 % crossing, wire delay = the sink's minus the
          driver pin's, transitions at each node.  Unlike awe2 the sinks see the driver pin's
          real waveform (its resistive-shielding tail), not a ramp of the same 20-80 % time.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Optional

from epric import EpricError
from epric.dcalc import awe, dmp, rc

LN4 = math.log(4.0)


@dataclass
class Driver:
    delay_at: Optional[Callable] = None     # C (F) -> delay (s) at the stage's input slew
    slew_at: Optional[Callable] = None      # C (F) -> 20-80 % transition (s)
    port_slew: Optional[float] = None       # ideal port ramp: its 20-80 % transition (s)

    @property
    def is_port(self):
        return self.port_slew is not None


@dataclass
class Thresholds:
    lo: float = 0.2
    hi: float = 0.8
    mid: float = 0.5


def elmore(tree: rc.Tree, sinks, drv: Driver, th: Thresholds) -> dict:
    el = rc.elmore(tree)
    c = tree.total_cap
    if drv.is_port:
        g, s = 0.0, drv.port_slew
    else:
        g, s = drv.delay_at(c), drv.slew_at(c)
    return {"gate": g, "slew": s, "sinks": {n: {"wire": el[n], "slew": math.hypot(s, LN4 * el[n])}
                                            for n in sinks},
            "detail": {"C": c}}


def _ramp_at_sinks(tree, sinks, tr, th, order):
    """Each sink's response to a saturated 0->1 ramp of length tr at the driver pin."""
    mom = rc.moments(tree, 2 * order - 1)
    out, kinds = {}, {}
    for n in sinks:
        pk, kind = awe.model(*mom[n][1:])
        t50 = awe.crossing(th.mid, pk, tr)
        out[n] = {"wire": t50 - th.mid * tr,
                  "slew": awe.crossing(th.hi, pk, tr) - awe.crossing(th.lo, pk, tr)}
        kinds[n] = kind
    return out, kinds


def _dmp(tree, drv, th):
    y1, y2, y3 = rc.admittance(tree, 3)
    c_near, r, c_far = rc.pi_model(y1, y2, y3)
    d = dmp.solve(c_near, r, c_far, drv.delay_at, drv.slew_at, th.lo, th.hi, th.mid)
    d["pi"] = (c_near, r, c_far)
    return d


def awe2(tree: rc.Tree, sinks, drv: Driver, th: Thresholds) -> dict:
    c = tree.total_cap
    if drv.is_port:
        g, s, det = 0.0, drv.port_slew, {"C": c}
    else:
        d = _dmp(tree, drv, th)
        g, s = d["delay"], d["slew"]
        det = {"C": c, "pi": d["pi"], "ceff": d["ceff"], "rd": d["rd"], "t0": d["t0"], "dt": d["dt"]}
    tr = s / (th.hi - th.lo)              # the driver pin as a ramp with that transition
    out, kinds = _ramp_at_sinks(tree, sinks, tr, th, 2)
    det["model"] = kinds
    return {"gate": g, "slew": s, "sinks": out, "detail": det}


def awe3(tree: rc.Tree, sinks, drv: Driver, th: Thresholds) -> dict:
    c = tree.total_cap
    if drv.is_port:   # an ideal source: its ramp is at the root itself
        s = drv.port_slew
        out, kinds = _ramp_at_sinks(tree, sinks, s / (th.hi - th.lo), th, 3)
        return {"gate": 0.0, "slew": s, "sinks": out, "detail": {"C": c, "model": kinds}}
    d = _dmp(tree, drv, th)
    src = rc.with_source(tree, d["rd"])
    mom = rc.moments(src, 5)
    times, kinds = {}, {}
    for n in [tree.root, *sinks]:
        if n in times:
            continue
        pk, kinds[n] = awe.model(*mom[n][1:])
        times[n] = [d["t0"] + awe.crossing(x, pk, d["dt"]) for x in (th.lo, th.mid, th.hi)]
    t_lo, t_mid, t_hi = times[tree.root]
    out = {n: {"wire": times[n][1] - t_mid, "slew": times[n][2] - times[n][0]} for n in sinks}
    return {"gate": t_mid, "slew": t_hi - t_lo, "sinks": out,
            "detail": {"C": c, "pi": d["pi"], "ceff": d["ceff"], "rd": d["rd"], "t0": d["t0"],
                       "dt": d["dt"], "model": kinds, "dmp_gate": d["delay"], "dmp_slew": d["slew"]}}


METHODS = {"elmore": elmore, "awe2": awe2, "awe3": awe3}


def net_timing(method: str, tree, sinks, drv: Driver, th: Thresholds) -> dict:
    if method not in METHODS:
        raise EpricError(f"unknown wire method '{method}' (known: {', '.join(METHODS)})")
    if tree.total_cap <= 0 and not drv.is_port:     # an output left open: the table at no load
        if sinks:
            raise EpricError(f"net at {tree.root}: sinks but no capacitance")
        return {"gate": drv.delay_at(0.0), "slew": drv.slew_at(0.0), "sinks": {}, "detail": {"C": 0.0}}
    return METHODS[method](tree, sinks, drv, th)
