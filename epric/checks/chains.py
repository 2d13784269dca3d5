"""Whole paths drawn at random from the library: chains of single-output cells (combinational and
three-state with the enable on), each stage entered on a random input in a random sensitising
state (side inputs tied through the ports `one`/`zero`), a random wire capacitance on every net.
OpenSTA with the library against transistor-level ngspice of the same chain, both launch edges;
the kit's own Liberty through OpenSTA on the same chains beside it.
"""
from __future__ import annotations

import json
import re
import sys
from pathlib import Path

import numpy as np

from epric import EpricError, kit
from epric.char import kinds, logic
from epric.checks import paths
from epric.kit import atomic_write
from epric.liberty import read as libread, when

SEED = 20261216
STAGES = 10
WIRE_FF = (1.0, 40.0)       # wire capacitance per net, fF (uniform)
SLEW = 50e-12               # launch edge 20-80 %
OUT_LOAD = 10e-15


def pool(lib_path: Path) -> dict:
    """{cell: [(input pin, [states])]} for every cell of the library a chain can pass through."""
    cells = {k[0] for k in libread.read(lib_path)["arcs"]}
    out = {}
    for c in sorted(cells):
        sub = kit.get_cell(c)
        k = kinds.classify(sub)
        if k.kind == "combinational":
            arcs = logic.arcs(sub)[2]
        elif k.kind == "three_state":
            floats, driven, _ = logic.output_states(sub, k.inputs, k.outputs[0])
            en = kinds.three_state_enables(k.inputs, floats, driven)
            arcs = logic.arcs_from(k.inputs, k.outputs[0], driven, skip=en)
        else:
            continue
        out[c] = [(a.pin, a.states, k.outputs[0]) for a in arcs]
    return out


def draw(cells: dict, n: int, seed: int = SEED, stages: int = STAGES):
    """n chains: [(verilog text, top, net_loads {net: F})]."""
    rng = np.random.default_rng(seed)
    names = sorted(cells)
    chains = []
    for k in range(n):
        top = f"chain_{seed}_{k}"
        lines, loads = [], {}
        net_in = "in"
        for s in range(stages):
            c = names[rng.integers(len(names))]
            pin, states, outp = cells[c][rng.integers(len(cells[c]))]
            st = states[rng.integers(len(states))]
            net_out = "out" if s == stages - 1 else f"n{s + 1}"
            conns = [f".{pin}({net_in})", f".{outp}({net_out})"]
            conns += [f".{p}({'one' if v else 'zero'})" for p, v in st.side]
            lines.append(f"  {c} u{s + 1} ({', '.join(conns)});")
            if net_out != "out":
                loads[net_out] = float(rng.uniform(*WIRE_FF)) * 1e-15
            net_in = net_out
        wires = ", ".join(f"n{s}" for s in range(1, stages))
        text = (f"// epric chains: random chain {k} (seed {seed})\n"
                f"module {top} (input in, input one, input zero, output out);\n  wire {wires};\n"
                + "\n".join(lines) + "\nendmodule\n")
        chains.append((text, top, loads))
    return chains


