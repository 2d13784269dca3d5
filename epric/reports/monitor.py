"""reports/monitor_tt.md: sensitivities, angles, error inflation, recovery, alpha-power fit."""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

import numpy as np

from epric import monitor as M
from epric.kit import atomic_write

LOADS = ["std", "npass", "ppass", "nrich", "prich"]
WIDE = ["std", "npass", "ppass"]
SMALL = ["std", "nrich", "prich"]
# planted (dVthp, dVthn, dL): mixed signs, up to +-40 mV and +-6 nm
PLANTED = [(0.030, -0.020, 4e-9), (-0.040, 0.035, -5e-9), (0.015, 0.040, -6e-9),
           (-0.025, -0.030, 3e-9), (0.040, -0.040, 6e-9)]
STEPS = [(0.0025, 0.25e-9), (0.005, 0.5e-9), (0.010, 1e-9), (0.020, 2e-9), (0.040, 4e-9)]
PAPER_TABLE1 = "tests/fixtures/paper000_tables.txt"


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
    meas = M.plant(setup, sens, LOADS, PLANTED, work / "plant", workers)
    rec = {}
    for name, loads in (("wide", WIDE), ("small", SMALL)):
        rec[name] = []
        for x, m in zip(PLANTED, meas):
            rounds = M.invert(setup, sens, {ld: m[ld] for ld in loads}, loads, 3,
                              work / f"invert_{name}", workers,
                              log=lambda s: print(f"[{name} {x}] {s}", file=sys.stderr))
            rec[name].append({"planted": x, "rounds": rounds})
    infl = {name: M.inflation(sens, loads, setup.d0) for name, loads in (("wide", WIDE), ("small", SMALL))}
    data = {"setup": setup.__dict__, "sens": sens, "steps": steps, "alpha": alpha, "recovery": rec,
            "inflation": infl, "wall_s": time.time() - t0}
    atomic_write(md.with_suffix(".json"), json.dumps(data, indent=1, default=str))
    png = md.with_name("monitor_tt.png")
    _plot(png, rec, sens, setup)
    atomic_write(md, render(data, png.name))
    print(f"[monitor-report] wrote {md} ({time.time() - t0:.0f} s)", file=sys.stderr)


def _paper_table1():
    """The paper's Table 1 rows as copied into the fixture (context only, never a pass mark)."""
    p = Path(PAPER_TABLE1)
    if not p.is_file():
        return {}
    rows, on = {}, False
    for ln in p.read_text().splitlines():
        if ln.startswith("# [table1]"):
            on = True
            continue
        if ln.startswith("# ["):
            on = False
        if on and "\t" in ln:
            tok = ln.split("\t")
            try:
                rows[tok[0]] = [float(v) for v in tok[1:4]]
            except ValueError:
                pass
    return rows


def rerender(md: Path):
    """Rewrite the markdown from the JSON twin (no simulation)."""
    d = json.loads(md.with_suffix(".json").read_text())
    atomic_write(md, render(d, "monitor_tt.png"))


