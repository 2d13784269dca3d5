"""Power from our own ngspice runs: internal energy of every timing arc's output edges (from the
arc decks' own transients), of input edges the output does not follow, and leakage per state.

Convention (README "Power"; the kit's tables follow the same, measured on inv_1):
- each edge has a window of the transient: from its input edge's start (0 for the first) to the
  start of the next input edge (resp. the end);
- charges over the window: Q_VDD = -integral of i(Vdd) (drawn from VDD), Q_VSS = integral of
  i(Vss) (returned to VSS), Q_load = integral of i(Vload) (into the external load);
- internal energy E = vdd * (Q_VDD + Q_VSS) / 2 - vdd * |Q_load| / 2 - c_own * vdd^2 / 2
  - leakage x time.  The first term is the edge's share of the supply energy: over a rise+fall
  cycle every node returns to where it started, so Q_VDD = Q_VSS summed over the two edges and
  the two first terms add up to exactly vdd * Q_VDD, the energy drawn from VDD.  The load's
  charge C_L*vdd passes VDD on the rise and VSS on the fall, so each edge carries half of it:
  vdd*|Q_load|/2 = C_L*vdd^2/2 is taken off both edges, which is what STA adds per transition as
  switching power (OpenSTA: 0.5 * C * V^2 * toggle rate).  Rise + fall + 2 x C_L*vdd^2/2 (+ the
  leakage) is therefore the supply energy of the cycle.  c_own is a three-state output's own Hi-Z
  capacitance: in the netlist (so inside Q), but written as the pin's `capacitance`, which STA
  adds to the net's switched capacitance (the tables' load is the net total for that reason).
  The load's charge is the integrated current of the 0 V source in series with it, not the
  nominal C_L*vdd: the same integration rule on both sides cancels its discretisation error
  (measured on inv_1 at 300 fF: 8 % of the internal energy with the nominal value, 0.05 % with
  the integrated one, against a 0.25 ps / reltol 1e-5 reference).
- leakage_power of a state is the power every source delivers to the cell at a DC operating
  point (vdd * I_VDD plus each held pin's level times its current: gate leakage, or the antenna's
  diodes); the window subtraction uses the rail mean vdd*(I_VDD + I_VSS)/2 of the state before
  the input's 50 % crossing and of the state after it.
"""
from __future__ import annotations

from itertools import product
from pathlib import Path

import numpy as np

from epric import EpricError
from epric.char import waveform
from epric.spice.run import Job, fill, fmt, template

ENERGY_VALUES = 6          # qd1 qs1 ql1 qd2 qs2 ql2 at the end of each arc point's EPRIC line
INP_SETTLE = 2e-9          # window after an input edge whose output holds its level
TEMPLATES = ("leakage.sp", "leakage_state.sp", "inpower.sp", "inpower_point.sp")


def when_of(pins, vec) -> str:
    return " * ".join(p if v else f"!{p}" for p, v in zip(pins, vec))


def edge_energy(v: float, qd: float, qs: float, ql: float, c_own: float = 0.0, leak_j: float = 0.0) -> float:
    """Internal energy (J) of one edge window from the integrated charges (C) of i(Vdd), i(Vss)
    and i(Vload) (see the module docstring)."""
    return v * (qs - qd) / 2 - v * abs(ql) / 2 - c_own * v * v / 2 - leak_j


def window_leak(p_before: float, p_after: float, t_from: float, t_split: float, t_to: float) -> float:
    """Leakage energy (J) in a window whose input crosses 50 % at t_split."""
    return p_before * (t_split - t_from) + p_after * (t_to - t_split)


# ---- leakage: DC operating points per state -------------------------------------------------

