"""reports/sequential_<pvt>.md + .json: the sequential cells against the kit's file of the same PVT
per cell and timing_type (delays as |ours/kit - 1|, constraints and pulse widths in ps), the
functions (ff / latch / statetable) by meaning, the transients per constraint point, and (when
given) the criterion study and the checks (held-out, off-grid constraints, Yosys + OpenSTA,
whole pipeline, planted faults)."""
from __future__ import annotations

import json
import sys
from collections import defaultdict
from itertools import product
from pathlib import Path

import numpy as np

from epric import kit
from epric.kit import atomic_write
from epric.liberty import compare
from epric.liberty import read as libread
from epric.liberty import when as W
from epric.units import time_unit


def _ttype(related: str) -> str:
    return related.split(":", 1)[1] if ":" in related else "combinational"


def _statetable(text: str, cols) -> dict:
    """{input assignment: next} of a statetable's rows, '-' expanded."""
    out = {}
    for row in text.replace("\\", "").split(","):
        if ":" not in row:
            continue
        ins, _, nxt = [x.split() for x in row.split(":")]
        for bits in product(*[(0, 1) if x == "-" else ((1,) if x == "H" else (0,)) for x in ins]):
            out[bits] = nxt[0]
    return out


def same_function(a: dict, b: dict, pins) -> tuple:
    """(equal, note) of two state groups (read.py's 'seq' entries) by meaning."""
    if a["group"] != b["group"]:
        return False, f"{a['group']} vs {b['group']}"
    if a["group"] == "statetable":
        return _statetable(a["table"], pins) == _statetable(b["table"], pins), "statetable rows"
    keys = {"ff": ("clocked_on", "next_state", "clear", "preset"), "latch": ("enable", "data_in", "clear", "preset")}
    diff = []
    for k in keys[a["group"]]:
        x, y = a.get(k, ""), b.get(k, "")
        if bool(x) != bool(y) or (x and W.minterms(x, pins) != W.minterms(y, pins)):
            diff.append(f"{k}: '{x}' vs '{y}'")
    for k in ("clear_preset_var1", "clear_preset_var2"):
        if a.get(k, "").strip('"') != b.get(k, "").strip('"'):
            diff.append(f"{k}: {a.get(k)} vs {b.get(k)}")
    return not diff, "; ".join(diff) or "same meaning"


