"""`epric compare A.lib B.lib [--ref C.lib]`: two Liberty files table by table.

Cells, output pins and timing groups are matched on related_pin and on the *meaning* of `when`
(match_groups: the kit's `A2*B1` is compared with epric's `A2*B1*!B2`, a sub-case of it) and
timing_sense; a group
whose timing_sense is written in both files must agree, one written in only one file is matched
and noted (CharLib writes none).  Every table (cell_rise, cell_fall, rise_transition,
fall_transition) is compared point by point as (A - B) / B in SI units (each file's own
time_unit and capacitive_load_unit); where the index grids differ, B is interpolated bilinearly
at A's grid points and the row says so.  Groups, tables and input pins present in one file only
are listed, never skipped silently.  With --ref, A and B are each compared with C as well.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from epric import EpricError

from epric.liberty import read as libread
from epric.units import cap_unit, energy_unit, power_unit, time_unit, voltage_unit

TABLES = libread.TABLES
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition"}


def load(path: Path, cells=None) -> dict:
    path = Path(path)
    if not path.is_file():
        raise EpricError(f"{path}: no such Liberty file")
    lib = libread.read(path, cells)
    hdr = libread.read_header(path)
    tu, cu = time_unit(hdr["time_unit"]), cap_unit(hdr["capacitive_load_unit"])
    arcs = {}
    for key, tabs in lib["arcs"].items():
        arcs[key] = {tn: (i1 * tu, i2 * cu, v * tu) for tn, (i1, i2, v) in tabs.items()}
    pins = {k: {a: x * cu for a, x in d.items()} for k, d in lib["pins"].items()}
    sense = {k: (None if s in ("None", "", None) else s) for k, s in lib["sense"].items()}
    out = {"path": str(path), "arcs": arcs, "pins": pins, "sense": sense}
    if "voltage_unit" in hdr and "leakage_power_unit" in hdr:   # power in J and W
        eu = energy_unit(hdr)
        pu = power_unit(hdr["leakage_power_unit"])
        out["power"] = {k: {tn: (i1 * tu if i1 is not None else None, i2 * cu if i2 is not None else None, v * eu)
                            for tn, (i1, i2, v) in tabs.items()} for k, tabs in lib["power"].items()}
        out["leakage"] = {k: v * pu for k, v in lib["leakage"].items()}
        out["cell_leakage"] = {k: v * pu for k, v in lib["cell_leakage"].items()}
        out["three_state"] = lib["three_state"]
        out["clock_pins"] = lib["clock_pins"]
        out["out_cap"] = {k: c * cu for k, c in lib["out_cap"].items()}
        out["vdd"] = float(hdr["nom_voltage"]) * voltage_unit(hdr["voltage_unit"]) if "nom_voltage" in hdr else None
    return out


def _key_str(k) -> str:
    cell, pin, rel, when = k
    return f"{cell} {pin} <- {rel}" + (f" when {when}" if when else "")


def _when_text(norm: str) -> str:
    """libread's normalised when ('A1&!B1') back to an expression the parser reads."""
    return norm.replace("&", "*")


def match_groups(whens_a, whens_b):
    """Match the timing groups of one (cell, pin, related_pin) by the meaning of `when`.

    Returns [(when_a, when_b, relation)], unmatched_a, unmatched_b.  relation 'same': the two
    conditions hold for the same input states (A1*!B1 and !B1&A1); 'sub': A's state lies inside B's
    condition (epric's A2*B1*!B2 inside the kit's A2*B1; the smallest such B is taken); 'super': the
    other way round (each B inside an otherwise unmatched A).  The default group (no `when`)
    matches only the default group."""
    from epric.liberty import when as W
    pins = set()
    for w in list(whens_a) + list(whens_b):
        pins |= W.names(W.parse(_when_text(w)))
    pins = sorted(pins)
    mt = {}
    for w in set(whens_a) | set(whens_b):
        mt[w] = W.minterms(_when_text(w), pins) if w else None
    pairs, used_a, used_b = [], set(), set()
    for wa in whens_a:                                   # same meaning (default with default)
        for wb in whens_b:
            if wb not in used_b and (mt[wa] == mt[wb] if wa and wb else wa == wb):
                pairs.append((wa, wb, "same"))
                used_a.add(wa)
                used_b.add(wb)
                break
    for wa in whens_a:                                   # A a sub-case of the smallest B
        if wa in used_a or not wa:
            continue
        sup = [wb for wb in whens_b if wb and mt[wa] <= mt[wb]]
        if sup:
            wb = min(sup, key=lambda w: (len(mt[w]), w))
            pairs.append((wa, wb, "sub"))
            used_a.add(wa)
            used_b.add(wb)
    for wb in whens_b:                                   # B a sub-case of the smallest A
        if wb in used_b or not wb:
            continue
        sup = [wa for wa in whens_a if wa and mt[wb] <= mt[wa]]
        if sup:
            wa = min(sup, key=lambda w: (len(mt[w]), w))
            pairs.append((wa, wb, "super"))
            used_a.add(wa)
            used_b.add(wb)
    return pairs, [w for w in whens_a if w not in used_a], [w for w in whens_b if w not in used_b]


