"""`epric sdf`: write the SDF and check it -- OpenSTA reads it with no warning and annotates every
arc with exactly the values epric computed; its arrivals with the SDF against its own calculation
from the same Liberty + SPEF; for a ring, Icarus replays it and its period is compared with the
SDF's loop delay and with ngspice's period (reports/sdf_<design>.md)."""
from __future__ import annotations

from pathlib import Path

from epric import EpricError

from epric.dcalc import engine
from epric.netlist import spef as spef_mod, verilog
from epric.sdf import check, icarus, write

READBACK_REL = 1e-4      # OpenSTA's value vs the one written (6 significant digits)
READBACK_ABS = 1e-15     # s: OpenSTA reports 6 decimals of a ns


def make(vfile, spef_file, lib_files, method, out, slew=100e-12, check_sdf=True, deck=None,
         workdir=Path("build/sdf"), corner=None) -> dict:
    vfile, out = Path(vfile), Path(out)
    nets = spef_mod.read(spef_file)["nets"]
    ring = engine.is_ring(vfile, nets)
    sdf = (write.from_ring(vfile, spef_file, lib_files, method) if ring
           else write.from_design(vfile, spef_file, lib_files, method, slew))
    kw = {}
    if corner is not None:
        kw = {"vdd": corner.vdd, "temp": corner.temp, "process": corner.name}
    write.write(sdf, out, **kw)
    res = {"design": sdf.design, "sdf": str(out), "method": method, "ring": ring, "timescale": sdf.timescale,
           "cells": len(sdf.cells), "iopaths": sum(len(p) for _c, _i, p in sdf.cells),
           "conds": sum(1 for _c, _i, p in sdf.cells for x in p if x[2]),
           "interconnects": len(sdf.interconnects)}
    if not check_sdf:
        return res
    top = verilog.read_design(vfile).name
    d = verilog.read_design(vfile)
    launch = [p for p, v in d.ports.items() if v == "input"]
    pins = [p for p, v in d.ports.items() if v == "output"]
    disable = None
    if ring:
        st = engine.ring_stages(vfile, nets)
        disable = (st[0].inst, st[0].in_pin, st[0].out_pin)     # the loop is broken there, on purpose
        pins = [f"{s.inst}/{s.out_pin}" for s in st]
    cmp = check.compare(vfile, lib_files, top, sdf, out, spef_file, launch, pins, slew, disable)
    res["opensta"] = cmp
    total, annotated, missing = cmp["annotation"]["delay"]
    if missing or cmp["unannotated"]:
        raise EpricError(f"OpenSTA left {missing} arcs of {out} unannotated: {', '.join(cmp['unannotated'][:5])}")
    res["readback"] = readback(sdf, cmp)
    if ring:
        loop = sum(p[0][3] + p[0][4] for _c, _i, p in sdf.cells) + sum(
            r + f for a, _b, r, f in sdf.interconnects if ":" in a)
        cells_v = Path(vfile).with_name(vfile.stem + "_cells.v")
        srcs = [icarus.kit_verilog(workdir)]
        if cells_v.is_file() and "module" in cells_v.read_text():
            srcs.append(cells_v)
        res["sdf_period"] = loop
        res["icarus_period"] = icarus.run_ring(vfile, out, srcs, workdir, loop / 2)
        res["stages"] = len(sdf.cells)
        if deck:
            from epric.ring import build as ring_build
            res["ngspice_period"] = ring_build.simulate(Path(deck), corner.vdd if corner else 1.2)["period"]
    return res


def readback(sdf, cmp) -> dict:
    """Every arc as OpenSTA holds it after read_sdf against the value written: the count and the
    arcs that differ (a rise/fall swap or a wrong TIMESCALE shows here, on its own arc)."""
    want = {}
    for _c, inst, paths in sdf.cells:
        for i, o, cond, r, f in paths:
            k = (f"{inst}/{check.pin_of(i)}", f"{inst}/{o}")
            if cond is None:
                want[k] = {"rise": r, "fall": f}
    for a, b, r, f in sdf.interconnects:
        want[(a.replace(":", "/"), b.replace(":", "/"))] = {"rise": r, "fall": f}
    bad = []
    for row in cmp["arcs"]:
        k = (row["from"], row["to"])
        w = want[k][row["edge"]]
        if w is None:
            continue
        if abs(row["sdf"] - w) > max(READBACK_ABS, READBACK_REL * abs(w)):
            bad.append({**row, "written": w})
    return {"arcs": len(cmp["arcs"]), "differ": bad}