def leakage_job(sub, corner, pins, workdir: Path, netlist, includes: str = "") -> Job:
    """One deck: an operating point for every state of `pins` (the cell's inputs; a keeper's or
    antenna's pin), each held by a source; outputs open.  includes: more model files (the
    antenna cell's diodes.lib)."""
    vecs = list(product((0, 1), repeat=len(pins)))
    blocks = [fill(template("leakage_state.sp"), ID="s" + "".join(map(str, vec)) if pins else "s",
                   STATE=when_of(pins, vec) or "-",
                   SALTER="\n".join(f"alterparam vs_{p}={fmt(corner.vdd) if x else 0}" for p, x in zip(pins, vec))
                   or "* (no pins)",
                   PINPOWER=" ".join(f"-{fmt(corner.vdd)}*i(Vpin_{p})" for p, x in zip(pins, vec) if x) or "0")
              for vec in vecs]
    deck = fill(template("leakage.sp"), CELL=sub.name, PINS=", ".join(pins) or "none", CORNER=corner.name,
                VDD=fmt(corner.vdd), TEMP=fmt(corner.temp), SECTION=corner.section, NETLIST=netlist,
                PINPARAMS=(".param " + " ".join(f"vs_{p}=0" for p in pins)) if pins else "",
                PINSOURCES="\n".join(f"Vpin_{p} {p} 0 {{vs_{p}}}" for p in pins) or "* (no pins)",
                PORTS=" ".join(sub.ports), STATES="\n".join(blocks), NODESET="* (no stored state)",
                INCLUDES=includes or "* (no other models)")
    j = Job(deck, Path(workdir) / "leakage.sp", f"cell {sub.name} leakage, {len(vecs)} states",
            [("s" + "".join(map(str, v))) if pins else "s" for v in vecs], 3)
    j.meta = (list(pins), vecs)
    j.weight = len(vecs)
    return j


def leakage_from(res, v: float, cell: str) -> dict:
    """{state vector: (leakage power the sources deliver, rail-mean power vdd*(I_VDD+I_VSS)/2)} in W."""
    pins, vecs = res.job.meta
    out = {}
    for vec in vecs:
        idd, iss, ppin = res.rows[("s" + "".join(map(str, vec))) if pins else "s"]
        p_cell, p_rail = -v * idd + ppin, v * (iss - idd) / 2
        if not (np.isfinite(p_cell) and np.isfinite(p_rail)):
            raise EpricError(f"cell {cell} state '{when_of(pins, vec) or '-'}': leakage not finite; deck {res.job.path}")
        out[tuple(vec)] = (p_cell, p_rail)
    return out


def leakage_groups(pins, leak: dict):
    """[(when, W)] per state and cell_leakage_power: the mean over every state of the pins (each
    state equally likely; the kit's cell_leakage_power is that mean too, e.g. inv_1)."""
    groups = [(when_of(pins, vec), p[0]) for vec, p in sorted(leak.items())]
    return groups, float(np.mean([p for _, p in groups]))


# ---- arc energies from the arc decks ---------------------------------------------------------

def arc_times(shp, slew: float, t0: float, hold: float, tend: float):
    """(window-1 split, T2, window-2 split, TEND): the input's 50 % crossings of an arc point."""
    t2 = t0 + hold
    return (t0 + slew * waveform.offsets(shp, "rise", 0.5), t2,
            t2 + slew * waveform.offsets(shp, "fall", 0.5), tend)


def arc_energies(row, times, v, leak, state, ins, c_own: float):
    """(energy of window 1, energy of window 2) in J for one arc point; `row` the EPRIC values,
    the last ENERGY_VALUES of them the charges; `leak` keyed by vectors over `ins`."""
    qd1, qs1, ql1, qd2, qs2, ql2 = row[-ENERGY_VALUES:]
    ts1, t2, ts2, tend = times
    lo, hi = vector(state, ins, 0), vector(state, ins, 1)
    e1 = edge_energy(v, qd1, qs1, ql1, c_own, window_leak(leak[lo][1], leak[hi][1], 0.0, ts1, t2))
    e2 = edge_energy(v, qd2, qs2, ql2, c_own, window_leak(leak[hi][1], leak[lo][1], t2, ts2, tend))
    return e1, e2


