"""The alpha-power law (refs/000 eq. 1) fitted per ring and compared with the sensitivities."""
from __future__ import annotations

from pathlib import Path
import numpy as np
from epric.monitor.rings import Setup
from epric.monitor.freq import Point, frequencies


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
    from epric.kit import Corner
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