def report(res: dict, md: Path):
    from epric.kit import atomic_write
    o = res["opensta"]
    L = [f"# SDF of {res['design']} (`epric sdf --wire {res['method']}`)", "",
         f"{res['cells']} cells, {res['iopaths']} IOPATH entries ({res['conds']} with COND), "
         f"{res['interconnects']} INTERCONNECT, TIMESCALE {res['timescale']}, min:typ:max all written.", "",
         f"- OpenSTA `read_sdf`: no warning; `report_annotated_delay`: {o['annotation']['delay'][1]} of "
         f"{o['annotation']['delay'][0]} delay arcs annotated, `report_annotated_check`: "
         f"{o['annotation']['check'][1]} of {o['annotation']['check'][0]} checks.",
         f"- Read back: {res['readback']['arcs']} arc edges, {len(res['readback']['differ'])} differ from the "
         f"value written (bound {READBACK_REL:.0e} relative)."]
    if res.get("icarus_period"):
        n = res["stages"]
        L += [f"- Icarus (`-gspecify -ginterconnect`, `$sdf_annotate`): period {res['icarus_period'] * 1e12:.3f} ps; "
              f"the SDF's loop (every stage's IOPATH + INTERCONNECT, rise and fall): {res['sdf_period'] * 1e12:.3f} ps; "
              f"difference {abs(res['icarus_period'] - res['sdf_period']) * 1e12:.4f} ps "
              f"(bound 1 ps per stage, {n} ps)."]
        if res.get("ngspice_period"):
            L.append(f"- ngspice (transistor-level ring): period {res['ngspice_period'] * 1e12:.1f} ps; the SDF "
                     f"{res['sdf_period'] / res['ngspice_period'] - 1:+.2%}.")
    big = [r for r in o["arcs"] if abs(r["sdf"] - r["own"]) > check.ABS_TOL and r["own"] > 0]
    worst = sorted(big, key=lambda r: -abs(r["sdf"] / r["own"] - 1))[:6]
    flag = ", ".join(f"{a} -> {b} {e}" for a, b, e in o["flagged"]) or "none"
    L += ["", f"OpenSTA with this SDF against its own `{o['own_calc']}` from the same Liberty + SPEF, the arcs "
          f"that differ most (of those differing by more than {check.ABS_TOL * 1e12:g} ps); over "
          f"{check.REL_TOL:.0%}: {flag}." + (" On a ring OpenSTA's stage after the enable NAND (u1) sees the "
                                            "enable arc's transition (the loop is broken at u0 A->Y), not the ring's."
                                            if res["ring"] else ""), "",
          "| arc | edge | SDF ps | OpenSTA own ps | diff |", "|---|---|---|---|---|"]
    for r in worst:
        L.append(f"| {r['from']} -> {r['to']} | {r['edge']} | {r['sdf'] * 1e12:.2f} | {r['own'] * 1e12:.2f} | "
                 f"{r['sdf'] / r['own'] - 1:+.1%} |")
    if o["arrivals"] and not res["ring"]:
        L += ["", "| pin | edge | arrival with SDF ps | OpenSTA own ps | diff |", "|---|---|---|---|---|"]
        for a in o["arrivals"]:
            L.append(f"| {a['pin']} | {a['edge']} | {a['sdf'] * 1e12:.1f} | {a['own'] * 1e12:.1f} | {a['sdf'] / a['own'] - 1:+.1%} |")
    L += ["", "Regenerate: `make sdf-report`."]
    atomic_write(Path(md), "\n".join(L) + "\n")