def vector(state, ins, pin_value):
    """The input vector (over `ins`) of a state (side inputs + pin) with its pin at a value."""
    d = dict(state.side)
    d[state.pin] = pin_value
    return tuple(d[p] for p in ins)


# ---- input edges the output does not follow ---------------------------------------------------

class InState:
    """Pin `pin` toggling with the other inputs at `side`; the output keeps `level` (0/1), or
    floats through both edges (level None: starts at 0)."""

    def __init__(self, pin, side, level, hiz_end):
        self.pin, self.side, self.level, self.hiz_end = pin, tuple(side), level, hiz_end

    def when(self) -> str:
        return " * ".join(p if v else f"!{p}" for p, v in self.side)

    def tag(self) -> str:
        return self.pin + ("_" + "".join(f"{p}{v}" for p, v in self.side) if self.side else "")


def masked_states(ins, table: dict, skip=()) -> list:
    """Every (pin, side state) whose toggle leaves the output at its level.  `table` maps each
    input vector to the output value, or None where the output is Hi-Z (a Hi-Z output keeps the
    level it had).  hiz_end = (output Hi-Z after the rising edge, after the falling edge)."""
    out = []
    for i, p in enumerate(ins):
        if p in skip:
            continue
        others = [q for q in ins if q != p]
        for side in product((0, 1), repeat=len(others)):
            b0 = tuple(list(side[:i]) + [0] + list(side[i:]))
            b1 = tuple(list(side[:i]) + [1] + list(side[i:]))
            if b0 not in table or b1 not in table:
                continue
            y0, y1 = table[b0], table[b1]
            if y0 is not None and y1 is not None and y0 != y1:
                continue                       # a timing arc: its energy is the output's
            level = y0 if y0 is not None else y1
            out.append(InState(p, zip(others, side), level, (y1 is None, y0 is None)))
    return out


def inpower_jobs(sub, corner, header, states, out, i1, cl, workdir: Path, netlist, wf, ins):
    """One deck per pin: every masked state x every index_1 transition (7x1 tables)."""
    from epric.char import combinational as comb
    from epric.units import time_unit
    tu = time_unit(header["time_unit"])
    by_pin = {}
    for st in states:
        by_pin.setdefault(st.pin, []).append(st)
    floating = any(st.level is None or any(st.hiz_end) for st in states)
    jobs = []
    for pin, sts in by_pin.items():
        others = [q for q in ins if q != pin]
        shp0 = waveform.shape(wf, i1[0] * tu)
        blocks, ids, times = [], [], {}
        for st in sts:
            for a in range(len(i1)):
                slew = i1[a] * tu
                shp = waveform.shape(wf, slew)
                hold = slew * waveform.span(shp) + INP_SETTLE
                pid = f"{st.tag()}_{a}"
                t2, tend = comb.T0 + hold, comb.T0 + 2 * hold
                times[pid] = arc_times(shp, slew, comb.T0, hold, tend)
                blocks.append(fill(template("inpower_point.sp"), ID=pid, STATE=st.when() or "-", SLEW=fmt(slew),
                                   SALTER="\n".join([f"alterparam vs_{p}={fmt(corner.vdd) if x else 0}"
                                                     for p, x in st.side]
                                                    + ([f"alterparam vic={fmt(corner.vdd * (st.level or 0))}"]
                                                       if floating else [])) or "* (no side inputs)",
                                   TH=fmt(hold), KALTER="\n".join(f"alterparam {x}" for x in waveform.kparams(shp)),
                                   TSTEP=fmt(comb.ARC_TSTEP), TSTOP=fmt(tend + 100e-12), TMAX=fmt(comb.ARC_TMAX),
                                   OUT=out, T2=fmt(t2), TEND=fmt(tend)))
                ids.append(pid)
        deck = fill(template("inpower.sp"), CELL=sub.name, PIN=pin, OUT=out, CORNER=corner.name,
                    VDD=fmt(corner.vdd), TEMP=fmt(corner.temp), CL=fmt(cl), SECTION=corner.section,
                    NETLIST=netlist, KPARAMS=" ".join(waveform.kparams(shp0)),
                    SIDEPARAMS=(".param " + " ".join(f"vs_{p}=0" for p in others)) if others else "",
                    VIN=waveform.pwl_param(shp0, "t0", "slew", "vdd", "t0+th"),
                    SIDE="\n".join(f"Vside_{p} {p} 0 {{vs_{p}}}" for p in others) or "* (no side inputs)",
                    PORTS=" ".join(sub.ports), POINTS="\n".join(blocks),
                    IC=f".ic v({out})={{vic}}" if floating else "* (the output is driven in every state)")
        if comb.ARC_OPTIONS not in deck:
            raise EpricError(f"templates/inpower.sp: options line is not '{comb.ARC_OPTIONS}'")
        j = Job(deck, Path(workdir) / f"inpower_{pin}.sp",
                f"cell {sub.name} pin {pin} input energy, {len(sts)} states x {len(i1)} transitions", ids, 8)
        j.meta = (sts, times)
        j.weight = len(ids) * max(1, len(sub.devices))
        jobs.append(j)
    return jobs


