"""Sequential cells (flip-flops, latches, clock gates): clock-to-Q and clear/preset tables, setup,
hold, recovery, removal, non-sequential checks and minimum pulse widths, all from our ngspice runs.

Function: char/seqlogic.py reads the stored state off a switch-level simulation of the netlist (ff,
latch or clock gate; next_state, clear/preset; which output is IQ).  Every deck here starts from a
known state: .ic on the storage nodes, the node values of the switch-level state with the same
inputs and stored value (templates/seq.sp).

Delay tables (7x7: transition of the related pin x load, from templates/seq_point.sp):
- rising_edge / falling_edge (flip-flop clock, latch opening edge): the active edge with the data
  at the new value, the inactive edge, the data toggled half-way through the inactive phase, the
  active edge again: both output edges from one transient (templates/seq_point.sp);
- clear / preset: the asynchronous pin asserts, the output moves to its forced value;
- latch D -> Q (transparent) and a clock gate's CLK -> GCLK (enabled): combinational arcs, the
  decks of combinational.py with the enable as a side input.

Constraints (4x4: constrained pin transition x related pin transition; pulse widths 1-D), each a
search inside ngspice (templates/seq_search.sp, one transient per trial, templates/seq_try.sp):
- the constrained pin's edge is placed x before (setup, recovery, non_seq_setup) or after (hold,
  removal, non_seq_hold) the related pin's edge, 50 % to 50 %; the width x of a pulse, 50 % to 50 %;
- a trial passes when the cell ends in the correct state and, where the correct outcome moves the
  output, the delay of that output edge from the event that causes it (the clock edge; for a
  transparent latch the data edge) is within PUSHOUT of its delay with the constraint relaxed
  (the reference, one run per transition of that event's pin); where the correct outcome leaves
  the output alone, its glitch must stay within GLITCH of the supply;
- the smallest passing x is found by bisection to RESOLUTION, from a bracket around a guess
  extrapolated from the points of the same table solved before (steps double until the bracket
  holds); the table value is the passing end.  The transients per point are reported.
"""
from __future__ import annotations

import json
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from epric import EpricError, kit
from epric.char import combinational as comb
from epric.char import logic, power, seqlogic, waveform
from epric.spice.run import Job, fill, fmt, template
from epric.units import cap_unit, time_unit

SEQ_VERSION = "4"            # bump when a sequential deck or the method changes (cache key)
PUSHOUT = ("pct", 0.10)      # ("pct", f): delay <= (1+f) x reference; ("ps", s): <= reference + s
GLITCH = 0.10                # output excursion allowed where the correct outcome does not move it (x VDD)
RESOLUTION = 1e-12           # bracket width at which a constraint search stops
MAXSTEPS = 14                # doublings of the bracket step before a search gives up
FINAL_TOL = 0.10             # the output at the end of a trial within this fraction of VDD of its rail
SEARCH_OPTIONS = ".option method=gear reltol=1e-4 trtol=3 chgtol=1e-15"
T_EDGE0 = 100e-12            # earliest start of a moving edge
SETTLE = 1.5e-9              # window after the last event (plus the slowest edge's length)
DATA_SLEW_INDEX = 0          # non-measured data toggles use the grid's first transition
TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


# ---------------------------------------------------------------------------------------------
# scenarios: what moves, from which state, what the output must do
@dataclass
class Move:
    pin: str
    rising: bool
    t50: str          # SPICE expression of the 50 % crossing time
    tag: str          # edge-shape parameter prefix ('a' related / clock, 'b' constrained / data)
    ramp: bool = False  # an edge nothing is timed from: a linear ramp (two breakpoints, not 18)


@dataclass
class Scenario:
    vec0: dict                 # input levels at t = 0
    iq0: int                   # stored value at t = 0
    moves: list                # [Move]
    out: str                   # output observed
    expect: int                # its value at the end
    trig: tuple = ()           # (pin, rising): the edge the output's move is timed from ('' = glitch check)
    times: str = ""            # .param line of the timing expressions (c50, p50 / e1, e2)
    tstop: str = ""            # nutmeg expression of the trial's stop time in terms of $epr_x
    pulse: bool = False        # the output pulses with the input (a clock gate's active pulse)


@dataclass
class CSpec:
    """One constraint or pulse-width table."""
    pin: str                   # constrained pin
    related: str
    ttype: str                 # setup_rising, hold_falling, recovery_rising, removal_rising,
    #                            non_seq_setup_rising, non_seq_hold_rising, min_pulse_width
    table: str                 # rise_constraint | fall_constraint
    sides: list                # [{pin: level}] static levels of the other inputs, one per state (max taken)
    kind: str                  # 'before' | 'after' | 'pulse'
    note: str = ""


def _lit(p, v):
    return p if v else f"!{p}"


