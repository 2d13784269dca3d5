"""Delay calculation of a structural netlist (Verilog of kit cells + SPEF + Liberty).

Every net: the driver's gate delay and transition at its pin, and each sink's wire delay and
transition, by one wire model of wire.py (elmore, awe2, awe3); sink pins load the tree with their
Liberty rise_capacitance or fall_capacitance by the edge (as OpenSTA does).

Side inputs: constants come from `case` (set_case_analysis-style, {port: 0/1}) and from the
Verilog's `1'b0`/`1'b1`, and are carried through the cells' Liberty `function`s.  Under constants
an arc whose output no longer depends on its input is off, the edge pairs follow the sense the
function has under them, and a `when` group is used when every pin it names is constant and it
holds; an arc whose side inputs are not all constant uses the default group (epric writes it as
the point-wise maximum over the states, i.e. the worst).  The result says which (`side`).

Arrivals are propagated from the launch ports (all non-constant inputs, or `launch`) in
topological order; at a cell output the latest arriving arc sets the arrival and the transition
(and its sinks' delays).  A netlist with a combinational loop that is a ring (one enable stage
with a port on an input, single-fanout stages) is timed as a ring: it is walked from its enable
stage for LAPS laps, output rising first, and the last two laps give each stage's rise and fall
delays with self-consistent slews (loop delay = one lap).
"""
from __future__ import annotations

import itertools
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from epric import EpricError

from epric.liberty import read as libread
from epric.liberty import when as lwhen

from epric.netlist import spef

from epric.netlist import verilog
from epric.units import cap_unit, time_unit
from epric.dcalc import rc, wire

LAPS = 4
INITIAL_SLEW = 100e-12
EDGES = ("rise", "fall")
FLIP = {"rise": "fall", "fall": "rise"}
SEQ_TYPES = ("rising_edge", "falling_edge", "clear", "preset")     # a sequential cell's delay arcs


@dataclass
class Lib:
    arcs: dict
    pins: dict
    tu: float
    cu: float
    sense: dict = field(default_factory=dict)
    function: dict = field(default_factory=dict)
    sdf_cond: dict = field(default_factory=dict)
    constraints: dict = field(default_factory=dict)   # (cell, pin, related:type, table) -> table
    lo: float = 0.2
    hi: float = 0.8
    mid: float = 0.5

    @property
    def thresholds(self):
        return wire.Thresholds(self.lo, self.hi, self.mid)

    def lookup(self, cell, out, pin, table, slew, load, when=""):
        key = (cell, out, pin, when)
        if key not in self.arcs:
            what = f"when '{when}'" if when else "default"
            raise EpricError(f"no {what} timing group {pin}->{out} for cell {cell} in the Liberty")
        if table not in self.arcs[key]:
            raise EpricError(f"cell {cell} {pin}->{out} ({when or 'default'}): no {table} table")
        return libread.interp(self.arcs[key][table], slew / self.tu, load / self.cu) * self.tu

    def pin_cap(self, cell, pin, edge=None):
        d = self.pins.get((cell, pin))
        if not d:
            raise EpricError(f"no input pin {pin} on cell {cell} in the Liberty")
        k = {"rise": "rise_capacitance", "fall": "fall_capacitance"}.get(edge, "capacitance")
        return d.get(k, d["capacitance"]) * self.cu

    def has_cell(self, cell):
        return any(c == cell for c, _ in self.pins) or any(c == cell for c, _ in self.function)

    def inputs(self, cell):
        return sorted(p for c, p in self.pins if c == cell)

    def outputs(self, cell):
        outs = {o for c, o in self.function if c == cell}
        outs |= {k[1] for k in self.arcs if k[0] == cell and (":" not in k[2] or k[2].split(":")[1] in SEQ_TYPES)}
        return sorted(outs)

    def seq_groups(self, cell, out):
        """[(related pin, timing_type, when, timing_sense)] of a sequential output's delay arcs
        (clock-to-output, clear, preset)."""
        out_ = []
        for k in self.arcs:
            if k[0] == cell and k[1] == out and ":" in k[2]:
                pin, tt = k[2].split(":", 1)
                if tt in SEQ_TYPES:
                    out_.append((pin, tt, k[3], self.sense.get(k, "").strip('"')))
        return out_

    def is_sequential(self, cell):
        return any(self.seq_groups(cell, o) for o in self.outputs(cell))

    def has_table(self, cell, out, pin, when, table):
        return table in self.arcs.get((cell, out, pin, when), {})

    def groups(self, cell, out, pin):
        """[(when, timing_sense)] of the combinational groups pin -> out."""
        return [(k[3], self.sense.get(k, "").strip('"')) for k in self.arcs
                if k[0] == cell and k[1] == out and k[2] == pin]

    def driver(self, cell, out, pin, when, edge, s_in) -> wire.Driver:
        td = "cell_rise" if edge == "rise" else "cell_fall"
        ts = "rise_transition" if edge == "rise" else "fall_transition"
        return wire.Driver(lambda c: self.lookup(cell, out, pin, td, s_in, c, when),
                           lambda c: self.lookup(cell, out, pin, ts, s_in, c, when))