def inpower_from(results, v, leak, ins, cell, n1) -> dict:
    """{pin: [(InState, {'rise_power': [J]*n1, 'fall_power': [...]})]} from inpower decks.
    An output that ends a window driven must be back within 2 % of its level."""
    from epric.char.combinational import SETTLE_TOL
    out = {}
    for r in results:
        sts, times = r.job.meta
        for st in sts:
            rise, fall = np.full(n1, np.nan), np.full(n1, np.nan)
            for a in range(n1):
                pid = f"{st.tag()}_{a}"
                v1, v2, qd1, qs1, ql1, qd2, qs2, ql2 = r.rows[pid]
                for val, hiz, when in ((v1, st.hiz_end[0], "after the rising edge"),
                                       (v2, st.hiz_end[1], "after the falling edge")):
                    if not hiz and st.level is not None and abs(val - v * st.level) > SETTLE_TOL * v:
                        raise EpricError(f"cell {cell} pin {st.pin} state '{st.when() or '-'}' transition {a}: "
                                         f"output {val:.4g} V has left its level {v * st.level} V {when}; "
                                         f"deck {r.job.path}")
                ts1, t2, ts2, tend = times[pid]
                lo, hi = vector(st, ins, 0), vector(st, ins, 1)
                rise[a] = edge_energy(v, qd1, qs1, ql1, 0.0, window_leak(leak[lo][1], leak[hi][1], 0.0, ts1, t2))
                fall[a] = edge_energy(v, qd2, qs2, ql2, 0.0, window_leak(leak[hi][1], leak[lo][1], t2, ts2, tend))
            out.setdefault(st.pin, []).append((st, {"rise_power": rise, "fall_power": fall}))
    return out


# ---- sequential cells (char/sequential.py) ---------------------------------------------------
# Leakage per input vector and stored value; the clock-to-output and clear/preset decks' own
# transients for their arcs' energy (a window per input edge); one deck per input pin for the edges
# the stored value and the outputs do not follow (a flip-flop's clock with D at the stored value,
# D while the clock is steady, a clear already applied).

def seq_states(f) -> dict:
    """{(input vector, IQ): switch-level node values} of every reachable, fully known state."""
    out = {}
    for vec in product((0, 1), repeat=len(f.inputs)):
        for iq in (0, 1):
            try:
                out[(vec, iq)] = f.state_for(dict(zip(f.inputs, vec)), iq)
            except EpricError:
                continue
    return out


def seq_when(f, vec, iq) -> str:
    """`when` over the inputs and the output that shows the stored value."""
    return when_of(list(f.inputs) + [f.iq_out], tuple(vec) + (iq,))


