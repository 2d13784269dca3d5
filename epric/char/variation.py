"""How every arc's delay and transition move with Vth and L (`epric sens-lib`).

The monitor's method (refs/000 eq. 2, epric/monitor/sens.py) repeated for cells: the library at
the base PVT and at +-h of each of dVthp, dVthn, dL (the monitor's hooks on every device,
char/shift.py), all on one ngspice pool; per timing group, table and point the normalised
sensitivity by central differences

    k_x = D0_x * (y(+h_x) - y(-h_x)) / (2 h_x y0)      (fraction of y per 10 mV / 10 mV / 1 nm)

and the absolute one s_x = D0_x * (y(+h_x) - y(-h_x)) / (2 h_x) (library time units per D0),
which stays meaningful where y0 is near zero (slow input, light load).  Checked against libraries
shifted directly by +-30 mV / +-3 nm: the first-order prediction y0 + s_x * dx / D0_x against
the direct value; what remains is the curvature (reported per cell and direction).
"""
from __future__ import annotations

import csv
import io
import json
import sys
from pathlib import Path

import numpy as np

from epric import EpricError
from epric.kit import Corner, atomic_write
from epric.monitor.rings import D0_L, D0_VTH, PARAMS, PNAMES

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
D0 = {"p": D0_VTH, "n": D0_VTH, "l": D0_L}
#: central-difference half steps (V, V, m); the step study in reports/sens_tt.md gives the reason
H = {"p": 0.010, "n": 0.010, "l": 1.0e-9}
#: the direct check: +-30 mV, +-3 nm
CHECK = {"p": 0.030, "n": 0.030, "l": 3.0e-9}


def _vec(par: str, x: float):
    d = [0.0, 0.0, 0.0]
    d[PARAMS.index(par)] = x
    return tuple(d)


def stencil(base: Corner, h: dict) -> dict:
    """{(par, +1|-1): Corner} at +-h of each parameter."""
    return {(p, s): Corner.get(base.name, shift=_vec(p, s * h[p])) for p in PARAMS for s in (+1, -1)}


def _libs(cells, corners: dict, out: Path) -> dict:
    from epric.liberty import read
    libs = {}
    for key, c in corners.items():
        libs[key] = {}
        for cell in cells:
            f = Path(out) / c.name / f"{cell}.lib"
            if not f.is_file():
                raise EpricError(f"sens-lib: {f} missing (characterise {c.name} first)")
            libs[key].update(read.read(f)["arcs"])
    return libs


def sensitivities(base, plus_minus: dict, h: dict) -> dict:
    """{group key: {table: {'value', 'index_1', 'index_2', 'kp', 'kn', 'kl', 'sp', 'sn', 'sl'}}}
    from the base library's arcs and the +-h libraries' ({(par, sign): arcs})."""
    out = {}
    for key, tabs in base.items():
        row = {}
        for t in TABLES:
            if t not in tabs:
                continue
            i1, i2, y0 = tabs[t]
            r = {"index_1": i1.tolist(), "index_2": i2.tolist(), "value": y0.tolist()}
            for p in PARAMS:
                try:
                    yp, ym = plus_minus[(p, +1)][key][t][2], plus_minus[(p, -1)][key][t][2]
                except KeyError:
                    raise EpricError(f"sens-lib: {key} {t} missing in the {PNAMES[p]} +-h library")
                s = D0[p] * (yp - ym) / (2 * h[p])
                with np.errstate(divide="ignore", invalid="ignore"):
                    k = np.where(np.abs(y0) > 0, s / y0, np.nan)
                r[f"s{p}"] = s.tolist()
                r[f"k{p}"] = k.tolist()
            row[t] = r
        out[key] = row
    return out


def predict(sens_row: dict, shift) -> np.ndarray:
    """First-order value of one table at shift (dVthp V, dVthn V, dL m)."""
    y = np.array(sens_row["value"])
    for p, x in zip(PARAMS, shift):
        y = y + np.array(sens_row[f"s{p}"]) * x / D0[p]
    return y


