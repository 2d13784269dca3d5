"""Checks of a sequential cell's Liberty against transistor-level ngspice, each on its own arc:

- held-out clock-to-output and clear/preset points (off the grid, plain decks of
  templates/seq_heldout.sp): the stored state is set by a preamble read off the Liberty file under
  test (its ff / latch group), the measured edge is the one the timing group names (rising_edge /
  falling_edge), and each output's first edge direction is checked against its written function
  (IQ / IQN); delays and transitions against the written tables (bound 5 %, or the grid reason of
  heldout.py: the same interpolation of independent runs at the four surrounding grid nodes);
- constraints at off-grid points (templates/seq_check.sp): the written table interpolated there,
  the constrained edge RELATIVE before it must fail (push the output out beyond the criterion, or
  capture wrongly, or glitch), RELATIVE after it must pass;
- planted faults (setup/hold swapped, a clock edge flipped, Q/Q_N swapped, one clock-to-Q x1000),
  each to be caught on its own arc by the checks above.
"""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from itertools import product
from pathlib import Path

import numpy as np

from epric import EpricError, kit
from epric.char import waveform
from epric.checks import heldout as H
from epric.liberty import read as libread
from epric.liberty import when as W
from epric.spice.run import Job, fill, fmt, template
from epric.units import cap_unit, time_unit

OFFSET = 5e-12            # the constrained edge this far inside / outside the written constraint
N_CONSTRAINT_POINTS = 3
EDGE_TYPES = ("rising_edge", "falling_edge")
ASYNC_TYPES = ("clear", "preset")


# ---------------------------------------------------------------------------------------------
# what the Liberty file says the cell does
@dataclass
class LibSeq:
    cell: str
    kind: str                 # ff | latch
    clock: str
    level: int                # ff: 1 captures on the rising edge; latch: the enable's active level
    data: str                 # next_state / data_in
    clear: str
    preset: str
    inputs: list
    functions: dict           # output -> function text

    @classmethod
    def from_lib(cls, lib: dict, cell: str):
        g = lib["seq"].get(cell)
        if not g or g["group"] not in ("ff", "latch"):
            return None
        ck = W.parse(g["clocked_on"] if g["group"] == "ff" else g["enable"])
        if ck[0] == "id":
            clock, level = ck[1], 1
        elif ck[0] == "not" and ck[1][0] == "id":
            clock, level = ck[1][1], 0
        else:
            raise EpricError(f"{cell}: clock/enable '{ck}' is not one pin")
        ins = [p for (c, p) in lib["pins"] if c == cell]
        outs = {p: fn for (c, p), fn in lib["function"].items() if c == cell}
        return cls(cell, g["group"], clock, level, g["next_state"] if g["group"] == "ff" else g["data_in"],
                   g.get("clear", ""), g.get("preset", ""), ins, outs)

    def assign(self, v: int, when: str = "", force: str = "") -> dict:
        """Levels of the inputs other than the clock: `force` ('clear'/'preset', else neither
        active), the data at v, `when` true.  The first such assignment in pin order."""
        others = [p for p in self.inputs if p != self.clock]
        for bits in product((0, 1), repeat=len(others)):
            env = dict(zip(others, bits))
            full = {**env, self.clock: 1 - self.level}
            c = W.evaluate(W.parse(self.clear), full) if self.clear else 0
            pr = W.evaluate(W.parse(self.preset), full) if self.preset else 0
            if (c, pr) != ((1, 0) if force == "clear" else (0, 1) if force == "preset" else (0, 0)):
                continue
            if not force and W.evaluate(W.parse(self.data), full) != v:
                continue
            if when and not W.evaluate(W.parse(when), full):
                continue
            return env
        raise EpricError(f"{self.cell}: no input levels with data {v}, when '{when}', {force or 'no clear/preset'}")

    def iq_out(self, o: str, iq: int) -> int:
        fn = self.functions[o]
        if fn not in ("IQ", "IQN"):
            raise EpricError(f"{self.cell} pin {o}: function '{fn}' is not IQ or IQN")
        return iq if fn == "IQ" else 1 - iq


# ---------------------------------------------------------------------------------------------
# held-out decks
def _pwl(shp, v0: int, edges, vdd: float) -> str:
    """Numeric PWL: level v0, then each (start, slew) edge toggling it."""
    pts, v = ["0 " + fmt(vdd * v0)], v0
    for start, slew in edges:
        e = "fall" if v else "rise"
        pts += waveform.edge_points(shp(slew), e, fmt(start), fmt(slew), fmt(vdd))
        v = 1 - v
    return "PWL(" + " ".join(pts) + ")"


