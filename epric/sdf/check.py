"""OpenSTA on the SDF epric writes: read with no warning, every arc annotated, and each arc and
arrival against OpenSTA's own calculation from the same Liberty + SPEF."""
from __future__ import annotations

import re
from pathlib import Path

from epric import EpricError
from epric.dcalc.sta import run_sta

TCL = Path(__file__).resolve().parents[1] / "tcl" / "sdf_check.tcl"
OWN_CALC = "prima"        # OpenSTA's own reference: its most exact wire reduction
REL_TOL = 0.25            # an arc flagged when SDF and OpenSTA's own differ by more than this ...
ABS_TOL = 2e-12           # ... and by more than this (wire arcs of a few ps)


def pin_of(port: str) -> str:
    """'(posedge CLK)' -> 'CLK'."""
    return port.strip("()").split()[-1]


def arcs_of(sdf) -> list:
    out = [(f"{inst}/{pin_of(i)}", f"{inst}/{o}") for _cell, inst, paths in sdf.cells for i, o, _c, _r, _f in paths]
    out += [(a.replace(":", "/"), b.replace(":", "/")) for a, b, _r, _f in sdf.interconnects]
    return list(dict.fromkeys(out))


def run(vfile, lib_files, top, arcs, pins=(), launch=(), slew=100e-12, tu=1e-9, sdf=None, spef=None,
        calc=None, disable=None) -> dict:
    env = {"EPRIC_LIBS": " ".join(map(str, lib_files)), "EPRIC_V": str(vfile), "EPRIC_TOP": top,
           "EPRIC_SDF": str(sdf or ""), "EPRIC_SPEF": str(spef or ""), "EPRIC_CALC": calc or "",
           "EPRIC_ARCS": ";".join(f"{a} {b}" for a, b in arcs), "EPRIC_PINS": " ".join(pins),
           "EPRIC_LAUNCH": " ".join(launch), "EPRIC_SLEW": f"{slew / tu:.6g}",
           "EPRIC_DISABLE": " ".join(disable or ())}
    text = run_sta(TCL, env, f"{vfile} with {sdf or spef}")
    out = {"arcs": {}, "arrivals": {}, "annotation": None, "log": text}
    for ln in text.splitlines():
        if ln.startswith("EPRIC_ARC "):
            _, a, b, r, f = ln.split()
            out["arcs"][(a, b)] = {"rise": float(r) * tu, "fall": float(f) * tu}
        elif ln.startswith("EPRIC_PIN "):
            _, n, r, f = ln.split()
            out["arrivals"][n] = {e: float(v) * tu for e, v in (("rise", r), ("fall", f)) if "INF" not in v}
    if sdf:
        blk = text.split("EPRIC_ANNOTATION_BEGIN", 1)[1].split("EPRIC_ANNOTATION_END", 1)[0]
        tot = re.findall(r"^\s+(\d+)\s+(\d+)\s+(\d+)\s*$", blk, re.M)
        if len(tot) != 2:
            raise EpricError(f"OpenSTA: no annotation totals for {sdf}")
        out["annotation"] = {"delay": tuple(map(int, tot[0])), "check": tuple(map(int, tot[1]))}
        lines = [ln.strip() for ln in blk.splitlines()]
        out["unannotated"] = [ln for ln in lines if ln and not ln.startswith(("-", "Delay type", "Check type",
                                                                                 "Not", "Unannotated", "cell", "internal",
                                                                                 "net arcs", "Total")) and not ln[0].isdigit()]
    return out


