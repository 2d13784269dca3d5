"""Whole-path check: OpenSTA on a structural netlist + our Liberty vs ngspice on the transistors."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from epric import EpricError

from epric import kit

from epric.netlist import verilog
from epric.kit import atomic_write, prepare_rundir, sim_env
from epric.spice.run import fmt, fill, template
from epric.units import cap_unit, time_unit
from epric.checks.heldout import parse_meas
from epric.char.waveform import pwl

TCL = Path(__file__).resolve().parents[1] / "tcl" / "path.tcl"
BOUND = 0.10
BAD = re.compile(r"^(Warning|Error)\b", re.M)


STAGE = re.compile(r"^\s+([\d.]+)\s+([\d.]+)\s+(-?[\d.]+)\s+(-?[\d.]+)\s+[\^v]\s+(\S+)/(\S+)\s+\((\S+)\)")


def sta_path(lib, vfile, top, inp, out, slew, load, one=(), zero=(), spef=None, net_loads=None, stages=None):
    """{'rise': s, 'fall': s} arrival at `out` for a rise/fall launch at `inp` (SI in/out).
    stages: a dict filled with {edge: [{inst, pin, cell, cap, slew, delay, time}]} per cell output."""
    hdr_tu, hdr_cu = _units(lib)
    env = {**os.environ, "EPRIC_LIB": str(lib), "EPRIC_V": str(vfile), "EPRIC_TOP": top,
           "EPRIC_IN": inp, "EPRIC_OUT": out, "EPRIC_SLEW": fmt(slew / hdr_tu),
           "EPRIC_LOAD": fmt(load / hdr_cu), "EPRIC_ONE": " ".join(one), "EPRIC_ZERO": " ".join(zero),
           "EPRIC_SPEF": str(spef or ""),
           "EPRIC_NETLOADS": " ".join(f"{n} {fmt(c / hdr_cu)}" for n, c in (net_loads or {}).items())}
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True,
                       text=True, env=env)
    text = p.stdout + p.stderr
    if p.returncode or BAD.search(text):
        raise EpricError(f"OpenSTA on {vfile} with {lib}: " + "; ".join(
            ln for ln in text.splitlines() if BAD.match(ln))[:800])
    res, edge = {}, None
    for ln in text.splitlines():
        if ln.startswith("EPRIC_EDGE"):
            edge = ln.split()[1]
        m = re.match(r"^\s*(-?[0-9.]+)\s+data arrival time", ln)
        if m and edge and edge not in res:
            res[edge] = float(m.group(1)) * hdr_tu
        st = STAGE.match(ln)
        if st and edge and edge not in res and stages is not None:
            stages.setdefault(edge, []).append(
                {"inst": st.group(5), "pin": st.group(6), "cell": st.group(7), "cap": float(st.group(1)) * hdr_cu,
                 "slew": float(st.group(2)) * hdr_tu, "delay": float(st.group(3)) * hdr_tu,
                 "time": float(st.group(4)) * hdr_tu})
    if set(res) != {"rise", "fall"}:
        raise EpricError(f"OpenSTA found no {inp}->{out} path for {set(('rise', 'fall')) - set(res)} in {vfile}")
    return res


def _units(lib):
    from epric.liberty.read import read_header
    h = read_header(lib)
    return time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])


def spice_path(vfile, inp, out, slew, load, corner, workdir, one=(), zero=(), header=None, net_loads=None,
               probes=()):
    """ngspice delays {'rise': s, 'fall': s} of the transistor-level path (rise/fall launch);
    with probes (net names), also 'nets': {edge: {net: (50 % time, 20-80 % transition)}}, times from
    the input's 50 % crossing."""
    top, _, _ = verilog.read(vfile)
    ties = "\n".join([f"Vtie_{p} {p} 0 {{vdd}}" for p in one] + [f"Vtie_{p} {p} 0 0" for p in zero])
    hold = 10e-9
    h = header
    from epric.char.waveform import driver_waveform, shape
    wf = driver_waveform(corner, header)
    deck = fill(template("path.sp"), TOP=top, VERILOG=Path(vfile).name, CORNER=corner.name,
                SECTION=corner.section, NETLIST=kit.stdcell_spice(), TEMP=fmt(corner.temp),
                VDD=fmt(corner.vdd), SLEW=fmt(slew), HOLD=fmt(hold),
                HI=fmt(float(h["slew_upper_threshold_pct_rise"]) / 100),
                LO=fmt(float(h["slew_lower_threshold_pct_rise"]) / 100),
                MID=fmt(float(h["input_threshold_pct_rise"]) / 100),
                VIN=pwl(shape(wf, slew), fmt(100e-12), fmt(slew), fmt(corner.vdd), fmt(100e-12 + hold)),
                IN=inp, OUT=out, TIES=ties,
                INSTANCES=verilog.to_spice(vfile) + "".join(f"\nCw_{n} {n} 0 {fmt(c)}" for n, c in (net_loads or {}).items()),
                LOAD=fmt(load), PROBES=_probes(probes, inp, h),
                TSTOP=fmt(100e-12 + 2 * hold))
    d = prepare_rundir(Path(workdir))
    f = d / f"path_{top}.sp"
    atomic_write(f, deck)
    p = subprocess.run(["ngspice", "-b", f.name], cwd=d, env=sim_env(), capture_output=True, text=True)
    atomic_write(f.with_suffix(".log"), p.stdout + p.stderr)
    m = parse_meas(p.stdout)
    if p.returncode or "d_rise" not in m or "d_fall" not in m:
        raise EpricError(f"ngspice path run failed or a measure failed; deck {f}")
    if abs(m.get("vmid", 0.0) - m.get("vpre", 0.0)) < 0.98 * corner.vdd:
        raise EpricError(f"ngspice path: the output has not settled at the opposite rail {hold * 1e9:g} ns after "
                         f"the rise launch (v {m.get('vpre')} -> {m.get('vmid')}); deck {f}")
    res = {"rise": m["d_rise"], "fall": m["d_fall"]}
    if probes:
        res["nets"] = {}
        for k, edge in ((1, "rise"), (2, "fall")):
            t_in = m.get(f"epp_{inp}_50_{k}".lower())
            got = {}
            for n in probes:
                vals = [m.get(f"epp_{n}_{lv}_{k}".lower()) for lv in (50, 20, 80)]
                if t_in is None or None in vals:
                    raise EpricError(f"ngspice path run: net {n} did not switch on the {edge} launch; deck {f}")
                got[n] = (vals[0] - t_in, abs(vals[2] - vals[1]))
            res["nets"][edge] = got
    return res