def heldout_job(ls: LibSeq, kind: str, rel: str, edge: int, state: tuple, slew: float, out: str, loads: dict,
                corner, header, wf, netlist, workdir, tag, maxcap):
    """kind 'edge': the related (clock) pin's `edge` (1 rising) captures; 'async': `rel` asserts with
    the clock (enable) left at state[1] by the preamble.  state[0]: the `when` the data satisfy.
    `out` is measured, loaded with loads[out]; the other outputs carry loads[o].  meta: (kind,
    [out], v0)."""
    when, clk_end = state
    cl = loads[out]
    sub = kit.get_cell(ls.cell, netlist)
    tu = time_unit(header["time_unit"])
    vdd = corner.vdd
    th = lambda k: float(header[k]) / 100
    mid, lo, hi = th("input_threshold_pct_rise"), th("slew_lower_threshold_pct_rise"), th("slew_upper_threshold_pct_rise")
    shp = lambda s: waveform.shape(wf, s)
    pre = min(wf["slews"])          # preamble edges: the fastest tuned transition
    span = lambda s: s * waveform.span(shp(s))
    h = span(slew) + 3e-9 + 15e-9 * cl / maxcap
    tA = 0.2e-9
    T1 = tA + 1.3e-9 + span(pre) + h      # the preamble's output edge settles first (a heavy load's
    #                                        rise is not over in 2.5 ns: measured -4 % on dfrbp_1 Q_N)
    if kind == "async":
        forced = 0 if _is_clear(ls, rel) else 1
        v0 = 1 - forced
    else:
        v0 = 0
    # the clock's capture edge: `edge` for an edge group, the ff's/latch's own for the preamble of an async group
    cap = edge if kind == "edge" else ls.level
    a0 = ls.assign(v0, when)
    a1 = ls.assign(1 - v0, when) if kind == "edge" else a0
    lv0 = {**a0, ls.clock: 1 - cap}
    srcs = []
    for p in sub.ports:
        if p in ("VDD", "VSS") or p in ls.functions:
            continue
        edges = []
        if p == ls.clock:
            edges = [(tA, pre)] + ([(tA + 0.8e-9, pre)] if kind == "edge" or clk_end != cap else [])
            if kind == "edge":
                edges += [(T1, slew), (T1 + h, slew), (T1 + 2 * h, slew)]
        elif kind == "edge" and a0[p] != a1[p]:
            edges = [(tA + 1.3e-9, pre), (T1 + 1.5 * h, pre)]
        elif kind == "async" and p == rel:
            edges = [(T1, slew)]
        srcs.append(f"V{p} {p} 0 {_pwl(shp, lv0[p], edges, vdd)}")
    tstop = T1 + (3 * h if kind == "edge" else h)
    outs = [out]
    meas = []
    # the measured edge: the capture edge, or the asserting edge of `rel` (from its inactive level)
    e = ("rise" if cap else "fall") if kind == "edge" else ("fall" if a0[rel] else "rise")
    for o in outs:
        n = o.lower()
        meas += [f".meas tran epm{n}_v0 find v({o}) at={fmt(T1)}",
                 f".meas tran epm{n}_d1 trig v({rel}) val={fmt(mid * vdd)} {e}=1 td={fmt(T1)} "
                 f"targ v({o}) val={fmt(mid * vdd)} cross=1 td={fmt(T1)}",
                 f".meas tran epm{n}_l1 when v({o})={fmt(lo * vdd)} cross=1 td={fmt(T1)}",
                 f".meas tran epm{n}_h1 when v({o})={fmt(hi * vdd)} cross=1 td={fmt(T1)}",
                 f".meas tran epm{n}_v1 find v({o}) at={fmt(T1 + (1.4 * h if kind == 'edge' else h - 10e-12))}"]
        if kind == "edge":
            t2 = T1 + 1.6 * h
            meas += [f".meas tran epm{n}_d2 trig v({rel}) val={fmt(mid * vdd)} {e}=1 td={fmt(t2)} "
                     f"targ v({o}) val={fmt(mid * vdd)} cross=1 td={fmt(t2)}",
                     f".meas tran epm{n}_l2 when v({o})={fmt(lo * vdd)} cross=1 td={fmt(t2)}",
                     f".meas tran epm{n}_h2 when v({o})={fmt(hi * vdd)} cross=1 td={fmt(t2)}",
                     f".meas tran epm{n}_v2 find v({o}) at={fmt(tstop - 10e-12)}"]
    loads = "\n".join(f"Cl_{o} {o} 0 {fmt(c)}" for o, c in loads.items())
    what = (f"{'capture on the ' + ('rising' if cap else 'falling') + ' edge of ' + rel if kind == 'edge' else rel + ' asserts'}"
            + (f" when {when}" if when else "") + (f", {ls.clock} at {clk_end}" if kind == "async" else "")
            + f", {out} measured")
    deck = fill(template("seq_heldout.sp"), CELL=ls.cell, WHAT=what, CORNER=corner.name, REL=rel, SLEW=fmt(slew),
                CL=fmt(cl), SECTION=corner.section, NETLIST=Path(netlist).resolve() if netlist else kit.stdcell_spice(),
                TEMP=fmt(corner.temp), VDD=fmt(vdd), SOURCES="\n".join(srcs), PORTS=" ".join(sub.ports),
                LOADS=loads, TSTOP=fmt(tstop), MEAS="\n".join(meas))
    j = Job(deck, Path(workdir) / ls.cell / f"sho_{tag}.sp", f"held-out {ls.cell} {what} ({tag})", [], 0)
    j.meta = (kind, outs, v0)
    return j


def _is_clear(ls: LibSeq, pin: str) -> bool:
    return pin in W.names(W.parse(ls.clear)) if ls.clear else False


_SIMS: dict = {}      # deck text hash -> parsed .meas: a planted fault reruns only decks it changes
_SEARCHES: dict = {}  # deck text hash -> a search's result row (the constraint at an off-grid point)


def run_plain(jobs, workers=None) -> dict:
    """Run plain decks (no EPRIC lines); {id(job): parsed .meas values}.  A deck run before in this
    process (same text) is not run again."""
    from concurrent.futures import ThreadPoolExecutor
    from epric.spice.run import _run, default_jobs, prepare_rundir
    for d in {j.path.parent for j in jobs}:
        prepare_rundir(d)

    def one(j):
        k = kit.sha(j.deck)
        if k not in _SIMS:
            _run(j)
            _SIMS[k] = H.parse_meas(j.path.with_suffix(".log").read_text())
        return j, _SIMS[k]

    out = {}
    with ThreadPoolExecutor(max_workers=workers or default_jobs()) as ex:
        for j, m in ex.map(one, jobs):
            out[id(j)] = m
    return out


def _outcome(job, m, vdd):
    """Per output: first edge direction (None: did not toggle), and (delay, transition) per edge."""
    kind, outs, v0 = job.meta
    res = {}
    for o in outs:
        n = o.lower()
        g = lambda k: m.get(f"epm{n}_{k}")
        if g("v0") is None or g("v1") is None:
            raise EpricError(f"{job.context}: the output level was not measured; deck {job.path}")
        r = {"first": None}
        if abs(g("v1") - g("v0")) > 0.9 * vdd and g("d1") is not None:
            r["first"] = "rise" if g("v1") > g("v0") else "fall"
            r[r["first"]] = (g("d1"), abs(g("h1") - g("l1")))
            if kind == "edge":
                if g("v2") is not None and abs(g("v2") - g("v1")) > 0.9 * vdd and g("d2") is not None:
                    sec = "fall" if r["first"] == "rise" else "rise"
                    r[sec] = (g("d2"), abs(g("h2") - g("l2")))
                else:
                    r["first"] = None
        res[o] = r
    return res