def load_libs(paths) -> Lib:
    arcs, pins, units, sense, func, cond, cons = {}, {}, set(), {}, {}, {}, {}
    for p in paths:
        d = libread.read(p)
        h = libread.read_header(p)
        units.add((time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])))
        arcs.update(d["arcs"])
        pins.update(d["pins"])
        sense.update(d["sense"])
        func.update(d["function"])
        cond.update(d["sdf_cond"])
        cons.update(d.get("constraints", {}))
    if len(units) != 1:
        raise EpricError(f"Liberty files disagree on units: {units}")
    tu, cu = units.pop()
    return Lib(arcs, pins, tu, cu, sense, func, cond, cons)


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


def net_tree(net: spef.Net, sinks: dict, name=None) -> rc.Tree:
    """RC tree of a SPEF net rooted at its driver; sinks {node: F} are the pin loads."""
    return rc.from_edges(net.driver, net.res, net.caps, sinks, name or net.name)


# ------------------------------------------------------------------ logic under constants

def _func(lib: Lib, cell, out):
    f = lib.function.get((cell, out))
    if not f:
        raise EpricError(f"cell {cell} pin {out}: no function in the Liberty (needed for constants)")
    return lwhen.parse(f)


def _completions(pins, known: dict):
    free = [p for p in pins if known.get(p) is None]
    for vals in itertools.product((0, 1), repeat=len(free)):
        env = {p: known[p] for p in pins if known.get(p) is not None}
        env.update(zip(free, vals))
        yield env


def output_value(lib, cell, out, known):
    """0/1 if the output is decided by the known inputs, else None."""
    node = _func(lib, cell, out)
    vals = {lwhen.evaluate(node, env) for env in _completions(lib.inputs(cell), known)}
    return vals.pop() if len(vals) == 1 else None


def arc_sense(lib, cell, out, pin, known):
    """'positive_unate', 'negative_unate', 'non_unate' or None (the output does not depend on pin)
    under the constants `known` (pin -> 0/1/None)."""
    node = _func(lib, cell, out)
    ups, downs = False, False
    others = dict(known)
    others.pop(pin, None)
    for env in _completions([p for p in lib.inputs(cell) if p != pin], others):
        a = lwhen.evaluate(node, {**env, pin: 0})
        b = lwhen.evaluate(node, {**env, pin: 1})
        ups |= b > a
        downs |= b < a
    if ups and downs:
        return "non_unate"
    return "positive_unate" if ups else "negative_unate" if downs else None


def edge_pairs(sense):
    if sense == "positive_unate":
        return [("rise", "rise"), ("fall", "fall")]
    if sense == "negative_unate":
        return [("rise", "fall"), ("fall", "rise")]
    return [("rise", "rise"), ("fall", "fall"), ("rise", "fall"), ("fall", "rise")]


