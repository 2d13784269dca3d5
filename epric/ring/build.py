"""Ring oscillators for delay monitoring: Verilog + SPEF + SPICE deck + Liberty of every stage.

Loads after the delay-monitor rings of the reference paper (../shared/refs/000_*, Fig. 2-4,
Table 1):
  std    plain stage (the kit cell)
  npass  an NMOS pass transistor, gate at VDD, in series in every stage net (Fig. 3)
  ppass  a PMOS pass transistor, gate at VSS (the PMOS counterpart the paper describes)
  nrich  the stage's NMOS strength multiplied (parallel devices, m = factor) ("NMOS RICH");
         nrich<F> names the factor F explicitly (nrich16: the paper's 16x), plain nrich is
         Options.rich (4, the paper's 4x)
  prich  the stage's PMOS strength multiplied (Fig. 4 enlarges the PMOS 4x); prich<F> likewise
  moscap every stage net loaded by a MOS capacitor (Fig. 2, "容量"): one sg13_lv_nmos (or
         sg13_lv_pmos) with its gate on the net and source, drain and bulk tied to VSS (VDD)
  tgate  a CMOS transmission gate (NMOS gate at VDD and PMOS gate at VSS, in parallel) in series
         in every stage net ("CMOS Passgate")
A stage that contains more than a kit cell is a cell of its own (epric_<cell>_<load>): one
flattened subcircuit whose pass transistor(s) sit at the stage *input*, in front of the kit cell's
devices.  Around a ring the order inverter -> pass -> inverter -> pass is the same as with the
pass gate at each output, but so every cell output is restored rail to rail and NLDM's 20-80 %
transitions exist (behind an NMOS pass gate the high level stops near VDD - Vtn).  The MOS
capacitor sits on the stage *output* inside the cell, so the cell's own tables carry its
voltage-dependent charge exactly (as a pin capacitance it would be one number for a C(V)).
"""
from __future__ import annotations

import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from epric import EpricError

from epric import kit

from epric.char import logic

from epric.netlist import spef

from epric.netlist import verilog

from epric.kit import wires
from epric.kit import atomic_write, prepare_rundir, sim_env
from epric.spice.run import fmt, fill, template

LOADS = ("std", "npass", "ppass", "nrich", "prich", "moscap", "tgate")
RICH_RE = re.compile(r"^(nrich|prich)([1-9][0-9]*)$")
#: the nine rings of the paper's Table 1, in its row order (nrich/prich are the 4x rings)
PAPER_RINGS = ("nrich16", "prich16", "nrich", "prich", "std", "npass", "ppass", "moscap", "tgate")
ENABLE_CELL = "sg13g2_nand2_1"
SEG_LENGTH = 50e-6     # one pi segment per 50 um, at least MIN_SEG (README: segment study)
MIN_SEG, MAX_SEG = 3, 50
EN_STUB = 1e-6         # the enable net: a 1 um stub
CROSS_EDGES = (8, 9, 10)   # rising/falling edges whose crossing times give per-stage delays


@dataclass
class Options:
    npass_w: float = 0.74e-6   # pass NMOS: the width of inv_1's NMOS
    npass_l: float = 0.13e-6
    ppass_w: float = 1.12e-6   # pass PMOS: the width of inv_1's PMOS
    ppass_l: float = 0.13e-6
    rich: int = 4              # strength factor of plain nrich/prich (the paper's 4x)
    moscap_type: str = "n"     # MOS capacitor: sg13_lv_nmos (s/d/b at VSS) or sg13_lv_pmos (at VDD)
    moscap_w: float = 1.5e-6   # gate area 0.75 um^2: about the stage's own load (see README)
    moscap_l: float = 0.5e-6
    tgate_nw: float = 0.74e-6  # transmission gate: inv_1's NMOS and PMOS widths
    tgate_nl: float = 0.13e-6
    tgate_pw: float = 1.12e-6
    tgate_pl: float = 0.13e-6


def parse_load(load: str, o: Options | None = None):
    """'nrich16' -> ('nrich', 16); 'nrich' -> ('nrich', o.rich); 'std' -> ('std', 1).
    An unknown name is an error listing the known ones."""
    o = o or Options()
    m = RICH_RE.match(load)
    if m:
        f = int(m.group(2))
        if f < 2:
            raise EpricError(f"load '{load}': a rich factor must be >= 2")
        return m.group(1), f
    if load not in LOADS:
        raise EpricError(f"unknown load '{load}' (known: {', '.join(LOADS)}, nrich<F>, prich<F>)")
    return load, (o.rich if load in ("nrich", "prich") else 1)


