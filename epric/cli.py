"""Command line: epric char | merge | ...  Errors are one line on stderr and a non-zero exit."""
from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import EpricError

DEFAULT_CELLS = ("sg13g2_inv_1,sg13g2_nand2_1,sg13g2_nor2_2,sg13g2_a21oi_1,sg13g2_o21ai_1,"
                 "sg13g2_mux2_1,sg13g2_xor2_1,sg13g2_buf_8")


def parse_cells(spec: str) -> list:
    """A comma list of kit cell names, or 'combinational' (every single-output combinational cell)."""
    if spec.strip() == "combinational":
        from .logic import combinational_cells
        return combinational_cells()
    cells = [c.strip() for c in spec.split(",") if c.strip()]
    if not cells:
        raise EpricError(f"--cells names no cell ({spec!r})")
    return cells


def libname(corner: str) -> str:
    return f"sg13g2_epric_{corner}"


def cmd_char(a):
    from . import char, kit, liberty

    cells = parse_cells(a.cells)
    names = [c.strip() for c in a.corner.split(",") if c.strip()]
    if names == ["shipped"]:
        names = list(kit.SHIPPED_PVTS)
    elif names == ["all"]:
        names = list(kit.SHIPPED_PVTS) + ["sf", "fs"]
    if len(names) > 1 and (a.vdd is not None or a.temp is not None):
        raise EpricError("--vdd/--temp apply to one corner; name PVTs as labels instead "
                         "(e.g. --corner tt,tt_1p50V_25C)")
    corners = [char.Corner.get(n, a.vdd, a.temp) for n in names]
    kit.pdk_root()
    out = Path(a.out)
    if a.netlist == "extracted":
        from . import extract
        a.netlist = str(extract.extract(cells, Path(a.work) / "extract"))
        if a.out == "build/lib":
            out = Path("build/lib_ext")
        print(f"[char] extracted netlists: {a.netlist}; Liberty under {out}", file=sys.stderr)
    cache = Path(a.work) / "cache"
    t0 = time.time()       # the wall printed below includes input-edge tuning and deck building
    # validate everything before any simulation or write
    for c in cells:
        kit.get_cell(c, Path(a.netlist) if a.netlist else None)
    plans, skipped = [], []
    for corner in corners:
        for c in cells:
            plan = char.Plan(c, corner, Path(a.work), Path(a.netlist) if a.netlist else None, cache)
            dst = out / corner.name / f"{c}.lib"
            if not a.force and liberty.read_key(dst) == plan.key:
                skipped.append(f"{corner.name}/{c}")
            else:
                plans.append((plan, dst))
    if skipped:
        print(f"[char] up to date, skipped: {', '.join(skipped)}", file=sys.stderr)
    label = ",".join(c.name for c in corners)
    from .spice.run import default_jobs
    workers = a.jobs or default_jobs()
    t1 = time.time()
    res = char.run_plans(plans, workers, libname, f"char {label}")
    wall, pool = time.time() - t0, time.time() - t1
    jobs = [j for p, _ in plans for j in p.jobs]
    npts = sum(len(j.expect) for j in jobs)
    cpu = sum(r.cpu for r in res)
    print(f"char {label}: {len(plans)} cell-corners run, {len(skipped)} skipped, {npts} points, "
          f"{len(jobs)} decks, wall {wall:.1f} s (pool {pool:.1f} s on {workers} workers), "
          f"ngspice CPU {cpu:.1f} s")
    if a.merge:
        for corner in corners:
            _merge(cells, corner.name, out, cache)


def _merge(cells, corner, out, cache):
    from . import kit, liberty
    info = kit.shipped_info(corner, cache)
    files = [out / corner / f"{c}.lib" for c in cells]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise EpricError(f"cannot merge, per-cell Liberty missing: {', '.join(missing)}")
    dst = out / f"{libname(corner)}.lib"
    liberty.merge(files, dst, libname(corner), info)
    print(f"[merge] wrote {dst} ({len(files)} cells)", file=sys.stderr)


