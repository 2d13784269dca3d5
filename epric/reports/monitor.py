"""reports/monitor_tt.md: sensitivities, angles, error inflation, recovery, alpha-power fit."""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

import numpy as np

from epric import monitor as M
from epric.kit import atomic_write

from epric.ring.build import PAPER_RINGS

LOADS = list(PAPER_RINGS)
WIDE = ["std", "npass", "ppass"]
SMALL = ["std", "nrich", "prich"]
# planted (dVthp, dVthn, dL): mixed signs, up to +-40 mV and +-6 nm
PLANTED = [(0.030, -0.020, 4e-9), (-0.040, 0.035, -5e-9), (0.015, 0.040, -6e-9),
           (-0.025, -0.030, 3e-9), (0.040, -0.040, 6e-9)]
STEPS = [(0.0025, 0.25e-9), (0.005, 0.5e-9), (0.010, 1e-9), (0.020, 2e-9), (0.040, 4e-9)]
PLAYBACK_BOUND = 1e-4     # every ring at the round-3 estimate vs its planted frequency


def _mv(x):
    return f"{x * 1e3:+.3f}"


def _nm(x):
    return f"{x * 1e9:+.3f}"


def make(md: Path, work: Path, workers=None):
    t0 = time.time()
    setup = M.Setup()
    sens, rings = M.run_sens(setup, LOADS, work, workers)
    M.save_sens(work / "sens_tt.json", setup, sens)
    steps = M.step_study(setup, rings, STEPS, work, workers)
    alpha = M.run_alpha(setup, rings, sens, work, workers)
    for ld, a in alpha.items():
        for w in a["warnings"]:
            print(f"epric: warning: {w}", file=sys.stderr)
    meas = M.plant(setup, sens, LOADS, PLANTED, work / "plant", workers)
    cases = {f"{name}/{k}": ({ld: m[ld] for ld in loads}, loads)
             for name, loads in (("wide", WIDE), ("small", SMALL)) for k, m in enumerate(meas)}
    rounds = M.invert_batch(setup, sens, cases, 3, work / "invert", workers,
                            log=lambda s: print(s, file=sys.stderr))
    rec = {"wide": [], "small": []}
    for c, r in rounds.items():
        name, k = c.split("/")
        rec[name].append({"planted": PLANTED[int(k)], "rounds": [{q: v for q, v in x.items() if q != "sens"} for x in r]})
    # playback: every ring at each round-3 estimate against its planted frequency
    from epric.monitor import corner
    est = {c: r[-1]["x"] for c, r in rounds.items()}
    pb = corner.predict(setup, sens, LOADS, est, work / "playback", workers)
    for c, r in rounds.items():
        name, k = c.split("/")
        rec[name][int(k)]["playback"] = {ld: pb[c][ld] / meas[int(k)][ld] - 1 for ld in LOADS}
    lin = M.playback.linear_playback(setup, sens, LOADS, work / "linear", workers)
    infl = {name: M.inflation(sens, loads, setup.d0) for name, loads in (("wide", WIDE), ("small", SMALL))}
    data = {"setup": setup.__dict__, "sens": sens, "steps": steps, "alpha": alpha, "recovery": rec,
            "inflation": infl, "linear": lin, "wall_s": time.time() - t0}
    atomic_write(md.with_suffix(".json"), json.dumps(data, indent=1, default=str))
    png = md.with_name("monitor_tt.png")
    _plot(png, rec, sens, setup)
    atomic_write(md, render(data, png.name))
    pmd = md.with_name("monitor_playback.md")
    atomic_write(pmd, render_playback(data))
    print(f"[monitor-report] wrote {md}, {pmd} ({time.time() - t0:.0f} s)", file=sys.stderr)


def rerender(md: Path):
    """Rewrite the markdown from the JSON twin (no simulation)."""
    d = json.loads(md.with_suffix(".json").read_text())
    atomic_write(md, render(d, "monitor_tt.png"))
    atomic_write(md.with_name("monitor_playback.md"), render_playback(d))


