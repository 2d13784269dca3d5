"""NLDM characterisation of one cell: delay/transition tables per arc state, and pin capacitance.

Method (all numbers from our own ngspice runs):
- per sensitising state of each arc, one transient per (input transition, load) point: the input
  (the edge of a real gate tuned to each input transition, waveform.py) rises then falls, so
  both output edges come from one run (templates/arc.sp);
- the default group of a state-dependent arc is the point-wise worst (max) over its states;
- pin rise/fall capacitance by charge integration from the start of each input edge to its
  upper slew threshold (80 %), divided by that voltage (templates/pincap.sp): every event a
  driver's table entry depends on (its 50 % delay, the end of its 20-80 % transition) happens
  before its output reaches 80 %; the receiver's Miller charge that comes later does not
  delay it (measured: with the whole edge the 11-stage rings came out 6-12 % slow),
  averaged over all side-input states of the pin, with the min/max as *_capacitance_range.
"""
from __future__ import annotations

import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from epric import EpricError
from epric import kit
from epric.kit import Corner  # noqa: F401  (char.Corner: the corner a cell is characterised at)
from epric.char import logic
from epric.char import power
from epric.char import waveform
from epric.spice.run import Job, fmt, fill, run_jobs, template
from epric.units import cap_unit, time_unit

MEAS_VERSION = "10"  # bump when the measurement method or the Liberty written changes: invalidates the cache
CHUNK_MAX = 49       # points per ngspice process at most (one arc state's 7x7 table)
CHUNK_MIN = 10       # ... and at least, when a small run splits its tables to fill the pool
SETTLE_TOL = 0.02    # output must be within 2 % of its rail before the next edge and at the end
CAP_POINT = (3, 3)   # (index_1, index_2) positions used for pin capacitance (mid-grid)
T0 = 50e-12
# Arc decks: no fixed fine step.  The step follows the circuit through ngspice's local truncation
# error (templates/arc.sp: gear, reltol 1e-3, trtol 0.07, chgtol 1e-17 -- the default chgtol 1e-14 C is ten
# times a femtofarad node's whole charge, so the error check never bit); the maximum step only keeps
# the settled stretches from being crossed in one leap.  The edges of the input PWL are breakpoints.
# Measured against a 0.25 ps / reltol 1e-5 reference (make step-reference): README "Time step".
ARC_TSTEP, ARC_TMAX = 10e-12, 1e-9
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


@dataclass
class StateTables:
    state: logic.ArcState
    tables: dict  # name -> 7x7 array in SI (s)


@dataclass
class ArcModel:
    arc: logic.Arc
    states: list                      # list[StateTables]
    default: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)   # [(sense, when, sdf_cond, tables)] as written


# Side-input states of one arc whose four tables agree within the arc decks' own accuracy (the step
# reference's bound, README "Time step") cannot be told apart: one `when` group covers them all
# (mux4_1 A0..A3: eight states each, 0.18 % apart at most; its S0/S1 states differ by up to 40 %).
SAME_STATE_TOL = 0.005


def state_groups(arc: logic.Arc, sts: list, default: dict, tol: float = SAME_STATE_TOL) -> list:
    """The timing groups of one arc: states of the same sense whose tables agree within `tol` at
    every point share one group (the point-wise worst of them, `when` the minimal sum of products of
    their side states); one group for the whole arc has no `when`, several get the default beside."""
    clusters = []
    for st in sts:
        for cl in clusters:
            ref = cl[0]
            if ref.state.sense == st.state.sense and all(
                    np.max(np.abs(st.tables[k] / ref.tables[k] - 1)) <= tol for k in TABLES):
                cl.append(st)
                break
        else:
            clusters.append([st])
    if len(clusters) == 1:
        return [(arc.sense, "", "", default)]
    side_pins = [p for p, _ in sts[0].state.side]
    out = []
    for cl in clusters:
        tabs = {k: np.max([x.tables[k] for x in cl], axis=0) for k in TABLES}
        tabs.update({k: np.mean([x.tables[k] for x in cl], axis=0) for k in cl[0].tables if k not in TABLES})
        if len(cl) == 1:
            when, sdf = cl[0].state.when(), cl[0].state.sdf_cond()
        else:
            ones = {tuple(v for _, v in x.state.side): 1 for x in cl}
            tt = {b: ones.get(b, 0) for b in __import__("itertools").product((0, 1), repeat=len(side_pins))}
            when, sdf = logic.sop_when(side_pins, tt)
        out.append((cl[0].state.sense, when, sdf, tabs))
    return out + [(arc.sense, "", "", default)]


