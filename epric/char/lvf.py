"""LVF sigma tables from the kit's mismatch model, by Monte Carlo in ngspice.

How the kit draws mismatch (models/cornerMOSlv.lib section mos_<corner>_mismatch, which includes
sg13g2_moslv_mismatch.lib and sg13g2_moslv_mod_mismatch.lib): every sg13_lv_nmos/pmos instance
line of the device subcircuit carries `agauss` terms evaluated when the netlist is expanded,
independently per device:
    delvto = agauss(0, sg13g2_lv_<n|p>mos_delvto_mm / sqrt(m*l*w*1e12), 1)   (V; area in um^2)
    factuo = agauss(1, sg13g2_lv_<n|p>mos_factuo_mm / sqrt(m*l*w*1e12), 1)   (mobility factor)
    w, l   = agauss(w|l, sg13g2_lv_<n|p>mos_dw_mm | _dl_mm, 1)               (m, not area-scaled)
with the one-sigma values in sg13g2_moslv_mismatch.lib.

How ngspice draws new samples in a .control loop (measured on ngspice 45, tests/test_variation.py):
`reset` re-reads the stored netlist and evaluates every agauss/gauss again, so each `reset` is a
new sample; `setseed N` just before it makes that sample reproducible (the same N gives the same
draws in any deck with the same devices), and N = 0 is not reproducible.  A Monte Carlo deck is
the arc deck at section mos_<corner>_mismatch with each point's block repeated per sample and
opened by `setseed <sample>` + `reset` (the nominal decks set each point's input and load by
`alter` without a reset; after the reset the block's alters set them again).  Seeds 1..N are the same for every grid point (common random numbers): sample k is
the same set of devices at every point, so a sigma table is one population's, smooth over the
grid.
"""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import numpy as np

from epric import EpricError
from epric.char import combinational as comb
from epric.spice.run import Job

N_SAMPLES = 200
SEED0 = 1            # samples are seeds SEED0 .. SEED0+N-1 (setseed 0 is not reproducible)
MC_CHUNK = 60        # sample runs per ngspice process
_BLOCK = re.compile(r"(?m)^\* ---- point ")