def check_heldout(lib_path: Path, corner_name: str, workdir: Path, cells=None, workers=None, netlist=None,
                  n_points: int = H.N_POINTS):
    """Rows for every rising_edge/falling_edge/clear/preset group and every output function."""
    from epric.kit import Corner
    corner = Corner.get(corner_name)
    info = kit.shipped_info(corner_name, Path(workdir) / "cache")
    header = info["header"]
    lib = libread.read(lib_path, cells)
    hdr = libread.read_header(lib_path)
    tu, cu = time_unit(hdr["time_unit"]), cap_unit(hdr["capacitive_load_unit"])
    stu, scu = time_unit(header["time_unit"]), cap_unit(header["capacitive_load_unit"])
    wf = waveform.driver_waveform(corner, header)
    groups = [k for k in lib["arcs"] if ":" in k[2] and k[2].split(":")[1] in EDGE_TYPES + ASYNC_TYPES]
    plan, jobs, rows = {}, {}, []
    for key in sorted(groups):
        c, o, rel, when = key
        ls = LibSeq.from_lib(lib, c)
        if ls is None:
            rows.append({"cell": c, "pin": o, "related_pin": rel, "when": when, "table": "group", "ok": False,
                         "worst": float("inf"), "median": float("inf"), "detail": "no ff/latch group in the file"})
            continue
        pin, tt = rel.split(":")
        i1, i2, maxcap = kit.cell_grid(info, c, o)
        pts = H.heldout_points(i1, i2, n=n_points, salt=f"{c}/{o}/{rel}")
        kind = "edge" if tt in EDGE_TYPES else "async"
        edge = 1 if tt == "rising_edge" else 0
        # the default group of an arc with `when` groups is the worst of those states; clear/preset
        # the worst over the clock (enable) level
        if kind == "edge":
            states = [(w, None) for w in ([when] if when else
                                          sorted({k[3] for k in groups if k[:3] == key[:3] and k[3]}) or [""])]
        else:
            states = [("", 0), ("", 1)]
        plan[key] = (ls, kind, pin, edge, states, pts, i1, i2, maxcap)
        for st in states:
            for n, p in enumerate(pts):
                jk = (c, o, kind, pin, edge, st, f"h{n}")
                if jk not in jobs:
                    jobs[jk] = _hjob(ls, kind, pin, edge, st, p, o, info, corner, header, wf, netlist, workdir, n,
                                     stu, scu)
    sims = {}
    got = run_plain(list(jobs.values()), workers)
    for jk, j in jobs.items():
        sims[jk] = _outcome(j, got[id(j)], corner.vdd)
    funcs = {}
    for key, (ls, kind, pin, edge, states, pts, i1, i2, maxcap) in plan.items():
        c, o, rel, when = key
        base = {"cell": c, "pin": o, "related_pin": rel, "when": when}
        res = [[sims[(c, o, kind, pin, edge, st, f"h{n}")][o] for n in range(len(pts))] for st in states]
        dead = [n for n in range(len(pts)) if any(r[n]["first"] is None for r in res)]
        exp_first = None
        if kind == "edge":
            exp_first = "rise" if ls.iq_out(o, 1) else "fall"     # IQ goes 0 -> 1 first
        else:
            forced = 0 if _is_clear(ls, pin) else 1
            exp_first = "rise" if ls.iq_out(o, forced) else "fall"
        rows.append({**base, "table": "edge", "ok": not dead, "worst": 0.0 if not dead else 1.0, "median": 0.0,
                     "detail": f"{o} moves at every point on the written {rel.split(':')[1]}" if not dead else
                               f"{o} does not move at {len(dead)} of {len(pts)} points on the written "
                               f"{rel.split(':')[1]} (ngspice)"})
        if dead:
            continue
        seen = {r[n]["first"] for r in res for n in range(len(pts))}
        fk = (c, o)
        funcs.setdefault(fk, []).append((seen == {exp_first}, f"{rel}: ngspice {sorted(seen)}, "
                                         f"'{ls.functions[o]}' expects {exp_first}"))
        tabs = lib["arcs"][key]
        for tn in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if tn not in tabs:
                continue
            e, k = ("rise" if "rise" in tn else "fall"), (0 if tn.startswith("cell") else 1)
            if any(e not in r[n] for r in res for n in range(len(pts))):
                rows.append({**base, "table": tn, "ok": False, "worst": float("inf"), "median": float("inf"),
                             "detail": f"ngspice shows no {e} of {o} for this group"})
                continue
            errs = []
            for n, p in enumerate(pts):
                ref = max(r[n][e][k] for r in res)
                model = libread.interp(tabs[tn], p.slew * stu / tu, p.load * scu / cu) * tu
                errs.append((model / ref - 1, p, model, ref))
            worst = max(errs, key=lambda x: abs(x[0]))
            rows.append({**base, "table": tn, "worst": float(worst[0]),
                         "median": float(np.median([abs(x[0]) for x in errs])),
                         "ok": bool(abs(worst[0]) <= H.BOUND), "grid_explained": False,
                         "detail": f"worst at slew {worst[1].slew:.4g} ns, load {worst[1].load:.4g} pF: liberty "
                                   f"{worst[2] * 1e12:.2f} ps, ngspice {worst[3] * 1e12:.2f} ps"})
    for (c, o), lst in sorted(funcs.items()):
        ok = all(x for x, _ in lst)
        rows.append({"cell": c, "pin": o, "related_pin": "", "when": "", "table": "function", "ok": ok,
                     "worst": 0.0 if ok else 1.0, "median": 0.0, "detail": "; ".join(d for _, d in lst)})
    _grid_reason(rows, plan, lib, sims, corner, info, header, wf, netlist, workdir, workers, stu, scu, tu, cu)
    return rows


def _tag(state: tuple) -> str:
    when, clk = state
    return (re.sub(r"\W", "", when.replace("!", "n")) or "all") + ("" if clk is None else f"_c{clk}")


def _hjob(ls, kind, pin, edge, st, p, o, info, corner, header, wf, netlist, workdir, n, stu, scu):
    """A held-out job at point p (library units): `o` at p.load, the other outputs at their grid's
    smallest load (as the characterisation loads them)."""
    loads = {q: (p.load if q == o else kit.cell_grid(info, ls.cell, q)[1][0]) * scu for q in ls.functions}
    maxcap = kit.cell_grid(info, ls.cell, o)[2] * scu
    return heldout_job(ls, kind, pin, edge, st, p.slew * stu, o, loads, corner, header, wf, netlist, workdir,
                       f"{o}_{kind}_{pin}_{edge}_{_tag(st)}_{n if isinstance(n, str) else 'h' + str(n)}", maxcap)


