"""Normalised sensitivities kP, kN, kL by central differences (refs/000 eq. 2) and the angles
between the rings' sensitivity vectors (Table 2)."""
from __future__ import annotations

import csv
import io
import json
from dataclasses import asdict
from pathlib import Path
import numpy as np
from epric import EpricError
from epric.kit import atomic_write
from epric.monitor.rings import PARAMS, Setup, build_rings
from epric.monitor.freq import Point, STEPS_PER_STAGE, calibrate, frequencies


# ---------------------------------------------------------------------------------------------
# sensitivities
def stencil(base: Point, h: dict):
    pts = [base]
    for j, par in enumerate(PARAMS):
        for s in (+1, -1):
            d = [0.0, 0.0, 0.0]
            d[j] = s * h[par]
            pts.append(base.shifted(d))
    return pts


def sens_from(freqs: dict, base: Point, h: dict, d0: dict) -> dict:
    f0 = freqs[base]
    row = {"f0": f0}
    for j, par in enumerate(PARAMS):
        d = [0.0, 0.0, 0.0]
        d[j] = h[par]
        fp = freqs[base.shifted(d)]
        d[j] = -h[par]
        fm = freqs[base.shifted(d)]
        row[f"k{par}"] = d0[par] * (fp - fm) / (2 * h[par] * f0)
        # curvature: second difference, as the fraction of the first-order change over h
        row[f"c{par}"] = (fp - 2 * f0 + fm) / max(abs(fp - fm), 1e-30)
    return row


def sensitivities(rings: dict, base: dict, setup: Setup, workdir: Path, guess: dict, workers=None,
                  label="sens") -> dict:
    """{load: {'f0', 'kp', 'kn', 'kl', ...}} at base[load] (a Point)."""
    todo = {ld: stencil(base[ld], setup.h) for ld in rings}
    fr = frequencies(rings, todo, guess, workdir, workers, label)
    return {ld: sens_from(fr[ld], base[ld], setup.h, setup.d0) for ld in rings}


def run_sens(setup: Setup, loads, out: Path, workers=None):
    """Build, calibrate and difference every ring at the nominal point of the corner.
    Returns ({load: sens row incl. 'tmax'}, rings)."""
    from epric.kit import Corner
    vdd = Corner.get(setup.corner).vdd
    rings = build_rings(setup, loads, out / "rings")
    per = calibrate(rings, vdd, out / "work", workers)
    sens = sensitivities(rings, {ld: Point(vdd) for ld in loads}, setup, out / "work", per, workers)
    for ld in loads:
        sens[ld]["tmax"] = rings[ld].tmax
    return sens, rings


def step_study(setup: Setup, rings: dict, steps, out: Path, workers=None) -> list:
    """Sensitivities for several difference half-steps (Vth step, L step) at the nominal point."""
    from epric.kit import Corner
    import copy
    vdd = Corner.get(setup.corner).vdd
    rows = []
    todo = {ld: [] for ld in rings}
    setups = []
    for hv, hl in steps:
        s = copy.deepcopy(setup)
        s.h = {"p": hv, "n": hv, "l": hl}
        setups.append(s)
        for ld in rings:
            todo[ld] += stencil(Point(vdd), s.h)
    guess = {ld: 2 * r.stages * r.tmax * STEPS_PER_STAGE for ld, r in rings.items()}
    fr = frequencies(rings, todo, guess, out / "work", workers, "steps")
    for s in setups:
        rows.append({"h_vth": s.h["p"], "h_l": s.h["l"],
                     "rings": {ld: sens_from(fr[ld], Point(vdd), s.h, s.d0) for ld in rings}})
    return rows


def kmatrix(sens: dict, loads, d0: dict) -> np.ndarray:
    """Rows per ring: d(f/f0)/d(param) in 1/V, 1/V, 1/m (eq. 2 with the normalisation removed)."""
    return np.array([[sens[ld][f"k{p}"] / d0[p] for p in PARAMS] for ld in loads])


def angle_matrix(vectors: np.ndarray) -> np.ndarray:
    """Angle in degrees between every pair of rows (the paper's Table 2)."""
    v = np.asarray(vectors, dtype=float)
    n = np.linalg.norm(v, axis=1)
    if np.any(n == 0):
        raise EpricError("a sensitivity vector is zero; its angle is undefined")
    c = (v @ v.T) / np.outer(n, n)
    a = np.degrees(np.arccos(np.clip(c, -1.0, 1.0)))
    np.fill_diagonal(a, 0.0)
    return (a + a.T) / 2


# ---------------------------------------------------------------------------------------------
# files
def save_sens(path: Path, setup: Setup, sens: dict, extra: dict | None = None):
    data = {"setup": asdict(setup), "rings": sens, **(extra or {})}
    atomic_write(path, json.dumps(data, indent=1))
    buf = io.StringIO()
    w = csv.writer(buf)
    w.writerow(["ring", "f0_hz", "kp", "kn", "kl", "d0_vthp_V", "d0_vthn_V", "d0_l_m"])
    for ld, s in sens.items():
        w.writerow([ld, f"{s['f0']:.9g}", f"{s['kp']:.6g}", f"{s['kn']:.6g}", f"{s['kl']:.6g}",
                    setup.d0["p"], setup.d0["n"], setup.d0["l"]])
    atomic_write(path.with_suffix(".csv"), buf.getvalue())


def load_sens(path: Path):
    path = Path(path)
    if not path.is_file():
        raise EpricError(f"sensitivity file not found: {path} (run `epric sens` first)")
    try:
        data = json.loads(path.read_text())
        setup = Setup(**data["setup"])
        sens = data["rings"]
        for ld, s in sens.items():
            for k in ("f0", "kp", "kn", "kl"):
                float(s[k])
    except (ValueError, KeyError, TypeError) as e:
        raise EpricError(f"{path}: not an epric sensitivity file ({e})")
    return setup, sens, data


def table(sens: dict, setup: Setup) -> str:
    d0 = setup.d0
    lines = [f"{'ring':8} {'f0 [MHz]':>10} {'kP':>9} {'kN':>9} {'kL':>9}   "
             f"(D0Vthp {d0['p'] * 1e3:g} mV, D0Vthn {d0['n'] * 1e3:g} mV, D0L {d0['l'] * 1e9:g} nm)"]
    for ld, s in sens.items():
        lines.append(f"{ld:8} {s['f0'] / 1e6:10.3f} {s['kp']:+9.5f} {s['kn']:+9.5f} {s['kl']:+9.5f}")
    return "\n".join(lines)


def angle_table(names, a: np.ndarray) -> str:
    w = max(6, max(len(n) for n in names))
    lines = [" " * w + "".join(f"{n:>{w + 2}}" for n in names)]
    for n, row in zip(names, a):
        lines.append(f"{n:{w}}" + "".join(f"{x:>{w + 2}.1f}" for x in row))
    return "\n".join(lines)
