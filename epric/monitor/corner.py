"""Which cornerMOSlv corner a chip is, from its ring frequencies alone (refs/000 sections 2.3, 3).

- Corner *positions*: each process corner (tt, ss, ff, sf, fs) as a point (dVthp, dVthn, dL)
  relative to tt, measured on devices like a process-control monitor (PCM): one NMOS and one PMOS
  of the ring's stage cell, with the monitor's own shift hooks (templates/corner_devices.sp).
  dVthp, dVthn are the shifts of the constant-current threshold (100 nA x W/L, |Vds| = VDD) at the
  corner against tt; dL is the drawn-length change that, together with those threshold shifts,
  gives the tt devices the corner's saturation current (geometric mean of NMOS and PMOS Idsat).
  Solved by Newton on the three equations with the tt devices shifted (no ring involved).
- *Estimate*: the monitor's iterative inversion of eq. (3) (`invert`) from the measured frequencies.
- *Naming*: the nearest corner in the (dVthp, dVthn, dL) space with each axis divided by the
  corners' own excursion on it (the largest |position| over the corners on that axis), so one unit
  is "as far as the farthest corner lies from tt" on every axis.  Confidence: the second-nearest
  corner's distance and the margin between the two.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from epric import EpricError
from epric import kit
from epric.kit import Corner
from epric.monitor.rings import Setup, rings_for
from epric.monitor.freq import Point, expected_period, frequencies
from epric.spice.run import Job, fill, fmt, run_jobs, template

CORNERS = ("tt", "ss", "ff", "sf", "fs")
I_CRIT = 100e-9          # constant-current threshold: 100 nA x W/L
DEV_H = (0.005, 0.005, 0.5e-9)   # finite-difference steps of the position solve
DEV_ITERS = 4


def section_of(corner: str) -> str:
    if corner not in CORNERS:
        raise EpricError(f"unknown corner '{corner}' (known: {', '.join(CORNERS)})")
    return f"mos_{corner}"


# ---------------------------------------------------------------------------------------------
# device-level corner positions
def _stage_devices(cell: str):
    sub = kit.get_cell(cell)
    from epric.units import spice_number
    n = next((m for m in sub.devices if m.kind == "n"), None)
    p = next((m for m in sub.devices if m.kind == "p"), None)
    if n is None or p is None:
        raise EpricError(f"cell {cell}: needs an NMOS and a PMOS for the device positions")
    return ((spice_number(n.params["w"]), spice_number(n.params["l"])),
            (spice_number(p.params["w"]), spice_number(p.params["l"])))


def device_metrics(setup: Setup, todo: dict, out: Path, workers=None) -> dict:
    """todo: {(section, seed or None): [x (dvp, dvn, dl)]} -> {(section, seed): {x: [vtp, vtn,
    ln Idsat_p, ln Idsat_n]}} from ngspice at the setup's V/T."""
    corner = Corner.get(setup.corner)
    (wn, ln), (wp, lp) = _stage_devices(setup.cell)
    step = 0.001
    jobs, index = [], []
    for (section, seed), xs in todo.items():
        xs = list(dict.fromkeys(tuple(float(v) for v in x) for x in xs))
        blocks, ids = [], []
        for k, x in enumerate(xs):
            blocks.append(fill(template("corner_devices_point.sp"), ID=f"q{k}", DVP=fmt(x[0]), DVN=fmt(x[1]),
                               DL=fmt(x[2]), VDD=fmt(corner.vdd), STEP=fmt(step),
                               ICN=fmt(I_CRIT * wn / (ln + x[2])), ICP=fmt(I_CRIT * wp / (lp + x[2]))))
            ids += [f"q{k}n", f"q{k}p"]
        deck = fill(template("corner_devices.sp"), SECTION=section, TEMP=fmt(corner.temp), VDD=fmt(corner.vdd),
                    CELL=setup.cell, WN=fmt(wn), WP=fmt(wp), LN=fmt(ln), LP=fmt(lp),
                    SEED=(f".option seed={int(seed)}" if seed is not None else "* (no statistical draw)"),
                    POINTS="\n".join(blocks))
        tag = section + (f"_seed{seed}" if seed is not None else "")
        jobs.append(Job(deck, Path(out) / f"devices_{tag}.sp", f"corner devices {tag}", ids, 2))
        index.append(((section, seed), xs))
    res = run_jobs(jobs, workers, f"corner devices ({len(jobs)} decks)")
    outd = {}
    for r, (key, xs) in zip(res, index):
        d = {}
        for k, x in enumerate(xs):
            vn, idn = r.rows[f"q{k}n"]
            vp, idp = r.rows[f"q{k}p"]
            if idn <= 0 or idp <= 0:
                raise EpricError(f"corner devices {key}: non-positive saturation current; deck {r.job.path}")
            d[x] = [abs(vp), abs(vn), float(np.log(idp)), float(np.log(idn))]
        outd[key] = d
    return outd


