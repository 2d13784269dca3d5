"""Rings side by side: epric elmore, awe2 and awe3, OpenSTA's dmp_ceff_two_pole, arnoldi and prima,
ngspice on the ring's transistor-level deck; per stage (rise and fall apart) and over the loop."""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from epric import EpricError

from epric.ring import build as ring

from epric.netlist import spef
from epric.liberty.read import read_header
from epric.units import time_unit
from epric.dcalc import engine, sta

LOOP_BOUND = 0.10     # awe2 loop delay vs ngspice (the path bound of the dcalc issue)
STAGE_BOUND = 0.10    # one stage's share of the period (rise + fall) vs ngspice: fault checks
METHODS = ("elmore", "awe2", "awe3")


def run(vfile, spef_file, lib_files, deck=None, with_sta=True, check=True, vdd=1.2, playback=True,
        primary="awe3", corner=None):
    vfile, spef_file = Path(vfile), Path(spef_file)
    s = spef.read(spef_file)
    if check:
        engine.plausibility(s["nets"])
    stages = engine.ring_stages(vfile, s["nets"])
    res = {m: engine.ring_delays(vfile, spef_file, lib_files, m, check=False) for m in METHODS}
    tu = time_unit(read_header(lib_files[0])["time_unit"])
    if with_sta:
        def one(c):
            return c, sta.ring_delays(vfile, spef_file, lib_files, stages, c, tu)
        with ThreadPoolExecutor(max_workers=len(sta.CALCULATORS)) as ex:
            for c, r in ex.map(one, sta.CALCULATORS):
                res[f"sta_{c}"] = r
    sim = None
    if deck:
        sim = ring.simulate(Path(deck), vdd)
        nodes = [(st.inst, spef.spice_node(f"{st.inst}:{st.in_pin}"), spef.spice_node(f"{st.inst}:{st.out_pin}"))
                 for st in stages]
        sd = ring.stage_delays(sim, nodes)
        res["ngspice"] = {"method": "ngspice", "stages": sd, "period": sim["period"],
                          "loop": sim["period"] / 2, "freq": sim["freq"]}
        ref = res["ngspice"]
        for k, r in res.items():
            if k == "ngspice":
                continue
            r["loop_error"] = r["loop"] / ref["loop"] - 1
            for d, n in zip(r["stages"], ref["stages"]):
                d["error_rise"] = d["rise"] / n["rise"] - 1
                d["error_fall"] = d["fall"] / n["fall"] - 1
                d["error_stage"] = (d["rise"] + d["fall"]) / (n["rise"] + n["fall"]) - 1
    out = {"design": vfile.stem, "stages": [st.inst for st in stages], "results": res,
           "verilog": str(vfile), "spef": str(spef_file)}
    if sim:
        out["input_slews"] = ring.stage_input_slews(sim, [(st.inst, spef.spice_node(f"{st.inst}:{st.in_pin}"))
                                                          for st in stages])
        if playback:
            from epric.dcalc import decompose, design
            from epric.dcalc import playback as pb
            from epric.kit import Corner
            work = Path(deck).parent / "playback"
            out["playback"] = pb.ring_playback(out, stages, lib_files, work, vdd)
            lib = engine.load_libs(lib_files)
            cells = Path(deck).with_name(Path(deck).stem + "_cells.spice")
            dec = decompose.run(decompose.ring_specs(stages, lib, out["input_slews"]), corner or Corner.get("tt"),
                                work, vfile.stem, cells if cells.is_file() and ".subckt" in cells.read_text() else None)
            out["stages_deck"] = dec["deck"]
            for st in stages:
                p = out["playback"]["stages"][st.inst]
                x = dec["stages"][st.inst]
                sink = f"{st.load_inst}:{st.load_pin}"
                for e in ("rise", "fall"):
                    ref = next(d for d in res["ngspice"]["stages"] if d["inst"] == st.inst)[e]
                    model = next(d for d in res[primary]["stages"] if d["inst"] == st.inst)[e]
                    p[f"split_{e}"] = design.split(ref, x["tuned"][(sink, e)], x["lumped"][(sink, e)], p[e], model)
    out["summary"] = summary(out)
    return out


