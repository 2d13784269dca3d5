"""The monitor's own models played back in ngspice (issue 21): neither OpenSTA nor Yosys reads them.

- eq. (2), the linear model f = f0 (1 + kP dVthp/D0 + kN dVthn/D0 + kL dL/D0L), at planted
  single-parameter shifts against ngspice on the same deck: its error is the curvature that the
  re-linearisation of `invert` removes; the second difference stored with each sensitivity
  predicts it (-f''x^2 / 2f).
- the inverted estimate played back: every ring (not only the three it was solved from) simulated
  at the estimate against its 'measured' frequency.
"""
from __future__ import annotations

from pathlib import Path

from epric.kit import Corner
from epric.monitor.rings import PARAMS, Setup, rings_for
from epric.monitor.freq import Point, expected_period, frequencies

SHIFTS = {"p": (0.010, 0.030, 0.060), "n": (0.010, 0.030, 0.060), "l": (1e-9, 3e-9, 6e-9)}


def linear(sens_row: dict, x, d0: dict) -> float:
    """eq. (2): the frequency at shift x = (dVthp, dVthn, dL)."""
    return sens_row["f0"] * (1 + sum(sens_row[f"k{p}"] * x[j] / d0[p] for j, p in enumerate(PARAMS)))


def quadratic_error(sens_row: dict, par: str, dx: float, setup: Setup, f_sim: float) -> float:
    """The linear model's error (f_lin / f_sim - 1) that the stored second difference predicts."""
    h, d0 = setup.h[par], setup.d0[par]
    f0, k, c = sens_row["f0"], sens_row[f"k{par}"], sens_row[f"c{par}"]
    f2 = c * 2 * h * f0 * abs(k) / d0 / h ** 2          # f'' from (fp - 2 f0 + fm) = c |fp - fm|
    return -0.5 * f2 * dx ** 2 / f_sim


def linear_playback(setup: Setup, sens: dict, loads, out: Path, workers=None, shifts=SHIFTS,
                    signs=(1, -1)) -> dict:
    """{ring: [{'par', 'shift', 'f_sim', 'f_lin', 'err', 'err_quad'}]}: eq. (2) vs ngspice at
    single-parameter shifts (V or m)."""
    vdd = Corner.get(setup.corner).vdd
    rings = rings_for(setup, sens, loads, Path(out) / "rings")
    pts = []
    for j, par in enumerate(PARAMS):
        for s in signs:
            for dx in shifts[par]:
                x = [0.0, 0.0, 0.0]
                x[j] = s * dx
                pts.append((par, s * dx, Point(vdd).shifted(x)))
    guess = {ld: (lambda q, ld=ld: expected_period(sens[ld], (q.dvp, q.dvn, q.dl), setup.d0)) for ld in loads}
    fr = frequencies(rings, {ld: [p for _, _, p in pts] for ld in loads}, guess, Path(out) / "work", workers,
                     "playback eq. 2")
    res = {}
    for ld in loads:
        rows = []
        for par, dx, p in pts:
            f = fr[ld][p]
            fl = linear(sens[ld], (p.dvp, p.dvn, p.dl), setup.d0)
            rows.append({"par": par, "shift": dx, "f_sim": f, "f_lin": fl, "err": fl / f - 1,
                         "err_quad": quadratic_error(sens[ld], par, dx, setup, f)})
        res[ld] = rows
    return res


def estimate_playback(setup: Setup, sens: dict, loads, x, meas: dict, out: Path, workers=None) -> dict:
    """Every ring of `loads` simulated at the estimate x against its measured frequency:
    {ring: {'f': Hz, 'f_meas': Hz, 'err': f/f_meas - 1}}."""
    vdd = Corner.get(setup.corner).vdd
    rings = rings_for(setup, sens, loads, Path(out) / "rings")
    p = Point(vdd).shifted(x)
    guess = {ld: expected_period(sens[ld], x, setup.d0) for ld in loads}
    fr = frequencies(rings, {ld: [p] for ld in loads}, guess, Path(out) / "work", workers, "playback estimate")
    return {ld: {"f": fr[ld][p], "f_meas": meas[ld], "err": fr[ld][p] / meas[ld] - 1} for ld in loads}