def load_list(text: str, rich=()) -> list:
    """--load / --rings text -> ring names.  'all' = the seven kinds plus nrich<F>/prich<F> for
    every extra factor F; 'paper' = the paper's nine rings (PAPER_RINGS)."""
    out = []
    for x in (t.strip() for t in text.split(",")):
        if not x:
            continue
        if x == "all":
            out += list(LOADS) + [f"{k}{f}" for f in rich if f != Options.rich for k in ("nrich", "prich")]
        elif x == "paper":
            out += list(PAPER_RINGS)
        else:
            parse_load(x)
            out.append(x)
    if not out:
        raise EpricError(f"no ring named in '{text}'")
    if len(set(out)) != len(out):
        raise EpricError(f"a ring is listed twice: {text}")
    return out


def check_stage_cell(name: str) -> kit.Subckt:
    sub = kit.get_cell(name)
    ins, out, tt = logic.truth_table(sub)
    if len(ins) != 1 or tt != {(0,): 1, (1,): 0}:
        raise EpricError(f"--cell {name} is not an inverting single-input cell "
                         f"(inputs {ins}, truth table {tt})")
    return sub


def _devline(name, kind, d, g, s, b, w, l):
    ext = 0.34e-6  # diffusion length used by the kit's own cells (ad = w * 0.34 um)
    return (f"{name} {d} {g} {s} {b} sg13_lv_{kind}mos w={w * 1e6:.3f}u l={l * 1e9:.2f}n ng=1 "
            f"ad={w * ext:.4g} as={w * ext:.4g} pd={2 * (w + ext):.4g} ps={2 * (w + ext):.4g} m=1")


def derive(sub: kit.Subckt, load: str, ring_pin: str, o: Options):
    """(cell name, subckt text or None) of a stage of kind `load` built on kit cell `sub`;
    ring_pin is the input the ring drives (the pass transistor goes there)."""
    kind, factor = parse_load(load, o)
    if kind == "std":
        return sub.name, None
    name = f"epric_{sub.name.replace('sg13g2_', '')}_{load}"
    ins, outs = logic.pins(sub)
    info = " ".join([f"{p}:I" for p in ins] + [f"{p}:O" for p in outs] + ["VDD:P", "VSS:G"])
    lines = [f".subckt {name} {' '.join(sub.ports)}", f"*.PININFO {info}",
             f"* epric ring stage: {sub.name} with load '{load}' (generated by epric ring)"]
    inner = f"{ring_pin}_int"
    for m in sub.devices:
        d, g, s = (inner if x == ring_pin and kind in ("npass", "ppass", "tgate") else x
                   for x in (m.d, m.g, m.s))
        params = dict(m.params)
        if (kind == "nrich" and m.kind == "n") or (kind == "prich" and m.kind == "p"):
            params["m"] = str(int(float(params.get("m", 1)) * factor))
        ptxt = " ".join(f"{k}={v}" for k, v in params.items())
        lines.append(f"{m.name} {d} {g} {s} {m.b} sg13_lv_{m.kind}mos {ptxt}")
    if kind == "npass":
        lines.append(_devline("XPASS", "n", ring_pin, "VDD", inner, "VSS", o.npass_w, o.npass_l))
    elif kind == "ppass":
        lines.append(_devline("XPASS", "p", ring_pin, "VSS", inner, "VDD", o.ppass_w, o.ppass_l))
    elif kind == "tgate":
        lines.append(_devline("XTGN", "n", ring_pin, "VDD", inner, "VSS", o.tgate_nw, o.tgate_nl))
        lines.append(_devline("XTGP", "p", ring_pin, "VSS", inner, "VDD", o.tgate_pw, o.tgate_pl))
    elif kind == "moscap":
        if o.moscap_type not in ("n", "p"):
            raise EpricError(f"MOS capacitor type '{o.moscap_type}': n or p")
        rail = "VSS" if o.moscap_type == "n" else "VDD"
        out = logic.pins(sub)[1][0]
        lines.append(_devline("XMOSCAP", o.moscap_type, rail, out, rail, rail, o.moscap_w, o.moscap_l))
    lines.append(".ends")
    return name, "\n".join(lines) + "\n"


def wire_tag(wire: str) -> str:
    """'met2:150um' -> 'met2_150um' (file and module names)."""
    import re
    return re.sub(r"[^\w]", "_", wire.strip().replace(".", "p"))


