"""Corners and PVTs: per-corner accuracy against the matching shipped file, held-out ngspice, and
the ordering ff < tt < ss of every delay/transition table point."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from . import kit, libread
from .kit import atomic_write

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def ordering(libs: dict, cells=None) -> dict:
    """libs: {'ff': path, 'tt': path, 'ss': path}.  Every table point of every timing group
    present in all three: ff < tt < ss.  Returns counts and the violating points."""
    rd = {k: libread.read(v, cells) for k, v in libs.items()}
    keys = set(rd["tt"]["arcs"]) & set(rd["ff"]["arcs"]) & set(rd["ss"]["arcs"])
    n, bad = 0, []
    for key in sorted(keys):
        for tn in TABLES:
            if not all(tn in rd[c]["arcs"][key] for c in ("ff", "tt", "ss")):
                continue
            f, t, s = (rd[c]["arcs"][key][tn] for c in ("ff", "tt", "ss"))
            if not (np.allclose(f[0], t[0]) and np.allclose(s[0], t[0]) and np.allclose(f[1], t[1])
                    and np.allclose(s[1], t[1])):
                raise ValueError(f"{key} {tn}: index grids differ between corners")
            vf, vt, vs = f[2], t[2], s[2]
            n += vt.size
            for i, j in zip(*np.nonzero(~((vf < vt) & (vt < vs)))):
                bad.append({"cell": key[0], "pin": key[1], "related_pin": key[2], "when": key[3],
                            "table": tn, "i": int(i), "j": int(j), "ff": float(vf[i, j]),
                            "tt": float(vt[i, j]), "ss": float(vs[i, j])})
    return {"points": n, "violations": bad, "groups": len(keys)}


def summary(corner: str, lib: Path, cells, workdir: Path, workers=None, netlist=None) -> dict:
    """Per cell: median/worst |error| vs the matching shipped file (if the kit ships this PVT)
    and vs held-out ngspice."""
    from . import report, validate
    out = {}
    ship = report.compare_shipped(lib, corner) if kit.shipped_lib(corner) else None
    rows, _ = validate.check_library(lib, corner, workdir=Path(workdir), workers=workers, cells=cells,
                                     netlist=netlist)
    for c in cells:
        d = {}
        if ship:
            t = [r for r in ship["tables"] if r["cell"] == c]
            d["shipped_median"] = float(np.median([r["median"] for r in t])) if t else None
            d["shipped_worst_median"] = max((r["median"] for r in t), default=None)
            d["shipped_worst"] = max((abs(r["worst"]) for r in t), default=None)
        h = [r for r in rows if r["cell"] == c and r["table"] in TABLES]
        d["heldout_median"] = float(np.median([r["median"] for r in h])) if h else None
        d["heldout_worst"] = max((abs(r["worst"]) for r in h), default=None)
        d["heldout_ok"] = all(r["ok"] for r in rows if r["cell"] == c)
        d["heldout_grid_explained"] = sum(bool(r.get("grid_explained")) for r in h)
        d["tables"] = len(h)
        out[c] = d
    return out


def report_md(data: dict, md: Path):
    L = ["# epric across corners and PVTs", "",
         "Per corner and cell: the median over the cell's tables of the per-table median |error| "
         "and the worst |error| of any point, against the kit's shipped file of the same PVT "
         "(ss <-> slow, ff <-> fast, tt <-> typ; sf/fs have none), and against held-out "
         "ngspice points (6 per group, independent deck; ok = every table within 5 % or the "
         "excess is the grid's own interpolation error, as at tt).", "",
         "Worst per-table median vs shipped, per PVT: " + ", ".join(
             f"{k} {max(r['shipped_worst_median'] for r in v.values()):.1%}"
             for k, v in data["corners"].items() if all(r.get("shipped_worst_median") is not None for r in v.values()))
         + " (bound 25 %, as at tt); held-out: " + ", ".join(
             f"{k} {sum(r['heldout_ok'] for r in v.values())}/{len(v)} cells ok" for k, v in data["corners"].items())
         + ".", "",
         "| corner | V | T | cell | vs shipped: worst point | median | worst-table median | held-out: median | worst | ok |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    pct = lambda x: "n/a" if x is None else f"{x:.1%}"

    def cols(r):   # the columns a plain and an extracted row share
        return (f"{pct(r.get('shipped_median'))} | {pct(r.get('shipped_worst_median'))} | "
                f"{pct(r['heldout_median'])} | {pct(r['heldout_worst'])} | "
                f"{'yes' if r['heldout_ok'] else '**NO**'} |")
    for corner, d in data["corners"].items():
        _, v, t = kit.parse_label(corner)
        for c, r in d.items():
            L.append(f"| {corner} | {v:g} | {t:g} | {c} | {pct(r.get('shipped_worst'))} | {cols(r)}")
    ex = data.get("extracted")
    if ex:
        L += ["", f"## Extracted netlists at tt (Magic, C only: {ex['netlist']})", "",
              "Median over the cell's tables of the per-table median |error| vs the shipped typ "
              "1.20 V tables (mission bound 10 % per table), beside the plain schematic netlist; "
              "held-out ngspice runs use the extracted netlist.", ""]
        over = ex.get("over", [])
        if over:
            L += [f"Tables over the 10 % mission bound with the extracted netlist ({len(over)}): " + "; ".join(
                f"{t['cell']} {t['related_pin']} {t['when'] or '-'} {t['table']} {t['median']:.1%} (bias {t['bias']:+.1%})"
                for t in over) + ".", ""]
        L += ["| cell | extracted C [fF] | plain: median | worst-table median | extracted: median | worst-table median | held-out (extracted): median | worst | ok |",
              "|---|---|---|---|---|---|---|---|---|"]
        plain = data["corners"].get("tt", {})
        for c, r in ex["cells"].items():
            p0 = plain.get(c, {})
            L.append(f"| {c} | {ex['caps'][c]['c_total'] * 1e15:.2f} | {pct(p0.get('shipped_median'))} | "
                     f"{pct(p0.get('shipped_worst_median'))} | {cols(r)}")
    o = data.get("ordering")
    if o:
        L += ["", f"## Ordering ff < tt < ss ({', '.join(f'{k}: {v}' for k, v in data['ordering_libs'].items())})", "",
              f"{o['points']} table points in {o['groups']} timing groups; "
              f"{len(o['violations'])} violate ff < tt < ss."]
        if o["violations"]:
            L += ["", "| cell | related_pin | when | table | index_1 | index_2 | ff | tt | ss |",
                  "|---|---|---|---|---|---|---|---|---|"]
            for b in o["violations"][:40]:
                L.append(f"| {b['cell']} | {b['related_pin']} | {b['when'] or '-'} | {b['table']} | {b['i']} | "
                         f"{b['j']} | {b['ff'] * 1e3:.2f} ps | {b['tt'] * 1e3:.2f} ps | {b['ss'] * 1e3:.2f} ps |")
    L += ["", "Regenerate: `make corners corners-report` (libraries), `make check-corners` (held-out, "
          "whole path and planted faults at every corner: reports/accuracy_<corner>.md)."]
    atomic_write(md, "\n".join(L) + "\n")
    atomic_write(md.with_suffix(".json"), json.dumps(data, indent=1))