def render(d: dict, png: str) -> str:
    s = d["setup"]
    sens = d["sens"]
    d0, h = s["d0"], s["h"]
    L = []
    L.append("# Ring-oscillator process monitor at tt (refs/000, eq. 1-3)\n")
    L.append(f"Rings: `epric ring` with {s['stages']} stages of {s['cell']} (one enable NAND stage), "
             f"wire {s['wire']} per stage net, corner {s['corner']} 1.20 V 25 C.  Every transistor of "
             "a ring (pass devices and the NAND included) has a series gate source of dvn (NMOS) or "
             "dvp (PMOS) and length l + dl.  Normalisation: "
             f"D0Vthp = D0Vthn = {d0['p'] * 1e3:g} mV, D0L = {d0['l'] * 1e9:g} nm; central-difference "
             f"half steps {h['p'] * 1e3:g} mV / {h['l'] * 1e9:g} nm.  A positive dVth is a larger "
             f"|Vth|.  Frequency = 5 periods between rising crossings {M.K1} and {M.K2} of the NAND "
             f"output; maximum time step = period / (2 N x {M.STEPS_PER_STAGE}), fixed per ring by a "
             "nominal calibration run.  Regenerate: `make monitor-report` "
             f"({d['wall_s'] / 60:.1f} min on this machine).\n")
    L.append("## Sensitivities (eq. 2)\n")
    L.append("| ring | f0 [MHz] | kP | kN | kL | second-difference / first-difference (p, n, l) |")
    L.append("|---|---|---|---|---|---|")
    for ld, r in sens.items():
        L.append(f"| {ld} | {r['f0'] / 1e6:.2f} | {r['kp']:+.5f} | {r['kn']:+.5f} | {r['kl']:+.5f} | "
                 f"{r['cp']:+.4f}, {r['cn']:+.4f}, {r['cl']:+.4f} |")
    pt = _paper_table1()
    if pt:
        L.append("\nThe paper's Table 1 (65 nm, its own normalisation, not given in the text), copied "
                 "by `scripts/paper_tables.sh`, for the pattern only:\n")
        L.append("| paper ring | kp | kn | kl |")
        L.append("|---|---|---|---|")
        for k, v in pt.items():
            L.append(f"| {k} | {v[0]:+.3f} | {v[1]:+.3f} | {v[2]:+.3f} |")
        std = sens["std"]
        L.append(f"\nRatios pass/std: ours npass kN {sens['npass']['kn'] / std['kn']:.1f}x, ppass kP "
                 f"{sens['ppass']['kp'] / std['kp']:.1f}x; the paper's 12.8x and 5.8x.  The signs of the "
                 "cross terms agree (npass kP > 0, ppass kN > 0).  One sign differs: our npass kL is "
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
    L.append("\nLargest relative change of any k against the 2.5 mV / 0.25 nm step: " + ", ".join(
        f"{k * 1e3:g} mV: {v:.2%}" for k, v in worst.items()) + ".  The default (5 mV / 0.5 nm) is "
        "inside the converged range with 2x margin on either side: up to 10 mV / 1 nm every "
        "k stays within 0.13 % of the smallest step, at 40 mV the curvature shows (1.6 %).\n")
    names = list(sens)
    A = M.angle_matrix([[sens[ld][f"k{p}"] for p in M.PARAMS] for ld in names])
    L.append("## Angles between sensitivity vectors [degrees] (cf. the paper's Table 2)\n")
    L.append("| | " + " | ".join(names) + " |")
    L.append("|---|" + "---|" * len(names))
    for n, row in zip(names, A):
        L.append(f"| {n} | " + " | ".join(f"{x:.1f}" for x in row) + " |")
    L.append("\nWide-angle set (std, npass, ppass): "
             f"{A[0, 1]:.1f}, {A[0, 2]:.1f}, {A[1, 2]:.1f} (paper 60.8, 43.0, 103.1).  Small-angle set "
             f"(std, nrich, prich): {A[0, 3]:.1f}, {A[0, 4]:.1f}, {A[3, 4]:.1f} (paper 4.9, 10.3, 13.9).\n")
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
             "the sensitivities at the estimate.  Errors = estimate - planted.\n")
    L.append("| set | planted dVthp, dVthn, dL | round 1 error | round 3 error | round 3 max abs f residual |")
    L.append("|---|---|---|---|---|")
    worst3 = {}
    for name in ("wide", "small"):
        w = np.zeros(3)
        for r in d["recovery"][name]:
            x = np.array(r["planted"])
            e1 = np.array(r["rounds"][0]["x"]) - x
            e3 = np.array(r["rounds"][-1]["x"]) - x
            w = np.maximum(w, np.abs(e3))
            res = max(abs(v) for v in r["rounds"][-1]["resid"].values())
            L.append(f"| {name} | {x[0] * 1e3:+g} mV, {x[1] * 1e3:+g} mV, {x[2] * 1e9:+g} nm | "
                     f"{_mv(e1[0])} mV, {_mv(e1[1])} mV, {_nm(e1[2])} nm | "
                     f"{_mv(e3[0])} mV, {_mv(e3[1])} mV, {_nm(e3[2])} nm | {res:.1e} |")
        worst3[name] = w
    L.append("\nWorst round-3 error: " + "; ".join(
        f"{n} set {w[0] * 1e3:.3f} mV, {w[1] * 1e3:.3f} mV, {w[2] * 1e9:.3f} nm" for n, w in worst3.items())
        + " (target 2 mV, 0.5 nm).  Round 1 carries the curvature error of the linear model; the "
        "re-linearisation removes it.\n")
    L.append(f"![planted vs estimated]({png})\n")
    L.append("## Alpha-power law (eq. 1) fitted per ring (lmfit)\n")
    L.append("Data per ring: VDD 1.0-1.4 V (5 points) and dVthp, dVthn of -40, -20, +20, +40 mV; "
             "weights 1/f; Vtp, Vtn bounded to 0.05-0.7 V, alpha to 0.8-2 (strongly correlated).  "
             "kP, kN of the fitted expression beside the central-difference ones.\n")
    L.append("| ring | alpha | Vtp [V] | Vtn [V] | r = Wp-strength/Wn | rms resid | max resid | kP fit / sim | kN fit / sim |")
    L.append("|---|---|---|---|---|---|---|---|---|")
    for ld, a in d["alpha"].items():
        L.append(f"| {ld} | {a['alpha']:.3f} | {a['vtp']:.3f} | {a['vtn']:.3f} | {a['r']:.3f} | "
                 f"{a['rms']:.2%} | {a['max']:.2%} | {a['kp_fit']:+.4f} / {a['kp_sim']:+.4f} | "
                 f"{a['kn_fit']:+.4f} / {a['kn_sim']:+.4f} |")
    L.append("\nEq. (1) describes the inverter rings (std, nrich, prich) and cross-checks their "
             "sensitivities; the pass-gate rings are outside its form (the pass device is not in "
             "eq. 1): their fits end at the bounds of Vt and alpha with residuals of 16-27 % rms, "
             "and their fitted kP, kN do not even share the signs of the simulated ones.\n")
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