def render(d: dict, png: str) -> str:
    s = d["setup"]
    sens = d["sens"]
    d0, h = s["d0"], s["h"]
    L = []
    L.append("# Ring-oscillator process monitor at tt (refs/000, eq. 1-3)\n")
    L.append(f"Rings: `epric ring` with {s['stages']} stages of {s['cell']} (one enable NAND stage), "
             f"wire {s['wire']} per stage net, corner {s['corner']} 1.20 V 25 C: the paper's nine "
             f"({', '.join(sens)}).  Every transistor of "
             "a ring (pass and capacitor devices and the NAND included) has a series gate source of dvn "
             "(NMOS) or dvp (PMOS) and length l + dl.  Normalisation: "
             f"D0Vthp = D0Vthn = {d0['p'] * 1e3:g} mV, D0L = {d0['l'] * 1e9:g} nm; central-difference "
             f"half steps {h['p'] * 1e3:g} mV / {h['l'] * 1e9:g} nm.  A positive dVth is a larger "
             f"|Vth|.  Frequency = 5 periods between rising crossings {M.K1} and {M.K2} of the NAND "
             f"output; maximum time step = period / (2 N x {M.STEPS_PER_STAGE}), fixed per ring by a "
             "nominal calibration run.  Regenerate: `make monitor-report` "
             f"({d['wall_s'] / 60:.1f} min on this machine, shared with other jobs).  The models' ngspice "
             "playback is in [monitor_playback.md](monitor_playback.md); the corner named from the "
             "frequencies in [corner_estimate.md](corner_estimate.md).\n")
    L.append("## Sensitivities (eq. 2)\n")
    L.append("| ring | f0 [MHz] | kP | kN | kL | second-difference / first-difference (p, n, l) |")
    L.append("|---|---|---|---|---|---|")
    for ld, r in sens.items():
        L.append(f"| {ld} | {r['f0'] / 1e6:.2f} | {r['kp']:+.5f} | {r['kn']:+.5f} | {r['kl']:+.5f} | "
                 f"{r['cp']:+.4f}, {r['cn']:+.4f}, {r['cl']:+.4f} |")
    t1 = M.paper.table1_md(sens)
    L.append("\n### In the paper's Table 1 layout, the paper's numbers beside ours\n")
    L.append("The paper's values (the paper's process, its own normalisation, which the text does not give) are read from "
             "`tests/fixtures/paper000_tables.txt` (copied by `make fixtures`); context, never a pass mark.\n")
    L += t1
    std = sens["std"]
    try:
        t1, _ = M.paper.read_tables()
        pr = {ld: t1[M.paper.T1_ROWS[ld]] for ld in ("std", "npass", "ppass", "moscap")}
    except Exception:
        pr = None
    ratio = lambda ld, j: (f"{pr[ld][j] / pr['std'][j]:.2f}x" if pr else "-")
    L.append(f"\nRatios pass/std: ours npass kN {sens['npass']['kn'] / std['kn']:.1f}x, ppass kP "
             f"{sens['ppass']['kp'] / std['kp']:.1f}x; the paper's {ratio('npass', 1)} and {ratio('ppass', 0)}.  "
             "The signs of the cross terms agree (npass kP > 0, ppass kN > 0).  MOS-capacitor ring against std: kP "
             f"{sens['moscap']['kp'] / std['kp']:.2f}x, kN {sens['moscap']['kn'] / std['kn']:.2f}x, kL "
             f"{sens['moscap']['kl'] / std['kl']:.2f}x (the paper's {ratio('moscap', 0)}, {ratio('moscap', 1)}, "
             f"{ratio('moscap', 2)}: the fixed capacitor dilutes the devices' share of the delay).  One sign "
             "differs: our npass kL is "
             "positive (longer L, faster ring) where the paper's is negative.  Measured reason "
             "(`scripts/vth_vs_l.sp`, constant current 100 nA x W/L): the kit's NMOS Vth falls "
             "with drawn L at 130 nm, 455.2 -> 453.5 mV from 130 to 131 nm (Vds 50 mV; 382.1 -> "
             "380.7 mV at 1.2 V), about -1.6 mV/nm (reverse short-channel effect); the pass NMOS "
             "passes a high level of VDD - Vthn, so its lower Vth outweighs its lower drive.  "
             "Left as measured.\n")
    L.append("## Step-size study (central difference has converged)\n")
    L.append("| half step Vth / L | " + " | ".join(f"{ld} kP, kN, kL" for ld in sens) + " |")
    L.append("|---|" + "---|" * len(sens))
    ref = {ld: d["steps"][0]["rings"][ld] for ld in sens}
    for row in d["steps"]:
        L.append(f"| {row['h_vth'] * 1e3:g} mV / {row['h_l'] * 1e9:g} nm | " + " | ".join(
            f"{v['kp']:+.5f}, {v['kn']:+.5f}, {v['kl']:+.5f}" for v in row["rings"].values()) + " |")
    worst = {}
    for row in d["steps"]:
        w = max(abs(row["rings"][ld][f"k{p}"] / ref[ld][f"k{p}"] - 1) for ld in sens for p in M.PARAMS)
        worst[row["h_vth"]] = w
    upto10 = max(v for k, v in worst.items() if k <= 0.010 + 1e-12)
    L.append("\nLargest relative change of any k against the 2.5 mV / 0.25 nm step: " + ", ".join(
        f"{k * 1e3:g} mV: {v:.2%}" for k, v in worst.items()) + f".  The default ({h['p'] * 1e3:g} mV / "
        f"{h['l'] * 1e9:g} nm) is inside the converged range with 2x margin on either side: up to 10 mV / 1 nm "
        f"every k stays within {upto10:.2%} of the smallest step; at 40 mV the curvature shows "
        f"({worst[max(worst)]:.1%}).\n")
    names = list(sens)
    A = M.angle_matrix([[sens[ld][f"k{p}"] for p in M.PARAMS] for ld in names])
    L.append("## Angles between sensitivity vectors [degrees]\n")
    L.append("| | " + " | ".join(names) + " |")
    L.append("|---|" + "---|" * len(names))
    for n, row in zip(names, A):
        L.append(f"| {n} | " + " | ".join(f"{x:.1f}" for x in row) + " |")
    L.append("\n### In the paper's Table 2 layout (its seven rings; RICH = 4x): ours / the paper's\n")
    L += M.paper.table2_md(sens)
    ix = {n: i for i, n in enumerate(names)}
    ang = lambda a, b: A[ix[a], ix[b]]
    L.append("\nWide-angle set (std, npass, ppass): "
             f"{ang('std', 'npass'):.1f}, {ang('std', 'ppass'):.1f}, {ang('npass', 'ppass'):.1f}.  Small-angle set "
             f"(std, nrich, prich): {ang('std', 'nrich'):.1f}, {ang('std', 'prich'):.1f}, {ang('nrich', 'prich'):.1f} "
             "(the paper's in the table above).\n")
    L.append("## A 1 % error on one ring's frequency (linear, eq. 3 at the nominal point)\n")
    L.append("| set | ring with +1 % | dVthp error [mV] | dVthn error [mV] | dL error [nm] |")
    L.append("|---|---|---|---|---|")
    for name, loads in (("wide", WIDE), ("small", SMALL)):
        for ld in loads:
            e = d["inflation"][name][ld]
            L.append(f"| {name} ({', '.join(loads)}) | {ld} | {_mv(e[0])} | {_mv(e[1])} | {_nm(e[2])} |")
    mw = np.max(np.abs([d["inflation"]["wide"][ld] for ld in WIDE]), axis=0)
    ms = np.max(np.abs([d["inflation"]["small"][ld] for ld in SMALL]), axis=0)
    L.append(f"\nWorst case per parameter: wide set {mw[0] * 1e3:.1f} mV, {mw[1] * 1e3:.1f} mV, "
             f"{mw[2] * 1e9:.2f} nm; small set {ms[0] * 1e3:.1f} mV, {ms[1] * 1e3:.1f} mV, "
             f"{ms[2] * 1e9:.2f} nm (x{ms[0] / mw[0]:.0f}, x{ms[1] / mw[1]:.0f}, x{ms[2] / mw[2]:.0f}).\n")
    L.append("## Recovery of planted shifts (`epric invert --iter 3`)\n")
    L.append("Planted shifts simulated in ngspice (`epric plant`, same decks) are the measured "
             "frequencies.  Round 1 uses the nominal sensitivities; rounds 2 and 3 re-simulate f and "
             "the sensitivities at the estimate.  Errors = estimate - planted.  Last column: all nine "
             "rings simulated at the round-3 estimate against their planted frequency.\n")
    L.append("| set | planted dVthp, dVthn, dL | round 1 error | round 3 error | round 3 max abs f residual | "
             "nine rings played back, worst |")
    L.append("|---|---|---|---|---|---|")
    worst3, wpb = {}, 0.0
    for name in ("wide", "small"):
        w = np.zeros(3)
        for r in d["recovery"][name]:
            x = np.array(r["planted"])
            e1 = np.array(r["rounds"][0]["x"]) - x
            e3 = np.array(r["rounds"][-1]["x"]) - x
            w = np.maximum(w, np.abs(e3))
            res = max(abs(v) for v in r["rounds"][-1]["resid"].values())
            pb = max(r["playback"].items(), key=lambda kv: abs(kv[1]))
            wpb = max(wpb, abs(pb[1]))
            L.append(f"| {name} | {x[0] * 1e3:+g} mV, {x[1] * 1e3:+g} mV, {x[2] * 1e9:+g} nm | "
                     f"{_mv(e1[0])} mV, {_mv(e1[1])} mV, {_nm(e1[2])} nm | "
                     f"{_mv(e3[0])} mV, {_mv(e3[1])} mV, {_nm(e3[2])} nm | {res:.1e} | {pb[0]} {pb[1]:+.1e} |")
        worst3[name] = w
    L.append("\nWorst round-3 error: " + "; ".join(
        f"{n} set {w[0] * 1e3:.3f} mV, {w[1] * 1e3:.3f} mV, {w[2] * 1e9:.3f} nm" for n, w in worst3.items())
        + " (target 2 mV, 0.5 nm).  Round 1 carries the curvature error of the linear model; the "
        "re-linearisation removes it.  Every ring played back at the estimates: " + _playback_summary(d) + "\n")
    L.append(f"![planted vs estimated]({png})\n")
    L += _alpha_md(d)
    return "\n".join(L) + "\n"


