"""`epric dcalc` on any netlist: epric's elmore/awe2/awe3, OpenSTA's dmp_ceff_two_pole / arnoldi /
prima and the transistor-level ngspice run side by side, per stage and sink.

A stage is one cell output edge with the input arc that sets its arrival (epric's --wire model
chooses it) and one of its net's sinks; its delay is input pin 50 % -> sink pin 50 %, gate =
input pin -> driver pin, wire = driver pin -> sink pin.  Every calculator gives arrivals at the
same pins, and every delay is a difference of two arrivals, so ngspice, OpenSTA and epric are
compared on exactly the same definition.
"""
from __future__ import annotations

import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from epric import EpricError

from epric.dcalc import engine, ngspice, sta

METHODS = ("elmore", "awe2", "awe3")
HOLD_MIN = 3e-9


def rows_of(res: dict) -> list:
    out = []
    for st in res["stages"]:
        for sink in st["sinks"]:
            out.append({"inst": st["inst"], "cell": st["cell"], "in_pin": f"{st['inst']}:{st['in_pin']}",
                        "in_edge": st["in_edge"], "drv": f"{st['inst']}:{st['out_pin']}", "edge": st["edge"],
                        "sink": sink, "net": st["net"], "group": st["group"]})
    return out


def delays(arr: dict, row: dict):
    """(stage, gate, wire, sink slew) of one row from one calculator's arrivals, or None."""
    a_in = arr.get(row["in_pin"], {}).get(row["in_edge"])
    a_d = arr.get(row["drv"], {}).get(row["edge"])
    a_s = arr.get(row["sink"], {}).get(row["edge"])
    if a_in is None or a_s is None:
        return None
    if "launch" in a_in and a_in.get("launch") != a_s.get("launch"):
        return None
    gate = a_d["t"] - a_in["t"] if a_d else None
    return {"stage": a_s["t"] - a_in["t"], "gate": gate,
            "wire": a_s["t"] - a_d["t"] if a_d else None, "slew": a_s["slew"]}


def run(vfile, spef_file, lib_files, case=None, launch=None, slew=100e-12, primary="awe3",
        with_sta=True, with_spice=True, corner=None, workdir=Path("build/dcalc"), check=True,
        port_loads=None, cells_spice=None, playback=True) -> dict:
    case = dict(case or {})
    res = {m: engine.design_timing(vfile, spef_file, lib_files, m, case, launch, slew, check, port_loads)
           for m in METHODS}
    main = res[primary]
    rows = rows_of(main)
    calcs = {m: res[m]["arrivals"] for m in METHODS}
    pins = sorted({r[k] for r in rows for k in ("in_pin", "drv", "sink")} | set(main["launch"]))
    lib = engine.load_libs(lib_files)
    top = main["design"]
    from epric.netlist import verilog
    dsg = verilog.read_design(vfile)
    open_outputs = [f"{i.name}:{p}" for i in dsg.insts for p in lib.outputs(i.cell) if i.conns.get(p) is None]
    if with_sta:
        def one(c):
            return c, sta.design_arrivals(vfile, spef_file, lib_files, top, pins, main["launch"], case, slew,
                                          c, lib.tu, lib.cu, port_loads, open_outputs)
        with ThreadPoolExecutor(max_workers=len(sta.DESIGN_CALCULATORS)) as ex:
            for c, a in ex.map(one, sta.DESIGN_CALCULATORS):
                calcs[f"sta_{c}"] = a
    sim = None
    if with_spice:
        if len(main["launch"]) != 1:
            raise EpricError(f"ngspice needs one launch port: give --from (one of {', '.join(main['launch'])}) "
                             "and hold the other inputs with --case")
        from epric.kit import Corner
        corner = corner or Corner.get("tt")
        latest = max(a["t"] + a["slew"] for x in main["arrivals"].values() for a in x.values())
        hold = max(HOLD_MIN, 4 * latest)
        sim = ngspice.simulate(vfile, spef_file, main["launch"][0], case, slew, corner, workdir, hold,
                               cells_spice, port_loads)
        calcs["ngspice"] = sim["arrivals"]
    table = []
    for r in rows:
        row = dict(r)
        for c, arr in calcs.items():
            row[c] = delays(arr, r)
        if "ngspice" in calcs:
            ref = row["ngspice"]
            if ref is None:
                raise EpricError(f"ngspice: {r['sink']} does not switch {r['edge']} after {r['in_pin']} "
                                 f"{r['in_edge']} (deck {sim['deck']}): the stage is not sensitised as epric found it")
            for c in calcs:
                if c != "ngspice" and row[c] is not None:
                    row[c]["error"] = row[c]["stage"] / ref["stage"] - 1
        table.append(row)
    out = {"design": top, "verilog": str(vfile), "spef": str(spef_file), "primary": primary,
           "side": main["side"], "launch": main["launch"], "slew": slew, "results": res,
           "calculators": list(calcs), "arrivals": calcs, "rows": table, "deck": sim["deck"] if sim else None,
           "ngspice_arrivals": sim["arrivals"] if sim else None}
    if with_spice and playback:
        from epric.dcalc import playback as pb
        out["playback"] = pb.design_playback(out, lib_files, corner, workdir)
        for row in table:
            key = (row["inst"], row["edge"])
            p = out["playback"]["stages"].get(key)
            if p and row["sink"] in p["sinks"]:
                row["driver_only"] = {"stage": p["sinks"][row["sink"]],
                                      "error": p["sinks"][row["sink"]] / row["ngspice"]["stage"] - 1}
    if with_spice and playback:
        from epric.dcalc import decompose
        dec = decompose.run(decompose.design_specs(out, lib_files), corner, workdir, top, cells_spice)
        out["stages_deck"] = dec["deck"]
        for row in table:
            x = dec["stages"][(row["inst"], row["drv"].split(":")[1])]
            tuned, lumped = x["tuned"].get((row["sink"], row["edge"])), x["lumped"].get((row["sink"], row["edge"]))
            if tuned is None or lumped is None or "driver_only" not in row:
                continue
            row["split"] = split(row["ngspice"]["stage"], tuned, lumped, row["driver_only"]["stage"],
                                 row[primary]["stage"])
    out["summary"] = summary(out)
    return out


