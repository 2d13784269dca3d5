"""Power checks: held-out internal energies against an independent deck, leakage against an
independent DC sweep, and planted faults caught on their own arc.

- held-out (templates/power_check.sp): points strictly inside grid intervals (the same draw as the
  timing check), every state of every internal_power group; plain .tran + .meas integ, numeric
  PWL input; the leakage taken off each window from the independent DC points below, not the
  library's (a transient's current in a quiet stretch is numerical noise at the nA level).
  The written table, interpolated as OpenSTA does, against the simulated energy: |error| <= 5 %,
  the error taken relative to max(|ngspice|, a tenth of the table's largest |value|) (an input
  edge's energy crosses zero where its gate charge flows back to a rail: no ratio there).
- leakage (templates/leakage_check.sp): every leakage_power state and cell_leakage_power (the
  mean of the states) against a plain `.dc` point with `.meas dc`: |error| <= 5 %.
"""
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

from epric import EpricError, kit
from epric.char import kinds, power as P, waveform
from epric.checks import heldout as H
from epric.liberty import compare, edit as libedit, read as libread
from epric.spice.run import Job, fill, fmt, run_jobs, template
from epric.units import cap_unit, energy_unit, power_unit, time_unit

BOUND = 0.05
CHGTOL = 1e-17          # C: the decks' charge tolerance (templates/arc.sp .option chgtol)
N_POINTS = 4            # held-out points per output arc (shared by its states) and per input group
LEAK_BOUND = 0.05
T0 = 100e-12


def _plans(lib, corner, workdir, cells):
    from epric.char.plans import make_plan
    out = {}
    for c in cells:
        out[c] = make_plan(c, corner, Path(workdir), None, Path(workdir) / "cache")
    return out


def _job(plan, pin, side, out, slew, cl, wf, workdir, tag, level=None, c_own=0.0, settle=None):
    """One independent deck: `pin` rises at T0 and falls at T0+hold, side inputs at `side`.  The
    windows are those the quantity is defined over (README "Power"): after an output edge 3 ns +
    15 ns x load / max_capacitance; after an input edge the output does not follow, `settle`
    (char/power.py INP_SETTLE: the energy of such an edge drifts with the window, slowly settling
    internal nodes: mux2_1 A0 rising at S=1, A1=0 moves from -0.390 to -0.341 fJ between 6.3
    and 25 ns)."""
    corner, sub = plan.corner, plan.sub
    shp = waveform.shape(wf, slew)
    cu = cap_unit(plan.info["header"]["capacitive_load_unit"])
    hold = slew * waveform.span(shp) + (3e-9 + 15e-9 * cl / (plan.maxcap * cu) if settle is None else settle)
    t2, tend = T0 + hold, T0 + 2 * hold
    floating = level is not None
    deck = fill(template("power_check.sp"), CELL=sub.name, PIN=pin, OUT=out, CORNER=corner.name,
                STATE=" * ".join(p if v else f"!{p}" for p, v in side) or "-", SLEW=fmt(slew), CL=fmt(cl),
                SECTION=corner.section, NETLIST=plan.netlist, TEMP=fmt(corner.temp), VDD=fmt(corner.vdd),
                VIN=waveform.pwl(shp, fmt(T0), fmt(slew), fmt(corner.vdd), fmt(t2)),
                SIDE="\n".join(f"Vside_{p} {p} 0 {fmt(corner.vdd) if v else 0}" for p, v in side) or "* (none)",
                PORTS=" ".join(sub.ports),
                IC=f".ic v({out})={fmt(corner.vdd * level)}" if floating else "* (output driven)",
                TSTOP=fmt(tend + 50e-12), TMAX=fmt(min(slew / 12, H.TMAX)), T0=fmt(T0), T2=fmt(t2),
                TEND=fmt(tend))
    j = Job(deck, Path(workdir) / sub.name / f"pw_{tag}.sp", f"power held-out {tag} of cell {sub.name}", [], 0)
    d = dict(side)
    j.meta = {"times": P.arc_times(shp, slew, T0, hold, tend), "c_own": c_own, "vdd": corner.vdd,
              "states": [libread.norm_when(P.when_of(plan.power_ins, tuple(x if p == pin else d[p]
                                                                            for p in plan.power_ins)))
                         for x in (0, 1)]}
    return j


def _enable_job(plan, st, slew, cl, workdir, tag):
    """One independent deck of a three-state cell's enabling edge (templates/power_enable_check.sp),
    the output precharged to the opposite rail as in the characterisation's enable decks."""
    from epric.char import tristate
    corner, sub, v = plan.corner, plan.sub, plan.corner.vdd
    shp = waveform.shape(plan.wf, slew)
    cu = plan_cu(plan)
    t0 = T0 + tristate.PRE_OPEN
    tend = t0 + slew * waveform.span(shp) + tristate.EN_SETTLE + 15e-9 * cl / (plan.maxcap * cu)
    edge = "rise" if st.on else "fall"
    vin = "PWL(" + " ".join([f"0 {fmt(0 if st.on else v)}"] + waveform.edge_points(shp, edge, fmt(t0), fmt(slew), fmt(v))) + ")"
    deck = fill(template("power_enable_check.sp"), CELL=sub.name, PIN=st.pin, OUT=plan.out, STATE=st.when() or "-",
                CORNER=corner.name, SLEW=fmt(slew), CL=fmt(cl), SECTION=corner.section, NETLIST=plan.netlist,
                TEMP=fmt(corner.temp), VDD=fmt(v), VIN=vin, PORTS=" ".join(sub.ports),
                SIDE="\n".join(f"Vside_{p} {p} 0 {fmt(v) if x else 0}" for p, x in st.side) or "* (none)",
                VPRE=fmt(0 if st.value else v), TOPEN0=fmt(t0 - tristate.PRE_OPEN),
                TOPEN1=fmt(t0 - tristate.PRE_OPEN / 2), TSTOP=fmt(tend + 50e-12), TMAX=fmt(min(slew / 12, H.TMAX)),
                TEND=fmt(tend))
    j = Job(deck, Path(workdir) / sub.name / f"pw_{tag}.sp", f"power held-out {tag} of cell {sub.name}", [], 0)
    side = dict(st.side)
    vec = lambda x: libread.norm_when(P.when_of(plan.power_ins, tuple(x if p == st.pin else side[p]
                                                                      for p in plan.power_ins)))
    j.meta = {"enable": True, "times": (t0 + slew * waveform.offsets(shp, edge, 0.5), tend), "c_own": -plan.load_offset,
              "vdd": v, "states": [vec(1 - st.on), vec(st.on)], "value": st.value}
    return j


