"""OpenSTA's own delay calculators on the same ring (one sta process per calculator; any
Warning or Error line is an error)."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

from epric import EpricError

TCL = Path(__file__).resolve().parents[1] / "tcl" / "ring_dcalc.tcl"
BAD = re.compile(r"^(Warning|Error)\b", re.M)
CALCULATORS = ("dmp_ceff_two_pole", "arnoldi", "prima")


def run_sta(tcl: Path, env: dict, what: str) -> str:
    """One `sta` process on a Tcl script with EPRIC_* variables; its output.  Any Warning or Error
    line (OpenSTA prints both on stdout) or a non-zero exit is an error naming `what`."""
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True,
                       env={**os.environ, **env})
    text = p.stdout + p.stderr
    bad = [ln for ln in text.splitlines() if BAD.match(ln)]
    if p.returncode or bad:
        raise EpricError(f"OpenSTA ({what}): exit {p.returncode}; " + "; ".join(bad)[:800])
    return text


def ring_delays(vfile, spef_file, lib_files, stages, calc, tu=1e-9, en_slew=100e-12, top=None):
    top = top or Path(vfile).stem
    spec = ";".join(f"{s.inst} {s.in_pin} {s.out_pin} {s.load_inst} {s.load_pin}" for s in stages)
    env = {"EPRIC_LIBS": " ".join(map(str, lib_files)), "EPRIC_V": str(vfile),
           "EPRIC_TOP": top, "EPRIC_SPEF": str(spef_file), "EPRIC_CALC": calc, "EPRIC_STAGES": spec,
           "EPRIC_EN_SLEW": f"{en_slew / tu:.6g}"}
    text = run_sta(TCL, env, f"{calc} on {vfile}")
    if "Found 0 unannotated drivers." not in text:
        raise EpricError(f"OpenSTA ({calc}): nets left unannotated by {spef_file}")
    # the disabled enable-stage arc: delays from report_dcalc ("A ^ -> Y v" ... "Delay = x")
    u0 = {}
    blk = text.split("EPRIC_DCALC_BEGIN", 1)[-1].split("EPRIC_DCALC_END", 1)[0]
    cur = None
    for ln in blk.splitlines():
        m = re.match(r"^\S+ ([\^v]) -> \S+ ([\^v])", ln.strip())
        if m:
            cur = "rise" if m.group(2) == "^" else "fall"
        m = re.match(r"^Delay = ([-0-9.eE]+)", ln.strip())
        if m and cur and cur not in u0:
            u0[cur] = float(m.group(1)) * tu
    out = []
    for ln in text.splitlines():
        if ln.startswith("EPRIC_STAGE"):
            _, inst, cr, cf, wr, wf = ln.split()
            cr, cf, wr, wf = (float(x) * tu for x in (cr, cf, wr, wf))
            if inst == stages[0].inst:
                if set(u0) != {"rise", "fall"}:
                    raise EpricError(f"OpenSTA ({calc}): no report_dcalc delays for {inst}")
                cr, cf = u0["rise"], u0["fall"]
            out.append({"inst": inst, "gate_rise": cr, "gate_fall": cf, "wire_rise": wr, "wire_fall": wf,
                        "rise": cr + wr, "fall": cf + wf})
    if len(out) != len(stages):
        raise EpricError(f"OpenSTA ({calc}): {len(out)} of {len(stages)} stages reported")
    period = sum(d["rise"] + d["fall"] for d in out)
    return {"method": f"sta {calc}", "stages": out, "period": period, "loop": period / 2, "freq": 1 / period}


DESIGN_TCL = Path(__file__).resolve().parents[1] / "tcl" / "dcalc.tcl"
DESIGN_CALCULATORS = ("dmp_ceff_two_pole", "arnoldi", "prima")


def design_arrivals(vfile, spef_file, lib_files, top, pins, launch, case, slew, calc, tu=1e-9, cu=1e-12,
                    port_loads=None, open_outputs=()) -> dict:
    """{pin: {'rise'|'fall': {'t', 'slew'}}} from OpenSTA with calculator `calc` (pins in SPEF
    form inst:pin or port; every Warning or Error line is an error; an unannotated driver is an
    error unless it is an output the Verilog leaves open, `open_outputs` as inst:pin)."""
    names = {p: p.replace(":", "/") for p in pins}
    env = {"EPRIC_LIBS": " ".join(map(str, lib_files)), "EPRIC_V": str(vfile),
           "EPRIC_TOP": top, "EPRIC_SPEF": str(spef_file), "EPRIC_CALC": calc,
           "EPRIC_LAUNCH": " ".join(launch), "EPRIC_SLEW": f"{slew / tu:.6g}",
           "EPRIC_ONE": " ".join(p for p, v in case.items() if v),
           "EPRIC_ZERO": " ".join(p for p, v in case.items() if not v),
           "EPRIC_PINS": " ".join(names.values()),
           "EPRIC_LOADS": " ".join(f"{p} {c / cu:.6g}" for p, c in (port_loads or {}).items())}
    text = run_sta(DESIGN_TCL, env, f"{calc} on {vfile}")
    m = re.search(r"^Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text, re.M)
    if not m:
        raise EpricError(f"OpenSTA ({calc}): no parasitic annotation report")
    left = {x.strip().replace("/", ":") for x in m.group(2).splitlines()} - set(open_outputs)
    if left:
        raise EpricError(f"OpenSTA ({calc}): drivers left unannotated by {spef_file}: {', '.join(sorted(left))}")
    back = {v: k for k, v in names.items()}
    out = {}
    for ln in text.splitlines():
        if ln.startswith("EPRIC_PIN "):
            _, name, ar, af, sr, sf = ln.split()
            got = {}
            for e, a, s in (("rise", ar, sr), ("fall", af, sf)):
                if "INF" not in a:
                    got[e] = {"t": float(a) * tu, "slew": float(s) * tu}
            out[back[name]] = got
    if len(out) != len(pins):
        raise EpricError(f"OpenSTA ({calc}): {len(out)} of {len(pins)} pins reported")
    return out
