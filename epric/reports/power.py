"""reports/power_<pvt>.md + .json: a library's power against the kit's file of the same PVT (per
cell family), against held-out independent ngspice runs and DC points, planted faults, and the
whole-design energy record of `epric design-energy` if given."""
from __future__ import annotations

import json
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from epric import kit
from epric.kit import atomic_write
from epric.liberty import compare

# targets against the kit (a reference, not a truth: README "Power")
CYCLE_TARGET = 0.25      # per family: median over its output arcs of the per-arc median |rise+fall diff|
LEAK_TARGET = 0.15       # every leakage state and cell_leakage_power


def family(cell: str) -> str:
    from epric.kit import lef
    return lef.footprint(cell)


def make(lib: Path, corner: str, md: Path, js: Path | None = None, heldout_cells=None, workdir=None,
         workers=None, design_json: Path | None = None, faults: bool = True) -> dict:
    from epric.checks import power as CP
    workdir = Path(workdir or "build") / f"validate_power_{corner}"
    data = {"lib": str(lib), "corner": corner, "cycle_target": CYCLE_TARGET, "leak_target": LEAK_TARGET,
            "heldout_bound": CP.BOUND, "leak_bound": CP.LEAK_BOUND}
    if kit.shipped_lib(corner) is not None:
        p = compare.power_against_kit(lib, corner)
        data["kit"] = _families(p)
        data["kit_only"], data["epric_only"], data["kit_notes"] = p["only_b"], p["only_a"], p["notes"]
    else:
        data["kit"] = None
    rows, sims = CP.check_power(lib, corner, workdir, cells=heldout_cells, workers=workers)
    lrows, lsims = CP.check_leakage(lib, corner, workdir, workers=workers)
    data["heldout"] = rows
    data["leakage_check"] = lrows
    if faults:
        data["faults"] = CP.plant_faults(lib, rows, sims, lrows, lsims, corner, workdir)
    if design_json and Path(design_json).is_file():
        data["design"] = json.loads(Path(design_json).read_text())
    _write(data, Path(md))
    if js:
        atomic_write(Path(js), json.dumps(data, indent=1, default=float))
    bad = [r for r in rows + lrows if r["ok"] is False]
    print(f"[power-report] {md}: {len(rows)} held-out tables, {len(lrows)} leakage rows, {len(bad)} failing",
          file=sys.stderr)
    return data


def _families(p: dict) -> dict:
    fam = defaultdict(lambda: {"tables": [], "cycle": [], "input": [], "leak": [], "cells": set()})
    for r in p["tables"]:
        f = fam[family(r["cell"])]
        f["cells"].add(r["cell"])
        if r["table"] == "cycle":
            f["cycle"].append(r)
        elif r["related_pin"]:
            f["tables"].append(r)
        else:
            f["input"].append(r)
    for r in p["leakage"]:
        f = fam[family(r["cell"])]
        f["cells"].add(r["cell"])
        f["leak"].append(r)
    out = {}
    for name, f in sorted(fam.items()):
        def stats(rs, key="median"):
            v = [r[key] for r in rs]
            return {"n": len(v), "median": float(np.median(v)), "min": float(min(v)), "max": float(max(v))} if v else None
        worst = max(f["tables"], key=lambda r: abs(r["worst"]), default=None)
        lk = [r["rel"] for r in f["leak"] if np.isfinite(r["rel"])]
        data = [r for r in f["cycle"] if not r["enable"]]
        out[name] = {"cells": sorted(f["cells"]), "tables": stats(f["tables"]), "cycle": stats(data),
                     "cycle_states": stats([r for r in data if r["when"] or not r["conditional"]]),
                     "cycle_default": stats([r for r in data if not r["when"] and r["conditional"]]),
                     "cycle_enable": stats([r for r in f["cycle"] if r["enable"]]),
                     "input": stats(f["input"]),
                     "worst_point": None if worst is None else {k: worst[k] for k in ("cell", "related_pin", "when", "table", "worst")},
                     "leak": {"n": len(lk), "median": float(np.median(np.abs(lk))), "bias": float(np.median(lk)),
                              "worst": float(max(lk, key=abs))} if lk else None,
                     "booked": sorted({f"{r['cell'].replace('sg13g2_', '')} {r['related_pin']}" for r in f["cycle"]
                                       if r.get("b_input_booked")})}
    return out