def _alpha_md(d: dict) -> list:
    L = ["## Alpha-power law (eq. 1) fitted per ring (lmfit)\n"]
    L.append("Data per ring: VDD 1.0-1.4 V (5 points) and dVthp, dVthn of -40, -20, +20, +40 mV; "
             "weights 1/f; Vtp, Vtn bounded to 0.05-0.7 V, alpha to 0.8-2 (strongly correlated).  "
             "kP, kN of the fitted expression beside the central-difference ones.  Held-out: eq. (1) with "
             "the fitted parameters against ngspice outside the sweep (VDD 0.9 and 1.5 V; dVthp, dVthn "
             f"+-60 mV).  `epric alpha` warns (stderr) when a parameter ends at its bound or the rms error "
             f"exceeds {M.RMS_LIMIT:.0%}.\n")
    L.append("| ring | alpha | Vtp [V] | Vtn [V] | r | rms resid | max resid | held-out max | kP fit / sim | "
             "kN fit / sim | warnings |")
    L.append("|---|---|---|---|---|---|---|---|---|---|---|")
    warned = []
    for ld, a in d["alpha"].items():
        ws = a.get("warnings", [])
        if ws:
            warned.append(ld)
        flags = "; ".join(w.split(": ", 1)[1].split(";")[0] for w in ws) or "-"
        ho = a.get("heldout_max")
        L.append(f"| {ld} | {a['alpha']:.3f} | {a['vtp']:.3f} | {a['vtn']:.3f} | {a['r']:.3f} | "
                 f"{a['rms']:.2%} | {a['max']:.2%} | {'-' if ho is None else f'{ho:.2%}'} | "
                 f"{a['kp_fit']:+.4f} / {a['kp_sim']:+.4f} | {a['kn_fit']:+.4f} / {a['kn_sim']:+.4f} | {flags} |")
    ok = [ld for ld in d["alpha"] if ld not in warned]
    L.append(f"\nEq. (1) describes {', '.join(ok)} (rms within {M.RMS_LIMIT:.0%}, no parameter at a bound) and "
             f"cross-checks their sensitivities.  Warned: {', '.join(warned) or 'none'}.  Why the pass-gate "
             f"rings do not follow eq. (1): {M.WHY_PASS}\n")
    return L