def seq_leakage_job(plan) -> Job:
    """One deck: an operating point per reachable (inputs, stored value), the state picked by a
    .nodeset of every node of the switch-level state (one parameter per node)."""
    f, corner, v = plan.f, plan.corner, plan.corner.vdd
    states = seq_states(f)
    nodes = sorted({n for st in states.values() for n in st})
    ns = {n: f"ns{k}" for k, n in enumerate(nodes)}
    name = lambda n: n if n in f.outputs else f"xdut.{n}"
    pins = list(f.inputs)
    tag = lambda vec, iq: "s" + "".join(map(str, vec)) + f"q{iq}"
    blocks = []
    for (vec, iq), nd in sorted(states.items()):
        alter = [f"alterparam vs_{p}={fmt(v) if x else 0}" for p, x in zip(pins, vec)]
        alter += [f"alterparam {ns[n]}={fmt(v * nd[n])}" for n in nodes if nd.get(n) is not None]
        blocks.append(fill(template("leakage_state.sp"), ID=tag(vec, iq), STATE=seq_when(f, vec, iq),
                           SALTER="\n".join(alter),
                           PINPOWER=" ".join(f"-{fmt(v)}*i(Vpin_{p})" for p, x in zip(pins, vec) if x) or "0"))
    deck = fill(template("leakage.sp"), CELL=plan.sub.name, PINS=", ".join(pins) + f", stored {f.iq_out}",
                CORNER=corner.name, VDD=fmt(v), TEMP=fmt(corner.temp), SECTION=corner.section,
                NETLIST=plan.netlist,
                PINPARAMS=".param " + " ".join([f"vs_{p}=0" for p in pins] + [f"{ns[n]}=0" for n in nodes]),
                PINSOURCES="\n".join(f"Vpin_{p} {p} 0 {{vs_{p}}}" for p in pins), PORTS=" ".join(plan.sub.ports),
                STATES="\n".join(blocks), INCLUDES="* (no other models)",
                NODESET=".nodeset " + " ".join(f"v({name(n)})={{{ns[n]}}}" for n in nodes))
    j = Job(deck, Path(plan.workdir) / "leakage.sp", f"cell {plan.cell} leakage, {len(states)} states",
            [tag(*k) for k in sorted(states)], 3)
    j.meta = ("seq_leakage", sorted(states))
    j.weight = len(states)
    return j


def seq_leakage_from(res, plan) -> dict:
    """{(vec, iq): (power the sources deliver, rail-mean power)} in W; the stored value checked on
    the operating point's output."""
    f, v = plan.f, plan.corner.vdd
    out = {}
    for vec, iq in res.job.meta[1]:
        idd, iss, ppin = res.rows["s" + "".join(map(str, vec)) + f"q{iq}"]
        out[(vec, iq)] = (-v * idd + ppin, v * (iss - idd) / 2)
    return out


def seq_leakage_groups(f, leak) -> tuple:
    groups = [(seq_when(f, vec, iq), p[0]) for (vec, iq), p in sorted(leak.items())]
    return groups, float(np.mean([p for _, p in groups]))


def seq_segments(plan, sc, times: dict) -> list:
    """[(t_from, (vec, iq))]: the cell's state from each move's 50 % crossing on (switch level)."""
    from epric.char import seqlogic
    f = plan.f
    net = seqlogic.Net(plan.sub, f.inputs)
    vec = dict(sc.vec0)
    nodes = f.state_for(vec, sc.iq0)
    segs = [(0.0, (tuple(vec[p] for p in f.inputs), sc.iq0))]
    for m in sorted(sc.moves, key=lambda m: times[m.t50]):
        vec[m.pin] = int(m.rising)
        nodes = net.settle(tuple(vec[p] for p in f.inputs), nodes)
        segs.append((times[m.t50], (tuple(vec[p] for p in f.inputs), f.stored(nodes))))
    return segs


