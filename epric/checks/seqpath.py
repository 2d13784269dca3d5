"""Sequential designs through the tools: Yosys maps RTL (tests/cases) with dfflibmap + abc onto a
library and OpenSTA reports setup and hold on it with one clock (no warning allowed); and the whole
path flop -> logic -> flop (tests/cases/pipe.v) in transistor-level ngspice at the minimum period
OpenSTA computes from a library: it must capture at that period + 10 % and fail at - 10 %."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from epric import EpricError, kit
from epric.char import waveform
from epric.checks.heldout import parse_meas
from epric.kit import atomic_write, prepare_rundir, sim_env
from epric.netlist import verilog
from epric.spice.run import fill, fmt, template
from epric.units import cap_unit, time_unit

TCL = Path(__file__).resolve().parents[1] / "tcl" / "seq_sta.tcl"
BAD = re.compile(r"^(Warning|Error)\b", re.M)
MARGIN = 0.10


def _units(lib):
    from epric.liberty.read import read_header
    h = read_header(lib)
    return time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])


def yosys_map(lib: Path, design: Path, top: str, out: Path) -> dict:
    """synth + dfflibmap + abc onto `lib`; returns {'netlist', 'cells': {cell: count}}."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    script = (f"read_liberty -lib {lib}; read_verilog -sv {design}; synth -top {top} -flatten; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean -purge; check -assert; "
              f"stat -liberty {lib}; write_verilog -noattr -noexpr {out}")
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": "/tmp"})
    if p.returncode:
        raise EpricError(f"yosys on {design} with {lib} failed: {(p.stderr or p.stdout)[-800:]}")
    cells = {}
    _, _, insts = verilog.read(out)
    for cell, _, _ in insts:
        cells[cell] = cells.get(cell, 0) + 1
    return {"netlist": out, "cells": cells, "log": p.stdout}


def sta_checks(lib: Path, v: Path, top: str, clock: str, period: float, slew: float, load: float,
               one=(), zero=(), false=()) -> dict:
    """OpenSTA setup and hold on a mapped design (SI in): worst slacks, the check types reported,
    and the full text.  A Warning or Error is an error."""
    tu, cu = _units(lib)
    env = {**os.environ, "EPRIC_LIB": str(lib), "EPRIC_V": str(v), "EPRIC_TOP": top, "EPRIC_CLK": clock,
           "EPRIC_PERIOD": fmt(period / tu), "EPRIC_SLEW": fmt(slew / tu), "EPRIC_LOAD": fmt(load / cu),
           "EPRIC_ONE": " ".join(one), "EPRIC_ZERO": " ".join(zero), "EPRIC_FALSE": " ".join(false)}
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True, text=True, env=env)
    text = p.stdout + p.stderr
    if p.returncode or BAD.search(text):
        raise EpricError(f"OpenSTA on {v} with {lib}: " + "; ".join(
            ln for ln in text.splitlines() if BAD.match(ln) or "rror" in ln)[:800])
    wmax = re.search(r"^EPRIC_WORST_MAX (\S+)", text, re.M)
    wmin = re.search(r"^EPRIC_WORST_MIN (\S+)", text, re.M)
    setup = text[text.index("EPRIC_SETUP"):text.index("EPRIC_HOLD")]
    hold = text[text.index("EPRIC_HOLD"):text.index("EPRIC_WORST_MAX")]
    kinds = lambda s: sorted(set(re.findall(r"(library (?:setup|hold|recovery|removal) time|clock gating "
                                             r"(?:setup|hold) time|time borrowed from endpoint)", s)))
    return {"setup_slack": float(wmax.group(1)) * tu, "hold_slack": float(wmin.group(1)) * tu,
            "setup_checks": kinds(setup), "hold_checks": kinds(hold), "text": text}


def map_and_time(lib: Path, designs, workdir: Path, period=5e-9, slew=50e-12, load=5e-15) -> list:
    """Rows per design: the cells Yosys chose (flops, latches, clock gates), OpenSTA's worst setup
    and hold slack and which library checks it applied."""
    rows = []
    for design, top, clock, false in designs:
        m = yosys_map(lib, design, top, Path(workdir) / f"{top}_mapped.v")
        s = sta_checks(lib, m["netlist"], top, clock, period, slew, load, false=false)
        rows.append({"design": Path(design).name, "top": top, "cells": m["cells"],
                     "setup_slack_ps": s["setup_slack"] * 1e12, "hold_slack_ps": s["hold_slack"] * 1e12,
                     "setup_checks": s["setup_checks"], "hold_checks": s["hold_checks"]})
    return rows


