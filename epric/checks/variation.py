"""Checks of the variation data: a path's Monte Carlo in ngspice (kit mismatch or global
statistical section) against OpenSTA's POCV arrival from the LVF library, and the global model's
chip-to-chip spread against what the process monitor predicts for the same draws."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from epric import EpricError, kit
from epric.checks.paths import BAD, _units
from epric.netlist import verilog
from epric.spice.run import Job, fill, fmt, run_jobs, template

TCL = Path(__file__).resolve().parents[1] / "tcl" / "pocv.tcl"
#: POCV arrival sigma vs the transistor-level Monte Carlo of the same path
BOUND = 0.15
T0, HOLD = 100e-12, 2e-9
MC_TSTEP, MC_TMAX = 10e-12, 1e-9
MC_CHUNK = 25          # samples per ngspice process


def path_nets(vfile, inp: str, out: str) -> list:
    """The nets of the one path from `inp` to `out` through a chain (each net drives exactly one
    instance input on the way), inp and out included."""
    from epric.char import logic
    _, _, insts = verilog.read(vfile)
    subs = kit.read_subckts()
    nets, cur = [inp], inp
    while cur != out:
        nxt = []
        for cell, inst, conns in insts:
            ins, outs = logic.pins(subs[cell])
            if any(conns.get(p) == cur for p in ins):
                nxt.append(conns[outs[0]])
        if len(nxt) != 1 or len(nets) > len(insts):
            raise EpricError(f"{vfile}: net {cur} does not lead along one chain to {out}")
        cur = nxt[0]
        nets.append(cur)
    return nets


def chain_mc(vfile, inp, out, slew, load, corner, section: str, seeds, workdir: Path, one=(), zero=(),
             header=None, net_loads=None, workers=None, label="path Monte Carlo") -> dict:
    """{'rise': array, 'fall': array, 'stages': samples x stages array} of the path's delay (s)
    per seed (and of each stage, rise launch), the kit's `section` (mos_tt_mismatch: every device
    drawn on its own; mos_tt_stat: one global draw per sample)."""
    from epric.char.waveform import driver_waveform, pwl, shape
    top, _, _ = verilog.read(vfile)
    nets = path_nets(vfile, inp, out)
    h = header
    wf = driver_waveform(corner, h)
    vmid = float(h["input_threshold_pct_rise"]) / 100 * corner.vdd
    tstop = T0 + 2 * HOLD
    head = fill(template("path_mc.sp"), TOP=top, VERILOG=Path(vfile).name, CORNER=corner.name, SECTION=section,
                NETLIST=kit.stdcell_spice(), TEMP=fmt(corner.temp), VDD=fmt(corner.vdd), SLEW=fmt(slew),
                HOLD=fmt(HOLD), IN=inp, OUT=out, LOAD=fmt(load),
                VIN=pwl(shape(wf, slew), fmt(T0), fmt(slew), fmt(corner.vdd), fmt(T0 + HOLD)),
                TIES="\n".join([f"Vtie_{p} {p} 0 {{vdd}}" for p in one] + [f"Vtie_{p} {p} 0 0" for p in zero]),
                INSTANCES=verilog.to_spice(vfile) + "".join(f"\nCw_{n} {n} 0 {fmt(c)}"
                                                            for n, c in (net_loads or {}).items()),
                SAMPLES="%%SAMPLES%%")
    stext = template("path_mc_sample.sp")
    jobs = []
    seeds = list(seeds)
    for c in range(0, len(seeds), MC_CHUNK):
        part = seeds[c:c + MC_CHUNK]
        stages = "\n".join(f"let epm_st{k}=-1\nmeas tran epm_st{k} trig v({a}) val={fmt(vmid)} cross=1 "
                           f"targ v({b}) val={fmt(vmid)} cross=1" for k, (a, b) in enumerate(zip(nets, nets[1:])))
        echo = " ".join(f"$&epm_st{k}" for k in range(len(nets) - 1))
        blocks = [fill(stext, SEED=s, IN=inp, OUT=out, VMID=fmt(vmid), TSTEP=fmt(MC_TSTEP), TSTOP=fmt(tstop),
                       TMAX=fmt(MC_TMAX), THOLD=fmt(T0 + HOLD), STAGES=stages, STAGE_ECHO=echo) for s in part]
        j = Job(head.replace("%%SAMPLES%%", "\n".join(blocks)), Path(workdir) / f"{top}_{section}_{part[0]}.sp",
                f"path {top} Monte Carlo ({section}) seeds {part[0]}..{part[-1]}", [f"s{s}" for s in part],
                4 + len(nets) - 1)
        jobs.append(j)
    res = run_jobs(jobs, workers, label)
    d = {"rise": [], "fall": [], "stages": []}
    v = corner.vdd
    for r in res:
        for s in r.job.expect:
            dr, df, vm, ve = r.rows[s][:4]
            d["stages"].append(r.rows[s][4:])
            lo_hi = sorted((vm, ve))
            if abs(lo_hi[0]) > 0.02 * v or abs(lo_hi[1] - v) > 0.02 * v:
                raise EpricError(f"path {top} sample {s}: output {vm:.3g} V / {ve:.3g} V not at opposite "
                                 f"rails after the edges; deck {r.job.path}")
            d["rise"].append(dr)
            d["fall"].append(df)
    return {k: np.array(x) for k, x in d.items()}


def sta_pocv(lib, vfile, inp, out, slew, load, one=(), zero=(), net_loads=None) -> dict:
    """OpenSTA (sta_pocv_mode normal) on the path: {'rise'|'fall': {'mean', 'late', 'early',
    'mean_min'}} in s: late = max-path arrival at quantile 1 minus quantile 0, early = min-path
    arrival at quantile 0 minus quantile 1."""
    top, _, _ = verilog.read(vfile)
    tu, cu = _units(lib)
    env = {**os.environ, "EPRIC_LIB": str(lib), "EPRIC_V": str(vfile), "EPRIC_TOP": top,
           "EPRIC_IN": inp, "EPRIC_OUT": out, "EPRIC_SLEW": fmt(slew / tu), "EPRIC_LOAD": fmt(load / cu),
           "EPRIC_ONE": " ".join(one), "EPRIC_ZERO": " ".join(zero),
           "EPRIC_NETLOADS": " ".join(f"{n} {fmt(c / cu)}" for n, c in (net_loads or {}).items())}
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True, text=True, env=env)
    text = p.stdout + p.stderr
    if p.returncode or BAD.search(text):
        raise EpricError(f"OpenSTA (POCV) on {vfile} with {lib}: " + "; ".join(
            ln for ln in text.splitlines() if BAD.match(ln))[:800])
    arr, cur = {}, None
    for ln in text.splitlines():
        if ln.startswith("EPRIC_PATH"):
            _, edge, pd, q = ln.split()
            cur = (edge, pd, int(q))
        m = re.match(r"^\s*(-?[0-9.]+)\s+data arrival time", ln)
        if m and cur and cur not in arr:
            arr[cur] = float(m.group(1)) * tu
    want = {(e, pd, q) for e in ("rise", "fall") for pd in ("max", "min") for q in (0, 1)}
    if set(arr) != want:
        raise EpricError(f"OpenSTA (POCV) found no {inp}->{out} path for {sorted(want - set(arr))} in {vfile}")
    return {e: {"mean": arr[(e, "max", 0)], "late": arr[(e, "max", 1)] - arr[(e, "max", 0)],
                "mean_min": arr[(e, "min", 0)], "early": arr[(e, "min", 0)] - arr[(e, "min", 1)]}
            for e in ("rise", "fall")}


def semi(x: np.ndarray) -> tuple:
    """(early, late) semi-deviations about the mean, as char/lvf.py defines them."""
    from epric.char.lvf import stats
    s = stats(np.asarray(x))
    return s["early"], s["late"]


def pocv_check(lvf_lib, vfile, inp, out, slew, load, corner, header, seeds, workdir, one=(), zero=(),
               net_loads=None, workers=None) -> dict:
    """OpenSTA's POCV sigma of the path against ngspice Monte Carlo (kit mismatch section) of the
    transistor-level path with the same seeds; rows per launch edge."""
    from epric.char.lvf import mismatch
    sta = sta_pocv(lvf_lib, vfile, inp, out, slew, load, one, zero, net_loads)
    mc = chain_mc(vfile, inp, out, slew, load, corner, mismatch(corner).section, seeds, workdir, one, zero,
                  header, net_loads, workers, "path Monte Carlo (mismatch)")
    rows = []
    st = mc["stages"]                         # samples x stages, rise launch
    sd = st.std(axis=0, ddof=1)
    corr = np.corrcoef(st.T)
    stages = {"std_ps": (sd * 1e12).tolist(), "mean_ps": (st.mean(axis=0) * 1e12).tolist(),
              "indep_ps": float(np.sqrt(np.sum(sd ** 2))) * 1e12,
              "sum_std_ps": float(np.std(st.sum(axis=1), ddof=1)) * 1e12,
              "adjacent_corr": [float(corr[k, k + 1]) for k in range(len(sd) - 1)]}
    for e in ("rise", "fall"):
        x = mc[e]
        std = float(np.std(x, ddof=1))
        early, late = semi(x)
        rows.append({"launch": e, "n": int(len(x)), "mc_mean_ps": float(np.mean(x)) * 1e12, "mc_std_ps": std * 1e12,
                     "mc_early_ps": early * 1e12, "mc_late_ps": late * 1e12,
                     "sta_mean_ps": sta[e]["mean"] * 1e12, "sta_late_ps": sta[e]["late"] * 1e12,
                     "sta_early_ps": sta[e]["early"] * 1e12,
                     "mean_error": sta[e]["mean"] / float(np.mean(x)) - 1,
                     "sigma_error": sta[e]["late"] / std - 1,
                     "early_error": sta[e]["early"] / std - 1,
                     "ok": bool(abs(sta[e]["late"] / std - 1) <= BOUND)})
    return {"rows": rows, "stages": stages, "samples": {e: (mc[e] * 1e12).tolist() for e in ("rise", "fall")}}


# ---------------------------------------------------------------------------------------------
# the global statistical model (mos_<corner>_stat) against the process monitor
RING_CHUNK = 8          # ring samples per ngspice process (a sample is ~50x a path sample)
RING_MARGIN = 2.0       # run length: (K2 + 2) periods of this many times the nominal period (a global draw slowed npass by > 1.4x)


def ring_mc(rings: dict, periods: dict, vdd: float, section: str, seeds, workdir: Path, workers=None) -> dict:
    """{load: array of frequencies (Hz)} of the monitor's rings (epric.monitor, nominal hooks)
    at the kit's `section`, one sample per seed: the monitor deck with its `.lib` line set to
    `section` and `setseed <seed>` before each point's reset.  periods: {load: nominal period s}.
    A sample whose crossings lie beyond its run is re-run twice as long (at most three times, as
    the monitor does: one global draw made the npass ring 4x slower than nominal)."""
    from epric.monitor.freq import Point, _point_block
    from epric.monitor.rings import K1, K2
    seeds = list(seeds)
    heads = {}
    for ld, ring in rings.items():
        old = [ln for ln in ring.deck_head.splitlines() if ln.startswith(".lib cornerMOSlv.lib ")]
        if len(old) != 1:
            raise EpricError(f"monitor ring {ring.design}: expected one '.lib cornerMOSlv.lib' line in its deck")
        heads[ld] = ring.deck_head.replace(old[0], f".lib cornerMOSlv.lib {section}", 1)
    out = {ld: {} for ld in rings}
    todo = {ld: list(seeds) for ld in rings}
    for attempt in range(4):
        jobs = []
        for ld, ss in todo.items():
            ring = rings[ld]
            per = RING_MARGIN * periods[ld] * 2 ** attempt
            for c in range(0, len(ss), RING_CHUNK):
                part = ss[c:c + RING_CHUNK]
                blocks = []
                for sd in part:
                    b = _point_block(f"s{sd}", Point(vdd), ring, per)
                    if b.count("\nreset\n") != 1:
                        raise EpricError("templates/monitor_point.sp: expected one 'reset' per point")
                    blocks.append(b.replace("\nreset\n", f"\nsetseed {sd}\nreset\n"))
                j = Job(heads[ld].replace("%%POINTS%%", "\n".join(blocks)),
                        Path(workdir) / ld / f"{ring.design}_{section}_{attempt}_{part[0]}.sp",
                        f"monitor ring {ring.design} ({section}) seeds {part[0]}..{part[-1]}", [], 4)
                j.meta = (ld, part)
                jobs.append(j)
        if not jobs:
            break
        res = run_jobs(jobs, workers, f"rings Monte Carlo ({section}, run length x{2 ** attempt})")
        todo = {}
        for r in res:
            ld, part = r.job.meta
            for sd in part:
                vals = r.rows.get(f"s{sd}")
                if vals is None or len(vals) != 4:
                    raise EpricError(f"monitor ring {ld} seed {sd}: no result; deck {r.job.path}")
                t1, t2, vmin, vmax = vals
                if t1 == -1 or t2 == -1:
                    if attempt == 3:
                        raise EpricError(f"monitor ring {ld} seed {sd}: fewer than {K2} periods after 8x the "
                                         f"run; deck {r.job.path}")
                    todo.setdefault(ld, []).append(sd)
                    continue
                if vmin == -1 or vmax == -1 or vmax - vmin < 0.8 * vdd:
                    raise EpricError(f"monitor ring {ld} seed {sd}: swing {vmax - vmin:.3f} V < 80 % of VDD; "
                                     f"deck {r.job.path}")
                out[ld][sd] = (K2 - K1) / (t2 - t1)
    return {ld: np.array([v[sd] for sd in seeds]) for ld, v in out.items()}


def path_sens(libs: dict, vfile, inp, out, slew, load, one=(), zero=()) -> dict:
    """OpenSTA arrival of the path (scalar) with the base library and the +-h libraries of
    sens-lib: {'rise'|'fall': {'a0': s, 'dp', 'dn', 'dl': d arrival / d parameter (s/V, s/V, s/m)}}.
    libs: {'base': path, (par, sign): (path, h)}."""
    from epric.checks.paths import sta_path
    top, _, _ = verilog.read(vfile)
    a0 = sta_path(libs["base"], vfile, top, inp, out, slew, load, one, zero)
    res = {e: {"a0": a0[e]} for e in a0}
    for par in ("p", "n", "l"):
        (fp, h), (fm, _) = libs[(par, 1)], libs[(par, -1)]
        ap = sta_path(fp, vfile, top, inp, out, slew, load, one, zero)
        am = sta_path(fm, vfile, top, inp, out, slew, load, one, zero)
        for e in res:
            res[e][f"d{par}"] = (ap[e] - am[e]) / (2 * h)
    return res


def global_check(vfile, inp, out, slew, load, corner, header, seeds, workdir: Path, libs: dict,
                 loads=("std", "npass", "ppass"), one=(), zero=(), workers=None) -> dict:
    """The kit's global statistical section: per draw (seed) the path's delay (transistor level)
    and the monitor rings' frequencies (same seeds, so the same draw: the section's gauss()
    parameters are global and drawn in the same order in every deck).  The monitor turns each
    draw's frequencies into (dVthp, dVthn, dL) (eq. 3 with the nominal sensitivities) and the
    path's arrival sensitivities (OpenSTA on sens-lib's +-h libraries) into a predicted delay."""
    from epric import monitor
    section = corner.section + "_stat"
    seeds = list(seeds)
    d = chain_mc(vfile, inp, out, slew, load, corner, section, seeds, Path(workdir) / "path", one, zero,
                 header, None, workers, "path Monte Carlo (global)")
    d0 = chain_mc(vfile, inp, out, slew, load, corner, corner.section, [1], Path(workdir) / "path", one, zero,
                  header, None, workers, "path nominal")
    setup = monitor.Setup(corner=corner.name)
    sens, rings = monitor.run_sens(setup, list(loads), Path(workdir) / "monitor", workers)
    f = ring_mc(rings, {ld: 1 / sens[ld]["f0"] for ld in loads}, corner.vdd, section, seeds,
                Path(workdir) / "rings", workers)
    K = monitor.kmatrix(sens, list(loads), setup.d0)
    X = np.array([monitor.solve(K, np.array([f[ld][k] / sens[ld]["f0"] - 1 for ld in loads]))
                  for k in range(len(seeds))])
    ps = path_sens(libs, vfile, inp, out, slew, load, one, zero)
    rows = []
    for e in ("rise", "fall"):
        act = d[e]
        nom = float(d0[e][0])
        rel = np.array([ps[e][f"d{p}"] for p in ("p", "n", "l")]) / ps[e]["a0"]
        pred = nom * (1 + X @ rel)
        rows.append({"launch": e, "n": len(seeds), "nominal_ps": nom * 1e12, "mean_ps": float(act.mean()) * 1e12,
                     "rel_sigma": float(act.std(ddof=1) / act.mean()),
                     "pred_rel_sigma": float(pred.std(ddof=1) / pred.mean()),
                     "spread_ratio": float(pred.std(ddof=1) / act.std(ddof=1)),
                     "corr": float(np.corrcoef(act, pred)[0, 1]),
                     "resid_rel_rms": float(np.sqrt(np.mean((pred / act - 1) ** 2))),
                     "path_k": (rel * np.array([monitor.D0_VTH, monitor.D0_VTH, monitor.D0_L])).tolist()})
    ringrows = []
    for ld in loads:
        per = 1 / f[ld]
        ringrows.append({"ring": ld, "f0_mhz": sens[ld]["f0"] / 1e6, "mean_mhz": float(f[ld].mean()) / 1e6,
                         "rel_sigma": float(f[ld].std(ddof=1) / f[ld].mean()),
                         "corr_period_path": float(np.corrcoef(per, d["rise"])[0, 1])})
    return {"rows": rows, "rings": ringrows, "x_sigma": X.std(axis=0, ddof=1).tolist(),
            "x_mean": X.mean(axis=0).tolist(), "samples": {e: (d[e] * 1e12).tolist() for e in ("rise", "fall")},
            "freqs_mhz": {ld: (f[ld] / 1e6).tolist() for ld in loads}}