def seq_window_leak(segs, leak, t_from, t_to) -> float:
    """Leakage energy (rail mean) between t_from and t_to over the state segments."""
    e = 0.0
    for k, (t, st) in enumerate(segs):
        t_end = segs[k + 1][0] if k + 1 < len(segs) else float("inf")
        lo, hi = max(t, t_from), min(t_end, t_to)
        if hi > lo:
            if st not in leak:
                raise EpricError(f"no leakage for state {st} (not a reachable switch-level state)")
            e += leak[st][1] * (hi - lo)
    return e


def seq_meas(outs, bounds) -> tuple:
    """meas lines and echo values integrating i(Vdd), i(Vss), i(Vload_<out>) over each window."""
    lines, vals = [], []
    for w in range(len(bounds) - 1):
        a, b = fmt(bounds[w]), fmt(bounds[w + 1])
        for src, tag in [("Vdd", "qd"), ("Vss", "qs")] + [(f"Vload_{o}", f"ql{k}") for k, o in enumerate(outs)]:
            n = f"epm_{tag}w{w}"
            lines += [f"let {n}=-1", f"meas tran {n} integ i({src}) from={a} to={b}"]
            vals.append(f"$&{n}")
    return lines, vals


def seq_energies(row, v, outs, bounds, segs, leak) -> list:
    """Internal energy of each window (J) from the charges at the end of an EPRIC row."""
    k = 2 + len(outs)
    nw = len(bounds) - 1
    q = row[len(row) - k * nw:]
    out = []
    for w in range(nw):
        qd, qs, *ql = q[w * k:(w + 1) * k]
        out.append(edge_energy(v, qd, qs, sum(abs(x) for x in ql), 0.0,
                               seq_window_leak(segs, leak, bounds[w], bounds[w + 1])))
    return out


def seq_masked(plan) -> list:
    """[(pin, vec, iq)]: every reachable state (pin low) whose pin toggles 0 -> 1 -> 0 leave the
    stored value and every output where they were (switch level)."""
    from epric.char import seqlogic
    f = plan.f
    net = seqlogic.Net(plan.sub, f.inputs)
    states = seq_states(f)
    out = []
    for (vec, iq), nodes in sorted(states.items()):
        for i, p in enumerate(f.inputs):
            if vec[i]:
                continue
            up = tuple(1 if k == i else x for k, x in enumerate(vec))
            n1 = net.settle(up, nodes)
            n2 = net.settle(vec, n1)
            same = lambda n: f.stored(n) == iq and all(n.get(o) == nodes.get(o) for o in f.outputs)
            if same(n1) and same(n2):
                out.append((p, vec, iq))
    return out


