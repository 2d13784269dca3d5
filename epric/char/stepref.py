"""Step reference: the characterisation decks' time step checked against a fine fixed step.

For a fixed sample of table points (every arc state's smallest-slew x smallest-load point, plus two
more per state rotating through mid and large points), the arc deck is run twice, one point per
deck: as characterisation runs it (templates/arc.sp: truncation-error control, 1 ns maximum step)
and with a 0.25 ps maximum step and reltol 1e-5.  Every delay and transition of the first must be
within TOL_PCT of the second at every point (worst point, not median).
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from epric.char import combinational as char
from epric.kit import atomic_write
from epric.spice.run import run_jobs

TOL_PCT = 0.5
ROTATE = [(3, 3), (6, 6), (0, 6), (6, 0), (2, 5), (5, 2)]


def sample_points(n_state: int, per_state: int = 3):
    """(0,0) and per_state-1 points rotating through ROTATE, for the n-th arc state."""
    pts = [(0, 0)]
    for k in range(per_state - 1):
        pts.append(ROTATE[(n_state + 3 * k) % len(ROTATE)])
    return pts


def run(cells, corner_name: str, work: Path, workers=None, per_state: int = 3) -> dict:
    corner = char.Corner.get(corner_name)
    jobs, rows = [], []
    n = 0
    for cell in cells:
        plan = char.Plan(cell, corner, Path(work), None, Path(work) / "cache")
        header = plan.info["header"]
        for arc in plan.arcs:
            for st in arc.states:
                for a, b in sample_points(n, per_state):
                    pair = []
                    for ref in (False, True):
                        j = char.arc_jobs(plan.sub, corner, header, st, plan.i1, plan.i2, plan.maxcap,
                                          plan.workdir / "stepref", plan.netlist, plan.wf,
                                          prefix=f"{'ref' if ref else 'fast'}_{a}_{b}_", chunk=1,
                                          points=[(a, b)], reference=ref)[0]
                        j.weight = 40.0 if ref else 1.0
                        jobs.append(j)
                        pair.append(j)
                    rows.append({"cell": cell, "pin": st.pin, "when": st.when(), "point": [a, b],
                                 "neg": st.sense == "negative_unate", "jobs": pair})
                n += 1
    res = run_jobs(jobs, workers, label=f"step reference {corner.name}")
    by_job = {id(r.job): r for r in res}
    out = []
    for row in rows:
        fast, ref = (by_job[id(j)] for j in row.pop("jobs"))
        pid = f"{row['point'][0]}_{row['point'][1]}"
        f, r = fast.rows[pid][:4], ref.rows[pid][:4]
        names = (("cell_fall", "fall_transition", "cell_rise", "rise_transition") if row.pop("neg") else
                 ("cell_rise", "rise_transition", "cell_fall", "fall_transition"))
        row.update({"fast": dict(zip(names, f)), "ref": dict(zip(names, r)),
                    "err_pct": {k: 100.0 * (x / y - 1.0) for k, x, y in zip(names, f, r)},
                    "cpu_fast": fast.cpu, "cpu_ref": ref.cpu})
        out.append(row)
    errs = np.array([abs(e) for row in out for e in row["err_pct"].values()])
    worst = max(out, key=lambda row: max(abs(e) for e in row["err_pct"].values()))
    return {"corner": corner.name, "cells": list(cells), "tol_pct": TOL_PCT, "points": len(out),
            "worst_pct": float(errs.max()), "median_pct": float(np.median(errs)),
            "over": sum(1 for row in out if max(abs(e) for e in row["err_pct"].values()) > TOL_PCT),
            "worst": {k: worst[k] for k in ("cell", "pin", "when", "point", "err_pct")},
            "cpu_fast_s": sum(r["cpu_fast"] for r in out), "cpu_ref_s": sum(r["cpu_ref"] for r in out),
            "rows": out}


def write_report(data: dict, md: Path, js: Path | None = None):
    lines = [f"# Time-step reference ({data['corner']})", "",
             f"`make step-reference`: {data['points']} table points of {len(data['cells'])} cells "
             f"(every arc state's smallest-slew x smallest-load point and two rotating mid/large points), "
             f"each run one point per deck as characterisation runs it (templates/arc.sp: truncation-error "
             f"control, gear, reltol 1e-3, trtol 0.07, chgtol 1e-17, 1 ns maximum step, input and load set by alter) and with a 0.25 ps "
             f"maximum step and reltol 1e-5.", "",
             f"- worst |difference| {data['worst_pct']:.3f} % (bound {data['tol_pct']} %, worst point), "
             f"median {data['median_pct']:.3f} %; points over the bound: {data['over']}",
             f"- worst at {data['worst']['cell']} {data['worst']['pin']} when "
             f"'{data['worst']['when'] or '-'}' point {tuple(data['worst']['point'])}",
             f"- ngspice CPU: {data['cpu_fast_s']:.1f} s as characterised, {data['cpu_ref_s']:.1f} s for the "
             f"reference ({data['cpu_ref_s'] / max(data['cpu_fast_s'], 1e-9):.0f}x), single-point decks "
             f"(each pays the ~0.25 s model loading that a 49-point deck shares)", "",
             "| cell | pin | when | point | cell_rise % | cell_fall % | rise_transition % | fall_transition % |",
             "|---|---|---|---|---|---|---|---|"]
    for r in data["rows"]:
        e = r["err_pct"]
        lines.append(f"| {r['cell']} | {r['pin']} | {r['when'] or '-'} | {tuple(r['point'])} | "
                     + " | ".join(f"{e[k]:+.3f}" for k in char.TABLES) + " |")
    atomic_write(Path(md), "\n".join(lines) + "\n")
    if js:
        atomic_write(Path(js), json.dumps(data, indent=1))
