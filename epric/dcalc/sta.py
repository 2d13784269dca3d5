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
CALCULATORS = ("dmp_ceff_two_pole", "arnoldi")


def ring_delays(vfile, spef_file, lib_files, stages, calc, tu=1e-9, en_slew=100e-12, top=None):
    top = top or Path(vfile).stem
    spec = ";".join(f"{s.inst} {s.in_pin} {s.out_pin} {s.load_inst} {s.load_pin}" for s in stages)
    env = {**os.environ, "EPRIC_LIBS": " ".join(map(str, lib_files)), "EPRIC_V": str(vfile),
           "EPRIC_TOP": top, "EPRIC_SPEF": str(spef_file), "EPRIC_CALC": calc, "EPRIC_STAGES": spec,
           "EPRIC_EN_SLEW": f"{en_slew / tu:.6g}"}
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True,
                       text=True, env=env)
    text = p.stdout + p.stderr
    bad = [ln for ln in text.splitlines() if BAD.match(ln)]
    if p.returncode or bad:
        raise EpricError(f"OpenSTA ({calc}) on {vfile}: " + "; ".join(bad)[:800])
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