def split(ref, tuned, lumped, playback, model) -> dict:
    """The four factors of the model's error (decompose.py): each a ratio minus one."""
    return {"shape": tuned / ref - 1, "receiver": lumped / tuned - 1, "driver": playback / lumped - 1,
            "rest": model / playback - 1, "tuned": tuned, "lumped": lumped}


def summary(cmp) -> dict:
    """Worst per-stage error of every calculator (rise and fall apart) and the path end error."""
    out = {}
    for c in cmp["calculators"]:
        if c == "ngspice":
            continue
        for e in ("rise", "fall"):
            errs = [(abs(r[c]["error"]), r[c]["error"], r["inst"], r["sink"]) for r in cmp["rows"]
                    if r["edge"] == e and r.get(c) and "error" in r[c]]
            if errs:
                w = max(errs)
                out.setdefault(c, {})[e] = {"worst": w[1], "inst": w[2], "sink": w[3], "n": len(errs)}
    drv = [(abs(r["driver_only"]["error"]), r["driver_only"]["error"], r["inst"], r["sink"], r["edge"])
           for r in cmp["rows"] if "driver_only" in r]
    if drv:
        for e in ("rise", "fall"):
            x = [d for d in drv if d[4] == e]
            if x:
                w = max(x)
                out.setdefault("driver_only", {})[e] = {"worst": w[1], "inst": w[2], "sink": w[3], "n": len(x)}
    return out


def path_table(cmp, to: str) -> list:
    """The primary model's path to `to` (both edges), with every calculator's arrival at each pin."""
    to = to.replace("/", ":")
    main = cmp["results"][cmp["primary"]]
    if to not in main["arrivals"]:
        raise EpricError(f"--to {to}: no arrival there (pins: inst:pin or a port on a path from "
                         f"{', '.join(cmp['launch'])})")
    out = []
    for e in ("rise", "fall"):
        if e not in main["arrivals"][to]:
            continue
        rows = []
        for x in engine.path(main, to, e):
            rows.append({"pin": x["pin"], "edge": x["edge"],
                         **{c: cmp["arrivals"][c].get(x["pin"], {}).get(x["edge"]) for c in cmp["calculators"]}})
        out.append({"edge": e, "pins": rows})
    return out


