"""Input waveform of the characterisation decks: the normalised shape of a real CMOS edge.

A linear ramp and a real gate output with the same 20-80 % time are not the same input: the
real edge has slow tails.  Measured on the 11-stage std ring (met2:150um): a linear-ramp table
predicted a 121 ps rising transition where the ring's own edges took 134 ps, and gate delays 12 %
short.  So every table input here is the edge of an inv_1 driving a fanout of four (one ngspice
run per corner, templates/driver_waveform.sp), normalised to its 20-80 % time and stretched to
each index_1 value (the same idea as Liberty's normalized_driver_waveform).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from epric import EpricError

from epric import kit
from epric.kit import atomic_write, prepare_rundir, sim_env
from epric.spice.run import fmt, fill, template

LEVELS = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99)


def _shape(t, v, vdd, rising, lo, hi):
    """Normalised time k(level) of one edge: k(lo) = 0, k(hi) = 1 (levels as fraction of VDD)."""
    x = v / vdd if rising else 1.0 - v / vdd
    # monotone envelope of the edge (guards against tiny overshoot wiggles)
    x = np.maximum.accumulate(x)
    tl = lambda lev: float(np.interp(lev, x, t))
    t_lo, t_hi = tl(lo), tl(hi)
    return [((tl(lev) - t_lo) / (t_hi - t_lo), lev) for lev in LEVELS]


def default_slews(corner) -> list:
    """Every index_1 value (s) of the shipped file this corner follows: one waveform set per
    corner serves every cell and every caller."""
    from epric.units import time_unit
    info = kit.shipped_info(corner.name)
    tu = time_unit(info["header"]["time_unit"])
    vals = set()
    for cg in info["grids"].values():
        for pin, rels in cg.items():
            if pin.startswith("__") or not isinstance(rels, dict):
                continue
            for rel, tabs in rels.items():
                if rel.startswith("__"):
                    continue
                for t in tabs.values():
                    vals.update(float(x) * tu for x in t["index_1"])
    if not vals:
        raise EpricError(f"corner {corner.name}: no index_1 values in the shipped header source")
    return sorted(vals)


def coarse_caps(s, strength=1.0):
    """Extra capacitances for the coarse sweep of one target transition."""
    top = strength * max(8e-15, 1.0 * s / 1e-12 * 1e-15)   # inv_1 moves >= ~2.5 ps per fF at ff
    return [0.0] + [1e-15 * 2 ** k for k in range(16) if 1e-15 * 2 ** k <= top]


def _run_deck(d: Path, name: str, deck: str) -> str:
    atomic_write(d / name, deck)
    p = subprocess.run(["ngspice", "-b", name], cwd=d, env=sim_env(), capture_output=True, text=True)
    atomic_write((d / name).with_suffix(".log"), p.stdout + p.stderr)
    if p.returncode:
        raise EpricError(f"driver waveform run failed; deck {d / name}")
    return p.stdout


COARSE_TMAX = 1e-9      # coarse sweep: truncation-error control, this maximum step (see the deck)


def _deck(corner, s, driver, cxs, write=None, tfac=1.0):
    # (TMAX * 0.9731: a PWL corner at an exact multiple of the maximum step made ngspice stop
    #  with "Timestep too small" at ff, every cx)
    hold = 100e-12 + 2 * s / 0.6 + 12 * s + 2e-9
    fine = write is not None          # the final run, whose waveform is the shape: fixed fine step
    tmax = tfac * 0.9731 * (min(s / 40, 2e-12) if fine else COARSE_TMAX)
    return fill(template("driver_waveform.sp"), SECTION=corner.section, NETLIST=kit.stdcell_spice(),
                TEMP=fmt(corner.temp), VDD=fmt(corner.vdd), RAMP=fmt(s / 0.6), HOLD=fmt(hold),
                TSTOP=fmt(2 * hold), TMAX=fmt(tmax), DRIVER=driver,
                STEPOPT="" if fine else "trtol=0.7 chgtol=1e-17",
                CXS=" ".join(fmt(c) for c in cxs), WRITE="" if write else "*", OUTFILE=write or "none.txt",
                LO=fmt(0.2 * corner.vdd), HI=fmt(0.8 * corner.vdd))


def _sweep(d: Path, name: str, corner, s, driver, cxs, write=None, tolerant=False) -> list:
    """[(rise, fall) 20-80 % time of w] per cx.  ngspice's "Timestep too small" at a PWL corner
    depends on where the steps fall: a failed run is repeated with a smaller maximum step
    (0.77x, 0.6x); a measure still failing stops here, no default."""
    txt = _run_deck(d, name, _deck(corner, s, driver, cxs, write))
    got = {}
    for ln in txt.splitlines():
        if ln.startswith("EPRIC "):
            tok = ln.split()
            got[tok[1]] = (float(tok[2]), float(tok[3]))
    out = []
    for c in cxs:
        key = fmt(c)
        r = got.get(key)
        if tolerant and (r is None or min(r) <= 0) and any(min(x) > s for x in out if not np.isnan(x[0])):
            out.append((float("nan"), float("nan")))   # beyond the bracket already found
            continue
        for tfac in (0.77, 0.6):
            if r is not None and min(r) > 0:
                break
            again = _run_deck(d, f"retry_{name}", _deck(corner, s, driver, [c], write, tfac))
            r = next(((float(ln.split()[2]), float(ln.split()[3])) for ln in again.splitlines()
                      if ln.startswith("EPRIC ")), None)
        if r is None or min(r) <= 0:
            if tolerant:     # a coarse-sweep point: left out, the bracket comes from the others
                out.append((float("nan"), float("nan")))
                continue
            raise EpricError(f"driver waveform: no 20-80 % time at cx={key} for {s:.4g} s; deck {d / name}")
        out.append(r)
    return out


def shared_cache() -> Path:
    """One waveform cache for every command and work folder (EPRIC_CACHE, default build/cache):
    the key (deck, corner, transitions) says everything the edges depend on, and tuning one
    corner's edges costs ~30 s on 8 cores, ~90 s on 2."""
    return Path(os.environ.get("EPRIC_CACHE", "build/cache"))


