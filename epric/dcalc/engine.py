"""Stage and loop delay of a ring (or any single-fanout loop) from Verilog + SPEF + Liberty.

Per stage: gate delay from the driver's NLDM tables, wire delay and load slew from the net's RC
tree, by one of two methods:
  elmore  gate at the total net capacitance (wire + load pin); wire delay = Elmore delay to the
          load; load slew = sqrt(s_drv^2 + (ln4 * T_elmore)^2) (PERI, Kashyap et al., with the
          20-80 % step slew of a single pole, ln 4 * tau).
  awe2    the driving point reduced to an O'Brien-Savarino pi; a Thevenin driver fitted to the
          table drives it, with Ceff by charge matching (dmp.py): gate delay and driver-node
          transition; the load's response to a ramp with that transition from a two-pole
          moment-matched transfer function (awe.py): wire delay = t50(load) - t50(driver ramp),
          load slew = t80 - t20 at the load.
The ring is walked from its enable stage (the instance with a top-level port on an input) for
LAPS laps, output rising first; the last two laps give each stage's rise and fall delays with
self-consistent slews.  Loop delay = one lap; period = the two last laps together.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

from epric import EpricError

from epric.liberty import read as libread

from epric.netlist import spef

from epric.netlist import verilog
from epric.units import cap_unit, time_unit
from epric.dcalc import awe, dmp, rc

LAPS = 4
INITIAL_SLEW = 100e-12
LN4 = math.log(4.0)


@dataclass
class Lib:
    arcs: dict
    pins: dict
    tu: float
    cu: float
    lo: float = 0.2
    hi: float = 0.8
    mid: float = 0.5

    def lookup(self, cell, out, pin, table, slew, load):
        key = (cell, out, pin, "")
        if key not in self.arcs:
            raise EpricError(f"no default timing group {pin}->{out} for cell {cell} in the Liberty")
        return libread.interp(self.arcs[key][table], slew / self.tu, load / self.cu) * self.tu

    def pin_cap(self, cell, pin):
        d = self.pins.get((cell, pin))
        if not d:
            raise EpricError(f"no input pin {pin} on cell {cell} in the Liberty")
        return d["capacitance"] * self.cu


def load_libs(paths) -> Lib:
    arcs, pins, units = {}, {}, set()
    for p in paths:
        d = libread.read(p)
        h = libread.read_header(p)
        tu, cu = time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])
        units.add((tu, cu))
        # store tables and pin caps converted to a common base below
        arcs.update(d["arcs"])
        pins.update(d["pins"])
    if len(units) != 1:
        raise EpricError(f"Liberty files disagree on units: {units}")
    tu, cu = units.pop()
    return Lib(arcs, pins, tu, cu)


def plausibility(nets: dict, margin: float = 3.0):
    """Reject a SPEF net whose C/R ratio (independent of length for one layer) lies outside the
    kit's layers' range by more than `margin`: the sign of a wrong *C_UNIT or *R_UNIT."""
    from epric.kit import wires
    ratios = [l.c_per_m / l.r_per_m for l in map(wires.layer_rc, wires.LAYERS)]
    lo, hi = min(ratios) / margin, max(ratios) * margin
    for n in nets.values():
        r = sum(x for _, _, x in n.res)
        c = n.total_cap
        if r > 0 and c > 0 and not (lo <= c / r <= hi):
            raise EpricError(f"SPEF net {n.name}: C = {c:.4g} F over R = {r:.4g} ohm gives C/R = "
                             f"{c / r:.3g} F/ohm, outside the kit's metal layers ({lo:.3g}..{hi:.3g} "
                             "with margin): implausible for any wire length (wrong *C_UNIT or *R_UNIT?)")


@dataclass
class Stage:
    inst: str
    cell: str
    in_pin: str
    out_pin: str
    net: object        # spef.Net driven by the stage
    load_inst: str
    load_pin: str
    load_cell: str


def ring_stages(vfile: Path, nets: dict) -> list:
    top, ports, insts = verilog.read(vfile)
    by_inst = {i: (c, conns) for c, i, conns in insts}
    drivers = {}
    for n in nets.values():
        d = n.driver
        if ":" in d:
            drivers[d.split(":")[0]] = n
    start = [i for c, i, conns in insts if any(v in ports for v in conns.values())]
    if len(start) != 1:
        raise EpricError(f"{vfile}: expected one enable stage with a port on an input, found {start}")
    stages, cur = [], start[0]
    while True:
        if cur not in drivers:
            raise EpricError(f"{vfile}: no SPEF net driven by {cur}")
        net = drivers[cur]
        if len(net.loads) != 1:
            raise EpricError(f"net {net.name}: {len(net.loads)} loads; a ring stage drives one")
        li, lp = net.loads[0].split(":")
        cell, conns = by_inst[cur]
        out_pin = net.driver.split(":")[1]
        stages.append(Stage(cur, cell, None, out_pin, net, li, lp, by_inst[li][0]))
        cur = li
        if cur == start[0]:
            break
        if len(stages) > len(insts):
            raise EpricError(f"{vfile}: the stages do not close a loop")
    for k, s in enumerate(stages):
        s.in_pin = stages[k - 1].load_pin
    return stages


def stage_timing(st: Stage, lib: Lib, method: str, edge: str, s_in: float):
    """(gate delay, wire delay, load slew, detail) for the stage output `edge` at input slew."""
    table_d = "cell_rise" if edge == "rise" else "cell_fall"
    table_s = "rise_transition" if edge == "rise" else "fall_transition"
    pin_c = lib.pin_cap(st.load_cell, st.load_pin)
    load_node = f"{st.load_inst}:{st.load_pin}"
    tree = rc.from_edges(st.net.driver, st.net.res, st.net.caps, {load_node: pin_c}, st.net.name)
    ctot = tree.total_cap
    slew_at = lambda c: lib.lookup(st.cell, st.out_pin, st.in_pin, table_s, s_in, c)
    delay_at = lambda c: lib.lookup(st.cell, st.out_pin, st.in_pin, table_d, s_in, c)
    if method == "elmore":
        t_el = rc.elmore(tree)[load_node]
        s_drv = slew_at(ctot)
        return delay_at(ctot), t_el, math.hypot(s_drv, LN4 * t_el), {"C": ctot, "elmore": t_el}
    if method != "awe2":
        raise EpricError(f"unknown wire method '{method}' (elmore or awe2)")
    y1, y2, y3 = rc.admittance(tree, 3)
    c_near, r, c_far = rc.pi_model(y1, y2, y3)
    drv = dmp.solve(c_near, r, c_far, delay_at, slew_at, lib.lo, lib.hi, lib.mid)
    tr = drv["slew"] / (lib.hi - lib.lo)     # the driver node as a ramp with that transition
    m = rc.moments(tree, 3)[load_node]
    pk, kind = awe.model(m[1], m[2], m[3])
    t50 = awe.crossing(lib.mid, pk, tr)
    t20, t80 = awe.crossing(lib.lo, pk, tr), awe.crossing(lib.hi, pk, tr)
    return (drv["delay"], t50 - lib.mid * tr, t80 - t20,
            {"C": ctot, "pi": (c_near, r, c_far), "ceff": drv["ceff"], "rd": drv["rd"], "model": kind})


def ring_delays(vfile, spef_file, lib_files, method="awe2", check=True):
    s = spef.read(spef_file)
    if check:
        plausibility(s["nets"])
    lib = load_libs(lib_files)
    stages = ring_stages(Path(vfile), s["nets"])
    n = len(stages)
    edge, slew = "rise", INITIAL_SLEW
    rec = []
    for lap in range(LAPS):
        for st in stages:
            g, w, s_out, det = stage_timing(st, lib, method, edge, slew)
            rec.append((lap, st.inst, edge, g, w, s_out, det))
            slew = s_out
            edge = "fall" if edge == "rise" else "rise"
    last = rec[-2 * n:]
    out = []
    for st in stages:
        d = {"inst": st.inst, "cell": st.cell}
        for lap, inst, e, g, w, s_out, det in last:
            if inst == st.inst:
                d[e] = g + w
                d[f"gate_{e}"] = g
                d[f"wire_{e}"] = w
                d[f"slew_{e}"] = s_out
                d[f"detail_{e}"] = det
        out.append(d)
    period = sum(d["rise"] + d["fall"] for d in out)
    return {"method": method, "stages": out, "period": period, "loop": period / 2, "freq": 1.0 / period}