def seq_edge_pairs(ttype, sense):
    """(input edge, output edge) of a sequential arc: a clock's active edge to either output edge;
    clear/preset by their timing_sense."""
    if ttype == "rising_edge":
        return [("rise", "rise"), ("rise", "fall")]
    if ttype == "falling_edge":
        return [("fall", "rise"), ("fall", "fall")]
    return edge_pairs(sense)


def chosen_groups(lib, cell, out, pin, known):
    """(whens, reason): the `when` groups that hold under the constants when every pin they name
    is constant, else the default group."""
    groups = lib.groups(cell, out, pin)
    conds = [(w, s) for w, s in groups if w]
    if conds:
        held = []
        for w, _s in conds:
            node = lwhen.parse(w.replace("&", "*"))
            names = lwhen.names(node)
            if all(known.get(n) is not None for n in names):
                if lwhen.evaluate(node, {n: known[n] for n in names}):
                    held.append(w)
            else:
                held = None
                break
        if held:
            return held, "when " + " / ".join(held)
    if not any(w == "" for w, _ in groups):
        raise EpricError(f"cell {cell} {pin}->{out}: no default timing group and side inputs not all constant")
    return [""], "default (worst over the side-input states)"


# ------------------------------------------------------------------ the design

@dataclass
class NetInfo:
    name: str                 # canonical Verilog net
    spef: spef.Net | None
    driver: str               # 'inst:pin' or port name
    sinks: list               # ['inst:pin' or output port]
    const: int | None = None


def read(vfile, spef_file, lib_files, check=True):
    """(design, lib, spef dict, {net: NetInfo}) with every cross-check done."""
    d = verilog.read_design(vfile)
    lib = load_libs(lib_files)
    for i in d.insts:
        if not lib.has_cell(i.cell):
            raise EpricError(f"{d.path}:{i.line}: instance {i.name}: cell {i.cell} is not in the Liberty "
                             f"({', '.join(map(str, lib_files))})")
        for p in i.conns:
            if p not in lib.inputs(i.cell) and p not in lib.outputs(i.cell):
                raise EpricError(f"{d.path}:{i.line}: instance {i.name}: cell {i.cell} has no pin {p}")
        for p in lib.inputs(i.cell):
            if i.conns.get(p) is None:
                raise EpricError(f"{d.path}:{i.line}: instance {i.name}: input {p} unconnected")
    s = spef.read(spef_file)
    if check:
        plausibility(s["nets"])
    by_net = spef.check_design(s, spef_file, d, lambda c: set(lib.inputs(c)) | set(lib.outputs(c)))
    nets = {}
    outs = {(i.name, p) for i in d.insts for p in lib.outputs(i.cell)}
    for i in d.insts:
        for p, n in i.conns.items():
            if n is None or n in (verilog.CONST0, verilog.CONST1):
                continue
            ni = nets.setdefault(n, NetInfo(n, by_net.get(n), None, []))
            if (i.name, p) in outs:
                if ni.driver:
                    raise EpricError(f"{d.path}:{i.line}: net {n} has two drivers ({ni.driver}, {i.name}:{p})")
                ni.driver = f"{i.name}:{p}"
            else:
                ni.sinks.append(f"{i.name}:{p}")
    for port, direction in d.ports.items():
        n = d.net(port)
        ni = nets.setdefault(n, NetInfo(n, by_net.get(n), None, []))
        if direction == "input":
            if ni.driver:
                raise EpricError(f"{d.path}: input port {port} drives net {n}, which {ni.driver} drives too")
            ni.driver = port
        elif direction == "output":
            ni.sinks.append(port)
    for ni in nets.values():
        if ni.driver is None and ni.sinks:
            raise EpricError(f"{d.path}:{d.nets.get(ni.name, 0)}: net {ni.name} has no driver")
        if ni.spef is not None and ni.driver and ni.spef.driver != ni.driver:
            raise EpricError(f"{spef_file}:{ni.spef.line}: net {ni.spef.name} is driven by {ni.driver} in "
                             f"{d.path}, by {ni.spef.driver} in the SPEF")
    return d, lib, s, nets