def _probes(nets, inp, h):
    """.meas cards: 50 % and 20 %/80 % crossing times of every probed net (and the input's 50 %)."""
    if not nets:
        return "* (none)"
    lv = {50: float(h["input_threshold_pct_rise"]), 20: float(h["slew_lower_threshold_pct_rise"]),
          80: float(h["slew_upper_threshold_pct_rise"])}
    L = []
    for k in (1, 2):
        L.append(f".meas tran epp_{inp}_50_{k} when v({inp})='{lv[50] / 100:g}*vdd' cross={k}")
        for n in nets:
            L += [f".meas tran epp_{n}_{x}_{k} when v({n})='{lv[x] / 100:g}*vdd' cross={k}" for x in (50, 20, 80)]
    return "\n".join(L)


def check_path(lib, vfile, inp, out, slew, load, corner, workdir, one=(), zero=(), header=None, net_loads=None):
    """net_loads: {net: F} of wire capacitance (set_load on the net in OpenSTA, a capacitor in ngspice)."""
    top, _, _ = verilog.read(vfile)
    s = sta_path(lib, vfile, top, inp, out, slew, load, one, zero, net_loads=net_loads)
    n = spice_path(vfile, inp, out, slew, load, corner, workdir, one, zero, header, net_loads)
    rows = []
    for edge in ("rise", "fall"):
        e = s[edge] / n[edge] - 1
        rows.append({"path": top, "launch": edge, "slew_ps": slew * 1e12, "load_ff": load * 1e15,
                     "sta_ps": s[edge] * 1e12, "ngspice_ps": n[edge] * 1e12, "error": e,
                     "ok": abs(e) <= BOUND})
    return rows
