"""Direct ngspice runs that settle a disagreement between two tables at one point (issue 7).

A table entry (cell_rise, ..., at input transition s and load cl) claims how the cell behaves
when its input moves with a 20-80 % transition s.  In a circuit the input is moved by a gate, so
the arbiter drives the cell's input with a real kit inverter (sg13g2_inv_1, or inv_8 where inv_1
cannot be made fast enough) whose own input is a linear ramp of the same 20-80 % time, and puts
an extra capacitance cx on the input net, tuned (a coarse sweep, then three values around the
estimate) until the input's measured 20-80 % transition brackets s; the delay and output
transition at exactly s are interpolated between the two bracketing runs.  A default timing
group (no `when`) is the worst over the arc's sensitising side-input states, so every state is
run and the maximum is taken, as both characterisers' default groups claim to be.

For the record the same point is also run with a linear 0-100 % ramp of s/0.6 on the input (the
stimulus CharLib uses) at the same simulator settings: where that matches CharLib's value, the
disagreement is the stimulus convention, not a simulation error.
"""
from __future__ import annotations

from pathlib import Path


from epric import EpricError

from epric import kit

from epric.char import logic

from epric.char import waveform
from epric.spice.run import Job, fill, fmt, run_jobs, template

FINE = (0.98, 1.0, 1.02)
BRACKET = 0.03     # the two runs used lie within 3 % of the target input transition
DRIVERS = ("sg13g2_inv_1", "sg13g2_inv_8")
TABLE_EDGE = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}


def _deck(cell, state, in_edge, cl, slew, corner, drive, drive_note, cxs, maxcap):
    sub = kit.get_cell(cell)
    vdd = corner.vdd
    ia, ib = (0.2 * vdd, 0.8 * vdd) if in_edge == "rise" else (0.8 * vdd, 0.2 * vdd)
    tramp = slew / 0.6
    tstop = 100e-12 + 3 * tramp + 10 * slew + 3e-9 + 25e-9 * cl / maxcap
    side = "\n".join(f"Vside_{p} {p} 0 {'{vdd}' if v else '0'}" for p, v in state.side) or "* (none)"
    return fill(template("arbiter.sp"), CELL=cell, PIN=state.pin, STATE=state.when() or "-",
                EDGE=in_edge, CL=fmt(cl), CORNER=corner.name, DRIVE_NOTE=drive_note,
                SECTION=corner.section, NETLIST=kit.stdcell_spice(), TEMP=fmt(corner.temp),
                VDD=fmt(vdd), DRIVE=drive, SIDE=side, PORTS=" ".join(sub.ports), OUT=state.out,
                CXS=" ".join(cxs), TSTOP=fmt(tstop), TMAX=fmt(min(slew / 20, 2e-12)),
                IA=fmt(ia), IB=fmt(ib), VMID=fmt(0.5 * vdd), VLO=fmt(0.2 * vdd), VHI=fmt(0.8 * vdd),
                TPRE=fmt(100e-12), TEND=fmt(0.99 * tstop))


def _driver_src(driver, pin, in_edge, slew, vdd):
    """A kit inverter driving `pin`; its own input a linear ramp of 20-80 % time `slew`."""
    v0, v1 = (vdd, 0.0) if in_edge == "rise" else (0.0, vdd)
    t0, t1 = 100e-12, 100e-12 + slew / 0.6
    return (f"Vdrv drvin 0 PWL(0 {fmt(v0)} {fmt(t0)} {fmt(v0)} {fmt(t1)} {fmt(v1)})\n"
            f"Xdrv {pin} drvin VDD VSS {driver}")


def _ramp_src(pin, in_edge, slew, vdd):
    v0, v1 = (0.0, vdd) if in_edge == "rise" else (vdd, 0.0)
    t0, t1 = 100e-12, 100e-12 + slew / 0.6
    return f"Vin {pin} 0 PWL(0 {fmt(v0)} {fmt(t0)} {fmt(v0)} {fmt(t1)} {fmt(v1)})"


def _rows(res, cxs, ctx, vdd):
    out = []
    for c in cxs:
        ti, d, olo, ohi, v0, v1 = res.rows[c]
        if not (abs(v1 - v0) > 0.9 * vdd):
            raise EpricError(f"{ctx}: output did not toggle at cx={c} ({v0:.3f} -> {v1:.3f} V)")
        out.append({"cx": float(c), "ti": ti, "d": d, "to": abs(ohi - olo),
                    "out_edge": "rise" if v1 > v0 else "fall"})
    return out