def cmd_step_reference(a):
    from . import stepref
    cells = parse_cells(a.cells)
    data = stepref.run(cells, a.corner, Path(a.work), a.jobs, a.per_state)
    stepref.write_report(data, Path(a.md), Path(a.json) if a.json else None)
    print(f"step reference {data['corner']}: {data['points']} points, worst {data['worst_pct']:.3f} %, "
          f"median {data['median_pct']:.3f} % (bound {data['tol_pct']} %), {data['over']} over; {a.md}")
    if data["over"]:
        raise EpricError(f"{data['over']} points differ from the 0.25 ps reference by more than "
                         f"{data['tol_pct']} % (worst {data['worst_pct']:.3f} %); see {a.md}")


def cmd_merge(a):
    cells = parse_cells(a.cells)
    _merge(cells, a.corner, Path(a.out), Path(a.work) / "cache")


def cmd_report(a):
    from . import report
    report.char_report(Path(a.lib), a.corner, Path(a.md), Path(a.json) if a.json else None)


def cmd_validate(a):
    from . import report
    wd = Path(a.work) / "validate" / a.corner if a.corner != "tt" else Path(a.work) / "validate"
    acc = report.accuracy(Path(a.lib), Path(a.per_cell), a.corner, wd,
                          Path(a.chain), a.jobs)
    report.accuracy_report(acc, Path(a.md), Path(a.json) if a.json else None)
    bad = [r for r in acc["heldout"] if not r["ok"]] + [p for p in acc["paths"] if not p["ok"]] + \
          [f for f in acc["faults"] if not f["caught"]]
    print(f"validate: {len(acc['heldout'])} rows, {len(acc['paths'])} path launches, "
          f"{len(acc['faults'])} faults; {len(bad)} failures -> {a.md}")
    if bad:
        raise EpricError(f"{len(bad)} checks failed; see {a.md}")


def cmd_ring(a):
    from . import ring
    from .char import Corner
    corner = Corner.get(a.corner)
    o = ring.Options(npass_w=a.npass_w * 1e-6, npass_l=a.npass_l * 1e-9, ppass_w=a.ppass_w * 1e-6,
                     ppass_l=a.ppass_l * 1e-9, rich=a.rich)
    loads = [x.strip() for x in a.load.split(",")]
    if loads == ["all"]:
        loads = list(ring.LOADS)
    wires_ = [w.strip() for w in a.wire.split(",")]
    rows = []
    for wire in wires_:
        out = Path(a.out) / wire.replace(":", "_") if len(wires_) > 1 else Path(a.out)
        for load in loads:
            r = ring.build(a.stages, a.cell, load, wire, out, o, corner, a.segments)
            lib = ring.characterise_cells(r, Path(a.work) / "lib", corner, Path(a.work), a.jobs)
            line = f"{r.design} ({wire}): {r.verilog} {r.spef} {r.deck} {lib}"
            if not a.no_sim:
                f = ring.simulate(r.deck, corner.vdd)
                rows.append({"load": load, "wire": wire, "stages": a.stages, "cell": a.cell, **f})
                line += (f"  f = {f['freq'] / 1e6:.2f} MHz, period {f['period'] * 1e12:.1f} ps, "
                         f"stage delay {f['period'] / (2 * a.stages) * 1e12:.2f} ps")
            print(line)
    if a.report:
        from . import report
        report.ring_report(rows, Path(a.report), corner.name)


def cmd_dcalc(a):
    from .dcalc import compare
    v = Path(a.verilog)
    spef = Path(a.spef or v.with_suffix(".spef"))
    libs = [Path(x) for x in (a.lib or [str(v.with_name(v.stem + "_tt.lib"))])]
    deck = None if a.no_spice else Path(a.deck or v.with_suffix(".sp"))
    for f in [v, spef, *libs] + ([deck] if deck else []):
        if not f.is_file():
            raise EpricError(f"file not found: {f}")
    cmp = compare.run(v, spef, libs, deck, with_sta=not a.no_sta, check=not a.no_check)
    cmp["primary"] = a.wire
    if a.json:
        print(compare.to_json(cmp))
    else:
        print(compare.table(cmp))
        print(f"(--wire {a.wire}: loop {cmp['results'][a.wire]['loop'] * 1e12:.1f} ps)")