def nets_text(cmp) -> str:
    """Every net of the primary model: per output edge the driver pin's gate delay, transition,
    Ceff and Rd, and each sink's wire delay and transition (ps, fF, ohm)."""
    m = cmp["primary"]
    L = [f"nets ({m}): driver pin gate delay / transition, Ceff, Rd; each sink wire delay / transition (ps)"]
    for n in cmp["results"][m]["nets"]:
        d = n["detail"]
        extra = (f", Ceff {d['ceff'] * 1e15:.2f} fF of {d['C'] * 1e15:.2f} fF, Rd {d['rd']:.0f} ohm"
                 if "ceff" in d else f", C {d.get('C', 0) * 1e15:.2f} fF")
        L.append(f"  {n['net']:8} {n['edge']:4} {n['driver']:10} {n['gate'] * 1e12:8.1f} / {n['slew'] * 1e12:6.1f}{extra}")
        for sk, x in n["sinks"].items():
            L.append(f"  {'':8} {'':4}   -> {sk:10} {x['wire'] * 1e12:8.2f} / {x['slew'] * 1e12:6.1f}")
    return "\n".join(L)


def path_text(paths) -> str:
    def cell(x):
        return f"{x['t'] * 1e12:.1f}/{x['slew'] * 1e12:.1f}" if x else "-"
    L = []
    for p in paths:
        calcs = [c for c in p["pins"][0] if c not in ("pin", "edge")]
        L.append(f"path to {p['pins'][-1]['pin']} ({p['edge']}): arrival / transition, ps")
        L.append(f"  {'pin':12}{'edge':>6}" + "".join(f"{_short(c):>17}" for c in calcs))
        for r in p["pins"]:
            L.append(f"  {r['pin']:12}{r['edge']:>6}" + "".join(f"{cell(r[c]):>17}" for c in calcs))
        end = p["pins"][-1]
        if end.get("ngspice"):
            L.append("  end arrival vs ngspice: " + ", ".join(
                f"{_short(c)} {end[c]['t'] / end['ngspice']['t'] - 1:+.1%}" for c in calcs
                if c != "ngspice" and end.get(c)))
    return "\n".join(L)


def _short(c):
    return {"sta_dmp_ceff_two_pole": "sta dmp", "sta_arnoldi": "sta arnoldi", "sta_prima": "sta prima",
            "driver_only": "driver-only"}.get(c, c)


def tables(cmp) -> str:
    """One table per stage: rows = sinks, columns = every calculator's rise / fall error vs ngspice
    (or delays in ps when there is no ngspice run)."""
    calcs = [c for c in cmp["calculators"] if c != "ngspice"]
    has_ref = "ngspice" in cmp["calculators"]
    extra = ["driver_only"] if any("driver_only" in r for r in cmp["rows"]) else []
    L = [f"{cmp['design']}: launch {', '.join(cmp['launch'])} ({cmp['slew'] * 1e12:.0f} ps), side inputs: {cmp['side']}",
         "stage delay = input pin 50 % -> sink pin 50 %; " +
         ("columns: error vs ngspice rise / fall, % (ngspice in ps)" if has_ref else "columns: rise / fall, ps")]
    stages = {}
    for r in cmp["rows"]:
        stages.setdefault((r["inst"], r["drv"]), []).append(r)
    for (inst, drv), rs in stages.items():
        cell = rs[0]["cell"]
        L.append("")
        L.append(f"stage {inst} ({cell}) {rs[0]['in_pin'].split(':')[1]}->{drv.split(':')[1]}, net {rs[0]['net']}, "
                 f"{len({r['sink'] for r in rs})} sink(s), group: {rs[0]['group']}")
        cols = (["ngspice"] if has_ref else []) + calcs + extra
        L.append(f"  {'sink':12}" + "".join(f"{_short(c):>17}" for c in cols))
        for sink in dict.fromkeys(r["sink"] for r in rs):
            by = {r["edge"]: r for r in rs if r["sink"] == sink}
            cells = []
            for c in cols:
                vals = []
                for e in ("rise", "fall"):
                    r = by.get(e)
                    x = r.get(c) if r else None
                    if x is None:
                        vals.append("-")
                    elif c == "ngspice" or not has_ref:
                        vals.append(f"{x['stage'] * 1e12:.1f}")
                    else:
                        vals.append(f"{x['error'] * 100:+.1f}")
                cells.append("/".join(vals))
            L.append(f"  {sink:12}" + "".join(f"{x:>17}" for x in cells))
    s = cmp.get("summary", {})
    if s:
        L.append("")
        L.append("worst per-stage error vs ngspice (rise / fall): " + "; ".join(
            f"{_short(c)} {v['rise']['worst'] * 100:+.1f}% ({v['rise']['inst']}) / {v['fall']['worst'] * 100:+.1f}% "
            f"({v['fall']['inst']})" for c, v in s.items() if "rise" in v and "fall" in v))
    return "\n".join(L)