def summary(cmp) -> dict:
    """Worst per-stage error (rise and fall apart) of every calculator, and its loop error."""
    out = {}
    res = cmp["results"]
    if "ngspice" not in res:
        return out
    for k, r in res.items():
        if k == "ngspice":
            continue
        d = {"loop": r["loop_error"]}
        for e in ("rise", "fall"):
            w = max(r["stages"], key=lambda x: abs(x[f"error_{e}"]))
            d[e] = {"worst": w[f"error_{e}"], "inst": w["inst"]}
        out[k] = d
    pb = cmp.get("playback")
    if pb:
        for e in ("rise", "fall"):
            w = max(pb["stages"].values(), key=lambda x: abs(x[f"error_{e}"]))
            out.setdefault("driver_only", {})[e] = {"worst": w[f"error_{e}"], "inst": w["inst"]}
    return out


def plant_long_pass(deck: Path, out: Path, inst: str = "u5", factor: float = 2.0) -> Path:
    """A copy of a pass-gate ring deck where one instance's pass transistor has `factor` x its
    length (a private copy of the stage subcircuit, so only that stage changes)."""
    import re
    from epric import kit
    text = Path(deck).read_text()
    m = re.search(rf"^X{inst} (.*) (\S+)$", text, re.M)
    if not m:
        raise EpricError(f"{deck}: no instance X{inst}")
    cell = m.group(2)
    cells_file = Path(deck).with_name(Path(deck).stem + "_cells.spice")
    sub = kit.get_cell(cell, cells_file)
    body = []
    for ln in sub.text.splitlines():
        if ln.startswith("XPASS"):
            lm = re.search(r"\bl=([0-9.]+)n", ln)
            ln = ln.replace(lm.group(0), f"l={float(lm.group(1)) * factor:.2f}n")
        body.append(ln.replace(f".subckt {cell} ", f".subckt {cell}_fault "))
    if not any(b.startswith("XPASS") for b in body):
        raise EpricError(f"{cell} has no pass transistor")
    text = text.replace(m.group(0), f"X{inst} {m.group(1)} {cell}_fault")
    text = text.replace("* ---- stages", "* ---- planted fault: " + f"{inst}'s pass transistor l x{factor}\n"
                        + "\n".join(body) + "\n* ---- stages")
    from epric.kit import atomic_write, prepare_rundir
    prepare_rundir(out.parent)
    atomic_write(out, text)
    import shutil
    shutil.copy(cells_file, out.with_name(cells_file.name))
    return out


def flagged(cmp, method="awe2"):
    """(loop flagged?, [stages flagged]) for a method against ngspice."""
    r = cmp["results"][method]
    loop = abs(r["loop_error"]) > LOOP_BOUND
    st = [d["inst"] for d, n in zip(r["stages"], cmp["results"]["ngspice"]["stages"])
          if abs((d["rise"] + d["fall"]) / (n["rise"] + n["fall"]) - 1) > STAGE_BOUND]
    return loop, st


ORDER = ("elmore", "awe2", "awe3", "sta_dmp_ceff_two_pole", "sta_arnoldi", "sta_prima", "ngspice")
SHORT = {"sta_dmp_ceff_two_pole": "sta dmp", "sta_arnoldi": "sta arnoldi", "sta_prima": "sta prima",
         "driver_only": "driver-only"}