def constants(d, lib, nets, case: dict):
    """{net: 0/1} of every constant net: Verilog constants, `case` ports, and what follows."""
    for p in case:
        if p not in d.ports or d.ports[p] != "input":
            raise EpricError(f"--case {p}: {d.path} has no input port {p}")
    val = {d.net(p): v for p, v in case.items()}
    changed = True
    while changed:
        changed = False
        for i in d.insts:
            if lib.is_sequential(i.cell):       # a stored state: never a constant here
                continue
            known = {p: (0 if n == verilog.CONST0 else 1 if n == verilog.CONST1 else val.get(n))
                     for p, n in i.conns.items() if p in lib.inputs(i.cell)}
            for o in lib.outputs(i.cell):
                n = i.conns.get(o)
                if n is None or n in val:
                    continue
                v = output_value(lib, i.cell, o, known)
                if v is not None:
                    val[n] = v
                    changed = True
    return val


def _topo(d, lib, nets):
    """Instances in topological order, or None if there is a combinational loop."""
    drv = {ni.name: ni.driver.split(":")[0] for ni in nets.values() if ni.driver and ":" in ni.driver}
    def timing_inputs(i):
        if lib.is_sequential(i.cell):      # a flop's output waits for its clock and async pins only
            return {pin for o in lib.outputs(i.cell) for pin, *_ in lib.seq_groups(i.cell, o)}
        return set(lib.inputs(i.cell))
    deps = {i.name: {drv[n] for p, n in i.conns.items() if p in timing_inputs(i) and n in drv}
            for i in d.insts}
    order, done = [], set()
    while len(order) < len(d.insts):
        ready = [i for i in d.insts if i.name not in done and deps[i.name] <= done]
        if not ready:
            return None
        for i in ready:
            order.append(i)
            done.add(i.name)
    return order


def _net_calc(method, lib, ni, drv, edge, port_loads, cache):
    """Net timing for the driver model `drv` on net `ni` with the output edge `edge`."""
    sink_caps = {}
    for s in ni.sinks:
        if ":" in s:
            inst, pin = s.rsplit(":", 1)
            sink_caps[s] = lib.pin_cap(cache["cell"][inst], pin, edge)
        else:
            sink_caps[s] = port_loads.get(s, 0.0)
    if ni.spef is not None:
        tree = net_tree(ni.spef, sink_caps)
    else:   # a net without parasitics: the pins on one node
        tree = rc.Tree(ni.driver, cap={ni.driver: sum(sink_caps.values())})
        for s in ni.sinks:
            tree.parent[s] = (ni.driver, 1e-3)
            tree.children.setdefault(ni.driver, []).append(s)
            tree.cap[s] = 0.0
    return wire.net_timing(method, tree, list(ni.sinks), drv, lib.thresholds)


