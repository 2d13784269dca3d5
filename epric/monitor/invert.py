"""dVthp, dVthn, dL from frequencies: eq. (3), re-linearised Newton-style; planted shifts."""
from __future__ import annotations

from pathlib import Path
import numpy as np
from epric import EpricError
from epric.monitor.rings import Setup, rings_for
from epric.monitor.freq import Point, expected_period, frequencies
from epric.monitor.sens import kmatrix, sens_from, stencil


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
    return invert_batch(setup, sens, {"": (meas, list(loads))}, iters, out, workers, log)[""]


def check_cases(sens: dict, cases: dict) -> list:
    """Every ring of every case has sensitivities and a measured frequency; returns the rings."""
    all_loads = []
    for name, (meas, loads) in cases.items():
        for ld in loads:
            if ld not in sens:
                raise EpricError(f"ring '{ld}' has no sensitivities in the file (have: {', '.join(sens)})")
            if ld not in meas:
                raise EpricError(f"ring '{ld}' has no measured frequency (have: {', '.join(meas)})")
            if ld not in all_loads:
                all_loads.append(ld)
    return all_loads


def invert_batch(setup: Setup, sens: dict, cases: dict, iters: int, out: Path, workers=None,
                 log=print) -> dict:
    """invert() for several frequency sets at once, every round's ngspice runs on one pool.
    cases: {name: (measured {ring: Hz}, rings)} -> {name: rounds}; each round holds x, the residual
    f(x)/f_meas - 1 per ring, the frequencies at x ('f') and, before the last round, the
    sensitivities at x ('sens', which the next round uses)."""
    from epric.kit import Corner
    vdd = Corner.get(setup.corner).vdd
    all_loads = check_cases(sens, cases)
    rings = rings_for(setup, sens, all_loads, out / "rings")
    # period guess per point: near the measured frequency of the case it belongs to
    near = {}
    guess = {ld: (lambda p, ld=ld: near.get((ld, p), 1.25 / sens[ld]["f0"])) for ld in all_loads}
    x = {c: np.zeros(3) for c in cases}
    cur = {c: {ld: dict(sens[ld]) for ld in loads} for c, (_, loads) in cases.items()}
    rounds = {c: [] for c in cases}
    for it in range(1, iters + 1):
        last = it == iters
        todo = {ld: [] for ld in all_loads}
        base = {}
        for c, (meas, loads) in cases.items():
            K = kmatrix(cur[c], loads, setup.d0)
            y = np.array([meas[ld] / cur[c][ld]["f0"] - 1 for ld in loads])
            x[c] = x[c] + solve(K, y)
            base[c] = Point(vdd).shifted(x[c])
            for ld in loads:
                pts = [base[c]] if last else stencil(base[c], setup.h)
                todo[ld] += pts
                near.update({(ld, p): 1.25 / meas[ld] for p in pts})
        fr = frequencies(rings, {ld: p for ld, p in todo.items() if p}, guess, out / "work", workers,
                         f"invert_{it}")
        for c, (meas, loads) in cases.items():
            f_at = {ld: fr[ld][base[c]] for ld in loads}
            rnd = {"round": it, "x": x[c].tolist(), "resid": {ld: f_at[ld] / meas[ld] - 1 for ld in loads},
                   "f": f_at}
            if not last:
                cur[c] = {ld: sens_from(fr[ld], base[c], setup.h, setup.d0) for ld in loads}
                rnd["sens"] = cur[c]
            rounds[c].append(rnd)
            xx = x[c]
            log(f"{c + ': ' if c else ''}round {it}: dVthp {xx[0] * 1e3:+8.3f} mV  dVthn {xx[1] * 1e3:+8.3f} mV  "
                f"dL {xx[2] * 1e9:+7.3f} nm   residual f/f_meas-1: "
                + ", ".join(f"{ld} {r:+.2e}" for ld, r in rnd["resid"].items()))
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


def plant(setup: Setup, sens: dict, loads, shifts, out: Path, workers=None, section: str | None = None,
          seed: int | None = None) -> list:
    """Frequencies of the rings with planted shifts [(dVthp V, dVthn V, dL m)], from ngspice with
    the same decks and time step as the sensitivities: the 'measured' side of a recovery check.
    section/seed: another model section (a process corner, or mos_tt_stat with a seed: one chip)."""
    from epric.kit import Corner
    vdd = Corner.get(setup.corner).vdd
    rings = rings_for(setup, sens, loads, out / "rings" / (section or "model") / str(seed or 0), section, seed)
    pts = [Point(vdd).shifted(x) for x in shifts]
    guess = {ld: (lambda p, ld=ld: expected_period(sens[ld], (p.dvp, p.dvn, p.dl), setup.d0)) for ld in loads}
    fr = frequencies(rings, {ld: pts for ld in loads}, guess, out / "work", workers, "plant")
    return [{ld: fr[ld][p] for ld in loads} for p in pts]
