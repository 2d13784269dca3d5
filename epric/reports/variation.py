"""reports/sens_<pvt>.md (sensitivity tables) and reports/variation_<pvt>.md (+ .png, .json):
LVF from the kit's mismatch model, OpenSTA's POCV arrival of a chain against its Monte Carlo,
the global statistical model against the process monitor."""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

import numpy as np

from epric import EpricError
from epric.kit import atomic_write

#: the chains of the POCV check: (netlist, ports tied to 1, ports tied to 0, cells it needs)
CHAINS = (("tests/cases/chain10.v", ("one",), ("zero",)),
          ("tests/cases/chain10_inv.v", (), ()))
PATH_SLEW, PATH_LOAD = 80e-12, 20e-15      # the input transition and output load (as the path check's first case)
PATH_SEED0 = 10001                          # path samples: seeds apart from the LVF decks' 1..N
NAMES = {"p": "kP", "n": "kN", "l": "kL"}


def _pct(x, d=1):
    return "n/a" if x is None or not np.isfinite(x) else f"{x * 100:+.{d}f} %"


# ---------------------------------------------------------------------------------------------
# sens-lib
def sens_summary(data: dict) -> str:
    lines = [f"sens-lib {data['corner']}: k = fraction of the value per 10 mV / 10 mV / 1 nm "
             f"(median over points >= 10 % of their table's largest, [min, max])"]
    for r in data["summary"]:
        lines.append(f"  {r['cell']:16} {r['table']:16} " + "  ".join(
            f"{NAMES[p]} {r['k' + p][1]:+.4f} [{r['k' + p][0]:+.4f}, {r['k' + p][2]:+.4f}]" for p in "pnl"))
    if "check" in data:
        for gk in ("state", "default"):
            rs = [r for r in data["check"] if r.get("groups", "state") == gk]
            if not rs:
                continue
            w = max(rs, key=lambda r: r["worst"])
            lines.append(f"  first order vs direct +-{data['check_at']['dVthp'] * 1e3:g} mV / "
                         f"+-{data['check_at']['dL'] * 1e9:g} nm, {gk} groups: worst {w['worst']:.2%} "
                         f"({w['cell']} {w['worst_at']}), median of medians {np.median([r['median'] for r in rs]):.3%}")
    return "\n".join(lines)