def design_timing(vfile, spef_file, lib_files, method="awe3", case=None, launch=None,
                  slew=INITIAL_SLEW, check=True, port_loads=None) -> dict:
    """Arrival, transition and per-net delays of a netlist (see the module text)."""
    case = dict(case or {})
    port_loads = dict(port_loads or {})
    d, lib, s, nets = read(vfile, spef_file, lib_files, check)
    order = _topo(d, lib, nets)
    if order is None:
        raise EpricError(f"{d.path}: combinational loop (not a ring with one enable stage); "
                         "break it with a port or time it as a ring")
    const = constants(d, lib, nets, case)
    for ni in nets.values():
        ni.const = const.get(ni.name)
    launches = [p for p, dr in d.ports.items() if dr == "input" and d.net(p) not in const]
    if launch:
        if launch not in d.ports or d.ports[launch] != "input":
            raise EpricError(f"--from {launch}: {d.path} has no input port {launch}")
        if d.net(launch) in const:
            raise EpricError(f"--from {launch}: the port is held constant by --case")
        launches = [launch]
    cache = {"cell": {i.name: i.cell for i in d.insts}}
    arr = {}      # node -> {edge: {"t", "slew", "from"}}
    nets_out, stages = [], []

    def place(ni, edge, t0, res, src):
        for sk in ni.sinks:
            x = res["sinks"][sk]
            arr.setdefault(sk, {})[edge] = {"t": t0 + x["wire"], "slew": x["slew"], "from": src}

    for p in launches:
        ni = nets[d.net(p)]
        arr[p] = {e: {"t": 0.0, "slew": slew, "from": None} for e in EDGES}
        for e in EDGES:
            res = _net_calc(method, lib, ni, wire.Driver(port_slew=slew), e, port_loads, cache)
            place(ni, e, 0.0, res, (p, e))
            nets_out.append({"net": ni.name, "driver": p, "edge": e, "gate": 0.0, "slew": slew,
                             "sinks": {k: v for k, v in res["sinks"].items()}, "detail": res["detail"]})
    side = set()
    for i in order:
        known = {p: (0 if n == verilog.CONST0 else 1 if n == verilog.CONST1 else const.get(n))
                 for p, n in i.conns.items() if p in lib.inputs(i.cell)}
        for o in lib.outputs(i.cell):
            n = i.conns.get(o)
            if n is None or n in const or n not in nets:
                continue
            ni = nets[n]
            best = {}
            for p, tt, w, sense in lib.seq_groups(i.cell, o):     # clock-to-output, clear, preset
                src = f"{i.name}:{p}"
                if src not in arr:
                    continue
                side.add("sequential")
                for e_in, e_out in seq_edge_pairs(tt, sense):
                    a = arr[src].get(e_in)
                    if a is None or not lib.has_table(i.cell, o, f"{p}:{tt}", w, f"cell_{e_out}"):
                        continue
                    res = _net_calc(method, lib, ni, lib.driver(i.cell, o, f"{p}:{tt}", w, e_out, a["slew"]),
                                    e_out, port_loads, cache)
                    t = a["t"] + res["gate"]
                    if e_out not in best or t > best[e_out][0]:
                        best[e_out] = (t, res, p, e_in, w, f"{tt} {e_in} {p}", a)
            for p in ([] if lib.is_sequential(i.cell) else lib.inputs(i.cell)):
                src = f"{i.name}:{p}"
                if src not in arr or known.get(p) is not None:
                    continue
                sense = arc_sense(lib, i.cell, o, p, known)
                if sense is None:
                    continue
                whens, why = chosen_groups(lib, i.cell, o, p, known)
                side.add(why.split(" ")[0])
                for e_in, e_out in edge_pairs(sense):
                    a = arr[src].get(e_in)
                    if a is None:
                        continue
                    for w in whens:
                        res = _net_calc(method, lib, ni, lib.driver(i.cell, o, p, w, e_out, a["slew"]),
                                        e_out, port_loads, cache)
                        t = a["t"] + res["gate"]
                        if e_out not in best or t > best[e_out][0]:
                            best[e_out] = (t, res, p, e_in, w, why, a)
            for e_out, (t, res, p, e_in, w, why, a) in best.items():
                drv = f"{i.name}:{o}"
                arr.setdefault(drv, {})[e_out] = {"t": t, "slew": res["slew"], "from": (f"{i.name}:{p}", e_in)}
                place(ni, e_out, t, res, (drv, e_out))
                st = {"inst": i.name, "cell": i.cell, "out_pin": o, "edge": e_out, "in_pin": p,
                      "in_edge": e_in, "group": why, "t_in": a["t"], "slew_in": a["slew"],
                      "gate": res["gate"], "slew": res["slew"], "net": ni.name,
                      "sinks": {k: {**v, "arrival": t + v["wire"]} for k, v in res["sinks"].items()},
                      "detail": res["detail"]}
                stages.append(st)
                nets_out.append({"net": ni.name, "driver": drv, "edge": e_out, "gate": res["gate"],
                                 "slew": res["slew"], "sinks": res["sinks"], "detail": res["detail"]})
    if not case:
        side_txt = "worst: no constants given; default groups (point-wise maximum over the side-input states)"
    else:
        side_txt = ("constants " + ", ".join(f"{k}={v}" for k, v in sorted(case.items())) +
                    "; groups: " + ", ".join(sorted(side)) + " (when held, else default = worst)")
    return {"design": d.name, "method": method, "side": side_txt, "launch": launches,
            "slew": slew, "constants": {k: v for k, v in sorted(const.items())},
            "arrivals": {k: {e: {"t": v["t"], "slew": v["slew"]} for e, v in x.items()} for k, x in arr.items()},
            "trace": {k: {e: v["from"] for e, v in x.items()} for k, x in arr.items()},
            "stages": stages, "nets": nets_out}


