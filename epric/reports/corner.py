"""reports/corner_estimate.md (+ .json, .png): the cornerMOSlv corner named from ring frequencies.

Every frequency is ngspice on the monitor's decks at tt's V/T with the tt sensitivity file's time
step: the five corners (mos_tt ... mos_fs), chips of the global statistical model (mos_tt_stat,
one ngspice seed per chip), and the tt model shifted to each estimate (the playback).
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

import numpy as np

from epric import EpricError
from epric import monitor as M
from epric.kit import atomic_write
from epric.monitor import corner as C
from epric.ring.build import PAPER_RINGS

SETS = {"wide": ["std", "npass", "ppass"], "small": ["std", "nrich", "prich"]}
ITERS = 3
SIGMA = 0.01          # 1 % relative noise on every ring's frequency
DRAWS = 200
NOISE_SEED = 20260118
CHIP_SEEDS = tuple(range(1, 13))   # 12 chips of mos_tt_stat
PREDICT_BOUND = 0.01  # the paper's Table 6 check: held-out rings within 1 %


def _log(s):
    print(s, file=sys.stderr)


def make(md: Path, sens_path: Path, work: Path, workers=None, chips=CHIP_SEEDS, draws=DRAWS):
    t0 = time.time()
    if not Path(sens_path).is_file():
        _log(f"[corner-report] {sens_path} missing: computing the nine rings' sensitivities first")
        setup = M.Setup()
        sens, _ = M.run_sens(setup, list(PAPER_RINGS), Path(work), workers)
        M.save_sens(Path(sens_path), setup, sens)
    setup, sens, _ = M.load_sens(sens_path)
    loads = [r for r in PAPER_RINGS if r in sens]
    missing = [r for r in PAPER_RINGS if r not in sens]
    if missing:
        raise EpricError(f"{sens_path}: no sensitivities for {', '.join(missing)} (run `epric sens --rings paper`)")
    sources = {c: (C.section_of(c), None) for c in C.CORNERS}
    sources.update({f"chip{s}": ("mos_tt_stat", s) for s in chips})
    pos_all = C.device_positions(setup, work / "devices", workers, sources)
    pos = {c: pos_all[c] for c in C.CORNERS}
    freqs = C.corner_freqs(setup, sens, loads, sources, work / "freqs", workers,
                           {k: v["x"] for k, v in pos_all.items()})
    cases = {f"{c}/{s}": (freqs[c], SETS[s]) for c in C.CORNERS for s in SETS}
    cases.update({f"chip{k}/wide": (freqs[f"chip{k}"], SETS["wide"]) for k in chips})
    rounds = M.invert_batch(setup, sens, cases, ITERS, work / "invert", workers, _log)
    est = {c: r[-1]["x"] for c, r in rounds.items()}
    held = {c: [ld for ld in loads if ld not in cases[c][1]] for c in cases}
    pred_x = {c: x for c, x in est.items()}
    pred = C.predict(setup, sens, loads, pred_x, work / "predict", workers)
    res = {"setup": setup.__dict__, "rings": loads, "positions": pos, "scales": C.scales(pos).tolist(),
           "chip_positions": {k: v for k, v in pos_all.items() if k.startswith("chip")},
           "freqs": freqs, "sens_tt": {ld: {k: sens[ld][k] for k in ("f0", "kp", "kn", "kl")} for ld in loads},
           "cases": {}, "sigma": SIGMA, "draws": draws, "noise_seed": NOISE_SEED, "iters": ITERS,
           "predict_bound": PREDICT_BOUND}
    for c, (meas, rl) in cases.items():
        src = c.split("/")[0]
        e = {"rings": rl, "rounds": [{k: v for k, v in r.items() if k != "sens"} for r in rounds[c]],
             "x": est[c], "naming": C.name(est[c], pos),
             "predict": {ld: {"f": pred[c][ld], "f_meas": freqs[src][ld], "err": pred[c][ld] / freqs[src][ld] - 1}
                         for ld in held[c]}}
        if not src.startswith("chip"):
            nz = C.noise_names(rounds[c], meas, rl, sens, setup.d0, pos, SIGMA, draws,
                               NOISE_SEED + C.CORNERS.index(src))
            e["noise"] = {"right": sum(n == src for n in nz["names"]) / draws, "x": nz["x"],
                          "names": {k: nz["names"].count(k) for k in C.CORNERS}}
        res["cases"][c] = e
    res["wall_s"] = time.time() - t0
    png = md.with_suffix(".png")
    _plot(png, res)                       # every draw in the figure; the JSON keeps NOISE_KEEP of them
    atomic_write(md, render(res, png.name))
    atomic_write(md.with_suffix(".json"), json.dumps(compact(res), indent=1))
    _log(f"[corner-report] wrote {md} ({res['wall_s'] / 60:.1f} min)")
    return res


NOISE_KEEP = 40


def compact(res: dict) -> dict:
    """The JSON twin: noise draws cut to NOISE_KEEP per case, 4 significant digits (the counts of
    right answers stay those of every draw)."""
    import copy
    out = copy.deepcopy(res)
    for e in out["cases"].values():
        if "noise" in e:
            e["noise"]["x"] = [[float(f"{v:.4g}") for v in x] for x in e["noise"]["x"][:NOISE_KEEP]]
    return out


def rerender(md: Path, plot: bool = False):
    """Rewrite the markdown (and, with plot, the figure from the kept draws) from the JSON twin."""
    d = json.loads(md.with_suffix(".json").read_text())
    if plot:
        _plot(md.with_suffix(".png"), d)
    atomic_write(md, render(d, md.with_suffix(".png").name))


def _x(x):
    return f"{x[0] * 1e3:+.1f} mV, {x[1] * 1e3:+.1f} mV, {x[2] * 1e9:+.2f} nm"


def render(d: dict, png: str) -> str:
    pos, sc = d["positions"], d["scales"]
    L = ["# Process corner from ring frequencies alone (refs/000, sections 2.3 and 3)\n"]
    L.append(f"Rings: the monitor's nine ({', '.join(d['rings'])}), {d['setup']['stages']} stages, wire "
             f"{d['setup']['wire']}, at tt's 1.20 V 25 C.  Every frequency is ngspice on the monitor's own "
             "decks and time step (those of the tt sensitivity file): at each corner the deck reads "
             "`.lib cornerMOSlv.lib mos_<corner>`; a chip of the kit's global statistical model reads "
             "`mos_tt_stat` with ngspice `.option seed=<chip>`.  Estimates: `epric invert` (eq. 3, "
             f"{d['iters']} Newton rounds, re-simulated sensitivities) from three rings; wide-angle set "
             f"{', '.join(SETS['wide'])}, small-angle set {', '.join(SETS['small'])}.  Regenerate: "
             f"`make corner-report` ({d['wall_s'] / 60:.0f} min on this machine, loaded by other jobs).\n")
    L.append("## Corner positions (device level, PCM-like)\n")
    L.append("One NMOS and one PMOS of the stage cell (inv_1 sizes) with the monitor's shift hooks.  "
             "dVthp, dVthn: constant-current threshold (100 nA x W/L, |Vds| = 1.2 V) against tt; dL: the "
             "drawn-length change that, with those thresholds, gives the tt devices the corner's saturation "
             "current (geometric mean of NMOS and PMOS).  The corners change no drawn length (cornerMOSlv "
             "varies flat-band, oxide thickness, velocity saturation, junction C): dL stands for what the "
             "threshold does not explain.  Distances divide each axis by the corners' own excursion on it "
             f"({sc[0] * 1e3:.1f} mV, {sc[1] * 1e3:.1f} mV, {sc[2] * 1e9:.2f} nm).\n")
    L.append("| corner | Vthp [V] | Vthn [V] | Idsat p / n [uA] | position dVthp, dVthn, dL |")
    L.append("|---|---|---|---|---|")
    for c, p in pos.items():
        L.append(f"| {c} | {p['vth'][0]:.4f} | {p['vth'][1]:.4f} | {p['idsat'][0] * 1e6:.1f} / "
                 f"{p['idsat'][1] * 1e6:.1f} | {_x(p['x'])} |")
    L.append("\n## Ring frequencies at the corners [MHz] (ngspice)\n")
    L.append("| ring | " + " | ".join(C.CORNERS) + " |")
    L.append("|---|" + "---|" * len(C.CORNERS))
    for ld in d["rings"]:
        f0 = d["freqs"]["tt"][ld]
        L.append(f"| {ld} | " + " | ".join(
            f"{d['freqs'][c][ld] / 1e6:.1f}" + ("" if c == "tt" else f" ({d['freqs'][c][ld] / f0 - 1:+.1%})")
            for c in C.CORNERS) + " |")
    L.append("\n## Naming the corner\n")
    L.append(f"| corner | set | estimate (round {d['iters']}) | named | distance | second (distance) | max f residual |")
    L.append("|---|---|---|---|---|---|---|")
    right = {s: 0 for s in SETS}
    for c in C.CORNERS:
        for s in SETS:
            e = d["cases"][f"{c}/{s}"]
            n = e["naming"]
            ok = n["corner"] == c
            right[s] += ok
            res = max(abs(v) for v in e["rounds"][-1]["resid"].values())
            L.append(f"| {c} | {s} | {_x(e['x'])} | {n['corner']}{'' if ok else ' **wrong**'} | {n['distance']:.3f} | "
                     f"{n['second']} ({n['second_distance']:.3f}) | {res:.1e} |")
    L.append("\nNoise-free: " + ", ".join(f"{s} set {right[s]} of 5 right" for s in SETS) + ".\n")
    L.append(f"### With {d['sigma']:.0%} noise on every ring ({d['draws']} draws per corner and set, fixed seed "
             f"{d['noise_seed']}+corner)\n")
    L.append("Each noisy set is solved by one further Newton step of eq. (3) from the noise-free estimate "
             "(its ngspice frequencies and the sensitivities of the round before), as `invert` would take it.\n")
    L.append("| corner | wide set right | small set right | small set named as |")
    L.append("|---|---|---|---|")
    tot = {s: 0.0 for s in SETS}
    for c in C.CORNERS:
        w, sm = d["cases"][f"{c}/wide"]["noise"], d["cases"][f"{c}/small"]["noise"]
        tot["wide"] += w["right"]
        tot["small"] += sm["right"]
        L.append(f"| {c} | {w['right']:.0%} | {sm['right']:.0%} | "
                 + ", ".join(f"{k} {v}" for k, v in sm["names"].items() if v) + " |")
    L.append(f"\nOver the five corners: wide set {tot['wide'] / 5:.1%} right, small set {tot['small'] / 5:.1%} "
             "(the paper's Fig. 5/6 finding: narrow angles turn a 1 % error into a wrong answer).\n")
    L.append("## The paper's Table 6 check in simulation: held-out rings at the estimate\n")
    L.append(f"Estimate from three rings, then the other six rings simulated on the tt model at that estimate "
             f"against their ngspice frequency at the corner (bound {d['predict_bound']:.0%}, wide set).\n")
    held = [ld for ld in d["rings"] if ld not in SETS["wide"]]
    L.append("| corner | set | " + " | ".join(held if True else []) + " |")
    L.append("|---|---|" + "---|" * len(held))
    worst = 0.0
    for c in C.CORNERS:
        for s in SETS:
            e = d["cases"][f"{c}/{s}"]
            cells = []
            for ld in held:
                if ld in e["predict"]:
                    err = e["predict"][ld]["err"]
                    if s == "wide":
                        worst = max(worst, abs(err))
                    cells.append(f"{err:+.2%}" + (" **over**" if s == "wide" and abs(err) > d["predict_bound"] else ""))
                else:
                    cells.append("(used)")
            L.append(f"| {c} | {s} | " + " | ".join(cells) + " |")
    L.append(f"\nWide set, worst held-out ring over the five corners: {worst:.2%} (bound {d['predict_bound']:.0%}).\n")
    chips = sorted((k for k in d["cases"] if k.startswith("chip")), key=lambda k: int(k[4:].split("/")[0]))
    if chips:
        L.append(f"## Chips of the global statistical model (mos_tt_stat, {len(chips)} seeds)\n")
        L.append("Per chip: its device-level position (as for the corners), the wide-set estimate from its "
                 "frequencies, the corner it is named, and the six held-out rings played back at the estimate.\n")
        L.append("| chip | device position | estimate | named | worst held-out ring |")
        L.append("|---|---|---|---|---|")
        errs = {ld: [] for ld in held}
        for k in chips:
            e = d["cases"][k]
            chip = k.split("/")[0]
            w = max(e["predict"].items(), key=lambda kv: abs(kv[1]["err"]))
            for ld, v in e["predict"].items():
                errs[ld].append(v["err"])
            L.append(f"| {chip} | {_x(d['chip_positions'][chip]['x'])} | {_x(e['x'])} | {e['naming']['corner']} "
                     f"({e['naming']['distance']:.2f}) | {w[0]} {w[1]['err']:+.2%} |")
        L.append("\n| held-out ring | mean error | std | worst |")
        L.append("|---|---|---|---|")
        for ld, v in errs.items():
            v = np.array(v)
            L.append(f"| {ld} | {v.mean():+.2%} | {v.std(ddof=1) if len(v) > 1 else 0:.2%} | "
                     f"{v[np.argmax(np.abs(v))]:+.2%} |")
    L.append(f"\n![corners and estimates]({png})\n")
    return "\n".join(L) + "\n"


def _plot(png: Path, d: dict):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 5.4), dpi=90)
    col = dict(zip(C.CORNERS, ("k", "tab:blue", "tab:red", "tab:green", "tab:purple")))
    for c in C.CORNERS:
        for s, mk, alpha in (("small", ".", 0.10), ("wide", ".", 0.35)):
            nz = np.array(d["cases"][f"{c}/{s}"]["noise"]["x"]) * 1e3
            ax.plot(nz[:, 0], nz[:, 1], mk, color=col[c], ms=2, alpha=alpha)
    for c in C.CORNERS:
        p = np.array(d["positions"][c]["x"]) * 1e3
        ax.plot(p[0], p[1], "s", mfc="none", mec=col[c], ms=13, mew=2)
        ax.annotate(c, (p[0], p[1]), textcoords="offset points", xytext=(9, 7), color=col[c], fontsize=11)
        w = np.array(d["cases"][f"{c}/wide"]["x"]) * 1e3
        sm = np.array(d["cases"][f"{c}/small"]["x"]) * 1e3
        ax.plot(w[0], w[1], "x", color=col[c], ms=9, mew=2)
        ax.plot(sm[0], sm[1], "+", color=col[c], ms=11, mew=1.5)
    chips = [k for k in d["cases"] if k.startswith("chip")]
    for k in chips:
        e = np.array(d["cases"][k]["x"]) * 1e3
        p = np.array(d["chip_positions"][k.split("/")[0]]["x"]) * 1e3
        ax.plot([p[0], e[0]], [p[1], e[1]], "-", color="0.5", lw=0.8)
        ax.plot(e[0], e[1], "o", color="tab:orange", ms=4)
        ax.plot(p[0], p[1], "o", mfc="none", mec="tab:orange", ms=5)
    h = [plt.Line2D([], [], ls="", marker="s", mfc="none", mec="k", ms=9, label="corner (device level)"),
         plt.Line2D([], [], ls="", marker="x", color="k", label="estimate, wide set"),
         plt.Line2D([], [], ls="", marker="+", color="k", label="estimate, small set"),
         plt.Line2D([], [], ls="", marker=".", color="k", alpha=0.4, label=f"{d['sigma']:.0%} noise draws"),
         plt.Line2D([], [], ls="", marker="o", color="tab:orange", ms=4, label="stat chip: estimate"),
         plt.Line2D([], [], ls="", marker="o", mfc="none", mec="tab:orange", ms=5, label="stat chip: device")]
    ax.legend(handles=h, fontsize=7, loc="lower left")
    lim = max(120, 1.25 * max(abs(v) * 1e3 for c in C.CORNERS for v in d["positions"][c]["x"][:2]))
    ax.set_xlim(-lim, lim)
    ax.set_ylim(-lim, lim)
    ax.axhline(0, color="0.85", lw=0.8)
    ax.axvline(0, color="0.85", lw=0.8)
    ax.set_xlabel("dVthp [mV]")
    ax.set_ylabel("dVthn [mV]")
    ax.set_title("cornerMOSlv corners and ring-frequency estimates", fontsize=10)
    fig.tight_layout()
    tmp = png.with_name(f".{png.name}.tmp.png")
    fig.savefig(tmp)
    plt.close(fig)
    tmp.replace(png)
