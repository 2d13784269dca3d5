"""`epric compare A.lib B.lib [--ref C.lib]`: two Liberty files table by table.

Cells, output pins and timing groups are matched on (related_pin, when) and timing_sense; a group
whose timing_sense is written in both files must agree, one written in only one file is matched
and noted (CharLib writes none).  Every table (cell_rise, cell_fall, rise_transition,
fall_transition) is compared point by point as (A - B) / B in SI units (each file's own
time_unit and capacitive_load_unit); where the index grids differ, B is interpolated bilinearly
at A's grid points and the row says so.  Groups, tables and input pins present in one file only
are listed, never skipped silently.  With --ref, A and B are each compared with C as well.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from . import EpricError, libread
from .units import cap_unit, time_unit

TABLES = libread.TABLES
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition"}


def load(path: Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise EpricError(f"{path}: no such Liberty file")
    lib = libread.read(path)
    hdr = libread.read_header(path)
    tu, cu = time_unit(hdr["time_unit"]), cap_unit(hdr["capacitive_load_unit"])
    arcs = {}
    for key, tabs in lib["arcs"].items():
        arcs[key] = {tn: (i1 * tu, i2 * cu, v * tu) for tn, (i1, i2, v) in tabs.items()}
    pins = {k: {a: x * cu for a, x in d.items()} for k, d in lib["pins"].items()}
    sense = {k: (None if s in ("None", "", None) else s) for k, s in lib["sense"].items()}
    return {"path": str(path), "arcs": arcs, "pins": pins, "sense": sense}


def _key_str(k) -> str:
    cell, pin, rel, when = k
    return f"{cell} {pin} <- {rel}" + (f" when {when}" if when else "")


def pair(A: dict, B: dict, name_a: str, name_b: str) -> dict:
    """Every matched table of A against B: rows (median |d|, signed worst, where) and points."""
    rows, points, notes, only_a, only_b = [], [], [], [], []
    cells_a = {k[0] for k in A["arcs"]} | {k[0] for k in A["pins"]}
    cells_b = {k[0] for k in B["arcs"]} | {k[0] for k in B["pins"]}
    for c in sorted(cells_a - cells_b):
        only_a.append(f"cell {c}")
    for c in sorted(cells_b - cells_a):
        only_b.append(f"cell {c}")
    both = cells_a & cells_b
    A = {**A, "arcs": {k: v for k, v in A["arcs"].items() if k[0] in both},
         "pins": {k: v for k, v in A["pins"].items() if k[0] in both}}
    B = {**B, "arcs": {k: v for k, v in B["arcs"].items() if k[0] in both},
         "pins": {k: v for k, v in B["pins"].items() if k[0] in both}}
    for k in sorted(set(A["arcs"]) | set(B["arcs"])):
        if k not in B["arcs"]:
            only_a.append(_key_str(k))
            continue
        if k not in A["arcs"]:
            only_b.append(_key_str(k))
            continue
        sa, sb = A["sense"].get(k), B["sense"].get(k)
        if sa and sb and sa != sb:
            only_a.append(_key_str(k) + f" ({sa}; {name_b} has {sb})")
            only_b.append(_key_str(k) + f" ({sb}; {name_a} has {sa})")
            continue
        if bool(sa) != bool(sb):
            notes.append(f"{_key_str(k)}: timing_sense only in {name_a if sa else name_b}")
        for tn in TABLES:
            ta, tb = A["arcs"][k].get(tn), B["arcs"][k].get(tn)
            if ta is None or tb is None:
                if ta is not None or tb is not None:
                    (only_a if tb is None else only_b).append(f"{_key_str(k)} {tn}")
                continue
            i1, i2, va = ta
            same = (va.shape == tb[2].shape and np.allclose(i1, tb[0], rtol=1e-6)
                    and np.allclose(i2, tb[1], rtol=1e-6))
            if same:
                vb = tb[2]
            else:
                vb = np.array([[libread.interp(tb, x1, x2) for x2 in i2] for x1 in i1])
            d = va / vb - 1.0
            w = np.unravel_index(np.argmax(np.abs(d)), d.shape)
            rows.append({"cell": k[0], "pin": k[1], "related_pin": k[2], "when": k[3],
                         "sense": sa or sb, "table": tn, "kind": KIND[tn], "n": int(d.size),
                         "median": float(np.median(np.abs(d))), "bias": float(np.median(d)),
                         "worst": float(d[w]), "worst_at": [int(w[0]), int(w[1])],
                         "worst_point": [float(i1[w[0]]), float(i2[w[1]])],
                         "grid": "same" if same else f"{name_b} interpolated at {name_a}'s grid"})
            for a in range(d.shape[0]):
                for b in range(d.shape[1]):
                    points.append([k[0], k[1], k[2], k[3], tn, a, b, float(va[a, b]),
                                   float(vb[a, b]), float(d[a, b])])
    caps = []
    for k in sorted(set(A["pins"]) | set(B["pins"])):
        if k not in B["pins"] or k not in A["pins"]:
            (only_a if k not in B["pins"] else only_b).append(f"{k[0]} input pin {k[1]}")
            continue
        ca, cb = A["pins"][k].get("capacitance"), B["pins"][k].get("capacitance")
        if ca is not None and cb is not None:
            caps.append({"cell": k[0], "pin": k[1], "a": ca, "b": cb, "rel": ca / cb - 1.0})
    return {"a": name_a, "b": name_b, "tables": rows, "points": points, "caps": caps,
            "only_a": only_a, "only_b": only_b, "notes": notes}


def compare(a: Path, b: Path, ref: Path | None = None, names=None, loaded=None) -> dict:
    """loaded: (A, B, C) from load() of the same files, if the caller has them already."""
    names = names or (Path(a).name, Path(b).name, Path(ref).name if ref else None)
    A, B, C = loaded or (load(a), load(b), load(ref) if ref else None)
    out = {"files": [str(a), str(b)] + ([str(ref)] if ref else []), "pairs": {}}
    out["pairs"]["a_vs_b"] = pair(A, B, names[0], names[1])
    if ref:
        cells = {k[0] for k in A["arcs"]} | {k[0] for k in B["arcs"]}
        C = {**C, "arcs": {k: v for k, v in C["arcs"].items() if k[0] in cells},
             "pins": {k: v for k, v in C["pins"].items() if k[0] in cells}}
        out["pairs"]["a_vs_ref"] = pair(A, C, names[0], names[2])
        out["pairs"]["b_vs_ref"] = pair(B, C, names[1], names[2])
    return out


def summary(p: dict) -> dict:
    """Median/worst |d| per table kind over all points of one pair."""
    s = {}
    for kind in ("delay", "transition"):
        d = np.array([x[9] for x in p["points"] if KIND[x[4]] == kind])
        if d.size:
            s[kind] = {"n": int(d.size), "median_abs": float(np.median(np.abs(d))),
                       "bias": float(np.median(d)), "worst": float(d[np.argmax(np.abs(d))]),
                       "p95_abs": float(np.percentile(np.abs(d), 95))}
    return s


def print_table(res: dict, f) -> None:
    for tag, p in res["pairs"].items():
        print(f"== {p['a']} vs {p['b']}: (A-B)/B per table, median |d| and signed worst", file=f)
        print(f"{'cell':16} {'pin':3} {'rel':3} {'when':10} {'table':16} {'median':>8} {'worst':>8}  at",
              file=f)
        for r in p["tables"]:
            print(f"{r['cell']:16} {r['pin']:3} {r['related_pin']:3} {r['when'] or '-':10} {r['table']:16} "
                  f"{100 * r['median']:7.2f}% {100 * r['worst']:+7.2f}%  "
                  f"({r['worst_point'][0] * 1e12:.1f} ps, {r['worst_point'][1] * 1e15:.1f} fF)"
                  + ("" if r["grid"] == "same" else f"  [{r['grid']}]"), file=f)
        for kind, s in summary(p).items():
            print(f"{kind}: {s['n']} points, median |d| {100 * s['median_abs']:.2f}%, bias "
                  f"{100 * s['bias']:+.2f}%, 95th pct |d| {100 * s['p95_abs']:.2f}%, worst "
                  f"{100 * s['worst']:+.2f}%", file=f)
        for c in p["caps"]:
            print(f"pin capacitance {c['cell']} {c['pin']}: {c['a'] * 1e15:.3f} fF vs {c['b'] * 1e15:.3f} fF "
                  f"({100 * c['rel']:+.1f}%)", file=f)
        for x in p["only_a"]:
            print(f"only in {p['a']}: {x}", file=f)
        for x in p["only_b"]:
            print(f"only in {p['b']}: {x}", file=f)
        for x in p["notes"]:
            print(f"note: {x}", file=f)
        print(file=f)