def _playback_summary(d: dict) -> str:
    rec = d["recovery"]
    w = {n: max(rec[n], key=lambda r: max(abs(v) for v in r["playback"].values())) for n in rec}
    top = {n: max(r["playback"].items(), key=lambda kv: abs(kv[1])) for n, r in w.items()}
    err = {n: max(float(np.max(np.abs(np.array(r["rounds"][-1]["x"][:2]) - np.array(r["planted"][:2])))) * 1e3
                  for r in rec[n]) for n in rec}
    res = {n: max(abs(v) for r in rec[n] for v in r["rounds"][-1]["resid"].values()) for n in rec}
    return (f"worst |f/f_planted - 1| wide set {abs(top['wide'][1]):.1e} ({top['wide'][0]}; bound "
            f"{PLAYBACK_BOUND:.0e}, tested), small set {abs(top['small'][1]):.1e} ({top['small'][0]}).  The small "
            f"set's own rings end within {res['small']:.0e} of their frequencies, but its narrow angles turn that "
            f"into up to {err['small']:.3f} mV of threshold error (wide set {err['wide']:.4f} mV), which the "
            "pass-gate rings, ten times as sensitive as std, show.")


def render_playback(d: dict) -> str:
    """reports/monitor_playback.md: the monitor's models played back in ngspice (issue 21)."""
    sens, s = d["sens"], d["setup"]
    L = ["# The monitor's models played back in ngspice (tt)\n",
         "Neither OpenSTA nor Yosys reads these models, so each is checked against ngspice on the "
         "monitor's own decks (same rings, wire, time step).  Regenerate: `make monitor-report` (data in "
         "monitor_tt.json).  Tests with bounds: tests/test_monitor.py.\n"]
    L.append("## eq. (2), the linear model, at planted single-parameter shifts\n")
    L.append("f_lin = f0 (1 + k x / D0) against the ngspice frequency at the shift; error = f_lin / f_sim - 1.  "
             "In brackets: the error the stored second difference predicts (-f'' x^2 / 2 f), i.e. the "
             "curvature that `invert`'s re-linearisation removes.\n")
    lin = d.get("linear", {})
    if lin:
        shifts = sorted({(r["par"], r["shift"]) for rows in lin.values() for r in rows},
                        key=lambda t: ("pnl".index(t[0]), t[1]))
        unit = {"p": ("dVthp", 1e3, "mV"), "n": ("dVthn", 1e3, "mV"), "l": ("dL", 1e9, "nm")}
        L.append("| ring | " + " | ".join(f"{unit[p][0]} {x * unit[p][1]:+g} {unit[p][2]}" for p, x in shifts) + " |")
        L.append("|---|" + "---|" * len(shifts))
        worst = {}
        for ld, rows in lin.items():
            by = {(r["par"], r["shift"]): r for r in rows}
            L.append(f"| {ld} | " + " | ".join(f"{by[k]['err']:+.3%} ({by[k]['err_quad']:+.3%})" for k in shifts) + " |")
            for r in rows:
                mag = round(abs(r["shift"]) * unit[r["par"]][1])
                key = (r["par"], mag)
                worst[key] = max(worst.get(key, 0.0), abs(r["err"]))
        L.append("\nWorst |error| over the nine rings and both signs: " + "; ".join(
            f"{unit[p][0]} {m} {unit[p][2]} {v:.2%}" for (p, m), v in sorted(worst.items(), key=lambda t: ("pnl".index(t[0][0]), t[0][1])))
            + ".\n")
    L.append("## The inverted estimate played back on every ring\n")
    L.append("Five planted shifts (monitor_tt.md), estimated from three rings (3 rounds), then all nine rings "
             "simulated at the estimate against their planted frequency: " + _playback_summary(d) + "  The "
             "corners and the statistical chips, where the model is not exact, are in corner_estimate.md.\n")
    L.append("## eq. (1), the alpha-power fit, over its sweep and outside it\n")
    L.append("| ring | rms over the sweep | max over the sweep | held-out max (VDD 0.9/1.5 V, Vth +-60 mV) | warned |")
    L.append("|---|---|---|---|---|")
    for ld, a in d["alpha"].items():
        ho = a.get("heldout_max")
        L.append(f"| {ld} | {a['rms']:.2%} | {a['max']:.2%} | {'-' if ho is None else f'{ho:.2%}'} | "
                 f"{'yes' if a.get('warnings') else 'no'} |")
    return "\n".join(L) + "\n"