def _charges(j):
    """The deck's measured charges and output levels, with what evaluating them needs."""
    m = H.parse_meas(j.path.with_suffix(".log").read_text())
    need = (("v1", "qd1", "qs1", "ql1") if j.meta.get("enable") else
            ("v0", "v1", "v2", "qd1", "qs1", "ql1", "qd2", "qs2", "ql2"))
    miss = [k for k in need if k not in m]
    if miss:
        raise EpricError(f"{j.context}: measure(s) {miss} failed; deck {j.path}")
    return {**{k: m[k] for k in need}, **j.meta}


def _energies(s, cell, leak):
    """(window-1 energy, window-2 energy, output rose in window 1?); leakage of the states (pin
    low, pin high) from the independent DC points."""
    v = s["vdd"]
    p_lo, p_hi = (leak[(cell, w)][1] for w in s["states"])
    if s.get("enable"):        # one window: Hi-Z before the enable pin's 50 % crossing, driven after
        ts, tend = s["times"]
        e = P.edge_energy(v, s["qd1"], s["qs1"], s["ql1"], s["c_own"], P.window_leak(p_lo, p_hi, 0.0, ts, tend))
        rail = v * s["value"]
        if abs(s["v1"] - rail) > 0.02 * v:
            raise EpricError(f"enable held-out of {cell}: output {s['v1']:.3f} V, not at {rail} V at the end")
        return e, e, bool(s["value"])
    ts1, t2, ts2, tend = s["times"]
    e1 = P.edge_energy(v, s["qd1"], s["qs1"], s["ql1"], s["c_own"], P.window_leak(p_lo, p_hi, 0.0, ts1, t2))
    e2 = P.edge_energy(v, s["qd2"], s["qs2"], s["ql2"], s["c_own"], P.window_leak(p_hi, p_lo, t2, ts2, tend))
    return e1, e2, s["v1"] > s["v0"]


def _input_points(i1, n, salt):
    rng = np.random.default_rng([H.SEED, *map(ord, salt)])
    ks = rng.permutation(len(i1) - 1)[:n]
    return [i1[k] + rng.uniform(*H.U_RANGE) * (i1[k + 1] - i1[k]) for k in sorted(ks)]