def check(sens: dict, base, direct: dict) -> list:
    """First-order prediction vs libraries shifted directly ({shift tuple: arcs}).  Per cell,
    direction, table kind (delay, transition) and group kind: the worst and median |error| as a
    fraction of the direct value, and the median curvature share |error| / |direct - base|.
    Group kinds: 'state' (one sensitising state: a single-state arc or a `when` group) and
    'default' (a state-dependent arc's default group, the point-wise worst of its states: where
    two states cross, the worst changes state and the table has a kink the differences straddle)."""
    conditional = {k[:3] for k in sens if k[3]}
    rows = []
    for shift, arcs in direct.items():
        per = {}
        for key, tabs in sens.items():
            gk = "default" if (not key[3] and key[:3] in conditional) else "state"
            for t, r in tabs.items():
                yd = arcs[key][t][2]
                y0 = np.array(r["value"])
                e = predict(r, shift) - yd
                kind = "delay" if t.startswith("cell_") else "transition"
                d = per.setdefault((key[0], kind, gk), {"rel": [], "share": [], "where": [], "abs": []})
                d["abs"] += np.abs(e).ravel().tolist()
                rel = np.abs(e) / np.abs(yd)
                d["rel"] += rel.ravel().tolist()
                moved = np.abs(yd - y0)
                ok = moved > 1e-6                       # library units: 1 fs
                d["share"] += (np.abs(e)[ok] / moved[ok]).tolist()
                i, j = np.unravel_index(np.argmax(rel), rel.shape)
                d["where"].append((float(rel[i, j]), f"{key[2]}{'|' + key[3] if key[3] else ''} {t} ({i},{j})"))
        for (cell, kind, gk), d in sorted(per.items()):
            rel = np.array(d["rel"])
            rows.append({"cell": cell, "kind": kind, "groups": gk,
                         "shift_mV_mV_nm": [shift[0] * 1e3, shift[1] * 1e3, shift[2] * 1e9],
                         "worst": float(rel.max()), "median": float(np.median(rel)),
                         "worst_abs": float(max(d["abs"])),
                         "share_median": float(np.median(d["share"])) if d["share"] else float("nan"),
                         "worst_at": max(d["where"])[1]})
    return rows


def summary(sens: dict) -> list:
    """Per cell and table (cell_rise, ...): min, median and max of kP, kN, kL over every point
    whose |value| is at least 10 % of its table's largest (the relative figure means nothing near
    zero delay), over all the cell's timing groups."""
    acc = {}
    for key, tabs in sens.items():
        for t, r in tabs.items():
            y0 = np.abs(np.array(r["value"]))
            ok = y0 >= 0.1 * y0.max()
            d = acc.setdefault((key[0], TABLES.index(t)), {p: [] for p in PARAMS})
            for p in PARAMS:
                d[p] += np.array(r[f"k{p}"])[ok].tolist()
    rows = []
    for (cell, ti), d in sorted(acc.items()):
        row = {"cell": cell, "table": TABLES[ti]}
        for p in PARAMS:
            a = np.array(d[p])
            row[f"k{p}"] = [float(a.min()), float(np.median(a)), float(a.max())]
        rows.append(row)
    return rows


def write(sens: dict, corner: str, out: Path, h: dict):
    """Per cell <out>/<corner>/<cell>.sens.json + .csv beside its Liberty."""
    by_cell = {}
    for key, tabs in sens.items():
        by_cell.setdefault(key[0], []).append((key, tabs))
    files = []
    for cell, groups in by_cell.items():
        data = {"corner": corner, "cell": cell, "d0": {PNAMES[p]: D0[p] for p in PARAMS},
                "h": {PNAMES[p]: h[p] for p in PARAMS},
                "units": "k*: fraction of the value per D0 (10 mV, 10 mV, 1 nm); s*: library time "
                         "units per D0; value, index_1 (input transition), index_2 (load) as in the Liberty",
                "groups": [{"pin": k[1], "related_pin": k[2], "when": k[3], "tables": tabs} for k, tabs in groups]}
        folder = Path(out) / corner
        atomic_write(folder / f"{cell}.sens.json", json.dumps(data, indent=0))
        buf = io.StringIO()
        w = csv.writer(buf)
        w.writerow(["cell", "pin", "related_pin", "when", "table", "i", "j", "index_1", "index_2", "value",
                    "kp", "kn", "kl", "sp", "sn", "sl"])
        for k, tabs in groups:
            for t, r in tabs.items():
                for i, x1 in enumerate(r["index_1"]):
                    for j, x2 in enumerate(r["index_2"]):
                        w.writerow([cell, k[1], k[2], k[3], t, i, j, f"{x1:g}", f"{x2:g}", f"{r['value'][i][j]:.6g}"]
                                   + [f"{r[f'k{p}'][i][j]:.5g}" for p in PARAMS]
                                   + [f"{r[f's{p}'][i][j]:.5g}" for p in PARAMS])
        atomic_write(folder / f"{cell}.sens.csv", buf.getvalue())
        files.append(folder / f"{cell}.sens.csv")
    return files


