"""Reports: a written library against the kit's shipped tables (an independent reference only)."""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from . import kit, libread
from .kit import atomic_write

MEDIAN_BOUND = 0.25   # per table: median |relative error| vs shipped (issue 2, plain netlists)
CAP_BOUND = 0.25      # pin capacitance vs shipped


def compare_shipped(ours_path: Path, corner: str) -> dict:
    ours = libread.read(ours_path)
    cells = {k[0] for k in ours["arcs"]}
    ref = libread.read(kit.shipped_lib(corner), cells)
    rows, unmatched = [], []
    for key, tabs in sorted(ours["arcs"].items()):
        rkey, note = key, ""
        if key not in ref["arcs"]:
            # a `when` state the kit does not list: listed, not compared with another state
            unmatched.append(key)
            continue
        for tn, (i1, i2, v) in tabs.items():
            ri1, ri2, rv = ref["arcs"][rkey][tn]
            if not (np.allclose(i1, ri1) and np.allclose(i2, ri2)):
                raise ValueError(f"{key} {tn}: grid differs from the shipped table")
            err = v / rv - 1.0
            rows.append({"cell": key[0], "pin": key[1], "related_pin": key[2], "when": key[3],
                         "table": tn, "median": float(np.median(np.abs(err))),
                         "worst": float(err.flat[np.argmax(np.abs(err))]),
                         "bias": float(np.median(err)), "note": note})
    caps = []
    for (c, p), d in sorted(ours["pins"].items()):
        r = ref["pins"].get((c, p))
        if r:
            for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
                caps.append({"cell": c, "pin": p, "attr": k, "ours": d[k], "kit": r[k],
                             "err": d[k] / r[k] - 1})
    ref_only = [k for k in ref["arcs"] if k not in ours["arcs"]]
    return {"tables": rows, "caps": caps, "unmatched": [list(k) for k in unmatched],
            "kit_only": [list(k) for k in ref_only]}


def char_report(lib: Path, corner: str, md: Path, js: Path | None):
    r = compare_shipped(lib, corner)
    worst_med = max(x["median"] for x in r["tables"])
    worst_cap = max(abs(x["err"]) for x in r["caps"])
    L = [f"# epric char, corner {corner}: written tables vs the kit's shipped tables",
         "",
         f"Library: `{lib}`; reference: `{kit.shipped_lib(corner).name}` (only compared, never copied).",
         "Relative error = ours / kit - 1 over all 49 points of each table. Arcs whose `when` state",
         "the kit does not list are listed at the end, not compared with another state.",
         f"Bounds: median |error| per table <= {MEDIAN_BOUND:.0%}; pin capacitance within {CAP_BOUND:.0%}.",
         "",
         f"**Largest per-table median: {worst_med:.1%}. Largest pin-capacitance error: {worst_cap:.1%}.**",
         "",
         "| cell | pin | related_pin | when | table | median abs | median (signed) | worst | note |",
         "|---|---|---|---|---|---|---|---|---|"]
    for x in r["tables"]:
        L.append(f"| {x['cell']} | {x['pin']} | {x['related_pin']} | {x['when'] or '-'} | {x['table']} | "
                 f"{x['median']:.1%} | {x['bias']:+.1%} | {x['worst']:+.1%} | {x['note']} |")
    L += ["", "## Pin capacitance (pF)", "", "| cell | pin | attribute | epric | kit | error |", "|---|---|---|---|---|---|"]
    for x in r["caps"]:
        L.append(f"| {x['cell']} | {x['pin']} | {x['attr']} | {x['ours']:.5f} | {x['kit']:.5f} | {x['err']:+.1%} |")
    if r["kit_only"]:
        L += ["", "## Kit arcs with no epric counterpart", ""] + [f"- {' / '.join(k)}" for k in r["kit_only"]]
    if r["unmatched"]:
        L += ["", "## epric arcs with no kit counterpart", ""] + [f"- {' / '.join(k)}" for k in r["unmatched"]]
    L += ["", "Regenerate: `make report` (runs `epric report`)."]
    atomic_write(md, "\n".join(L) + "\n")
    if js:
        atomic_write(js, json.dumps(r, indent=1))
    print(f"[report] {md}: worst per-table median {worst_med:.1%}, worst pin cap {worst_cap:.1%}", file=sys.stderr)
    return r