def arc_delays(vfile, spef_file, lib_files, method, res, check=False, port_loads=None) -> list:
    """Every timing group of every instance at the input slews of `res` (design_timing without
    constants: every arc switching): [{'inst', 'cell', 'in_pin', 'out_pin', 'when', 'sdf_cond',
    'rise', 'fall'}], rise/fall = the output edge's delay (the latest over the input edges)."""
    d, lib, _s, nets = read(vfile, spef_file, lib_files, check)
    cache = {"cell": {i.name: i.cell for i in d.insts}}
    out = []
    for i in d.insts:
        for o in lib.outputs(i.cell):
            n = i.conns.get(o)
            ni = nets.get(n) if n else None
            if ni is None:
                ni = NetInfo(f"{i.name}:{o}", None, f"{i.name}:{o}", [])
            for p, tt, w, sense in lib.seq_groups(i.cell, o):
                a = res["arrivals"].get(f"{i.name}:{p}", {})
                row = {"inst": i.name, "cell": i.cell, "in_pin": p, "out_pin": o, "when": w, "sdf_cond": "",
                       "rise": None, "fall": None, "in_edge": None}
                for e_in, e_out in seq_edge_pairs(tt, sense):
                    if not lib.has_table(i.cell, o, f"{p}:{tt}", w, f"cell_{e_out}"):
                        continue
                    s_in = a.get(e_in, {}).get("slew", INITIAL_SLEW)
                    r = _net_calc(method, lib, ni, lib.driver(i.cell, o, f"{p}:{tt}", w, e_out, s_in), e_out,
                                  port_loads or {}, cache)
                    row[e_out] = max(row[e_out] or 0.0, r["gate"])
                    row["in_edge"] = e_in if row["in_edge"] in (None, e_in) else "both"
                out.append(row)
            for p in ([] if lib.is_sequential(i.cell) else lib.inputs(i.cell)):
                a = res["arrivals"].get(f"{i.name}:{p}", {})
                for w, sense in lib.groups(i.cell, o, p):
                    row = {"inst": i.name, "cell": i.cell, "in_pin": p, "out_pin": o, "when": w,
                           "sdf_cond": lib.sdf_cond.get((i.cell, o, p, w), ""), "rise": None, "fall": None}
                    for e_in, e_out in edge_pairs(sense):
                        s_in = a.get(e_in, {}).get("slew", INITIAL_SLEW)
                        r = _net_calc(method, lib, ni, lib.driver(i.cell, o, p, w, e_out, s_in), e_out,
                                      port_loads or {}, cache)
                        row[e_out] = max(row[e_out] or 0.0, r["gate"])
                    out.append(row)
    return out


CHECK_KINDS = {"setup": "SETUP", "hold": "HOLD", "recovery": "RECOVERY", "removal": "REMOVAL"}