def compare(vfile, lib_files, top, sdf_obj, sdf_path, spef, launch=(), pins=(), slew=100e-12, disable=None,
            calc=OWN_CALC) -> dict:
    """OpenSTA with our SDF against OpenSTA's own `calc` on our SPEF: per arc and per pin."""
    arcs = arcs_of(sdf_obj)
    a = run(vfile, lib_files, top, arcs, pins, launch, slew, sdf_obj.tu, sdf=sdf_path, disable=disable)
    b = run(vfile, lib_files, top, arcs, pins, launch, slew, sdf_obj.tu, spef=spef, calc=calc, disable=disable)
    rows, flagged = [], []
    for k in arcs:
        for e in ("rise", "fall"):
            x, y = a["arcs"][k][e], b["arcs"][k][e]
            if x == 0 and y == 0:       # an edge the arc does not have (a clear's rise)
                continue
            if y == 0 and disable and k == (f"{disable[0]}/{disable[1]}", f"{disable[0]}/{disable[2]}"):
                continue                # the arc disabled on purpose has no delay of OpenSTA's own
            bad = abs(x - y) > max(ABS_TOL, REL_TOL * abs(y))
            rows.append({"from": k[0], "to": k[1], "edge": e, "sdf": x, "own": y, "flagged": bad})
            if bad:
                flagged.append((k[0], k[1], e))
    arr = []
    for n in pins:
        for e in ("rise", "fall"):
            if e in a["arrivals"].get(n, {}) and e in b["arrivals"].get(n, {}):
                arr.append({"pin": n, "edge": e, "sdf": a["arrivals"][n][e], "own": b["arrivals"][n][e]})
    return {"annotation": a["annotation"], "unannotated": a["unannotated"], "arcs": rows, "flagged": flagged,
            "arrivals": arr, "own_calc": calc}


def plant_swap(text: str, inst: str, pin: str, out: str) -> str:
    """The SDF with the rise and fall values of one unconditional IOPATH swapped."""
    pat = re.compile(rf"(\(INSTANCE {re.escape(inst)}\).*?\n\s+\(IOPATH {pin} {out} )(\([^)]*\)) (\([^)]*\))", re.S)
    new, n = pat.subn(lambda m: m.group(1) + m.group(3) + " " + m.group(2), text, count=1)
    if n != 1:
        raise EpricError(f"no IOPATH {pin} {out} of {inst} in the SDF")
    return new


def plant_timescale(text: str, a: str, b: str, factor: float = 1000.0) -> str:
    """The SDF with one INTERCONNECT's values written in another unit (ps numbers under 1ns)."""
    pat = re.compile(rf"(\(INTERCONNECT {re.escape(a)} {re.escape(b)} )(\([^)]*\)) (\([^)]*\))")

    def scale(t):
        return "(" + ":".join(f"{float(x) * factor:.6g}" for x in t.strip("()").split(":")) + ")"
    new, n = pat.subn(lambda m: m.group(1) + scale(m.group(2)) + " " + scale(m.group(3)), text, count=1)
    if n != 1:
        raise EpricError(f"no INTERCONNECT {a} {b} in the SDF")
    return new


PERIOD_TCL = Path(__file__).resolve().parents[1] / "tcl" / "sdf_period.tcl"


def min_period(vfile, lib_files, top, sdf_path, clock, inputs, tu=1e-9, slew=100e-12, probe=10e-9) -> float:
    """OpenSTA's minimum clock period (s) on the netlist with our SDF: register-to-register paths
    need P >= D_rr, inputs that change 3/4 of a period after the rising edge need P >= 4 D_ir."""
    env = {"EPRIC_LIBS": " ".join(map(str, lib_files)), "EPRIC_V": str(vfile), "EPRIC_TOP": top,
           "EPRIC_SDF": str(sdf_path), "EPRIC_CLOCK": clock, "EPRIC_PERIOD": f"{probe / tu:.6g}",
           "EPRIC_INPUTS": " ".join(inputs), "EPRIC_SLEW": f"{slew / tu:.6g}"}
    text = run_sta(PERIOD_TCL, env, f"minimum period of {vfile} with {sdf_path}")
    got = dict(re.findall(r"^EPRIC_SLACK_(\w+) (\S+)", text, re.M))
    rr = probe - float(got["RR"]) * tu if float(got.get("RR", 1e30)) < 1e29 else 0.0
    ir = 4 * (0.25 * probe - float(got["IR"]) * tu) if float(got.get("IR", 1e30)) < 1e29 else 0.0
    if rr <= 0 and ir <= 0:
        raise EpricError(f"OpenSTA found no register path in {vfile}")
    return max(rr, ir)
