"""Ring-oscillator process monitor (refs/000: Mahfuzul, Tsuchiya, Kobayashi, Onodera).

    df/f0 = kP dVthp/D0Vthp + kN dVthn/D0Vthn + kL dL/D0L                     (eq. 2)
    (dVthp, dVthn, dL) = K^-1 (df1/f01, df2/f02, df3/f03)                     (eq. 3)

Every frequency comes from ngspice on the rings of `epric ring` (same cells, same wire RC), with
the ring's cells rewritten so that
  - each NMOS gate is fed through a series source of dvn (the device sees V(g) - dvn, i.e. its
    threshold raised by dvn), each PMOS gate through one of dvp (sees V(g) + dvp: |Vthp| + dvp);
  - each transistor's drawn length l becomes l + dl.
Pass transistors and the enable NAND stage are shifted like every other device.  Sign convention:
a positive dVthp / dVthn is a *larger* threshold magnitude (a slower device), as in the paper's
Table 1, where the standard ring has kP, kN, kL < 0.

Sensitivities are central differences of the frequency at a base point (the nominal process, or
the current estimate when `invert` re-linearises).  `invert` solves eq. (3) (least squares for more
than three rings) and then iterates Newton-style: frequencies and sensitivities from ngspice at
the current estimate, solve for the remaining correction.
"""
from __future__ import annotations

import csv
import io
import json
import math
from dataclasses import dataclass, field, asdict
from pathlib import Path

import numpy as np

from . import EpricError, kit
from .kit import atomic_write
from .units import spice_number
from .spice.run import Job, fill, fmt, run_jobs, template, default_jobs

PARAMS = ("p", "n", "l")                 # dVthp [V], dVthn [V], dL [m]
PNAMES = {"p": "dVthp", "n": "dVthn", "l": "dL"}
K1, K2 = 3, 8                            # rising crossings whose distance / 5 is the period

# Normalisation steps of eq. (2) (README "Process monitor" gives the reason for each default):
D0_VTH = 0.010      # 10 mV: k is the fractional frequency change per 10 mV of |Vth|
D0_L = 1.0e-9       # 1 nm of drawn length (0.77 % of the kit's 130 nm)
# central-difference half steps (step-size study in reports/monitor_tt.md)
H_VTH = 0.005
H_L = 0.5e-9


@dataclass
class Setup:
    """What defines the monitor rings; stored in the sensitivity file so invert rebuilds them."""
    corner: str = "tt"
    stages: int = 11
    cell: str = "sg13g2_inv_1"
    wire: str = "met2:10um"
    d0: dict = field(default_factory=lambda: {"p": D0_VTH, "n": D0_VTH, "l": D0_L})
    h: dict = field(default_factory=lambda: {"p": H_VTH, "n": H_VTH, "l": H_L})
    ring_options: dict = field(default_factory=dict)