def make(lib: Path, corner: str, md: Path, js: Path | None = None, per_cell: Path | None = None,
         checks: dict | None = None, criteria: dict | None = None) -> dict:
    lib = Path(lib)
    ours = libread.read(lib)
    cells = sorted(ours["seq"])
    shipped = kit.shipped_lib(corner)
    theirs = libread.read(shipped, cells)
    tu = time_unit(libread.read_header(lib)["time_unit"])
    ktu = time_unit(libread.read_header(shipped)["time_unit"])
    p = compare.against_kit(lib, corner)
    rows = []
    by = defaultdict(list)
    for r in p["tables"]:
        if r["cell"] in cells:
            by[(r["cell"], _ttype(r["related_pin"]))].append(r)
    for (cell, tt), rs in sorted(by.items()):
        med = [r["median"] for r in rs]
        rows.append({"cell": cell, "timing_type": tt, "kind": "delay", "tables": len(rs),
                     "median": float(np.median(med)), "worst_median": float(max(med)),
                     "worst": max((r["worst"] for r in rs), key=abs)})
    cons = defaultdict(list)
    only = []
    for key in sorted(set(ours["constraints"]) | set(theirs["constraints"])):
        if key[0] not in cells:
            continue
        if key not in theirs["constraints"] or key not in ours["constraints"]:
            only.append(("epric only: " if key in ours["constraints"] else "kit only: ") + " ".join(key))
            continue
        a, b = ours["constraints"][key], theirs["constraints"][key]
        va = a[2] * tu
        vb = b[2] * ktu
        if va.shape != vb.shape or not np.allclose(a[0], b[0]):
            only.append("grid differs: " + " ".join(key))
            continue
        d = (va - vb) * 1e12
        cons[(key[0], _ttype(key[2]))].append({"key": list(key), "median_ps": float(np.median(np.abs(d))),
                                               "worst_ps": float(d.flat[np.argmax(np.abs(d))]),
                                               "bias_ps": float(np.median(d)),
                                               "kit_range_ps": [float(vb.min() * 1e12), float(vb.max() * 1e12)]})
    for (cell, tt), rs in sorted(cons.items()):
        rows.append({"cell": cell, "timing_type": tt, "kind": "constraint", "tables": len(rs),
                     "median_ps": float(np.median([r["median_ps"] for r in rs])),
                     "bias_ps": float(np.median([r["bias_ps"] for r in rs])),
                     "worst_ps": max((r["worst_ps"] for r in rs), key=abs), "detail": rs})
    funcs = []
    for c in cells:
        pins = sorted({q for (cc, q) in ours["pins"] if cc == c})
        if c in theirs["seq"]:
            ok, note = same_function(ours["seq"][c], theirs["seq"][c], pins)
        else:
            ok, note = False, "the kit has no state group"
        outs = {q: f for (cc, q), f in ours["function"].items() if cc == c}
        kouts = {q: f for (cc, q), f in theirs["function"].items() if cc == c}
        ok &= all(outs.get(q) == f for q, f in kouts.items())
        funcs.append({"cell": c, "group": ours["seq"][c]["group"], "same": ok, "note": note,
                      "ours": ours["seq"][c], "outputs": outs})
    search = []
    pc = Path(per_cell) if per_cell else lib.parent / corner
    for c in cells:
        f = pc / f"{c}.search.json"
        if f.is_file():
            s = json.loads(f.read_text())
            n = [x for t in s["tables"] for x in np.ravel(t["trials"])]
            search.append({"cell": c, "points": len(n), "transients": int(sum(n)), "mean": float(np.mean(n)),
                           "max": int(max(n)), "at_floor": len(s["at_floor"]), "cpu_s": s.get("cpu"),
                           "pushout": s["pushout"], "glitch": s["glitch"], "resolution": s["resolution"]})
    caps = [c for c in p["caps"] if c["attr"] == "capacitance" and c["cell"] in cells]
    data = {"lib": str(lib), "corner": corner, "rows": rows, "functions": funcs, "search": search, "caps": caps,
            "only": only + [x for x in p["only_a"] + p["only_b"] if x.split()[0] in cells or
                            any(x.startswith(c) for c in cells)],
            "checks": checks or {}, "criteria": criteria or {}}
    data["png"] = _plot(ours, theirs, tu, ktu, cells, Path(md).with_suffix(".png"))
    _write(data, Path(md))
    if js:
        atomic_write(Path(js), json.dumps(data, indent=1, default=float))
    print(f"[sequential-report] {md}: {len(cells)} cells, {len(rows)} cell/timing_type rows", file=sys.stderr)
    return data