def run(lib_path: Path, corner_name: str, n: int, workdir: Path, seed: int = SEED, kit_lib=True, workers=None) -> dict:
    corner = kit.Corner.get(corner_name)
    info = kit.shipped_info(corner_name, Path(workdir) / "cache")
    cells = pool(lib_path)
    if not cells:
        raise EpricError(f"{lib_path}: no cell a chain can pass through")
    shipped = kit.shipped_lib(corner_name) if kit_lib else None
    from concurrent.futures import ThreadPoolExecutor
    from epric.spice.run import default_jobs

    def one(ch):
        text, top, loads = ch
        v = Path(workdir) / f"{top}.v"
        atomic_write(v, text)
        cells_ = [ln.split()[0] for ln in text.splitlines() if ln.startswith("  sg13g2_")]
        nets = [f"n{k}" for k in range(1, len(cells_))] + ["out"]
        st, kst = {}, {}
        s = paths.sta_path(lib_path, v, top, "in", "out", SLEW, OUT_LOAD, ("one",), ("zero",), net_loads=loads,
                           stages=st)
        sp = paths.spice_path(v, "in", "out", SLEW, OUT_LOAD, corner, Path(workdir) / "path", ("one",), ("zero",),
                              info["header"], loads, probes=nets)
        ref = paths.sta_path(shipped, v, top, "in", "out", SLEW, OUT_LOAD, ("one",), ("zero",),
                             net_loads=loads, stages=kst) if shipped else None
        r = []
        arcs = stage_arcs(text)
        for edge in ("rise", "fall"):
            e = s[edge] / sp[edge] - 1
            tp = table_path(lib, arcs, st[edge], edge, tu, cu)
            x = {"path": top, "launch": edge, "sta_ps": s[edge] * 1e12, "ngspice_ps": sp[edge] * 1e12,
                 "error": e, "ok": abs(e) <= paths.BOUND, "cells": cells_,
                  "stages": stage_rows(cells_, nets, loads, st[edge], sp["nets"][edge], kst.get(edge), tp),
                 "table_ps": sum(d for d, _ in tp) * 1e12, "table_error": sum(d for d, _ in tp) / sp[edge] - 1}
            if ref:
                x["kit_ps"] = ref[edge] * 1e12
                x["kit_error"] = ref[edge] / sp[edge] - 1
            r.append(x)
        print(f"[chains] {top}: " + ", ".join(f"{x['launch']} {x['error']:+.1%}" for x in r), file=sys.stderr)
        return r

    lib = libread.read(lib_path)
    tu, cu = paths._units(lib_path)

    with ThreadPoolExecutor(max_workers=min(n, workers or default_jobs())) as ex:
        rows = [x for r in ex.map(one, draw(cells, n, seed)) for x in r]
    errs = np.array([x["error"] for x in rows])
    out = {"lib": str(lib_path), "corner": corner_name, "seed": seed, "chains": n, "stages": STAGES,
           "wire_ff": WIRE_FF, "slew_ps": SLEW * 1e12, "out_load_ff": OUT_LOAD * 1e15, "bound": paths.BOUND,
           "rows": rows, "median": float(np.median(errs)), "worst": float(errs[np.argmax(np.abs(errs))]),
           "over": int(sum(abs(e) > paths.BOUND for e in errs)), "cells_used": sorted({c for x in rows for c in x["cells"]})}
    tab = np.array([x["table_error"] for x in rows])
    out.update({"table_median": float(np.median(tab)), "table_worst": float(tab[np.argmax(np.abs(tab))])})
    if shipped:
        k = np.array([x["kit_error"] for x in rows])
        out.update({"kit_median": float(np.median(k)), "kit_worst": float(k[np.argmax(np.abs(k))])})
    return out


def stage_arcs(text: str) -> list:
    """[(cell, input pin, {side pin: 0/1})] per stage of a chain's Verilog (side pins on one/zero)."""
    out = []
    for ln in text.splitlines():
        if not ln.startswith("  sg13g2_"):
            continue
        conns = dict(re.findall(r"\.(\w+)\((\w+)\)", ln))
        side = {p: int(n == "one") for p, n in conns.items() if n in ("one", "zero")}
        pin = next(p for p, n in conns.items() if n not in ("one", "zero") and (n == "in" or re.fullmatch(r"n\d+", n))
                   and not _is_output(ln, p))
        out.append((ln.split()[0], pin, side))
    return out


def _is_output(line: str, pin: str) -> bool:
    c = line.split()[0]
    return pin in kinds.classify(kit.get_cell(c)).outputs


def table_path(lib: dict, arcs: list, sta_stages: list, edge: str, tu: float, cu: float) -> list:
    """The path through the library's tables along its own slews: each stage's group chosen by its
    side-input state (the `when` that holds, else the default group), its load the net capacitance
    OpenSTA reports, its input transition the previous stage's table transition (not the worst
    over every arc into the pin, which is what a graph-based STA keeps per pin).  SI in and out:
    [(delay, output transition)]."""
    out, slew, e = [], SLEW, edge
    for (c, pin, side), st in zip(arcs, sta_stages):
        keys = [k for k in lib["arcs"] if k[0] == c and k[2] == pin]
        hit = [k for k in keys if k[3] and when.evaluate(when.parse(k[3]), side)]
        k = hit[0] if hit else next(k for k in keys if k[3] == "")
        sense = lib["sense"][k]
        if sense not in ("positive_unate", "negative_unate"):
            raise EpricError(f"{c} {pin}: no unate group for side state {side}")
        oe = e if sense == "positive_unate" else ("fall" if e == "rise" else "rise")
        tabs = lib["arcs"][k]
        x1, x2 = slew / tu, st["cap"] / cu
        d = libread.interp(tabs[f"cell_{oe}"], x1, x2) * tu
        slew = libread.interp(tabs[f"{oe}_transition"], x1, x2) * tu
        out.append((d, slew))
        e = oe
    return out


