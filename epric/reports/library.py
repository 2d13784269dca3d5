"""reports/library_<pvt>.md + .json: the whole library against the kit's file of the same PVT, per
cell and timing_type (median and worst of the per-table medians and worst points), the held-out
worst per cell, and the groups that exist in one file only."""
from __future__ import annotations

import json
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

from epric.kit import atomic_write
from epric.liberty import compare
from epric.reports.char import MEDIAN_BOUND


def _ttype(related: str) -> str:
    return related.split(":", 1)[1] if ":" in related else "combinational"


EXTRACTED_BOUND = 0.10    # the mission's per-table median bound for Magic-extracted netlists
CAP_BOUND = 0.25          # pin capacitance against the kit (the eight cells' bound, UNMET.md)


def by_cell(tables) -> dict:
    """{cell: (median over its tables of the per-table median, largest table median)}."""
    d = defaultdict(list)
    for r in tables:
        d[r["cell"]].append(r["median"])
    return {c: (float(np.median(v)), float(max(v))) for c, v in d.items()}


def extracted(lib: Path, plain: dict, corner: str = "tt") -> dict:
    """The library characterised from Magic-extracted netlists against the kit: per cell the median
    and worst table median beside the plain netlist's, and every table over the mission bound."""
    p = compare.against_kit(lib, corner)
    ext = by_cell(p["tables"])
    over = [{k: r[k] for k in ("cell", "pin", "related_pin", "when", "table", "median", "bias")}
            for r in p["tables"] if r["median"] > EXTRACTED_BOUND]
    caps = {f"{c['cell']}/{c['pin']}": c["rel"] for c in p["caps"] if c["attr"] == "capacitance"}
    return {"lib": str(lib), "bound": EXTRACTED_BOUND, "tables": len(p["tables"]), "caps": caps,
            "cells": {c: {"median": m, "worst_median": w, "plain_median": plain.get(c, (None, None))[0],
                          "plain_worst_median": plain.get(c, (None, None))[1]} for c, (m, w) in sorted(ext.items())},
            "over": sorted(over, key=lambda r: -r["median"])}


def make(lib: Path, corner: str, md: Path, js: Path | None = None, heldout: bool = True, workdir=None,
         workers=None, extracted_lib: Path | None = None, reuse: Path | None = None) -> dict:
    """reuse: an earlier report's JSON of the same library (same content hash): its held-out results
    are taken instead of simulating them again (e.g. to add the extracted section)."""
    from epric import kit
    # a PVT the kit ships no file for (sf, fs, other V/T): held-out ngspice only
    p = compare.against_kit(lib, corner) if kit.shipped_lib(corner) else \
        {"tables": [], "caps": [], "only_a": [], "only_b": [], "notes": [f"the kit ships no Liberty for {corner}"]}
    by = defaultdict(list)
    for r in p["tables"]:
        by[(r["cell"], _ttype(r["related_pin"]))].append(r)
    rows = []
    for (cell, tt), rs in sorted(by.items()):
        med = [r["median"] for r in rs]
        rows.append({"cell": cell, "timing_type": tt, "tables": len(rs), "median_of_medians": float(np.median(med)),
                     "worst_median": float(max(med)), "worst_point": max((r["worst"] for r in rs), key=abs)})
    ho = {}
    digest = kit.sha(Path(lib).read_text())
    if reuse:
        old = json.loads(Path(reuse).read_text())
        if old.get("lib_sha") != digest:
            from epric import EpricError
            raise EpricError(f"{reuse}: its held-out results belong to another library than {lib}")
        ho = old["heldout"]
    elif heldout:
        from epric.checks import heldout as H
        hrows, _ = H.check_library(lib, corner, workdir=Path(workdir or "build") / "validate_library", workers=workers,
                                   nodes="needed")
        for r in hrows:
            if r.get("table") in TABLES_HO and np.isfinite(r.get("worst", np.nan)):
                c = ho.setdefault(r["cell"], {"worst": 0.0, "ok": True, "grid_explained": 0})
                if abs(r["worst"]) > abs(c["worst"]):
                    c["worst"] = r["worst"]
                c["ok"] &= bool(r["ok"])
                c["grid_explained"] += int(bool(r.get("grid_explained")))
            elif not r.get("ok", True):
                ho.setdefault(r["cell"], {"worst": float("nan"), "ok": False, "grid_explained": 0})["ok"] = False
    caps = [c for c in p["caps"] if c["attr"] == "capacitance"]
    data = {"lib": str(lib), "lib_sha": digest, "corner": corner, "rows": rows, "heldout": ho, "caps": caps,
            "only_epric": p["only_a"], "only_kit": p["only_b"], "notes": p["notes"],
            "median_bound": MEDIAN_BOUND}
    if extracted_lib:
        data["extracted"] = extracted(Path(extracted_lib), by_cell(p["tables"]), corner)
    _write(data, Path(md))
    if js:
        atomic_write(Path(js), json.dumps(data, indent=1))
    print(f"[library-report] {md}: {len(rows)} cell/timing_type rows, "
          f"{sum(r['worst_median'] > MEDIAN_BOUND for r in rows)} with a table median over {MEDIAN_BOUND:.0%}",
          file=sys.stderr)
    return data


