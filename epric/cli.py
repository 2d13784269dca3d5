"""epric: reference timing data for the IHP SG13G2 kit from our own ngspice runs.

Each command parses its options, calls one function of the stage package that does the work
(char, checks, ring, dcalc, monitor, liberty, peer, reports) and prints a one-screen summary.
Errors are one line on stderr and a non-zero exit.
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

from epric import EpricError
from epric.char.run import DEFAULT_CELLS, libname, parse_cells  # noqa: F401  (libname: used by tests)

CELLS_HELP = ("comma-separated kit cell names and/or kinds: all (the kit's 84 cells), combinational (52), "
              "three_state, sequential, tie, keeper, antenna, physical; default: the eight ("
              + ",".join(c.replace("sg13g2_", "") for c in DEFAULT_CELLS) + ")")
JOBS_HELP = "ngspice processes, >= 1 (default: EPRIC_JOBS, else the CPUs this process may use)"


def cmd_char(a):
    from epric.char import run
    corners = run.parse_corners(a.corner, a.vdd, a.temp, a.shift)
    out = Path(a.out)
    if a.netlist == "extracted" and a.out == "build/lib":
        out = Path("build/lib_ext")
    s = run.characterise(parse_cells(a.cells), corners, out, Path(a.work), a.netlist, a.jobs, a.force, a.merge)
    print(s.line())


def cmd_merge(a):
    from epric.char import run
    run.merge(parse_cells(a.cells), a.corner, Path(a.out), Path(a.work) / "cache", Path(a.dest) if a.dest else None)


def cmd_step_reference(a):
    from epric.char import stepref
    data = stepref.run(parse_cells(a.cells), a.corner, Path(a.work), a.jobs, a.per_state)
    stepref.write_report(data, Path(a.md), Path(a.json) if a.json else None)
    print(f"step reference {data['corner']}: {data['points']} points, worst {data['worst_pct']:.3f} %, "
          f"median {data['median_pct']:.3f} % (bound {data['tol_pct']} %), {data['over']} over; {a.md}")
    if data["over"]:
        raise EpricError(f"{data['over']} points differ from the 0.25 ps reference by more than "
                         f"{data['tol_pct']} % (worst {data['worst_pct']:.3f} %); see {a.md}")


def cmd_report(a):
    from epric.reports import char as report
    report.char_report(Path(a.lib), a.corner, Path(a.md), Path(a.json) if a.json else None)


def cmd_validate(a):
    from epric.checks import accuracy
    acc, bad = accuracy.validate(a.lib, a.per_cell, a.corner, a.work, a.chain, a.md, a.json, a.jobs)
    print(f"validate: {len(acc['heldout'])} rows, {len(acc['paths'])} path launches, "
          f"{len(acc['faults'])} faults; {len(bad)} failures -> {a.md}")
    if bad:
        raise EpricError(f"{len(bad)} checks failed; see {a.md}")


def cmd_ring(a):
    from epric.kit import Corner
    from epric.ring import build as ring, run
    corner = Corner.get(a.corner)
    o = ring.Options(npass_w=a.npass_w * 1e-6, npass_l=a.npass_l * 1e-9, ppass_w=a.ppass_w * 1e-6,
                     ppass_l=a.ppass_l * 1e-9, moscap_type=a.moscap_type, moscap_w=a.moscap_w * 1e-6,
                     moscap_l=a.moscap_l * 1e-9, tgate_nw=a.tgate_nw * 1e-6, tgate_nl=a.tgate_nl * 1e-9,
                     tgate_pw=a.tgate_pw * 1e-6, tgate_pl=a.tgate_pl * 1e-9)
    loads = ring.load_list(a.load, _rich_factors(a.rich))
    print(f"epric ring: files in {Path(a.out).resolve()}", flush=True)
    rows, lines = run.make(a.stages, a.cell, loads, [w.strip() for w in a.wire.split(",")], Path(a.out),
                           Path(a.work), corner, o, a.segments, a.jobs, not a.no_sim)
    print("\n".join(lines))
    if a.report:
        from epric.reports import char as report
        report.ring_report(rows, Path(a.report), corner.name)


def _case(text):
    """'one=1,zero=0' -> {'one': 1, 'zero': 0}."""
    out = {}
    for item in filter(None, (x.strip() for x in (text or "").split(","))):
        k, eq, v = item.partition("=")
        if not eq or v.strip() not in ("0", "1") or not k.strip():
            raise EpricError(f"--case '{item}': expected PORT=0 or PORT=1")
        out[k.strip()] = int(v)
    return out


def _ring_file(f: Path, wire_suffix: str | None = None):
    """`epric ring` names its files ring_<load>_<wire>.*: a missing ring_npass.v (or .spef) is the one
    ring_npass_<wire>.v beside it (with wire_suffix given, that wire's).  (path, suffix) or (f, None)."""
    if f.is_file() or not f.name.startswith("ring_"):
        return f, None
    if wire_suffix is not None:
        g = f.with_name(f"{f.stem}_{wire_suffix}{f.suffix}")
        return (g, wire_suffix) if g.is_file() else (f, None)
    found = sorted(g for g in f.parent.glob(f"{f.stem}_*{f.suffix}")
                   if not g.stem.endswith("_cells") and (f.suffix != ".v" or g.with_suffix(".spef").is_file()))
    if len(found) > 1:
        raise EpricError(f"file not found: {f}; epric ring wrote {len(found)} wires of it, name one: "
                         + ", ".join(g.name for g in found))
    if not found:
        return f, None
    print(f"epric: {f.name} -> {found[0].name} (epric ring puts the wire in its file names)", file=sys.stderr)
    return found[0], found[0].stem[len(f.stem) + 1:]


MERGED_LIB = Path("build/lib/sg13g2_epric_tt.lib")     # what `epric char` + `epric merge` write by default


def _design_files(a):
    """(Verilog, SPEF, [Liberty]) of dcalc/sdf.  The SPEF defaults to the Verilog's name; the Liberty to
    <design>_tt.lib (what `epric ring` writes), else the merged library of `epric char` + `epric merge`."""
    v, wire = _ring_file(Path(a.verilog))
    if a.spef:
        spef, _ = _ring_file(Path(a.spef), wire)
    else:
        spef = v.with_suffix(".spef")
    for f in (v, spef):
        if not f.is_file():
            raise EpricError(f"file not found: {f}")
    if a.lib:
        libs = [Path(x) for x in a.lib]
    else:
        own = v.with_name(v.stem + "_tt.lib")
        libs = [own if own.is_file() else MERGED_LIB]
        if not libs[0].is_file():
            from epric.netlist import verilog
            cells = sorted({i.cell.replace("sg13g2_", "") for i in verilog.read_design(v).insts})
            raise EpricError(f"no Liberty for {v}: neither {own} nor {MERGED_LIB} exists; pass --lib FILE, "
                             f"or make it with `epric char --cells {','.join(cells)}` then `epric merge --cells "
                             f"{','.join(cells)}`")
        if libs[0] == MERGED_LIB:
            print(f"epric: Liberty {MERGED_LIB} (no {own.name}; --lib to choose)", file=sys.stderr)
    for f in libs:
        if not f.is_file():
            raise EpricError(f"file not found: {f} (--lib)")
    return v, spef, libs


def _refuse_on_ring(v, options):
    """Options that select a path or a launch mean nothing to a ring's loop report: refuse them."""
    given = [o for o, val in options if val not in (None, "")]
    if given:
        raise EpricError(f"{v} is a ring: {', '.join(given)} {'does' if len(given) == 1 else 'do'} not apply to "
                         "its loop report (every stage is listed; the loop sets the input edges)")


def cmd_dcalc(a):
    from epric.dcalc import compare, design, engine
    v, spef, libs = _design_files(a)
    nets = engine.read(v, spef, libs, check=not a.no_check)[2]["nets"]   # every input checked first
    if engine.is_ring(v, nets):                      # a ring keeps its loop report
        _refuse_on_ring(v, [("--from", a.from_), ("--to", a.to), ("--case", a.case), ("--slew", a.slew)])
        deck = None if a.no_spice else Path(a.deck or v.with_suffix(".sp"))
        if deck and not deck.is_file():
            raise EpricError(f"file not found: {deck}")
        cmp = compare.run(v, spef, libs, deck, with_sta=not a.no_sta, check=not a.no_check)
        cmp["primary"] = a.wire
        if a.json:
            print(compare.to_json(cmp))
        else:
            print(compare.table(cmp))
            print()
            print(compare.split_text(cmp, a.wire))
            r = cmp["results"][a.wire]
            print(f"(--wire {a.wire}: loop {r['loop'] * 1e12:.1f} ps" +
                  (f", {r['loop_error']:+.1%} vs ngspice)" if "loop_error" in r else ")"))
        return
    if a.deck:
        raise EpricError(f"--deck is for rings; {v} is not one (its ngspice deck is made from the Verilog and SPEF)")
    cmp = design.run(v, spef, libs, _case(a.case), a.from_, (100.0 if a.slew is None else a.slew) * 1e-12, a.wire, not a.no_sta,
                     not a.no_spice, workdir=Path(a.work) / "dcalc", check=not a.no_check)
    if a.to:
        cmp["path"] = design.path_table(cmp, a.to)
    if a.json:
        print(design.to_json(cmp))
    else:
        print(design.tables(cmp))
        print()
        print(design.nets_text(cmp))
        if a.to:
            print()
            print(design.path_text(cmp["path"]))


def cmd_sdf(a):
    from epric.kit import Corner
    from epric.sdf import flow
    v, spef, libs = _design_files(a)
    deck = Path(a.deck) if a.deck else None
    if deck and not deck.is_file():
        raise EpricError(f"file not found: {deck}")
    out = Path(a.o or v.with_suffix(".sdf"))
    if not out.parent.is_dir():
        raise EpricError(f"-o {out}: folder {out.parent} does not exist")
    r = flow.make(v, spef, libs, a.wire, out, a.slew * 1e-12, not a.no_check, deck, Path(a.work) / "sdf",
                  Corner.get(a.corner))
    print(f"{out}: {r['cells']} cells, {r['iopaths']} IOPATH ({r['conds']} COND), {r['interconnects']} "
          f"INTERCONNECT, TIMESCALE {r['timescale']}")
    if "opensta" in r:
        o = r["opensta"]
        print(f"OpenSTA: {o['annotation']['delay'][1]}/{o['annotation']['delay'][0]} arcs annotated, read back "
              f"{len(r['readback']['differ'])} differ; vs its own {o['own_calc']}: {len(o['flagged'])} arcs over "
              f"{flow.check.REL_TOL:.0%}")
    if "icarus_period" in r:
        print(f"Icarus period {r['icarus_period'] * 1e12:.3f} ps, SDF loop {r['sdf_period'] * 1e12:.3f} ps"
              + (f", ngspice {r['ngspice_period'] * 1e12:.1f} ps" if "ngspice_period" in r else ""))
    if a.report:
        flow.report(r, Path(a.report))
    bad = r.get("readback", {}).get("differ") or (r.get("opensta", {}).get("flagged") if a.strict else None)
    if bad:
        raise EpricError(f"{len(bad)} arcs of {out} disagree (first: {bad[0]})")
    if "icarus_period" in r and abs(r["icarus_period"] - r["sdf_period"]) > 1e-12 * r["stages"]:
        raise EpricError(f"Icarus period {r['icarus_period'] * 1e12:.3f} ps differs from the SDF loop "
                         f"{r['sdf_period'] * 1e12:.3f} ps by more than 1 ps per stage")


def cmd_dcalc_report(a):
    from epric.dcalc import compare
    root = Path(__file__).resolve().parents[1] / "tests" / "cases"
    nets = (root / "branch_nets.v", root / "branch_nets.spef", {"one": 1, "zero": 0}) if a.lib else None
    rows = compare.rings_report(a.wires.split(","), Path(a.out), Path(a.work), Path(a.md), nets,
                                Path(a.lib) if a.lib else None)
    for load, wire, c in rows:
        print(f"{load:6} {wire:12} awe2 {c['results']['awe2']['loop_error']:+.1%} "
              f"elmore {c['results']['elmore']['loop_error']:+.1%}")


def cmd_library_report(a):
    from epric.reports import library
    library.make(Path(a.lib), a.corner, Path(a.md), Path(a.json) if a.json else None, not a.no_heldout,
                 Path(a.work), a.jobs, Path(a.extracted_lib) if a.extracted_lib else None,
                 Path(a.reuse_heldout) if a.reuse_heldout else None)


def cmd_chains(a):
    from epric.checks import chains
    data = chains.run(Path(a.lib), a.corner, a.n, Path(a.work) / "chains", a.seed, not a.no_kit, a.jobs)
    chains.report(data, Path(a.md), Path(a.json) if a.json else None)
    print(f"chains: {data['chains']} chains, median {data['median']:+.1%}, worst {data['worst']:+.1%}, "
          f"{data['over']} launches over {data['bound']:.0%}" +
          (f"; kit Liberty median {data['kit_median']:+.1%}, worst {data['kit_worst']:+.1%}" if "kit_median" in data else ""))


def cmd_power_report(a):
    from epric.reports import power
    cells = parse_cells(a.heldout_cells) if a.heldout_cells else None
    d = power.make(Path(a.lib), a.corner, Path(a.md), Path(a.json) if a.json else None, cells, Path(a.work),
                   a.jobs, Path(a.design_json) if a.design_json else None, not a.no_faults, a.nodes)
    bad = [r for r in d["heldout"] + d["leakage_check"] if r["ok"] is False]
    missed = [f["fault"] for f in d.get("faults", []) if not f["caught"]]
    print(f"power-report {a.corner}: {len(d['heldout'])} held-out tables, {len(d['leakage_check'])} leakage rows, "
          f"{len(bad)} failing; faults not caught: {len(missed)} -> {a.md}")
    if bad or missed:
        raise EpricError(f"{len(bad)} power checks failed, {len(missed)} planted faults not caught; see {a.md}")


def cmd_design_energy(a):
    from epric.checks import energy
    from epric.kit import atomic_write
    rec = energy.run(Path(a.lib), a.corner, Path(a.work) / f"energy_{a.corner}", Path(a.design), a.top,
                     not a.no_kit, a.vectors)
    if a.json:
        atomic_write(Path(a.json), json.dumps(rec, indent=1))
    print(f"design-energy {a.top} ({rec['cells']} cells, {rec['vectors']} vectors): ngspice "
          f"{rec['ngspice_j'] * 1e12:.4f} pJ; " + "; ".join(
              f"{n} {e['total_j'] * 1e12:.4f} pJ ({e['error']:+.1%})" for n, e in rec["libs"].items()))
    if not rec["ok"]:
        raise EpricError(f"OpenSTA with {a.lib} is {rec['libs']['epric']['error']:+.1%} off ngspice "
                         f"(bound {rec['bound']:.0%})")

def cmd_sequential_report(a):
    from epric.checks import sequential as seqchk
    from epric.reports import sequential as report
    checks = seqchk.run_all(Path(a.lib), a.corner, Path(a.work) / "seqcheck", a.jobs) if a.checks else None
    crit = None
    if a.criteria and Path(a.criteria).is_file():
        crit = json.loads(Path(a.criteria).read_text())
        crit["lines"] = report.criteria_lines(crit)
    d = report.make(Path(a.lib), a.corner, Path(a.md), Path(a.json) if a.json else None,
                    Path(a.per_cell) if a.per_cell else None, checks, crit)
    print(f"sequential-report: {len(d['functions'])} cells, {len(d['rows'])} rows -> {a.md}")


def cmd_seq_criteria(a):
    from epric.checks import sequential as seqchk
    d = seqchk.criterion_study(parse_cells(a.cells), a.corner, Path(a.work) / "seqcrit", a.jobs)
    from epric.kit import atomic_write
    atomic_write(Path(a.json), json.dumps(d, indent=1))
    for r in d["rows"]:
        print(f"pushout {r['pushout']} glitch {r['glitch']:g}: median |ours - kit| {r['median_ps']:.1f} ps")


def cmd_corners_report(a):
    from epric.reports import corners
    names = [c.strip() for c in a.corners.split(",") if c.strip()]
    data = corners.make(names, parse_cells(a.cells), Path(a.lib_dir), Path(a.work), Path(a.md), a.jobs,
                        a.extracted_lib)
    o = data.get("ordering")
    print(f"corners-report: {len(names)} corners -> {a.md}" +
          (f"; ordering ff<tt<ss: {len(o['violations'])} of {o['points']} points violate" if o else ""))


def _setup_from(a):
    from epric import monitor
    from epric.kit import Corner
    Corner.get(a.corner)
    return monitor.Setup(corner=a.corner, stages=a.stages, cell=a.cell, wire=a.wire,
                         d0={"p": a.d0_vthp * 1e-3, "n": a.d0_vthn * 1e-3, "l": a.d0_l * 1e-9},
                         h={"p": a.h_vth * 1e-3, "n": a.h_vth * 1e-3, "l": a.h_l * 1e-9})


def _rings(text):
    from epric.ring import build as ring
    loads = [x.strip() for x in text.split(",") if x.strip()]
    bad = []
    for x in loads:
        try:
            if x not in ("all", "paper"):
                ring.parse_load(x)
        except EpricError:
            bad.append(x)
    if bad:
        raise EpricError(f"unknown ring(s) {', '.join(bad)} (known: {', '.join(ring.LOADS)}, nrich<F>, "
                         "prich<F>, paper)")
    try:
        return ring.load_list(text)
    except EpricError as e:
        raise EpricError(f"--rings: {e}")


def _rich_factors(text):
    try:
        f = [int(x) for x in text.split(",") if x.strip()] if text else []
    except ValueError:
        raise EpricError(f"--rich '{text}': expected integer factors, e.g. 16 or 8,16")
    if any(x < 2 for x in f):
        raise EpricError(f"--rich '{text}': a factor must be >= 2")
    return f


def cmd_sens(a):
    from epric import monitor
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
    print("\n" + monitor.paper.table1_text(sens, setup.d0))
    if a.step_study:
        print("\nstep study (half step Vth mV / L nm: kP kN kL per ring)")
        for r in extra["step_study"]:
            print(f"  {r['h_vth'] * 1e3:5.2f} mV / {r['h_l'] * 1e9:5.2f} nm: " + "  ".join(
                f"{ld} {v['kp']:+.5f} {v['kn']:+.5f} {v['kl']:+.5f}" for ld, v in r["rings"].items()))
    print(f"[sens] wrote {out} and {out.with_suffix('.csv')}", file=sys.stderr)


def cmd_angles(a):
    from epric import monitor
    setup, sens, _ = monitor.load_sens(Path(a.sens))
    loads = _rings(a.rings) if a.rings else list(sens)
    missing = [x for x in loads if x not in sens]
    if missing:
        raise EpricError(f"{a.sens}: no sensitivities for {', '.join(missing)}")
    v = [[sens[ld][f"k{p}"] for p in monitor.PARAMS] for ld in loads]
    print("angle between sensitivity vectors (kP, kN, kL) [degrees]")
    print(monitor.angle_table(loads, monitor.angle_matrix(v)))
    if sum(x in monitor.paper.T2_NAMES for x in loads) > 1:
        print("\n" + monitor.paper.table2_text({x: sens[x] for x in loads}))


def cmd_invert(a):
    from epric import monitor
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
        from epric.kit import atomic_write
        import json
        atomic_write(Path(a.json), json.dumps({"rings": loads, "meas": meas, "rounds": rounds}, indent=1))


def cmd_alpha(a):
    from epric import monitor
    setup, sens, _ = monitor.load_sens(Path(a.sens))
    loads = _rings(a.rings) if a.rings else list(sens)
    rings = monitor.rings_for(setup, sens, loads, Path(a.work) / "monitor" / "rings")
    res = monitor.run_alpha(setup, rings, sens, Path(a.work) / "monitor", a.jobs)
    print(f"{'ring':6} {'alpha':>6} {'Vtp':>6} {'Vtn':>6} {'Wp/Wn':>6} {'rms%':>6} {'max%':>6} "
          f"{'kP fit':>8} {'kP sim':>8} {'kN fit':>8} {'kN sim':>8}")
    for ld, r in res.items():
        print(f"{ld:6} {r['alpha']:6.3f} {r['vtp']:6.3f} {r['vtn']:6.3f} {r['r']:6.3f} {r['rms'] * 100:6.2f} "
              f"{r['max'] * 100:6.2f} {r['kp_fit']:+8.4f} {r['kp_sim']:+8.4f} {r['kn_fit']:+8.4f} {r['kn_sim']:+8.4f}"
              f"  held-out max {r['heldout_max'] * 100:.2f} %")
    for ld, r in res.items():
        for w in r["warnings"]:
            print(f"epric: warning: {w}", file=sys.stderr)


def cmd_plant(a):
    from epric import monitor
    if not Path(a.out).resolve().parent.is_dir():      # checked first: nothing is created anywhere
        raise EpricError(f"--out {a.out}: folder {Path(a.out).resolve().parent} does not exist")
    setup, sens, _ = monitor.load_sens(Path(a.sens))
    loads = _rings(a.rings)
    try:
        x = [float(v) for v in a.shift.split(",")]
        assert len(x) == 3
    except (ValueError, AssertionError):
        raise EpricError(f"--shift '{a.shift}': expected dVthp_mV,dVthn_mV,dL_nm")
    shift = (x[0] * 1e-3, x[1] * 1e-3, x[2] * 1e-9)
    from epric.monitor import corner
    section, seed = corner.section_seed(a.process, a.seed)
    fr = monitor.plant(setup, sens, loads, [shift], Path(a.work) / "monitor" / "plant", a.jobs,
                       None if section == "mos_tt" else section, seed)[0]
    monitor.write_freqs(Path(a.out), fr, f"epric plant: {section}" + (f" seed {seed}" if seed is not None else "")
                        + f", dVthp {x[0]:g} mV, dVthn {x[1]:g} mV, dL {x[2]:g} nm")
    for ld, f in fr.items():
        print(f"{ld:6} {f / 1e6:.4f} MHz")


def cmd_corner(a):
    from epric import monitor
    from epric.monitor import corner
    setup, sens, _ = monitor.load_sens(Path(a.sens))
    meas = monitor.read_freqs(Path(a.freqs))
    loads = _rings(a.rings)
    if a.iter < 1:
        raise EpricError("--iter must be >= 1")
    res = corner.run_corner(setup, sens, meas, loads, a.iter, Path(a.work) / "monitor" / "corner", a.jobs,
                            log=lambda s: print(s, file=sys.stderr))
    sc = res["scales"]
    print(f"{'corner':6} {'dVthp mV':>9} {'dVthn mV':>9} {'dL nm':>7}   (device positions vs tt; axis scales "
          f"{sc[0] * 1e3:.1f} mV, {sc[1] * 1e3:.1f} mV, {sc[2] * 1e9:.2f} nm)   distance")
    for c, p in res["positions"].items():
        x = p["x"]
        print(f"{c:6} {x[0] * 1e3:+9.2f} {x[1] * 1e3:+9.2f} {x[2] * 1e9:+7.2f}   {res['naming']['distances'][c]:.3f}")
    x, n = res["rounds"][-1]["x"], res["naming"]
    print(f"estimate ({', '.join(loads)}, {a.iter} rounds): dVthp {x[0] * 1e3:+.2f} mV, dVthn {x[1] * 1e3:+.2f} mV, "
          f"dL {x[2] * 1e9:+.2f} nm")
    print(f"nearest corner: {n['corner']} (distance {n['distance']:.3f}); second {n['second']} "
          f"({n['second_distance']:.3f}), margin {n['margin']:.3f}")
    if a.json:
        from epric.kit import atomic_write
        atomic_write(Path(a.json), json.dumps(res, indent=1))


def cmd_corner_report(a):
    from epric.reports import corner as corner_report
    chips = tuple(range(1, a.chips + 1))
    corner_report.make(Path(a.md), Path(a.sens), Path(a.work) / "monitor" / "corner_report", a.jobs, chips, a.draws)


def cmd_monitor_report(a):
    from epric.reports import monitor as monitor_report
    monitor_report.make(Path(a.md), Path(a.work) / "monitor", a.jobs)


def cmd_peer(a):
    from epric.peer import charlib
    charlib.peer(parse_cells(a.cells), a.corner, Path(a.venv), Path(a.out), not a.single_thread, a.skip_charlib)


def cmd_compare(a):
    from epric.kit import atomic_write
    from epric.liberty import compare
    res = compare.compare(Path(a.a), Path(a.b), Path(a.ref) if a.ref else None)
    compare.print_table(res, sys.stdout)
    if a.json:
        atomic_write(Path(a.json), json.dumps(res, indent=1))


def cmd_peer_report(a):
    from epric.reports import peer as peer_report
    peer_report.make(a.corner, Path(a.peer_dir), Path(a.md), a.jobs)


# ---- variation (issue 22): sensitivity tables, LVF, variation checks
def _steps(text):
    """'2.5,5,20' (mV; the L step is a tenth, in nm) -> [{'p', 'n', 'l'}] in V, V, m."""
    try:
        return [{"p": float(x) * 1e-3, "n": float(x) * 1e-3, "l": float(x) * 1e-10} for x in text.split(",") if x.strip()]
    except ValueError:
        raise EpricError(f"--step-study takes a comma list of mV values, got {text!r}")


def cmd_sens_lib(a):
    from epric.char import variation
    from epric.reports import variation as report
    h = {"p": a.h_vth * 1e-3, "n": a.h_vth * 1e-3, "l": a.h_l * 1e-9}
    chk = None
    if a.check:
        try:
            x = [float(t) for t in a.check.split(",")]
        except ValueError:
            x = []
        if len(x) != 2:
            raise EpricError(f"--check takes VTH,L (mV, nm), got {a.check!r}")
        chk = {"p": x[0] * 1e-3, "n": x[0] * 1e-3, "l": x[1] * 1e-9}
    data, _ = variation.run(parse_cells(a.cells), a.corner, Path(a.out), Path(a.work), a.jobs, h, chk,
                            _steps(a.step_study) if a.step_study else None,
                            parse_cells(a.step_cells) if a.step_cells else None)
    print(report.sens_summary(data))
    if a.md:
        report.sens_report(data, Path(a.md))


def cmd_lvf(a):
    from epric.char import lvf
    from epric.kit import atomic_write
    data = lvf.run(parse_cells(a.cells), a.corner, Path(a.out), Path(a.work), a.jobs, a.samples,
                   heldout_cells=parse_cells(a.heldout_cells) if a.heldout_cells else None)
    dst = Path(data["lib"]).with_suffix(".json")
    atomic_write(dst, json.dumps(data, indent=1, default=str))
    bad = [r for r in data["heldout"] if not r["ok"] and r["sigma"] == "std"]
    worst = max((abs(r["error"]) for r in data["heldout"] if r["sigma"] == "std"), default=float("nan"))
    print(f"lvf {data['corner']}: {len(data['cells'])} cells, {data['samples']} samples per point -> {data['lib']}; "
          f"held-out sigma worst {worst:.1%} ({len(bad)} over {lvf.BOUND:.0%}); data {dst}")


def cmd_variation_report(a):
    from epric.reports import variation as report
    if a.from_json:
        f = Path(a.from_json)
        if not f.is_file():
            raise EpricError(f"--from-json: {f} not found")
        report.write(json.loads(f.read_text()), Path(a.md))
        return
    report.make(parse_cells(a.cells), a.corner, Path(a.out), Path(a.work), Path(a.md), a.jobs, a.samples,
                a.draws, a.study_cell)


def _work_jobs(p, jobs=True):
    p.add_argument("--work", default="build", help="decks, logs and caches go under WORK (default: build)")
    if jobs:
        p.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)