# ---------------------------------------------------------------------------------------------
# cell rewrite and decks
def shift_subckt(sub: kit.Subckt) -> str:
    """The subcircuit with a gate source per transistor (dvn / dvp) and l -> l + dl."""
    lines = [f".subckt {sub.name} {' '.join(sub.ports)}",
             f"* {sub.name} rewritten by epric monitor: gate sources dvn/dvp, l + dl"]
    if not sub.devices:
        raise EpricError(f"cell {sub.name}: no sg13_lv_nmos/pmos transistors to shift")
    for m in sub.devices:
        gi = f"g_{m.name}"
        par = dict(m.params)
        if "l" not in par:
            raise EpricError(f"cell {sub.name}, transistor {m.name}: no drawn length 'l'")
        par["l"] = "{" + f"{spice_number(par['l']):.6g}+dl" + "}"
        ptxt = " ".join(f"{k}={v}" for k, v in par.items())
        if m.kind == "n":   # V(g) - V(gi) = dvn: the device sees its gate lowered by dvn
            lines.append(f"V{m.name} {m.g} {gi} {{dvn}}")
        else:               # V(gi) - V(g) = dvp: the PMOS sees its gate raised by dvp
            lines.append(f"V{m.name} {gi} {m.g} {{dvp}}")
        lines.append(f"{m.name} {m.d} {gi} {m.s} {m.b} sg13_lv_{m.kind}mos {ptxt}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


@dataclass
class MonRing:
    load: str
    design: str
    folder: Path
    deck_head: str     # the monitor deck up to the point list (filled template)
    probe: str
    stages: int
    tmax: float | None = None   # fixed per ring (calibrate()), the same for every point


def build_rings(setup: Setup, loads, out: Path) -> dict:
    """Build each ring with `epric ring` (files in out/<load>/) and its shifted-cell netlist."""
    from . import ring
    from .char import Corner
    corner = Corner.get(setup.corner)
    o = ring.Options(**setup.ring_options) if setup.ring_options else ring.Options()
    rings = {}
    kit_cells = kit.read_subckts()
    for load in loads:
        folder = Path(out) / load
        r = ring.build(setup.stages, setup.cell, load, setup.wire, folder, o, corner)
        subs = dict(kit_cells)
        if ".subckt" in r.cells_spice.read_text():   # derived stage cells (not for std)
            subs.update(kit.read_subckts(r.cells_spice))
        missing = [c for c in r.cells if c not in subs]
        if missing:
            raise EpricError(f"ring {r.design}: cells without a netlist: {', '.join(missing)}")
        shifted = folder / f"{r.design}_shifted.spice"
        atomic_write(shifted, f"* epric monitor: cells of {r.design} with Vth/L shift hooks (generated)\n"
                     + "\n".join(shift_subckt(subs[c]) for c in r.cells))
        head = fill(template("monitor.sp"), DESIGN=r.design, STAGES=setup.stages, LOAD=load,
                    WIRE=setup.wire, CORNER=corner.name, TEMP=fmt(corner.temp), VDD=fmt(corner.vdd),
                    SECTION=corner.section, SHIFTNET=shifted.resolve(), INSTANCES=r.instances, RC=r.rc,
                    K1=K1, K2=K2, POINTS="%%POINTS%%")
        rings[load] = MonRing(load, r.design, folder, head, r.probe, setup.stages)
    return rings


def rings_for(setup: Setup, sens: dict, loads, out: Path) -> dict:
    """The rings of a sensitivity file, rebuilt with the time step stored in it."""
    rings = build_rings(setup, loads, out)
    for ld in loads:
        rings[ld].tmax = float(sens[ld]["tmax"])
    return rings


# ---------------------------------------------------------------------------------------------
# frequencies from ngspice
@dataclass(frozen=True)
class Point:
    vdd: float
    dvp: float = 0.0
    dvn: float = 0.0
    dl: float = 0.0

    def shifted(self, x):
        return Point(self.vdd, self.dvp + x[0], self.dvn + x[1], self.dl + x[2])


TEN = 50e-12
STEPS_PER_STAGE = 20   # maximum time step = stage delay / this (step study in the report)


def _point_block(pid, p: Point, ring: MonRing, period_guess: float):
    tmax = ring.tmax or period_guess / (2 * ring.stages * STEPS_PER_STAGE)
    tstop = TEN + 50e-12 + (K2 + 2) * period_guess
    return fill(template("monitor_point.sp"), ID=pid, VDD=fmt(p.vdd), DVP=fmt(p.dvp), DVN=fmt(p.dvn),
                DL=fmt(p.dl), TSTEP=fmt(tmax), TSTOP=fmt(tstop), TMAX=fmt(tmax), PROBE=ring.probe,
                VMID=fmt(p.vdd / 2), K1=K1, K2=K2, TWIN=fmt(tstop / 2))


def frequencies(rings: dict, todo: dict, guess: dict, workdir: Path, workers=None, label="monitor"):
    """todo: {load: [Point]} -> {load: {Point: f_Hz}}.  guess: {load: period guess s}.
    A point whose 13th crossing lies beyond its run is re-run with a run twice as long (at most
    three times); a failed run, a missing measure or a swing under 80 % VDD is an error."""
    workers = workers or default_jobs()
    out = {ld: {} for ld in todo}
    pending = {ld: list(dict.fromkeys(pts)) for ld, pts in todo.items() if pts}
    stretch = {ld: {p: 1.0 for p in pts} for ld, pts in pending.items()}
    for attempt in range(4):
        njobs = sum(len(v) for v in pending.values())
        if not njobs:
            break
        jobs, index = [], []
        per = max(1, math.ceil(njobs / (2 * workers)))
        for ld, pts in pending.items():
            ring = rings[ld]
            for c in range(0, len(pts), per):
                chunk = pts[c:c + per]
                blocks, ids = [], []
                for k, p in enumerate(chunk):
                    pid = f"p{k}"
                    blocks.append(_point_block(pid, p, ring, guess[ld] * stretch[ld][p] *
                                               max(1.0, (1.2 / p.vdd) ** 3)))
                    ids.append(pid)
                deck = ring.deck_head.replace("%%POINTS%%", "\n".join(blocks))
                path = Path(workdir) / ld / f"{label}_{attempt}_{len(jobs)}.sp"
                jobs.append(Job(deck, path, f"monitor ring {ring.design}, points {chunk}",
                                [], 4))
                index.append((ld, chunk, ids))
        res = run_jobs(jobs, workers, f"{label} ({njobs} ring runs)")
        nxt = {}
        for r, (ld, chunk, ids) in zip(res, index):
            for pid, p in zip(ids, chunk):
                vals = r.rows.get(pid)
                if vals is None or len(vals) != 4:
                    raise EpricError(f"monitor ring {rings[ld].design}: no result for {p}; deck {r.job.path}")
                t1, t2, vmin, vmax = vals
                if t2 == -1 or t1 == -1:
                    if attempt == 3:
                        raise EpricError(f"monitor ring {rings[ld].design} at {p}: fewer than {K2} "
                                         f"periods after 8x the expected run; deck {r.job.path}")
                    nxt.setdefault(ld, []).append(p)
                    stretch[ld][p] *= 2
                    continue
                if vmin == -1 or vmax == -1:
                    raise EpricError(f"monitor ring {rings[ld].design} at {p}: swing measure failed; "
                                     f"deck {r.job.path}")
                if vmax - vmin < 0.8 * p.vdd:
                    raise EpricError(f"monitor ring {rings[ld].design} at {p}: swing {vmax - vmin:.3f} V "
                                     f"< 80 % of VDD; deck {r.job.path}")
                out[ld][p] = (K2 - K1) / (t2 - t1)
        pending = nxt
    return out


def calibrate(rings: dict, vdd: float, workdir: Path, workers=None) -> dict:
    """One nominal run per ring fixes its maximum time step (period / (2 N STEPS_PER_STAGE)) for
    every later point: ngspice's period depends on the step by ~0.2 % (step study in the report),
    so measured and model frequencies must share it.  Returns {load: nominal period}."""
    guess = {ld: nominal_guess(ld, r.stages) for ld, r in rings.items()}
    for r in rings.values():
        r.tmax = None
    fr = frequencies(rings, {ld: [Point(vdd)] for ld in rings}, guess, workdir, workers, "calibrate")
    per = {ld: 1.0 / fr[ld][Point(vdd)] for ld in rings}
    for ld, r in rings.items():
        r.tmax = float(f"{per[ld] / (2 * r.stages * STEPS_PER_STAGE):.4g}")
    return per


def nominal_guess(load: str, stages: int) -> float:
    """A generous period guess before any run (pass rings ~6x slower than std); the run is
    re-tried longer if it was not enough."""
    slow = {"npass": 8, "ppass": 8}.get(load, 2)
    return 2 * stages * 60e-12 * slow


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
    from .char import Corner
    vdd = Corner.get(setup.corner).vdd
    rings = build_rings(setup, loads, out / "rings")
    per = calibrate(rings, vdd, out / "work", workers)
    sens = sensitivities(rings, {ld: Point(vdd) for ld in loads}, setup, out / "work", per, workers)
    for ld in loads:
        sens[ld]["tmax"] = rings[ld].tmax
    return sens, rings


def step_study(setup: Setup, rings: dict, steps, out: Path, workers=None) -> list:
    """Sensitivities for several difference half-steps (Vth step, L step) at the nominal point."""
    from .char import Corner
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


def read_freqs(path: Path) -> dict:
    """`ring,freq_hz` CSV -> {ring: Hz}.  Any malformed line is an error naming the line."""
    path = Path(path)
    if not path.is_file():
        raise EpricError(f"frequency file not found: {path}")
    out = {}
    lines = path.read_text().splitlines()
    if not lines or [x.strip() for x in lines[0].split(",")] != ["ring", "freq_hz"]:
        raise EpricError(f"{path}:1: header must be 'ring,freq_hz'")
    for no, ln in enumerate(lines[1:], 2):
        if not ln.strip() or ln.lstrip().startswith("#"):
            continue
        tok = [x.strip() for x in ln.split(",")]
        if len(tok) != 2 or not tok[0]:
            raise EpricError(f"{path}:{no}: expected 'ring,freq_hz', got '{ln}'")
        try:
            f = float(tok[1])
        except ValueError:
            raise EpricError(f"{path}:{no}: frequency '{tok[1]}' of ring {tok[0]} is not a number")
        if not (f > 0 and math.isfinite(f)):
            raise EpricError(f"{path}:{no}: frequency of ring {tok[0]} must be positive, got {tok[1]}")
        if tok[0] in out:
            raise EpricError(f"{path}:{no}: ring {tok[0]} given twice")
        out[tok[0]] = f
    return out


# ---------------------------------------------------------------------------------------------
# inversion
def solve(K: np.ndarray, y: np.ndarray) -> np.ndarray:
    """eq. (3): x = K^-1 y, least squares when K has more rows than columns."""
    if K.shape[0] < 3:
        raise EpricError(f"{K.shape[0]} rings give {K.shape[0]} equations for 3 unknowns; need >= 3")
    if K.shape[0] == 3:
        return np.linalg.solve(K, y)
    return np.linalg.lstsq(K, y, rcond=None)[0]


def invert(setup: Setup, sens: dict, meas: dict, loads, iters: int, out: Path, workers=None,
           log=print) -> list:
    """Newton iterations of eq. (3).  Round 1 uses the stored nominal sensitivities; round k>1
    re-simulates frequency and sensitivities at the estimate of round k-1.  Returns one dict per
    round: estimate x (V, V, m), the ngspice frequency error of every ring at that estimate."""
    from .char import Corner
    vdd = Corner.get(setup.corner).vdd
    for ld in loads:
        if ld not in sens:
            raise EpricError(f"ring '{ld}' has no sensitivities in the file (have: {', '.join(sens)})")
        if ld not in meas:
            raise EpricError(f"ring '{ld}' has no measured frequency (have: {', '.join(meas)})")
    rings = rings_for(setup, sens, loads, out / "rings")
    guess = {ld: 1.0 / sens[ld]["f0"] for ld in loads}
    x = np.zeros(3)
    cur = {ld: dict(sens[ld]) for ld in loads}
    rounds = []
    for it in range(1, iters + 1):
        K = kmatrix(cur, loads, setup.d0)
        y = np.array([meas[ld] / cur[ld]["f0"] - 1 for ld in loads])
        x = x + solve(K, y)
        base = Point(vdd).shifted(x)
        last = it == iters
        if last:
            fr = frequencies(rings, {ld: [base] for ld in loads}, guess, out / "work", workers,
                             f"invert_{it}")
            f_at = {ld: fr[ld][base] for ld in loads}
        else:
            cur = sensitivities(rings, {ld: base for ld in loads}, setup, out / "work", guess, workers,
                                f"invert_{it}")
            f_at = {ld: cur[ld]["f0"] for ld in loads}
        resid = {ld: f_at[ld] / meas[ld] - 1 for ld in loads}
        rounds.append({"round": it, "x": x.tolist(), "resid": resid})
        log(f"round {it}: dVthp {x[0] * 1e3:+8.3f} mV  dVthn {x[1] * 1e3:+8.3f} mV  "
            f"dL {x[2] * 1e9:+7.3f} nm   residual f/f_meas-1: "
            + ", ".join(f"{ld} {r:+.2e}" for ld, r in resid.items()))
    return rounds


def inflation(sens: dict, loads, d0: dict, err: float = 0.01) -> dict:
    """Linear estimate error (V, V, m) when one ring's frequency is off by `err`, per ring."""
    K = kmatrix(sens, loads, d0)
    out = {}
    for i, ld in enumerate(loads):
        y = np.zeros(len(loads))
        y[i] = err
        out[ld] = solve(K, y).tolist()
    return out


# ---------------------------------------------------------------------------------------------
# alpha-power law (eq. 1) as a cross-check
def alpha_model(vdd, dvp, dvn, amp, r, vtp, vtn, alpha):
    """f = amp / VDD / (1/(r (VDD - Vtp - dVthp)^a) + 1/((VDD - Vtn - dVthn)^a)); eq. (1) with the
    constants mu Cox / (N C_L L Wn) in amp and Wp/Wn (and the mobility ratio) in r."""
    gp = np.clip(vdd - vtp - dvp, 1e-3, None) ** alpha
    gn = np.clip(vdd - vtn - dvn, 1e-3, None) ** alpha
    return amp / vdd / (1 / (r * gp) + 1 / gn)


def alpha_points(vdd: float):
    pts = [Point(v) for v in (vdd - 0.2, vdd - 0.1, vdd, vdd + 0.1, vdd + 0.2)]
    for d in (-0.04, -0.02, 0.02, 0.04):
        pts += [Point(vdd, dvp=d), Point(vdd, dvn=d)]
    return pts


def alpha_fit(freqs: dict, vdd: float, f0: float):
    """lmfit of eq. (1) over VDD and Vth shifts; weights 1/f (relative residuals); Vt and alpha
    bounded (they are strongly correlated, KIT-FACTS).  Returns fitted values and the rms/max
    relative residual, and the model's kP, kN at the nominal point."""
    import lmfit
    pts = list(freqs)
    V = np.array([p.vdd for p in pts])
    P = np.array([p.dvp for p in pts])
    N = np.array([p.dvn for p in pts])
    F = np.array([freqs[p] for p in pts])
    m = lmfit.Model(alpha_model, independent_vars=["vdd", "dvp", "dvn"])
    pars = m.make_params(amp=f0, r=1.0, vtp=0.35, vtn=0.35, alpha=1.3)
    pars["amp"].set(min=0)
    pars["r"].set(min=0.05, max=20)
    pars["vtp"].set(min=0.05, max=0.7)
    pars["vtn"].set(min=0.05, max=0.7)
    pars["alpha"].set(min=0.8, max=2.0)
    res = m.fit(F, pars, vdd=V, dvp=P, dvn=N, weights=1.0 / F)
    v = {k: res.params[k].value for k in ("amp", "r", "vtp", "vtn", "alpha")}
    rel = (res.best_fit - F) / F
    h = 1e-4
    fm = alpha_model(vdd, 0, 0, **v)
    kp = (alpha_model(vdd, h, 0, **v) - alpha_model(vdd, -h, 0, **v)) / (2 * h * fm)
    kn = (alpha_model(vdd, 0, h, **v) - alpha_model(vdd, 0, -h, **v)) / (2 * h * fm)
    return {**v, "rms": float(np.sqrt(np.mean(rel ** 2))), "max": float(np.max(np.abs(rel))),
            "dkp_dv": float(kp), "dkn_dv": float(kn), "npoints": len(F),
            "stderr_alpha": res.params["alpha"].stderr}


def run_alpha(setup: Setup, rings: dict, sens: dict, out: Path, workers=None) -> dict:
    """Frequencies over VDD (+-0.2 V) and Vthp/Vthn shifts (+-40 mV) per ring, eq. (1) fitted;
    the fit's kP, kN beside the central-difference ones."""
    from .char import Corner
    vdd = Corner.get(setup.corner).vdd
    pts = alpha_points(vdd)
    guess = {ld: 1.0 / sens[ld]["f0"] for ld in rings}
    fr = frequencies(rings, {ld: pts for ld in rings}, guess, out / "work", workers, "alpha")
    res = {}
    for ld in rings:
        fit = alpha_fit(fr[ld], vdd, sens[ld]["f0"])
        fit["kp_fit"] = fit["dkp_dv"] * setup.d0["p"]
        fit["kn_fit"] = fit["dkn_dv"] * setup.d0["n"]
        fit["kp_sim"], fit["kn_sim"] = sens[ld]["kp"], sens[ld]["kn"]
        fit["data"] = [[p.vdd, p.dvp, p.dvn, f] for p, f in fr[ld].items()]
        res[ld] = fit
    return res


def table(sens: dict, setup: Setup) -> str:
    d0 = setup.d0
    lines = [f"{'ring':6} {'f0 [MHz]':>10} {'kP':>9} {'kN':>9} {'kL':>9}   "
             f"(D0Vthp {d0['p'] * 1e3:g} mV, D0Vthn {d0['n'] * 1e3:g} mV, D0L {d0['l'] * 1e9:g} nm)"]
    for ld, s in sens.items():
        lines.append(f"{ld:6} {s['f0'] / 1e6:10.3f} {s['kp']:+9.5f} {s['kn']:+9.5f} {s['kl']:+9.5f}")
    return "\n".join(lines)


def angle_table(names, a: np.ndarray) -> str:
    w = max(6, max(len(n) for n in names))
    lines = [" " * w + "".join(f"{n:>{w + 2}}" for n in names)]
    for n, row in zip(names, a):
        lines.append(f"{n:{w}}" + "".join(f"{x:>{w + 2}.1f}" for x in row))
    return "\n".join(lines)


def plant(setup: Setup, sens: dict, loads, shifts, out: Path, workers=None) -> list:
    """Frequencies of the rings with planted shifts [(dVthp V, dVthn V, dL m)], from ngspice with
    the same decks and time step as the sensitivities: the 'measured' side of a recovery check."""
    from .char import Corner
    vdd = Corner.get(setup.corner).vdd
    rings = rings_for(setup, sens, loads, out / "rings")
    pts = [Point(vdd).shifted(x) for x in shifts]
    guess = {ld: 1.0 / sens[ld]["f0"] for ld in loads}
    fr = frequencies(rings, {ld: pts for ld in loads}, guess, out / "work", workers, "plant")
    return [{ld: fr[ld][p] for ld in loads} for p in pts]


def write_freqs(path: Path, freqs: dict, comment: str = ""):
    lines = ["ring,freq_hz"] + ([f"# {comment}"] if comment else []) + \
            [f"{ld},{f:.10g}" for ld, f in freqs.items()]
    atomic_write(Path(path), "\n".join(lines) + "\n")