def run(cells, corner: str, out: Path, work: Path, jobs=None, h=None, check_at=None, step_study=None,
        step_cells=None):
    """Characterise the base and stencil libraries (and the direct +-check ones, and the step
    study's) on one pool, then difference.  Returns the data for the report."""
    from epric.char import run as char
    h = dict(h or H)
    base = Corner.get(corner)
    if base.shift is not None:
        raise EpricError(f"sens-lib: the base corner must be unshifted, got {corner}")
    st = stencil(base, h)
    want = {"base": base, **st}
    direct = {}
    if check_at:
        for p in PARAMS:
            for s in (+1, -1):
                c = Corner.get(corner, shift=_vec(p, s * check_at[p]))
                direct[c.shift] = c
                want[("check", p, s)] = c
    steps = []
    for n, hh in enumerate(step_study or []):
        sst = stencil(base, hh)
        steps.append((hh, sst))
        want.update({("step", n, *k): c for k, c in sst.items()})
    scells = list(step_cells or cells)
    main = [c for k, c in want.items() if not (isinstance(k, tuple) and k[0] == "step")]
    corners = list({c.name: c for c in main}.values())
    summ = char.characterise(cells, corners, out, work, jobs=jobs)
    if steps:
        sc = list({c.name: c for k, c in want.items() if isinstance(k, tuple) and k[0] == "step"}.values())
        char.characterise(scells, sc, out, work, jobs=jobs)
    print(f"[sens-lib] {summ.line()}", file=sys.stderr)
    libs = _libs(cells, {k: c for k, c in want.items() if not (isinstance(k, tuple) and k[0] == "step")}, out)
    libs.update(_libs(scells, {k: c for k, c in want.items() if isinstance(k, tuple) and k[0] == "step"}, out))
    sens = sensitivities(libs["base"], {k: libs[k] for k in st}, h)
    files = write(sens, base.name, out, h)
    data = {"corner": base.name, "cells": list(cells), "h": {PNAMES[p]: h[p] for p in PARAMS},
            "d0": {PNAMES[p]: D0[p] for p in PARAMS}, "summary": summary(sens), "files": [str(f) for f in files],
            "char": summ.line()}
    if check_at:
        data["check"] = check(sens, libs["base"], {want[k].shift: libs[k] for k in want
                                                   if isinstance(k, tuple) and k[0] == "check"})
        data["check_at"] = {PNAMES[p]: check_at[p] for p in PARAMS}
    if steps:
        data["step_study"] = step_rows(sens, libs, steps, h)
        data["step_cells"] = scells
    return data, sens


def step_rows(sens_ref: dict, libs: dict, steps, h_ref: dict) -> list:
    """k at each half step against k at the default one: per parameter, the median and the 95th
    percentile of |k(h) - k(h_ref)| over every point at >= 10 % of its table's largest value."""
    rows = []
    for n, (hh, _sst) in enumerate(steps):
        pm = {k[2:]: v for k, v in libs.items() if isinstance(k, tuple) and k[:2] == ("step", n)}
        some = next(iter(pm.values()))
        s = sensitivities({k: v for k, v in libs["base"].items() if k in some}, pm, hh)
        row = {"h_vth_mV": hh["p"] * 1e3, "h_l_nm": hh["l"] * 1e9}
        for p in PARAMS:
            diffs = []
            for key, tabs in s.items():
                for t, r in tabs.items():
                    y0 = np.abs(np.array(r["value"]))
                    ok = y0 >= 0.1 * y0.max()
                    diffs += np.abs(np.array(r[f"k{p}"]) - np.array(sens_ref[key][t][f"k{p}"]))[ok].tolist()
            row[f"{p}_median"] = float(np.median(diffs))
            row[f"{p}_p95"] = float(np.percentile(diffs, 95))
        rows.append(row)
    return rows