def _grid_reason(rows, plan, lib, sims, corner, info, header, wf, netlist, workdir, workers, stu, scu, tu, cu):
    """Tables over the bound: the four grid nodes around every held-out point simulated with the
    same independent deck; the table passes if its values are within heldout.TABLE_BOUND of those
    node runs and its error is within the node runs' own interpolation error + TABLE_BOUND."""
    bad = [r for r in rows if not r["ok"] and r["table"] in ("cell_rise", "rise_transition", "cell_fall",
                                                            "fall_transition") and np.isfinite(r["worst"])]
    if not bad:
        return
    jobs = {}
    for r in bad:
        key = (r["cell"], r["pin"], r["related_pin"], r["when"])
        ls, kind, pin, edge, states, pts, i1, i2, maxcap = plan[key]
        for st in states:
            for tag, p in H.node_points(i1, i2, pts).items():
                jk = (r["cell"], r["pin"], kind, pin, edge, st, tag)
                if jk not in jobs and jk not in sims:
                    jobs[jk] = _hjob(ls, kind, pin, edge, st, p, r["pin"], info, corner, header, wf, netlist,
                                     workdir, tag, stu, scu)
    got = run_plain(list(jobs.values()), workers)
    for jk, j in jobs.items():
        sims[jk] = _outcome(j, got[id(j)], corner.vdd)
    for r in bad:
        key = (r["cell"], r["pin"], r["related_pin"], r["when"])
        ls, kind, pin, edge, states, pts, i1, i2, maxcap = plan[key]
        tn = r["table"]
        e, k = ("rise" if "rise" in tn else "fall"), (0 if tn.startswith("cell") else 1)
        val = lambda tag: max(sims[(r["cell"], r["pin"], kind, pin, edge, st, tag)][r["pin"]][e][k] for st in states)
        nodes = H.node_points(i1, i2, pts)
        grid = np.array([[val(f"n{a}_{b}") if f"n{a}_{b}" in nodes else np.nan for b in range(len(i2))]
                         for a in range(len(i1))])
        ntab = (np.array(i1), np.array(i2), grid)
        tab = lib["arcs"][key][tn]
        e_tot, e_grid, e_tab = [], [], []
        for n, p in enumerate(pts):
            ref = val(f"h{n}")
            model = libread.interp(tab, p.slew * stu / tu, p.load * scu / cu) * tu
            node = libread.interp(ntab, p.slew, p.load)
            e_tot.append(model / ref - 1)
            e_grid.append(node / ref - 1)
            e_tab.append((model - node) / ref)
        e_tot, e_grid, e_tab = map(np.array, (e_tot, e_grid, e_tab))
        ok = bool(np.max(np.abs(e_tab)) <= H.TABLE_BOUND and np.all(np.abs(e_tot) <= np.abs(e_grid) + H.TABLE_BOUND))
        r.update({"ok": ok, "grid_explained": ok, "worst_grid": float(e_grid[np.argmax(np.abs(e_grid))]),
                  "worst_table": float(e_tab[np.argmax(np.abs(e_tab))])})
        r["detail"] += f", grid error {r['worst_grid']:+.1%}, table vs node runs {r['worst_table']:+.2%}"


def check_transparent(lib_path: Path, corner_name: str, workdir: Path, cells=None, workers=None) -> list:
    """Held-out points of the combinational groups of sequential cells (a latch's data pin while
    transparent, a clock gate's clock while enabled), with heldout.py's independent deck, one
    output at a time (those cells may have two)."""
    from epric.char.plans import make_plan
    from epric.kit import Corner
    corner = Corner.get(corner_name)
    info = kit.shipped_info(corner_name, Path(workdir) / "cache")
    header = info["header"]
    lib = libread.read(lib_path, cells)
    hdr = libread.read_header(lib_path)
    tu, cu = time_unit(hdr["time_unit"]), cap_unit(hdr["capacitive_load_unit"])
    stu, scu = time_unit(header["time_unit"]), cap_unit(header["capacitive_load_unit"])
    wf = waveform.driver_waveform(corner, header)
    todo, jobs = [], []
    for key in sorted(k for k in lib["arcs"] if ":" not in k[2] and k[0] in lib["seq"]):
        c, o, pin, when = key
        plan = make_plan(c, corner, Path(workdir), None, Path(workdir) / "cache")
        st = next((a.states[0] for a in plan.arcs if a.pin == pin and a.states[0].out == o), None)
        if st is None:
            todo.append((key, None, None, None))
            continue
        i1, i2, maxcap = plan.grids[o]
        pts = H.heldout_points(i1, i2, salt=f"{c}/{o}/{pin}")
        allp = {f"h{n}": p for n, p in enumerate(pts)} | H.node_points(i1, i2, pts)
        jobs += H.sim_jobs(c, st, allp, corner, header, Path(workdir) / "transparent" / o, None, maxcap, wf)
        todo.append((key, st, pts, (i1, i2)))
    sims = H.run_sims(jobs, workers, corner.vdd) if jobs else {}
    rows = []
    for key, st, pts, grid in todo:
        c, o, pin, when = key
        base = {"cell": c, "pin": o, "related_pin": pin, "when": when}
        if st is None:
            rows.append({**base, "table": "arc", "ok": False, "worst": float("inf"), "median": float("inf"),
                         "detail": "arc not derived from the netlist"})
            continue
        i1, i2 = grid
        sense = {sims[(c, st, f"h{n}")]["sense"] for n in range(len(pts))}
        written = lib["sense"][key]
        rows.append({**base, "table": "timing_sense", "ok": sense == {written}, "worst": 0.0, "median": 0.0,
                     "detail": f"written {written}, ngspice {sorted(sense)}"})
        for tn, (edge, k) in (("cell_rise", ("rise", 0)), ("rise_transition", ("rise", 1)),
                              ("cell_fall", ("fall", 0)), ("fall_transition", ("fall", 1))):
            tab = lib["arcs"][key].get(tn)
            if tab is None:
                continue
            val = lambda tag: sims[(c, st, tag)][edge][k]
            nodes = H.node_points(i1, i2, pts)
            ntab = (np.array(i1), np.array(i2), np.array([[val(f"n{a}_{b}") if f"n{a}_{b}" in nodes else np.nan
                                                          for b in range(len(i2))] for a in range(len(i1))]))
            e_tot, e_grid, e_tab = [], [], []
            for n, p in enumerate(pts):
                ref = val(f"h{n}")
                model = libread.interp(tab, p.slew * stu / tu, p.load * scu / cu) * tu
                node = libread.interp(ntab, p.slew, p.load)
                e_tot.append(model / ref - 1)
                e_grid.append(node / ref - 1)
                e_tab.append((model - node) / ref)
            e_tot, e_grid, e_tab = map(np.array, (e_tot, e_grid, e_tab))
            plain = bool(np.max(np.abs(e_tot)) <= H.BOUND)
            grid_ok = bool(np.max(np.abs(e_tab)) <= H.TABLE_BOUND and np.all(np.abs(e_tot) <= np.abs(e_grid) + H.TABLE_BOUND))
            w = int(np.argmax(np.abs(e_tot)))
            rows.append({**base, "table": tn, "worst": float(e_tot[w]), "median": float(np.median(np.abs(e_tot))),
                         "ok": plain or grid_ok, "grid_explained": (not plain) and grid_ok,
                         "worst_grid": float(e_grid[w]),
                         "detail": f"worst at slew {pts[w].slew:.4g} ns, load {pts[w].load:.4g} pF, grid error "
                                   f"{e_grid[w]:+.1%}, table vs node runs {np.max(np.abs(e_tab)):.2%}"})
    return rows