def design_name(load: str, wire: str) -> str:
    """ring_<load>_<wire>: the Verilog module and the stem of every file of one ring."""
    return f"ring_{load}_{wire_tag(wire)}"


def segments(length: float) -> int:
    return max(MIN_SEG, min(MAX_SEG, math.ceil(length / SEG_LENGTH - 1e-9)))


def pi_net(name, drv, load, r_total, c_total, n):
    """An n-segment pi ladder from drv to load: R/n per segment, C/(2n) at each segment end."""
    nodes = [drv] + [f"{name}:{k}" for k in range(1, n)] + [load]
    caps = {x: 0.0 for x in nodes}
    res = []
    for k in range(n):
        res.append((nodes[k], nodes[k + 1], r_total / n))
        caps[nodes[k]] += c_total / (2 * n)
        caps[nodes[k + 1]] += c_total / (2 * n)
    return spef.Net(name, [("I", drv, "O"), ("I", load, "I")], list(caps.items()), res)


@dataclass
class Ring:
    design: str
    folder: Path
    verilog: Path
    spef: Path
    deck: Path
    cells_spice: Path
    cells: list        # cell names used (kit and derived)
    nets: list
    stages: list = None   # [(instance, input pin node, output pin node)] around the ring
    instances: str = ""   # SPICE instance lines of the stages (pins on the RC nodes)
    rc: str = ""          # SPICE R/C lines of every net (the SPEF's pi ladders)
    probe: str = ""       # node whose crossings give the period (the enable stage output)