def driver_waveform(corner, header, cache_dir: Path | None = None, slews=None) -> dict:
    """The input edges of the characterisation decks, one pair (rise, fall) per input
    transition: {'slews': [s], 'rise': [[(k, level)] per s], 'fall': [...], 'driver': [...]}.

    Each edge is the output of a kit inverter (inv_1; inv_8 where inv_1 is too slow) whose own
    input is a linear ramp of the same 20-80 % time, loaded by one inv_1 input and an extra
    capacitance tuned (coarse sweep, linear interpolation) so that its 20-80 % time is the target;
    its shape, normalised to the 20-80 % time, is what a table entry at that transition gets.
    Measured reason (reports/peer_tt.md): one fast edge stretched to every transition made slow
    input edges too slow in the middle; output transitions came out up to +33 % against a
    real-driver run and the kit's tables at 0.17-2.5 ns inputs.  Cached per corner and deck."""
    corner = corner.base()     # a shifted process point gets its PVT's input edges (README "Variation")
    lo = float(header["slew_lower_threshold_pct_rise"]) / 100
    hi = float(header["slew_upper_threshold_pct_rise"]) / 100
    if (lo, hi) != (0.2, 0.8):
        raise EpricError(f"slew thresholds {lo}/{hi}: the driver-waveform deck measures 20-80 %")
    slews = sorted(slews or default_slews(corner))
    cache_dir = Path(cache_dir) if cache_dir else shared_cache()
    key = kit.sha(template("driver_waveform.sp") + repr((corner, slews, LEVELS, coarse_caps(1e-10))))
    cpath = Path(cache_dir) / f"waveforms_{corner.name}_{key}.json"
    if cpath.is_file():
        return json.loads(cpath.read_text())
    d = prepare_rundir(Path(cache_dir) / f"waveforms_{corner.name}")
    vdd = corner.vdd
    def one(n):
        s = slews[n]
        for driver in ("sg13g2_inv_1", "sg13g2_inv_8"):
            cxs = coarse_caps(s, 8.0 if driver.endswith("_8") else 1.0)
            tr = np.array(_sweep(d, f"coarse_{n}_{driver}.sp", corner, s, driver, cxs, tolerant=True))
            if np.isnan(tr[0]).any():
                raise EpricError(f"driver waveform: {driver} unloaded gave no 20-80 % time; "
                                 f"deck {d / f'coarse_{n}_{driver}.sp'}")
            if np.all(tr[0] <= s) or driver.endswith("_8"):
                break
        pick = []
        for e in (0, 1):
            ok = ~np.isnan(tr[:, e])
            t, cx_ok = tr[ok, e], [c for c, g in zip(cxs, ok) if g]
            if t[0] >= s:
                pick.append(0.0)        # the fastest this driver can do: its shape, stretched
                continue
            if t[-1] < s:
                raise EpricError(f"driver waveform: {cx_ok[-1]:.3g} F does not slow {driver} to {s:.4g} s")
            j = int(np.argmax(t >= s))
            u = (s - t[j - 1]) / (t[j] - t[j - 1])
            pick.append(cx_ok[j - 1] + u * (cx_ok[j] - cx_ok[j - 1]))
        # final runs: the rising edge with its cx, the falling edge with its own
        wf = {}
        for e, cx in zip(("rise", "fall"), pick):
            name = f"final_{n}_{e}.sp"
            txt = f"final_{n}_{e}.txt"
            _sweep(d, name, corner, s, driver, [cx], write=txt)
            data = np.loadtxt(d / txt, skiprows=1)
            t, v = data[:, 0], data[:, 1]
            mid = float(np.max(t)) / 2      # w falls in the first half (input rises), rises in the second
            if e == "rise":
                wf[e] = _shape(t[t >= mid], v[t >= mid], vdd, True, lo, hi)
            else:
                wf[e] = _shape(t[t < mid], v[t < mid], vdd, False, lo, hi)
            ks = [k for k, _ in wf[e]]
            if any(b <= a for a, b in zip(ks, ks[1:])):
                raise EpricError(f"driver waveform ({e}, {s:.4g} s) is not monotonic; deck {d / name}")
        return wf, driver, pick

    from concurrent.futures import ThreadPoolExecutor, as_completed
    from epric.spice.run import default_jobs
    import time
    print(f"[waveform] {corner.name}: tuning the input edge for {len(slews)} transitions "
          f"(once per corner, cached in {cache_dir})", file=sys.stderr)
    t0 = time.time()
    res = [None] * len(slews)
    with ThreadPoolExecutor(max_workers=min(len(slews), default_jobs())) as ex:
        futs = {ex.submit(one, n): n for n in range(len(slews))}
        for k, f in enumerate(as_completed(futs), 1):
            res[futs[f]] = f.result()
            print(f"[waveform] {corner.name}: {k}/{len(slews)} transitions tuned "
                  f"({slews[futs[f]] * 1e12:.4g} ps), {time.time() - t0:.1f} s", file=sys.stderr, flush=True)
    out = {"slews": slews, "rise": [r[0]["rise"] for r in res], "fall": [r[0]["fall"] for r in res],
           "driver": [r[1] for r in res], "cx": [r[2] for r in res]}
    atomic_write(cpath, json.dumps(out))
    return json.loads(json.dumps(out))   # the same (list) form as a cached read: cache keys agree