def cmd_dcalc_report(a):
    from concurrent.futures import ThreadPoolExecutor
    from . import ring
    from .char import Corner
    from .dcalc import compare
    corner = Corner.get("tt")
    built = []
    for wire in a.wires.split(","):
        out = Path(a.out) / wire.replace(":", "_")
        for load in ring.LOADS:
            r = ring.build(11, "sg13g2_inv_1", load, wire, out, corner=corner)
            lib = ring.characterise_cells(r, Path(a.work) / "lib", corner, Path(a.work))
            built.append((load, wire, r, lib))

    def one(x):
        load, wire, r, lib = x
        return load, wire, compare.run(r.verilog, r.spef, [lib], r.deck)

    from .spice.run import default_jobs
    with ThreadPoolExecutor(max_workers=default_jobs()) as ex:
        rows = list(ex.map(one, built))
    compare.report(rows, Path(a.md))
    for load, wire, c in rows:
        print(f"{load:6} {wire:12} awe2 {c['results']['awe2']['loop_error']:+.1%} "
              f"elmore {c['results']['elmore']['loop_error']:+.1%}")


def cmd_corners_report(a):
    from . import corners, kit
    cells = parse_cells(a.cells)
    names = [c.strip() for c in a.corners.split(",") if c.strip()]
    data = {"corners": {}}
    libdir = Path(a.lib_dir)
    for n in names:
        kit.parse_label(n)
        lib = libdir / f"{libname(n)}.lib"
        if not lib.is_file():
            raise EpricError(f"library for corner {n} not found: {lib} (run `make corners`)")
        print(f"[corners] {n}", file=sys.stderr)
        data["corners"][n] = corners.summary(n, lib, cells, Path(a.work) / "validate" / n, a.jobs)
    if all(c in names for c in ("ff", "tt", "ss")):
        libs = {c: libdir / f"{libname(c)}.lib" for c in ("ff", "tt", "ss")}
        data["ordering"] = corners.ordering(libs, cells)
        data["ordering_libs"] = {c: str(p.name) for c, p in libs.items()}
    if a.extracted_lib:
        from . import extract
        lib = Path(a.extracted_lib)
        if not lib.is_file():
            raise EpricError(f"extracted library not found: {lib} (run `make extracted`)")
        net = extract.extract(cells, Path(a.work) / "extract")
        print("[corners] extracted netlists at tt", file=sys.stderr)
        data["extracted"] = {"netlist": str(net),
                             "caps": extract.summary(net, cells),
                             "cells": corners.summary("tt", lib, cells, Path(a.work) / "validate" / "tt_ext",
                                                      a.jobs, netlist=net)}
        from . import report
        data["extracted"]["over"] = [t for t in report.compare_shipped(lib, "tt")["tables"] if t["median"] > 0.10]
    corners.report_md(data, Path(a.md))
    o = data.get("ordering")
    print(f"corners-report: {len(names)} corners -> {a.md}" +
          (f"; ordering ff<tt<ss: {len(o['violations'])} of {o['points']} points violate" if o else ""))


def _setup_from(a):
    from . import monitor
    from .char import Corner
    Corner.get(a.corner)
    return monitor.Setup(corner=a.corner, stages=a.stages, cell=a.cell, wire=a.wire,
                         d0={"p": a.d0_vthp * 1e-3, "n": a.d0_vthn * 1e-3, "l": a.d0_l * 1e-9},
                         h={"p": a.h_vth * 1e-3, "n": a.h_vth * 1e-3, "l": a.h_l * 1e-9})


def _rings(text):
    from . import ring
    loads = [x.strip() for x in text.split(",") if x.strip()]
    bad = [x for x in loads if x not in ring.LOADS]
    if bad:
        raise EpricError(f"unknown ring(s) {', '.join(bad)} (known: {', '.join(ring.LOADS)})")
    if len(set(loads)) != len(loads):
        raise EpricError(f"--rings lists a ring twice: {text}")
    return loads


def cmd_sens(a):
    from . import monitor
    setup = _setup_from(a)
    loads = _rings(a.rings)
    out = Path(a.out)
    sens, rings = monitor.run_sens(setup, loads, Path(a.work) / "monitor", a.jobs)
    extra = {}
    if a.step_study:
        steps = [(float(x) * 1e-3, float(x) * 1e-12 * 100) for x in a.step_study.split(",")]
        extra["step_study"] = monitor.step_study(setup, rings, steps, Path(a.work) / "monitor", a.jobs)
    monitor.save_sens(out, setup, sens, extra)
    print(monitor.table(sens, setup))
    if a.step_study:
        print("\nstep study (half step Vth mV / L nm: kP kN kL per ring)")
        for r in extra["step_study"]:
            print(f"  {r['h_vth'] * 1e3:5.2f} mV / {r['h_l'] * 1e9:5.2f} nm: " + "  ".join(
                f"{ld} {v['kp']:+.5f} {v['kn']:+.5f} {v['kl']:+.5f}" for ld, v in r["rings"].items()))
    print(f"[sens] wrote {out} and {out.with_suffix('.csv')}", file=sys.stderr)