# ---------------------------------------------------------------------------------------------
# constraints at off-grid points
def constraint_points(i1, i2, n, salt):
    """n (constrained transition, related transition) points strictly inside grid intervals (2-D),
    or n constrained transitions (1-D pulse widths, i2 None); fixed seed."""
    if i2 is not None:
        return [(p.slew, p.load) for p in H.heldout_points(list(i1), list(i2), n=n, salt=salt)]
    rng = np.random.default_rng([H.SEED, *map(ord, salt)])
    out = []
    for a in rng.permutation(len(i1) - 1)[:n].tolist() + [0] * max(0, n - (len(i1) - 1)):
        u = rng.uniform(*H.U_RANGE)
        out.append((i1[a] + u * (i1[a + 1] - i1[a]), None))
    return out[:n]


def check_constraints(lib_path: Path, corner_name: str, workdir: Path, cells=None, workers=None, netlist=None,
                      n_points: int = N_CONSTRAINT_POINTS, measure_grid: bool = True):
    """Rows per constraint table: at n off-grid points, OFFSET inside the written value must fail,
    OFFSET outside must pass (every side state; inside: at least one).  A point failing that is
    the grid's when the same check holds at its surrounding grid nodes (the table values); with
    measure_grid the constraint at the point itself is searched too (the interpolation error)."""
    from epric.char.plans import make_plan
    from epric.kit import Corner
    corner = Corner.get(corner_name)
    lib = libread.read(lib_path, cells)
    hdr = libread.read_header(lib_path)
    tu = time_unit(hdr["time_unit"])
    plans, runs, rows = {}, [], []
    for key in sorted(lib["constraints"]):
        c, pin, rel, table = key
        if c not in plans:
            plans[c] = make_plan(c, corner, Path(workdir), netlist, Path(workdir) / "cache")
        plan = plans[c]
        rpin, tt = rel.split(":")
        spec = next((s for s in plan.cspecs if (s.pin, s.related, s.ttype, s.table) == (pin, rpin, tt, table)), None)
        base = {"cell": c, "pin": pin, "related_pin": rel, "table": table}
        if spec is None:
            rows.append({**base, "ok": False, "detail": "no such constraint derived from the netlist", "points": []})
            continue
        i1, i2, vals = lib["constraints"][key]
        pts = constraint_points(i1, i2, n_points, f"{c}/{pin}/{rel}/{table}")
        for n, (x1, x2) in enumerate(pts):
            val = (libread.interp((i1, i2, vals), x1, x2) if i2 is not None else float(np.interp(x1, i1, vals))) * tu
            sb = x1 * tu
            sa = sb if i2 is None else x2 * tu
            floor = plan._floor(spec, sb)[0]
            for si, side in enumerate(spec.sides):
                sc = plan._cscenario(spec, side)
                item = {"key": key, "n": n, "si": si, "sc": sc, "val": val, "sa": sa, "sb": sb, "spec": spec,
                        "x": (x1, x2), "at_floor": val <= floor * (1 + 1e-3), "jobs": {}}
                if sc.trig:
                    item["jobs"]["ref"] = plan.check_job(spec, side, sa, sb, plan._relaxed(spec, sa, sb),
                                                         f"{n}_{si}_ref", workdir)
                item["jobs"]["inside"] = plan.check_job(spec, side, sa, sb, val - OFFSET, f"{n}_{si}_in", workdir)
                item["jobs"]["outside"] = plan.check_job(spec, side, sa, sb, val + OFFSET, f"{n}_{si}_out", workdir)
                runs.append(item)
    got = run_plain([j for it in runs for j in it["jobs"].values()], workers)
    _evaluate(runs, plans, got)
    _constraint_grid_reason(runs, plans, lib, tu, workdir, workers, measure_grid)
    by = {}
    for it in runs:
        by.setdefault((it["key"], it["n"]), []).append((it, it["res"]))
    for key in sorted({k for k, _ in by}):
        c, pin, rel, table = key
        pts_rows, ok_all = [], True
        for (k2, n), lst in sorted(by.items()):
            if k2 != key:
                continue
            it0 = lst[0][0]
            outside_ok = all(r["outside"][0] for _, r in lst)
            inside_fails = any(not r["inside"][0] for _, r in lst)
            need_inside = not it0["at_floor"]
            plain = outside_ok and (inside_fails or not need_inside)
            grid = it0.get("grid")            # measured where the plain check failed
            explained = (not plain) and grid is not None and grid["explains"]
            ok_all &= plain or explained
            pts_rows.append({"constrained_slew": it0["sb"], "related_slew": it0["sa"], "value": it0["val"],
                             "outside_passes": outside_ok, "inside_fails": inside_fails, "at_floor": it0["at_floor"],
                             "ok": plain or explained, "plain": plain, "grid": grid,
                             "inside": [r["inside"][2] for _, r in lst], "outside": [r["outside"][2] for _, r in lst]})
        rows.append({"cell": c, "pin": pin, "related_pin": rel, "table": table, "ok": ok_all, "points": pts_rows,
                     "grid_explained": ok_all and not all(p["plain"] for p in pts_rows),
                     "detail": "; ".join(f"{p['value'] * 1e12:+.1f} ps at ({p['constrained_slew'] * 1e12:.0f}, "
                                         f"{p['related_slew'] * 1e12:.0f}) ps: -5 ps "
                                         f"{'fails' if p['inside_fails'] else 'passes'}"
                                         f"{' (floor)' if p['at_floor'] else ''}, +5 ps "
                                         f"{'passes' if p['outside_passes'] else 'FAILS'}"
                                         + (" [" + (f"search there {p['grid']['boundary'] * 1e12:+.1f} ps: interpolation "
                                                   f"{p['grid']['error'] * 1e12:+.1f} ps; "
                                                   if p["grid"]["boundary"] is not None else "")
                                            + f"table at the nodes {'holds' if p['grid']['nodes_ok'] else 'DOES NOT hold'}"
                                            " +/-5 ps]" if p["grid"] else "") for p in pts_rows)})
    return rows


