"""SDF 3.0 (IEEE 1497) from epric's delay calculator.

Per instance, one IOPATH per timing arc with the output's rise and fall delay at the input slew
epric propagated to that pin and the net's load as the chosen wire model sees it: the default
(unconditional) group as a plain IOPATH, which simulators without COND support (Icarus) use, and
every `when` group as COND <its Liberty sdf_cond> IOPATH.  One INTERCONNECT per driver-sink pair
(ports included) with the sink's rise and fall wire delay.  TIMESCALE is the Liberty's time unit;
every value is written as min:typ:max with all three equal (one PVT).  Rings are timed as rings
(self-consistent slews around the loop); other netlists with every input launching and no
constants, so that every arc carries a delay.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from epric import EpricError

from epric.dcalc import engine, wire
from epric.liberty.read import read_header
from epric.netlist import spef
from epric.units import time_unit


@dataclass
class Sdf:
    design: str
    timescale: str                      # the Liberty's time_unit, e.g. '1ns'
    tu: float                           # seconds per timescale unit
    cells: list = field(default_factory=list)          # [(celltype, instance, [iopath])]
    interconnects: list = field(default_factory=list)  # [(from, to, rise s, fall s)]
    checks: list = field(default_factory=list)         # [(celltype, instance, [timing check])]


def _iopaths(rows):
    """{inst: (cell, [(in, out, cond, rise, fall)])} from engine.arc_delays rows; the default group
    first (unconditional), then the COND entries.  A sequential arc's input carries its edge
    ('(posedge CLK)'); an output edge it has no table for (a clear's rise) is written empty."""
    out = {}
    for r in sorted(rows, key=lambda r: (r["inst"], r["in_pin"], r["out_pin"], r["when"] != "", r["when"])):
        if r.get("in_edge") in ("rise", "fall"):
            r = {**r, "in_pin": f"({'posedge' if r['in_edge'] == 'rise' else 'negedge'} {r['in_pin']})"}
            if r["rise"] is not None or r["fall"] is not None:
                out.setdefault(r["inst"], (r["cell"], []))[1].append((r["in_pin"], r["out_pin"], None, r["rise"], r["fall"]))
                continue
        if r["rise"] is None or r["fall"] is None:
            raise EpricError(f"{r['inst']} {r['in_pin']}->{r['out_pin']} ({r['when'] or 'default'}): "
                             "no delay for one output edge")
        if r["when"] and not r["sdf_cond"]:
            raise EpricError(f"{r['cell']} {r['in_pin']}->{r['out_pin']} when '{r['when']}': no sdf_cond in the Liberty")
        out.setdefault(r["inst"], (r["cell"], []))[1].append(
            (r["in_pin"], r["out_pin"], r["sdf_cond"] if r["when"] else None, r["rise"], r["fall"]))
    return out


def from_design(vfile, spef_file, lib_files, method="awe3", slew=100e-12, check=True) -> Sdf:
    vfile = Path(vfile)
    tu_text = read_header(lib_files[0])["time_unit"]
    res = engine.design_timing(vfile, spef_file, lib_files, method, None, None, slew, check)
    rows = engine.arc_delays(vfile, spef_file, lib_files, method, res)
    sdf = Sdf(res["design"], tu_text, time_unit(tu_text))
    for inst, (cell, paths) in _iopaths(rows).items():
        sdf.cells.append((cell, inst, paths))
    checks = {}
    for c in engine.check_values(vfile, spef_file, lib_files, res):
        edge = lambda e, p: f"({'posedge' if e == 'rise' else 'negedge'} {p})"
        v = _v(c["value"], sdf.tu)
        if c["kind"] == "WIDTH":
            txt = f"(WIDTH {edge(c['pin_edge'], c['pin'])} {v})"
        else:
            txt = f"({c['kind']} {edge(c['pin_edge'], c['pin'])} {edge(c['related_edge'], c['related'])} {v})"
        checks.setdefault(c["inst"], (c["cell"], []))[1].append(txt)
    sdf.checks = [(cell, inst, lst) for inst, (cell, lst) in checks.items()]
    wires = {}
    for n in res["nets"]:
        for sink, x in n["sinks"].items():
            k = (n["driver"], sink)
            wires.setdefault(k, {})[n["edge"]] = max(wires.get(k, {}).get(n["edge"], 0.0), x["wire"])
    for (a, b), e in sorted(wires.items()):
        sdf.interconnects.append((a, b, e.get("rise", e.get("fall")), e.get("fall", e.get("rise"))))
    return sdf


def from_ring(vfile, spef_file, lib_files, method="awe3", en_slew=engine.INITIAL_SLEW, check=True) -> Sdf:
    vfile = Path(vfile)
    tu_text = read_header(lib_files[0])["time_unit"]
    s = spef.read(spef_file)
    lib = engine.load_libs(lib_files)
    stages = engine.ring_stages(vfile, s["nets"])
    r = engine.ring_delays(vfile, spef_file, lib_files, method, check)
    sdf = Sdf(vfile.stem, tu_text, time_unit(tu_text))
    by = {d["inst"]: d for d in r["stages"]}
    for st in stages:
        d = by[st.inst]
        paths = [(st.in_pin, st.out_pin, None, d["gate_rise"], d["gate_fall"])]
        # the other inputs (the enable) at the port's slew, into the same net
        load = f"{st.load_inst}:{st.load_pin}"
        for p in lib.inputs(st.cell):
            if p == st.in_pin:
                continue
            g = {}
            for e in ("rise", "fall"):
                tree = engine.net_tree(st.net, {load: lib.pin_cap(st.load_cell, st.load_pin, e)})
                g[e] = wire.net_timing(method, tree, [load], lib.driver(st.cell, st.out_pin, p, "", e, en_slew),
                                       lib.thresholds)["gate"]
            paths.append((p, st.out_pin, None, g["rise"], g["fall"]))
        sdf.cells.append((st.cell, st.inst, paths))
        sdf.interconnects.append((f"{st.inst}:{st.out_pin}", load, d["wire_rise"], d["wire_fall"]))
    # port nets (the enable): the ideal port ramp through the net
    for n in s["nets"].values():
        if ":" in n.driver:
            continue
        caps = {}
        for x in n.loads:
            inst, pin = x.rsplit(":", 1)
            cell = next(st.cell for st in stages if st.inst == inst)
            caps[x] = {e: lib.pin_cap(cell, pin, e) for e in ("rise", "fall")}
        for x in n.loads:
            w = {e: wire.net_timing(method, engine.net_tree(n, {y: c[e] for y, c in caps.items()}), n.loads,
                                    wire.Driver(port_slew=en_slew), lib.thresholds)["sinks"][x]["wire"]
                 for e in ("rise", "fall")}
            sdf.interconnects.append((n.driver, x, w["rise"], w["fall"]))
    return sdf


def _name(node: str) -> str:
    """inst:pin -> inst/pin; SDF escapes for characters outside identifiers."""
    node = node.replace(":", "/")
    return re.sub(r"([^\w/\[\]])", r"\\\1", node)


def _v(x, tu):
    if x is None:
        return "()"
    v = f"{x / tu:.6g}"
    return f"({v}:{v}:{v})"


def text(sdf: Sdf, vdd=None, temp=None, process=None) -> str:
    tu = sdf.tu
    L = ["(DELAYFILE", '  (SDFVERSION "3.0")', f'  (DESIGN "{sdf.design}")', '  (VENDOR "epric")',
         '  (PROGRAM "epric sdf")', '  (VERSION "0.1")', "  (DIVIDER /)"]
    if vdd is not None:
        L.append(f"  (VOLTAGE {vdd:g}:{vdd:g}:{vdd:g})")
    if process:
        L.append(f'  (PROCESS "{process}")')
    if temp is not None:
        L.append(f"  (TEMPERATURE {temp:g}:{temp:g}:{temp:g})")
    L.append(f"  (TIMESCALE {sdf.timescale.strip()})")
    if sdf.interconnects:
        L += ["  (CELL", f'    (CELLTYPE "{sdf.design}")', "    (INSTANCE)", "    (DELAY", "      (ABSOLUTE"]
        for a, b, r, f in sdf.interconnects:
            L.append(f"        (INTERCONNECT {_name(a)} {_name(b)} {_v(r, tu)} {_v(f, tu)})")
        L += ["      )", "    )", "  )"]
    checks = {inst: c for _cell, inst, c in sdf.checks}
    for cell, inst, paths in sdf.cells:
        L += ["  (CELL", f'    (CELLTYPE "{cell}")', f"    (INSTANCE {_name(inst)})", "    (DELAY", "      (ABSOLUTE"]
        for i, o, cond, r, f in paths:
            io = f"(IOPATH {i} {o} {_v(r, tu)} {_v(f, tu)})"
            L.append(f"        (COND {cond} {io})" if cond else f"        {io}")
        L += ["      )", "    )"]
        if inst in checks:
            L += ["    (TIMINGCHECK"] + [f"      {c}" for c in checks[inst]] + ["    )"]
        L.append("  )")
    L.append(")")
    return "\n".join(L) + "\n"


def write(sdf: Sdf, path: Path, **kw):
    from epric.kit import atomic_write
    atomic_write(Path(path), text(sdf, **kw))