def check_power(lib_path, corner_name="tt", workdir=Path("build/validate_power"), cells=None, sims=None,
                workers=None, n=N_POINTS, nodes="all", pins=None):
    """Every internal_power group of `lib_path` (optionally only `cells`) against held-out
    independent runs.  Returns (rows, sims); sims can be handed back to check a planted copy.
    nodes: 'all' simulates the grid nodes around every point; 'needed' only for the groups whose
    points miss the plain bound (the grid reason needs them); nodes a judgement needs and sims lacks
    are simulated on demand either way.  pins: only the groups of these pins (an input pin's own
    groups, an output's groups related to them), e.g. CI's flip-flop sample: the clock's."""
    corner = kit.Corner.get(corner_name)
    n = sims["n"] if sims else max(2, n)              # a planted copy is judged at the same points
    lib = compare.load(lib_path, cells)
    if "power" not in lib:
        raise EpricError(f"{lib_path}: no voltage_unit/leakage_power_unit in the header: no power to check")
    if pins:
        lib["power"] = {k: v for k, v in lib["power"].items() if (k[2] or k[1]) in pins}
    hdr = libread.read_header(lib_path)
    tu, cu, eu = time_unit(hdr["time_unit"]), cap_unit(hdr["capacitive_load_unit"]), energy_unit(hdr)
    names = sorted({k[0] for k in lib["power"]})
    plans = _plans(lib_path, corner, workdir, names)
    arcs, ins, enables = {}, {}, {}   # (cell, out, related) -> (arc, points); (cell, pin, when) -> (InState, slews)
    seqg = {}                         # a sequential cell's group key -> (kind, [(spec key stem, ...)], points)
    specs = {}            # (cell, tag) -> arguments of one independent deck
    node_keys = {}        # a group's (cell, pin, related[, when]) -> the spec keys of its grid nodes
    for c, plan in plans.items():
        i1, i2 = plan.i1, plan.i2
        tu_, cu_ = plan_tu(plan), plan_cu(plan)
        if hasattr(plan, "edge_states"):
            _seq_specs(plan, c, n, specs, node_keys, seqg, pins)
            continue
        for arc in plan.arcs:
            pts = H.heldout_points(i1, i2, n=n, salt=f"{c}/{arc.pin}/power")
            at = {f"h{k}": pt for k, pt in enumerate(pts)} | H.node_points(i1, i2, pts)
            for t, pt in at.items():
                for st in arc.states:
                    specs[(c, f"{st.tag()}_{t}")] = (plan, st.pin, st.side, arc.out, pt.slew * tu_,
                                                     pt.load * cu_ + plan.load_offset, None, -plan.load_offset, None)
                    if not t.startswith("h"):
                        node_keys.setdefault((c, arc.out, arc.pin), []).append((c, f"{st.tag()}_{t}"))
            arcs[(c, arc.out, arc.pin)] = (arc, pts)
        from epric.char.combinational import CAP_POINT
        cl_in = i2[CAP_POINT[1]] * cu_ + plan.load_offset       # the input decks' load
        for st in plan.in_states:
            xs = _input_points(i1, n, f"{c}/{st.tag()}/power")
            floating = st.level is None or any(st.hiz_end)
            at = {f"h{k}": x for k, x in enumerate(xs)}
            for x in xs:                       # the grid nodes around each point
                k = int(np.searchsorted(i1, x)) - 1
                at |= {f"n{k}": i1[k], f"n{k + 1}": i1[k + 1]}
            for t, x in at.items():
                specs[(c, f"in_{st.tag()}_{t}")] = (plan, st.pin, st.side, plan.out, x * tu_, cl_in,
                                                    (st.level or 0) if floating else None, 0.0, P.INP_SETTLE)
                if not t.startswith("h"):
                    node_keys.setdefault((c, st.pin, "", libread.norm_when(st.when())), []).append(
                        (c, f"in_{st.tag()}_{t}"))
            ins[(c, st.pin, libread.norm_when(st.when()))] = (st, xs)
        for en in sorted({st.pin for st in getattr(plan, "en_states", [])}):     # three-state enabling
            pts = H.heldout_points(i1, i2, n=n, salt=f"{c}/{en}/enable_power")
            at = {f"h{k}": pt for k, pt in enumerate(pts)} | H.node_points(i1, i2, pts)
            sts = [st for st in plan.en_states if st.pin == en]
            for t, pt in at.items():
                for st in sts:
                    specs[(c, f"en_{st.tag('power')}_{t}")] = ("enable", plan, st, pt.slew * tu_,
                                                               pt.load * cu_ + plan.load_offset)
                    if not t.startswith("h"):
                        node_keys.setdefault((c, plan.out, en), []).append((c, f"en_{st.tag('power')}_{t}"))
            enables[(c, plan.out, en)] = (sts, pts)

    def simulate(keys):
        keys = [k for k in keys if k not in sims["charges"]]
        if not keys:
            return
        js = {key: (_enable_job(*specs[key][1:], workdir, key[1]) if specs[key][0] == "enable" else
                    _seq_job(*specs[key][1:], workdir, key[1]) if specs[key][0] == "seq" else
                    _job(*specs[key][:6], specs[key][0].wf, workdir, key[1], *specs[key][6:]))
              for key in keys}
        _run_retrying(list(js.values()), workers)
        sims["charges"].update({k: (_seq_charges(j) if j.meta.get("seq") else _charges(j)) for k, j in js.items()})
        states = {(k[0], w) for k, j in js.items() for w in j.meta["states"]} - set(sims["leak"])
        if states:
            sims["leak"].update(dc_leakage(states, corner, workdir, workers))
        print(f"[power] {len(js)} held-out decks, {len(states)} DC leakage points", file=sys.stderr)

    if sims is None:
        sims = {"n": n, "charges": {}, "leak": {}}
        nodeset = {k for ks in node_keys.values() for k in ks}
        simulate([k for k in specs if (nodes == "all" or k not in nodeset) and
                  (not pins or _spec_pin(specs[k]) in pins)])
    rows = _judge(lib, sims, corner, tu, cu, eu, plans, arcs, ins, enables, seqg)
    need = [k for r in rows if r["ok"] is False
            for g in ((r["cell"], r["pin"], r["related_pin"]), (r["cell"], r["pin"], r["related_pin"], r["when"]))
            for k in node_keys.get(g, []) if k not in sims["charges"]]
    if need:                                  # the grid reason needs the nodes around these points
        simulate(need)
        rows = _judge(lib, sims, corner, tu, cu, eu, plans, arcs, ins, enables, seqg)
    return rows, sims