def sens_report(data: dict, md: Path):
    h, d0 = data["h"], data["d0"]
    L = [f"# Delay and transition sensitivities to Vth and L ({data['corner']})", "",
         "Made by `epric sens-lib` (`make sens-lib`). Every number from ngspice: the library at "
         f"{data['corner']} and at +-h of dVthp, dVthn, dL (h = {h['dVthp'] * 1e3:g} mV, {h['dVthn'] * 1e3:g} mV, "
         f"{h['dL'] * 1e9:g} nm), the monitor's shift hooks on every device of each cell (`epric char --shift`). "
         "Per timing group, table and point:",
         "", "    k = D0 (y(+h) - y(-h)) / (2 h y0)   (D0 = 10 mV, 10 mV, 1 nm)    s = k * y0 (library units per D0)",
         "", "Positive dVthp/dVthn is a larger |Vth| (a slower device), as in the monitor. Files: "
         + ", ".join(f"`{Path(f).name}`" for f in data["files"]) + " (beside each per-cell Liberty, "
         "CSV: one row per point with value, kp, kn, kl, sp, sn, sl; JSON: the same as 7x7 arrays).", "",
         f"Characterisation: {data['char']}.", "",
         "## Per cell (points at >= 10 % of their table's largest |value|; median [min, max] over every timing group)", "",
         "| cell | table | kP | kN | kL |", "|---|---|---|---|---|"]
    for r in data["summary"]:
        L.append(f"| {r['cell']} | {r['table']} | " + " | ".join(
            f"{r['k' + p][1]:+.4f} [{r['k' + p][0]:+.4f}, {r['k' + p][2]:+.4f}]" for p in "pnl") + " |")
    if "check" in data:
        c = data["check_at"]
        L += ["", f"## First order against libraries shifted directly by +-{c['dVthp'] * 1e3:g} mV / "
              f"+-{c['dL'] * 1e9:g} nm", "",
              "Prediction y0 + s dx / D0 per point against the library characterised at the shift. "
              "`worst`/`median`: |prediction - direct| / |direct| over every point of the cell's groups; "
              "`worst ps`: the largest absolute difference; `curvature share`: median of |prediction - direct| / "
              "|direct - y0| (the part of the change the first order misses). `state` groups hold one sensitising "
              "state (a single-state arc or a `when` group); `default` groups of state-dependent arcs are the "
              "point-wise worst of their states, and where two states cross (xor2, mux2 S at slow input and "
              "light load) the worst changes state inside the +-h step: the table has a kink there and its "
              "first order is only as good as the kink allows.", ""]
        for gk in ("state", "default"):
            rs = [r for r in data["check"] if r.get("groups", "state") == gk]
            if not rs:
                continue
            w = max(rs, key=lambda r: r["worst"])
            L += [f"**{gk} groups**: worst {w['worst']:.2%} ({w['cell']} {w['worst_at']}, shift "
                  f"{', '.join(f'{x:+g}' for x in w['shift_mV_mV_nm'])}), median over rows "
                  f"{np.median([r['median'] for r in rs]):.3%}, curvature share median "
                  f"{np.median([r['share_median'] for r in rs]):.1%}.", "",
                  "| cell | kind | shift (mV, mV, nm) | worst | worst ps | median | curvature share | worst at |",
                  "|---|---|---|---|---|---|---|---|"]
            for r in rs:
                s = ", ".join(f"{x:+g}" for x in r["shift_mV_mV_nm"])
                L.append(f"| {r['cell']} | {r['kind']} | {s} | {r['worst']:.2%} | {r['worst_abs'] * 1e3:.2f} | "
                         f"{r['median']:.3%} | {r['share_median']:.1%} | {r['worst_at']} |")
            L.append("")
    if "step_study" in data:
        L += ["", "## Step study (the monitor's, repeated for cells)", "",
              f"On {', '.join(c.replace('sg13g2_', '') for c in data.get('step_cells', data['cells']))}: "
              "|k(h) - k(default h)| over every point at >= 10 % of its table's largest value, in units of k "
              "(0.001 = 0.1 % of the value per 10 mV or 1 nm):", "",
              "| half step Vth / L | kP median | kP 95 % | kN median | kN 95 % | kL median | kL 95 % |",
              "|---|---|---|---|---|---|---|"]
        for r in data["step_study"]:
            L.append(f"| {r['h_vth_mV']:g} mV / {r['h_l_nm']:g} nm | " + " | ".join(
                f"{r[p + '_median']:.5f} | {r[p + '_p95']:.5f}" for p in "pnl") + " |")
    atomic_write(md, "\n".join(L) + "\n")
    atomic_write(md.with_suffix(".json"), json.dumps(data, indent=1))
    print(f"[sens-lib] wrote {md}", file=sys.stderr)


# ---------------------------------------------------------------------------------------------
# variation report
def make(cells, corner: str, out: Path, work: Path, md: Path, jobs=None, samples=200, draws=100,
         study_cell="sg13g2_inv_1"):
    from epric.char import lvf, run as char
    from epric.char.variation import H, stencil
    from epric.checks import variation as cv
    from epric.kit import Corner, shipped_info
    t0 = time.time()
    c = Corner.get(corner)
    info = shipped_info(c.name, Path(work) / "cache")
    wd = Path(work) / "variation"
    data = {"corner": c.name, "samples": samples}
    data["draws"] = {k: lvf.draws(c, c.section + sfx, [1, 2, 1], wd, extra)
                     for k, sfx, extra in (("mismatch", "_mismatch", False), ("stat", "_stat", False),
                                           ("stat_other_deck", "_stat", True))}
    data["lvf"] = lvf.run(cells, c.name, out, work, jobs, samples)
    if study_cell:
        data["study"] = lvf.study(study_cell, c.name, out, work, jobs, samples)
    lib = Path(data["lvf"]["lib"])
    data["pocv"] = []
    for vfile, one, zero in CHAINS:
        need = _cells_of(vfile)
        if not need <= set(cells):
            print(f"[variation] {vfile} needs {sorted(need - set(cells))}: left out", file=sys.stderr)
            continue
        r = cv.pocv_check(lib, Path(vfile), "in", "out", PATH_SLEW, PATH_LOAD, c, info["header"],
                          range(PATH_SEED0, PATH_SEED0 + samples), wd / Path(vfile).stem, one, zero, None, jobs)
        r["chain"] = Path(vfile).stem
        data["pocv"].append(r)
    if not data["pocv"]:
        raise EpricError("variation-report: no chain of tests/cases has all its cells in --cells")
    if draws:
        vfile, one, zero = next(ch for ch in CHAINS if _cells_of(ch[0]) <= set(cells))
        libs = {"base": char.merge(cells, c.name, out, Path(work) / "cache")}
        for k, sc in stencil(c, H).items():
            libs[k] = (char.merge(cells, sc.name, out, Path(work) / "cache"), H[k[0]])
        data["global"] = cv.global_check(Path(vfile), "in", "out", PATH_SLEW, PATH_LOAD, c, info["header"],
                                         range(1, draws + 1), wd / "global", libs, one=one, zero=zero, workers=jobs)
        data["global"]["chain"] = Path(vfile).stem
    data["wall_s"] = time.time() - t0
    atomic_write(md.with_suffix(".json"), json.dumps(data, indent=1, default=str))   # first: hours of runs
    write(data, md)
    print(f"[variation-report] wrote {md}, {md.with_suffix('.png').name}, {md.with_suffix('.json').name} "
          f"({data['wall_s']:.0f} s)", file=sys.stderr)
    return data


