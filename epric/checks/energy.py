"""Whole-design energy: a design mapped onto the library, run at transistor level in ngspice with a
fixed vector sequence, against OpenSTA's `report_power` fed the same activity.

- map: Yosys onto the library under test (ports split to scalars so SPICE, Icarus and OpenSTA see
  the same names);
- ngspice (templates/design_energy.sp): the kit's transistor netlists of the mapped cells, every
  input a PWL source replaying the vectors (the last vector is the first again, so every node ends
  where it started), every output loaded; energy = vdd * charge drawn from VDD over the run;
- activity: Icarus on the mapped netlist with the kit's cell models (sdf/icarus.py's run-time copy
  under the work folder, without the `ifnone` paths Icarus rejects) and the delays of OpenSTA's SDF
  of the same library (so glitches are replayed where the gates make them), dumping a VCD;
- OpenSTA: read_vcd of that VCD, report_power; energy = total power x the run's length; the same
  netlist, VCD, input slew and loads with the kit's Liberty beside ours.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from epric import EpricError, kit
from epric.checks.heldout import parse_meas
from epric.kit import atomic_write, prepare_rundir, sim_env
from epric.netlist import verilog
from epric.spice.run import fill, fmt, template

SEED = 20261216
NVEC = 48               # random vectors (the first is repeated at the end)
PERIOD = 2e-9           # one vector every PERIOD
RAMP = 100e-12          # input ramps 0-100 %: 20-80 % is 0.6 x RAMP (OpenSTA's input slew)
OUT_LOAD = 10e-15       # every output
BOUND = 0.15            # |OpenSTA / ngspice - 1| of the total energy (issue 17)
TCL = Path(__file__).resolve().parents[1] / "tcl" / "power.tcl"
BAD = re.compile(r"^(Warning|Error)\b", re.M)


def map_design(lib: Path, src: Path, top: str, out: Path) -> Path:
    """Yosys: the design onto the library's cells, ports split to scalars (a[3] -> a_3_)."""
    script = (f"read_liberty -lib {lib}; read_verilog {src}; synth -top {top} -flatten; "
              f"abc -liberty {lib}; opt_clean -purge; splitnets -ports -format __; check -assert; "
              f"write_verilog -noattr -noexpr {out}")
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": "/tmp"}, timeout=900)
    if p.returncode or not Path(out).is_file():
        raise EpricError(f"yosys could not map {src} onto {lib}: {(p.stdout + p.stderr)[-800:]}")
    return Path(out)


def ports(mapped: Path):
    """(inputs, outputs) of the mapped module, in declaration order."""
    text = Path(mapped).read_text()
    return (re.findall(r"^\s*input\s+(\w+)\s*;", text, re.M), re.findall(r"^\s*output\s+(\w+)\s*;", text, re.M))


def vectors(inputs, n=NVEC, seed=SEED):
    """n random input vectors (fixed seed), the first repeated at the end: [ {pin: 0/1} ]."""
    rng = np.random.default_rng(seed)
    vs = [dict(zip(inputs, map(int, rng.integers(0, 2, len(inputs))))) for _ in range(n)]
    return vs + [dict(vs[0])]


def spice_energy(mapped: Path, top: str, vecs, corner, workdir: Path, load=OUT_LOAD) -> dict:
    ins, outs = ports(mapped)
    v = corner.vdd
    srcs = []
    for p in ins:
        pts = [f"0 {fmt(v * vecs[0][p])}"]
        for k in range(1, len(vecs)):
            if vecs[k][p] != vecs[k - 1][p]:
                t = k * PERIOD
                pts += [f"{fmt(t)} {fmt(v * vecs[k - 1][p])}", f"{fmt(t + RAMP)} {fmt(v * vecs[k][p])}"]
        srcs.append(f"V_{p} {p} 0 PWL({' '.join(pts)})")
    tend = len(vecs) * PERIOD
    deck = fill(template("design_energy.sp"), TOP=top, VERILOG=Path(mapped).name, CORNER=corner.name,
                NVEC=len(vecs), PERIOD=fmt(PERIOD), RAMP=fmt(RAMP), LOAD=fmt(load), SECTION=corner.section,
                NETLIST=kit.stdcell_spice(), TEMP=fmt(corner.temp), VDD=fmt(v), SOURCES="\n".join(srcs),
                INSTANCES=verilog.to_spice(mapped), LOADS="\n".join(f"Cload_{p} {p} 0 {fmt(load)}" for p in outs),
                TSTOP=fmt(tend + 10e-12), TMAX=fmt(20e-12), TEND=fmt(tend))
    d = prepare_rundir(Path(workdir))
    f = d / f"energy_{top}.sp"
    atomic_write(f, deck)
    p = subprocess.run(["ngspice", "-b", f.name], cwd=d, env=sim_env(), capture_output=True, text=True)
    atomic_write(f.with_suffix(".log"), p.stdout + p.stderr)
    m = parse_meas(p.stdout)
    if p.returncode or "qdd" not in m:
        raise EpricError(f"ngspice whole-design run failed or its measure failed; deck {f}")
    return {"energy": -v * m["qdd"], "qss": m["qss"], "tend": tend, "deck": str(f)}