@dataclass
class CellModel:
    cell: str
    out: str
    function: str
    inputs: list
    index_1: list  # library units (as in the shipped file)
    index_2: list
    max_capacitance: float
    arcs: list     # list[ArcModel]
    pincap: dict   # pin -> dict(rise, fall, rise_range, fall_range) in F
    key: str
    stats: dict = field(default_factory=dict)
    leakage: list = field(default_factory=list)     # [(when, W drawn from VDD)] per input state
    cell_leakage: float | None = None              # W, the mean over the states
    inpower: dict = field(default_factory=dict)    # pin -> [(power.InState, {rise_power, fall_power: J per index_1})]


def _thresholds(header):
    pct = lambda k: float(header[k]) / 100.0
    return {"in_r": pct("input_threshold_pct_rise"), "in_f": pct("input_threshold_pct_fall"),
            "out_r": pct("output_threshold_pct_rise"), "out_f": pct("output_threshold_pct_fall"),
            "lo_r": pct("slew_lower_threshold_pct_rise"), "hi_r": pct("slew_upper_threshold_pct_rise"),
            "lo_f": pct("slew_lower_threshold_pct_fall"), "hi_f": pct("slew_upper_threshold_pct_fall"),
            "derate": float(header["slew_derate_from_library"])}


def _check_thresholds(th):
    if th["in_r"] != th["in_f"] or th["out_r"] != th["out_f"] or th["in_r"] != th["out_r"]:
        raise EpricError("asymmetric delay thresholds are not supported")
    if (th["lo_r"], th["hi_r"]) != (th["lo_f"], th["hi_f"]):
        raise EpricError("asymmetric slew thresholds are not supported")


def settle_time(cl, maxcap):
    """Half-window after the input ramp: generous, and checked (SETTLE_TOL) after the run."""
    return 3e-9 + 15e-9 * cl / maxcap


def cell_key(sub, corner, i1, i2, wf, extra_templates=()) -> str:
    parts = [sub.text, corner.name, corner.section, repr(corner.vdd), repr(corner.temp),
             repr(i1), repr(i2), MEAS_VERSION, json.dumps(wf),
             template("arc.sp"), template("arc_point.sp"), template("pincap.sp"),
             template("pincap_state.sp")] + [template(t) for t in power.TEMPLATES + tuple(extra_templates)]
    from epric.char import shift
    return kit.sha("\x00".join(parts + shift.key_part(sub, corner)))


def _side_sources(state: logic.ArcState):
    return "\n".join(f"Vside_{p} {p} 0 {'{vdd}' if v else '0'}" for p, v in state.side) or "* (no side inputs)"


def _ports(sub):
    return " ".join(sub.ports)


ARC_OPTIONS = ".option method=gear reltol=1e-3 trtol=0.07 chgtol=1e-17"   # as written in arc.sp
REF_OPTIONS = ".option method=gear reltol=1e-5"     # the step reference (make step-reference)
REF_TMAX = 0.25e-12