def pair(A: dict, B: dict, name_a: str, name_b: str) -> dict:
    """Every matched table of A against B: rows (median |d|, signed worst, where) and points.
    Groups are matched per (cell, pin, related_pin) by the meaning of `when` (match_groups)."""
    rows, points, notes, only_a, only_b = [], [], [], [], []
    cells_a = {k[0] for k in A["arcs"]} | {k[0] for k in A["pins"]}
    cells_b = {k[0] for k in B["arcs"]} | {k[0] for k in B["pins"]}
    for c in sorted(cells_a - cells_b):
        only_a.append(f"cell {c}")
    for c in sorted(cells_b - cells_a):
        only_b.append(f"cell {c}")
    both = cells_a & cells_b
    groups = {}
    for side, D in (("a", A), ("b", B)):
        for k in D["arcs"]:
            if k[0] in both:
                groups.setdefault(k[:3], {"a": [], "b": []})[side].append(k[3])
    for g in sorted(groups):
        wa, wb = sorted(groups[g]["a"]), sorted(groups[g]["b"])
        matched, rest_a, rest_b = match_groups(wa, wb)
        only_a += [_key_str((*g, w)) for w in rest_a]
        only_b += [_key_str((*g, w)) for w in rest_b]
        for w_a, w_b, rel in sorted(matched):
            ka, kb = (*g, w_a), (*g, w_b)
            sa, sb = A["sense"].get(ka), B["sense"].get(kb)
            if sa and sb and sa != sb:
                only_a.append(_key_str(ka) + f" ({sa}; {name_b} has {sb})")
                only_b.append(_key_str(kb) + f" ({sb}; {name_a} has {sa})")
                continue
            if bool(sa) != bool(sb):
                notes.append(f"{_key_str(ka)}: timing_sense only in {name_a if sa else name_b}")
            if rel != "same":
                notes.append(f"{_key_str(ka)} compared with {name_b}'s "
                             f"{'when ' + w_b if w_b else 'default group'} "
                             f"({'a sub-case of it' if rel == 'sub' else 'which lies inside it'})")
            for tn in TABLES:
                ta, tb = A["arcs"][ka].get(tn), B["arcs"][kb].get(tn)
                if ta is None or tb is None:
                    if ta is not None or tb is not None:
                        (only_a if tb is None else only_b).append(f"{_key_str(ka if tb is None else kb)} {tn}")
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
                rows.append({"cell": g[0], "pin": g[1], "related_pin": g[2], "when": w_a, "when_b": w_b,
                             "match": rel, "sense": sa or sb, "table": tn, "kind": KIND[tn], "n": int(d.size),
                             "median": float(np.median(np.abs(d))), "bias": float(np.median(d)),
                             "worst": float(d[w]), "worst_at": [int(w[0]), int(w[1])],
                             "worst_point": [float(i1[w[0]]), float(i2[w[1]])],
                             "grid": "same" if same else f"{name_b} interpolated at {name_a}'s grid"})
                for x in range(d.shape[0]):
                    for y in range(d.shape[1]):
                        points.append([g[0], g[1], g[2], w_a, tn, x, y, float(va[x, y]),
                                       float(vb[x, y]), float(d[x, y])])
    caps = []
    for k in sorted(set(A["pins"]) | set(B["pins"])):
        if k[0] not in both:
            continue
        if k not in B["pins"] or k not in A["pins"]:
            (only_a if k not in B["pins"] else only_b).append(f"{k[0]} input pin {k[1]}")
            continue
        for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
            ca, cb = A["pins"][k].get(attr), B["pins"][k].get(attr)
            if ca is not None and cb is not None:
                caps.append({"cell": k[0], "pin": k[1], "attr": attr, "a": ca, "b": cb, "rel": ca / cb - 1.0})
    return {"a": name_a, "b": name_b, "tables": rows, "points": points, "caps": caps,
            "only_a": only_a, "only_b": only_b, "notes": notes}


