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
LEAK_TARGET = 0.10       # per family: median |difference| over its leakage states


def family(cell: str) -> str:
    from epric.kit import lef
    return lef.footprint(cell)


def make(lib: Path, corner: str, md: Path, js: Path | None = None, heldout_cells=None, workdir=None,
         workers=None, design_json: Path | None = None, faults: bool = True, nodes: str = "needed") -> dict:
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
    rows, sims = CP.check_power(lib, corner, workdir, cells=heldout_cells, workers=workers, nodes=nodes)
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
    out = {"_reasons": _reasons(p)}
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
                     "three_state": any(r.get("enable") or r.get("a_own_cap_added") for r in f["cycle"]),
                     "booked": sorted({f"{r['cell'].replace('sg13g2_', '')} {r['related_pin']}" for r in f["cycle"]
                                       if r.get("b_input_booked")})}
    return out


def _reasons(p: dict) -> dict:
    """Figures behind the measured reasons where epric and the kit differ (computed here)."""
    cyc = [r for r in p["tables"] if r["table"] == "cycle"]
    booked = [r for r in cyc if r.get("b_input_booked") and not r.get("a_own_cap_added")]
    own = [r for r in cyc if r.get("a_own_cap_added") and not r["enable"]]
    dflt = [r for r in cyc if r["conditional"] and not r["when"]]
    states = [r for r in cyc if r["conditional"] and r["when"]]
    lk = [r for r in p["leakage"] if r["when"] == "cell_leakage_power"]
    m = lambda rs, k="median": float(np.median([r[k] for r in rs])) if rs else None
    return {"booked": {"n": len(booked), "with": m(booked), "as_written": m(booked, "median_as_written")},
            "own_cap": {"n": len(own), "with": m(own), "as_written": m(own, "median_as_written"),
                        "cap_f": sorted({r["a_own_cap_added"] for r in own})},
            "defaults": {"n": len(dflt), "median": m(dflt), "states_median": m(states)},
            "enable": [{k: r[k] for k in ("cell", "related_pin", "median", "bias")} for r in cyc if r["enable"]],
            "cell_leakage_over": [{k: r[k] for k in ("cell", "a", "b", "rel")} for r in lk if abs(r["rel"]) > LEAK_TARGET]}


def _pct(x):
    return "–" if x is None else f"{x:.1%}"