def arc_jobs(sub, corner, header, state, i1, i2, maxcap, workdir: Path, netlist: Path, wf, prefix: str = "",
             chunk: int = CHUNK_MAX, points=None, reference: bool = False, load_offset: float = 0.0):
    """Jobs measuring one arc state over every (index_1, index_2) point (or `points`), `chunk`
    points a deck.  reference=True: the same decks with a 0.25 ps maximum step and reltol 1e-5.
    load_offset (F): added to every index_2 load (minus an output's own capacitance, which the
    netlist holds already and STA adds to the net: a three-state output's `capacitance`)."""
    th = _thresholds(header)
    _check_thresholds(th)
    tu, cu = time_unit(header["time_unit"]), cap_unit(header["capacitive_load_unit"])
    v = corner.vdd
    neg = state.sense == "negative_unate"
    e1, e2 = ("fall", "rise") if neg else ("rise", "fall")
    # transition windows: (first crossing, second crossing) for an output edge
    tr_r = (fmt(th["lo_r"] * v), fmt(th["hi_r"] * v))
    tr_f = (fmt(th["hi_f"] * v), fmt(th["lo_f"] * v))
    s1, s2 = (tr_f, tr_r) if neg else (tr_r, tr_f)
    if th["derate"] != 1.0:
        raise EpricError("slew_derate_from_library other than 1 is not supported")
    pts = list(points) if points is not None else [(a, b) for a in range(len(i1)) for b in range(len(i2))]
    tstep, tmax = (REF_TMAX, REF_TMAX) if reference else (ARC_TSTEP, ARC_TMAX)
    jobs = []
    times = {}                              # per point: the input's 50 % crossings and windows (power)
    ptext = template("arc_point.sp")
    nd = -(-len(pts) // max(1, chunk))
    size = -(-len(pts) // nd)                       # equal decks: 49 points in 2 decks are 25 + 24
    for c0 in range(0, len(pts), size):
        part = pts[c0:c0 + size]
        blocks, ids, first = [], [], None
        for a, b in part:
            slew, cl = i1[a] * tu, i2[b] * cu + load_offset
            if cl <= 0:
                raise EpricError(f"cell {sub.name}: load {i2[b]} less the output's own capacitance "
                                 f"is {cl:.3g} F, not positive")
            shp = waveform.shape(wf, slew)           # this transition's own edge shape
            tr = slew * waveform.span(shp)           # the whole input edge
            hold = tr + settle_time(cl, maxcap * cu)
            tend = T0 + 2 * hold
            tstop = tend + 100e-12
            pid = f"{a}_{b}"
            ids.append(pid)
            times[pid] = power.arc_times(shp, slew, T0, hold, tend)
            pwl = waveform.pwl_numbers(shp, T0, slew, v, T0 + hold)
            first = first or (pwl, cl)
            blocks.append(fill(ptext, ID=pid, SLEW=fmt(slew), CL=fmt(cl), PWL=pwl,
                               TSTEP=fmt(tstep), TSTOP=fmt(tstop), TEND=fmt(tend), TMAX=fmt(tmax),
                               PIN=state.pin, OUT=state.out, VMID=fmt(th["in_r"] * v),
                               E1=e1, E2=e2, T2=fmt(T0 + hold),
                               VS1A=s1[0], VS1B=s1[1], VS2A=s2[0], VS2B=s2[1]))
        deck = fill(template("arc.sp"), ARC=f"{state.pin}->{state.out} when '{state.when()}'",
                    CELL=sub.name, CORNER=corner.name, VDD=fmt(v), TEMP=fmt(corner.temp),
                    VIN=first[0], CL0=fmt(first[1]),
                    SECTION=corner.section, NETLIST=netlist, PIN=state.pin, SIDE=_side_sources(state),
                    PORTS=_ports(sub), OUT=state.out, POINTS="\n".join(blocks))
        if ARC_OPTIONS not in deck:
            raise EpricError(f"templates/arc.sp: options line is not '{ARC_OPTIONS}'")
        if reference:
            deck = deck.replace(ARC_OPTIONS, REF_OPTIONS)
        name = f"{prefix}{state.tag()}_{c0 // size}.sp"
        jobs.append(Job(deck, workdir / name,
                        f"cell {sub.name} arc {state.pin}->{state.out} when '{state.when() or '-'}' "
                        f"points {ids[0]}..{ids[-1]} (index_1 i, index_2 j)", ids, 6 + power.ENERGY_VALUES))
        jobs[-1].meta = (state, part, neg)
        jobs[-1].times = {pid: times[pid] for pid in ids}
        jobs[-1].weight = len(part) * max(1, len(sub.devices))   # CPU goes with points x devices
    return jobs


def cap_states(sub):
    """Every side-input state of every input pin: pin capacitance is the mean over all of them
    (sensitising or not), its range their min/max."""
    from itertools import product
    ins, outs = logic.pins(sub)
    sts = []
    for p in ins:
        others = [q for q in ins if q != p]
        for side in product((0, 1), repeat=len(others)):
            sts.append(logic.ArcState(p, outs[0], tuple(zip(others, side)), "none"))
    return sts


def _side_params(states):
    """Side sources whose levels are parameters (vs_<pin>), so one deck loops over the states."""
    pins = sorted({p for st in states for p, _ in st.side})
    src = "\n".join(f"Vside_{p} {p} 0 {{vs_{p}}}" for p in pins) or "* (no side inputs)"
    defaults = " ".join(f"vs_{p}=0" for p in pins)
    return src, (f".param {defaults}" if pins else "")


def cap_jobs(sub, corner, header, states, i1, i2, workdir: Path, netlist: Path, wf, zero_load=False):
    """One deck per input pin: a transient per side-input state (`states`, all of the same pin).
    zero_load: no load on the output (the pin driven is itself the output: a Hi-Z output's
    capacitance, a keeper's pin)."""
    th = _thresholds(header)
    tu, cu = time_unit(header["time_unit"]), cap_unit(header["capacitive_load_unit"])
    slew, cl = i1[CAP_POINT[0]] * tu, (0.0 if zero_load else i2[CAP_POINT[1]] * cu)
    wf = waveform.shape(wf, slew)
    tr = slew * waveform.span(wf)   # the whole input edge
    hold = tr + 5e-9
    tstop = T0 + 2 * hold
    pin = states[0].pin
    side, params = _side_params(states)
    stext = template("pincap_state.sp")
    blocks = [fill(stext, ID=st.tag(), STATE=st.when() or "-",
                   SALTER="\n".join(f"alter @vside_{p.lower()}[dc] = {fmt(corner.vdd) if v else 0}"
                                     for p, v in st.side)
                   or "* (no side inputs)",
                   TSTEP=fmt(ARC_TSTEP), TSTOP=fmt(tstop), TMAX=fmt(ARC_TMAX),
                   T0=fmt(T0), T1=fmt(T0 + slew * waveform.offsets(wf, "rise", th["hi_r"])),
                   T2=fmt(T0 + hold), T3=fmt(T0 + hold + slew * waveform.offsets(wf, "fall", 1 - th["lo_f"])))
              for st in states]
    deck = fill(template("pincap.sp"), PIN=pin, CELL=sub.name, CORNER=corner.name, SLEW=fmt(slew),
                VDD=fmt(corner.vdd), TH=fmt(hold), VIN=waveform.pwl(wf, "t0", "slew", "vdd", "t0+th"),
                CL=fmt(cl), SECTION=corner.section, NETLIST=netlist, TEMP=fmt(corner.temp), SIDE=side,
                SIDEPARAMS=params, PORTS=_ports(sub), OUT=states[0].out, STATES="\n".join(blocks))
    j = Job(deck, workdir / f"cap_{pin}.sp", f"cell {sub.name} pin {pin} capacitance, "
            f"{len(states)} side-input states", [st.tag() for st in states], 2)
    j.meta = states
    j.weight = 3 * len(states) * max(1, len(sub.devices))
    j.swing = th["hi_r"] * corner.vdd   # the charge is taken from the edge's start to 80 %
    return j


def _collect_arc(results, i1, i2, corner, cellname):
    """Assemble per-state tables from results of arc_jobs; check settling."""
    per_state = {}
    v = corner.vdd
    for r in results:
        state, chunk, neg = r.job.meta
        t = per_state.setdefault(state, {k: np.full((len(i1), len(i2)), np.nan) for k in TABLES})
        for a, b in chunk:
            d1, s1, d2, s2, v1, v2 = r.rows[f"{a}_{b}"][:6]
            # rail expected after each edge
            after1, after2 = (0.0, v) if neg else (v, 0.0)
            for val, rail, when in ((v1, after1, "before the second edge"), (v2, after2, "at the end")):
                if abs(val - rail) > SETTLE_TOL * v:
                    raise EpricError(f"cell {cellname} arc {state.pin}->{state.out} when '{state.when() or '-'}' "
                                     f"point ({a},{b}): output {val:.4g} V not settled {when} "
                                     f"(expected {rail} V); deck {r.job.path}")
            # a delay may be negative (slow input, light load, skewed stage); a transition may not
            if min(s1, s2) <= 0:
                raise EpricError(f"cell {cellname} arc {state.pin}->{state.out} point ({a},{b}): "
                                 f"non-positive transition {[s1, s2]}; deck {r.job.path}")
            if neg:
                t["cell_fall"][a, b], t["fall_transition"][a, b] = d1, s1
                t["cell_rise"][a, b], t["rise_transition"][a, b] = d2, s2
            else:
                t["cell_rise"][a, b], t["rise_transition"][a, b] = d1, s1
                t["cell_fall"][a, b], t["fall_transition"][a, b] = d2, s2
    return per_state


def _collect_energy(results, i1, i2, v, leak, ins, c_own):
    """{arc state: {'rise_power': 7x7, 'fall_power': 7x7}} in J from the arc decks' charges; the
    rise table holds the output's rising edge (window 1 of a positive-unate state, 2 otherwise)."""
    out = {}
    for r in results:
        state, chunk, neg = r.job.meta
        t = out.setdefault(state, {k: np.full((len(i1), len(i2)), np.nan) for k in POWER_TABLES})
        for a, b in chunk:
            pid = f"{a}_{b}"
            e1, e2 = power.arc_energies(r.rows[pid], r.job.times[pid], v, leak, state, ins, c_own)
            rise, fall = (e2, e1) if neg else (e1, e2)
            t["rise_power"][a, b], t["fall_power"][a, b] = rise, fall
    return out


class Plan:
    """The ngspice jobs of one cell and how to turn their results into a CellModel."""

    def __init__(self, cell_name: str, corner: Corner, workroot: Path, netlist: Path | None = None,
                 cache_dir=None, grid_cell=None):
        self.cache_dir = cache_dir
        info = kit.shipped_info(corner.name, cache_dir)
        sub = kit.get_cell(cell_name, netlist)
        self.info, self.sub = info, sub
        out, func, arcs = self.logic(sub)
        i1, i2, maxcap = kit.cell_grid(info, grid_cell or cell_name, out)
        self.out, self.func, self.arcs = out, func, arcs
        self.i1, self.i2, self.maxcap, self.corner = i1, i2, maxcap, corner
        self.cell = cell_name
        self.netlist = Path(netlist).resolve() if netlist else kit.stdcell_spice()
        self.wf = waveform.driver_waveform(corner, info["header"])
        header = info["header"]
        tag = "" if netlist is None else "_" + Path(netlist).stem[:24]
        self.workdir = Path(workroot) / "work" / corner.name / (cell_name + tag)
        from epric.char import shift
        self.netlist = shift.deck_netlist(sub, corner, self.netlist, self.workdir)   # a shifted corner
        self.i2 = i2 = self.feasible_loads(i2)
        self.key = cell_key(sub, corner, i1, i2, self.wf, self.extra_templates)
        self.split(CHUNK_MAX)
        by_pin = {}
        for st in cap_states(sub):
            by_pin.setdefault(st.pin, []).append(st)
        self.cap_jobs = [cap_jobs(sub, corner, header, sts, i1, i2, self.workdir, self.netlist, self.wf)
                         for sts in by_pin.values()]
        self.power_jobs = self.make_power_jobs()
        self.extra_jobs = self.more_jobs()

    extra_templates = ()
    load_offset = 0.0
    power_jobs = ()          # a subclass building its own decks without make_power_jobs has none

    def feasible_loads(self, i2: list) -> list:
        """The index_2 loads the tables are measured at (the kit's grid; a three-state cell may
        raise loads below its own output capacitance)."""
        return i2

    def logic(self, sub):
        """(output pin, function, arcs) of the cell."""
        return logic.arcs(sub)

    def more_jobs(self) -> list:
        """Jobs beyond the arc, pin-capacitance and power decks (none for a combinational cell)."""
        return []

    def output_table(self):
        """(inputs, {input vector: output value, or None where the output is Hi-Z})."""
        ins, _, tt = logic.truth_table(self.sub)
        return ins, tt

    def make_power_jobs(self) -> list:
        """The leakage deck (every input state) and one input-energy deck per pin that can switch
        without the output following (char/power.py)."""
        ins, table = self.output_table()
        self.power_ins = ins
        self.in_states = power.masked_states(ins, table)
        cu = cap_unit(self.info["header"]["capacitive_load_unit"])
        cl = self.i2[CAP_POINT[1]] * cu + self.load_offset
        return ([power.leakage_job(self.sub, self.corner, ins, self.workdir, self.netlist)]
                + power.inpower_jobs(self.sub, self.corner, self.info["header"], self.in_states, self.out,
                                     self.i1, cl, self.workdir, self.netlist, self.wf, ins))

    @property
    def points(self) -> int:
        return sum(len(self.i1) * len(self.i2) for a in self.arcs for _ in a.states)

    def split(self, chunk: int):
        """(Re)build the arc decks with at most `chunk` points each."""
        self.arc_jobs = []
        for arc in self.arcs:
            for st in arc.states:
                self.arc_jobs += arc_jobs(self.sub, self.corner, self.info["header"], st, self.i1, self.i2,
                                          self.maxcap, self.workdir, self.netlist, self.wf, chunk=chunk,
                                          load_offset=self.load_offset)

    @property
    def jobs(self):
        return self.arc_jobs + self.cap_jobs + list(self.power_jobs) + self.extra_jobs

    def write(self, dst, model, libname: str):
        from epric.liberty import write as liberty
        liberty.write_cell_lib(dst, model, self.info, libname)

    def finish(self, res) -> CellModel:
        corner, cell_name = self.corner, self.cell
        na, nc, npw = len(self.arc_jobs), len(self.cap_jobs), len(self.power_jobs)
        ares, cres, pres = res[:na], res[na:na + nc], res[na + nc:na + nc + npw]
        self.extra_results = res[na + nc + npw:]
        per_state = _collect_arc(ares, self.i1, self.i2, corner, cell_name)
        self.leak = power.leakage_from(pres[0], corner.vdd, cell_name) if pres else None
        if self.leak is not None:
            for st, tabs in _collect_energy(ares, self.i1, self.i2, corner.vdd, self.leak, self.power_ins,
                                            -self.load_offset).items():
                per_state[st].update(tabs)
        models = []
        for arc in self.arcs:
            sts = [StateTables(s, per_state[s]) for s in arc.states]
            default = {k: np.max([s.tables[k] for s in sts], axis=0) for k in TABLES}
            # energy is summed, not bounded: the default group holds the mean over the states
            default.update({k: np.mean([s.tables[k] for s in sts], axis=0) for k in POWER_TABLES
                            if k in sts[0].tables})
            models.append(ArcModel(arc, sts, default, state_groups(arc, sts, default)))
        pincap = {}
        for r in cres:
            for st in r.job.meta:
                qr, qf = r.rows[st.tag()]
                cr, cf = -qr / r.job.swing, qf / r.job.swing
                if cr <= 0 or cf <= 0:
                    raise EpricError(f"cell {cell_name} pin {st.pin} state '{st.when() or '-'}': non-positive "
                                     f"charge ({qr:.3g}, {qf:.3g} C); deck {r.job.path}")
                pincap.setdefault(st.pin, []).append((cr, cf))
        caps = {}
        for p, lst in pincap.items():
            a = np.array(lst)
            caps[p] = {"rise": float(a[:, 0].mean()), "fall": float(a[:, 1].mean()),
                       "rise_range": (float(a[:, 0].min()), float(a[:, 0].max())),
                       "fall_range": (float(a[:, 1].min()), float(a[:, 1].max()))}
        ins, _ = logic.pins(self.sub)
        stats = {"points": sum(len(j.expect) for j in self.jobs),
                 "decks": len(res), "cpu": sum(r.cpu for r in res)}
        m = CellModel(cell_name, self.out, self.func, ins, self.i1, self.i2, self.maxcap, models,
                      caps, self.key, stats)
        if self.leak is not None:
            m.leakage, m.cell_leakage = power.leakage_groups(self.power_ins, self.leak)
            m.inpower = power.inpower_from(pres[1:], corner.vdd, self.leak, self.power_ins, cell_name,
                                           len(self.i1))
        return m


def pool_chunk(points: int, workers: int) -> int:
    """Points per deck: as many as possible (each ngspice start costs ~0.25 s of model loading),
    but at least ~3 decks per worker so the pool stays full to the end."""
    return int(min(CHUNK_MAX, max(CHUNK_MIN, -(-points // (3 * workers)))))


def run_plans(plans, workers, libname: str, label: str):
    """Run the jobs of several (Plan, destination) pairs on one pool and write each Liberty.
    Returns the results (for statistics)."""
    from epric.spice.run import check_jobs, default_jobs
    workers = check_jobs(workers) or default_jobs()
    chunk = pool_chunk(sum(p.points for p, _ in plans), workers)
    for p, _ in plans:
        p.split(chunk)
    jobs = [j for p, _ in plans for j in p.jobs]
    if not jobs:
        return []
    res = run_jobs(jobs, workers, label=label)
    k = 0
    for plan, dst in plans:
        n = len(plan.jobs)
        m = plan.finish(res[k:k + n])
        k += n
        plan.write(dst, m, libname(plan.corner.name) if callable(libname) else libname)
        print(f"[char] wrote {dst} ({m.stats['points']} points, {m.stats['cpu']:.1f} s ngspice CPU)",
              file=sys.stderr)
    return res