def to_json(cmp) -> str:
    def conv(o):
        if hasattr(o, "item"):
            return o.item()
        if isinstance(o, tuple):
            return list(o)
        raise TypeError(type(o))

    def keys(o):
        if isinstance(o, dict):
            return {(" ".join(map(str, k)) if isinstance(k, tuple) else k): keys(v) for k, v in o.items()}
        if isinstance(o, list):
            return [keys(v) for v in o]
        return o
    return json.dumps(keys(cmp), indent=1, default=conv)


def report(cmp, md: Path, title=None):
    """reports/dcalc_nets_tt.md: one table per stage (every calculator's error per sink and edge, the
    driver model played back, and the split of awe3's error), the worst per calculator."""
    from epric.kit import atomic_write
    pc = lambda x: f"{x * 100:+.1f}"
    calcs = [c for c in cmp["calculators"] if c != "ngspice"]
    L = [f"# {title or 'epric dcalc on ' + cmp['design']}", "",
         f"`{Path(cmp['verilog']).name}` + `{Path(cmp['spef']).name}` (tests/cases), launch {', '.join(cmp['launch'])} with a {cmp['slew'] * 1e12:.0f} ps "
         f"real edge, side inputs: {cmp['side']}. A stage = the input pin's 50 % to a sink pin's 50 % "
         "(gate + wire); every calculator gives arrivals at the same pins. Errors in % against the "
         "transistor-level ngspice run of the same Verilog + SPEF. **driver-only**: the Thevenin ramp + rd "
         "fitted at ngspice's own input slew, into the net's whole RC tree and Liberty pin capacitances, "
         "in ngspice (`epric/dcalc/playback.py`). **split** of awe3's error into measured factors "
         "(`epric/dcalc/decompose.py`): shape (the tuned characterisation edge / the real one), receiver "
         "(Liberty pin capacitance / transistor receivers), driver (the Thevenin playback / that), rest "
         "(awe3 with its own propagated slew and moment matching / the playback).", ""]
    s = cmp["summary"]
    L += ["Worst per-stage error (rise / fall): " + "; ".join(
        f"{_short(c)} {pc(v['rise']['worst'])} ({v['rise']['inst']}) / {pc(v['fall']['worst'])} ({v['fall']['inst']})"
        for c, v in s.items() if "rise" in v and "fall" in v), ""]
    stages = {}
    for r in cmp["rows"]:
        stages.setdefault(r["inst"], []).append(r)
    for inst, rs in stages.items():
        L += [f"## {inst} ({rs[0]['cell']} {rs[0]['in_pin'].split(':')[1]}->{rs[0]['drv'].split(':')[1]}), net "
              f"{rs[0]['net']}, {len({r['sink'] for r in rs})} sinks", "",
              "| sink | edge | ngspice ps | " + " | ".join(_short(c) for c in calcs) +
              " | driver-only | shape | receiver | driver | rest |",
              "|---|---|---|" + "---|" * (len(calcs) + 5)]
        for r in sorted(rs, key=lambda r: (r["sink"], r["edge"])):
            sp = r.get("split", {})
            L.append(f"| {r['sink']} | {r['edge']} | {r['ngspice']['stage'] * 1e12:.1f} | " +
                     " | ".join(pc(r[c]["error"]) if r.get(c) else "-" for c in calcs) + " | " +
                     (pc(r["driver_only"]["error"]) if "driver_only" in r else "-") + " | " +
                     " | ".join(pc(sp[k]) if k in sp else "-" for k in ("shape", "receiver", "driver", "rest")) + " |")
        L.append("")
    atomic_write(Path(md), "\n".join(L) + "\n")