# ---------------------------------------------------------------------------------------------
PIPE = ("pipe", "CLK", ("one",), ("zero",), ("RESET_B",))


def min_period(lib: Path, v: Path, slew: float, load: float) -> float:
    """OpenSTA's minimum clock period of tests/cases/pipe.v from `lib`: period - worst setup slack."""
    top, clock, one, zero, false = PIPE
    p0 = 10e-9
    s = sta_checks(lib, v, top, clock, p0, slew, load, one, zero, false)
    return p0 - s["setup_slack"]


def pipe_spice(v: Path, period: float, slew: float, load: float, corner, workdir: Path, cycles: int = 3) -> dict:
    """Transistor-level run of pipe.v: reset, then `cycles` clock edges of `period`; f1 toggles and
    f2 must capture !Q1 (the six stages invert once) of the cycle before.  Returns what f2 held
    after each edge and whether that is the expected sequence."""
    info = kit.shipped_info(corner.name)
    wf = waveform.driver_waveform(corner, info["header"])
    shp = waveform.shape(wf, slew)
    vdd = corner.vdd
    t_first = 1e-9
    edges = []
    pts = ["0 0"]
    for k in range(cycles):
        t = t_first + k * period
        pts += waveform.edge_points(shp, "rise", fmt(t), fmt(slew), fmt(vdd))
        pts += waveform.edge_points(shp, "fall", fmt(t + period / 2), fmt(slew), fmt(vdd))
        edges.append(t + slew * waveform.offsets(shp, "rise", 0.5))
    clk = "PWL(" + " ".join(pts) + ")"
    rst = f"PWL(0 0 0.3n 0 0.32n {fmt(vdd)})"
    samples = [t + 0.9 * period for t in edges]
    meas = "\n".join(f".meas tran q2_{k} find v(Q2) at={fmt(t)}" for k, t in enumerate(samples))
    top = v.stem
    deck = fill(template("seq_pipe.sp"), TOP=top, VERILOG=v.name, CORNER=corner.name, SECTION=corner.section,
                NETLIST=kit.stdcell_spice(), TEMP=fmt(corner.temp), VDD=fmt(vdd), PERIOD=fmt(period),
                SLEW=fmt(slew), CLK=clk, RST=rst, INSTANCES=verilog.to_spice(v), LOAD=fmt(load),
                TSTOP=fmt(samples[-1] + 0.05 * period), MEAS=meas)
    d = prepare_rundir(Path(workdir))
    f = d / f"pipe_{period * 1e12:.0f}ps.sp"
    atomic_write(f, deck)
    p = subprocess.run(["ngspice", "-b", f.name], cwd=d, env=sim_env(), capture_output=True, text=True)
    atomic_write(f.with_suffix(".log"), p.stdout + p.stderr)
    m = parse_meas(p.stdout)
    got = [m.get(f"q2_{k}") for k in range(cycles)]
    if p.returncode or any(x is None for x in got):
        raise EpricError(f"ngspice pipeline run failed or a measure failed; deck {f}")
    seq = [int(x > vdd / 2) for x in got]
    # before edge k (k >= 0) f1 holds k mod 2 (reset to 0); f2 takes !that
    want = [1 - (k % 2) for k in range(cycles)]
    return {"period_ps": period * 1e12, "q2": seq, "expected": want, "captures": seq == want, "deck": str(f)}


def pipeline(libs: dict, v: Path, corner, workdir: Path, slew=50e-12, load=5e-15) -> list:
    """For each library ({name: path}): OpenSTA's minimum period, ngspice at +/- MARGIN."""
    rows = []
    for name, lib in libs.items():
        t = min_period(lib, v, slew, load)
        runs = {tag: pipe_spice(v, t * f, slew, load, corner, Path(workdir) / name)
                for tag, f in (("plus", 1 + MARGIN), ("minus", 1 - MARGIN))}
        rows.append({"library": name, "min_period_ps": t * 1e12, "plus": runs["plus"], "minus": runs["minus"],
                     "ok": runs["plus"]["captures"] and not runs["minus"]["captures"]})
    return rows