def _at(rows, slew, ctx):
    """Delay and output transition at input transition exactly `slew` (linear between the two
    runs that bracket it)."""
    below = [r for r in rows if r["ti"] <= slew]
    above = [r for r in rows if r["ti"] >= slew]
    if below and above:
        a, b = max(below, key=lambda r: r["ti"]), min(above, key=lambda r: r["ti"])
        if True:
            u = (slew - a["ti"]) / (b["ti"] - a["ti"]) if b["ti"] > a["ti"] else 0.0
            return {"d": a["d"] + u * (b["d"] - a["d"]), "to": a["to"] + u * (b["to"] - a["to"]),
                    "ti_bracket": [a["ti"], b["ti"]], "cx": a["cx"] + u * (b["cx"] - a["cx"]),
                    "out_edge": a["out_edge"]}
    raise EpricError(f"{ctx}: input transitions {[r['ti'] for r in rows]} do not bracket {slew:.4g} s")


def arbitrate(points, corner, workdir: Path, workers=None) -> list:
    """points: dicts with cell, related_pin, table, slew (s), load (F), maxcap (F).
    Returns each point with 'real' (real-driver value, worst over states, s), 'ramp' (linear
    ramp value, worst over states) and per-state details."""
    workdir = Path(workdir)
    vdd = corner.vdd
    tasks = []   # (point index, state, in_edge)
    for n, p in enumerate(points):
        sub = kit.get_cell(p["cell"])
        _out, _f, arcs = logic.arcs(sub)
        arc = next((a for a in arcs if a.pin == p["related_pin"]), None)
        if arc is None:
            raise EpricError(f"cell {p['cell']}: no arc from pin {p['related_pin']}")
        want = TABLE_EDGE[p["table"]]
        for st in arc.states:
            edges = [want if st.sense == "positive_unate" else ("fall" if want == "rise" else "rise")]
            for e in edges:
                tasks.append((n, st, e))

    def ctx(t):
        n, st, e = t
        p = points[n]
        return f"arbiter {p['cell']} {st.pin}({st.when() or '-'}) {e} {p['table']} s={p['slew']:.4g} cl={p['load']:.4g}"

    def jobname(t, kind):
        n, st, e = t
        return workdir / points[n]["cell"] / f"p{n}_{st.tag()}_{e}_{kind}.sp"

    # 1. coarse sweep with inv_1; tasks whose fastest input is still too slow go to inv_8
    driver = {t: DRIVERS[0] for t in range(len(tasks))}
    coarse = {}
    for attempt in DRIVERS:
        todo = [k for k in range(len(tasks)) if driver[k] == attempt and k not in coarse]
        if not todo:
            continue
        jobs, cxs = [], {}
        for k in todo:
            n, st, e = tasks[k]
            p = points[n]
            # the same sweep as the input edges' (inv_8: ~8x the drive, 8x the capacitance)
            cx_s = cxs[k] = [fmt(c) for c in waveform.coarse_caps(p["slew"], 8.0 if attempt.endswith("_8") else 1.0)]
            jobs.append(Job(_deck(p["cell"], st, e, p["load"], p["slew"], corner,
                                  _driver_src(attempt, st.pin, e, p["slew"], vdd), f"{attempt} (real gate)",
                                  cx_s, p["maxcap"]),
                            jobname(tasks[k], f"coarse_{attempt}"), ctx(tasks[k]), cx_s, 6))
        res = run_jobs(jobs, workers, label="arbiter coarse")
        for k, r in zip(todo, res):
            rows = _rows(r, cxs[k], ctx(tasks[k]), vdd)
            slew = points[tasks[k][0]]["slew"]
            if rows[0]["ti"] > slew:
                if attempt == DRIVERS[-1]:
                    raise EpricError(f"{ctx(tasks[k])}: even {attempt} with no extra load gives "
                                     f"{rows[0]['ti']:.4g} s > {slew:.4g} s")
                driver[k] = DRIVERS[DRIVERS.index(attempt) + 1]
                continue
            if rows[-1]["ti"] < slew:
                raise EpricError(f"{ctx(tasks[k])}: {rows[-1]['cx']:.3g} F on the input still gives only "
                                 f"{rows[-1]['ti']:.4g} s")
            coarse[k] = rows
    # 2. fine: three cx values around the linear estimate from the closest bracketing pair,
    #    repeated until both bracketing runs are within BRACKET of the target; then the ramp run
    allrows = dict(coarse)
    for rnd in range(4):
        jobs, meta = [], []
        for k, rows in allrows.items():
            n, st, e = tasks[k]
            p = points[n]
            lo = max((r for r in rows if r["ti"] <= p["slew"]), key=lambda r: r["ti"])
            hi = min((r for r in rows if r["ti"] >= p["slew"]), key=lambda r: r["ti"])
            if hi["ti"] <= (1 + BRACKET) * p["slew"] and lo["ti"] >= (1 - BRACKET) * p["slew"]:
                continue
            u = (p["slew"] - lo["ti"]) / (hi["ti"] - lo["ti"]) if hi["ti"] > lo["ti"] else 0.0
            est = lo["cx"] + u * (hi["cx"] - lo["cx"])
            cx_s = [fmt(max(est * f, 0.0)) for f in FINE] if est > 0 else [fmt(0.0), fmt(0.2e-15)]
            jobs.append(Job(_deck(p["cell"], st, e, p["load"], p["slew"], corner,
                                  _driver_src(driver[k], st.pin, e, p["slew"], vdd),
                                  f"{driver[k]} (real gate)", cx_s, p["maxcap"]),
                            jobname(tasks[k], f"fine{rnd}"), ctx(tasks[k]), cx_s, 6))
            meta.append((k, cx_s))
        if not jobs:
            break
        for (k, cx_s), r in zip(meta, run_jobs(jobs, workers, label=f"arbiter fine {rnd + 1}")):
            allrows[k] = allrows[k] + _rows(r, cx_s, ctx(tasks[k]), vdd)
    jobs, meta = [], []
    for k in allrows:
        n, st, e = tasks[k]
        p = points[n]
        r0 = [fmt(0.0)]
        jobs.append(Job(_deck(p["cell"], st, e, p["load"], p["slew"], corner,
                              _ramp_src(st.pin, e, p["slew"], vdd), "a linear 0-100 % ramp of index/0.6",
                              r0, p["maxcap"]),
                        jobname(tasks[k], "ramp"), ctx(tasks[k]) + " ramp", r0, 6))
        meta.append((k, "ramp", r0))
    res = run_jobs(jobs, workers, label="arbiter ramp")
    per = {}
    for k, rows in allrows.items():
        p = points[tasks[k][0]]
        v = _at(rows, p["slew"], ctx(tasks[k]))
        v["driver"] = driver[k]
        per.setdefault(tasks[k][0], []).append((tasks[k][1], "real", v))
    for (k, kind, cx_s), r in zip(meta, res):
        rows = _rows(r, cx_s, ctx(tasks[k]) + " ramp", vdd)
        p = points[tasks[k][0]]
        v = {"d": rows[0]["d"], "to": rows[0]["to"], "ti": rows[0]["ti"], "out_edge": rows[0]["out_edge"]}
        per.setdefault(tasks[k][0], []).append((tasks[k][1], kind, v))
    for n, lst in per.items():
        want = TABLE_EDGE[points[n]["table"]]
        for st, kind, v in lst:
            if v["out_edge"] != want:
                raise EpricError(f"arbiter {points[n]['cell']} {st.pin}: output moved {v['out_edge']}, "
                                 f"table {points[n]['table']} wants {want}")
    out = []
    for n, p in enumerate(points):
        key = "d" if p["table"].startswith("cell_") else "to"
        states = per.get(n, [])
        real = [v[key] for st, kind, v in states if kind == "real"]
        ramp = [v[key] for st, kind, v in states if kind == "ramp"]
        q = dict(p)
        q["real"] = max(real)
        q["ramp"] = max(ramp)
        q["states"] = [{"state": st.when() or "-", "kind": kind, "value": v[key],
                        **({"driver": v["driver"], "cx": v["cx"], "ti_bracket": v["ti_bracket"]}
                           if kind == "real" else {"ti": v["ti"]})} for st, kind, v in states]
        out.append(q)
    return out