TABLES_HO = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def _ho(h: dict) -> str:
    return (f"{h['worst']:+.1%}" + ("" if h["ok"] else " **fails**")
            + (f" ({h['grid_explained']} grid)" if h["grid_explained"] else ""))


def _write(d: dict, md: Path):
    rows = d["rows"]
    over = [r for r in rows if r["worst_median"] > d["median_bound"]]
    allmed = [r["median_of_medians"] for r in rows]
    L = [f"# The whole library against the kit ({d['corner']})", "",
         f"Library `{d['lib']}`; reference: the kit's Liberty of the same PVT (only compared, never copied). "
         "Per cell and timing_type: the median over its tables of each table's median |ours/kit − 1|, the "
         "largest table median, and the signed worst point; groups matched by the meaning of `when` "
         "(liberty/compare.py). Held-out: the worst of `epric validate`'s off-grid ngspice points per cell "
         "(bound 5 %, or the grid-interpolation reason).", "",
         (f"- {len(rows)} cell/timing_type rows over {len({r['cell'] for r in rows})} cells; median of the "
          f"per-row medians {np.median(allmed):.1%}; rows with a table median over {d['median_bound']:.0%}: {len(over)}"
          if rows else f"- {'; '.join(d['notes'])}: no comparison, held-out ngspice only")
         + (" (" + ", ".join(f"{r['cell'].replace('sg13g2_', '')} {r['timing_type']} {r['worst_median']:.0%}"
                             for r in over) + ")" if over else ""),
         f"- groups only in epric: {len(d['only_epric'])}; only in the kit: {len(d['only_kit'])}", ""]
    if d["heldout"]:
        bad = [c for c, h in d["heldout"].items() if not h["ok"]]
        L.append(f"- held-out: {len(d['heldout'])} cells, worst {max(abs(h['worst']) for h in d['heldout'].values() if np.isfinite(h['worst'])):.1%}; "
                 f"cells failing the bound (without the grid reason): {len(bad)}" + (f" ({', '.join(bad)})" if bad else ""))
        L.append("")
        if not rows:     # no kit rows to hang the held-out column on: one row per cell
            L += ["| cell | held-out worst |", "|---|---|"] + [
                f"| {c} | {_ho(h)} |" for c, h in sorted(d["heldout"].items())]
    if rows:
        L += ["| cell | timing_type | tables | median | worst table median | worst point | held-out worst |",
              "|---|---|---|---|---|---|---|"]
    for r in rows:
        h = d["heldout"].get(r["cell"])
        hs = "" if h is None or r["timing_type"] != "combinational" else _ho(h)
        L.append(f"| {r['cell']} | {r['timing_type']} | {r['tables']} | {r['median_of_medians']:.1%} | "
                 f"{r['worst_median']:.1%} | {r['worst_point']:+.1%} | {hs} |")
    L += ["", "## Pin capacitance against the kit", "", "| cell | pin | epric fF | kit fF | difference |", "|---|---|---|---|---|"]
    for c in d["caps"]:
        L.append(f"| {c['cell']} | {c['pin']} | {c['a'] * 1e15:.3f} | {c['b'] * 1e15:.3f} | {c['rel']:+.1%} |")
    ex = d.get("extracted")
    if ex:
        L += ["", f"## Magic-extracted netlists (`{ex['lib']}`)", "",
              "Each cell characterised from its Magic extraction of the kit's GDS (coupling and ground C, no "
              f"wire R; `epric char --netlist extracted`) against the kit; mission bound {ex['bound']:.0%} on "
              f"every table's median. {len(ex['over'])} of {ex['tables']} tables over"
              + (": " + "; ".join(f"{t['cell'].replace('sg13g2_', '')} {t['related_pin']} {t['when'] or '-'} "
                                   f"{t['table']} {t['median']:.1%} (bias {t['bias']:+.1%})" for t in ex["over"])
                 if ex["over"] else "") + ".", "",
              "| cell | plain: median | worst table median | extracted: median | worst table median |",
              "|---|---|---|---|---|"]
        pct = lambda x: "n/a" if x is None else f"{x:.1%}"
        for c, r in ex["cells"].items():
            L.append(f"| {c} | {pct(r['plain_median'])} | {pct(r['plain_worst_median'])} | {pct(r['median'])} | "
                     f"{pct(r['worst_median'])}{' **over**' if r['worst_median'] > ex['bound'] else ''} |")
    if ex and ex.get("caps"):
        far = [c for c in d["caps"] if abs(c["rel"]) > CAP_BOUND]
        L += ["", f"Input pins over ±{CAP_BOUND:.0%} against the kit with the plain netlist, and the same pins "
              "characterised from the extracted netlist (Magic's wiring capacitance on the input net included):", "",
              "| cell | pin | plain | extracted |", "|---|---|---|---|"]
        for c in far:
            e = ex["caps"].get(f"{c['cell']}/{c['pin']}")
            L.append(f"| {c['cell']} | {c['pin']} | {c['rel']:+.1%} | {'n/a' if e is None else f'{e:+.1%}'} |")
    L += ["", "## Groups in one file only", ""]
    L += [f"- epric only: {x}" for x in d["only_epric"]] or ["- epric only: none"]
    L += [f"- kit only: {x}" for x in d["only_kit"]] or ["- kit only: none"]
    L += ["", "Regenerate: `make library-report` (CORNER=...)."]
    atomic_write(md, "\n".join(L) + "\n")