def sta(lib: Path, mapped: Path, top: str, sdf: Path | None = None, vcd: Path | None = None,
        scope: str = "epric_tb/dut") -> str:
    from epric.checks.paths import _units
    tu, cu = _units(lib)
    env = {**os.environ, "EPRIC_LIB": str(lib), "EPRIC_V": str(mapped), "EPRIC_TOP": top,
           "EPRIC_SLEW": fmt(0.6 * RAMP / tu), "EPRIC_LOAD": fmt(OUT_LOAD / cu), "EPRIC_PERIOD": fmt(PERIOD / tu),
           "EPRIC_SDF": str(sdf or ""), "EPRIC_VCD": str(vcd or ""), "EPRIC_SCOPE": scope}
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True, text=True, env=env)
    text = p.stdout + p.stderr
    if p.returncode or BAD.search(text):
        raise EpricError(f"OpenSTA on {mapped} with {lib}: " + "; ".join(
            ln for ln in text.splitlines() if BAD.match(ln))[:800])
    return text


def report_total(text: str) -> dict:
    """The Total row of report_power (W): internal, switching, leakage, total."""
    for ln in text.splitlines():
        tok = ln.split()
        if tok and tok[0] == "Total" and len(tok) >= 5:
            try:
                return dict(zip(("internal", "switching", "leakage", "total"), map(float, tok[1:5])))
            except ValueError:
                continue
    raise EpricError("report_power printed no Total row:\n" + text[-1500:])


def icarus(mapped: Path, top: str, vecs, sdf: Path, workdir: Path) -> Path:
    ins, outs = ports(mapped)
    vcd = Path(workdir) / f"{top}.vcd"
    steps = [f"    {' '.join(f'{p} = {vecs[0][p]};' for p in ins)}"]
    for k in range(1, len(vecs)):
        ch = [p for p in ins if vecs[k][p] != vecs[k - 1][p]]
        steps.append(f"    #{PERIOD * 1e9 if k > 1 else (PERIOD + RAMP / 2) * 1e9:.6g} "
                     + (" ".join(f"{p} = {vecs[k][p]};" for p in ch) or ";"))
    tail = len(vecs) * PERIOD - ((len(vecs) - 1) * PERIOD + RAMP / 2)
    tb = fill(template("design_tb.v"), TOP=top, SDF=Path(sdf).resolve(), VCD=vcd.resolve(),
              DECLS="\n".join([f"  reg {p};" for p in ins] + [f"  wire {p};" for p in outs]),
              CONNS=", ".join(f".{p}({p})" for p in ins + outs), STEPS="\n".join(steps), TAIL=f"{tail * 1e9:.6g}")
    tbf = Path(workdir) / f"{top}_tb.v"
    atomic_write(tbf, tb)
    from epric.sdf.icarus import kit_verilog
    models = kit_verilog(Path(workdir))          # the kit's models and UDPs, Icarus-compilable copy
    exe = Path(workdir) / f"{top}.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-Tmax", "-o", str(exe), str(tbf),
                        str(mapped), str(models)], capture_output=True, text=True)
    if p.returncode:
        raise EpricError(f"iverilog failed on {tbf}: {(p.stdout + p.stderr)[-800:]}")
    p = subprocess.run(["vvp", "-n", str(exe)], capture_output=True, text=True, cwd=workdir)
    if p.returncode or not vcd.is_file():
        raise EpricError(f"vvp failed on {exe}: {(p.stdout + p.stderr)[-800:]}")
    if "SDF" in (p.stdout + p.stderr) and re.search(r"(?i)sdf.*(error|fail)", p.stdout + p.stderr):
        raise EpricError(f"SDF annotation failed in {exe}: {(p.stdout + p.stderr)[-800:]}")
    return vcd


def run(lib: Path, corner_name: str, workdir: Path, design: Path, top: str, kit_lib: bool = True,
        nvec: int = NVEC) -> dict:
    """The whole-design energy check; returns a record with both libraries' figures."""
    corner = kit.Corner.get(corner_name)
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    mapped = map_design(Path(lib).resolve(), Path(design).resolve(), top, workdir / f"{top}_mapped.v")
    ins, outs = ports(mapped)
    vecs = vectors(ins, nvec)
    print(f"[energy] {top}: {len(verilog.read(mapped)[2])} cells, {len(ins)} inputs, {len(vecs)} vectors",
          file=sys.stderr)
    sp = spice_energy(mapped, top, vecs, corner, workdir)
    sdf = workdir / f"{top}.sdf"
    sta(Path(lib).resolve(), mapped, top, sdf=sdf)
    vcd = icarus(mapped, top, vecs, sdf, workdir)
    libs = {"epric": Path(lib).resolve()}
    if kit_lib:
        shipped = kit.shipped_lib(corner_name)
        if shipped is None:
            raise EpricError(f"corner {corner_name}: the kit ships no Liberty to run beside ours")
        libs["kit"] = shipped
    rec = {"design": str(design), "top": top, "corner": corner_name, "cells": len(verilog.read(mapped)[2]),
           "cell_types": sorted({c for c, _, _ in verilog.read(mapped)[2]}), "vectors": len(vecs),
           "period_s": PERIOD, "ramp_s": RAMP, "out_load_f": OUT_LOAD, "tend_s": sp["tend"],
           "ngspice_j": sp["energy"], "bound": BOUND, "libs": {}}
    for name, lp in libs.items():
        t = report_total(sta(lp, mapped, top, vcd=vcd))
        e = {k: v * sp["tend"] for k, v in t.items()}
        rec["libs"][name] = {**{f"{k}_j": v for k, v in e.items()}, "error": e["total"] / sp["energy"] - 1}
    rec["ok"] = abs(rec["libs"]["epric"]["error"]) <= BOUND
    return rec