def stage_rows(cells_, nets, loads, sta, spice, kit_sta=None, tpath=None) -> list:
    """Per stage: OpenSTA's cell delay and output transition against ngspice's (50 % to 50 % from
    the previous net, 20-80 %), the input transition ngspice saw, the wire load, and the tables
    along the path's own slews."""
    rows, t_prev, s_prev = [], 0.0, SLEW
    for k, (c, n) in enumerate(zip(cells_, nets)):
        t, sl = spice[n]
        a = sta[k]
        if a["inst"] != f"u{k + 1}":
            raise EpricError(f"OpenSTA's path does not pass through u{k + 1} as stage {k + 1} ({a['inst']})")
        row = {"stage": k + 1, "cell": c, "pin": a["pin"], "net": n, "wire_ff": loads.get(n, 0.0) * 1e15,
               "in_slew_ps": s_prev * 1e12, "ngspice_delay_ps": (t - t_prev) * 1e12, "sta_delay_ps": a["delay"] * 1e12,
               "ngspice_slew_ps": sl * 1e12, "sta_slew_ps": a["slew"] * 1e12, "sta_cap_ff": a["cap"] * 1e15,
               "delay_diff_ps": (a["delay"] - (t - t_prev)) * 1e12}
        if tpath:
            row["table_delay_ps"], row["table_slew_ps"] = tpath[k][0] * 1e12, tpath[k][1] * 1e12
        if kit_sta:
            row["kit_delay_ps"] = kit_sta[k]["delay"] * 1e12
            row["kit_slew_ps"] = kit_sta[k]["slew"] * 1e12
        rows.append(row)
        t_prev, s_prev = t, sl
    return rows


def report(data: dict, md: Path, js: Path | None = None):
    rows = data["rows"]
    tab = np.array([x["table_error"] for x in rows])
    L = [f"# Random whole paths ({data['corner']})", "",
         f"`make chains`: {data['chains']} chains of {data['stages']} stages drawn with seed {data['seed']} from "
         f"{len(data['cells_used'])} cells of `{data['lib']}`; each stage entered on a random input in a random "
         f"sensitising state, {data['wire_ff'][0]:g}-{data['wire_ff'][1]:g} fF of wire on every net, a "
         f"{data['slew_ps']:g} ps launch edge, {data['out_load_ff']:g} fF at the end. OpenSTA with our library "
         f"against transistor-level ngspice of the same chain (every net probed); the kit's Liberty through "
         f"OpenSTA beside it; and our tables along the path's own slews (each stage's group chosen by its side "
         f"state, its load the net capacitance OpenSTA reports, its input transition the previous stage's table "
         f"transition).", "",
         f"- OpenSTA + epric: median {data['median']:+.1%}, worst {data['worst']:+.1%}; over the {data['bound']:.0%} "
         f"bound: {data['over']} of {len(rows)} launches"]
    if "kit_median" in data:
        L.append(f"- OpenSTA + the kit's Liberty on the same chains: median {data['kit_median']:+.1%}, "
                 f"worst {data['kit_worst']:+.1%}")
    L.append(f"- epric's tables along the path's own slews: median {np.median(tab):+.1%}, worst "
             f"{tab[np.argmax(np.abs(tab))]:+.1%}")
    L += ["", "OpenSTA keeps one transition per pin and edge, the worst over every timing arc into it: the arcs "
          "of a `when` state that `set_case_analysis` turns off, the arcs from a constant side input and the "
          "other launch's arcs still set it (report_slews), though the arrival follows the enabled arc only. "
          "Behind a non-unate or multi-state cell the next stage then sees a slower input than the circuit "
          "has; the column *worst stage* names the stage where OpenSTA's delay departs most from ngspice, "
          "with the input transition ngspice saw and the one OpenSTA used.", "",
          "| chain | launch | ngspice ps | OpenSTA+epric ps | error | kit error | tables along the path | "
          "worst stage: cell, ngspice / OpenSTA / tables ps, input transition ngspice / OpenSTA ps | cells |",
          "|---|---|---|---|---|---|---|---|---|"]
    for x in rows:
        w = max(x["stages"], key=lambda s: abs(s["delay_diff_ps"]))
        prev = x["stages"][w["stage"] - 2] if w["stage"] > 1 else None
        sta_in = prev["sta_slew_ps"] if prev else data["slew_ps"]
        L.append(f"| {x['path']} | {x['launch']} | {x['ngspice_ps']:.1f} | {x['sta_ps']:.1f} | {x['error']:+.1%} | "
                 f"{x.get('kit_error', float('nan')):+.1%} | {x['table_error']:+.1%} | "
                 f"u{w['stage']} {w['cell'].replace('sg13g2_', '')} {w['ngspice_delay_ps']:.1f} / {w['sta_delay_ps']:.1f} / "
                 f"{w.get('table_delay_ps', float('nan')):.1f}, {w['in_slew_ps']:.0f} / {sta_in:.0f} | "
                 f"{' '.join(c.replace('sg13g2_', '') for c in x['cells'])} |")
    L += ["", "Regenerate: `make chains` (CORNER=..., after `make library`)."]
    atomic_write(Path(md), "\n".join(L) + "\n")
    if js:
        atomic_write(Path(js), json.dumps(_rounded(data), separators=(",", ":")) + "\n")


def _rounded(x):
    """Numbers to 4 decimals (ps, fF, fractions): the report's data, not a waveform dump."""
    if isinstance(x, float):
        return round(x, 4)
    if isinstance(x, dict):
        return {k: _rounded(v) for k, v in x.items()}
    if isinstance(x, (list, tuple)):
        return [_rounded(v) for v in x]
    return x