def _evaluate(runs, plans, got):
    for it in runs:
        plan = plans[it["key"][0]]
        ref = None
        if "ref" in it["jobs"]:
            ok, ref, _ = plan.evaluate_check(it["sc"], got[id(it["jobs"]["ref"])], None)
            if not ok:
                raise EpricError(f"{it['jobs']['ref'].context}: the relaxed reference does not pass; "
                                 f"deck {it['jobs']['ref'].path}")
        it["res"] = {k: plan.evaluate_check(it["sc"], got[id(it["jobs"][k])], ref) for k in ("inside", "outside")}


def _constraint_grid_reason(runs, plans, lib, tu, workdir, workers, measure=True):
    """Where a point fails the +/-OFFSET check: the constraint found by the search at that very
    point (its interpolation error), and the same +/-OFFSET check at the table's grid nodes around
    it (the table values themselves).  The failure is the grid's when the nodes hold and the
    interpolation is off by at least OFFSET - RESOLUTION in the failing direction."""
    from epric.char import sequential as S
    from epric.spice.run import run_jobs
    pts = {}
    for it in runs:
        r = it["res"]
        plain = r["outside"][0] and (not r["inside"][0] or it["at_floor"])
        k = (it["key"], it["n"])
        pts.setdefault(k, []).append((it, plain))
    failing = {k: v for k, v in pts.items() if not all(p for _, p in v)}
    if not failing:
        return
    node_items = {}
    for (key, n), lst in failing.items():
        c, pin, rel, table = key
        plan = plans[c]
        it0 = lst[0][0]
        spec = it0["spec"]
        i1, i2, vals = lib["constraints"][key]
        x1, x2 = it0["x"]
        a = int(np.clip(np.searchsorted(i1, x1) - 1, 0, len(i1) - 2))
        b = 0 if i2 is None else int(np.clip(np.searchsorted(i2, x2) - 1, 0, len(i2) - 2))
        for da in (0, 1):
            for db in ((0,) if i2 is None else (0, 1)):
                nk = (key, a + da, b + db)
                if nk in node_items:
                    continue
                v = float(vals[a + da] if i2 is None else vals[a + da, b + db]) * tu
                sb = i1[a + da] * tu
                sa = sb if i2 is None else i2[b + db] * tu
                floor = plan._floor(spec, sb)[0]
                items = []
                for si, side in enumerate(spec.sides):
                    sc = plan._cscenario(spec, side)
                    tag = f"node{a + da}_{b + db}_{si}"
                    jobs = {"inside": plan.check_job(spec, side, sa, sb, v - OFFSET, tag + "_in", workdir),
                            "outside": plan.check_job(spec, side, sa, sb, v + OFFSET, tag + "_out", workdir)}
                    if sc.trig:
                        jobs["ref"] = plan.check_job(spec, side, sa, sb, plan._relaxed(spec, sa, sb), tag + "_ref", workdir)
                    items.append({"key": key, "sc": sc, "jobs": jobs, "at_floor": v <= floor * (1 + 1e-3)})
                node_items[nk] = items
    flat = [it for items in node_items.values() for it in items]
    got = run_plain([j for it in flat for j in it["jobs"].values()], workers)
    _evaluate(flat, plans, got)
    node_ok = {nk: all(it["res"]["outside"][0] for it in items) and
               (any(not it["res"]["inside"][0] for it in items) or items[0]["at_floor"])
               for nk, items in node_items.items()}
    sjobs = []
    for (key, n), lst in failing.items() if measure else ():
        it0 = lst[0][0]
        i1, i2, _ = lib["constraints"][key]
        x1, x2 = it0["x"]
        if not all(node_ok[k] for k in _nodes(key, i1, i2, x1, x2)):
            continue            # the table itself is wrong there: no interpolation to measure
        for si, side in enumerate(it0["spec"].sides):
            sjobs += [(key, n, j) for j in plans[key[0]]._search_jobs(
                it0["spec"], si, side, 16, grid=([x1], None if i2 is None else [x2]),
                workdir=Path(workdir) / "gridsearch" / f"{n}")]
    todo = [j for _, _, j in sjobs if kit.sha(j.deck) not in _SEARCHES]
    for j, r in zip(todo, run_jobs(todo, workers, label="constraint grid reason") if todo else []):
        _SEARCHES[kit.sha(j.deck)] = next(iter(r.rows.values()))
    bound = {}
    for key, n, j in sjobs:
        hi, lo, okhi, oklo, _, _ = _SEARCHES[kit.sha(j.deck)]
        if okhi != 1:
            raise EpricError(f"{j.context}: no passing value found; deck {j.path}")
        if oklo == 1:            # a pulse width at the floor: the floor is the value
            hi = lo
        bound[(key, n)] = max(bound.get((key, n), -np.inf), hi)
    for (key, n), lst in failing.items():
        it0 = lst[0][0]
        i1, i2, _ = lib["constraints"][key]
        x1, x2 = it0["x"]
        g = {"nodes_ok": all(node_ok[k] for k in _nodes(key, i1, i2, x1, x2)), "boundary": None, "error": None}
        g["explains"] = g["nodes_ok"]
        if (key, n) in bound:
            err = it0["val"] - bound[(key, n)]
            outside_ok = all(it["res"]["outside"][0] for it, _ in lst)
            direction = (err <= -(OFFSET - S.RESOLUTION)) if not outside_ok else (err >= OFFSET - S.RESOLUTION)
            g.update(boundary=bound[(key, n)], error=err, explains=bool(g["nodes_ok"] and direction))
        for it, _ in lst:
            it["grid"] = g


def _nodes(key, i1, i2, x1, x2):
    a = int(np.clip(np.searchsorted(i1, x1) - 1, 0, len(i1) - 2))
    b = 0 if i2 is None else int(np.clip(np.searchsorted(i2, x2) - 1, 0, len(i2) - 2))
    return [(key, a + da, b + db) for da in (0, 1) for db in ((0,) if i2 is None else (0, 1))]


def flagged(rows):
    return [(r["cell"], r["pin"], r["related_pin"], r.get("when", ""), r["table"]) for r in rows if not r["ok"]]