def seq_inpower_jobs(plan) -> list:
    """One deck per masked (pin, state): the pin rises at t0 and falls at t0+h, every index_1
    transition; every output at its grid's mid load through its Vload; windows split at the start
    of the falling edge."""
    from epric.char import combinational as comb
    from epric.char.sequential import Move, Scenario, T_EDGE0
    f, v = plan.f, plan.corner.vdd
    jobs = []
    for pin, vec, iq in seq_masked(plan):
        vec0 = dict(zip(f.inputs, vec))
        sc = Scenario(vec0, iq, [Move(pin, True, "t0", "a"), Move(pin, False, "t0+h", "a")], f.iq_out, iq)
        cl = {q: plan.grids[q][1][comb.CAP_POINT[1]] * plan.cu for q in f.outputs}
        blocks, meta = [], {}
        for a, x in enumerate(plan.i1):
            slew = x * plan.tu
            shp = waveform.shape(plan.wf, slew)
            span = slew * waveform.span(shp)
            t0 = T_EDGE0 + span
            h = span + INP_SETTLE
            tend = t0 + 2 * h
            b1 = t0 + h - slew * waveform.offsets(shp, "fall", 0.5)
            bounds = [0.0, b1, tend]
            lines, vals = seq_meas(f.outputs, bounds)
            lines += ["let epm_v1=-1", "let epm_v2=-1", f"meas tran epm_v1 find v({f.iq_out}) at={fmt(b1)}",
                      f"meas tran epm_v2 find v({f.iq_out}) at={fmt(tend)}"]
            alter = [f"alterparam sa={fmt(slew)}", f"alterparam sb={fmt(slew)}", f"alterparam t0={fmt(t0)}",
                     f"alterparam h={fmt(h)}"] + [f"alterparam cl_{q}={fmt(cl[q])}" for q in f.outputs] + \
                    [f"alterparam {k}" for k in plan._shape_params(slew, "a") + plan._shape_params(slew, "b")]
            blocks.append(fill(template("seq_point.sp"), ID=f"{a}", WHAT=f"{pin} transition {fmt(slew)} s",
                               ALTER="\n".join(alter), TSTEP=fmt(comb.ARC_TSTEP), TSTOP=fmt(tend + 100e-12),
                               TMAX=fmt(comb.ARC_TMAX), MEAS="\n".join(lines),
                               VALUES=" ".join(["$&epm_v1", "$&epm_v2"] + vals)))
            meta[f"{a}"] = (bounds, seq_segments(plan, sc, {"t0": t0, "t0+h": t0 + h}))
        kp0 = plan._shape_params(plan.i1[0] * plan.tu, "a") + plan._shape_params(plan.i1[0] * plan.tu, "b")
        deck = plan._deck(f"input energy of {pin} (outputs held)",
                          f"{pin} rises then falls with every other input steady; the stored value and the "
                          f"outputs stay; energy per window as in arc.sp (README \"Power\")", sc, blocks,
                          seq_loads(f.outputs), "sa=100p sb=100p t0=1n h=5n " + " ".join(f"cl_{q}=10f" for q in f.outputs),
                          kp0, comb.ARC_OPTIONS)
        st = "".join(map(str, vec)) + f"q{iq}"
        j = Job(deck, plan.workdir / f"inpower_{pin}_{st}.sp",
                f"cell {plan.cell} pin {pin} input energy, state {seq_when(f, vec, iq)}",
                [f"{a}" for a in range(len(plan.i1))], 2 + 2 * (2 + len(f.outputs)))
        j.meta = ("seq_inpower", pin, vec, iq, meta)
        j.weight = len(plan.i1) * len(plan.sub.devices)
        jobs.append(j)
    return jobs


def seq_loads(outs) -> str:
    """Each output's load behind a 0 V source whose current is the load's charge."""
    return "\n".join(f"Vload_{q} {q} epric_load_{q} 0\nCl_{q} epric_load_{q} 0 {{cl_{q}}}" for q in outs)


def seq_inpower_from(results, plan, leak) -> dict:
    """{pin: [(when, {rise_power, fall_power: J per index_1})]} from the masked-input decks; the
    stored value must be where it was after each edge."""
    from epric.char import combinational as comb
    f, v = plan.f, plan.corner.vdd
    out = {}
    for r in results:
        _, pin, vec, iq, meta = r.job.meta
        rise, fall = np.full(len(plan.i1), np.nan), np.full(len(plan.i1), np.nan)
        for a in range(len(plan.i1)):
            row = r.rows[f"{a}"]
            for val in row[:2]:
                if abs(val - v * iq) > comb.SETTLE_TOL * v:
                    raise EpricError(f"cell {plan.cell} pin {pin} state {seq_when(f, vec, iq)} transition {a}: "
                                     f"{f.iq_out} at {val:.4g} V, not held at {v * iq} V; deck {r.job.path}")
            bounds, segs = meta[f"{a}"]
            rise[a], fall[a] = seq_energies(row, v, f.outputs, bounds, segs, leak)
        side = [(p, x) for p, x in zip(f.inputs, vec) if p != pin] + [(f.iq_out, iq)]
        when = " * ".join(p if x else f"!{p}" for p, x in side)
        out.setdefault(pin, []).append((when, {"rise_power": rise, "fall_power": fall}))
    return out
