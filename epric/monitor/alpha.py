"""The alpha-power law (refs/000 eq. 1) fitted per ring and compared with the sensitivities."""
from __future__ import annotations

from pathlib import Path
import numpy as np
from epric.monitor.rings import Setup
from epric.monitor.freq import Point, expected_period, frequencies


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


def heldout_points(vdd: float):
    """Outside the fitted sweep (VDD +-0.2 V, Vth +-40 mV): VDD +-0.3 V and Vth +-60 mV."""
    pts = [Point(vdd - 0.3), Point(vdd + 0.3)]
    for d in (-0.06, 0.06):
        pts += [Point(vdd, dvp=d), Point(vdd, dvn=d)]
    return pts


RMS_LIMIT = 0.01      # eq. (1) is taken to describe a ring when its fit's rms error is within 1 %
BOUNDS = {"r": (0.05, 20.0), "vtp": (0.05, 0.7), "vtn": (0.05, 0.7), "alpha": (0.8, 2.0)}
WHY_PASS = ("eq. (1) falls with both Vtp and Vtn for every positive amp, r and alpha, so it cannot "
            "describe a ring whose frequency rises with one threshold: the NMOS pass-gate ring speeds up "
            "with |Vthp| (kP > 0) and the PMOS one with Vthn (kN > 0).  The pass device passes a degraded "
            "level (VDD - Vthn behind an NMOS pass gate), so the next inverter's opposite device is not "
            "fully off and fights the edge; a larger threshold of that device shortens the fight.  The pass "
            "device itself conducts as a resistor in its linear region, not as eq. (1)'s saturated "
            "alpha-power current.")


def fit_warnings(fit: dict, ring: str, sim: dict | None = None) -> list:
    """Warnings on a fit: a parameter at its bound, an rms error over RMS_LIMIT, and (with the
    simulated kP, kN) a positive sensitivity that eq. (1) cannot have."""
    w = []
    at = [k for k, (lo, hi) in BOUNDS.items()
          if abs(fit[k] - lo) <= 1e-3 * max(1.0, abs(lo)) or abs(fit[k] - hi) <= 1e-3 * max(1.0, abs(hi))]
    if at:
        w.append(f"ring {ring}: eq. (1) fit has " + ", ".join(f"{k} = {fit[k]:.3f}" for k in at)
                 + " at its bound")
    if fit["rms"] > RMS_LIMIT:
        w.append(f"ring {ring}: eq. (1) fit rms error {fit['rms']:.1%} exceeds the {RMS_LIMIT:.0%} limit "
                 f"(max {fit['max']:.1%})")
    if sim and (sim.get("kp", -1) > 0 or sim.get("kn", -1) > 0):
        pos = [f"{k} = {sim[k.lower()]:+.4f}" for k in ("kP", "kN") if sim.get(k.lower(), -1) > 0]
        w.append(f"ring {ring}: simulated {', '.join(pos)} > 0; " + WHY_PASS)
    return w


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
    for k, (lo, hi) in BOUNDS.items():
        pars[k].set(min=lo, max=hi)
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


def run_alpha(setup: Setup, rings: dict, sens: dict, out: Path, workers=None, heldout=True) -> dict:
    """Frequencies over VDD (+-0.2 V) and Vthp/Vthn shifts (+-40 mV) per ring, eq. (1) fitted;
    the fit's kP, kN beside the central-difference ones; eq. (1) with the fitted parameters played
    back against ngspice at held-out points outside the sweep (heldout_points); warnings."""
    from epric.kit import Corner
    vdd = Corner.get(setup.corner).vdd
    pts = alpha_points(vdd)
    hold = heldout_points(vdd) if heldout else []
    guess = {ld: (lambda p, ld=ld: expected_period(sens[ld], (p.dvp, p.dvn, p.dl), setup.d0)) for ld in rings}
    fr = frequencies(rings, {ld: pts + hold for ld in rings}, guess, out / "work", workers, "alpha")
    res = {}
    for ld in rings:
        fit = alpha_fit({p: fr[ld][p] for p in pts}, vdd, sens[ld]["f0"])
        fit["kp_fit"] = fit["dkp_dv"] * setup.d0["p"]
        fit["kn_fit"] = fit["dkn_dv"] * setup.d0["n"]
        fit["kp_sim"], fit["kn_sim"] = sens[ld]["kp"], sens[ld]["kn"]
        fit["data"] = [[p.vdd, p.dvp, p.dvn, fr[ld][p]] for p in pts]
        par = {k: fit[k] for k in ("amp", "r", "vtp", "vtn", "alpha")}
        fit["heldout"] = [[p.vdd, p.dvp, p.dvn, fr[ld][p], float(alpha_model(p.vdd, p.dvp, p.dvn, **par))]
                          for p in hold]
        fit["heldout_max"] = max((abs(h[4] / h[3] - 1) for h in fit["heldout"]), default=None)
        fit["warnings"] = fit_warnings(fit, ld, sens[ld])
        res[ld] = fit
    return res
