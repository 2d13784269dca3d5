"""dVthp, dVthn, dL from frequencies: eq. (3), re-linearised Newton-style; planted shifts."""
from __future__ import annotations

from pathlib import Path
import numpy as np
from epric import EpricError
from epric.monitor.rings import Setup, rings_for
from epric.monitor.freq import Point, frequencies
from epric.monitor.sens import kmatrix, sensitivities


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
    from epric.kit import Corner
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


def plant(setup: Setup, sens: dict, loads, shifts, out: Path, workers=None) -> list:
    """Frequencies of the rings with planted shifts [(dVthp V, dVthn V, dL m)], from ngspice with
    the same decks and time step as the sensitivities: the 'measured' side of a recovery check."""
    from epric.kit import Corner
    vdd = Corner.get(setup.corner).vdd
    rings = rings_for(setup, sens, loads, out / "rings")
    pts = [Point(vdd).shifted(x) for x in shifts]
    guess = {ld: 1.0 / sens[ld]["f0"] for ld in loads}
    fr = frequencies(rings, {ld: pts for ld in loads}, guess, out / "work", workers, "plant")
    return [{ld: fr[ld][p] for ld in loads} for p in pts]
