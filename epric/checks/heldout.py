"""Independent validation of written Liberty: held-out transistor-level points, sense check.

For every timing group of every cell in a library, simulate at least N_POINTS (input transition,
load) points that lie strictly inside grid intervals, with an independent deck
(templates/heldout.sp), and compare with Liberty bilinear interpolation of the written tables
(libread.interp, checked against OpenSTA in the tests).  The output edge direction comes from the
simulation, so a swapped or mis-sensed table shows up as a value out of tolerance on its arc.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from epric import EpricError

from epric import kit

from epric.liberty import read as libread


from epric.char import waveform
from epric.spice.run import fmt, fill, template
from epric.units import cap_unit, time_unit

SEED = 20261216
N_POINTS = 6
U_RANGE = (0.2, 0.8)   # position inside a grid interval: strictly between grid points
BOUND = 0.05           # worst relative error for delays and transitions (issue 3)
TMAX = 2e-12


@dataclass
class Point:
    a: int          # index_1 interval
    b: int          # index_2 interval
    slew: float     # library units
    load: float


def heldout_points(i1, i2, n=N_POINTS, seed=SEED, salt=""):
    """n points inside grid intervals: the low-slew/low-load cell, the high/high cell, and
    n-2 other distinct cells drawn with a fixed seed; positions drawn in U_RANGE."""
    rng = np.random.default_rng([seed, *map(ord, salt)])
    cells = [(0, 0), (len(i1) - 2, len(i2) - 2)]
    others = [(a, b) for a in range(len(i1) - 1) for b in range(len(i2) - 1) if (a, b) not in cells]
    for k in rng.permutation(len(others))[:n - 2]:
        cells.append(others[k])
    pts = []
    for a, b in cells:
        u, w = rng.uniform(*U_RANGE, size=2)
        pts.append(Point(a, b, i1[a] + u * (i1[a + 1] - i1[a]), i2[b] + w * (i2[b + 1] - i2[b])))
    return pts


_MEAS = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")


def parse_meas(stdout: str) -> dict:
    out = {}
    for ln in stdout.splitlines():
        m = _MEAS.match(ln.strip())
        if m:
            out[m.group(1).lower()] = float(m.group(2))
    return out


def sim_jobs(cell, state, pts, corner, header, workdir, netlist=None, maxcap=None, wf=None, load_offset=0.0):
    """One ngspice job per point (plain .tran + .meas); `pts` maps a tag to a Point."""
    from epric.spice.run import Job
    sub = kit.get_cell(cell, netlist)
    tu, cu = time_unit(header["time_unit"]), cap_unit(header["capacitive_load_unit"])
    lo = float(header["slew_lower_threshold_pct_rise"]) / 100
    hi = float(header["slew_upper_threshold_pct_rise"]) / 100
    mid = float(header["input_threshold_pct_rise"]) / 100
    side = "\n".join(f"Vside_{p} {p} 0 {'{vdd}' if v else '0'}" for p, v in state.side) or "* (none)"
    jobs = []
    for n, p in pts.items():
        slew, cl = p.slew * tu, p.load * cu + load_offset
        shp = waveform.shape(wf, slew)
        ramp = slew * waveform.span(shp)
        hold = ramp + 4e-9 + 20e-9 * cl / (maxcap * cu)
        t0 = 100e-12
        deck = fill(template("heldout.sp"), CELL=cell, PIN=state.pin, STATE=state.when() or "-",
                    CORNER=corner.name, SECTION=corner.section,
                    NETLIST=Path(netlist).resolve() if netlist else kit.stdcell_spice(),
                    TEMP=fmt(corner.temp), VDD=fmt(corner.vdd), SLEW=fmt(slew), CL=fmt(cl),
                    HOLD=fmt(hold), HI=fmt(hi), LO=fmt(lo), MID=fmt(mid), SIDE=side,
                    VIN=waveform.pwl(shp, fmt(t0), fmt(slew), fmt(corner.vdd), fmt(t0 + hold)),
                    PORTS=" ".join(sub.ports), OUT=state.out,
                    TSTOP=fmt(t0 + 2 * hold + 50e-12), TMAX=fmt(min(slew / 12, TMAX)))
        j = Job(deck, Path(workdir) / cell / f"ho_{state.tag()}_{n}.sp",
                f"point {n} of cell {cell} pin {state.pin} state '{state.when() or '-'}'", [], 0)
        j.meta = (cell, state, n, p)
        jobs.append(j)
    return jobs


def run_sims(jobs, workers=None, vdd=1.2):
    """Run held-out decks; returns {(cell, state, n): dict(sense, rise:(d,t), fall:(d,t))} in s."""
    from concurrent.futures import ThreadPoolExecutor
    from epric.spice.run import _run, prepare_rundir, default_jobs
    for d in {j.path.parent for j in jobs}:
        prepare_rundir(d)
    out = {}
    done = [0]
    retried = []

    def one(j):
        try:
            _run(j)
        except EpricError:
            # ngspice's "Timestep too small" at a PWL corner depends on where the steps fall;
            # rerun once with another maximum step (0.77x) before giving up.  Never a default.
            if "Timestep too small" not in j.path.with_suffix(".log").read_text():
                raise
            tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", j.deck, re.M)
            j.deck = j.deck.replace(tran.group(0), f".tran {tran.group(1)} {tran.group(2)} 0 "
                                    f"{fmt(float(tran.group(3)) * 0.77)}")
            _run(j)
            retried.append(j.path.name)
        m = parse_meas(j.path.with_suffix(".log").read_text())
        need = ("vpre", "vmid", "vend", "dly1", "tlo1", "thi1", "dly2", "tlo2", "thi2")
        miss = [k for k in need if k not in m]
        if miss:
            raise EpricError(f"{j.context}: measure(s) {miss} failed; deck {j.path}")
        cell, state, n, p = j.meta
        v0, v1, v2 = m["vpre"], m["vmid"], m["vend"]
        if not (abs(v1 - v0) > 0.9 * vdd and abs(v2 - v0) < 0.05 * vdd):
            raise EpricError(f"{j.context}: output did not toggle and return "
                             f"({v0:.3f} -> {v1:.3f} -> {v2:.3f} V); deck {j.path}")
        first = "rise" if v1 > v0 else "fall"
        second = "fall" if first == "rise" else "rise"
        res = {"sense": "positive_unate" if first == "rise" else "negative_unate",
               first: (m["dly1"], abs(m["thi1"] - m["tlo1"])),
               second: (m["dly2"], abs(m["thi2"] - m["tlo2"]))}
        done[0] += 1
        return (cell, state, n), res

    with ThreadPoolExecutor(max_workers=workers or default_jobs()) as ex:
        for k, v in ex.map(one, jobs):
            out[k] = v
    print(f"[validate] {len(jobs)} decks done ({len(retried)} rerun with a smaller step after "
          f"'Timestep too small')", file=sys.stderr)
    return out


def node_points(i1, i2, pts):
    """The grid nodes around each held-out point (tag 'n<a>_<b>')."""
    nodes = {}
    for p in pts:
        for a in (p.a, p.a + 1):
            for b in (p.b, p.b + 1):
                nodes[f"n{a}_{b}"] = Point(a, b, i1[a], i2[b])
    return nodes


TABLE_BOUND = 0.01   # table values vs independent ngspice at the grid nodes, interpolated alike


def check_library(lib_path: Path, corner_name="tt", workdir=Path("build/validate"),
                  netlist=None, workers=None, sims=None, cells=None, nodes="all"):
    """Compare every timing group of `lib_path` with held-out ngspice points.

    Per held-out point, with ref = ngspice there, model = Liberty interpolation of the written
    table, node = the same bilinear interpolation of independent ngspice runs at the four
    surrounding grid nodes:
      error      = model/ref - 1            (what a user of the library sees)
      grid error = node/ref - 1             (bilinear interpolation on the kit's grid: not ours)
      table error= (model - node)/ref       (our table values)
    A table passes when |error| <= BOUND, or when the excess is the grid's own: |table error|
    <= TABLE_BOUND and |error| <= |grid error| + TABLE_BOUND (the report names each such arc with
    its measured grid error).
    nodes="all" simulates the grid nodes around every held-out point (the reports: every table's
    values checked against independent runs at the nodes); nodes="needed" only for the arcs with a
    table beyond BOUND, where the grid reason has to be measured (CI: 60 % fewer decks; a table
    within BOUND passes without them, its row carries worst_grid/worst_table None).  Points or nodes
    missing from a given `sims` are simulated here.  Returns (rows, sims)."""
    if nodes not in ("all", "needed"):
        raise EpricError(f"check_library: nodes must be 'all' or 'needed', not {nodes!r}")
    from epric.kit import Corner
    corner = Corner.get(corner_name)
    info = kit.shipped_info(corner_name, Path(workdir) / "cache")
    lib = libread.read(lib_path, cells)
    hdr = libread.read_header(lib_path)
    tu, cu = time_unit(hdr["time_unit"]), cap_unit(hdr["capacitive_load_unit"])
    # held-out points are drawn on the shipped grid, in the shipped file's units
    stu, scu = time_unit(info["header"]["time_unit"]), cap_unit(info["header"]["capacitive_load_unit"])
    cellnames = sorted({k[0] for k in lib["arcs"]})
    plan = {}
    offsets = {}
    for c in cellnames:
        from epric.char.plans import make_plan
        cp = make_plan(c, corner, Path(workdir), netlist, Path(workdir) / "cache")
        arcs, i1, i2, maxcap = cp.arcs, cp.i1, cp.i2, cp.maxcap
        offsets[c] = cp.load_offset       # a three-state output's own capacitance (tables: net total)
        for a in arcs:
            pts = heldout_points(i1, i2, salt=f"{c}/{a.pin}")
            plan[(c, a.pin)] = (a, pts, maxcap, i1, i2)
    if sims is None:
        sims = {}      # a caller's dict is extended in place, so later checks reuse the runs

    def simulate(groups, with_nodes):
        """Run what `sims` lacks: the held-out points (and the nodes) of the (cell, pin) groups."""
        jobs, wf = [], None
        for key in groups:
            c = key[0]
            a, pts, maxcap, i1, i2 = plan[key]
            allp = {f"h{n}": p for n, p in enumerate(pts)}
            if with_nodes:
                allp |= node_points(i1, i2, pts)
            for st in a.states:
                todo = {t: p for t, p in allp.items() if (c, st, t) not in sims}
                if todo:
                    wf = wf or waveform.driver_waveform(corner, info["header"])
                    jobs += sim_jobs(c, st, todo, corner, info["header"], workdir, netlist, maxcap, wf,
                                     load_offset=offsets[c])
        if jobs:
            sims.update(run_sims(jobs, workers, corner.vdd))

    simulate(list(plan), nodes == "all")
    if nodes == "needed":        # the grid nodes of the arcs that need the grid reason
        simulate([k for k in plan if _beyond_bound(lib, k, plan[k], sims, stu, scu, tu, cu)], True)
    rows = []
    for key, tabs in sorted(lib["arcs"].items()):
        c, out, rel, when = key
        base = {"cell": c, "pin": out, "related_pin": rel, "when": when}
        if ":" in rel:      # three_state_enable/disable: their own check (tests/test_library.py)
            continue
        if (c, rel) not in plan:
            rows.append({**base, "table": "arc", "ok": False, "worst": float("inf"), "median": float("inf"),
                         "detail": "arc not derived from the netlist"})
            continue
        arc, pts, _, i1, i2 = plan[(c, rel)]
        states = states_of(arc, when)
        if not states:
            rows.append({**base, "table": "when", "ok": False, "worst": float("inf"), "median": float("inf"),
                         "detail": "no sensitising state matches this when"})
            continue
        senses = {sims[(c, s, f"h{n}")]["sense"] for s in states for n in range(len(pts))}
        want = senses.pop() if len(senses) == 1 else "non_unate"
        written = lib["sense"][key]
        rows.append({**base, "table": "timing_sense", "ok": written == want,
                     "worst": 0.0 if written == want else 1.0, "median": 0.0,
                     "detail": f"written {written}, ngspice {want}"})
        for tn, (edge, k) in (("cell_rise", ("rise", 0)), ("rise_transition", ("rise", 1)),
                              ("cell_fall", ("fall", 0)), ("fall_transition", ("fall", 1))):
            if tn not in tabs:
                continue
            val = lambda tag: max(sims[(c, s, tag)][edge][k] for s in states)
            simulated = node_points(i1, i2, pts)
            have_nodes = all((c, s, t) in sims for s in states for t in simulated)
            if have_nodes:
                nodes_v = np.array([[val(f"n{a}_{b}") if f"n{a}_{b}" in simulated else np.nan
                                     for b in range(len(i2))] for a in range(len(i1))])
                ntab = (np.array(i1), np.array(i2), nodes_v)
            e_tot, e_grid, e_tab, worst = [], [], [], None
            for n, p in enumerate(pts):
                ref = val(f"h{n}")
                model = libread.interp(tabs[tn], p.slew * stu / tu, p.load * scu / cu) * tu
                node = libread.interp(ntab, p.slew, p.load) if have_nodes else np.nan
                e_tot.append(model / ref - 1)
                e_grid.append(node / ref - 1)
                e_tab.append((model - node) / ref)
                if worst is None or abs(e_tot[-1]) > abs(worst[0]):
                    worst = (e_tot[-1], p, model, ref, e_grid[-1])
            e_tot, e_grid, e_tab = map(np.array, (e_tot, e_grid, e_tab))
            plain = bool(np.max(np.abs(e_tot)) <= BOUND)
            grid_explained = have_nodes and bool(np.max(np.abs(e_tab)) <= TABLE_BOUND and
                                                 np.all(np.abs(e_tot) <= np.abs(e_grid) + TABLE_BOUND))
            e, p, model, ref, eg = worst
            rows.append({**base, "table": tn, "worst": float(e), "median": float(np.median(np.abs(e_tot))),
                         "worst_grid": float(e_grid[np.argmax(np.abs(e_grid))]) if have_nodes else None,
                         "worst_table": float(e_tab[np.argmax(np.abs(e_tab))]) if have_nodes else None,
                         "ok": plain or grid_explained, "grid_explained": (not plain) and grid_explained,
                         "detail": f"worst at slew {p.slew:.4g} ns, load {p.load:.4g} pF: liberty "
                                   f"{model * 1e12:.2f} ps, ngspice {ref * 1e12:.2f} ps"
                                   + (f", grid error {eg:+.1%}" if have_nodes else "")})
    return rows, sims


def _beyond_bound(lib, key, planned, sims, stu, scu, tu, cu) -> bool:
    """Whether any table of the arc (cell, pin) misses BOUND at a held-out point (any when)."""
    c, pin = key
    _a, pts, _m, _i1, _i2 = planned
    for (cc, _out, rel, when), tabs in lib["arcs"].items():
        if cc != c or rel != pin:
            continue
        states = states_of(_a, when)
        for tn, (edge, k) in (("cell_rise", ("rise", 0)), ("rise_transition", ("rise", 1)),
                              ("cell_fall", ("fall", 0)), ("fall_transition", ("fall", 1))):
            if tn not in tabs or not states:
                continue
            for n, p in enumerate(pts):
                ref = max(sims[(c, s, f"h{n}")][edge][k] for s in states)
                model = libread.interp(tabs[tn], p.slew * stu / tu, p.load * scu / cu) * tu
                if abs(model / ref - 1) > BOUND:
                    return True
    return False


def states_of(arc, when: str) -> list:
    """The sensitising states a written group covers: those whose side inputs make its `when` true
    (a group may cover several states whose tables agree, char/combinational.state_groups); every
    state for the default group."""
    if not when:
        return list(arc.states)
    from epric.liberty import when as W
    node = W.parse(when.replace("&", "*"))
    return [s for s in arc.states if W.evaluate(node, dict(s.side))]


def flagged(rows):
    return [(r["cell"], r["related_pin"], r["when"], r["table"]) for r in rows if not r["ok"]]