def _judge(lib, sims, corner, tu, cu, eu, plans, arcs, ins, enables, seqg):
    """Rows of check_power from the simulated charges (nodes missing: the grid reason cannot hold)."""
    sims_e = {k: (_seq_energies(s, k[0], sims["leak"], plans[k[0]].f) if s.get("seq") else
                  _energies(s, k[0], sims["leak"])) for k, s in sims["charges"].items()}
    e_res = corner.vdd * CHGTOL / H.TABLE_BOUND
    rows = []
    for key, tabs in sorted(lib["power"].items()):
        c, pin, rel, when = key
        base = {"cell": c, "pin": pin, "related_pin": rel, "when": when}
        if key in seqg:
            rows += _judge_seq(base, tabs, seqg[key], sims_e, plans[c], tu, cu, eu, e_res)
        elif rel and (c, pin, rel) in arcs:
            arc, pts = arcs[(c, pin, rel)]
            states = H.states_of(arc, when)      # a group may cover several states (state_groups)
            i1, i2 = plans[c].i1, plans[c].i2
            for tn, edge in (("rise_power", True), ("fall_power", False)):
                if tn not in tabs:
                    continue

                def val(t):   # the edge's energy at one simulated point, mean over the group's states
                    e = [sims_e[(c, f"{s.tag()}_{t}")] for s in states]
                    return float(np.mean([x[0] if x[2] == edge else x[1] for x in e]))
                nodes = np.array([[val(f"n{a}_{b}") if (c, f"{states[0].tag()}_n{a}_{b}") in sims_e else np.nan
                                   for b in range(len(i2))] for a in range(len(i1))])
                model = [libread.interp((tabs[tn][0] / tu, tabs[tn][1] / cu, tabs[tn][2] / eu),
                                        p.slew, p.load) * eu for p in pts]
                ref = [val(f"h{k}") for k in range(len(pts))]
                node = [libread.interp((np.array(i1), np.array(i2), nodes), p.slew, p.load) for p in pts]
                rows.append(_row(base, tn, model, ref, node, tabs[tn][2], [(p.slew, p.load) for p in pts], e_res))
        elif rel and (c, pin, rel) in enables:
            sts, pts = enables[(c, pin, rel)]
            i1, i2 = plans[c].i1, plans[c].i2
            for tn, value in (("rise_power", 1), ("fall_power", 0)):
                group = [st for st in sts if st.value == value]

                def val(t):
                    return float(np.mean([sims_e[(c, f"en_{st.tag('power')}_{t}")][0] for st in group]))
                nodes = np.array([[val(f"n{a}_{b}") if (c, f"en_{group[0].tag('power')}_n{a}_{b}") in sims_e
                                   else np.nan for b in range(len(i2))] for a in range(len(i1))])
                model = [libread.interp((tabs[tn][0] / tu, tabs[tn][1] / cu, tabs[tn][2] / eu),
                                        p.slew, p.load) * eu for p in pts]
                ref = [val(f"h{k}") for k in range(len(pts))]
                node = [libread.interp((np.array(i1), np.array(i2), nodes), p.slew, p.load) for p in pts]
                rows.append(_row(base, tn, model, ref, node, tabs[tn][2], [(p.slew, p.load) for p in pts], e_res))
        elif not rel:
            if (c, pin, when) not in ins:
                rows.append({**base, "table": "when", "ok": False, "worst": float("inf"), "median": float("inf"),
                             "detail": "no input state of the netlist matches this when"})
                continue
            st, xs = ins[(c, pin, when)]
            i1 = plans[c].i1
            for tn, w in (("rise_power", 0), ("fall_power", 1)):
                i1t, _, v = tabs[tn]
                model = [float(np.interp(x, i1t / tu, v.reshape(-1))) for x in xs]
                ref = [sims_e[(c, f"in_{st.tag()}_h{k}")][w] for k in range(len(xs))]
                node = []
                for x in xs:
                    k = int(np.searchsorted(i1, x)) - 1
                    u = (x - i1[k]) / (i1[k + 1] - i1[k])
                    ends = [sims_e.get((c, f"in_{st.tag()}_n{j}")) for j in (k, k + 1)]
                    node.append(np.nan if None in ends else (1 - u) * ends[0][w] + u * ends[1][w])
                rows.append(_row(base, tn, model, ref, node, v, [(x, None) for x in xs], e_res))
        else:
            rows.append({**base, "table": "arc", "ok": False, "worst": float("inf"), "median": float("inf"),
                         "detail": "no arc of the netlist has this related pin"})
    return rows


def plan_tu(plan):
    return time_unit(plan.info["header"]["time_unit"])


def plan_cu(plan):
    return cap_unit(plan.info["header"]["capacitive_load_unit"])


def _row(base, tn, model, ref, node, table, where, e_res):
    """One table's verdict, as the timing check's (checks/heldout.py): error = (liberty - ngspice),
    grid error = (the same interpolation of independent runs at the grid nodes - ngspice), table
    error = (liberty - that node interpolation), each over max(|ngspice|, a tenth of the table's
    largest |value|, e_res = vdd * CHGTOL / TABLE_BOUND: below that the decks' own charge
    tolerance is more than a 1 % table check can resolve).  Passes when |error| <= BOUND, or when the excess is the grid's own:
    |table error| <= TABLE_BOUND and |error| <= |grid error| + TABLE_BOUND at every point."""
    model, ref, node = np.array(model), np.array(ref), np.array(node)
    den = np.maximum(np.maximum(np.abs(ref), compare.POWER_FLOOR * float(np.max(np.abs(table)))), e_res)
    err, grid, tab = (model - ref) / den, (node - ref) / den, (model - node) / den
    k = int(np.argmax(np.abs(err)))
    s, l = where[k]
    at = f"slew {s:.4g}" + (f", load {l:.4g}" if l is not None else "")
    plain = bool(np.max(np.abs(err)) <= BOUND)
    explained = bool(np.max(np.abs(tab)) <= H.TABLE_BOUND and np.all(np.abs(err) <= np.abs(grid) + H.TABLE_BOUND))
    return {**base, "table": tn, "worst": float(err[k]), "median": float(np.median(np.abs(err))),
            "worst_grid": float(grid[np.argmax(np.abs(grid))]), "worst_table": float(tab[np.argmax(np.abs(tab))]),
            "ok": plain or explained, "grid_explained": (not plain) and explained,
            "detail": f"worst at {at} (library units): liberty {model[k] * 1e15:.3f} fJ, "
                      f"ngspice {ref[k] * 1e15:.3f} fJ, grid error {grid[k]:+.1%}"}


def flagged(rows):
    return [(r["cell"], r["pin"], r["related_pin"], r["when"], r["table"]) for r in rows if r["ok"] is False]


# ---- leakage -----------------------------------------------------------------------------------