def cmd_angles(a):
    from . import monitor
    setup, sens, _ = monitor.load_sens(Path(a.sens))
    loads = _rings(a.rings) if a.rings else list(sens)
    missing = [x for x in loads if x not in sens]
    if missing:
        raise EpricError(f"{a.sens}: no sensitivities for {', '.join(missing)}")
    v = [[sens[ld][f"k{p}"] for p in monitor.PARAMS] for ld in loads]
    print("angle between sensitivity vectors (kP, kN, kL) [degrees]")
    print(monitor.angle_table(loads, monitor.angle_matrix(v)))


def cmd_invert(a):
    from . import monitor
    setup, sens, _ = monitor.load_sens(Path(a.sens))
    meas = monitor.read_freqs(Path(a.freqs))
    loads = _rings(a.rings)
    if a.iter < 1:
        raise EpricError("--iter must be >= 1")
    rounds = monitor.invert(setup, sens, meas, loads, a.iter, Path(a.work) / "monitor" / "invert", a.jobs)
    x = rounds[-1]["x"]
    print(f"estimate after {a.iter} rounds: dVthp {x[0] * 1e3:+.3f} mV, dVthn {x[1] * 1e3:+.3f} mV, "
          f"dL {x[2] * 1e9:+.3f} nm")
    if a.json:
        from .kit import atomic_write
        import json
        atomic_write(Path(a.json), json.dumps({"rings": loads, "meas": meas, "rounds": rounds}, indent=1))


def cmd_alpha(a):
    from . import monitor
    setup, sens, _ = monitor.load_sens(Path(a.sens))
    loads = _rings(a.rings) if a.rings else list(sens)
    rings = monitor.rings_for(setup, sens, loads, Path(a.work) / "monitor" / "rings")
    res = monitor.run_alpha(setup, rings, sens, Path(a.work) / "monitor", a.jobs)
    print(f"{'ring':6} {'alpha':>6} {'Vtp':>6} {'Vtn':>6} {'Wp/Wn':>6} {'rms%':>6} {'max%':>6} "
          f"{'kP fit':>8} {'kP sim':>8} {'kN fit':>8} {'kN sim':>8}")
    for ld, r in res.items():
        print(f"{ld:6} {r['alpha']:6.3f} {r['vtp']:6.3f} {r['vtn']:6.3f} {r['r']:6.3f} {r['rms'] * 100:6.2f} "
              f"{r['max'] * 100:6.2f} {r['kp_fit']:+8.4f} {r['kp_sim']:+8.4f} {r['kn_fit']:+8.4f} {r['kn_sim']:+8.4f}")


def cmd_plant(a):
    from . import monitor
    setup, sens, _ = monitor.load_sens(Path(a.sens))
    loads = _rings(a.rings)
    try:
        x = [float(v) for v in a.shift.split(",")]
        assert len(x) == 3
    except (ValueError, AssertionError):
        raise EpricError(f"--shift '{a.shift}': expected dVthp_mV,dVthn_mV,dL_nm")
    shift = (x[0] * 1e-3, x[1] * 1e-3, x[2] * 1e-9)
    fr = monitor.plant(setup, sens, loads, [shift], Path(a.work) / "monitor" / "plant", a.jobs)[0]
    monitor.write_freqs(Path(a.out), fr, f"epric plant: dVthp {x[0]:g} mV, dVthn {x[1]:g} mV, dL {x[2]:g} nm")
    for ld, f in fr.items():
        print(f"{ld:6} {f / 1e6:.4f} MHz")


def cmd_monitor_report(a):
    from . import monitor_report
    monitor_report.make(Path(a.md), Path(a.work) / "monitor", a.jobs)


def _monitor_opts(p, rings_default):
    p.add_argument("--rings", default=rings_default, help="comma list of std,npass,ppass,nrich,prich")
    p.add_argument("--work", default="build")
    p.add_argument("--jobs", type=int, default=None)