def _write(d: dict, md: Path):
    L = [f"# Sequential cells against the kit ({d['corner']})", "",
         f"Library `{d['lib']}`; reference: the kit's Liberty of the same PVT (compared, never copied). Delay "
         "groups (clock-to-output, clear/preset, latch transparency, clock gate): the median over the group's "
         "tables of each table's median |ours/kit - 1|, and the signed worst point. Constraints and pulse "
         "widths (values near zero, either sign): ours - kit in ps, the median over tables of each table's "
         "median |difference|, the median bias, and the signed worst point.", ""]
    s = d["search"]
    if s:
        L += ["## Constraint searches", "",
              f"Criterion: pushout of the output edge's delay by at most {_crit(s[0]['pushout'])} over the relaxed "
              f"reference (the constraint far away), the cell ending in the correct state; where the correct outcome "
              f"leaves the output alone, a glitch of at most {s[0]['glitch']:.0%} of VDD. Bracketed to "
              f"{s[0]['resolution'] * 1e12:g} ps (false position on 1/pushout, bisection where a trial has no "
              "output edge), the guess extrapolated from the points solved before in the same table.", "",
              "| cell | points | transients | per point (mean) | max | pulse widths at the floor | ngspice CPU s |",
              "|---|---|---|---|---|---|---|"]
        for r in s:
            L.append(f"| {r['cell']} | {r['points']} | {r['transients']} | {r['mean']:.1f} | {r['max']} | "
                     f"{r['at_floor']} | {r['cpu_s']:.0f} |" if r["cpu_s"] is not None else
                     f"| {r['cell']} | {r['points']} | {r['transients']} | {r['mean']:.1f} | {r['max']} | {r['at_floor']} | |")
        tot = sum(r["transients"] for r in s)
        npts = sum(r["points"] for r in s)
        L += ["", f"All cells: {npts} constraint points, {tot} transients, {tot / max(npts, 1):.2f} per point "
                  "(the relaxed references included).", ""]
    if d.get("png"):
        L += [f"![constraints, epric against the kit]({d['png']})", ""]
    L += ["## Per cell and timing_type", "",
          "| cell | timing_type | tables | median | worst table median | worst point |", "|---|---|---|---|---|---|"]
    for r in d["rows"]:
        if r["kind"] == "delay":
            L.append(f"| {r['cell']} | {r['timing_type']} | {r['tables']} | {r['median']:.1%} | "
                     f"{r['worst_median']:.1%} | {r['worst']:+.1%} |")
        else:
            L.append(f"| {r['cell']} | {r['timing_type']} | {r['tables']} | {r['median_ps']:.1f} ps "
                     f"(bias {r['bias_ps']:+.1f}) | | {r['worst_ps']:+.1f} ps |")
    L += ["", "## Functions (from the netlist) against the kit's, by meaning", "",
          "| cell | group | same as the kit | ours |", "|---|---|---|---|"]
    for f in d["functions"]:
        o = f["ours"]
        txt = ", ".join(f"{k} {v}" for k, v in o.items() if k not in ("group", "table")) or \
            o.get("table", "").replace("\\", "").replace("\n", " ")
        L.append(f"| {f['cell']} | {f['group']} | {'yes' if f['same'] else 'NO: ' + f['note']} | {txt}; "
                 + ", ".join(f"{q} = {fn}" for q, fn in f["outputs"].items()) + " |")
    if d["caps"]:
        L += ["", "## Pin capacitance against the kit", "", "| cell | pin | epric fF | kit fF | difference |",
              "|---|---|---|---|---|"]
        for c in d["caps"]:
            L.append(f"| {c['cell']} | {c['pin']} | {c['a'] * 1e15:.3f} | {c['b'] * 1e15:.3f} | {c['rel']:+.1%} |")
    if d["criteria"]:
        L += ["", "## Which criterion the kit's tables are closest to", ""] + d["criteria"].get("lines", [])
    if d["checks"]:
        L += ["", "## Checks", ""] + d["checks"].get("lines", [])
    L += ["", "## Groups in one file only", ""] + ([f"- {x}" for x in d["only"]] or ["- none"])
    L += ["", "Regenerate: `make sequential-report` (CORNER=...)."]
    atomic_write(md, "\n".join(L) + "\n")


def _plot(ours, theirs, tu, ktu, cells, png: Path) -> str:
    """Every constraint point, ours against the kit's (ps), one colour per timing type."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(5.2, 4.6), dpi=90)
    by = defaultdict(lambda: ([], []))
    for key, a in ours["constraints"].items():
        b = theirs["constraints"].get(key)
        if key[0] not in cells or b is None or a[2].shape != b[2].shape:
            continue
        tt = _ttype(key[2]).replace("_rising", "").replace("_falling", "")
        by[tt][0].extend(np.ravel(b[2] * ktu * 1e12))
        by[tt][1].extend(np.ravel(a[2] * tu * 1e12))
    lo = min((min(x + y) for x, y in by.values()), default=0)
    hi = max((max(x + y) for x, y in by.values()), default=1)
    for tt, (x, y) in sorted(by.items()):
        ax.plot(x, y, ".", ms=3, label=tt)
    ax.plot([lo, hi], [lo, hi], "k-", lw=0.6)
    ax.set_xlabel("kit (ps)")
    ax.set_ylabel("epric (ps)")
    ax.set_title("constraints and pulse widths, every table point", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)
    return png.name


def _crit(pushout) -> str:
    k, v = pushout
    return f"{v:.0%}" if k == "pct" else f"{v * 1e12:g} ps"


def criteria_lines(c: dict) -> list:
    rows = sorted(c["rows"], key=lambda r: r["median_ps"])
    best = rows[0]
    L = [f"Every constraint table of {', '.join(c['cells'])} ({c['corner']}) searched again under each criterion; "
         "median over tables of each table's median |ours - kit| (pulse widths left out: their large-transition "
         "values are set by the floor).", "",
         "| pushout | glitch bound | median |ours - kit| | by type | transients per point |", "|---|---|---|---|---|"]
    for r in c["rows"]:
        L.append(f"| {_crit(r['pushout'])} | {r['glitch']:.0%} | {r['median_ps']:.1f} ps | "
                 + ", ".join(f"{k} {v:.1f}" for k, v in r["by_type"].items()) + f" | {r['trials_per_point']:.1f} |")
    L += ["", f"Closest: pushout {_crit(best['pushout'])}, glitch {best['glitch']:.0%} "
              f"({best['median_ps']:.1f} ps)."]
    return L