def dc_leakage(states, corner, workdir, workers=None) -> dict:
    """{(cell, normalised when): (power the sources deliver, rail mean vdd*(I_VDD+I_VSS)/2)} in W
    from one plain DC deck per state (templates/leakage_check.sp)."""
    jobs = {}
    seqf = {}
    for c, w in sorted(states):
        sub = kit.get_cell(c)
        lits = [x for x in w.split("&") if x]
        side = [(x.lstrip("!"), 0 if x.startswith("!") else 1) for x in lits]
        nodeset = "* (no stored state)"
        if kinds.classify(sub).kind == "sequential":      # the stored value is the output's literal
            from epric.char import seqlogic
            f = seqf.setdefault(c, seqlogic.analyse(sub))
            d = dict(side)
            iq = d.pop(f.iq_out)
            side = [(p, d[p]) for p in f.inputs]
            nd = f.state_for(d, iq)
            nodeset = ".nodeset " + " ".join(f"v({n if n in f.outputs else 'xdut.' + n})={fmt(corner.vdd * x)}"
                                             for n, x in sorted(nd.items()) if x is not None)
        hi = [p for p, v in side if v]
        deck = fill(template("leakage_check.sp"), CELL=c, STATE=w or "-", CORNER=corner.name,
                    VDD=fmt(corner.vdd), TEMP=fmt(corner.temp), SECTION=corner.section,
                    NETLIST=kit.stdcell_spice(),
                    INCLUDES=".include diodes.lib" if kinds.classify(sub).kind == "antenna" else "* (no other models)",
                    PINSOURCES="\n".join(f"Vpin_{p} {p} 0 {fmt(corner.vdd) if v else 0}" for p, v in side)
                    or "* (no pins)", PORTS=" ".join(sub.ports),
                    PINMEAS="\n".join(f".meas dc ip_{p.lower()} find i(Vpin_{p}) at=0"
                                      for p in hi) or "* (no pin held high)", NODESET=nodeset)
        j = Job(deck, Path(workdir) / c / f"lk_{w.replace('&', '_').replace('!', 'n') or 'all'}.sp",
                f"leakage check of cell {c} state '{w or '-'}'", [], 0)
        j.meta = (c, w, hi)
        jobs[(c, w)] = j
    run_jobs(list(jobs.values()), workers, label="leakage check")
    out = {}
    for k, j in jobs.items():
        m = H.parse_meas(j.path.with_suffix(".log").read_text())
        c, w, hi = j.meta
        if "idd" not in m or "iss" not in m or any(f"ip_{p.lower()}" not in m for p in hi):
            raise EpricError(f"{j.context}: a measure failed; deck {j.path}")
        out[k] = (-corner.vdd * m["idd"] - sum(corner.vdd * m[f"ip_{p.lower()}"] for p in hi),
                  corner.vdd * (m["iss"] - m["idd"]) / 2)
    return out


def check_leakage(lib_path, corner_name="tt", workdir=Path("build/validate_power"), cells=None, sims=None,
                  workers=None):
    """Every leakage_power state (and cell_leakage_power) of `lib_path` against a plain DC point."""
    corner = kit.Corner.get(corner_name)
    lib = libread.read(lib_path, cells)
    hdr = libread.read_header(lib_path)
    pu = power_unit(hdr["leakage_power_unit"])
    names = sorted(set(lib["cell_leakage"]))
    if sims is None:
        sims = dc_leakage({(c, w) for c in names for w in ([w for (cc, w) in lib["leakage"] if cc == c] or [""])},
                          corner, workdir, workers)
    rows = []
    for c in names:
        states = [w for (cc, w) in lib["leakage"] if cc == c]
        for w in states:
            a, b = lib["leakage"][(c, w)] * pu, sims[(c, w)][0]
            rows.append(_lrow(c, w, "leakage_power", a, b))
        ref = np.mean([sims[(c, w)][0] for w in states]) if states else sims[(c, "")][0]
        rows.append(_lrow(c, "", "cell_leakage_power", lib["cell_leakage"][c] * pu, ref))
    return rows, sims


def _lrow(c, w, table, a, b):
    floor = 1e-15                                    # 1 fW: a state that leaks nothing (fill)
    err = (a - b) / max(abs(b), floor)
    return {"cell": c, "pin": "", "related_pin": "", "when": w, "table": table, "worst": float(err),
            "median": float(abs(err)), "ok": bool(abs(err) <= LEAK_BOUND),
            "detail": f"liberty {a * 1e12:.4g} pW, ngspice {b * 1e12:.4g} pW"}


# ---- planted faults --------------------------------------------------------------------------

def power_span(text, cell, pin, related, when):
    """(start, end) of one internal_power group in the text of a Liberty file."""
    import re
    c0, c1 = libedit.cell_span(text, cell)
    m = re.search(r"\n\s*pin \(\s*\"?%s\"?\s*\)" % re.escape(pin), text[c0:c1])
    if not m:
        raise EpricError(f"cell {cell}: no pin {pin}")
    p0 = c0 + m.start() + 1
    p1 = libedit._block_end(text, p0)
    for g in re.finditer(r"internal_power \(\s*\)\s*\{", text[p0:p1]):
        s = p0 + g.start()
        e = libedit._block_end(text, s)
        body = text[s:e]
        rp = re.search(r'related_pin : "([^"]+)"', body)
        w = re.search(r'when : "([^"]+)"', body)
        if (rp.group(1) if rp else "") == related and libread.norm_when(w.group(1) if w else "") == libread.norm_when(when):
            return s, e
    raise EpricError(f"cell {cell} pin {pin}: no internal_power related_pin '{related}' when '{when}'")


def scale_leakage(text, cell, factor):
    import re
    c0, c1 = libedit.cell_span(text, cell)
    body = text[c0:c1]
    body = re.sub(r"(cell_leakage_power : )([-0-9.eE+]+)", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}", body)
    body = re.sub(r"(leakage_power \(\) \{\s*value : )([-0-9.eE+]+)",
                  lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}", body)
    return text[:c0] + body + text[c1:]


def pick_swap(rows, lib_path):
    """The internal_power group whose rise and fall tables differ most (the smallest relative gap
    over the table is largest): there a swap is a real fault beyond the bound."""
    lib = libread.read(lib_path)
    best = None
    for key, tabs in lib["power"].items():
        if not {"rise_power", "fall_power"} <= set(tabs):
            continue
        r, f = tabs["rise_power"][2], tabs["fall_power"][2]
        gap = float(np.min(np.abs(r - f) / np.maximum(np.abs(f), 0.1 * np.max(np.abs(f)))))
        mine = [x for x in rows if (x["cell"], x["pin"], x["related_pin"], x["when"]) == key]
        if not mine or any(x["ok"] is not True for x in mine):
            continue                           # only a group the clean check judged and passed
        if best is None or gap > best[0]:
            best = (gap, key)
    if best is None:
        raise EpricError("no internal_power group with rise and fall to swap")
    return best[1]