def _pct(x):
    return "–" if x is None else f"{x:.1%}"


def _write(d: dict, md: Path):
    L = [f"# Power against the kit and against ngspice ({d['corner']})", "",
         f"Library `{d['lib']}`. Internal energy per edge = vdd·(Q_VDD + Q_VSS)/2 − vdd·|Q_load|/2 − leakage × "
         "time over the edge's window (README \"Power\"), in the header's units (pJ; leakage pW). The kit's Liberty of "
         "the same PVT is a reference only (compared, never copied).", ""]
    if d.get("kit"):
        fam = d["kit"]
        over_c = [n for n, f in fam.items() if f["cycle_states"] and f["cycle_states"]["median"] > d["cycle_target"]]
        over_l = [n for n, f in fam.items() if f["leak"] and abs(f["leak"]["worst"]) > d["leak_target"]]
        L += ["## Against the kit", "",
              f"Targets: per family, the median over its state groups of the per-arc median |difference| of rise+fall "
              f"(the energy of one output cycle; how it splits between the two edges is a convention) ≤ "
              f"{d['cycle_target']:.0%}; every leakage state and cell_leakage_power within ±{d['leak_target']:.0%}. "
              "Differences are (epric − kit)/kit, over max(|kit|, a tenth of the table's largest) for energies. Where the "
              "kit books an input's own stage on the input pin for every toggle (an input-pin group without `when`), that "
              "group is added to the kit's side of the cycle (column 'kit input booked'); a three-state output's own "
              "capacitance, which the kit's arcs charge and epric leaves to the switching term, is added to epric's side "
              "(C_Z·vdd² per cycle). Enable arcs (three-state, Hi-Z → driven) are shown apart: not in the target.", "",
              f"- families over the cycle target: {len(over_c)}" + (f" ({', '.join(over_c)})" if over_c else ""),
              f"- families with a leakage state over ±{d['leak_target']:.0%}: {len(over_l)}" + (f" ({', '.join(over_l)})" if over_l else ""),
              "", "| family | cells | cycle: arcs and states median (min–max) | cycle: default groups | cycle: enable arcs | "
              "rise/fall tables median (min–max) | input tables median | leakage median (bias, worst) | kit input booked |",
              "|---|---|---|---|---|---|---|---|---|"]
        for n, f in fam.items():
            cs, cd, t, i, lk = f["cycle_states"], f["cycle_default"], f["tables"], f["input"], f["leak"]
            ce = f["cycle_enable"]
            L.append(f"| {n} | {len(f['cells'])} | " + (f"{cs['median']:.1%} ({cs['min']:.1%}–{cs['max']:.1%})" if cs else "–")
                     + " | " + (f"{cd['median']:.1%}" if cd else "–") + " | " + (f"{ce['median']:.1%}" if ce else "–") + " | "
                     + (f"{t['median']:.1%} ({t['min']:.1%}–{t['max']:.1%})" if t else "–") + " | "
                     + (f"{i['median']:.1%}" if i else "–") + " | "
                     + (f"{lk['median']:.1%} ({lk['bias']:+.1%}, {lk['worst']:+.1%})" if lk else "–") + " | "
                     + (", ".join(f["booked"]) or "–") + " |")
        L += ["", f"Groups only in epric: {len(d['epric_only'])}; only in the kit: {len(d['kit_only'])} "
              "(the kit's input-pin groups without `when`; epric writes input groups only for states the output "
              "does not follow, with their `when`).", ""]
    elif d.get("kit") is None:
        L += ["## Against the kit", "", "The kit ships no Liberty for this PVT: no comparison.", ""]
    rows = d["heldout"]
    judged = [r for r in rows if r["ok"] is not None]
    bad = [r for r in judged if not r["ok"]]
    grid = [r for r in judged if r.get("grid_explained")]
    worst = max((abs(r["worst"]) for r in judged if np.isfinite(r["worst"])), default=float("nan"))
    L += ["## Held-out points against an independent deck", "",
          f"Plain `.tran` + `.meas integ` decks (templates/power_check.sp) at points strictly inside grid intervals, every "
          f"state of every group; leakage taken off from independent DC points. Bound {d['heldout_bound']:.0%} (error over "
          "max(|ngspice|, a tenth of the table's largest |value|)), or the excess is bilinear interpolation on the kit's "
          "grid: table values within 1 % of independent runs at the grid nodes and the error within the grid error + 1 %.", "",
          f"- {len(judged)} tables, worst {worst:.1%}, failing {len(bad)}, passing by the grid reason {len(grid)}"
          + (": " + "; ".join(f"{r['cell'].replace('sg13g2_', '')} {r['pin']}<-{r['related_pin'] or 'self'} "
                              f"{r['when'] or '-'} {r['table']} {r['worst']:+.1%} (grid {r['worst_grid']:+.1%})"
                              for r in grid[:12]) if grid else ""),
          f"- not judged: {len(rows) - len(judged)} ("
          + ", ".join(sorted({f"{r['cell'].replace('sg13g2_', '')} {r['related_pin']}" for r in rows if r['ok'] is None})) + ")"
          if len(rows) > len(judged) else "- not judged: none"]
    for r in bad:
        L.append(f"- **fails**: {r['cell']} {r['pin']} {r['related_pin'] or '-'} {r['when'] or '-'} {r['table']}: {r['detail']}")
    lr = d["leakage_check"]
    lbad = [r for r in lr if not r["ok"]]
    L += ["", "## Leakage against independent DC points", "",
          f"A plain `.dc` deck per state (templates/leakage_check.sp): {len(lr)} rows, worst "
          f"{max(abs(r['worst']) for r in lr):.2%}, failing {len(lbad)} (bound {d['leak_bound']:.0%})."]
    for r in lbad:
        L.append(f"- **fails**: {r['cell']} {r['when'] or '-'} {r['table']}: {r['detail']}")
    if d.get("faults"):
        L += ["", "## Planted faults", "", "| fault | target | caught on that group only | × bound |", "|---|---|---|---|"]
        for f in d["faults"]:
            x = f["exceeds_bound_x"]
            L.append(f"| {f['fault']} | {f['target']} | {'yes' if f['caught'] else '**no**'} | "
                     + ("–" if x is None else f"{x:.0f}") + " |")
    if d.get("design"):
        g = d["design"]
        L += ["", "## Whole-design energy", "",
              f"`{Path(g['design']).name}` mapped onto the library ({g['cells']} cells: "
              f"{', '.join(c.replace('sg13g2_', '') for c in g['cell_types'])}), {g['vectors']} vectors every "
              f"{g['period_s'] * 1e9:g} ns (fixed seed, the last the first again), inputs {g['ramp_s'] * 1e12:g} ps ramps, "
              f"outputs {g['out_load_f'] * 1e15:g} fF. ngspice at transistor level: {g['ngspice_j'] * 1e12:.4f} pJ. "
              "OpenSTA `report_power` with `read_vcd` of an Icarus run of the same vectors (the kit's cell models, "
              "delays from OpenSTA's SDF of our library), times the run's length:", "",
              "| Liberty | internal pJ | switching pJ | leakage pJ | total pJ | vs ngspice |", "|---|---|---|---|---|---|"]
        for name, e in g["libs"].items():
            L.append(f"| {name} | {e['internal_j'] * 1e12:.4f} | {e['switching_j'] * 1e12:.4f} | "
                     f"{e['leakage_j'] * 1e12:.5f} | {e['total_j'] * 1e12:.4f} | {e['error']:+.1%} |")
        L.append(f"\nBound ±{g['bound']:.0%} for epric's Liberty: {'met' if g['ok'] else '**not met**'}.")
    L += ["", f"Regenerate: `make power-report CORNER={d['corner']}`."]
    atomic_write(md, "\n".join(L) + "\n")