def shape(wfs: dict, slew: float) -> dict:
    """{'rise': [(k, level)], 'fall': [...]} for one input transition: the shapes of the two
    neighbouring tuned transitions, interpolated in log(transition); clamped outside."""
    if "slews" not in wfs:
        return wfs
    sl = np.log(np.array(wfs["slews"]))
    x = float(np.clip(np.log(slew), sl[0], sl[-1]))
    j = int(np.clip(np.searchsorted(sl, x), 1, len(sl) - 1)) if len(sl) > 1 else 0
    out = {}
    for e in ("rise", "fall"):
        if len(sl) == 1:
            out[e] = [tuple(p) for p in wfs[e][0]]
            continue
        u = (x - sl[j - 1]) / (sl[j] - sl[j - 1])
        a, b = wfs[e][j - 1], wfs[e][j]
        out[e] = [((1 - u) * ka + u * kb, la) for (ka, la), (kb, _lb) in zip(a, b)]
    return out


def kparams(shp: dict, prefix: str = "k") -> list:
    """name=value of every edge time of one shape (for .param / alterparam): <prefix>r0.., <prefix>rend,
    <prefix>f0.., <prefix>fend (a deck with edges of two transitions uses two prefixes)."""
    out = []
    for e, tag in (("rise", prefix + "r"), ("fall", prefix + "f")):
        k0 = shp[e][0][0]
        for n, (k, _lev) in enumerate(shp[e]):
            out.append(f"{tag}{n}={k - k0:.6g}")
        out.append(f"{tag}end={_rail_k(shp[e]):.6g}")
    return out


def pwl_param(shp: dict, start: str, slew: str, vdd: str, second: str) -> str:
    """PWL text like pwl(), with each edge time a parameter (kr0.., kf0..) so that a .control
    loop can give every point its own shape with alterparam; levels from `shp`."""
    pts = ["0 0"]
    for at, e, tag, rising in ((start, "rise", "kr", True), (second, "fall", "kf", False)):
        for n, (_k, lev) in enumerate(shp[e]):
            level = lev if rising else 1 - lev
            pts.append(f"'{at}+{slew}*{tag}{n}' '{vdd}*{level:.6g}'")
        pts.append(f"'{at}+{slew}*{tag}end' '{vdd if rising else 0}'")
    return "PWL(" + " ".join(pts) + ")"