def plant_faults(lib_path, rows, sims, lrows, lsims, corner, workdir):
    """Plant (1) rise_power/fall_power swapped on the group where they differ most, (2) one cell's
    leakage x1000 (a pW library read as nW); each must be flagged on its own group only."""
    text = Path(lib_path).read_text()
    workdir = Path(workdir)
    out = []
    cells = sorted({r["cell"] for r in rows})
    key = pick_swap(rows, lib_path)
    s, e = power_span(text, *key)
    f = workdir / "fault_power_swap.lib"
    kit.atomic_write(f, text[:s] + libedit.swap_tables(text[s:e], "rise_power", "fall_power") + text[e:])
    r2, _ = check_power(f, corner, workdir, cells=cells, sims=sims)
    exp = [(*key, t) for t in ("rise_power", "fall_power")]
    out.append(_record("rise_power/fall_power swapped", " ".join(x or "-" for x in key), exp, r2))
    c = sorted({r["cell"] for r in lrows if r["table"] == "leakage_power"})[0]
    f = workdir / "fault_leak_x1000.lib"
    kit.atomic_write(f, scale_leakage(text, c, 1000.0))
    r3, _ = check_leakage(f, corner, workdir, cells=sorted({r["cell"] for r in lrows}), sims=lsims)
    exp = [(c, "", "", r["when"], r["table"]) for r in lrows if r["cell"] == c]
    out.append(_record("leakage x1000 (leakage_power_unit 1pW, values in fW)", c, exp, r3))
    return out


def _record(name, target, expected, rows):
    fl = flagged(rows)
    bad = [x for x in rows if x["ok"] is False]
    return {"fault": name, "target": target, "flagged": [list(x) for x in fl], "expected": [list(x) for x in expected],
            "caught": bool(fl) and set(fl) == set(expected),
            "exceeds_bound_x": max((abs(x["worst"]) / BOUND for x in bad), default=None),
            "details": [f"{x['cell']} {x['pin']} {x['related_pin'] or '-'} {x['when'] or '-'} {x['table']}: {x['detail']}"
                        for x in bad][:6]}


# ---- sequential cells: held-out energies (plain decks replaying the characterisation's scenarios) ----

def _seq_job(plan, kind, sc, sa, sb, loads, workdir, tag):
    """A plain deck of one scenario of a sequential cell (char/sequential.py's Scenario): `sa` the
    measured transition (moves tagged 'a'), `sb` the others'; the windows and their lengths as the
    characterisation's: kind 'edge' (clock-to-output, sequential._delay_jobs), 'async' (clear or
    preset), 'toggle' (a pin rising then falling: an output following it, char/power.py's input
    decks otherwise)."""
    from epric.char import combinational as comb
    from epric.char.sequential import T_EDGE0
    corner, v, f = plan.corner, plan.corner.vdd, plan.f
    shp = lambda s: waveform.shape(plan.wf, s)
    span = sa * waveform.span(shp(sa))
    t0 = T_EDGE0 + span
    o = sc.out
    settle = comb.settle_time(loads[o], plan.grids[o][2] * plan.cu)
    if kind == "masked":
        h, tend = span + P.INP_SETTLE, t0 + 2 * (span + P.INP_SETTLE)
    elif kind == "toggle":
        h = span + settle
        tend = t0 + 2 * h
    else:
        h = span + settle
        tend = t0 + (3 * h if kind == "edge" else h) + 50e-12
    times = {m.t50: float(eval(m.t50, {"__builtins__": {}}, {"t0": t0, "h": h})) for m in sc.moves}
    srcs = []
    for p in f.inputs:
        ms = sorted([m for m in sc.moves if m.pin == p], key=lambda m: times[m.t50])
        lv = sc.vec0[p]
        pts = [f"0 {fmt(v * lv)}"]
        for m in ms:
            s = sa if m.tag == "a" else sb
            e = "rise" if m.rising else "fall"
            if m.ramp:
                pts += [f"{fmt(times[m.t50] - s / 1.2)} {fmt(v * (1 - m.rising))}",
                        f"{fmt(times[m.t50] + s / 1.2)} {fmt(v * m.rising)}"]
            else:
                start = times[m.t50] - s * waveform.offsets(shp(s), e, 0.5)
                pts += waveform.edge_points(shp(s), e, fmt(start), fmt(s), fmt(v))
        srcs.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    bounds, segs = plan._energy_windows(sc, sa, sb, t0, h, tend)
    meas = []
    for w in range(len(bounds) - 1):
        a, b = fmt(bounds[w]), fmt(bounds[w + 1])
        meas += [f".meas tran qd{w} integ i(Vdd) from={a} to={b}", f".meas tran qs{w} integ i(Vss) from={a} to={b}"]
        meas += [f".meas tran ql{w}_{k} integ i(Vload_{q}) from={a} to={b}" for k, q in enumerate(f.outputs)]
    meas += [f".meas tran vend find v({o}) at={fmt(tend)}"]
    deck = fill(template("power_seq_check.sp"), CELL=plan.cell, WHAT=tag, CORNER=corner.name, SLEW=fmt(sa),
                SECTION=corner.section, NETLIST=plan.netlist, TEMP=fmt(corner.temp), VDD=fmt(v),
                SOURCES="\n".join(srcs), PORTS=" ".join(plan.sub.ports),
                LOADS="\n".join(f"Vload_{q} {q} epric_load_{q} 0\nCl_{q} epric_load_{q} 0 {fmt(loads[q])}"
                                for q in f.outputs),
                IC=plan._ic(sc.vec0, sc.iq0), TSTOP=fmt(tend + 50e-12), TMAX=fmt(min(sa / 12, H.TMAX)),
                MEAS="\n".join(meas))
    j = Job(deck, Path(workdir) / plan.cell / f"pws_{tag}.sp", f"power held-out {tag} of cell {plan.cell}", [], 0)
    last = f.state_for(dict(zip(f.inputs, segs[-1][1][0])), segs[-1][1][1])     # the output's final level
    j.meta = {"seq": True, "bounds": bounds, "vdd": v, "outs": list(f.outputs), "expect": v * (last.get(o) or 0),
              "segs": segs, "states": sorted({libread.norm_when(P.seq_when(f, vec, iq)) for _, (vec, iq) in segs})}
    return j