def against_kit(ours: Path, corner: str) -> dict:
    """A written library against the kit's shipped file of the same PVT (an independent reference
    only): the same engine as `epric compare`, the kit restricted to our cells."""
    from epric import kit
    shipped = kit.shipped_lib(corner)
    if shipped is None:
        raise EpricError(f"corner {corner}: the kit ships no Liberty for this PVT; nothing to compare with")
    A = load(ours)
    cells = {k[0] for k in A["arcs"]} | {k[0] for k in A["pins"]}
    C = load(shipped, cells)
    return pair(A, C, "epric", "kit")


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
        for c in (c for c in p["caps"] if c["attr"] == "capacitance"):
            print(f"pin capacitance {c['cell']} {c['pin']}: {c['a'] * 1e15:.3f} fF vs {c['b'] * 1e15:.3f} fF "
                  f"({100 * c['rel']:+.1f}%)", file=f)
        for x in p["only_a"]:
            print(f"only in {p['a']}: {x}", file=f)
        for x in p["only_b"]:
            print(f"only in {p['b']}: {x}", file=f)
        for x in p["notes"]:
            print(f"note: {x}", file=f)
        print(file=f)


POWER_FLOOR = 0.1   # energies near zero: relative to a tenth of the table's largest |value|


def power_diff(va, vb):
    """(a - b) / max(|b|, POWER_FLOOR * max|b| of the table): internal energies cross zero (an
    input edge whose gate charge flows back to a rail), where a plain ratio means nothing."""
    den = np.maximum(np.abs(vb), POWER_FLOOR * max(float(np.max(np.abs(vb))), 1e-30))
    return (va - vb) / den


def _strip_when(norm: str, keep: set) -> str:
    """A normalised `when` without the literals of pins outside `keep` (the kit names the
    output in its leakage states: A&!Y; for a combinational cell that is implied)."""
    return "&".join(x for x in norm.split("&") if x and x.lstrip("!") in keep) if norm else ""


def _input_default(P, cell, pin, i1):
    """rise+fall of the input-pin internal_power group without `when` of (cell, pin) at index_1
    values i1, or None: energy a library books on the input for every toggle of the pin."""
    g = P.get((cell, pin, "", ""))
    if not g or any(t not in g or g[t][0] is None for t in libread.POWER_TABLES):
        return None
    return sum(np.interp(i1, g[t][0], g[t][2].reshape(-1)) for t in libread.POWER_TABLES)