def _monitor_opts(p, rings_default):
    p.add_argument("--rings", default=rings_default,
                   help="comma list of std,npass,ppass,nrich,prich,moscap,tgate,nrich<F>,prich<F>, or paper "
                   "(the paper's nine) (default: " + (rings_default or
                                                                                "every ring in the file") + ")")
    _work_jobs(p)


def build_parser():
    from epric.monitor import rings as _m
    ap = argparse.ArgumentParser(prog="epric", description=__doc__.split("\n")[0],
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True, metavar="COMMAND")
    _add = sub.add_parser

    def add_parser(name, help, **kw):
        # `epric COMMAND --help` opens with the same line `epric --help` gives for it: what it makes
        kw.setdefault("description", help.replace("%%", "%"))
        return _add(name, help=help, **kw)
    sub.add_parser = add_parser

    c = sub.add_parser("char", help="NLDM Liberty per cell from ngspice (build/lib/<pvt>/<cell>.lib)")
    c.add_argument("--cells", default=",".join(DEFAULT_CELLS), help=CELLS_HELP)
    c.add_argument("--corner", default="tt", help="tt|ss|ff|sf|fs, a PVT label (tt_1p50V_25C), a comma "
                   "list, 'shipped' (the six shipped PVTs) or 'all' (those plus sf, fs); default: tt")
    c.add_argument("--vdd", type=float, default=None, help="supply, V (default per corner: tt/sf/fs 1.20, ss 1.08, ff 1.32)")
    c.add_argument("--temp", type=float, default=None, help="temperature, C (default: tt/sf/fs 25, ss 125, ff -40)")
    c.add_argument("--out", default="build/lib", help="Liberty folder: OUT/<pvt>/<cell>.lib (default: build/lib; "
                   "build/lib_ext with --netlist extracted)")
    c.add_argument("--netlist", default=None, help="cell netlist (default: the kit's sg13g2_stdcell.spice); "
                   "'extracted': Magic extraction of the kit's GDS (C only)")
    c.add_argument("--force", action="store_true", help="recompute even if up to date (default: off)")
    c.add_argument("--merge", action="store_true", help="also write OUT/sg13g2_epric_<pvt>.lib (default: off)")
    c.add_argument("--shift", default=None, help="DVTHP,DVTHN,DL (mV, mV, nm): the monitor's shift hooks on every "
                   "device of each cell; a library of its own label, e.g. tt_dvp30mV_dvnm20mV_dl3nm (default: none)")
    _work_jobs(c)
    c.set_defaults(func=cmd_char)

    m = sub.add_parser("merge", help="merge per-cell Liberty files into OUT/sg13g2_epric_<pvt>.lib")
    m.add_argument("--cells", default=",".join(DEFAULT_CELLS), help=CELLS_HELP)
    m.add_argument("--corner", default="tt", help="PVT label of the files to merge (default: tt)")
    m.add_argument("--out", default="build/lib", help="folder holding <pvt>/<cell>.lib (default: build/lib)")
    m.add_argument("--dest", default=None, help="merged file to write (default: OUT/sg13g2_epric_<pvt>.lib)")
    _work_jobs(m, jobs=False)
    m.set_defaults(func=cmd_merge)

    sr = sub.add_parser("step-reference", help="the decks' time step against a 0.25 ps / reltol 1e-5 "
                        "reference at a fixed point sample (reports/step_reference.md)")
    sr.add_argument("--cells", default=",".join(DEFAULT_CELLS), help=CELLS_HELP)
    sr.add_argument("--corner", default="tt", help="corner or PVT label (default: tt)")
    sr.add_argument("--per-state", type=int, default=3, help="points per arc state (default: 3)")
    sr.add_argument("--md", default="reports/step_reference.md", help="report (default: reports/step_reference.md)")
    sr.add_argument("--json", default="reports/step_reference.json", help="data (default: reports/step_reference.json)")
    _work_jobs(sr)
    sr.set_defaults(func=cmd_step_reference)

    r = sub.add_parser("report", help="a written library against the kit's tables (reports/char_tt.md)")
    r.add_argument("--lib", default="build/lib/sg13g2_epric_tt.lib", help="our library (default: build/lib/sg13g2_epric_tt.lib)")
    r.add_argument("--corner", default="tt", help="its PVT label; the kit's file of that PVT is the reference (default: tt)")
    r.add_argument("--md", default="reports/char_tt.md", help="report (default: reports/char_tt.md)")
    r.add_argument("--json", default="reports/char_tt.json", help="data (default: reports/char_tt.json)")
    r.set_defaults(func=cmd_report)

    v = sub.add_parser("validate", help="held-out ngspice points, whole path, planted faults (reports/accuracy.md)")
    v.add_argument("--lib", default="build/lib/sg13g2_epric_tt.lib", help="merged library (default: build/lib/sg13g2_epric_tt.lib)")
    v.add_argument("--per-cell", default="build/lib/tt", help="its per-cell files, for the planted faults (default: build/lib/tt)")
    v.add_argument("--corner", default="tt", help="PVT label (default: tt)")
    v.add_argument("--chain", default="tests/cases/chain8.v", help="whole-path netlist (default: tests/cases/chain8.v)")
    v.add_argument("--md", default="reports/accuracy.md", help="report (default: reports/accuracy.md)")
    v.add_argument("--json", default="reports/accuracy.json", help="data (default: reports/accuracy.json)")
    _work_jobs(v)
    v.set_defaults(func=cmd_validate)

    g = sub.add_parser("ring", help="ring oscillator: Verilog, SPEF, SPICE deck, derived cells' Liberty, frequency")
    g.add_argument("--stages", type=int, default=11, help="stages incl. the enable NAND (default: 11)")
    g.add_argument("--cell", default="sg13g2_inv_1", help="inverting single-input kit cell (default: sg13g2_inv_1)")
    g.add_argument("--load", default="std", help="std|npass|ppass|nrich|prich|moscap|tgate|nrich<F>|prich<F>, a comma "
                   "list, all (the seven kinds and the --rich rings) or paper (the paper's nine rings) (default: std)")
    g.add_argument("--wire", default="met2:150um", help="LAYER:LENGTH on every stage net, comma list (default: met2:150um; "
                   "`epric sens` defaults to met2:10um so that its rings measure the devices)")
    g.add_argument("--out", default=".", help="output folder; every file is named ring_<load>_<wire>.* "
                   "(default: the current folder)")
    g.add_argument("--corner", default="tt", help="corner or PVT label (default: tt)")
    g.add_argument("--npass-w", type=float, default=0.74, help="pass NMOS width, um (default: 0.74)")
    g.add_argument("--npass-l", type=float, default=130, help="pass NMOS length, nm (default: 130)")
    g.add_argument("--ppass-w", type=float, default=1.12, help="pass PMOS width, um (default: 1.12)")
    g.add_argument("--ppass-l", type=float, default=130, help="pass PMOS length, nm (default: 130)")
    g.add_argument("--rich", default="", help="extra rich factors F: --load all adds nrichF, prichF beside the 4x "
                   "nrich, prich; --rich 16 gives all nine rings of the paper (default: none)")
    g.add_argument("--moscap-type", default="n", choices=("n", "p"), help="MOS capacitor device: n (s/d/b at VSS) "
                   "or p (at VDD) (default: n)")
    g.add_argument("--moscap-w", type=float, default=1.5, help="MOS capacitor width, um (default: 1.5)")
    g.add_argument("--moscap-l", type=float, default=500, help="MOS capacitor length, nm (default: 500)")
    g.add_argument("--tgate-nw", type=float, default=0.74, help="transmission gate NMOS width, um (default: 0.74)")
    g.add_argument("--tgate-nl", type=float, default=130, help="transmission gate NMOS length, nm (default: 130)")
    g.add_argument("--tgate-pw", type=float, default=1.12, help="transmission gate PMOS width, um (default: 1.12)")
    g.add_argument("--tgate-pl", type=float, default=130, help="transmission gate PMOS length, nm (default: 130)")
    g.add_argument("--no-sim", action="store_true", help="write the files, do not run ngspice (default: off)")
    g.add_argument("--segments", type=int, default=None, help="pi segments per wire (default: 1 per 50 um, 3..50)")
    g.add_argument("--report", default=None, help="write a markdown table of the frequencies (default: none)")
    _work_jobs(g)
    g.set_defaults(func=cmd_ring)

    d = sub.add_parser("dcalc", help="delays and slews of every net and stage (Verilog + SPEF + Liberty): "
                                     "epric vs OpenSTA vs ngspice; rings get their loop report")
    d.add_argument("verilog", help="structural Verilog of kit cells (as Yosys writes it, or from epric ring)")
    d.add_argument("--spef", default=None, help="parasitics (default: the Verilog's name with .spef)")
    d.add_argument("--wire", default="awe3", choices=("elmore", "awe2", "awe3"),
                   help="wire model whose arcs define the stages and whose path is printed (default: awe3)")
    d.add_argument("--lib", action="append", default=None, help="Liberty, repeatable (default: <design>_tt.lib, "
                   "else build/lib/sg13g2_epric_tt.lib)")
    d.add_argument("--from", dest="from_", default=None,
                   help="launch port (default: every input port not held by --case)")
    d.add_argument("--to", default=None, help="pin (inst:pin or inst/pin) or port whose path is listed (default: none)")
    d.add_argument("--case", default="", help="side inputs held constant, PORT=0|1,... "
                   "(set_case_analysis-style; default: none, i.e. the worst side-input state)")
    d.add_argument("--slew", type=float, default=None, help="launch transition, ps, 20-80 %%; not for rings (default: 100)")
    d.add_argument("--deck", default=None, help="rings: ngspice deck (default: the Verilog's name with .sp)")
    d.add_argument("--json", action="store_true", help="everything as JSON (default: tables)")
    d.add_argument("--no-sta", action="store_true", help="leave OpenSTA out (default: run it)")
    d.add_argument("--no-spice", action="store_true", help="leave ngspice out (default: run it)")
    d.add_argument("--no-check", action="store_true", help="skip the SPEF plausibility check (default: check)")
    _work_jobs(d, jobs=False)
    d.set_defaults(func=cmd_dcalc)

    sd = sub.add_parser("sdf", help="SDF 3.0 from epric's delay calculator, checked in OpenSTA (and Icarus for rings)")
    sd.add_argument("verilog", help="structural Verilog of kit cells (as Yosys writes it, or from epric ring)")
    sd.add_argument("--spef", default=None, help="parasitics (default: the Verilog's name with .spef)")
    sd.add_argument("--wire", default="awe3", choices=("awe2", "awe3"), help="wire model (default: awe3)")
    sd.add_argument("--lib", action="append", default=None, help="Liberty, repeatable (default: <design>_tt.lib, "
                    "else build/lib/sg13g2_epric_tt.lib)")
    sd.add_argument("-o", default=None, help="SDF file to write (default: the Verilog's name with .sdf)")
    sd.add_argument("--slew", type=float, default=100.0, help="input ports' transition, ps (default: 100)")
    sd.add_argument("--corner", default="tt", help="PVT label written as VOLTAGE/TEMPERATURE/PROCESS (default: tt)")
    sd.add_argument("--deck", default=None, help="rings: ngspice deck whose period goes beside Icarus' (default: none)")
    sd.add_argument("--report", default=None, help="markdown report, e.g. reports/sdf_<design>.md (default: none)")
    sd.add_argument("--no-check", action="store_true", help="write only; no OpenSTA / Icarus (default: check)")
    sd.add_argument("--strict", action="store_true",
                    help="also fail on arcs that differ from OpenSTA's own calculation by more than the tolerance (default: off)")
    _work_jobs(sd, jobs=False)
    sd.set_defaults(func=cmd_sdf)

    dr = sub.add_parser("dcalc-report", help="five rings x wires through every calculator (reports/dcalc_tt.md)")
    dr.add_argument("--wires", default="met2:10um,met2:150um,met2:1000um", help="comma list (default: met2:10um,met2:150um,met2:1000um)")
    dr.add_argument("--out", default="build/dcalc", help="ring folders (default: build/dcalc)")
    dr.add_argument("--md", default="reports/dcalc_tt.md", help="report (default: reports/dcalc_tt.md; "
                    "dcalc_nets_tt.md and dcalc_playback_tt.md are written beside it)")
    dr.add_argument("--lib", default=None, help="Liberty of the eight cells for tests/cases/branch_nets "
                    "(default: none, rings only)")
    _work_jobs(dr, jobs=False)
    dr.set_defaults(func=cmd_dcalc_report)

    lr = sub.add_parser("library-report", help="the whole library vs the kit per cell and timing_type, "
                        "held-out worst (reports/library_<pvt>.md)")
    lr.add_argument("--lib", default="build/library/sg13g2_epric_tt.lib", help="library (default: build/library/sg13g2_epric_tt.lib)")
    lr.add_argument("--corner", default="tt", help="its PVT label (default: tt)")
    lr.add_argument("--no-heldout", action="store_true", help="leave the held-out ngspice points out (default: run them)")
    lr.add_argument("--reuse-heldout", default=None, help="take the held-out results from an earlier report's "
                    "JSON of the same library (checked by content hash) instead of simulating (default: none)")
    lr.add_argument("--extracted-lib", default=None, help="the same cells characterised from Magic-extracted "
                    "netlists (make library-extracted), compared with the kit beside (default: none)")
    lr.add_argument("--md", default="reports/library_tt.md", help="report (default: reports/library_tt.md)")
    lr.add_argument("--json", default="reports/library_tt.json", help="data (default: reports/library_tt.json)")
    _work_jobs(lr)
    lr.set_defaults(func=cmd_library_report)

    sq = sub.add_parser("sequential-report", help="flip-flops, latches, clock gates vs the kit per timing_type, "
                        "with --checks the held-out, constraint, Yosys/OpenSTA, pipeline and fault checks "
                        "(reports/sequential_<pvt>.md)")
    sq.add_argument("--lib", default="build/seq/sg13g2_epric_tt.lib", help="library (default: build/seq/sg13g2_epric_tt.lib)")
    sq.add_argument("--corner", default="tt", help="its PVT label (default: tt)")
    sq.add_argument("--per-cell", default=None, help="folder of the per-cell files and their .search.json "
                    "(default: LIB's folder / CORNER)")
    sq.add_argument("--checks", action="store_true", help="run the checks (default: compare only)")
    sq.add_argument("--criteria", default=None, help="criterion study JSON of `epric seq-criteria` to include (default: none)")
    sq.add_argument("--md", default="reports/sequential_tt.md", help="report (default: reports/sequential_tt.md)")
    sq.add_argument("--json", default="reports/sequential_tt.json", help="data (default: reports/sequential_tt.json)")
    _work_jobs(sq)
    sq.set_defaults(func=cmd_sequential_report)

    sc = sub.add_parser("seq-criteria", help="constraint tables under several pushout/glitch criteria vs the kit's")
    sc.add_argument("--cells", default="sg13g2_dfrbpq_1,sg13g2_dlhq_1", help="cells (default: sg13g2_dfrbpq_1,sg13g2_dlhq_1)")
    sc.add_argument("--corner", default="tt", help="PVT label (default: tt)")
    sc.add_argument("--json", default="reports/sequential_criteria_tt.json",
                    help="results (default: reports/sequential_criteria_tt.json)")
    _work_jobs(sc)
    sc.set_defaults(func=cmd_seq_criteria)

    ch = sub.add_parser("chains", help="random 10-stage chains of the library's cells: OpenSTA vs ngspice "
                        "(reports/chains_<pvt>.md)")
    ch.add_argument("--lib", default="build/library/sg13g2_epric_tt.lib", help="library (default: build/library/sg13g2_epric_tt.lib)")
    ch.add_argument("--corner", default="tt", help="its PVT label (default: tt)")
    ch.add_argument("--n", type=int, default=20, help="chains (default: 20)")
    ch.add_argument("--seed", type=int, default=20261216, help="random seed (default: 20261216)")
    ch.add_argument("--no-kit", action="store_true", help="leave the kit's Liberty out (default: time it beside)")
    ch.add_argument("--md", default="reports/chains_tt.md", help="report (default: reports/chains_tt.md)")
    ch.add_argument("--json", default="reports/chains_tt.json", help="data (default: reports/chains_tt.json)")
    _work_jobs(ch)
    ch.set_defaults(func=cmd_chains)

    pw = sub.add_parser("power-report", help="power vs the kit per family, held-out energy and leakage "
                        "against independent decks, planted faults (reports/power_<pvt>.md)")
    pw.add_argument("--lib", default="build/library/sg13g2_epric_tt.lib", help="library (default: build/library/sg13g2_epric_tt.lib)")
    pw.add_argument("--corner", default="tt", help="its PVT label (default: tt)")
    pw.add_argument("--heldout-cells", default=None, help="cells whose energy tables get held-out points "
                    "(same syntax as --cells of char; default: every cell of the library)")
    pw.add_argument("--design-json", default=None, help="record of `epric design-energy` to include (default: none)")
    pw.add_argument("--no-faults", action="store_true", help="leave the planted faults out (default: plant them)")
    pw.add_argument("--nodes", choices=("needed", "all"), default="needed",
                    help="grid-node runs: only for groups whose held-out points miss 5 %% (needed), or every "
                         "group (all) (default: needed)")
    pw.add_argument("--md", default="reports/power_tt.md", help="report (default: reports/power_tt.md)")
    pw.add_argument("--json", default=None, help="data (default: none)")
    _work_jobs(pw)
    pw.set_defaults(func=cmd_power_report)

    de = sub.add_parser("design-energy", help="a design mapped onto the library: ngspice energy vs OpenSTA "
                        "report_power with read_vcd of an Icarus run of the same vectors")
    de.add_argument("--lib", default="build/library/sg13g2_epric_tt.lib", help="library (default: build/library/sg13g2_epric_tt.lib)")
    de.add_argument("--corner", default="tt", help="its PVT label (default: tt)")
    de.add_argument("--design", default="tests/cases/adder4.v", help="RTL Verilog (default: tests/cases/adder4.v)")
    de.add_argument("--top", default="adder4", help="top module (default: adder4)")
    de.add_argument("--vectors", type=int, default=48, help="random input vectors, fixed seed (default: 48)")
    de.add_argument("--no-kit", action="store_true", help="leave the kit's Liberty out (default: run it beside)")
    de.add_argument("--json", default=None, help="record (default: none)")
    _work_jobs(de, jobs=False)
    de.set_defaults(func=cmd_design_energy)

    cr = sub.add_parser("corners-report", help="every PVT vs the kit and held-out, ff<tt<ss ordering (reports/corners.md)")
    cr.add_argument("--corners", default="tt,tt_1p50V_25C,ss,ss_1p35V_125C,ff,ff_1p65V_m40C,sf,fs",
                    help="comma list of PVT labels (default: the six shipped PVTs and sf, fs)")
    cr.add_argument("--cells", default=",".join(DEFAULT_CELLS), help=CELLS_HELP)
    cr.add_argument("--lib-dir", default="build/lib", help="folder of sg13g2_epric_<pvt>.lib (default: build/lib)")
    cr.add_argument("--extracted-lib", default=None, help="tt library from --netlist extracted (default: none)")
    cr.add_argument("--md", default="reports/corners.md", help="report (default: reports/corners.md)")
    _work_jobs(cr)
    cr.set_defaults(func=cmd_corners_report)

    se = sub.add_parser("sens", help="ring-oscillator sensitivities kP, kN, kL (refs/000 eq. 2)")
    _monitor_opts(se, "paper")
    se.add_argument("--corner", default="tt", help="corner or PVT label (default: tt)")
    se.add_argument("--stages", type=int, default=11, help="ring stages (default: 11)")
    se.add_argument("--cell", default="sg13g2_inv_1", help="stage cell (default: sg13g2_inv_1)")
    se.add_argument("--wire", default="met2:10um", help="LAYER:LENGTH on every stage net (default: met2:10um; "
                    "shorter than `epric ring`'s met2:150um so that the devices, not the wire, set the frequency)")
    se.add_argument("--d0-vthp", type=float, default=_m.D0_VTH * 1e3, help="D0Vthp, mV (default: 10)")
    se.add_argument("--d0-vthn", type=float, default=_m.D0_VTH * 1e3, help="D0Vthn, mV (default: 10)")
    se.add_argument("--d0-l", type=float, default=_m.D0_L * 1e9, help="D0L, nm (default: 1)")
    se.add_argument("--h-vth", type=float, default=_m.H_VTH * 1e3, help="central-difference half step, mV (default: 5)")
    se.add_argument("--h-l", type=float, default=_m.H_L * 1e9, help="central-difference half step, nm (default: 0.5)")
    se.add_argument("--step-study", default=None, help="comma list of Vth half steps in mV, L step = mV/10 nm (default: none)")
    se.add_argument("--out", default="build/monitor/sens_tt.json", help="JSON, .csv beside it (default: build/monitor/sens_tt.json)")
    se.set_defaults(func=cmd_sens)

    an = sub.add_parser("angles", help="angles between the rings' sensitivity vectors (refs/000 Table 2)")
    an.add_argument("--sens", default="build/monitor/sens_tt.json", help="sensitivity file (default: build/monitor/sens_tt.json)")
    an.add_argument("--rings", default=None, help="comma list (default: every ring in the file)")
    an.set_defaults(func=cmd_angles)

    iv = sub.add_parser("invert", help="dVthp, dVthn, dL from measured ring frequencies (eq. 3, iterated)")
    _monitor_opts(iv, "std,npass,ppass")
    iv.add_argument("--freqs", required=True, help="CSV with header ring,freq_hz (required)")
    iv.add_argument("--sens", default="build/monitor/sens_tt.json", help="sensitivity file (default: build/monitor/sens_tt.json)")
    iv.add_argument("--iter", type=int, default=3, help="Newton rounds, >= 1 (default: 3)")
    iv.add_argument("--json", default=None, help="write every round's estimate and residual (default: none)")
    iv.set_defaults(func=cmd_invert)

    al = sub.add_parser("alpha", help="alpha-power law (eq. 1) fitted per ring, vs the sensitivities and at "
                        "held-out points; warns at a bound or rms > 1 %%")
    _monitor_opts(al, None)
    al.add_argument("--sens", default="build/monitor/sens_tt.json", help="sensitivity file (default: build/monitor/sens_tt.json)")
    al.set_defaults(func=cmd_alpha)

    pl = sub.add_parser("plant", help="simulate the rings with planted shifts (ring,freq_hz CSV)")
    _monitor_opts(pl, "std,npass,ppass")
    pl.add_argument("--sens", default="build/monitor/sens_tt.json", help="sensitivity file (default: build/monitor/sens_tt.json)")
    pl.add_argument("--shift", default="0,0,0", help="dVthp_mV,dVthn_mV,dL_nm, e.g. 30,-20,4 (default: 0,0,0)")
    pl.add_argument("--out", required=True, help="CSV to write; its folder must exist (required)")
    pl.add_argument("--process", default="tt", choices=("tt", "ss", "ff", "sf", "fs", "stat"),
                    help="model section at the sensitivity file's V/T: a cornerMOSlv corner, or stat "
                    "(mos_tt_stat, one chip per --seed) (default: tt)")
    pl.add_argument("--seed", type=int, default=None, help="ngspice seed of the --process stat chip (default: none)")
    pl.set_defaults(func=cmd_plant)

    co = sub.add_parser("corner", help="nearest cornerMOSlv corner (tt ss ff sf fs) from ring frequencies alone")
    _monitor_opts(co, "std,npass,ppass")
    co.add_argument("--freqs", required=True, help="CSV with header ring,freq_hz (required)")
    co.add_argument("--sens", default="build/monitor/sens_tt.json", help="sensitivity file (default: build/monitor/sens_tt.json)")
    co.add_argument("--iter", type=int, default=3, help="Newton rounds of the inversion, >= 1 (default: 3)")
    co.add_argument("--json", default=None, help="write estimate, positions and distances (default: none)")
    co.set_defaults(func=cmd_corner)

    cq = sub.add_parser("corner-report", help="the five corners and statistical chips named from ring "
                        "frequencies, noise, held-out rings (reports/corner_estimate.md)")
    cq.add_argument("--sens", default="build/monitor/sens_tt.json", help="nine-ring sensitivity file, computed "
                    "if missing (default: build/monitor/sens_tt.json)")
    cq.add_argument("--chips", type=int, default=12, help="mos_tt_stat chips, seeds 1..N (default: 12)")
    cq.add_argument("--draws", type=int, default=200, help="1 %% noise draws per corner and set (default: 200)")
    cq.add_argument("--md", default="reports/corner_estimate.md", help="report (default: reports/corner_estimate.md)")
    _work_jobs(cq)
    cq.set_defaults(func=cmd_corner_report)

    mr = sub.add_parser("monitor-report", help="sensitivities, angles, recovery, alpha fit (reports/monitor_tt.md)")
    mr.add_argument("--md", default="reports/monitor_tt.md", help="report (default: reports/monitor_tt.md)")
    _work_jobs(mr)
    mr.set_defaults(func=cmd_monitor_report)

    pe = sub.add_parser("peer", help="CharLib (own venv, make peer-install) and epric on the same cells")
    pe.add_argument("--cells", default=",".join(DEFAULT_CELLS), help=CELLS_HELP)
    pe.add_argument("--corner", default="tt", help="PVT label (default: tt)")
    pe.add_argument("--venv", default="build/peer/venv", help="CharLib's venv (default: build/peer/venv)")
    pe.add_argument("--out", default="build/peer", help="output folder (default: build/peer)")
    pe.add_argument("--single-thread", action="store_true", help="CharLib without --multithreaded (default: off)")
    pe.add_argument("--skip-charlib", action="store_true", help="reuse CharLib's last Liberty (default: off)")
    pe.set_defaults(func=cmd_peer)

    co = sub.add_parser("compare", help="two Liberty files table by table, groups matched by the meaning of `when`")
    co.add_argument("a", help="library A")
    co.add_argument("b", help="library B")
    co.add_argument("--ref", default=None, help="a third library both are compared with, e.g. the kit's (default: none)")
    co.add_argument("--json", default=None, help="write everything as JSON (default: none)")
    co.set_defaults(func=cmd_compare)

    prr = sub.add_parser("peer-report", help="epric vs CharLib vs the kit (reports/peer_<corner>.md)")
    prr.add_argument("--corner", default="tt", help="PVT label (default: tt)")
    prr.add_argument("--peer-dir", default="build/peer", help="what `epric peer` wrote (default: build/peer)")
    prr.add_argument("--md", default="reports/peer_tt.md", help="report (default: reports/peer_tt.md)")
    prr.add_argument("--jobs", type=int, default=None, help=JOBS_HELP)
    prr.set_defaults(func=cmd_peer_report)

    # ---- variation (issue 22)
    sl = sub.add_parser("sens-lib", help="per arc and table point: sensitivities of delay and transition to "
                        "dVthp, dVthn, dL (OUT/<pvt>/<cell>.sens.csv/.json; reports/sens_<pvt>.md)")
    sl.add_argument("--cells", default=",".join(DEFAULT_CELLS), help=CELLS_HELP)
    sl.add_argument("--corner", default="tt", help="unshifted corner or PVT label (default: tt)")
    sl.add_argument("--out", default="build/lib", help="Liberty folder, OUT/<label>/<cell>.lib (default: build/lib)")
    sl.add_argument("--h-vth", type=float, default=10.0, help="central-difference half step, mV (default: 10)")
    sl.add_argument("--h-l", type=float, default=1.0, help="central-difference half step, nm (default: 1)")
    sl.add_argument("--check", default="30,3", help="VTH,L (mV, nm): libraries shifted directly by +- these, "
                    "against the first-order prediction; '' for none (default: 30,3)")
    sl.add_argument("--step-study", default=None, help="comma list of Vth half steps in mV (L: a tenth, nm) "
                    "whose sensitivities are compared with the default step's (default: none)")
    sl.add_argument("--step-cells", default=None, help="cells of the step study (default: all of --cells)")
    sl.add_argument("--md", default=None, help="write the report here, JSON beside it (default: none)")
    _work_jobs(sl)
    sl.set_defaults(func=cmd_sens_lib)

    lv = sub.add_parser("lvf", help="LVF sigma tables (ocv_sigma_*, early/late) by Monte Carlo of the kit's "
                        "mismatch model: OUT/sg13g2_epric_<pvt>_lvf.lib")
    lv.add_argument("--cells", default=",".join(DEFAULT_CELLS), help=CELLS_HELP + " (combinational only)")
    lv.add_argument("--corner", default="tt", help="unshifted corner or PVT label (default: tt)")
    lv.add_argument("--out", default="build/lib", help="Liberty folder (default: build/lib)")
    lv.add_argument("--samples", type=int, default=200, help="Monte Carlo samples per grid point, seeds 1..N (default: 200)")
    lv.add_argument("--heldout-cells", default=None, help="cells whose held-out points are run too (default: every cell)")
    _work_jobs(lv)
    lv.set_defaults(func=cmd_lvf)

    vr = sub.add_parser("variation-report", help="LVF, the POCV chain check, the global model against the "
                        "monitor (reports/variation_<pvt>.md + .png + .json)")
    vr.add_argument("--cells", default=",".join(DEFAULT_CELLS), help=CELLS_HELP)
    vr.add_argument("--corner", default="tt", help="corner (default: tt; needs the kit's mos_<corner>_stat: tt only)")
    vr.add_argument("--out", default="build/lib", help="Liberty folder (default: build/lib)")
    vr.add_argument("--samples", type=int, default=200, help="Monte Carlo samples per grid point and per chain (default: 200)")
    vr.add_argument("--draws", type=int, default=100, help="global-model draws for the chain and the rings (default: 100)")
    vr.add_argument("--study-cell", default="sg13g2_inv_1", help="cell whose whole grid is run by Monte Carlo to "
                    "choose the subset; '' for none (default: sg13g2_inv_1)")
    vr.add_argument("--md", default="reports/variation_tt.md", help="report (default: reports/variation_tt.md)")
    vr.add_argument("--from-json", default=None, help="only write the report and PNG again from this data (default: run)")
    _work_jobs(vr)
    vr.set_defaults(func=cmd_variation_report)
    return ap


def main(argv=None):
    a = build_parser().parse_args(argv)
    if getattr(a, "work", None):
        a.work = str(Path(a.work))
    try:
        if hasattr(a, "jobs"):
            from epric.spice.run import check_jobs
            a.jobs = check_jobs(a.jobs)
        a.func(a)
    except EpricError as e:
        print(f"epric: error: {e}", file=sys.stderr)
        return 2
    except BrokenPipeError:                        # `epric dcalc ... | head`: the reader left; no traceback
        import os
        os.dup2(os.open(os.devnull, os.O_WRONLY), sys.stdout.fileno())
        return 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