# ---------------------------------------------------------------------------------------------
# planted faults
def faults(lib_path: Path, corner: str, workdir: Path, cell: str, workers=None) -> list:
    """Plant each fault on a copy of `lib_path` (cell `cell`, a flip-flop) and run the held-out and
    constraint checks on that cell; a fault is caught when the checks flag exactly its own rows."""
    from epric.kit import atomic_write
    from epric.liberty import edit
    text = Path(lib_path).read_text()
    lib = libread.read(lib_path, [cell])
    ls = LibSeq.from_lib(lib, cell)
    outs = list(ls.functions)
    q = next(o for o in outs if ls.functions[o] == "IQ")
    data = sorted(W.names(W.parse(ls.data)))[0]
    edge_tt = "rising_edge" if ls.level else "falling_edge"
    flip_tt = "falling_edge" if ls.level else "rising_edge"
    rel = ls.clock
    sfx = "rising" if ls.level else "falling"
    out = []

    def record(name, path, expected):
        rows = check_heldout(path, corner, workdir, [cell], workers) + \
            check_constraints(path, corner, workdir, [cell], workers, measure_grid=False)
        fl = set(flagged(rows))
        exp = set(expected)
        out.append({"fault": name, "expected": sorted(map(list, exp)), "flagged": sorted(map(list, fl)),
                    "caught": bool(fl) and fl == exp,
                    "details": [f"{r['pin']} {r['related_pin']} {r['table']}: {r['detail']}" for r in rows
                                if not r["ok"]][:6]})

    # 1. setup and hold tables swapped (the two groups of the data pin trade timing types)
    f = Path(workdir) / "fault_setup_hold.lib"
    s0, s1 = edit.pin_span(text, cell, data)
    body = text[s0:s1].replace(f"timing_type : setup_{sfx};", "\x00").replace(
        f"timing_type : hold_{sfx};", f"timing_type : setup_{sfx};").replace("\x00", f"timing_type : hold_{sfx};")
    atomic_write(f, text[:s0] + body + text[s1:])
    record("setup and hold swapped", f, [(cell, data, f"{rel}:{k}_{sfx}", "", tb) for k in ("setup", "hold")
                                           for tb in ("rise_constraint", "fall_constraint")])
    # 2. the clock edge flipped on one clock-to-output group
    f = Path(workdir) / "fault_edge.lib"
    atomic_write(f, edit.edit_seq_timing(text, cell, q, rel, edge_tt,
                                         lambda b: b.replace(f"timing_type : {edge_tt};", f"timing_type : {flip_tt};")))
    record(f"{edge_tt} -> {flip_tt}", f, [(cell, q, f"{rel}:{flip_tt}", "", "edge")])
    # 3. Q and Q_N swapped (their functions); a one-output cell gets its output inverted
    f = Path(workdir) / "fault_q_qn.lib"
    fx = text
    for o in outs:
        a, b = edit.pin_span(fx, cell, o)
        fn = ls.functions[o]
        fx = fx[:a] + fx[a:b].replace(f'function : "{fn}";', f'function : "{"IQN" if fn == "IQ" else "IQ"}";', 1) + fx[b:]
    atomic_write(f, fx)
    record("Q and Q_N swapped" if len(outs) > 1 else f"{q} inverted (IQ -> IQN)", f,
           [(cell, o, "", "", "function") for o in outs])
    # 4. one clock-to-output table x1000
    f = Path(workdir) / "fault_x1000.lib"
    atomic_write(f, edit.edit_seq_timing(text, cell, q, rel, edge_tt, lambda b: edit.scale_table(b, "cell_rise", 1000.0)))
    record(f"{q} {edge_tt} cell_rise x1000", f, [(cell, q, f"{rel}:{edge_tt}", "", "cell_rise")])
    return out


# ---------------------------------------------------------------------------------------------
# which constraint criterion the kit's tables are closest to
CRITERIA = ((("pct", 0.05), 0.10), (("pct", 0.10), 0.10), (("pct", 0.20), 0.10), (("ps", 10e-12), 0.10),
            (("ps", 20e-12), 0.10), (("pct", 0.10), 0.50))


def criterion_study(cells, corner_name: str, workdir: Path, workers=None, criteria=CRITERIA) -> dict:
    """Every constraint table of `cells` searched under each criterion (pushout, glitch bound), and
    compared with the kit's table: the median over tables of each table's median |ours - kit| (ps)."""
    from epric.char import sequential as S
    from epric.kit import Corner
    from epric.spice.run import run_jobs
    corner = Corner.get(corner_name)
    kitlib = libread.read(kit.shipped_lib(corner_name), cells)
    ktu = time_unit(libread.read_header(kit.shipped_lib(corner_name))["time_unit"])
    res = []
    for pushout, glitch in criteria:
        jobs, plans = [], []
        for c in cells:
            pl = S.Plan(c, corner, Path(workdir) / f"crit_{pushout[0]}{pushout[1]:g}_{glitch:g}", None,
                        Path(workdir) / "cache", pushout=pushout, glitch=glitch)
            js = [j for j in pl.seq_jobs if j.meta[0] == "search"]
            plans.append((pl, js))
            jobs += js
        got = run_jobs(jobs, workers, label=f"criterion {pushout} glitch {glitch:g}")
        k = 0
        per = defaultdict(list)
        trials = []
        for pl, js in plans:
            searches = {}
            m = S.SeqModel(pl.cell, pl.f, pl.key)
            pl.at_floor = []
            for r in got[k:k + len(js)]:
                pl._collect_search(r, searches, m)
            k += len(js)
            trials += m.search_stats
            for (pin, related, tt), tabs in searches.items():
                for tn, e in tabs.items():
                    kk = (pl.cell, pin, f"{related}:{tt}", tn)
                    if kk not in kitlib["constraints"] or tt == "min_pulse_width":
                        continue
                    d = (np.asarray(e["values"]) - kitlib["constraints"][kk][2] * ktu) * 1e12
                    per[tt.rsplit("_", 1)[0]].append(float(np.median(np.abs(d))))
        allm = [x for v in per.values() for x in v]
        res.append({"pushout": list(pushout), "glitch": glitch, "median_ps": float(np.median(allm)),
                    "by_type": {t: float(np.median(v)) for t, v in sorted(per.items())},
                    "tables": len(allm), "trials_per_point": float(np.mean(trials))})
        print(f"[criterion] {pushout} glitch {glitch:g}: median |ours - kit| {res[-1]['median_ps']:.1f} ps "
              f"over {len(allm)} tables", file=sys.stderr)
    return {"cells": list(cells), "corner": corner_name, "rows": res}