def pwl_edge_param(shp: dict, edge: str, start: str, slew: str, vdd: str) -> str:
    """One edge only (a three-state enable pin's enabling or disabling edge): the level before,
    then the `edge` ('rise' or 'fall') at `start`, its times parameters kr*/kf* as in pwl_param."""
    rising = edge == "rise"
    return "PWL(" + " ".join([f"0 {0 if rising else vdd}"] + edge_points_param(shp, edge, start, slew, vdd)) + ")"


def edge_points_param(shp: dict, edge: str, start: str, slew: str, vdd: str, prefix: str = "k") -> list:
    """PWL point pairs of one edge starting at `start`, its times the parameters of kparams(prefix)."""
    rising = edge == "rise"
    tag = prefix + ("r" if rising else "f")
    pts = []
    for n, (_k, lev) in enumerate(shp[edge]):
        level = lev if rising else 1 - lev
        pts.append(f"'{start}+{slew}*{tag}{n}' '{vdd}*{level:.6g}'")
    pts.append(f"'{start}+{slew}*{tag}end' '{vdd if rising else 0}'")
    return pts


def pwl_numbers(shp: dict, t_rise: float | None, slew: float, vdd: float, t_fall: float | None = None) -> str:
    """The same points as pwl_param / pwl_edge_param, as literal numbers (s, V): a rising edge at
    t_rise and/or a falling edge at t_fall, each stretched so that its 20-80 % time is `slew`.
    For `alter @vin[pwl] = [ ... ]` inside a .control loop, which changes the source without
    `reset` (a reset re-builds every device: ~40 ms a point, a fifth of a mux2_1 point's CPU)."""
    pts = [(0.0, 0.0 if t_rise is not None else vdd)]
    for at, e, rising in ((t_rise, "rise", True), (t_fall, "fall", False)):
        if at is None:
            continue
        k0 = shp[e][0][0]
        for k, lev in shp[e]:
            pts.append((at + slew * (k - k0), vdd * (lev if rising else 1 - lev)))
        pts.append((at + slew * _rail_k(shp[e]), vdd if rising else 0.0))
    return " ".join(f"{t:.10g} {v:.10g}" for t, v in pts)


def _rail_k(edge) -> float:
    """Time from an edge's first level to where its PWL reaches the rail, in units of the
    20-80 % transition (5 % past its last level, plus 0.01)."""
    return (edge[-1][0] - edge[0][0]) * 1.05 + 0.01


def span(wf) -> float:
    """Length of an edge (first level to the rail) in units of the 20-80 % transition."""
    return max(_rail_k(wf["rise"]), _rail_k(wf["fall"]))


def offsets(wf, edge: str, level: float) -> float:
    """Time from the start of an edge to its crossing of `level` (fraction of VDD), in slews."""
    pts = wf[edge]
    k0 = pts[0][0]
    ks = [k - k0 for k, _ in pts]
    ls = [lev for _, lev in pts]
    return float(np.interp(level, ls, ks))


def pwl(wf, start: str, slew: str, vdd: str, second: str | None = None) -> str:
    """PWL source text (SPICE expressions) of a rising edge at `start` and, if given, a falling
    edge at `second`, each stretched so that its 20-80 % time is `slew`."""
    pts = ["0 0"] + edge_points(wf, "rise", start, slew, vdd)
    if second:
        pts += edge_points(wf, "fall", second, slew, vdd)
    return "PWL(" + " ".join(pts) + ")"


def edge_points(wf, edge: str, at: str, slew: str, vdd: str) -> list:
    """PWL point pairs (SPICE expressions) of one edge ('rise' or 'fall') starting at `at`,
    stretched so that its 20-80 % time is `slew`; ends at the rail."""
    shape, rising = wf[edge], edge == "rise"
    k0 = shape[0][0]
    pts = []
    for k, lev in shape:
        level = lev if rising else 1 - lev
        pts.append(f"'{at}+{slew}*{k - k0:.6g}' '{vdd}*{level:.6g}'")
    pts.append(f"'{at}+{slew}*{_rail_k(shape):.6g}' '{vdd if rising else 0}'")
    return pts
