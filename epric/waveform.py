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
import subprocess
from pathlib import Path

import numpy as np

from . import EpricError, kit
from .kit import atomic_write, prepare_rundir, sim_env
from .spice.run import fmt, fill, template

LEVELS = (0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99)


def _shape(t, v, vdd, rising, lo, hi):
    """Normalised time k(level) of one edge: k(lo) = 0, k(hi) = 1 (levels as fraction of VDD)."""
    x = v / vdd if rising else 1.0 - v / vdd
    # monotone envelope of the edge (guards against tiny overshoot wiggles)
    x = np.maximum.accumulate(x)
    tl = lambda lev: float(np.interp(lev, x, t))
    t_lo, t_hi = tl(lo), tl(hi)
    return [((tl(lev) - t_lo) / (t_hi - t_lo), lev) for lev in LEVELS]


def driver_waveform(corner, header, cache_dir: Path) -> dict:
    """{'rise': [(k, level)], 'fall': [(k, level)]} for this corner (cached by deck + corner)."""
    deck = fill(template("driver_waveform.sp"), SECTION=corner.section, NETLIST=kit.stdcell_spice(),
                TEMP=fmt(corner.temp), VDD=fmt(corner.vdd))
    lo = float(header["slew_lower_threshold_pct_rise"]) / 100
    hi = float(header["slew_upper_threshold_pct_rise"]) / 100
    key = kit.sha(deck + repr((lo, hi, LEVELS)))
    cpath = Path(cache_dir) / f"waveform_{corner.name}_{key}.json"
    if cpath.is_file():
        return json.loads(cpath.read_text())
    d = prepare_rundir(Path(cache_dir) / f"waveform_{corner.name}")
    atomic_write(d / "driver_waveform.sp", deck)
    p = subprocess.run(["ngspice", "-b", "driver_waveform.sp"], cwd=d, env=sim_env(),
                       capture_output=True, text=True)
    f = d / "driver_waveform.txt"
    if p.returncode or not f.is_file():
        raise EpricError(f"driver waveform run failed; deck {d / 'driver_waveform.sp'}")
    data = np.loadtxt(f, skiprows=1)
    t, v = data[:, 0], data[:, 1]
    vdd = corner.vdd
    # X2 output falls after the input's rising edge (two inversions: w follows a) -> w rises
    # at ~100-200 ps and falls at ~2.1 ns
    mid = 1.5e-9
    r, fl = t < mid, t >= mid
    wf = {"rise": _shape(t[r], v[r], vdd, True, lo, hi), "fall": _shape(t[fl], v[fl], vdd, False, lo, hi)}
    for e, pts in wf.items():
        ks = [k for k, _ in pts]
        if any(b <= a for a, b in zip(ks, ks[1:])):
            raise EpricError(f"driver waveform ({e}) is not monotonic; deck {d / 'driver_waveform.sp'}")
    atomic_write(cpath, json.dumps(wf))
    return json.loads(json.dumps(wf))   # the same (list) form as a cached read: cache keys agree


def span(wf) -> float:
    """Length of an edge (first level to the rail) in units of the 20-80 % transition."""
    return max(wf["rise"][-1][0] - wf["rise"][0][0], wf["fall"][-1][0] - wf["fall"][0][0]) * 1.05 + 0.01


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
    pts = ["0 0"]

    def edge(at, shape, rising):
        k0 = shape[0][0]
        for k, lev in shape:
            level = lev if rising else 1 - lev
            pts.append(f"'{at}+{slew}*{k - k0:.6g}' '{vdd}*{level:.6g}'")
        k_end = shape[-1][0] - k0
        rail = vdd if rising else "0"
        pts.append(f"'{at}+{slew}*{k_end * 1.05 + 0.01:.6g}' '{rail}'")

    edge(start, wf["rise"], True)
    if second:
        edge(second, wf["fall"], False)
    return "PWL(" + " ".join(pts) + ")"