# ---------------------------------------------------------------------------------------------
def run_all(lib_path: Path, corner: str, workdir: Path, workers=None, fault_cell=None) -> dict:
    """Every check of a library holding sequential (and the eight combinational) cells: held-out,
    off-grid constraints, Yosys + OpenSTA on tests/cases, the pipeline at OpenSTA's minimum period
    (ours and the kit's Liberty), planted faults on one flip-flop.  Returns data and report lines."""
    from epric.checks import seqpath
    from epric.kit import Corner
    root = Path(__file__).resolve().parents[2] / "tests" / "cases"
    lib = libread.read(lib_path)
    cells = sorted(lib["seq"])
    ho = check_heldout(lib_path, corner, workdir, cells, workers) + \
        check_transparent(lib_path, corner, workdir, cells, workers)
    co = check_constraints(lib_path, corner, workdir, cells, workers)
    designs = [(root / "counter.v", "counter", "clk", ("rst_n",)), (root / "fsm.v", "fsm", "clk", ("rst_n",)),
               (root / "latch.v", "latch", "clk", ("rst_n",))]
    if "sg13g2_lgcp_1" in cells:
        designs.append((root / "latchgate.v", "latchgate", "clk", ("rst_n",)))
    mt = seqpath.map_and_time(lib_path, designs, Path(workdir) / "yosys")
    pipe = []
    if "sg13g2_dfrbpq_1" in cells:
        pipe = seqpath.pipeline({"epric": Path(lib_path), "kit": kit.shipped_lib(corner) or kit.header_source(corner)},
                                root / "pipe.v", Corner.get(corner), Path(workdir) / "pipe")
    ff = fault_cell or next((c for c in ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_1") if c in cells), None)
    fl = faults(lib_path, corner, Path(workdir) / "faults", ff, workers) if ff else []
    data = {"heldout": ho, "constraints": co, "designs": mt, "pipeline": pipe, "faults": fl}
    data["lines"] = report_lines(data)
    return data


def report_lines(d: dict) -> list:
    ho, co = d["heldout"], d["constraints"]
    tabs = [r for r in ho if r["table"] in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    bad = [r for r in ho + co if not r["ok"]]
    L = [f"- Held-out ({len(tabs)} tables of clock-to-output and clear/preset groups, {H.N_POINTS} off-grid points "
         f"each, plain decks with the state set by a preamble read off the file): worst "
         f"{max((abs(r['worst']) for r in tabs), default=0):.1%}; over the 5 % bound with the grid reason: "
         f"{sum(bool(r.get('grid_explained')) for r in tabs)}; failing: "
         f"{sum(not r['ok'] for r in ho)}. Edge and function rows: "
         f"{sum(r['ok'] for r in ho if r['table'] in ('edge', 'function'))} of "
         f"{sum(r['table'] in ('edge', 'function') for r in ho)} pass.",
         f"- Constraints at {N_CONSTRAINT_POINTS} off-grid points per table ({len(co)} tables): the constrained edge "
         f"{OFFSET * 1e12:g} ps inside the interpolated value fails and {OFFSET * 1e12:g} ps outside passes in "
         f"{sum(r['ok'] for r in co)} of {len(co)} tables."]
    for r in bad[:40]:
        L.append(f"  - {r['cell']} {r['pin']} {r['related_pin']} {r['table']}: {r['detail']}")
    if d["designs"]:
        L += ["", "| design | cells mapped (sequential) | setup slack | hold slack | checks OpenSTA applied |",
              "|---|---|---|---|---|"]
        for r in d["designs"]:
            seq = {c: n for c, n in r["cells"].items() if any(k in c for k in ("df", "dl", "gcp"))}
            L.append(f"| {r['design']} | {', '.join(f'{c} x{n}' for c, n in seq.items())} | "
                     f"{r['setup_slack_ps']:.1f} ps | {r['hold_slack_ps']:.1f} ps | "
                     f"{'; '.join(r['setup_checks'] + r['hold_checks'])} |")
    if d["pipeline"]:
        L += ["", "Whole path (tests/cases/pipe.v, transistor-level ngspice at OpenSTA's minimum period +/- 10 %):", "",
              "| Liberty | OpenSTA minimum period | +10 % captures | -10 % fails |", "|---|---|---|---|"]
        for r in d["pipeline"]:
            L.append(f"| {r['library']} | {r['min_period_ps']:.1f} ps | {r['plus']['captures']} | "
                     f"{not r['minus']['captures']} |")
    if d["faults"]:
        L += ["", "| planted fault | caught on its own rows | flagged |", "|---|---|---|"]
        for r in d["faults"]:
            L.append(f"| {r['fault']} | {r['caught']} | {'; '.join(' '.join(x for x in f if x) for f in r['flagged'])} |")
    return L


def search_step_check(cells, corner_name: str, workdir: Path, workers=None, points=((0, 0), (2, 2), (3, 3)),
                      options=".option method=gear reltol=1e-4 trtol=0.7 chgtol=1e-17") -> dict:
    """The constraint searches' time-step options (sequential.SEARCH_OPTIONS) against `options`
    (default: the delay decks' own, validated against a 0.25 ps step): the same search decks at
    a few points of every constraint table (not pulse widths) of `cells`, both ways; the
    largest difference of the passing ends in ps."""
    from epric.char import sequential as S
    from epric.kit import Corner
    from epric.spice.run import run_jobs
    corner = Corner.get(corner_name)
    jobs, rows = [], []
    for c in cells:
        pl = S.Plan(c, corner, Path(workdir) / "stepcheck", None, Path(workdir) / "cache")
        for s in pl.cspecs:
            if s.ttype == "min_pulse_width":
                continue
            for a in pl._search_jobs(s, 0, s.sides[0], 16, only=points):
                b = Job(a.deck.replace(S.SEARCH_OPTIONS, options), a.path.with_name("ref_" + a.path.name),
                        a.context + " (reference options)", a.expect, a.nvalues)
                b.meta = a.meta
                jobs += [(c, s, a.meta[3], a, b)]
    flat = [x for _, _, _, a, b in jobs for x in (a, b)]
    got = run_jobs(flat, workers, label="search step check")
    worst = 0.0
    for k, (c, s, pts, a, b) in enumerate(jobs):
        ra, rb = got[2 * k], got[2 * k + 1]
        for i, j in pts:
            va, vb = ra.rows[f"{i}_{j}"][0], rb.rows[f"{i}_{j}"][0]
            rows.append({"cell": c, "pin": s.pin, "timing_type": s.ttype, "table": s.table, "point": [i, j],
                         "search_ps": va * 1e12, "reference_ps": vb * 1e12, "diff_ps": (va - vb) * 1e12})
            worst = max(worst, abs(va - vb) * 1e12)
    return {"options": S.SEARCH_OPTIONS, "reference": options, "rows": rows, "worst_ps": worst}