def check_values(vfile, spef_file, lib_files, res, check=False) -> list:
    """The timing checks of every sequential instance from the Liberty's constraint tables at the
    transitions of `res`: [{'inst', 'cell', 'kind' (SETUP|HOLD|RECOVERY|REMOVAL|WIDTH), 'pin',
    'pin_edge', 'related', 'related_edge', 'value'}].  setup/hold/recovery/removal_<rising|falling>:
    rise_constraint for the constrained pin rising, fall_constraint falling; min_pulse_width:
    rise_constraint for a high pulse (posedge), fall_constraint low (negedge).  non_seq_* checks
    have no SDF check of their own and are left out."""
    d = verilog.read_design(vfile)
    lib = load_libs(lib_files)
    out = []
    for i in d.insts:
        for (cell, pin, rel, table), tab in sorted(lib.constraints.items(), key=lambda x: x[0]):
            if cell != i.cell or ":" not in rel:
                continue
            rpin, tt = rel.split(":", 1)
            e_pin = "rise" if table == "rise_constraint" else "fall"
            s_pin = res["arrivals"].get(f"{i.name}:{pin}", {}).get(e_pin, {}).get("slew", INITIAL_SLEW)
            i1, i2, v = tab
            if tt == "min_pulse_width":
                val = float(np.interp(s_pin / lib.tu, i1, v)) * lib.tu
                out.append({"inst": i.name, "cell": cell, "kind": "WIDTH", "pin": pin, "pin_edge": e_pin,
                            "related": None, "related_edge": None, "value": val})
                continue
            kind = tt.split("_")[0]
            if kind not in CHECK_KINDS or tt.startswith("non_seq"):
                continue
            e_rel = "rise" if tt.endswith("_rising") else "fall"
            s_rel = res["arrivals"].get(f"{i.name}:{rpin}", {}).get(e_rel, {}).get("slew", INITIAL_SLEW)
            val = libread.interp((i1, i2, v), s_pin / lib.tu, s_rel / lib.tu) * lib.tu
            out.append({"inst": i.name, "cell": cell, "kind": CHECK_KINDS[kind], "pin": pin, "pin_edge": e_pin,
                        "related": rpin, "related_edge": e_rel, "value": val})
    return out


def path(res: dict, to: str, edge: str) -> list:
    """The pins from the launch to `to` (edge at `to`), each with arrival and transition."""
    rows, node, e = [], to, edge
    while node is not None:
        a = res["arrivals"].get(node, {}).get(e)
        if a is None:
            raise EpricError(f"no {e} arrival at {node} (not on a path from {', '.join(res['launch'])})")
        rows.append({"pin": node, "edge": e, "t": a["t"], "slew": a["slew"]})
        frm = res["trace"][node][e]
        if frm is None:
            break
        node, e = frm
    rows.reverse()
    return rows


# ------------------------------------------------------------------ rings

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
        for dnode in n.drivers:
            if ":" in dnode:
                drivers[dnode.split(":")[0]] = n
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


def is_ring(vfile, spef_nets) -> bool:
    try:
        ring_stages(Path(vfile), spef_nets)
        return True
    except EpricError:
        return False


def stage_timing(st: Stage, lib: Lib, method: str, edge: str, s_in: float):
    """(gate delay, wire delay, load slew, detail) for the stage output `edge` at input slew."""
    load_node = f"{st.load_inst}:{st.load_pin}"
    tree = net_tree(st.net, {load_node: lib.pin_cap(st.load_cell, st.load_pin, edge)})
    drv = lib.driver(st.cell, st.out_pin, st.in_pin, "", edge, s_in)
    r = wire.net_timing(method, tree, [load_node], drv, lib.thresholds)
    x = r["sinks"][load_node]
    return r["gate"], x["wire"], x["slew"], {**r["detail"], "slew_drv": r["slew"]}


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
            edge = FLIP[edge]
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