def build(stages: int, cell: str, load: str, wire: str, out: Path, o: Options | None = None,
          corner=None, nseg: int | None = None) -> Ring:
    o = o or Options()
    if stages < 3 or stages % 2 == 0:
        raise EpricError(f"--stages {stages}: a ring needs an odd number of stages >= 3")
    kind, factor = parse_load(load, o)
    inv = check_stage_cell(cell)
    nand = kit.get_cell(ENABLE_CELL)
    layer, length = wires.parse_wire(wire)
    from epric.kit import Corner
    corner = corner or Corner.get("tt")
    out = Path(out)
    design = design_name(load, wire)
    inv_name, inv_text = derive(inv, load, logic.pins(inv)[0][0], o)
    nand_name, nand_text = derive(nand, load, "A", o)
    derived = [t for t in (inv_text, nand_text) if t]
    cells_spice = out / f"{design}_cells.spice"
    atomic_write(cells_spice, "* epric ring: derived stage cells (generated)\n" + "\n".join(derived))
    # Verilog: derived cells as modules, the ring as structure
    vmods = []
    for sub in (kit.read_subckts(cells_spice).values() if derived else []):
        ins, outp, tt = logic.truth_table(sub)
        func = logic.sop(ins, tt).replace("*", " & ").replace("+", " | ").replace("!", "~")
        # a specify path per input, so that an SDF (epric sdf) annotates every arc in a simulator
        paths = "".join(f"    ({p} => {outp}) = (0, 0);\n" for p in ins)
        vmods.append(f"module {sub.name} ({', '.join(f'input {p}' for p in ins)}, output {outp});\n"
                     f"  assign {outp} = {func};\n  specify\n{paths}  endspecify\nendmodule\n")
    atomic_write(out / f"{design}_cells.v", "// epric ring: derived stage cells (generated), each with a specify "
                 "block for SDF back-annotation\n" + "\n".join(vmods))
    nets = ["n0"] + [f"n{k}" for k in range(1, stages)]
    inv_in, inv_out = logic.pins(inv)[0][0], logic.pins(inv)[1][0]
    insts = [(nand_name, "u0", {"A": nets[-1], "B": "en", "Y": nets[0]})]
    for k in range(1, stages):
        insts.append((inv_name, f"u{k}", {inv_in: nets[k - 1], inv_out: nets[k]}))
    V = [f"// epric ring: {stages} stages: {stages - 1} x {inv_name} and the enable stage {nand_name} (u0); "
         f"wire {wire} on every stage net", f"module {design} (input en);",
         "  wire " + ", ".join(nets) + ";"]
    for c, i, conns in insts:
        V.append(f"  {c} {i} (" + ", ".join(f".{p}({n})" for p, n in conns.items()) + ");")
    V.append("endmodule")
    vfile = out / f"{design}.v"
    atomic_write(vfile, "\n".join(V) + "\n")
    # parasitics: net nk from its driver pin to its load pin
    drv = {n: f"{i}:{p}" for c, i, conns in insts for p, n in conns.items()
           if p == ("Y" if c == nand_name else inv_out)}
    ld = {n: f"{i}:{p}" for c, i, conns in insts for p, n in conns.items()
          if n in nets and f"{i}:{p}" != drv.get(n)}
    nseg = nseg or segments(length)
    R, C = layer.r_per_m * length, layer.c_per_m * length
    pnets = [pi_net(n, drv[n], ld[n], R, C, nseg) for n in nets]
    # the enable input: a 1 um stub of the same layer, so that every net is annotated
    en = pi_net("en", "en", "u0:B", layer.r_per_m * EN_STUB, layer.c_per_m * EN_STUB, 1)
    en.conns = [("P", "en", "I"), ("I", "u0:B", "I")]
    sfile = out / f"{design}.spef"
    spef.write(sfile, design, [("en", "I")], pnets + [en],
               comment=f"epric ring: {layer.layer} {length * 1e6:g} um per stage net, {nseg} pi segments\n"
                       f"R {layer.r_per_m * 1e-6:.6g} ohm/um, C {layer.c_per_m * 1e-6 * 1e15:.6g} fF/um from {layer.source}")
    # SPICE deck: same instances, pins on the RC network's nodes
    pin_nodes = {}
    for n in pnets + [en]:
        for k, node, d in n.conns:
            if k == "I":
                inst, pin = node.split(":")
                pin_nodes[(inst, pin)] = spef.spice_node(node)
    subs = {**kit.read_subckts(), **(kit.read_subckts(cells_spice) if derived else {})}
    inst_txt = verilog.to_spice(vfile, subckts=subs, pin_nodes=pin_nodes)
    rc = []
    for n in pnets + [en]:
        for i, (a, b, r) in enumerate(n.res, 1):
            rc.append(f"R{spef.spice_node(n.name)}_{i} {spef.spice_node(a)} {spef.spice_node(b)} {fmt(r)}")
        for i, (a, c) in enumerate(n.caps, 1):
            rc.append(f"C{spef.spice_node(n.name)}_{i} {spef.spice_node(a)} 0 {fmt(c)}")
    probe = spef.spice_node(drv[nets[0]])
    # stage k: input pin node (end of the net into it) and output pin node (start of its net)
    stage_nodes = []
    for c, i, conns in insts:
        ip = "A" if c == nand_name else inv_in
        op = "Y" if c == nand_name else inv_out
        stage_nodes.append((i, spef.spice_node(f"{i}:{ip}"), spef.spice_node(f"{i}:{op}")))
    cross = []
    for _, a, b in stage_nodes:
        for node in (a, b):
            for k in CROSS_EDGES:
                cross.append(f".meas tran xr_{node}_{k} when v({node})='vdd/2' rise={k}")
                cross.append(f".meas tran xf_{node}_{k} when v({node})='vdd/2' fall={k}")
        # 20 % and 80 % crossings of one rising and one falling edge at each stage input: its slews
        k = CROSS_EDGES[0]
        for tag, lev, kind in (("lr", 0.2, "rise"), ("hr", 0.8, "rise"), ("lf", 0.2, "fall"), ("hf", 0.8, "fall")):
            cross.append(f".meas tran {tag}_{a}_{k} when v({a})='{lev}*vdd' {kind}={k}")
    # generous run length: 17 periods of a pessimistic stage delay (checked by the measures)
    t_stage = 150e-12 * (1 + (factor if kind in ("nrich", "prich") else 1)
                         + (4 if kind in ("moscap", "tgate") else 0)) + 3 * R * C + 10e3 * C
    k1, k2 = 5, 15
    tstop = (k2 + 2) * 2 * stages * t_stage + 200e-12
    deck = fill(template("ring.sp"), STAGES=stages, DESIGN=design, LOAD=load, WIRE=wire,
                CORNER=corner.name, SECTION=corner.section, KITNET=kit.stdcell_spice(),
                CELLNET=cells_spice.name if derived else kit.stdcell_spice(),
                TEMP=fmt(corner.temp), VDD=fmt(corner.vdd), INSTANCES=inst_txt, RC="\n".join(rc),
                TSTOP=fmt(tstop), TWIN=fmt(tstop / 2), TMAX=fmt(min(5e-12, t_stage / 20)),
                PROBE=probe, K1=k1, K2=k2, CROSS="\n".join(cross))
    dfile = out / f"{design}.sp"
    prepare_rundir(out)
    atomic_write(dfile, deck)
    cells = sorted({c for c, _, _ in insts})
    return Ring(design, out, vfile, sfile, dfile, cells_spice, cells, pnets + [en], stage_nodes,
                inst_txt, "\n".join(rc), probe)