def pair_power(A: dict, B: dict, name_a: str, name_b: str, add_own_cap: bool = False) -> dict:
    """internal_power tables and leakage of A against B (SI): rows per table as in pair(),
    matched per (cell, pin, related_pin) by the meaning of `when`; leakage per state (B's output
    literals dropped where A's states do not name them) and cell_leakage_power.  For every output
    group a `cycle` row compares rise+fall (what a rise and a fall of the output cost together,
    the split between the two being a convention), B's with B's input-pin default group of the
    related pin added where B has one (the kit books an input's own stage there, for every
    toggle, and leaves it out of the output arcs).  add_own_cap: A's cycle gets C_own*vdd^2 of a
    three-state output's own capacitance added (B's arcs include its charging, measured for the
    kit: README "Power"; A takes it off because OpenSTA counts the pin's capacitance as switching)."""
    rows, only_a, only_b, notes, leak = [], [], [], [], []
    PA, PB = A.get("power", {}), B.get("power", {})
    cells = {k[0] for k in PA} | set(A.get("cell_leakage", {}))
    groups = {}
    for side, D in (("a", PA), ("b", PB)):
        for k in D:
            if k[0] in cells:
                groups.setdefault(k[:3], {"a": [], "b": []})[side].append(k[3])
    for g in sorted(groups):
        wa, wb = sorted(groups[g]["a"]), sorted(groups[g]["b"])
        matched, rest_a, rest_b = match_groups(wa, wb)
        only_a += [_key_str((*g, w)) + " internal_power" for w in rest_a]
        only_b += [_key_str((*g, w)) + " internal_power" for w in rest_b]
        for w_a, w_b, rel in sorted(matched):
            for tn in libread.POWER_TABLES:
                ta, tb = PA[(*g, w_a)].get(tn), PB[(*g, w_b)].get(tn)
                if ta is None or tb is None or tb[0] is None:
                    if ta is not None and (tb is None or tb[0] is None):
                        notes.append(f"{_key_str((*g, w_a))} {tn}: {name_b} has "
                                     + ("none" if tb is None else "a scalar"))
                    continue
                i1, i2, va = ta
                if i2 is None:
                    va = va.reshape(1, -1)[0]
                    vb = np.interp(i1, tb[0], tb[2].reshape(1, -1)[0])
                    same = np.allclose(i1, tb[0], rtol=1e-6)
                else:
                    same = (va.shape == tb[2].shape and np.allclose(i1, tb[0], rtol=1e-6)
                            and np.allclose(i2, tb[1], rtol=1e-6))
                    vb = tb[2] if same else np.array([[libread.interp(tb, x1, x2) for x2 in i2] for x1 in i1])
                rows.append(_prow(g, w_a, w_b, rel, tn, va, vb, same, name_a, name_b))
            ta, tb = PA[(*g, w_a)], PB[(*g, w_b)]
            if g[2] and all(t in ta and t in tb and tb[t][0] is not None and tb[t][1] is not None
                            for t in libread.POWER_TABLES):
                i1, i2 = ta["rise_power"][0], ta["rise_power"][1]
                va = ta["rise_power"][2] + ta["fall_power"][2]
                vb = sum(np.array([[libread.interp(tb[t], x1, x2) for x2 in i2] for x1 in i1])
                         for t in libread.POWER_TABLES)
                va0, vb0 = va, vb
                # a clock's input group is its own events' energy (the kit's flip-flop arcs carry the
                # whole clock-to-output event: dfrbpq_1 CLK->Q within 5 % of epric's as written)
                extra = None if g[::2] in B.get("clock_pins", set()) else _input_default(PB, g[0], g[2], i1)
                if extra is not None:
                    vb = vb + extra[:, None]
                own = A.get("out_cap", {}).get(g[:2]) if add_own_cap else None
                if own and A.get("vdd"):           # B's three-state arcs charge the output's own C too
                    va = va + own * A["vdd"] ** 2
                r = _prow(g, w_a, w_b, rel, "cycle", va, vb, True, name_a, name_b)
                r["a_own_cap_added"] = own or 0.0
                r["median_as_written"] = float(np.median(np.abs(power_diff(va0, vb0))))   # neither added
                r["b_input_booked"] = extra is not None
                ts = A.get("three_state", {}).get(g[:2], "")
                r["enable"] = bool(ts) and g[2] in re.findall(r"\w+", ts)     # a three-state enable arc
                r["conditional"] = bool(w_a) or any(k[:3] == g and k[3] for k in PA)
                rows.append(r)
    LA, LB = A.get("leakage", {}), B.get("leakage", {})
    for c in sorted(cells):
        sa = {w: v for (cc, w), v in LA.items() if cc == c}
        keep = {x.lstrip("!") for w in sa for x in w.split("&") if x}
        sb = {}
        for (cc, w), v in LB.items():
            if cc == c:
                sb[_strip_when(w, keep)] = v
        matched, rest_a, rest_b = match_groups(sorted(sa), sorted(sb))
        only_a += [f"{c} leakage_power when {w}" for w in rest_a]
        only_b += [f"{c} leakage_power when {w}" for w in rest_b]
        for w_a, w_b, rel in matched:
            leak.append({"cell": c, "when": w_a, "a": sa[w_a], "b": sb[w_b], "rel": sa[w_a] / sb[w_b] - 1
                         if sb[w_b] else float("inf")})
        ca, cb = A.get("cell_leakage", {}).get(c), B.get("cell_leakage", {}).get(c)
        if ca is not None and cb is not None:
            leak.append({"cell": c, "when": "cell_leakage_power", "a": ca, "b": cb,
                         "rel": ca / cb - 1 if cb else (0.0 if ca == 0 else float("inf"))})
    return {"a": name_a, "b": name_b, "tables": rows, "leakage": leak, "only_a": only_a, "only_b": only_b,
            "notes": notes}


def _prow(g, w_a, w_b, rel, tn, va, vb, same, name_a, name_b):
    d = power_diff(va, vb)
    w = np.unravel_index(np.argmax(np.abs(d)), d.shape)
    return {"cell": g[0], "pin": g[1], "related_pin": g[2], "when": w_a, "when_b": w_b,
            "match": rel, "table": tn, "n": int(d.size),
            "median": float(np.median(np.abs(d))), "bias": float(np.median(d)),
            "worst": float(d[w]), "worst_at": [int(x) for x in w],
            "a_max": float(np.max(np.abs(va))), "b_max": float(np.max(np.abs(vb))),
            "grid": "same" if same else f"{name_b} interpolated at {name_a}'s grid"}


def power_against_kit(ours: Path, corner: str) -> dict:
    """Power of a written library against the kit's file of the same PVT (a reference only)."""
    from epric import kit
    shipped = kit.shipped_lib(corner)
    if shipped is None:
        raise EpricError(f"corner {corner}: the kit ships no Liberty for this PVT; nothing to compare with")
    A = load(ours)
    cells = set(A.get("cell_leakage", {})) | {k[0] for k in A.get("power", {})}
    return pair_power(A, load(shipped, cells), "epric", "kit", add_own_cap=True)