def _g(m):
    """The three matched quantities: Vthp, Vthn, mean ln Idsat."""
    return np.array([m[0], m[1], 0.5 * (m[2] + m[3])])


def device_positions(setup: Setup, out: Path, workers=None, sources: dict | None = None) -> dict:
    """{label: {'x': [dVthp, dVthn, dL], 'vth': [Vthp, Vthn], 'idsat': [Idp, Idn]}} (V, V, m, A) for
    each source {label: (section, seed or None)} (default: the five corners).  Newton on
    g(x) = g(source) with the tt devices shifted (Jacobian by finite differences at tt)."""
    sources = sources or {c: (section_of(c), None) for c in CORNERS}
    tt = ("mos_tt", None)
    zero = (0.0, 0.0, 0.0)
    steps = [tuple(DEV_H[j] if i == j else 0.0 for i in range(3)) for j in range(3)]
    todo = {tt: [zero] + steps}
    for key in sources.values():
        todo.setdefault(tuple(key), []).append(zero)
    m = device_metrics(setup, todo, out, workers)
    g0 = _g(m[tt][zero])
    J = np.column_stack([(_g(m[tt][s]) - g0) / DEV_H[j] for j, s in enumerate(steps)])
    raw = {c: m[tuple(key)][zero] for c, key in sources.items()}
    target = {c: _g(raw[c]) for c in sources}
    x = {c: np.zeros(3) for c in sources}
    moving = [c for c, key in sources.items() if tuple(key) != tt]
    for _ in range(DEV_ITERS if moving else 0):
        for c in moving:
            x[c] = x[c] + np.linalg.solve(J, target[c] - _g(m[tt].get(tuple(x[c]), m[tt][zero])))
        for key, d in device_metrics(setup, {tt: [tuple(x[c]) for c in moving]}, out, workers).items():
            m.setdefault(key, {}).update(d)
    res = {}
    for c in sources:
        gx = _g(m[tt][tuple(x[c])])
        res[c] = {"x": x[c].tolist(), "vth": raw[c][:2], "idsat": [float(np.exp(raw[c][2])), float(np.exp(raw[c][3]))],
                  "fit_resid": (gx - target[c]).tolist()}
    return res


# ---------------------------------------------------------------------------------------------
# naming
def scales(positions: dict) -> np.ndarray:
    """Per axis, the corners' own excursion: the largest |position| over the corners."""
    s = np.max(np.abs([positions[c]["x"] for c in positions]), axis=0)
    if np.any(s <= 0):
        raise EpricError("corner positions span no range on some axis; cannot normalise distances")
    return s


def name(x, positions: dict) -> dict:
    """Nearest corner to estimate x (V, V, m) in the normalised space, with every distance."""
    s = scales(positions)
    d = {c: float(np.linalg.norm((np.asarray(x) - np.asarray(p["x"])) / s)) for c, p in positions.items()}
    order = sorted(d, key=d.get)
    return {"corner": order[0], "distance": d[order[0]], "second": order[1], "second_distance": d[order[1]],
            "margin": d[order[1]] - d[order[0]], "distances": d}