def _run_retrying(jobs, workers=None):
    """Run plain decks; one that stops on ngspice's "Timestep too small" at a PWL corner (where the
    steps fall decides it) is run once more with a 0.77x maximum step, as checks/heldout.py does."""
    import re as _re
    from concurrent.futures import ThreadPoolExecutor
    from epric.spice.run import _run, default_jobs, prepare_rundir
    for d in {j.path.parent for j in jobs}:
        prepare_rundir(d)

    def one(j):
        try:
            _run(j)
        except EpricError:
            if "Timestep too small" not in j.path.with_suffix(".log").read_text():
                raise
            tran = _re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", j.deck, _re.M)
            j.deck = j.deck.replace(tran.group(0), f".tran {tran.group(1)} {tran.group(2)} 0 "
                                    f"{fmt(float(tran.group(3)) * 0.77)}")
            _run(j)

    with ThreadPoolExecutor(max_workers=workers or default_jobs()) as ex:
        list(ex.map(one, jobs))
    print(f"[power] {len(jobs)} held-out decks", file=sys.stderr)


def _seq_charges(j):
    m = H.parse_meas(j.path.with_suffix(".log").read_text())
    nw = len(j.meta["bounds"]) - 1
    need = [f"q{x}{w}" for w in range(nw) for x in "ds"] + \
           [f"ql{w}_{k}" for w in range(nw) for k in range(len(j.meta["outs"]))] + ["vend"]
    miss = [k for k in need if k not in m]
    if miss:
        raise EpricError(f"{j.context}: measure(s) {miss[:4]} failed; deck {j.path}")
    return {**{k: m[k] for k in need}, **j.meta}


def _seq_energies(s, cell, leak, f):
    """Energy of each window (J); leakage per state from the independent DC points."""
    v, b = s["vdd"], s["bounds"]
    lk = {st: leak[(cell, libread.norm_when(P.seq_when(f, *st)))] for _, st in s["segs"]}
    out = []
    for w in range(len(b) - 1):
        ql = sum(abs(s[f"ql{w}_{k}"]) for k in range(len(s["outs"])))
        out.append(P.edge_energy(v, s[f"qd{w}"], s[f"qs{w}"], ql, 0.0, P.seq_window_leak(s["segs"], lk, b[w], b[w + 1])))
    if abs(s["vend"] - s["expect"]) > 0.02 * v:
        raise EpricError(f"held-out energy of {cell}: output at {s['vend']:.3f} V at the end, expected {s['expect']:.3f} V")
    return out


def _spec_pin(spec) -> str:
    """The pin whose edges a spec's deck measures (for check_power's pins filter)."""
    if spec[0] == "seq":
        return next(m.pin for m in spec[3].moves if m.tag == "a")
    if spec[0] == "enable":
        return spec[2].pin
    return spec[1]


def _seq_specs(plan, c, n, specs, node_keys, seqg, pins=None):
    """Held-out specs of a sequential cell's power groups: clock-to-output per `when` (and the
    default, their mean), clear/preset (mean over the clock level), combinational arcs (a latch's
    data, a gate's clock), and the input edges the outputs do not follow."""
    from dataclasses import replace
    from epric.char.sequential import DATA_SLEW_INDEX, Move, Scenario
    f, tu, cu = plan.f, plan.tu, plan.cu
    dslew = plan.i1[DATA_SLEW_INDEX] * tu
    share = sum(1 for q in plan.outs if f.out_fn.get(q) in ("IQ", "IQN")) or 1

    def loads(o, load):
        return {q: (load * cu if q == o else plan.grids[q][1][0] * cu) for q in plan.outs}

    def add(gkey, kind, stems_scs, o, pts_at, rel_pin):
        """stems_scs: [(stem, scenario, spec kind)] averaged into one group."""
        for stem, sc, sk in stems_scs:
            for t, (slew, load) in pts_at.items():
                key = (c, f"{stem}_{t}")
                specs[key] = ("seq", plan, sk, replace(sc, out=o), slew * tu, dslew, loads(o, load))
                if not t.startswith("h"):
                    node_keys.setdefault(gkey[:3], []).append(key)
                    node_keys.setdefault(gkey, []).append(key)
        seqg[gkey] = (kind, [(stem, sc) for stem, sc, _ in stems_scs], o, pts_at, share)

    edge = []
    for k, (p, side, when, _) in enumerate(plan.edge_states):
        edge.append((f"seqe{k}", plan._edge_scenario(p, side, 1), "edge", when))
    for o in plan.outs:
        i1, i2, _ = plan.grids[o]
        pts = H.heldout_points(i1, i2, n=n, salt=f"{c}/{f.clock}/{o}/power")
        at = {f"h{k}": (pt.slew, pt.load) for k, pt in enumerate(pts)} | \
             {t: (pt.slew, pt.load) for t, pt in H.node_points(i1, i2, pts).items()}
        for stem, sc, sk, when in edge:
            add((c, o, f.clock, libread.norm_when(when)), "edge", [(f"{stem}_{o}", sc, sk)], o, at, f.clock)
        if len(edge) > 1:
            seqg[(c, o, f.clock, "")] = ("edge", [(f"{stem}_{o}", sc) for stem, sc, _, _ in edge], o, at, share)
        for a in f.asyncs:
            pts_a = H.heldout_points(i1, i2, n=n, salt=f"{c}/{a}/{o}/power")
            at_a = {f"h{k}": (pt.slew, pt.load) for k, pt in enumerate(pts_a)} | \
                   {t: (pt.slew, pt.load) for t, pt in H.node_points(i1, i2, pts_a).items()}
            add((c, o, a, ""), "async", [(f"seqa_{a}{clk}_{o}", plan._async_scenario(a, clk), "async")
                                         for clk in (0, 1)], o, at_a, a)
    for arc in plan.arcs:                                   # combinational arcs of the cell
        st = arc.states[0]
        vec0 = {**dict(st.side), st.pin: 0}
        iq0 = next(x for x in (0, 1) if _reachable(f, vec0, x))
        sc = Scenario(vec0, iq0, [Move(st.pin, True, "t0", "a"), Move(st.pin, False, "t0+h", "a")], st.out, iq0)
        i1, i2, _ = plan.grids[st.out]
        pts = H.heldout_points(i1, i2, n=n, salt=f"{c}/{st.pin}/{st.out}/power")
        at = {f"h{k}": (pt.slew, pt.load) for k, pt in enumerate(pts)} | \
             {t: (pt.slew, pt.load) for t, pt in H.node_points(i1, i2, pts).items()}
        add((c, st.out, st.pin, ""), "toggle", [(f"seqc_{st.pin}_{st.out}", sc, "toggle")], st.out, at, st.pin)
    from epric.char.combinational import CAP_POINT
    for pin, vec, iq in P.seq_masked(plan):
        vec0 = dict(zip(f.inputs, vec))
        sc = Scenario(vec0, iq, [Move(pin, True, "t0", "a"), Move(pin, False, "t0+h", "a")], f.iq_out, iq)
        xs = _input_points(plan.i1, n, f"{c}/{pin}/{vec}{iq}/power")
        at = {f"h{k}": (x, None) for k, x in enumerate(xs)}
        for x in xs:
            k = int(np.searchsorted(plan.i1, x)) - 1
            at |= {f"n{k}": (plan.i1[k], None), f"n{k + 1}": (plan.i1[k + 1], None)}
        mid = {q: plan.grids[q][1][CAP_POINT[1]] for q in plan.outs}
        when = " * ".join(p if x else f"!{p}" for p, x in zip(f.inputs, vec) if p != pin) + \
            (" * " if len(f.inputs) > 1 else "") + (f.iq_out if iq else f"!{f.iq_out}")
        gkey = (c, pin, "", libread.norm_when(when))
        stem = f"seqm_{pin}_{''.join(map(str, vec))}q{iq}"
        for t, (x, _) in at.items():
            key = (c, f"{stem}_{t}")
            specs[key] = ("seq", plan, "masked", sc, x * tu, dslew, {q: mid[q] * cu for q in plan.outs})
            if not t.startswith("h"):
                node_keys.setdefault(gkey, []).append(key)
        seqg[gkey] = ("masked", [(stem, sc)], f.iq_out, at, 1)