def write(data: dict, md: Path):
    """The markdown and the PNG from the report's data (also `epric variation-report --from-json`)."""
    png = md.with_suffix(".png")
    _plot(png, data)
    atomic_write(md, render(data, png.name))


def _cells_of(vfile) -> set:
    from epric.netlist import verilog
    return {cell for cell, _, _ in verilog.read(Path(vfile))[2]}


def _plot(png: Path, data: dict):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    r = data["pocv"][0]
    fig, axs = plt.subplots(1, 2, figsize=(9, 3.2), dpi=80)
    for ax, row in zip(axs, r["rows"]):
        x = np.array(r["samples"][row["launch"]])
        ax.hist(x, bins=25, density=True, color="#9ab", label=f"ngspice Monte Carlo ({len(x)})")
        lo = min(x.min(), row["sta_mean_ps"] - 4 * row["sta_late_ps"])
        hi = max(x.max(), row["sta_mean_ps"] + 4 * row["sta_late_ps"])
        g = np.linspace(lo, hi, 300)
        for mu, sg, lab, st in ((row["sta_mean_ps"], row["sta_late_ps"], "OpenSTA POCV (LVF)", "-"),
                                (row["mc_mean_ps"], row["sta_late_ps"], "OpenSTA's sigma at the MC mean", "--"),
                                (row["mc_mean_ps"], row["mc_std_ps"], "Gaussian of the samples", ":")):
            ax.plot(g, np.exp(-0.5 * ((g - mu) / sg) ** 2) / (sg * np.sqrt(2 * np.pi)), st, color="k", label=lab)
        ax.set_title(f"{r['chain']}, {row['launch']} launch", fontsize=9)
        ax.set_xlabel("path delay [ps]", fontsize=8)
        ax.tick_params(labelsize=7)
    axs[0].legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(png)
    plt.close(fig)


def figures(data: dict) -> list:
    """[(id, figure, bound, measured, met)] of the report's summary table."""
    lvf = data["lvf"]
    ho = [r for r in lvf["heldout"] if r["sigma"] == "std"]
    rows = []
    if ho:
        w = max(ho, key=lambda r: abs(r["error"]))
        rows.append(("lvf-heldout", "LVF sigma at held-out grid points vs Monte Carlo (std)", "<= 10 %",
                     f"{abs(w['error']):.1%} worst ({w['cell']} {w['group']} {w['table']} {tuple(w['point'])})",
                     all(r["ok"] for r in ho)))
    for r in data["pocv"]:
        w = max(r["rows"], key=lambda x: abs(x["sigma_error"]))
        rows.append((f"pocv-{r['chain']}", f"OpenSTA POCV sigma of {r['chain']} vs its Monte Carlo "
                     f"({w['n']} samples)", "<= 15 %", f"{w['sigma_error']:+.1%} ({w['launch']} launch)",
                     all(abs(x["sigma_error"]) <= 0.15 for x in r["rows"])))
    return rows