def table(cmp) -> str:
    """The per-stage table (rise / fall of every calculator; errors vs ngspice when it ran), the
    loop, and the worst per-stage error of each calculator."""
    res = cmp["results"]
    cols = [k for k in ORDER if k in res]
    ref = "ngspice" in res
    pb = cmp.get("playback", {}).get("stages", {})
    L = [f"{cmp['design']}: stage delay (input pin 50 % -> next stage input 50 %, gate + wire)",
         "columns: " + ("ngspice rise / fall in ps, every other calculator's error vs ngspice rise / fall in %"
                        if ref else "rise / fall in ps")]
    calc_cols = [c for c in cols if c != "ngspice"]
    head = ["ngspice"] if ref else []
    head += calc_cols + (["driver_only"] if pb else [])
    L.append("stage  " + "".join(f"{SHORT.get(c, c):>17}" for c in head))
    for i, inst in enumerate(cmp["stages"]):
        cells = []
        for c in head:
            if c == "driver_only":
                x = pb.get(inst)
                cells.append(f"{x['error_rise'] * 100:+.1f}/{x['error_fall'] * 100:+.1f}" if x else "-")
                continue
            d = res[c]["stages"][i]
            if c == "ngspice" or not ref:
                cells.append(f"{d['rise'] * 1e12:.1f}/{d['fall'] * 1e12:.1f}")
            else:
                cells.append(f"{d['error_rise'] * 100:+.1f}/{d['error_fall'] * 100:+.1f}")
        L.append(f"{inst:6} " + "".join(f"{x:>17}" for x in cells))
    L.append("loop   " + "".join(f"{res[c]['loop'] * 1e12:>15.1f}ps" for c in ([c for c in head if c in res])))
    if ref:
        L.append("error  " + "".join(f"{(res[c].get('loop_error', 0) * 100):>16.1f}%" for c in head if c in res))
    s = cmp.get("summary", {})
    if s:
        L.append("worst per-stage error vs ngspice (rise / fall): " + "; ".join(
            f"{SHORT.get(c, c)} {v['rise']['worst'] * 100:+.1f}% ({v['rise']['inst']}) / "
            f"{v['fall']['worst'] * 100:+.1f}% ({v['fall']['inst']})" for c, v in s.items()))
    return "\n".join(L)


def split_text(cmp, method="awe3") -> str:
    """Per stage, the chosen model's gate and wire delays, load transition, Ceff and Rd, rise / fall."""
    r = cmp["results"][method]
    L = [f"{method} per stage: gate / wire delay, transition at the next input (ps), Ceff (fF), Rd (ohm); rise | fall"]
    for d in r["stages"]:
        cells = []
        for e in ("rise", "fall"):
            det = d[f"detail_{e}"]
            c = f", Ceff {det['ceff'] * 1e15:.2f}, Rd {det['rd']:.0f}" if "ceff" in det else ""
            cells.append(f"{d[f'gate_{e}'] * 1e12:7.1f} / {d[f'wire_{e}'] * 1e12:6.2f}, {d[f'slew_{e}'] * 1e12:6.1f}{c}")
        L.append(f"{d['inst']:6} " + " | ".join(cells))
    return "\n".join(L)


def to_json(cmp) -> str:
    return json.dumps(cmp, indent=1, default=lambda o: o if not hasattr(o, "item") else o.item())