def _reachable(f, vec, iq) -> bool:
    try:
        f.state_for(vec, iq)
        return True
    except EpricError:
        return False


def _judge_seq(base, tabs, g, sims_e, plan, tu, cu, eu, e_res) -> list:
    """Rows of one sequential-cell group (see _seq_specs)."""
    kind, stems, o, at, share = g
    f = plan.f
    c = base["cell"]
    held = sorted(t for t in at if t.startswith("h"))

    def energy(stem, sc, t, table):
        w = sims_e.get((c, f"{stem}_{t}"))
        if w is None:
            return np.nan
        if kind == "masked":
            return w[0] if table == "rise_power" else w[-1]
        if kind == "async":
            return w[0] / share
        if kind == "toggle":                     # the output's own edge in window 1 or 2
            rises_first = _out_rises_first(plan, sc)
            return (w[0] if (table == "rise_power") == rises_first else w[-1]) / share
        rises = (sc.iq0 == 0) == (f.out_fn[o] == "IQ")     # an edge group: e1 in window 1, e2 last
        return (w[0] if (table == "rise_power") == rises else w[-1]) / share

    rows = []
    for tn in ("rise_power", "fall_power"):
        if tn not in tabs:
            continue
        val = lambda t: float(np.mean([energy(stem, sc, t, tn) for stem, sc in stems]))
        ref = [val(t) for t in held]
        if kind == "masked":
            i1t, _, v = tabs[tn]
            xs = [at[t][0] for t in held]
            model = [float(np.interp(x, i1t / tu, v.reshape(-1))) for x in xs]
            node = []
            for x in xs:
                k = int(np.searchsorted(plan.i1, x)) - 1
                u = (x - plan.i1[k]) / (plan.i1[k + 1] - plan.i1[k])
                node.append((1 - u) * val(f"n{k}") + u * val(f"n{k + 1}"))
            rows.append(_row(base, tn, model, ref, node, v, [(x, None) for x in xs], e_res))
            continue
        i1, i2, _ = plan.grids[o]
        nodes = np.array([[val(f"n{a}_{b}") if f"n{a}_{b}" in at else np.nan for b in range(len(i2))]
                          for a in range(len(i1))])
        pts = [at[t] for t in held]
        model = [libread.interp((tabs[tn][0] / tu, tabs[tn][1] / cu, tabs[tn][2] / eu), s, l) * eu for s, l in pts]
        node = [libread.interp((np.array(i1), np.array(i2), nodes), s, l) for s, l in pts]
        rows.append(_row(base, tn, model, ref, node, tabs[tn][2], pts, e_res))
    return rows


def _out_rises_first(plan, sc) -> bool:
    """A combinational arc of a sequential cell: does its output rise on the pin's rising edge?"""
    from epric.char import seqlogic
    net = seqlogic.Net(plan.sub, plan.f.inputs)
    n0 = plan.f.state_for(sc.vec0, sc.iq0)
    up = dict(sc.vec0)
    up[sc.moves[0].pin] = 1
    n1 = net.settle(tuple(up[p] for p in plan.f.inputs), n0)
    return (n1.get(sc.out) or 0) > (n0.get(sc.out) or 0)