def _write(d: dict, md: Path):
    L = [f"# Power against the kit and against ngspice ({d['corner']})", "",
         f"Library `{d['lib']}`. Internal energy per edge = vdd·(Q_VDD + Q_VSS)/2 − vdd·|Q_load|/2 − leakage × "
         "time over the edge's window (README \"Power\"), in the header's units (pJ; leakage pW). The kit's Liberty of "
         "the same PVT is a reference only (compared, never copied).", ""]
    if d.get("kit"):
        fam = d["kit"]
        fams = {n: f for n, f in fam.items() if not n.startswith("_")}
        over_c = [n for n, f in fams.items() if f["cycle_states"] and f["cycle_states"]["median"] > d["cycle_target"]
                  and not f.get("three_state")]
        over_l = [n for n, f in fams.items() if f["leak"] and f["leak"]["median"] > d["leak_target"]
                  and n != "antennanp"]
        L += ["## Against the kit", "",
              f"Targets: per family of combinational and sequential cells, the median over its arcs and state groups of "
              f"the per-arc median |difference| of rise+fall (the energy of one output cycle; how it splits between the "
              f"two edges is a convention) ≤ {d['cycle_target']:.0%}; per family, the median |difference| over its "
              f"leakage states ≤ {d['leak_target']:.0%} (antennanp apart: the kit writes one value for both states, "
              "reason below). Three-state families are shown with their reasons below. "
              "Differences are (epric − kit)/kit, over max(|kit|, a tenth of the table's largest) for energies. Where the "
              "kit books an input's own stage on the input pin for every toggle (an input-pin group without `when`), that "
              "group is added to the kit's side of the cycle (column 'kit input booked'); a three-state output's own "
              "capacitance, which the kit's arcs charge and epric leaves to the switching term, is added to epric's side "
              "(C_Z·vdd² per cycle). Enable arcs (three-state, Hi-Z → driven) are shown apart: not in the target.", "",
              f"- families over the cycle target: {len(over_c)}" + (f" ({', '.join(over_c)})" if over_c else ""),
              f"- families over the leakage target: {len(over_l)}" + (f" ({', '.join(over_l)})" if over_l else ""),
              "", "| family | cells | cycle: arcs and states median (min–max) | cycle: default groups | cycle: enable arcs | "
              "rise/fall tables median (min–max) | input tables median | leakage median (bias, worst) | kit input booked |",
              "|---|---|---|---|---|---|---|---|---|"]
        for n, f in fam.items():
            if n.startswith("_"):
                continue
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
        rs = fam.get("_reasons")
        if rs:
            b, o, df = rs["booked"], rs["own_cap"], rs["defaults"]
            L += ["### Measured reasons where epric and the kit differ", ""]
            if b["n"]:
                L.append(f"- *Energy booked on the input* ({b['n']} arcs: inverted inputs, mux selects, three-state data): "
                         f"the kit charges the input's own stage on an input-pin group without `when` and leaves it out of the "
                         f"output arc. Cycle median {b['as_written']:.1%} as written, {b['with']:.1%} with that group added to "
                         "the kit's side. (OpenSTA 3.1.0 adds every input group, the default one too, so the kit's masked "
                         "input toggles count twice: README \"Power\".)")
            if o["n"]:
                L.append(f"- *Three-state output capacitance* ({o['n']} data arcs): the kit's arcs include charging the "
                         f"output's own capacitance, which its Liberty also gives Z (so OpenSTA counts it twice); epric takes "
                         f"it off (OpenSTA adds the pin's capacitance to the switched net). Cycle median {o['as_written']:.1%} "
                         f"as written, {o['with']:.1%} with C_Z·vdd² added to epric (C_Z "
                         + ", ".join(f"{c * 1e15:.2f}" for c in o["cap_f"]) + " fF).")
            if rs["enable"]:
                L.append("- *Enable arcs*: " + "; ".join(f"{r['cell'].replace('sg13g2_', '')} {r['related_pin']} "
                                                        f"{r['median']:.1%} (bias {r['bias']:+.1%})" for r in rs["enable"])
                         + ". The kit's fall_power of these grows with the load (ebufn_2 TE_B: 2.0 fJ at 1 fF to 156 fJ "
                         "at 0.6 pF, i.e. load energy left in); epric's enabling edge is flat over the load (the load's "
                         "½C·vdd² is the switching term's).")
            if df["n"]:
                L.append(f"- *Default groups* ({df['n']}): epric's is the mean over the states (energy adds up), the kit's "
                         f"one state's tables (README \"Default groups\"): cycle median {df['median']:.1%} against "
                         f"{df['states_median']:.1%} for the state groups themselves.")
            for r in rs["cell_leakage_over"]:
                L.append(f"- *cell_leakage_power* {r['cell']}: {r['a'] * 1e12:.2f} pW against {r['b'] * 1e12:.2f} pW "
                         f"({r['rel']:+.1%}): " + ("the kit lists only the driven states and averages those; epric averages "
                                                   "every state, the Hi-Z ones too." if "einvn" in r["cell"] or "ebufn" in r["cell"]
                                                   else "see the per-state rows."))
            L += ["- *Leakage* is below the kit's in nearly every state (bias about −4.5 %, up to −20 % in states with one "
                  "off device deep in a stack, nand4_1 A&B&C&!D); Magic-extracted netlists give the same values as the "
                  "schematic (nand3_1, nand4_1, inv_1, every state), so layout parasitics are not the reason; the kit's "
                  "tables were not made from this netlist (README \"Baseline\").",
                  "- *antennanp* with A high: the only leakage is the reverse current of the diode to VSS, fed by the pin "
                  "(ngspice 106 pW); the kit writes its A-low value (4.32 pW, the diode to VDD) for both states.", ""]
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
          "max(|ngspice|, a tenth of the table's largest |value|, vdd·chgtol/1 %), README \"Power\"), or the excess is "
          "bilinear interpolation on the kit's grid: table values within 1 % of independent runs at the grid nodes and "
          "the error within the grid error + 1 %.", "",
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