def _cells(a):
    return parse_cells(a.cells)


def cmd_peer(a):
    from . import peer
    peer.peer(_cells(a), a.corner, Path(a.venv), Path(a.out), not a.single_thread, a.skip_charlib)


def cmd_compare(a):
    from . import compare, kit
    res = compare.compare(Path(a.a), Path(a.b), Path(a.ref) if a.ref else None)
    compare.print_table(res, sys.stdout)
    if a.json:
        kit.atomic_write(Path(a.json), json.dumps(res, indent=1))


def cmd_peer_report(a):
    from . import peer_report
    peer_report.make(a.corner, Path(a.peer_dir), Path(a.md), a.jobs)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="epric", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)

    c = sub.add_parser("char", help="NLDM Liberty per cell from ngspice")
    c.add_argument("--cells", default=DEFAULT_CELLS, help="comma-separated kit cell names, or "
                   "'combinational' (all 52 single-output combinational cells); default: the eight "
                   "(" + DEFAULT_CELLS.replace("sg13g2_", "") + ")")
    c.add_argument("--corner", default="tt", help="tt|ss|ff|sf|fs, a PVT label (tt_1p50V_25C), a comma "
                   "list, 'shipped' (the six shipped PVTs) or 'all' (those plus sf, fs)")
    c.add_argument("--vdd", type=float, default=None, help="supply, V (default per corner: tt/sf/fs 1.20, ss 1.08, ff 1.32)")
    c.add_argument("--temp", type=float, default=None, help="temperature, C (default: tt/sf/fs 25, ss 125, ff -40)")
    c.add_argument("--out", default="build/lib")
    c.add_argument("--work", default="build", help="decks, logs and caches go under WORK/work")
    c.add_argument("--netlist", default=None, help="cell netlist (default: the kit's sg13g2_stdcell.spice); "
                   "'extracted': Magic extraction of the kit's GDS (C only), Liberty under build/lib_ext")
    c.add_argument("--jobs", type=int, default=None, help="ngspice processes, >= 1 (default: EPRIC_JOBS, else the CPUs this process may use)")
    c.add_argument("--force", action="store_true", help="recompute even if up to date")
    c.add_argument("--merge", action="store_true", help="also write the merged library")
    c.set_defaults(func=cmd_char)

    sr = sub.add_parser("step-reference", help="the decks' time step against a 0.25 ps / reltol 1e-5 "
                        "reference at a fixed point sample -> reports/step_reference.md")
    sr.add_argument("--cells", default=DEFAULT_CELLS, help="comma-separated kit cells (default: the eight)")
    sr.add_argument("--corner", default="tt", help="corner or PVT label (default: tt)")
    sr.add_argument("--per-state", type=int, default=3, help="points per arc state (default: 3)")
    sr.add_argument("--work", default="build", help="decks under WORK/work (default: build)")
    sr.add_argument("--jobs", type=int, default=None, help="ngspice processes (default: usable CPUs)")
    sr.add_argument("--md", default="reports/step_reference.md", help="report (default: reports/step_reference.md)")
    sr.add_argument("--json", default="reports/step_reference.json", help="data (default: reports/step_reference.json)")
    sr.set_defaults(func=cmd_step_reference)

    m = sub.add_parser("merge", help="merge per-cell Liberty files into one library")
    m.add_argument("--cells", default=DEFAULT_CELLS)
    m.add_argument("--corner", default="tt")
    m.add_argument("--out", default="build/lib")
    m.add_argument("--work", default="build")
    m.set_defaults(func=cmd_merge)

    r = sub.add_parser("report", help="compare a written library with the kit's shipped tables")
    r.add_argument("--lib", default="build/lib/sg13g2_epric_tt.lib")
    r.add_argument("--corner", default="tt")
    r.add_argument("--md", default="reports/char_tt.md")
    r.add_argument("--json", default="reports/char_tt.json")
    r.set_defaults(func=cmd_report)

    v = sub.add_parser("validate", help="held-out ngspice, whole path, planted faults -> accuracy report")
    v.add_argument("--lib", default="build/lib/sg13g2_epric_tt.lib")
    v.add_argument("--per-cell", default="build/lib/tt")
    v.add_argument("--corner", default="tt")
    v.add_argument("--chain", default="tests/cases/chain8.v")
    v.add_argument("--work", default="build")
    v.add_argument("--jobs", type=int, default=None)
    v.add_argument("--md", default="reports/accuracy.md")
    v.add_argument("--json", default="reports/accuracy.json")
    v.set_defaults(func=cmd_validate)

    g = sub.add_parser("ring", help="ring oscillator: Verilog + SPEF + SPICE deck + Liberty")
    g.add_argument("--stages", type=int, default=11)
    g.add_argument("--cell", default="sg13g2_inv_1", help="inverting single-input kit cell")
    g.add_argument("--load", default="std", help="std|npass|ppass|nrich|prich, a comma list, or all")
    g.add_argument("--wire", default="met2:150um", help="LAYER:LENGTH on every stage net (comma list)")
    g.add_argument("--out", default="build/ring")
    g.add_argument("--corner", default="tt")
    g.add_argument("--work", default="build")
    g.add_argument("--jobs", type=int, default=None)
    g.add_argument("--npass-w", type=float, default=0.74, help="pass NMOS width, um (0.74)")
    g.add_argument("--npass-l", type=float, default=130, help="pass NMOS length, nm (130)")
    g.add_argument("--ppass-w", type=float, default=1.12, help="pass PMOS width, um (1.12)")
    g.add_argument("--ppass-l", type=float, default=130, help="pass PMOS length, nm (130)")
    g.add_argument("--rich", type=int, default=4, help="strength factor of nrich/prich (4)")
    g.add_argument("--no-sim", action="store_true", help="write the files, do not run ngspice")
    g.add_argument("--segments", type=int, default=None, help="pi segments per wire (default: 1 per 50 um, 3..50)")
    g.add_argument("--report", default=None, help="write a markdown table of the frequencies")
    g.set_defaults(func=cmd_ring)

    d = sub.add_parser("dcalc", help="stage and loop delay of a ring: epric vs OpenSTA vs ngspice")
    d.add_argument("verilog")
    d.add_argument("--spef", default=None, help="default: the Verilog's name with .spef")
    d.add_argument("--wire", default="awe2", choices=("elmore", "awe2"))
    d.add_argument("--lib", action="append", default=None, help="Liberty (repeatable); default <design>_tt.lib")
    d.add_argument("--deck", default=None, help="ngspice deck; default the Verilog's name with .sp")
    d.add_argument("--json", action="store_true")
    d.add_argument("--no-sta", action="store_true")
    d.add_argument("--no-spice", action="store_true")
    d.add_argument("--no-check", action="store_true", help="skip the SPEF plausibility check")
    d.set_defaults(func=cmd_dcalc)

    dr = sub.add_parser("dcalc-report", help="five rings x wires: reports/dcalc_tt.md")
    dr.add_argument("--wires", default="met2:10um,met2:150um,met2:1000um")
    dr.add_argument("--out", default="build/dcalc")
    dr.add_argument("--work", default="build")
    dr.add_argument("--md", default="reports/dcalc_tt.md")
    dr.set_defaults(func=cmd_dcalc_report)

    cr = sub.add_parser("corners-report", help="per-corner accuracy vs shipped and held-out; ff<tt<ss ordering")
    cr.add_argument("--corners", default="tt,tt_1p50V_25C,ss,ss_1p35V_125C,ff,ff_1p65V_m40C,sf,fs")
    cr.add_argument("--cells", default=DEFAULT_CELLS)
    cr.add_argument("--lib-dir", default="build/lib")
    cr.add_argument("--work", default="build")
    cr.add_argument("--jobs", type=int, default=None)
    cr.add_argument("--extracted-lib", default=None, help="tt library from --netlist extracted (adds its section)")
    cr.add_argument("--md", default="reports/corners.md")
    cr.set_defaults(func=cmd_corners_report)

    from . import monitor as _m
    se = sub.add_parser("sens", help="ring-oscillator sensitivities kP, kN, kL (refs/000 eq. 2)")
    _monitor_opts(se, "std,npass,ppass,nrich,prich")
    se.add_argument("--corner", default="tt")
    se.add_argument("--stages", type=int, default=11)
    se.add_argument("--cell", default="sg13g2_inv_1")
    se.add_argument("--wire", default="met2:10um", help="LAYER:LENGTH on every stage net (met2:10um)")
    se.add_argument("--d0-vthp", type=float, default=_m.D0_VTH * 1e3, help="D0Vthp, mV (10)")
    se.add_argument("--d0-vthn", type=float, default=_m.D0_VTH * 1e3, help="D0Vthn, mV (10)")
    se.add_argument("--d0-l", type=float, default=_m.D0_L * 1e9, help="D0L, nm (1)")
    se.add_argument("--h-vth", type=float, default=_m.H_VTH * 1e3, help="central-difference half step, mV (5)")
    se.add_argument("--h-l", type=float, default=_m.H_L * 1e9, help="central-difference half step, nm (0.5)")
    se.add_argument("--step-study", default=None, help="comma list of Vth half steps in mV (L step = mV/10 nm)")
    se.add_argument("--out", default="build/monitor/sens_tt.json", help="JSON (+ .csv beside it)")
    se.set_defaults(func=cmd_sens)

    an = sub.add_parser("angles", help="angles between the rings' sensitivity vectors (refs/000 Table 2)")
    an.add_argument("--sens", default="build/monitor/sens_tt.json")
    an.add_argument("--rings", default=None)
    an.set_defaults(func=cmd_angles)

    iv = sub.add_parser("invert", help="dVthp, dVthn, dL from measured ring frequencies (eq. 3, iterated)")
    _monitor_opts(iv, "std,npass,ppass")
    iv.add_argument("--freqs", required=True, help="CSV with header ring,freq_hz")
    iv.add_argument("--sens", default="build/monitor/sens_tt.json")
    iv.add_argument("--iter", type=int, default=3)
    iv.add_argument("--json", default=None, help="write every round's estimate and residual")
    iv.set_defaults(func=cmd_invert)

    al = sub.add_parser("alpha", help="alpha-power law (eq. 1) fitted per ring, vs the sensitivities")
    _monitor_opts(al, None)
    al.add_argument("--sens", default="build/monitor/sens_tt.json")
    al.set_defaults(func=cmd_alpha)

    pl = sub.add_parser("plant", help="simulate the rings with planted shifts -> ring,freq_hz CSV")
    _monitor_opts(pl, "std,npass,ppass")
    pl.add_argument("--sens", default="build/monitor/sens_tt.json")
    pl.add_argument("--shift", required=True, help="dVthp_mV,dVthn_mV,dL_nm, e.g. 30,-20,4")
    pl.add_argument("--out", required=True)
    pl.set_defaults(func=cmd_plant)

    mr = sub.add_parser("monitor-report", help="reports/monitor_tt.md (sens, angles, recovery, alpha fit)")
    mr.add_argument("--md", default="reports/monitor_tt.md")
    mr.add_argument("--work", default="build")
    mr.add_argument("--jobs", type=int, default=None)
    mr.set_defaults(func=cmd_monitor_report)

    pe = sub.add_parser("peer", help="CharLib (own venv, make peer-install) and epric on the same cells")
    pe.add_argument("--cells", default=DEFAULT_CELLS)
    pe.add_argument("--corner", default="tt")
    pe.add_argument("--venv", default="build/peer/venv")
    pe.add_argument("--out", default="build/peer")
    pe.add_argument("--single-thread", action="store_true", help="CharLib without --multithreaded")
    pe.add_argument("--skip-charlib", action="store_true", help="reuse CharLib's last Liberty")
    pe.set_defaults(func=cmd_peer)

    co = sub.add_parser("compare", help="two Liberty files table by table (and each against --ref)")
    co.add_argument("a")
    co.add_argument("b")
    co.add_argument("--ref", default=None, help="a third library both are compared with (e.g. the kit's)")
    co.add_argument("--json", default=None)
    co.set_defaults(func=cmd_compare)

    prr = sub.add_parser("peer-report", help="reports/peer_<corner>.md: epric vs CharLib vs shipped")
    prr.add_argument("--corner", default="tt")
    prr.add_argument("--peer-dir", default="build/peer")
    prr.add_argument("--md", default="reports/peer_tt.md")
    prr.add_argument("--jobs", type=int, default=None)
    prr.set_defaults(func=cmd_peer_report)

    a = ap.parse_args(argv)
    if getattr(a, "work", None):
        a.work = str(Path(a.work))
    try:
        if hasattr(a, "jobs"):
            from .spice.run import check_jobs
            a.jobs = check_jobs(a.jobs)
        a.func(a)
    except EpricError as e:
        print(f"epric: error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