def report(rows, md: Path):
    """reports/dcalc_tt.md from [(load, wire, cmp)]."""
    from epric.kit import atomic_write
    pc = lambda x: f"{x * 100:+.1f}"
    L = ["# epric dcalc at tt: rings, epric vs OpenSTA vs ngspice", "",
         "11-stage rings (enable nand2 + 10 inverting stages), every stage net an RC pi ladder "
         "(SPEF from `epric ring`). Loop delay = period / 2; a stage = its input pin to the next stage's "
         "input pin (gate + wire), rise and fall of its output apart. Error = method / ngspice - 1. "
         f"Bound: awe2 and awe3 loop within {LOOP_BOUND:.0%} of ngspice on every ring; Elmore is reported, not bound.", "",
         "## Loop delay", "",
         "| load | wire | elmore | awe2 | awe3 | OpenSTA dmp_ceff_two_pole | OpenSTA arnoldi | OpenSTA prima | ngspice |",
         "|---|---|---|---|---|---|---|---|---|"]
    for load, wire, c in rows:
        r = c["results"]
        ps = lambda k: f"{r[k]['loop'] * 1e12:.1f} ps ({r[k].get('loop_error', 0):+.1%})" if k != "ngspice" else f"{r[k]['loop'] * 1e12:.1f} ps"
        L.append(f"| {load} | {wire} | " + " | ".join(ps(k) for k in ORDER) + " |")
    L += ["", "## Worst stage, rise and fall apart, and where its error comes from", "",
          "Worst per-stage error of each calculator (rise / fall, %), the driver model alone played back in "
          "ngspice (Thevenin ramp + rd fitted at ngspice's own input slew, into the stage's RC tree and Liberty "
          "pin capacitance: `epric/dcalc/playback.py`), and the split of awe3's error at its worst stage into "
          "four measured factors (`epric/dcalc/decompose.py`): **shape** = the stage driven by the tuned "
          "characterisation edge / the real ring edge, **receiver** = Liberty pin capacitance / transistor "
          "receiver, **driver** = the Thevenin playback / that, **rest** = awe3 (own slew, moment matching) / "
          "the playback.", "",
          "| load | wire | elmore | awe2 | awe3 | sta dmp | sta prima | driver-only | awe3 worst rise: shape / receiver / driver / rest | awe3 worst fall: shape / receiver / driver / rest |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for load, wire, c in rows:
        sm = c["summary"]
        w = lambda k: f"{pc(sm[k]['rise']['worst'])} / {pc(sm[k]['fall']['worst'])}"
        pb = c["playback"]["stages"]

        def split(e):
            inst = sm["awe3"][e]["inst"]
            x = pb[inst][f"split_{e}"]
            return f"{inst}: {pc(x['shape'])} / {pc(x['receiver'])} / {pc(x['driver'])} / {pc(x['rest'])}"
        L.append(f"| {load} | {wire} | {w('elmore')} | {w('awe2')} | {w('awe3')} | {w('sta_dmp_ceff_two_pole')} | "
                 f"{w('sta_prima')} | {w('driver_only')} | {split('rise')} | {split('fall')} |")
    pess = [c["results"]["elmore"]["loop"] / c["results"]["awe3"]["loop"] - 1 for _, _, c in rows]
    L += ["", f"Elmore's pessimism over awe3 (same gate tables, wire by Elmore at the total cap): "
          f"{min(pess):+.1%} to {max(pess):+.1%}; it grows with the wire's resistive shielding.",
          "", "OpenSTA's stage u1 (the stage after the enable NAND) is off by up to "
          f"{min(min(d['error_rise'], d['error_fall']) for _, _, c in rows for k in ('sta_dmp_ceff_two_pole', 'sta_prima') for d in c['results'][k]['stages'] if d['inst'] == 'u1'):+.0%} "
          "on the pass-gate rings: the loop is broken at u0 A->Y on purpose (`set_disable_timing`), so OpenSTA "
          "gives u0's output the transition of its B (enable) arc, not of the ring edge, and u1 sees that slew.",
          "", "Regenerate: `make dcalc-report`."]
    atomic_write(md, "\n".join(L) + "\n")


PLAYBACK_BOUND = 0.10     # the driver model alone vs the transistor-level stage (issue 21)


def playback_report(rows, nets_cmp, md: Path):
    """reports/dcalc_playback_tt.md: the driver model played back, every ring and branched-net stage."""
    from epric.kit import atomic_write
    pc = lambda x: f"{x * 100:+.1f}"
    L = ["# Playback of epric dcalc's driver model in ngspice (tt)", "",
         "The reduced model no tool reads -- the Thevenin ramp + resistor that `epric/dcalc/dmp.py` fits to the "
         "driver's NLDM tables (at the input slew ngspice itself measured at the stage input), driving the "
         "O'Brien-Savarino pi and the net's whole RC tree with Liberty pin capacitances -- run in ngspice "
         "(`epric/dcalc/playback.py`, `templates/dcalc_playback.sp`, no transistor) against the "
         "transistor-level stage (input pin 50 % to the sink's 50 %). This is the error the driver model "
         f"alone makes. Bound: {PLAYBACK_BOUND:.0%} per stage and edge (`tests/test_dcalc.py`, "
         "`tests/test_dcalc_nets.py`); the pi run reproduces DMP's closed form to 0.5 %.", "",
         "| ring | wire | worst rise | worst fall | split at the worst rise: shape / receiver / driver / rest |",
         "|---|---|---|---|---|"]
    for load, wire, c in rows:
        pb = c["playback"]["stages"]
        wr = max(pb.values(), key=lambda x: abs(x["error_rise"]))
        wf = max(pb.values(), key=lambda x: abs(x["error_fall"]))
        sp = wr["split_rise"]
        L.append(f"| {load} | {wire} | {pc(wr['error_rise'])} ({wr['inst']}) | {pc(wf['error_fall'])} ({wf['inst']}) | "
                 f"{pc(sp['shape'])} / {pc(sp['receiver'])} / {pc(sp['driver'])} / {pc(sp['rest'])} |")
    if nets_cmp:
        L += ["", f"Branched nets (`{nets_cmp['verilog'].split('/')[-1]}`), per stage, worst sink:", "",
              "| stage | cell | worst rise | worst fall |", "|---|---|---|---|"]
        st = {}
        for r in nets_cmp["rows"]:
            st.setdefault(r["inst"], []).append(r)
        for inst, rs in st.items():
            w = {e: max((r for r in rs if r["edge"] == e), key=lambda r: abs(r["driver_only"]["error"])) for e in ("rise", "fall")}
            L.append(f"| {inst} | {rs[0]['cell']} | {pc(w['rise']['driver_only']['error'])} ({w['rise']['sink']}) | "
                     f"{pc(w['fall']['driver_only']['error'])} ({w['fall']['sink']}) |")
    over = [(l, w) for l, w, c in rows for x in c["playback"]["stages"].values()
            if max(abs(x["error_rise"]), abs(x["error_fall"])) > PLAYBACK_BOUND]
    L += ["", "Over the bound: " + (", ".join(sorted({f"{l} {w}" for l, w in over})) if over else "no ring stage") +
          (". Branched nets: u6 (inv_1 into 3.4 fF at 770-960 ps input slew) is -13.6 / -14.8 %: its load lies in "
           "the kit grid's first load interval (1 -> 23.4 fF) where bilinear interpolation of the delay is that "
           "short (the split puts it all in `driver`); UNMET.md `nldm-first-load-interval`." if nets_cmp else ""),
          "", "Regenerate: `make dcalc-report`."]
    atomic_write(Path(md), "\n".join(L) + "\n")


def rings_report(wires, out: Path, work: Path, md: Path, nets=None, lib=None):
    """The rings x wires through every calculator and ngspice -> md; with `nets` (Verilog, SPEF,
    case) and `lib`, the branched nets too (reports/dcalc_nets_tt.md) and the playback summary
    (reports/dcalc_playback_tt.md) beside md; returns the rows."""
    from epric.kit import Corner
    from epric.spice.run import default_jobs
    corner = Corner.get("tt")
    built = []
    for wire in wires:
        dst = Path(out) / wire.replace(":", "_")
        for load in ring.LOADS:
            r = ring.build(11, "sg13g2_inv_1", load, wire, dst, corner=corner)
            rlib = ring.characterise_cells(r, Path(work) / "lib", corner, Path(work))
            built.append((load, wire, r, rlib))

    def one(x):
        load, wire, r, rlib = x
        return load, wire, run(r.verilog, r.spef, [rlib], r.deck, corner=corner)

    with ThreadPoolExecutor(max_workers=default_jobs()) as ex:
        rows = list(ex.map(one, built))
    report(rows, Path(md))
    ncmp = None
    if nets:
        from epric.dcalc import design
        v, sp, case = nets
        ncmp = design.run(v, sp, [lib], case, workdir=Path(work) / "dcalc_nets", corner=corner)
        design.report(ncmp, Path(md).with_name("dcalc_nets_tt.md"), "epric dcalc at tt: branched nets")
    playback_report(rows, ncmp, Path(md).with_name("dcalc_playback_tt.md"))
    return rows