def subset(n: int) -> list:
    """Grid positions of one axis where the Monte Carlo runs: first, middle, last."""
    return sorted({0, (n - 1) // 2, n - 1})


def mismatch(corner):
    """The corner with the kit's mismatch section (mos_tt -> mos_tt_mismatch)."""
    return replace(corner, section=corner.section + "_mismatch")


def replicate(deck: str, ids: list, seeds) -> tuple[str, list]:
    """An arc deck's point blocks repeated per seed, each opened by `setseed <seed>` + `reset`
    (the arc decks set a point's input and load with `alter` and no reset, so the new draw comes
    first and the point's alters after it); ids '<i>_<j>' become '<i>_<j>_<seed>'."""
    parts = _BLOCK.split(deck)
    head, blocks = parts[0], ["* ---- point " + b for b in parts[1:]]
    if len(blocks) != len(ids):
        raise EpricError(f"Monte Carlo: arc deck has {len(blocks)} point blocks, expected {len(ids)}")
    tail_at = blocks[-1].find("\nquit\n")
    if tail_at < 0:
        raise EpricError("Monte Carlo: arc deck without 'quit' after its points")
    tail = blocks[-1][tail_at:]
    blocks[-1] = blocks[-1][:tail_at]
    out, new_ids = [], []
    for pid, b in zip(ids, blocks):
        if "\nreset\n" in b or b.count(f'"EPRIC {pid} ') != 1 or not b.startswith(f"* ---- point {pid}:"):
            raise EpricError(f"Monte Carlo: point block {pid} of the arc deck is not as templates/arc_point.sp writes it")
        first, rest = b.split("\n", 1)
        for s in seeds:
            sid = f"{pid}_{s}"
            out.append(first.replace(f"* ---- point {pid}:", f"* ---- point {sid}:", 1) + f"\nsetseed {s}\nreset\n"
                       + rest.replace(f'"EPRIC {pid} ', f'"EPRIC {sid} ', 1).rstrip("\n"))
            new_ids.append(sid)
    return head + "\n".join(out) + tail, new_ids


def mc_jobs(plan, points, seeds, chunk: int = MC_CHUNK, tag: str = "lvf") -> list:
    """Monte Carlo jobs of every arc state of a Plan (combinational.Plan) at grid `points`
    [(i, j)] for `seeds`, `chunk` sample runs a deck, in <workdir>/<tag>/."""
    corner = mismatch(plan.corner)
    jobs = []
    per = max(1, chunk // max(1, len(seeds)))          # points per deck if a deck holds all seeds
    for arc in plan.arcs:
        for st in arc.states:
            for p0 in range(0, len(points), per):
                pts = points[p0:p0 + per]
                base = comb.arc_jobs(plan.sub, corner, plan.info["header"], st, plan.i1, plan.i2, plan.maxcap,
                                     plan.workdir / tag, plan.netlist, plan.wf, chunk=len(pts), points=pts,
                                     load_offset=plan.load_offset)
                if len(base) != 1:
                    raise EpricError("Monte Carlo: expected one arc deck per point set")
                b = base[0]
                state, _, neg = b.meta
                for s0 in range(0, len(seeds), chunk):
                    ss = list(seeds[s0:s0 + chunk])
                    deck, ids = replicate(b.deck, b.expect, ss)
                    path = b.path.with_name(f"{b.path.stem}_p{p0}_s{ss[0]}.sp")
                    j = Job(deck, path, f"{b.context}, Monte Carlo seeds {ss[0]}..{ss[-1]}", ids, b.nvalues)
                    j.meta = (state, [(a, c, s) for a, c in pts for s in ss], neg)
                    j.weight = len(ids) * max(1, len(plan.sub.devices))
                    jobs.append(j)
    return jobs


def collect(results, vdd: float, cell: str) -> dict:
    """{state: {(i, j): {table: array over samples (s)}}} from mc_jobs' results; every sample
    must settle as in the nominal decks."""
    out = {}
    for r in results:
        state, runs, neg = r.job.meta
        for a, b, s in runs:
            d1, s1, d2, s2, v1, v2 = r.rows[f"{a}_{b}_{s}"][:6]
            after1, after2 = (0.0, vdd) if neg else (vdd, 0.0)
            for val, rail in ((v1, after1), (v2, after2)):
                if abs(val - rail) > comb.SETTLE_TOL * vdd:
                    raise EpricError(f"cell {cell} arc {state.pin}->{state.out} point ({a},{b}) seed {s}: output "
                                     f"{val:.4g} V not settled (expected {rail} V); deck {r.job.path}")
            if min(s1, s2) <= 0:
                raise EpricError(f"cell {cell} arc {state.pin}->{state.out} point ({a},{b}) seed {s}: "
                                 f"non-positive transition; deck {r.job.path}")
            t = out.setdefault(state, {}).setdefault((a, b), {k: {} for k in comb.TABLES})
            if neg:
                t["cell_fall"][s], t["fall_transition"][s], t["cell_rise"][s], t["rise_transition"][s] = d1, s1, d2, s2
            else:
                t["cell_rise"][s], t["rise_transition"][s], t["cell_fall"][s], t["fall_transition"][s] = d1, s1, d2, s2
    return {st: {pt: {k: np.array([v[s] for s in sorted(v)]) for k, v in tabs.items()} for pt, tabs in pts.items()}
            for st, pts in out.items()}


def stats(x: np.ndarray) -> dict:
    """mean, std and the early/late semi-deviations (root mean square of the deviations below /
    above the mean; each equals the std for a normal distribution)."""
    m = float(np.mean(x))
    dv = x - m
    lo, hi = dv[dv < 0], dv[dv > 0]
    return {"n": int(len(x)), "mean": m, "std": float(np.std(x, ddof=1)),
            "early": float(np.sqrt(np.mean(lo ** 2))) if len(lo) else 0.0,
            "late": float(np.sqrt(np.mean(hi ** 2))) if len(hi) else 0.0}


# ---------------------------------------------------------------------------------------------
# sigma tables over the whole grid
#: held-out grid positions (7x7 grids): Monte Carlo there too, never used by the fit
HELDOUT = ((2, 4), (4, 2), (5, 5))
#: held-out bound: |sigma(table) / sigma(Monte Carlo) - 1| at the held-out points
BOUND = 0.10
SIGMAS = ("std", "early", "late")


def positions(n: int) -> list:
    """Grid positions of one axis where the Monte Carlo runs: 0, 1, the middle and the last.
    Measured on inv_1 (Monte Carlo at all 49 points, reports/variation_tt.md): with {0, 3, 6}
    the sigma tables were off by up to 20 % (rise_transition at slow input and light load),
    with {0, 1, 3, 6} by 8.7 %; sigma moves fastest between the first two index values."""
    return sorted({0, min(1, n - 1), (n - 1) // 2, n - 1})


def _bilinear(m: np.ndarray, pos, i1, i2) -> np.ndarray:
    """The values `m` at the sub-grid pos x pos, interpolated (Liberty-style, bilinear in the
    index values) to every point of the i1 x i2 grid."""
    x1, x2 = np.asarray(i1)[pos], np.asarray(i2)[pos]
    sub = m[np.ix_(pos, pos)]
    out = np.zeros((len(i1), len(i2)))
    for a, v1 in enumerate(i1):
        k = int(np.clip(np.searchsorted(x1, v1, side="right") - 1, 0, len(pos) - 2))
        u = (v1 - x1[k]) / (x1[k + 1] - x1[k])
        for b, v2 in enumerate(i2):
            j = int(np.clip(np.searchsorted(x2, v2, side="right") - 1, 0, len(pos) - 2))
            w = (v2 - x2[j]) / (x2[j + 1] - x2[j])
            out[a, b] = ((1 - u) * (1 - w) * sub[k, j] + u * (1 - w) * sub[k + 1, j]
                         + (1 - u) * w * sub[k, j + 1] + u * w * sub[k + 1, j + 1])
    return out


def sigma_table(mc: dict, sens: dict, pos, i1, i2) -> dict:
    """One table's sigma over the whole grid from Monte Carlo at pos x pos (mc: {(i, j): stats})
    and the cell's sensitivity tables (char/variation.py: s_p, s_n, s_l in library units per D0).

    First order, independent parameters: sigma^2 = a_p s_p^2 + a_n s_n^2 + a_l s_l^2; the a's
    (non-negative least squares, relative) are the effective variances of the three directions
    that the kit's per-device draws (delvto, factuo, dl, dw) add up to.  The Monte Carlo sigma
    over that shape, interpolated bilinearly between the Monte Carlo points, corrects what the
    three directions miss (per-device rather than common shifts); early and late likewise."""
    from scipy.optimize import nnls
    basis = [np.asarray(sens[f"s{p}"], float) ** 2 for p in ("p", "n", "l")]
    pts = [(a, b) for a in pos for b in pos]
    missing = [p for p in pts if p not in mc]
    if missing:
        raise EpricError(f"LVF: no Monte Carlo at grid points {missing}")
    y = np.array([mc[p]["std"] ** 2 for p in pts])
    if np.any(y <= 0):
        raise EpricError(f"LVF: zero Monte Carlo spread at a grid point ({pts[int(np.argmin(y))]})")
    A = np.array([[bb[p] for bb in basis] for p in pts])
    coef, _ = nnls(A / y[:, None], np.ones(len(y)))
    model = np.sqrt(sum(c * bb for c, bb in zip(coef, basis)))
    out = {"coef": coef.tolist()}
    if np.all(model > 0):
        out["method"] = "sensitivity shape x Monte Carlo ratio"
        for s in SIGMAS:
            r = np.ones_like(model)
            for p in pts:
                r[p] = mc[p][s] / model[p]
            out[s] = model * _bilinear(r, pos, i1, i2)
    else:                      # a direction the cell does not feel at some point: sigma itself
        out["method"] = "Monte Carlo, bilinear"
        for s in SIGMAS:
            m = np.zeros_like(model)
            for p in pts:
                m[p] = mc[p][s]
            out[s] = _bilinear(m, pos, i1, i2)
    return out


# ---------------------------------------------------------------------------------------------
# a library's LVF
LVF_VERSION = "1"     # bump when the Monte Carlo decks or their reading change: invalidates the cache


def _mc_cached(plans, points: dict, seeds, workers, cache: Path) -> dict:
    """{cell: {state tag: {(i, j): {table: samples}}}} for every plan, from the cache where the
    cell's key, points and seeds are unchanged, else from ngspice (one cell after the other on the
    pool, heaviest first, each cell's samples cached as soon as they are in)."""
    import json
    from epric.kit import atomic_write, sha
    from epric.spice.run import run_jobs
    out, todo = {}, []
    for plan in plans:
        pts = points[plan.cell]
        key = sha("\x00".join([plan.key, repr(pts), repr(list(seeds)), LVF_VERSION, plan.corner.section]))
        f = Path(cache) / f"lvf_{plan.cell}_{key}.json"
        if f.is_file():
            raw = json.loads(f.read_text())
            out[plan.cell] = {tag: {tuple(int(x) for x in pt.split("_")): {t: np.array(v) for t, v in tabs.items()}
                                    for pt, tabs in per.items()} for tag, per in raw.items()}
        else:
            todo.append((plan, f, mc_jobs(plan, pts, seeds)))
    todo.sort(key=lambda x: -sum(j.weight for j in x[2]))
    for plan, f, js in todo:      # one cell at a time, each cached when done (a long run can resume)
        r = run_jobs(js, workers, f"LVF Monte Carlo {plan.cell} ({sum(len(j.expect) for j in js)} runs)")
        d = collect(r, plan.corner.vdd, plan.cell)
        out[plan.cell] = {st.tag(): per for st, per in d.items()}
        atomic_write(f, json.dumps({tag: {f"{a}_{b}": {t: v.tolist() for t, v in tabs.items()}
                                          for (a, b), tabs in per.items()} for tag, per in out[plan.cell].items()}))
    return out


def groups_of(plan):
    """[(library key (cell, out, related_pin, when), [states])]: a conditional arc's states each
    with its `when` and the default group over all of them; otherwise the one state."""
    from epric.liberty.read import norm_when
    g = []
    for arc in plan.arcs:
        if arc.conditional:
            for st in arc.states:
                g.append(((plan.cell, st.out, arc.pin, norm_when(st.when())), [st]))
        g.append(((plan.cell, arc.states[0].out, arc.pin, ""), list(arc.states)))
    return g


def run(cells, corner: str, out: Path, work: Path, jobs=None, n: int = N_SAMPLES, heldout=HELDOUT,
        heldout_cells=None):
    """LVF for `cells` at `corner`: sens-lib (the shapes), Monte Carlo at positions() x positions()
    (and at the held-out points of `heldout_cells`, default all), sigma tables, the LVF Liberty
    per cell (OUT/<pvt>/<cell>.lvf.lib) and merged (OUT/sg13g2_epric_<pvt>_lvf.lib).  Returns the
    data for the report."""
    import sys
    from epric.char import plans as plan_kinds, variation
    from epric.char.run import libname
    from epric.kit import Corner, shipped_info
    from epric.liberty import lvf as lvf_lib, read, write as liberty
    from epric.spice.run import check_jobs, default_jobs
    if n < 2:
        raise EpricError(f"LVF: --samples must be >= 2, got {n}")
    workers = check_jobs(jobs) or default_jobs()
    base = Corner.get(corner)
    if base.shift is not None:
        raise EpricError(f"LVF: the corner must be unshifted, got {corner}")
    sdata, sens = variation.run(cells, corner, out, work, workers)
    cache = Path(work) / "cache"
    plans = [plan_kinds.make_plan(c, base, work, None, cache) for c in cells]
    bad = [p.cell for p in plans if not hasattr(p, "arcs") or getattr(p, "en_states", None)]
    if bad:
        raise EpricError(f"LVF covers combinational cells; not: {', '.join(bad)}")
    hcells = set(cells if heldout_cells is None else heldout_cells)
    points = {}
    for p in plans:
        pos = positions(len(p.i1))
        pts = [(a, b) for a in pos for b in pos]
        if p.cell in hcells:
            pts += [h for h in heldout if h not in pts and h[0] < len(p.i1) and h[1] < len(p.i2)]
        points[p.cell] = pts
    seeds = list(range(SEED0, SEED0 + n))
    mc = _mc_cached(plans, points, seeds, workers, cache)
    info = shipped_info(base.name, cache)
    from epric.units import time_unit
    tu = time_unit(info["header"]["time_unit"])          # library time unit in s
    data = {"corner": base.name, "samples": n, "seeds": [seeds[0], seeds[-1]], "cells": {}, "heldout": [],
            "sens": sdata}
    files = []
    for p in plans:
        src = Path(out) / base.name / f"{p.cell}.lib"
        nominal = read.read(src)["arcs"]
        pos = positions(len(p.i1))
        stats_ = {tag: {pt: {t: stats(x) for t, x in tabs.items()} for pt, tabs in per.items()}
                  for tag, per in mc[p.cell].items()}
        per_state = {}
        for arc in p.arcs:
            for st in arc.states:
                k = (p.cell, st.out, arc.pin, read.norm_when(st.when()) if arc.conditional else "")
                if k not in sens:
                    raise EpricError(f"LVF: no sensitivities for {k}")
                per_state[st.tag()] = {t: sigma_table({pt: v[t] for pt, v in stats_[st.tag()].items()},
                                                      sens[k][t], pos, p.i1, p.i2)
                                       for t in comb.TABLES}
        sig, rows = {}, []
        for key, sts in groups_of(p):
            sig[key] = {}
            for t in comb.TABLES:
                if len(sts) == 1:
                    tab = per_state[sts[0].tag()][t]
                else:          # the default group: the sigma of the state that is its value there
                    k_st = [(p.cell, s.out, key[2], read.norm_when(s.when())) for s in sts]
                    arg = np.argmax([nominal[k][t][2] for k in k_st], axis=0)
                    tab = {s: np.choose(arg, [per_state[x.tag()][t][s] for x in sts]) for s in SIGMAS}
                    tab["method"] = "state that sets the default value"
                sig[key][t] = tab
                y0 = nominal[key][t][2]
                mid = (len(p.i1) // 2, len(p.i2) // 2)
                eff = None
                if tab.get("coef") is not None:      # a in (s / library unit)^2 per D0^2 -> mV, mV, nm
                    eff = [float(np.sqrt(a) / tu * d0) for a, d0 in zip(tab["coef"], (10.0, 10.0, 1.0))]
                rows.append({"group": f"{key[2]}{'|' + key[3] if key[3] else ''}", "table": t,
                             "rel_mid": float(tab["std"][mid] / (y0[mid] * tu)), "method": tab["method"],
                             "eff_sigma_mV_mV_nm": eff})
            if len(sts) == 1 and p.cell in hcells:
                for h in points[p.cell]:
                    if h in [(a, b) for a in pos for b in pos]:
                        continue
                    for t in comb.TABLES:
                        s_mc = stats_[sts[0].tag()][h][t]
                        for s in SIGMAS:
                            e = sig[key][t][s][h] / s_mc[s] - 1
                            data["heldout"].append({"cell": p.cell, "group": rows[-1]["group"], "table": t,
                                                    "point": list(h), "sigma": s, "mc_ps": s_mc[s] * 1e12,
                                                    "table_ps": float(sig[key][t][s][h]) * 1e12, "error": float(e),
                                                    "ok": bool(abs(e) <= BOUND)})
        dst = Path(out) / base.name / f"{p.cell}.lvf.lib"
        lvf_lib.write(src, dst, sig, tu)
        files.append(dst)
        mean_shift = [float(stats_[tag][pt][t]["mean"] / (nominal_at(nominal, p, tag, t, pt) * tu) - 1)
                      for tag in stats_ for pt in stats_[tag] for t in comb.TABLES]
        data["cells"][p.cell] = {"groups": rows, "kit_sigmas": kit_sigmas(p.sub),
                                 "mean_shift_median": float(np.median(mean_shift)),
                                 "mean_shift_worst": float(max(mean_shift, key=abs)), "points": len(points[p.cell])}
    merged = Path(out) / f"{libname(base.name)}_lvf.lib"
    liberty.merge(files, merged, f"{libname(base.name)}_lvf", info)
    data["lib"] = str(merged)
    print(f"[lvf] wrote {merged} ({len(files)} cells)", file=sys.stderr)
    return data


def kit_sigmas(sub) -> dict:
    """The kit's one-sigma mismatch of the cell's devices (models/sg13g2_moslv_mismatch.lib and the
    agauss terms of sg13g2_moslv_mod_mismatch.lib): delvto / sqrt(m w l [um^2]) per device in mV,
    dl in nm; {'n': [mV per device], 'p': [...], 'dl_nm': {'n': x, 'p': y}}."""
    import re as _re
    from epric import kit
    from epric.units import spice_number
    f = kit.kit_dir() / "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
    par = dict((m.group(1), float(m.group(2))) for m in
               _re.finditer(r"^\.param\s+sg13g2_lv_(\w+)_mm\s*=\s*([-0-9.eE+]+)", f.read_text(), _re.M))
    out = {"n": [], "p": [], "dl_nm": {k: par[f"{k}mos_dl"] * 1e9 for k in ("n", "p")}}
    for m in sub.devices:
        w, l = spice_number(m.params["w"]), spice_number(m.params["l"])
        mult = spice_number(m.params.get("m", "1"))
        out[m.kind].append(float(par[f"{m.kind}mos_delvto"] / np.sqrt(mult * w * l * 1e12) * 1e3))
    return out


def nominal_at(nominal: dict, plan, tag: str, table: str, pt) -> float:
    """The nominal (mos_tt) table value of the arc state `tag` at grid point pt."""
    from epric.liberty.read import norm_when
    for arc in plan.arcs:
        for st in arc.states:
            if st.tag() == tag:
                k = (plan.cell, st.out, arc.pin, norm_when(st.when()) if arc.conditional else "")
                return float(nominal[k][table][2][pt])
    raise EpricError(f"LVF: no arc state {tag} in {plan.cell}")


# ---------------------------------------------------------------------------------------------
# how the draws are made (a demonstration the report shows and the tests check)
def draws(corner, section: str, seeds, workdir: Path, extra: bool = False) -> list:
    """[(seed, v(Y1), v(Y2))] of two kit inverters at VDD/2 input (templates/mc_draws.sp), one
    `setseed <seed>` + `reset` + `op` per seed; extra: an unrelated nand2_1 in the deck too."""
    from epric import kit
    from epric.spice.run import fill, fmt, run_jobs, template
    blocks = "\n".join(f"setseed {s}\nreset\nop\necho \"EPRIC d{k} $&v(Y1) $&v(Y2)\"" for k, s in enumerate(seeds))
    deck = fill(template("mc_draws.sp"), SECTION=section, NETLIST=kit.stdcell_spice(), TEMP=fmt(corner.temp),
                VDD=fmt(corner.vdd), VIN=fmt(corner.vdd / 2), SEEDS=blocks,
                EXTRA="X3 Z VDD A VDD VSS sg13g2_nand2_1" if extra else "* (nothing else)")
    j = Job(deck, Path(workdir) / f"draws_{section}{'_extra' if extra else ''}.sp", f"draws ({section})",
            [f"d{k}" for k in range(len(seeds))], 2)
    r = run_jobs([j], 1, "draws")[0]
    return [(s, *r.rows[f"d{k}"]) for k, s in enumerate(seeds)]


# ---------------------------------------------------------------------------------------------
# the subset study: Monte Carlo at every grid point of one arc state
SUBSETS = ((0, 3, 6), (0, 2, 4, 6), (0, 1, 3, 6))


def study(cell: str, corner: str, out: Path, work: Path, jobs=None, n: int = N_SAMPLES, subsets=SUBSETS) -> dict:
    """Monte Carlo at all grid points of the cell's first arc state; per candidate subset the
    sigma tables (sigma_table) against it: worst and median |error| per table."""
    from epric.char import plans as plan_kinds, variation
    from epric.kit import Corner
    from epric.liberty.read import norm_when
    base = Corner.get(corner)
    _, sens = variation.run([cell], corner, out, work, jobs)
    plan = plan_kinds.make_plan(cell, base, work, None, Path(work) / "cache")
    pts = [(a, b) for a in range(len(plan.i1)) for b in range(len(plan.i2))]
    mc = _mc_cached([plan], {cell: pts}, list(range(SEED0, SEED0 + n)), jobs, Path(work) / "cache")[cell]
    arc = plan.arcs[0]
    st = arc.states[0]
    k = (cell, st.out, arc.pin, norm_when(st.when()) if arc.conditional else "")
    rows = []
    for sub in subsets:
        for t in comb.TABLES:
            s = {pt: stats(v[t]) for pt, v in mc[st.tag()].items()}
            tab = sigma_table(s, sens[k][t], list(sub), plan.i1, plan.i2)
            e = np.array([[tab["std"][a, b] / s[(a, b)]["std"] - 1 for b in range(len(plan.i2))]
                          for a in range(len(plan.i1))])
            rows.append({"subset": list(sub), "table": t, "worst": float(np.abs(e).max()),
                         "median": float(np.median(np.abs(e))), "method": tab["method"]})
    return {"cell": cell, "state": st.tag(), "samples": n, "rows": rows}