def simulate(deck: Path, vdd=1.2) -> dict:
    """Run the ring deck; {'freq': Hz, 'period': s}.  No oscillation is an error."""
    from epric.checks.heldout import parse_meas
    prepare_rundir(deck.parent)
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=sim_env(),
                       capture_output=True, text=True)
    atomic_write(deck.with_suffix(".log"), p.stdout + p.stderr)
    m = parse_meas(p.stdout)
    if p.returncode:
        raise EpricError(f"ngspice failed on {deck} (exit {p.returncode}); log {deck.with_suffix('.log')}")
    if "period" not in m or m.get("period", 0) <= 0:
        raise EpricError(f"ring {deck.name} does not oscillate (no periodic crossings within the run); "
                         f"log {deck.with_suffix('.log')}")
    if m["vmax"] - m["vmin"] < 0.8 * vdd:
        raise EpricError(f"ring {deck.name}: swing {m['vmax'] - m['vmin']:.3f} V < 80 % of VDD: "
                         "not a full oscillation")
    return {"freq": m["freq"], "period": m["period"], "cross": {k: v for k, v in m.items()
                                                                if k.startswith(("xr_", "xf_"))},
            "levels": {k: v for k, v in m.items() if k.startswith(("lr_", "hr_", "lf_", "hf_"))}}


def stage_input_slews(sim: dict, stages: list) -> dict:
    """{instance: {'rise': s, 'fall': s}}: the 20-80 % time of the rising and falling edge at each
    stage's input pin (stages: [(instance, input node)])."""
    x, k = sim["levels"], CROSS_EDGES[0]
    out = {}
    for inst, node in stages:
        n = node.lower()
        try:
            out[inst] = {"rise": x[f"hr_{n}_{k}"] - x[f"lr_{n}_{k}"], "fall": x[f"lf_{n}_{k}"] - x[f"hf_{n}_{k}"]}
        except KeyError:
            raise EpricError(f"ring deck: 20/80 % crossings missing at {node}")
    return out


def stage_delays(sim: dict, stages: list) -> list:
    """Per stage (input pin to the next stage's input pin, i.e. gate + wire), for the stage
    output rising and falling: [{'inst', 'rise', 'fall', 'gate_rise', 'gate_fall'}] in s."""
    x = sim["cross"]

    def times(kind, node):
        ts = sorted(v for k, v in x.items() if k.startswith(f"{kind}_{node.lower()}_"))
        if len(ts) < len(CROSS_EDGES):
            raise EpricError(f"crossing times missing at node {node}")
        return ts

    def after(ts, t):
        later = [u for u in ts if u > t]
        if not later:
            raise EpricError("no following crossing within the measured edges")
        return later[0] - t

    out = []
    n = len(stages)
    for k, (inst, a, b) in enumerate(stages):
        nxt = stages[(k + 1) % n][1]
        # inverting stage: input falls -> output rises (and the next input rises)
        tin_f, tin_r = times("xf", a)[0], times("xr", a)[0]
        out.append({"inst": inst,
                    "rise": after(times("xr", nxt), tin_f), "fall": after(times("xf", nxt), tin_r),
                    "gate_rise": after(times("xr", b), tin_f), "gate_fall": after(times("xf", b), tin_r)})
    return out


def characterise_cells(ring: Ring, out_lib: Path, corner, work: Path, workers=None):
    """Liberty for every cell of the ring (kit cells from the kit netlist, derived cells from
    epric_cells.spice on their base cell's grid); returns the merged library path."""
    from epric.char import combinational as char
    from epric.liberty import write as liberty
    plans = []
    for c in ring.cells:
        if c.startswith("epric_"):
            base = "sg13g2_" + c[len("epric_"):].rsplit("_", 1)[0]
            plan = char.Plan(c, corner, work, ring.cells_spice, work / "cache", grid_cell=base)
        else:
            plan = char.Plan(c, corner, work, None, work / "cache")
        dst = out_lib / corner.name / f"{c}.lib"
        if liberty.read_key(dst) != plan.key:
            plans.append((plan, dst))
    char.run_plans(plans, workers, f"{ring.design}_{corner.name}", f"ring cells {corner.name}")
    info = kit.shipped_info(corner.name, work / "cache")
    merged = ring.folder / f"{ring.design}_{corner.name}.lib"
    liberty.merge([out_lib / corner.name / f"{c}.lib" for c in ring.cells], merged,
                  f"{ring.design}_{corner.name}", info)
    return merged