def render(data: dict, png: str) -> str:
    c = data["corner"]
    lvf = data["lvf"]
    L = [f"# Process variation at {c}: LVF, POCV and the global model", "",
         "Made by `epric variation-report` (`make variation-report`; `make lvf` and `make sens-lib` alone). "
         "Every number is from ngspice on the kit's statistical model sections; OpenSTA 3.1.0 reads the LVF "
         f"library with no warning. Wall {data['wall_s'] / 60:.0f} min on this machine (loaded).", "",
         "| id | figure | bound | measured | met |", "|---|---|---|---|---|"]
    for fid, fig, b, m, ok in figures(data):
        L.append(f"| {fid} | {fig} | {b} | {m} | {'yes' if ok else '**no** (UNMET.md)'} |")
    d = data["draws"]
    L += ["", "## How ngspice draws the samples", "",
          "`reset` in a `.control` loop re-reads the stored netlist and evaluates every `agauss()`/`gauss()` of "
          "the kit's sections again, so each `reset` is a new sample; `setseed N` just before it makes "
          "sample N reproducible (N >= 1: seed 0 gave a different draw each time). Two kit inverters at "
          "VDD/2 input, output V per seed (templates/mc_draws.sp):", "",
          "| section | seed 1 | seed 2 | seed 1 again |", "|---|---|---|---|"]
    for k, rows in d.items():
        L.append(f"| {k} | " + " | ".join(f"{a:.4f} / {b:.4f}" for _, a, b in rows) + " |")
    L += ["", "Mismatch: the two inverters differ (each device draws its own delvto, factuo, dl, dw); global "
          "(`_stat`): they are equal, and a deck with another instance in it draws the same values for the "
          "same seed, so the path and the rings below see the same chip for the same seed.", ""]
    L += [f"## LVF ({lvf['samples']} samples per grid point, seeds {lvf['seeds'][0]}..{lvf['seeds'][1]})", "",
          "For every arc state: Monte Carlo (section `mos_" + c + "_mismatch`) at index positions {0, 1, 3, 6} "
          "of both axes (16 of 49 points), every point with the same seeds. The sigma over the whole grid: "
          "sigma^2 = a_p s_p^2 + a_n s_n^2 + a_l s_l^2 with s the sens-lib tables and a fitted (non-negative, "
          "relative) to the 16 points, times the Monte Carlo/fit ratio interpolated bilinearly between them; "
          "early and late are the semi-deviations below and above the mean (each equals sigma for a normal "
          "distribution). A default group takes the sigma of the state that sets its value at each point. "
          f"Library: `{Path(lvf['lib']).name}` (ocv_sigma_cell_rise/fall, ocv_sigma_rise/fall_transition, "
          "sigma_type early and late, in every combinational timing group).", ""]
    if "study" in data:
        s = data["study"]
        L += [f"Subset study: {s['cell']} ({s['state']}) by Monte Carlo at all 49 points, {s['samples']} samples; "
              "|table sigma / Monte Carlo sigma - 1| over the grid:", "",
              "| subset | table | worst | median |", "|---|---|---|---|"]
        for r in s["rows"]:
            L.append(f"| {{{', '.join(map(str, r['subset']))}}} | {r['table']} | {r['worst']:.1%} | {r['median']:.1%} |")
        L.append("")
    L += ["Per cell: sigma / nominal at mid-grid (index 3, 3), median over its timing groups, for delays and "
          "transitions; the Monte Carlo mean against the nominal table (median, worst); held-out points "
          "(2,4), (4,2), (5,5) of every single-state group, worst |error| of std, early, late:", "",
          "| cell | delay sigma/nominal | transition sigma/nominal | mean shift median | worst | held-out worst |",
          "|---|---|---|---|---|---|"]
    for cell, cd in lvf["cells"].items():
        dl = [g["rel_mid"] for g in cd["groups"] if g["table"].startswith("cell_")]
        tr = [g["rel_mid"] for g in cd["groups"] if not g["table"].startswith("cell_")]
        ho = [abs(r["error"]) for r in lvf["heldout"] if r["cell"] == cell]
        L.append(f"| {cell} | {np.median(dl):.2%} | {np.median(tr):.2%} | {_pct(cd['mean_shift_median'], 2)} | "
                 f"{_pct(cd['mean_shift_worst'], 2)} | {max(ho):.1%} |" if ho else
                 f"| {cell} | {np.median(dl):.2%} | {np.median(tr):.2%} | {_pct(cd['mean_shift_median'], 2)} | "
                 f"{_pct(cd['mean_shift_worst'], 2)} | - |")
    L += ["", f"## POCV: OpenSTA against Monte Carlo of the same chain", "",
          f"`sta_pocv_mode normal` (OpenSTA 3.1.0 has no `sta_pocv_enabled`: the mode switches POCV on), "
          "arrival at quantile 0 and 1 (`sta_pocv_quantile`): late sigma = max-path difference, early = "
          f"min-path difference. Input transition {PATH_SLEW * 1e12:g} ps, output load {PATH_LOAD * 1e15:g} fF. "
          f"ngspice: the transistor-level chain at `mos_{c}_mismatch`, seeds {PATH_SEED0}.. (apart from the "
          "LVF decks' seeds).", "",
          "| chain | launch | samples | MC mean | STA mean | MC std | MC early / late | STA late | STA early | sigma error |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for r in data["pocv"]:
        for x in r["rows"]:
            L.append(f"| {r['chain']} | {x['launch']} | {x['n']} | {x['mc_mean_ps']:.1f} ps | {x['sta_mean_ps']:.1f} ps | "
                     f"{x['mc_std_ps']:.2f} ps | {x['mc_early_ps']:.2f} / {x['mc_late_ps']:.2f} ps | "
                     f"{x['sta_late_ps']:.2f} ps | {x['sta_early_ps']:.2f} ps | {x['sigma_error']:+.1%} |")
    L += ["", "Stage by stage (rise launch, from the same samples): OpenSTA adds the stages' sigmas as "
          "independent (the path sigma did not change when every ocv_sigma_*_transition was set to 0: the "
          "transition sigma does not enter the path), while in the chain a stage's delay is correlated with "
          "its neighbours' (a slow stage also gives a slow edge to the next; the next stage's input "
          "capacitance varies with its own devices):", "",
          "| chain | sqrt(sum of stage variances) | std of the stage sum | adjacent-stage correlation |",
          "|---|---|---|---|"]
    for r in data["pocv"]:
        s = r["stages"]
        L.append(f"| {r['chain']} | {s['indep_ps']:.2f} ps | {s['sum_std_ps']:.2f} ps | "
                 f"{min(s['adjacent_corr']):+.2f} .. {max(s['adjacent_corr']):+.2f} |")
    L += ["", f"![chain delay histogram and OpenSTA's Gaussian]({png})", ""]
    if "global" in data:
        g = data["global"]
        n = g["rows"][0]["n"]
        L += [f"## The global model (`mos_{c}_stat`) against the process monitor ({n} draws)", "",
              f"Per draw (seed 1..{n}): the transistor-level {g['chain']} delay and the monitor rings' "
              "frequencies (std, npass, ppass; the monitor's decks with the `_stat` section). The monitor "
              "inverts each draw's three frequencies into (dVthp, dVthn, dL) (eq. 3, nominal sensitivities); "
              "the path's arrival sensitivities (OpenSTA on sens-lib's +-h libraries) turn that into a "
              "predicted delay, nominal ngspice delay x (1 + sum k x).", "",
              "| launch | nominal | mean | chip-to-chip sigma/mean | predicted from the monitor | spread ratio | "
              "correlation | rms of predicted/actual - 1 |", "|---|---|---|---|---|---|---|---|"]
        for r in g["rows"]:
            L.append(f"| {r['launch']} | {r['nominal_ps']:.1f} ps | {r['mean_ps']:.1f} ps | {r['rel_sigma']:.2%} | "
                     f"{r['pred_rel_sigma']:.2%} | {r['spread_ratio']:.3f} | {r['corr']:.3f} | {r['resid_rel_rms']:.2%} |")
        L += ["", "| ring | nominal | mean | sigma/mean | correlation of period with the path delay |",
              "|---|---|---|---|---|"]
        for r in g["rings"]:
            L.append(f"| {r['ring']} | {r['f0_mhz']:.1f} MHz | {r['mean_mhz']:.1f} MHz | {r['rel_sigma']:.2%} | "
                     f"{r['corr_period_path']:+.3f} |")
        xs = g["x_sigma"]
        L += ["", f"The monitor's estimates over the draws: sigma of dVthp {xs[0] * 1e3:.1f} mV, dVthn "
              f"{xs[1] * 1e3:.1f} mV, dL {xs[2] * 1e9:.2f} nm.", ""]
    return "\n".join(L) + "\n"