class Plan(comb.Plan):
    """Plan of a sequential cell: delay arcs, constraint searches and pin capacitance."""

    extra_templates = ("seq.sp", "seq_point.sp", "seq_search.sp", "seq_try.sp")

    def __init__(self, cell_name, corner, workroot, netlist=None, cache_dir=None, grid_cell=None,
                 pushout=PUSHOUT, glitch=GLITCH):
        self.cache_dir = cache_dir
        self.pushout, self.glitch = tuple(pushout), glitch
        info = kit.shipped_info(corner.name, cache_dir)
        sub = kit.get_cell(cell_name, netlist)
        self.info, self.sub, self.corner, self.cell = info, sub, corner, cell_name
        self.f = seqlogic.analyse(sub)
        self.ins, self.outs = self.f.inputs, self.f.outputs
        gc = grid_cell or cell_name
        self.grids = {o: kit.cell_grid(info, gc, o) for o in self.outs}
        self.out = self.outs[0]
        self.i1, self.i2, self.maxcap = self.grids[self.out]
        self.netlist = Path(netlist).resolve() if netlist else kit.stdcell_spice()
        self.wf = waveform.driver_waveform(corner, info["header"])
        h = info["header"]
        self.tu, self.cu = time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])
        self.th = comb._thresholds(h)
        comb._check_thresholds(self.th)
        self.vmid = self.th["in_r"] * corner.vdd
        self.cgrids = self._constraint_grids(gc)
        self.arcs = self._comb_arcs()               # latch transparency, clock gate: combinational
        self.edge_states = self._edge_states()
        self.cspecs = self._cspecs()
        self.func = self.f.next_state
        tag = "" if netlist is None else "_" + Path(netlist).stem[:24]
        self.workdir = Path(workroot) / "work" / corner.name / (cell_name + tag)
        self.key = comb.cell_key(sub, corner, self.i1, self.i2, self.wf, self.extra_templates) + \
            kit.sha(json.dumps([SEQ_VERSION, self.pushout, self.glitch, RESOLUTION, SEARCH_OPTIONS,
                                {o: g[:2] for o, g in self.grids.items()}, self.cgrids], sort_keys=True))
        self.split(comb.CHUNK_MAX)
        by_pin = {}
        for st in comb.cap_states(sub):
            by_pin.setdefault(st.pin, []).append(st)
        self.cap_jobs = [comb.cap_jobs(sub, corner, h, sts, self.i1, self.i2, self.workdir, self.netlist, self.wf)
                         for sts in by_pin.values()]
        # power (char/power.py): leakage per (inputs, stored value), edges the outputs do not follow
        self.power_jobs = [power.seq_leakage_job(self)] + power.seq_inpower_jobs(self)
        self.extra_jobs = self.more_jobs()

    # ---- what is measured ---------------------------------------------------------------------
    def _inactive(self) -> dict:
        """Asynchronous pins at their inactive levels."""
        return {p: 1 - b for p, (b, _) in self.f.asyncs.items()}

    def _data_vec(self, side: dict, pin=None, val=None) -> tuple:
        d = dict(side)
        if pin is not None:
            d[pin] = val
        return tuple(d[q] for q in self.f.data_pins)

    def _comb_arcs(self) -> list:
        """Combinational arcs: a latch's data pins while transparent, a clock gate's clock while
        enabled (as logic.Arc, for combinational.arc_jobs and the held-out check)."""
        f = self.f
        arcs = []
        if f.kind == "latch":
            base = {**self._inactive(), f.clock: f.active}
            for p in f.data_pins:
                for side in self._sens_sides(p):
                    for o in self.outs:
                        inv = f.out_fn[o] == "IQN"
                        y0, y1 = f.next_tt[self._data_vec(side, p, 0)], f.next_tt[self._data_vec(side, p, 1)]
                        sense = "positive_unate" if (y1 > y0) != inv else "negative_unate"
                        full = {**base, **side}
                        st = logic.ArcState(p, o, tuple((q, full[q]) for q in self.ins if q != p), sense)
                        arcs.append(logic.Arc(p, o, [st]))
        elif f.kind == "clock_gate":
            on = next(k for k, y in f.next_tt.items() if y == 1)
            side = dict(zip(f.data_pins, on))
            for o in self.outs:
                st = logic.ArcState(f.clock, o, tuple((q, side[q]) for q in self.ins if q != f.clock),
                                    "positive_unate" if f.active else "negative_unate")
                arcs.append(logic.Arc(f.clock, o, [st]))
        return arcs

    def _sens_sides(self, p) -> list:
        """Levels of the other data pins under which `p` moves the next state: one per cube of the
        minimal cover of that condition (other pins of a cube at 0)."""
        others = [q for q in self.f.data_pins if q != p]
        from itertools import product
        sens = {}
        for bits in product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            sens[bits] = int(self.f.next_tt[self._data_vec(side, p, 0)] != self.f.next_tt[self._data_vec(side, p, 1)])
        if not others:
            return [{}]
        expr = logic.sop(others, sens)
        sides = []
        for cube in expr.split("+"):
            lits = [x for x in cube.strip("()").split("*") if x]
            side = {q: 0 for q in others}
            for x in lits:
                side[x.lstrip("!")] = 0 if x.startswith("!") else 1
            sides.append(side)
        return sides

    def _edge_states(self) -> list:
        """Clock-to-output groups (ff clock, latch opening edge): one state per data pin whose
        sensitising condition is one cube (its `when`), plus the default (max over them)."""
        f = self.f
        if f.kind not in ("ff", "latch"):
            return []
        sts = []
        for p in f.data_pins:
            sides = self._sens_sides(p)
            if len(sides) != 1:
                continue
            side = sides[0]
            cube = [q for q in side if self._cube_lit(p, q)]
            sts.append((p, side, " * ".join(_lit(q, side[q]) for q in cube),
                        " && ".join(f"{q} == 1'b{side[q]}" for q in cube)))
        return sts

    def _cube_lit(self, p, q) -> bool:
        """q matters for p's sensitisation (the cube keeps it)."""
        others = [x for x in self.f.data_pins if x != p]
        side = self._sens_sides(p)[0]
        flip = dict(side)
        flip[q] = 1 - side[q]
        s1 = self.f.next_tt[self._data_vec(side, p, 0)] != self.f.next_tt[self._data_vec(side, p, 1)]
        s2 = self.f.next_tt[self._data_vec(flip, p, 0)] != self.f.next_tt[self._data_vec(flip, p, 1)]
        return q in others and s1 != s2

    def _cspecs(self) -> list:
        f = self.f
        specs = []
        rf = lambda r: "rise_constraint" if r else "fall_constraint"
        if f.kind in ("ff", "clock_gate"):
            close = f.active                    # the capturing edge (a gate's latch closes on it)
        else:
            close = 1 - f.active                # a latch closes on the edge leaving the active level
        edge = "rising" if close else "falling"
        for p in f.data_pins:
            sides = self._sens_sides(p)
            for r in (1, 0):
                specs.append(CSpec(p, f.clock, f"setup_{edge}", rf(r), sides, "before"))
                specs.append(CSpec(p, f.clock, f"hold_{edge}", rf(r), sides, "after"))
        for a, (b, _) in f.asyncs.items():
            specs.append(CSpec(a, f.clock, f"recovery_{edge}", rf(1 - b), [{}], "before"))
            specs.append(CSpec(a, f.clock, f"removal_{edge}", rf(1 - b), [{}], "after"))
        if f.clear and f.preset:
            dom = self._dominant()
            other = next(a for a in f.asyncs if a != dom)
            b_d, b_o = f.asyncs[dom][0], f.asyncs[other][0]
            oe = "rising" if b_o == 0 else "falling"
            specs.append(CSpec(dom, other, f"non_seq_setup_{oe}", rf(1 - b_d), [{}], "before"))
            specs.append(CSpec(dom, other, f"non_seq_hold_{oe}", rf(1 - b_d), [{}], "after"))
        # pulse widths: a flip-flop's or a gate's clock both levels, a latch's enable its active level,
        # an asynchronous pin its asserted level (rise_constraint = high pulse)
        levels = (1, 0) if f.kind in ("ff", "clock_gate") else (f.active,)
        for lv in levels:
            specs.append(CSpec(f.clock, f.clock, "min_pulse_width", rf(lv), [{}], "pulse"))
        for a, (b, _) in f.asyncs.items():
            specs.append(CSpec(a, a, "min_pulse_width", rf(b), [{}], "pulse"))
        return specs

    def _dominant(self) -> str:
        """Of clear and preset, the one whose forced value the cell shows when both are active."""
        iq = 1 if self.f.clear_preset[0] == "H" else 0
        return next(a for a, (_, y) in self.f.asyncs.items() if y == iq)

    def _constraint_grids(self, gc) -> dict:
        """(pin, related, timing_type, table) -> (template, index_1, index_2) from the shipped file;
        a group the kit lacks takes the cell's own grid of that template kind."""
        out = {}
        for g in self.info.get("constraints", {}).get(gc, []):
            out[f"{g['pin']}|{g['related_pin']}|{g['timing_type']}|{g['table']}"] = \
                [g["template"], g["index_1"], g["index_2"]]
        return out

    def cgrid(self, s: CSpec):
        k = f"{s.pin}|{s.related}|{s.ttype}|{s.table}"
        if k in self.cgrids:
            return self.cgrids[k]
        pulse = s.ttype == "min_pulse_width"
        same = [v for kk, v in sorted(self.cgrids.items()) if (kk.split("|")[2] == "min_pulse_width") == pulse]
        if not same:
            raise EpricError(f"cell {self.cell}: the shipped Liberty has no "
                             f"{'pulse-width' if pulse else 'constraint'} grid for {s.pin} {s.ttype}")
        return same[0]

    # ---- decks ------------------------------------------------------------------------------------
    def _shape_params(self, slew: float, tag: str) -> list:
        shp = waveform.shape(self.wf, slew)
        return waveform.kparams(shp, tag) + [f"{tag}r50={waveform.offsets(shp, 'rise', 0.5):.6g}",
                                             f"{tag}f50={waveform.offsets(shp, 'fall', 0.5):.6g}"]

    def _pwl(self, v0: int, moves: list) -> str:
        shp = waveform.shape(self.wf, self.i1[0] * self.tu)      # levels only; times are parameters
        pts = [f"0 {'{vdd}' if v0 else 0}"]
        for m in moves:
            e = "rise" if m.rising else "fall"
            if m.ramp:               # 0-100 % in transition / 0.6, centred on its 50 % time
                pts += [f"'({m.t50})-s{m.tag}/1.2' '{'0' if m.rising else 'vdd'}'",
                        f"'({m.t50})+s{m.tag}/1.2' '{'vdd' if m.rising else '0'}'"]
                continue
            start = f"({m.t50})-s{m.tag}*{m.tag}{e[0]}50"
            pts += waveform.edge_points_param(shp, e, start, f"s{m.tag}", "vdd", m.tag)
        return "PWL(" + " ".join(pts) + ")"

    def _ic(self, vec0: dict, iq0: int) -> str:
        f = self.f
        nodes = f.state_for(vec0, iq0)
        net = seqlogic.Net(self.sub, self.ins)
        vec = tuple(vec0[p] for p in self.ins)
        comb_nodes = net.comb(vec)
        # only nodes the state drives: a floating node held by .ic would be a source the circuit
        # does not have (measured on dfrbpq_1: the node between a reset-off NMOS and its stack,
        # held at 0, let the operating point settle with Q high under reset)
        driven = net.driven(vec, nodes)
        v = self.corner.vdd
        ic = []
        for n, x in nodes.items():
            if n in comb_nodes or n in self.ins or n not in driven:
                continue
            name = n if n in self.outs else f"xdut.{n}"
            ic.append(f"v({name})={fmt(v * x)}")
        return (".ic " + " ".join(ic)) if ic else "* (no .ic: the inputs decide every node of this state)"

    def _deck(self, what, method, sc: Scenario, points: list, loads: str, params: str, kp0: list,
              options: str) -> str:
        state = ", ".join(f"{p}={sc.vec0[p]}" for p in self.ins) + f", IQ={sc.iq0}"
        return fill(template("seq.sp"), CELL=self.sub.name, WHAT=what, CORNER=self.corner.name,
                    VDD=fmt(self.corner.vdd), TEMP=fmt(self.corner.temp), STATE=state, METHOD=method,
                    PARAMS=params, KPARAMS=" ".join(kp0), TIMES=sc.times or "tdummy=0",
                    SECTION=self.corner.section, NETLIST=self.netlist, OPTIONS=options,
                    SOURCES=self._sources(sc), PORTS=" ".join(self.sub.ports), LOADS=loads,
                    IC=self._ic(sc.vec0, sc.iq0), POINTS="\n".join(points))

    # -- delay tables (7x7)
    def _edge_scenario(self, p, side, y1) -> Scenario:
        """Active edge (captures y1 from the data), inactive edge, data toggled, active edge
        (captures 1 - y1).  Times: t0, t0+h, t0+2h; the data at t0+1.5h."""
        f = self.f
        dv = lambda y: next(v for v in (0, 1) if f.next_tt[self._data_vec(side, p, v)] == y)
        vec0 = {**self._inactive(), **side, p: dv(y1), f.clock: 1 - f.active}
        if f.kind == "latch":
            vec0[f.clock] = 1 - f.active
        act = bool(f.active)
        moves = [Move(f.clock, act, "t0", "a"), Move(f.clock, not act, "t0+h", "a", ramp=True),
                 Move(f.clock, act, "t0+2*h", "a"),
                 Move(p, bool(dv(1 - y1)), "t0+1.5*h", "b", ramp=True)]
        return Scenario(vec0, 1 - y1, moves, self.f.iq_out, 1 - y1, (f.clock, act))

    def _async_scenario(self, a, clk, dnext=None) -> Scenario:
        b, y = self.f.asyncs[a]
        f = self.f
        dnext = 1 - y if dnext is None else dnext
        vec0 = {**self._inactive(), f.clock: clk,      # data at the stored value (a transparent latch)
                **dict(zip(f.data_pins, next(k for k, v in f.next_tt.items() if v == dnext)))}
        return Scenario(vec0, 1 - y, [Move(a, bool(b), "t0", "a")], f.iq_out, y, (a, bool(b)))

    def _out_edges(self, o, first_rise: bool):
        return ("rise", "fall") if first_rise else ("fall", "rise")

    def _delay_jobs(self, name, sc: Scenario, related, n_edges: int, chunk: int, out: str, points=None) -> list:
        """7x7 decks over (related pin transition, load of `out`); every other output carries the
        smallest load of its grid (NLDM: a table depends on its own output's load only)."""
        v = self.corner.vdd
        th = self.th
        pts = points or [(a, b) for a in range(len(self.i1)) for b in range(len(self.i2))]
        ptext = template("seq_point.sp")
        dslew = self.i1[DATA_SLEW_INDEX] * self.tu
        nd = -(-len(pts) // max(1, chunk))
        size = -(-len(pts) // nd)
        jobs = []
        o = out
        energy = {}           # per point: window bounds and state segments (power)
        rises = (sc.iq0 == 0) == (self.f.out_fn[o] == "IQ") if self.f.kind != "clock_gate" else True
        e1, e2 = ("rise", "fall") if rises else ("fall", "rise")
        ed = "rise" if sc.trig[1] else "fall"
        lo, hi = fmt(th["lo_r"] * v), fmt(th["hi_r"] * v)
        w = {"rise": (lo, hi), "fall": (hi, lo)}
        mid = fmt(self.vmid)
        for c0 in range(0, len(pts), size):
            part = pts[c0:c0 + size]
            blocks = []
            for a, b in part:
                slew = self.i1[a] * self.tu
                cl = {q: self.grids[q][1][b if q == o else 0] * self.cu for q in self.outs}
                span = slew * waveform.span(waveform.shape(self.wf, slew))
                h = span + comb.settle_time(cl[o], self.maxcap * self.cu)
                t0 = T_EDGE0 + span
                tstop = t0 + (2 * n_edges - 1) * h + 100e-12
                alter = [f"alterparam sa={fmt(slew)}", f"alterparam sb={fmt(dslew)}", f"alterparam t0={fmt(t0)}",
                         f"alterparam h={fmt(h)}"] + [f"alterparam cl_{q}={fmt(cl[q])}" for q in self.outs] + \
                        [f"alterparam {x}" for x in self._shape_params(slew, "a") + self._shape_params(dslew, "b")]
                meas = ["let epm_d1=-1", "let epm_s1=-1", "let epm_v1=-1",
                        f"meas tran epm_d1 trig v({sc.trig[0]}) val={mid} {ed}=1 targ v({o}) val={mid} {e1}=1",
                        f"meas tran epm_s1 trig v({o}) val={w[e1][0]} {e1}=1 targ v({o}) val={w[e1][1]} {e1}=1",
                        f"meas tran epm_v1 find v({o}) at={fmt(t0 + h)}"]
                vals = ["$&epm_d1", "$&epm_s1", "$&epm_v1"]
                if n_edges > 1:
                    td = fmt(t0 + 1.5 * h)
                    meas += ["let epm_d2=-1", "let epm_s2=-1", "let epm_v2=-1",
                             f"meas tran epm_d2 trig v({sc.trig[0]}) val={mid} {ed}=2 targ v({o}) val={mid} td={td} {e2}=1",
                             f"meas tran epm_s2 trig v({o}) val={w[e2][0]} td={td} {e2}=1 "
                             f"targ v({o}) val={w[e2][1]} td={td} {e2}=1",
                             f"meas tran epm_v2 find v({o}) at={fmt(tstop - 50e-12)}"]
                    vals += ["$&epm_d2", "$&epm_s2", "$&epm_v2"]
                # energy of each input edge's window (arc.sp's convention, char/power.py)
                bounds, segs = self._energy_windows(sc, slew, dslew, t0, h, tstop - 50e-12)
                em, ev = power.seq_meas(self.outs, bounds)
                meas += em
                vals += ev
                energy[f"{a}_{b}"] = (bounds, segs)
                blocks.append(fill(ptext, ID=f"{a}_{b}", WHAT=f"{related} transition {fmt(slew)} s, load "
                                   + ", ".join(f"{q} {fmt(c)} F" for q, c in cl.items()),
                                   ALTER="\n".join(alter), TSTEP=fmt(comb.ARC_TSTEP), TSTOP=fmt(tstop),
                                   TMAX=fmt(comb.ARC_TMAX), MEAS="\n".join(meas), VALUES=" ".join(vals)))
            slew0 = self.i1[part[0][0]] * self.tu
            kp0 = self._shape_params(slew0, "a") + self._shape_params(dslew, "b")
            loads = power.seq_loads(self.outs)
            params = "sa=100p sb=100p t0=1n h=5n " + " ".join(f"cl_{q}=10f" for q in self.outs)
            method = (f"Delay 50 % of {related} to 50 % of {o}, transition 20 %-80 % of {o}; {o} loaded with its "
                      f"grid's load, every other output with its grid's smallest.")
            deck = self._deck(f"{name} -> {o}, points {part[0]}..{part[-1]}", method, sc, blocks, loads, params, kp0,
                              comb.ARC_OPTIONS)
            j = Job(deck, self.workdir / f"{name}_{o}_{c0 // size}.sp",
                    f"cell {self.cell} {name} -> {o} points {part[0]}..{part[-1]} (index_1 i, index_2 j)",
                    [f"{a}_{b}" for a, b in part], 3 * (2 if n_edges > 1 else 1)
                    + len(sc.moves) * (2 + len(self.outs)))
            j.meta = ("delay", name, part, sc, n_edges, o, (e1, e2))
            j.energy = {k: energy[k] for k in j.expect}
            j.weight = 2 * n_edges * len(part) * len(self.sub.devices)
            jobs.append(j)
        return jobs

    def _energy_windows(self, sc: Scenario, sa, sb, t0, h, tend):
        """Window bounds (each input edge's start; 0 and tend at the ends) and the state segments
        (from each edge's 50 % crossing) of a delay deck point, for its energies."""
        times = {}
        starts = []
        for m in sc.moves:
            t50 = float(eval(m.t50, {"__builtins__": {}}, {"t0": t0, "h": h}))
            times[m.t50] = t50
            s = sa if m.tag == "a" else sb
            e = "rise" if m.rising else "fall"
            starts.append(t50 - (s / 1.2 if m.ramp else s * waveform.offsets(waveform.shape(self.wf, s), e, 0.5)))
        bounds = [0.0] + sorted(starts)[1:] + [tend]
        return bounds, power.seq_segments(self, sc, times)

    # -- constraint searches
    def _cscenario(self, s: CSpec, side: dict) -> Scenario:
        """The stimulus of one constraint table in one side state."""
        f = self.f
        sgn = -1 if s.kind == "before" else 1
        times = f"c50={{t0+max(0,{-sgn}*x)}} p50={{c50+({sgn})*x}}"
        tstop = "{T0} + abs($epr_x) + {SET}"
        inact = self._inactive()
        if s.ttype == "min_pulse_width":
            return self._pulse_scenario(s)
        r = s.table == "rise_constraint"
        if s.ttype.startswith(("setup", "hold")):
            new, old = int(r), int(not r)
            d = {**side}
            if f.kind == "latch":
                vec0 = {**inact, **side, s.pin: old, f.clock: f.active}
                iq0 = f.next_tt[self._data_vec(d, s.pin, old)]
                moves = [Move(s.pin, bool(r), "p50", "b"), Move(f.clock, not f.active, "c50", "a")]
                y = f.next_tt[self._data_vec(d, s.pin, new if s.kind == "before" else old)]
                trig = (s.pin, bool(r)) if y != iq0 else ()
                return Scenario(vec0, iq0, moves, f.iq_out, y, trig, times, tstop)
            if f.kind == "clock_gate":
                vec0 = {**side, s.pin: old, f.clock: 1 - f.active}
                iq0 = f.next_tt[self._data_vec(d, s.pin, old)]
                y = f.next_tt[self._data_vec(d, s.pin, new if s.kind == "before" else old)]
                moves = [Move(s.pin, bool(r), "p50", "b"), Move(f.clock, bool(f.active), "c50", "a")]
                out0 = 0 if f.active else 1      # the gate's output while its clock is inactive
                yo = y if f.active else 1 - y
                trig = (f.clock, bool(f.active)) if yo != out0 else ()
                return Scenario(vec0, iq0, moves, f.iq_out, yo, trig, times, tstop)
            # flip-flop: the captured value is the opposite of the stored one, so capture moves Q
            y = f.next_tt[self._data_vec(d, s.pin, new if s.kind == "before" else old)]
            vec0 = {**inact, **side, s.pin: old, f.clock: 1 - f.active}
            moves = [Move(s.pin, bool(r), "p50", "b"), Move(f.clock, bool(f.active), "c50", "a")]
            return Scenario(vec0, 1 - y, moves, f.iq_out, y, (f.clock, bool(f.active)), times, tstop)
        if s.ttype.startswith(("recovery", "removal")):
            b, ya = f.asyncs[s.pin]
            dvec = dict(zip(f.data_pins, next(k for k, v in f.next_tt.items() if v == 1 - ya)))
            if f.kind == "latch":
                vec0 = {**inact, **dvec, s.pin: b, f.clock: f.active}
                moves = [Move(s.pin, not b, "p50", "b"), Move(f.clock, not f.active, "c50", "a")]
                y = 1 - ya if s.kind == "before" else ya
                trig = (s.pin, not b) if y != ya else ()
                return Scenario(vec0, ya, moves, f.iq_out, y, trig, times, tstop)
            vec0 = {**inact, **dvec, s.pin: b, f.clock: 1 - f.active}
            moves = [Move(s.pin, not b, "p50", "b"), Move(f.clock, bool(f.active), "c50", "a")]
            y = 1 - ya if s.kind == "before" else ya
            trig = (f.clock, bool(f.active)) if y != ya else ()
            return Scenario(vec0, ya, moves, f.iq_out, y, trig, times, tstop)
        if s.ttype.startswith("non_seq"):
            bd, yd = f.asyncs[s.pin]
            bo, yo = f.asyncs[s.related]
            both = 1 if f.clear_preset[0] == "H" else 0
            vec0 = {**inact, s.pin: bd, s.related: bo, f.clock: 1 - f.active,
                    **dict(zip(f.data_pins, next(iter(f.next_tt))))}
            moves = [Move(s.pin, not bd, "p50", "b"), Move(s.related, not bo, "c50", "a")]
            y = yo if s.kind == "before" else both
            trig = (s.pin, not bd) if y != both else ()
            return Scenario(vec0, both, moves, f.iq_out, y, trig, times, tstop)
        raise EpricError(f"cell {self.cell}: no stimulus for {s.ttype}")

    def _pulse_scenario(self, s: CSpec) -> Scenario:
        """A pulse of width x (50 % to 50 %) on s.pin at level `lv` (1: high pulse)."""
        f = self.f
        lv = s.table == "rise_constraint"
        times = "e1={t0} e2={t0+x}"
        tstop = "{T0} + abs($epr_x) + {SET}"
        inact = self._inactive()
        m = [Move(s.pin, bool(lv), "e1", "a"), Move(s.pin, not lv, "e2", "a")]
        if s.pin in f.asyncs:
            b, ya = f.asyncs[s.pin]
            dvec = dict(zip(f.data_pins, next(k for k, v in f.next_tt.items() if v == 1 - ya)))
            cl = 1 - f.active
            vec0 = {**inact, **dvec, s.pin: 1 - b, f.clock: cl}
            return Scenario(vec0, 1 - ya, m, f.iq_out, ya, (s.pin, bool(b)), times, tstop)
        one = dict(zip(f.data_pins, next(k for k, v in f.next_tt.items() if v == 1)))
        if f.kind == "clock_gate":
            if lv == f.active:       # the active pulse: the gate's output follows it
                vec0 = {**one, f.clock: 1 - lv}
                return Scenario(vec0, 1, m, f.iq_out, 0 if f.active else 1, (f.clock, bool(lv)), times, tstop,
                                pulse=True)
            vec0 = {**one, f.clock: 1 - lv}          # inactive pulse: the latch takes the new enable
            return Scenario(vec0, 0, m, f.iq_out, 1 if f.active else 0, (f.clock, not lv), times, tstop)
        # flip-flop or latch: the output must take the new value
        vec0 = {**inact, **one, f.clock: 1 - lv}
        trig_rising = bool(f.active) if f.kind == "ff" else bool(lv)
        return Scenario(vec0, 0, m, f.iq_out, 1, (f.clock, trig_rising), times, tstop)

    def _trial_meas(self, sc: Scenario, t_from: float, ok_limit: str) -> tuple:
        """(meas lines, pass expression, margin expression, margin-measured expression) of one
        trial; the margin is <= 0 where the trial passes, and continuous in x where measured (the
        output edge's delay over its limit, or the glitch over its bound) so the search interpolates."""
        v = self.corner.vdd
        o = sc.out
        final = [f"let epm_v = v({o})[length(v({o}))-1]"]
        fin = f"(abs(epm_v - {fmt(v * sc.expect)}) lt {fmt(FINAL_TOL * v)})"
        if sc.trig:
            e = "rise" if sc.expect else "fall"
            te = "rise" if sc.trig[1] else "fall"
            which = "1" if sc.pulse else "last"
            e = ("rise" if self.f.active else "fall") if sc.pulse else e
            meas = ["let epm_d = -1",
                    f"meas tran epm_d trig v({sc.trig[0]}) val={fmt(self.vmid)} {te}=1 "
                    f"targ v({o}) val={fmt(self.vmid)} {e}={which}"] + final
            if ok_limit == "1":          # the reference run: no margin
                return meas, f"(epm_d gt 0) and {fin}", "0", "0"
            # margin in 1/pushout (measured on dfrbp_1: 1/pushout is close to linear in the offset
            # near the limit, the delay itself is strongly convex): 1/allowed - 1/pushout
            lp = f"(({ok_limit}) - $epr_ref)"
            # a pushout under 1 % of the allowed one is no measure of the distance to the limit
            meas += ["let epm_p = epm_d - $epr_ref", f"let epm_q = epm_p gt 0.01*{lp}",
                     f"let epm_p = epm_p*(epm_p gt 0.01*{lp}) + 0.01*{lp}*(epm_p le 0.01*{lp})"]
            return (meas, f"(epm_d gt 0) and (epm_d le {ok_limit}) and {fin}", f"1/{lp} - 1/epm_p",
                    f"(epm_d gt 0) and {fin} and epm_q")
        stat = "max" if sc.expect == 0 else "min"
        meas = ["let epm_pk = -1", f"meas tran epm_pk {stat} v({o}) from={fmt(t_from)} to=$epr_t"] + final
        dev = "epm_pk" if sc.expect == 0 else f"({fmt(v)} - epm_pk)"
        return meas, f"({dev} le {fmt(self.glitch * v)}) and {fin}", f"{dev} - {fmt(self.glitch * v)}", fin

    def _limit(self) -> str:
        kind, val = self.pushout
        return f"$epr_ref*{1 + val:.6g}" if kind == "pct" else f"$epr_ref+{fmt(val)}"

    def _search_jobs(self, s: CSpec, si: int, side: dict, chunk: int, only=None, grid=None, workdir=None) -> list:
        """Search decks of one table (or, with grid=(index_1, index_2) in library units, of other
        points: a check's off-grid points)."""
        sc = self._cscenario(s, side)
        tmpl, g1, g2 = self.cgrid(s)
        if grid is not None:
            g1, g2 = grid
        pulse = s.ttype == "min_pulse_width"
        g2 = [None] if pulse or g2 is None else g2
        self._cur_grid = (g1, g2)
        trig_is_related = (not sc.trig) or sc.trig[0] == s.related or pulse
        # points ordered with the pin that times the output (the reference's transition) outermost
        if trig_is_related:
            pts = [(i, j) for j in range(len(g2)) for i in range(len(g1))]
        else:
            pts = [(i, j) for i in range(len(g1)) for j in range(len(g2))]
        if only is not None:
            pts = [p for p in pts if p in only]
        v = self.corner.vdd
        name = f"{s.ttype}_{s.pin}_{s.table.split('_')[0]}" + (f"_{si}" if si else "")
        nd = -(-len(pts) // max(1, chunk))
        size = -(-len(pts) // nd)
        jobs = []
        for c0 in range(0, len(pts), size):
            part = pts[c0:c0 + size]
            blocks, done, last_ref = [], [], None
            for i, j in part:
                sb = g1[i] * self.tu                             # constrained pin's transition
                sa = sb if pulse else g2[j] * self.tu            # related pin's
                spans = [x * waveform.span(waveform.shape(self.wf, x)) for x in (sa, sb)]
                t0 = T_EDGE0 + max(spans)
                settle = SETTLE + max(spans)
                tstop = sc.tstop.replace("{T0}", fmt(t0)).replace("{SET}", fmt(settle))
                alter = [f"alterparam sa={fmt(sa)}", f"alterparam sb={fmt(sb)}", f"alterparam t0={fmt(t0)}"] + \
                        [f"alterparam {x}" for x in self._shape_params(sa, "a") + self._shape_params(sb, "b")]
                trig_slew = sa if trig_is_related else sb
                ttext = template("seq_try.sp")
                common = dict(X="x", TSTOP=tstop, TSTEP=fmt(comb.ARC_TSTEP), TMAX=fmt(comb.ARC_TMAX))
                meas, ok, margin, measured = self._trial_meas(sc, t0 / 2, self._limit())
                tr = fill(ttext, **common, MEAS="\n".join(meas), OK=ok, MARGIN=margin, MEASURED=measured,
                          KEEP=f'echo "EPRIC_TRY {i}_{j} $epr_x $epr_ok $epr_gx $epr_fx"')
                if sc.trig and trig_slew != last_ref:
                    relaxed = self._relaxed(s, sa, sb)
                    rmeas, rok, rmargin, rmeasured = self._trial_meas(sc, t0 / 2, "1")
                    ref = "set epr_x = " + fmt(relaxed) + "\n" + fill(
                        ttext, **common, MEAS="\n".join(rmeas), OK=rok, MARGIN=rmargin, MEASURED=rmeasured,
                        KEEP='set epr_ref = "$&epm_d"\nset epr_refok = "$&epr_v"')
                    last_ref = trig_slew
                elif sc.trig:
                    ref = "* the reference of the point before (same transition of the timing pin)"
                else:
                    ref = "set epr_ref = 0\nset epr_refok = 1"
                guess, step, note = self._guess(i, j, done, s, sa, sb)
                floor, fnote = self._floor(s, sb)
                blocks.append(fill(template("seq_search.sp"), ID=f"{i}_{j}",
                                   WHAT=f"{s.pin} {s.table} vs {s.related} {s.ttype}: {s.pin} transition "
                                        f"{fmt(sb)} s, {s.related} transition {fmt(sa)} s",
                                   X="x", CRITERION=self._crit_text(sc), RES=fmt(RESOLUTION),
                                   ALTER="\n".join(alter), REF=ref, GUESSNOTE=note, GUESS=guess, STEP=fmt(step),
                                   TRY=tr, MAXSTEPS=MAXSTEPS, FLOOR=fmt(floor), FLOORNOTE=fnote))
                done.append((i, j))
            sa0 = g1[part[0][0]] * self.tu if pulse else g2[part[0][1]] * self.tu
            kp0 = self._shape_params(sa0, "a") + self._shape_params(g1[part[0][0]] * self.tu, "b")
            cl = self.i2[1] * self.cu
            loads = "\n".join(f"Cl_{o} {o} 0 {fmt(self.grids[o][1][1] * self.cu)}" for o in self.outs)
            method = (f"{s.pin} {s.table} against {s.related} ({s.ttype}): {self._crit_text(sc)}; "
                      f"every output loaded with its grid's second load ({fmt(cl)} F on {self.f.iq_out}).")
            deck = self._deck(f"{name}, points {part[0]}..{part[-1]}", method, sc, blocks, loads,
                              "sa=100p sb=100p t0=1n x=0", kp0, SEARCH_OPTIONS)
            jb = Job(deck, (Path(workdir) / self.cell if workdir else self.workdir) / f"c_{name}_{c0 // size}.sp",
                     f"cell {self.cell} {s.pin} {s.ttype} {s.table} (state {si}) points {part[0]}..{part[-1]}",
                     [f"{i}_{j}" for i, j in part], 6)
            jb.meta = ("search", s, si, part, tmpl, g1, g2)
            jb.weight = 8 * len(part) * len(self.sub.devices)
            jobs.append(jb)
        return jobs

    def check_job(self, s: CSpec, side: dict, sa: float, sb: float, x: float, tag: str, workdir: Path) -> Job:
        """One plain transient (templates/seq_check.sp) of constraint `s` in side state `side` at offset
        or width x: the same stimulus as the search, no .control loop.  Its meta holds what
        evaluate_check needs."""
        sc = self._cscenario(s, side)
        pulse = s.ttype == "min_pulse_width"
        spans = [y * waveform.span(waveform.shape(self.wf, y)) for y in (sa, sb)]
        t0 = T_EDGE0 + max(spans)
        tstop = t0 + abs(x) + SETTLE + max(spans)
        v = self.corner.vdd
        o = sc.out
        if sc.trig:
            e = ("rise" if self.f.active else "fall") if sc.pulse else ("rise" if sc.expect else "fall")
            te = "rise" if sc.trig[1] else "fall"
            meas = [f".meas tran epm_d trig v({sc.trig[0]}) val={fmt(self.vmid)} {te}=1 "
                    f"targ v({o}) val={fmt(self.vmid)} {e}={'1' if sc.pulse else 'LAST'}"]
        else:
            meas = [f".meas tran epm_pk {'max' if sc.expect == 0 else 'min'} v({o}) from={fmt(t0 / 2)} to={fmt(tstop)}"]
        meas.append(f".meas tran epm_v find v({o}) at={fmt(tstop - 2e-12)}")
        srcs_sc = sc
        kp = self._shape_params(sa, "a") + self._shape_params(sb, "b")
        loads = "\n".join(f"Cl_{q} {q} 0 {fmt(self.grids[q][1][1] * self.cu)}" for q in self.outs)
        deck = fill(template("seq_check.sp"), CELL=self.sub.name,
                    WHAT=f"{s.pin} {s.table} vs {s.related} {s.ttype}, {s.pin} transition {fmt(sb)} s, "
                         f"{s.related} transition {fmt(sa)} s", CORNER=self.corner.name, VDD=fmt(v),
                    TEMP=fmt(self.corner.temp), X="x", XVAL=fmt(x), CRITERION=self._crit_text(sc),
                    PARAMS=f"sa={fmt(sa)} sb={fmt(sb)} t0={fmt(t0)} x={fmt(x)}", KPARAMS=" ".join(kp),
                    TIMES=sc.times, SECTION=self.corner.section, NETLIST=self.netlist, OPTIONS=SEARCH_OPTIONS,
                    SOURCES=self._sources(srcs_sc), PORTS=" ".join(self.sub.ports), LOADS=loads,
                    IC=self._ic(sc.vec0, sc.iq0), TSTEP=fmt(comb.ARC_TSTEP), TSTOP=fmt(tstop),
                    TMAX=fmt(comb.ARC_TMAX), MEAS="\n".join(meas))
        j = Job(deck, Path(workdir) / self.cell / f"chk_{s.ttype}_{s.pin}_{s.table.split('_')[0]}_{tag}.sp",
                f"cell {self.cell} {s.pin} {s.ttype} {s.table} check {tag} (x = {fmt(x)} s)", [], 0)
        j.meta = (s, sc, x)
        return j

    def evaluate_check(self, sc: Scenario, meas: dict, ref: float | None):
        """(passes, delay or glitch, detail) of one check run, by the search's own criterion."""
        v = self.corner.vdd
        if "epm_v" not in meas:
            raise EpricError(f"cell {self.cell}: the output's final value was not measured")
        fin = abs(meas["epm_v"] - v * sc.expect) < FINAL_TOL * v
        if sc.trig:
            d = meas.get("epm_d")
            if ref is None:
                return (d is not None and d > 0 and fin), d, "reference"
            k, val = self.pushout
            lim = ref * (1 + val) if k == "pct" else ref + val
            ok = d is not None and 0 < d <= lim and fin
            return ok, d, (f"delay {d * 1e12:.1f} ps (limit {lim * 1e12:.1f} ps)" if d else "no output edge") + \
                ("" if fin else ", wrong final value")
        pk = meas["epm_pk"]
        dev = pk if sc.expect == 0 else v - pk
        return (dev <= self.glitch * v and fin), dev, f"glitch {dev / v:.1%} of VDD" + ("" if fin else ", wrong final value")

    def _sources(self, sc: Scenario) -> str:
        """Input sources: DC levels, PWL edges; a pulse of any width as two edges, each its own
        source, the pin the min (high pulse) or max (low pulse) of the two, so a pulse narrower than
        its edges is cut, not folded."""
        srcs = []
        moving = {m.pin for m in sc.moves}
        for p in self.ins:
            ms = [m for m in sc.moves if m.pin == p]
            if len(ms) == 2 and sc.times.startswith("e1="):
                v0 = sc.vec0[p]
                srcs += [f"Vp1_{p} p1_{p} 0 {self._pwl(v0, ms[:1])}",
                         f"Vp2_{p} p2_{p} 0 {self._pwl(1 - v0, ms[1:])}",
                         f"B{p} {p} 0 V={'max' if v0 else 'min'}(v(p1_{p}), v(p2_{p}))"]
            elif p in moving:
                srcs.append(f"V{p} {p} 0 {self._pwl(sc.vec0[p], ms)}")
            else:
                srcs.append(f"V{p} {p} 0 {'{vdd}' if sc.vec0[p] else 0}")
        return "\n".join(srcs)

    def _crit_text(self, sc: Scenario) -> str:
        if sc.trig:
            k, v = self.pushout
            lim = f"{v:.0%} over" if k == "pct" else f"{v * 1e12:g} ps over"
            return (f"{sc.out} ends at {sc.expect} and its edge from {sc.trig[0]}'s 50 % is at most {lim} "
                    f"the relaxed reference")
        return f"{sc.out} stays within {self.glitch:.0%} of VDD of {sc.expect} and ends there"

    def _floor(self, s: CSpec, sb) -> tuple:
        """The smallest x a trial may use.  Setup/hold offsets are free.  A pulse narrower than its
        edges is cut short (templates/seq.sp: min/max of its two edges), but a pulse width below
        transition / (0.8 - 0.2) is no pulse in the ramp model STA uses (each edge needs transition/1.2
        from 50 % to its rail), so that is the floor.  Measured on dfrbp_1 at tt: without a floor a
        clock pulse cut to a peak of 57 % of VDD passes at 2.5 ns transitions (mpw 585 ps)."""
        if s.ttype != "min_pulse_width":
            return -1.0, "offsets of two pins are free"
        full = sb / (self.th["hi_r"] - self.th["lo_r"])
        return float(fmt(full)), "a full pulse in the ramp model of STA: width >= transition / 0.6"

    def _relaxed(self, s: CSpec, sa, sb) -> float:
        """A value of x far on the passing side (the reference run)."""
        return 1.5e-9 + 1.5 * max(sa, sb)

    def _guess(self, i, j, done, s, sa, sb):
        """Guess for point (i, j) from the points solved before in this deck (variables epr_r_i_j):
        a plane through three neighbours, else a line through two, else one, else a default."""
        have = set(done)
        r = lambda a, b: f"($epr_r_{a}_{b})"
        if s.ttype == "min_pulse_width" and i > 0:
            # measured on dfrbp_1, dfrbpq_1, dlhq_1, lgcp_1 at tt: from the grid's second transition on, a pulse width is the
            # floor (the physical limit lies below it): try the floor first, two trials if it holds
            return fmt(self._floor(s, sb)[0]), 8e-12, "(the floor: a pulse as short as STA's ramps allow)"
        # the first step scales with the transitions between this point and the neighbours used
        # (a constraint moves by a good part of a transition step: measured 100-200 ps between the
        # grid's first two transitions, 18.6 and 516 ps, on dfrbp_1)
        g1, g2 = self._cur_grid
        ds = lambda a, b: abs(g1[a[0]] - g1[b[0]]) * self.tu + (0 if g2[0] is None else abs(g2[a[1]] - g2[b[1]]) * self.tu)
        if (i - 1, j) in have and (i, j - 1) in have and (i - 1, j - 1) in have:
            return f"{r(i - 1, j)} + {r(i, j - 1)} - {r(i - 1, j - 1)}", 4e-12, "(plane through three neighbours)"
        for di, dj in ((1, 0), (0, 1)):
            a, b = (i - di, j - dj), (i - 2 * di, j - 2 * dj)
            if a in have and b in have:
                return (f"2*{r(*a)} - {r(*b)}", max(8e-12, 0.04 * ds((i, j), a)),
                        "(line through two neighbours)")
        for di, dj in ((1, 0), (0, 1), (-1, 0), (0, -1)):
            if (i - di, j - dj) in have:
                return r(i - di, j - dj), max(16e-12, 0.1 * ds((i, j), (i - di, j - dj))), "(the neighbour)"
        default = 0.5 * sb if s.ttype == "min_pulse_width" else 0.0
        return fmt(default), max(32e-12, 0.1 * max(sa, sb)), "(no neighbour solved yet)"

    # ---- Plan interface -------------------------------------------------------------------------
    def split(self, chunk: int):
        self.arc_jobs = []
        for arc in self.arcs:
            for st in arc.states:
                g = self.grids[st.out]
                self.arc_jobs += comb.arc_jobs(self.sub, self.corner, self.info["header"], st, g[0], g[1],
                                               g[2], self.workdir, self.netlist, self.wf, chunk=chunk)
        self.seq_jobs = []
        f = self.f
        for k, (p, side, when, _) in enumerate(self.edge_states):
            sc = self._edge_scenario(p, side, 1)
            for o in self.outs:
                self.seq_jobs += self._delay_jobs(f"edge_{p}" + (f"_{k}" if when else ""), sc, f.clock, 2, chunk, o)
        # clear/preset with the clock (enable) at either level: the group is the worst (measured on
        # dfrbp_1: the clock level moves RESET_B -> Q by up to 23 %, the data level by < 0.1 %)
        for a in f.asyncs:
            for clk in (0, 1):
                for o in self.outs:
                    self.seq_jobs += self._delay_jobs(f"async_{a}_{clk}", self._async_scenario(a, clk), a, 1,
                                                      chunk, o)
        for s in self.cspecs:
            for si, side in enumerate(s.sides):
                self.seq_jobs += self._search_jobs(s, si, side, max(4, chunk // 3))

    def more_jobs(self) -> list:
        return []

    @property
    def jobs(self):
        return self.arc_jobs + self.cap_jobs + list(self.power_jobs) + self.seq_jobs

    @property
    def points(self) -> int:
        n = sum(len(self.grids[st.out][0]) * len(self.grids[st.out][1]) for a in self.arcs for st in a.states)
        n += (len(self.edge_states) + 2 * len(self.f.asyncs)) * len(self.outs) * len(self.i1) * len(self.i2)
        return n + sum(16 * 6 * len(s.sides) for s in self.cspecs)

    def write(self, dst, model, libname: str):
        """The cell's Liberty, and beside it <cell>.search.json: the transients each constraint point
        took (for the report) and the pulse widths set by the floor."""
        from epric.liberty import write as liberty
        from epric.kit import atomic_write
        liberty.write_cell_lib(dst, model, self.info, libname)
        tabs = []
        for pin, groups in model.constraints.items():
            for g in groups:
                for tn, e in g["tables"].items():
                    tabs.append({"pin": pin, "related_pin": g["related_pin"], "timing_type": g["timing_type"],
                                 "table": tn, "trials": np.asarray(e["trials"]).tolist()})
        side = {"cell": self.cell, "corner": self.corner.name, "key": model.key, "pushout": list(self.pushout),
                "glitch": self.glitch, "resolution": RESOLUTION, "options": SEARCH_OPTIONS, "tables": tabs,
                "at_floor": [list(x) for x in self.at_floor], "cpu": model.stats.get("cpu"),
                "points": model.stats.get("points")}
        atomic_write(Path(dst).with_suffix(".search.json"), json.dumps(side, indent=1))

    def finish(self, res):
        na, nc, npw = len(self.arc_jobs), len(self.cap_jobs), len(self.power_jobs)
        self.at_floor = []
        ares, cres, pres, sres = res[:na], res[na:na + nc], res[na + nc:na + nc + npw], res[na + nc + npw:]
        m = SeqModel(self.cell, self.f, self.key)
        leak = power.seq_leakage_from(pres[0], self)
        m.leakage, m.cell_leakage = power.seq_leakage_groups(self.f, leak)
        m.inpower = power.seq_inpower_from(pres[1:], self, leak)
        # combinational arcs (latch transparency, gate clock)
        per_state = comb._collect_arc(ares, self.i1, self.i2, self.corner, self.cell)
        for arc in self.arcs:
            st = arc.states[0]
            m.add_arc(st.out, arc.pin, "combinational", st.sense, "", "", per_state[st], self.grids[st.out])
        # pin capacitance
        pincap = {}
        for r in cres:
            for st in r.job.meta:
                qr, qf = r.rows[st.tag()]
                cr, cf = -qr / r.job.swing, qf / r.job.swing
                if cr <= 0 or cf <= 0:
                    raise EpricError(f"cell {self.cell} pin {st.pin} state '{st.when() or '-'}': non-positive "
                                     f"charge ({qr:.3g}, {qf:.3g} C); deck {r.job.path}")
                pincap.setdefault(st.pin, []).append((cr, cf))
        for p, lst in pincap.items():
            a = np.array(lst)
            m.pincap[p] = {"rise": float(a[:, 0].mean()), "fall": float(a[:, 1].mean()),
                           "rise_range": (float(a[:, 0].min()), float(a[:, 0].max())),
                           "fall_range": (float(a[:, 1].min()), float(a[:, 1].max()))}
        delays, searches, energies = {}, {}, {}
        for r in sres:
            kind = r.job.meta[0]
            if kind == "delay":
                self._collect_delay(r, delays)
                self._collect_energy(r, energies, leak)
            else:
                self._collect_search(r, searches, m)
        self._power_groups(m, ares, energies, leak)
        f = self.f
        edge_tt = ("rising_edge" if f.active else "falling_edge")
        for name, per_out in delays.items():
            if name.startswith("edge_"):
                k = next(k for k, (p, side, when, sdf) in enumerate(self.edge_states)
                         if name == f"edge_{p}" + (f"_{k}" if when else ""))
                p, side, when, sdf = self.edge_states[k]
                for o, tabs in per_out.items():
                    m.add_arc(o, f.clock, edge_tt, "non_unate", when, sdf, tabs, self.grids[o])
        for a, (b, y) in f.asyncs.items():
            for o in self.outs:
                lv = [delays[f"async_{a}_{clk}"][o] for clk in (0, 1)]
                tabs = {t: np.maximum(lv[0][t], lv[1][t]) for t in lv[0]}
                yo = y if f.out_fn[o] == "IQ" else 1 - y
                ttype = "clear" if yo == 0 else "preset"
                sense = "positive_unate" if (b == yo) else "negative_unate"
                m.add_arc(o, a, ttype, sense, "", "", tabs, self.grids[o])
        # default clock-to-output group: the worst of the `when` states
        for o in self.outs:
            whens = [g for g in m.groups[o] if g["timing_type"] == edge_tt and g["when"]]
            if len(whens) > 1:
                tabs = {t: np.max([g["tables"][t] for g in whens], axis=0) for t in whens[0]["tables"]}
                m.add_arc(o, f.clock, edge_tt, "non_unate", "", "", tabs, self.grids[o])
        for (pin, related, ttype), tabs in searches.items():
            m.constraints.setdefault(pin, []).append({"related_pin": related, "timing_type": ttype,
                                                      "tables": tabs})
        m.stats = {"points": sum(len(j.expect) for j in self.jobs), "decks": len(res),
                   "cpu": sum(r.cpu for r in res), "search": m.search_stats}
        m.grids = self.grids
        return m

    def _collect_delay(self, r, delays):
        _, name, part, sc, n_edges, o, (e1, e2) = r.job.meta
        v = self.corner.vdd
        t = delays.setdefault(name, {}).setdefault(o, {})
        i1, i2, _ = self.grids[o]
        for a, b in part:
            row = r.rows[f"{a}_{b}"]
            pairs = [(row[0], row[1], row[2], e1)] + ([(row[3], row[4], row[5], e2)] if n_edges > 1 else [])
            for d, s, vv, e in pairs:
                rail = v if e == "rise" else 0.0
                if abs(vv - rail) > comb.SETTLE_TOL * v:
                    raise EpricError(f"cell {self.cell} {name} output {o} point ({a},{b}): {vv:.4g} V not "
                                     f"settled at {rail} V after its {e}; deck {r.job.path}")
                if s <= 0:
                    raise EpricError(f"cell {self.cell} {name} output {o} point ({a},{b}): non-positive "
                                     f"transition; deck {r.job.path}")
                for tn, val in ((f"cell_{e}", d), (f"{e}_transition", s)):
                    t.setdefault(tn, np.full((len(i1), len(i2)), np.nan))[a, b] = val

    def _collect_energy(self, r, energies, leak):
        """Internal energy of the output edges of a delay deck (first and last window), shared
        evenly by the outputs that switch with the stored value (OpenSTA counts each output's
        toggles with its own group)."""
        _, name, part, sc, n_edges, o, (e1, e2) = r.job.meta
        v = self.corner.vdd
        share = sum(1 for q in self.outs if self.f.out_fn.get(q) in ("IQ", "IQN")) or 1
        t = energies.setdefault(name, {}).setdefault(o, {})
        i1, i2, _ = self.grids[o]
        for a, b in part:
            bounds, segs = r.job.energy[f"{a}_{b}"]
            ws = power.seq_energies(r.rows[f"{a}_{b}"], v, self.outs, bounds, segs, leak)
            for e, w in ((e1, ws[0]),) + (((e2, ws[-1]),) if n_edges > 1 else ()):
                t.setdefault(f"{e}_power", np.full((len(i1), len(i2)), np.nan))[a, b] = w / share

    def _power_groups(self, m, ares, energies, leak):
        """internal_power of the outputs: per clock-to-output `when` (the default the mean), per
        clear/preset pin (the mean over the clock level), the combinational arcs' from their decks."""
        f = self.f
        by_vec = {}
        for (vec, iq), pw in leak.items():
            by_vec.setdefault(vec, []).append(pw)
        lv = {vec: tuple(np.mean(x, axis=0)) for vec, x in by_vec.items()}
        share = sum(1 for q in self.outs if f.out_fn.get(q) in ("IQ", "IQN")) or 1
        for st, tabs in comb._collect_energy(ares, self.i1, self.i2, self.corner.vdd, lv, list(self.ins),
                                             0.0).items():
            m.power_groups.setdefault(st.out, []).append((st.pin, "", {t: x / share for t, x in tabs.items()}))
        for o in self.outs:
            clk = []
            for k, (p, side, when, _) in enumerate(self.edge_states):
                tabs = energies.get(f"edge_{p}" + (f"_{k}" if when else ""), {}).get(o)
                if tabs:
                    clk.append((when, tabs))
            for when, tabs in clk:
                m.power_groups.setdefault(o, []).append((f.clock, when, tabs))
            if len(clk) > 1 and all(w for w, _ in clk):
                m.power_groups[o].append((f.clock, "", {t: np.mean([x[t] for _, x in clk], axis=0)
                                                        for t in clk[0][1]}))
            for a in f.asyncs:
                lvl = [energies[f"async_{a}_{c}"][o] for c in (0, 1) if o in energies.get(f"async_{a}_{c}", {})]
                if lvl:
                    m.power_groups.setdefault(o, []).append(
                        (a, "", {t: np.mean([x[t] for x in lvl], axis=0) for t in lvl[0]}))

    def _collect_search(self, r, searches, m):
        _, s, si, part, tmpl, g1, g2 = r.job.meta
        key = (s.pin, s.related, s.ttype)
        tabs = searches.setdefault(key, {})
        shape = (len(g1),) if g2 == [None] else (len(g1), len(g2))
        ent = tabs.setdefault(s.table, {"template": tmpl, "index_1": g1, "index_2": None if g2 == [None] else g2,
                                        "values": np.full(shape, -np.inf), "trials": np.zeros(shape)})
        for i, j in part:
            hi, lo, okhi, oklo, n, ref = r.rows[f"{i}_{j}"]
            floor = self._floor(s, g1[i] * self.tu)[0]
            if okhi == 1 and oklo == 1 and lo <= floor * (1 + 1e-6):
                hi = floor              # a full-swing pulse of the smallest width passes
                self.at_floor.append((s.pin, s.table, i))
            elif okhi != 1 or oklo != 0:
                raise EpricError(f"cell {self.cell} {s.pin} {s.ttype} {s.table} point ({i},{j}): no passing/failing "
                                 f"bracket within {MAXSTEPS} doublings (passes {okhi:g} above, {oklo:g} below); "
                                 f"deck {r.job.path}")
            at = (i,) if g2 == [None] else (i, j)
            ent["values"][at] = max(ent["values"][at], hi)      # several side states: the worst
            ent["trials"][at] += n
            m.search_stats.append(n)


@dataclass
class SeqModel:
    """A sequential cell's Liberty content (SI units); the writer is liberty/write.py."""
    cell: str
    f: seqlogic.SeqFunction
    key: str
    kind: str = "sequential"
    groups: dict = field(default_factory=dict)        # output -> [timing group]
    constraints: dict = field(default_factory=dict)   # input pin -> [constraint group]
    pincap: dict = field(default_factory=dict)
    stats: dict = field(default_factory=dict)
    search_stats: list = field(default_factory=list)
    grids: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)       # [(when, W)] per (inputs, stored value)
    cell_leakage: float | None = None
    inpower: dict = field(default_factory=dict)       # input pin -> [(when, {rise_power, fall_power})]
    power_groups: dict = field(default_factory=dict)  # output -> [(related_pin, when, {rise_power, fall_power})]

    def add_arc(self, out, related, ttype, sense, when, sdf, tabs, grid):
        self.groups.setdefault(out, []).append({"related_pin": related, "timing_type": ttype,
                                                "timing_sense": sense, "when": when, "sdf_cond": sdf,
                                                "tables": tabs, "index_1": grid[0], "index_2": grid[1]})