def _plot(png: Path, rec: dict, sens: dict, setup):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axs = plt.subplots(1, 2, figsize=(9, 4.2), dpi=90)
    for ax, name, loads in ((axs[0], "wide", WIDE), (axs[1], "small", SMALL)):
        infl = M.inflation(sens, loads, setup.d0)
        for k, r in enumerate(rec[name]):
            x = np.array(r["planted"]) * 1e3
            e1 = np.array(r["rounds"][0]["x"]) * 1e3
            e3 = np.array(r["rounds"][-1]["x"]) * 1e3
            ax.plot(x[0], x[1], "o", mfc="none", mec="k", ms=9, label="planted" if k == 0 else None)
            ax.plot(e1[0], e1[1], "+", color="tab:orange", ms=9, label="round 1" if k == 0 else None)
            ax.plot(e3[0], e3[1], "x", color="tab:blue", ms=7, label="round 3" if k == 0 else None)
            for j, ld in enumerate(loads):
                d = np.array(infl[ld]) * 1e3
                ax.plot(e3[0] + d[0], e3[1] + d[1], ".", color=f"C{j + 3}", ms=5,
                        label=f"+1 % on {ld} (linear)" if k == 0 else None)
        ax.set_xlim(-100, 100)
        ax.set_ylim(-100, 100)
        ax.set_title(f"{name}-angle set: {', '.join(loads)}")
        ax.set_xlabel("dVthp [mV]")
        ax.set_ylabel("dVthn [mV]")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7, loc="best")
    fig.tight_layout()
    tmp = png.with_name(f".{png.name}.tmp.png")
    fig.savefig(tmp)
    plt.close(fig)
    tmp.replace(png)