# ---------------------------------------------------------------------------------------------
# ring frequencies at corners and chips
def corner_freqs(setup: Setup, sens: dict, loads, sources: dict, out: Path, workers=None,
                 near: dict | None = None) -> dict:
    """sources: {label: (section, seed or None)} -> {label: {ring: Hz}}: the monitor's own decks and
    time step (the tt sensitivity file's), at the setup's V/T, with another model section.
    near: {label: x} expected positions (the device ones) for the run-length guess only."""
    vdd = Corner.get(setup.corner).vdd
    rings, todo, guess = {}, {}, {}
    for label, (section, seed) in sources.items():
        rr = rings_for(setup, sens, loads, Path(out) / "rings" / label, section, seed)
        for ld, r in rr.items():
            key = f"{label}/{ld}"
            rings[key] = r
            todo[key] = [Point(vdd)]
            guess[key] = expected_period(sens[ld], (near or {}).get(label, (0, 0, 0)), setup.d0, 1.3)
    fr = frequencies(rings, todo, guess, Path(out) / "work", workers, "corner frequencies")
    res = {label: {} for label in sources}
    for key, v in fr.items():
        label, ld = key.split("/", 1)
        res[label][ld] = v[Point(vdd)]
    return res


def predict(setup: Setup, sens: dict, loads, estimates: dict, out: Path, workers=None) -> dict:
    """Frequencies of `loads` on the tt model shifted to each estimate: {name: {ring: Hz}}."""
    vdd = Corner.get(setup.corner).vdd
    rings = rings_for(setup, sens, loads, Path(out) / "rings")
    pts = {n: Point(vdd).shifted(x) for n, x in estimates.items()}
    guess = {ld: (lambda p, ld=ld: expected_period(sens[ld], (p.dvp, p.dvn, p.dl), setup.d0)) for ld in loads}
    fr = frequencies(rings, {ld: list(pts.values()) for ld in loads}, guess, Path(out) / "work", workers, "predict")
    return {n: {ld: fr[ld][p] for ld in loads} for n, p in pts.items()}


def noise_names(rounds: list, meas: dict, loads, sens: dict, d0: dict, positions: dict, sigma: float,
                draws: int, seed: int) -> dict:
    """How often the corner is named right when every ring's frequency carries Gaussian noise of
    relative sigma: each noisy set is solved by one more Newton step of eq. (3) from the noise-free
    estimate (its frequencies and the sensitivities of the round before, as `invert` uses them)."""
    from epric.monitor.invert import solve
    from epric.monitor.sens import kmatrix
    k_rows = rounds[-2]["sens"] if len(rounds) > 1 else sens
    K = kmatrix(k_rows, loads, d0)
    x0 = np.array(rounds[-1]["x"])
    f_at = rounds[-1]["f"]
    rng = np.random.default_rng(seed)
    xs, names = [], []
    for _ in range(draws):
        fm = {ld: meas[ld] * (1 + sigma * rng.standard_normal()) for ld in loads}
        x = x0 + solve(K, np.array([fm[ld] / f_at[ld] - 1 for ld in loads]))
        xs.append(x.tolist())
        names.append(name(x, positions)["corner"])
    return {"x": xs, "names": names}


def run_corner(setup: Setup, sens: dict, meas: dict, loads, iters: int, out: Path, workers=None,
               log=print) -> dict:
    """`epric corner`: the iterative estimate from `meas`, the device positions of the five corners
    and the nearest corner with its distance and the second-nearest (confidence)."""
    from epric.monitor.invert import check_cases, invert
    check_cases(sens, {"": (meas, list(loads))})       # before any simulation
    pos = device_positions(setup, Path(out) / "devices", workers)
    rounds = invert(setup, sens, meas, loads, iters, Path(out) / "invert", workers, log)
    return {"rings": list(loads), "meas": meas, "rounds": rounds, "positions": pos,
            "scales": scales(pos).tolist(), "naming": name(rounds[-1]["x"], pos)}


def section_seed(process: str, seed):
    """--process tt|ss|ff|sf|fs|stat and --seed -> (cornerMOSlv section, seed or None)."""
    if process == "stat":
        if seed is None:
            raise EpricError("--process stat needs --seed N (one chip of mos_tt_stat per seed)")
        return "mos_tt_stat", int(seed)
    if seed is not None:
        raise EpricError(f"--seed applies to --process stat only (got --process {process})")
    return section_of(process), None
