"""Whole paths drawn at random from the library: chains of single-output cells (combinational and
three-state with the enable on), each stage entered on a random input in a random sensitising
state (side inputs tied through the ports `one`/`zero`), a random wire capacitance on every net.
OpenSTA with the library against transistor-level ngspice of the same chain, both launch edges;
the kit's own Liberty through OpenSTA on the same chains beside it.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import numpy as np

from epric import EpricError, kit
from epric.char import kinds, logic
from epric.checks import paths
from epric.kit import atomic_write
from epric.liberty import read as libread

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
        r = paths.check_path(lib_path, v, "in", "out", SLEW, OUT_LOAD, corner, Path(workdir) / "path",
                             ("one",), ("zero",), info["header"], loads)
        ref = paths.sta_path(shipped, v, top, "in", "out", SLEW, OUT_LOAD, ("one",), ("zero",),
                             net_loads=loads) if shipped else None
        for x in r:
            x["cells"] = [ln.split()[0] for ln in text.splitlines() if ln.startswith("  sg13g2_")]
            if ref:
                x["kit_ps"] = ref[x["launch"]] * 1e12
                x["kit_error"] = ref[x["launch"]] / (x["ngspice_ps"] * 1e-12) - 1
        print(f"[chains] {top}: " + ", ".join(f"{x['launch']} {x['error']:+.1%}" for x in r), file=sys.stderr)
        return r

    with ThreadPoolExecutor(max_workers=min(n, workers or default_jobs())) as ex:
        rows = [x for r in ex.map(one, draw(cells, n, seed)) for x in r]
    errs = np.array([x["error"] for x in rows])
    out = {"lib": str(lib_path), "corner": corner_name, "seed": seed, "chains": n, "stages": STAGES,
           "wire_ff": WIRE_FF, "slew_ps": SLEW * 1e12, "out_load_ff": OUT_LOAD * 1e15, "bound": paths.BOUND,
           "rows": rows, "median": float(np.median(errs)), "worst": float(errs[np.argmax(np.abs(errs))]),
           "over": int(sum(abs(e) > paths.BOUND for e in errs)), "cells_used": sorted({c for x in rows for c in x["cells"]})}
    if shipped:
        k = np.array([x["kit_error"] for x in rows])
        out.update({"kit_median": float(np.median(k)), "kit_worst": float(k[np.argmax(np.abs(k))])})
    return out


def report(data: dict, md: Path, js: Path | None = None):
    L = [f"# Random whole paths ({data['corner']})", "",
         f"`make chains`: {data['chains']} chains of {data['stages']} stages drawn with seed {data['seed']} from "
         f"{len(data['cells_used'])} cells of `{data['lib']}`; each stage entered on a random input in a random "
         f"sensitising state, {data['wire_ff'][0]:g}-{data['wire_ff'][1]:g} fF of wire on every net, a "
         f"{data['slew_ps']:g} ps launch edge, {data['out_load_ff']:g} fF at the end. OpenSTA with our library "
         f"against transistor-level ngspice of the same chain; the kit's Liberty through OpenSTA beside it.", "",
         f"- epric: median {data['median']:+.1%}, worst {data['worst']:+.1%}; over the {data['bound']:.0%} "
         f"bound: {data['over']} of {len(data['rows'])} launches"]
    if "kit_median" in data:
        L.append(f"- the kit's Liberty on the same chains: median {data['kit_median']:+.1%}, worst {data['kit_worst']:+.1%}")
    L += ["", "| chain | launch | ngspice ps | epric ps | error | kit ps | kit error | cells |", "|---|---|---|---|---|---|---|---|"]
    for x in data["rows"]:
        L.append(f"| {x['path']} | {x['launch']} | {x['ngspice_ps']:.1f} | {x['sta_ps']:.1f} | {x['error']:+.1%} | "
                 f"{x.get('kit_ps', float('nan')):.1f} | {x.get('kit_error', float('nan')):+.1%} | "
                 f"{' '.join(c.replace('sg13g2_', '') for c in x['cells'])} |")
    atomic_write(Path(md), "\n".join(L) + "\n")
    if js:
        atomic_write(Path(js), json.dumps(data, indent=1))
