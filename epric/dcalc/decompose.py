"""Where a stage's delay error comes from, measured: each stage of a netlist or ring is rebuilt in
ngspice on its own and the difference to the transistor-level run of the whole design is split
into four parts, each the ratio of two runs that differ in one thing only:

  shape      the stage's transistors, wire and transistor receivers, driven by the
             characterisation's tuned input edge at the input slew ngspice measured there,
             against the whole design (the real input edge)       -> the input-edge shape
  receiver   the same with every receiver a capacitor of its Liberty rise/fall_capacitance,
             against transistor receivers                          -> receiver capacitance
  driver     the Thevenin ramp + rd fitted to the driver's NLDM tables at that input slew,
             into the same RC tree and capacitors (playback.py), against the previous run
                                                                   -> NLDM, Ceff and driver model
  rest       epric's --wire model (its own propagated input slew, moment matching) against
             the driver playback                                   -> slew propagation, reduction
The four factors multiply to epric's error against ngspice.  Receivers' own outputs are left
open; their side inputs and the stage's are tied to the constants the netlist gives them.
"""
from __future__ import annotations

from pathlib import Path

from epric import EpricError

from epric import kit
from epric.netlist import spef
from epric.spice.run import fmt, fill, run_deck, template
from epric.checks.heldout import parse_meas

T0 = 100e-12


def _node(prefix, node):
    return f"{prefix}_{spef.spice_node(node)}"


def _rc(prefix, net, skip_pins=(), extra=()):
    out = []
    for i, (a, b, r) in enumerate(net.res, 1):
        out.append(f"R{prefix}_{spef.spice_node(net.name)}_{i} {_node(prefix, a)} {_node(prefix, b)} {fmt(r)}")
    for i, (a, c) in enumerate(net.caps, 1):
        out.append(f"C{prefix}_{spef.spice_node(net.name)}_{i} {_node(prefix, a)} 0 {fmt(c)}")
    for i, (a, c) in enumerate(extra, 1):
        out.append(f"C{prefix}_{spef.spice_node(net.name)}_x{i} {_node(prefix, a)} 0 {fmt(c)}")
    return out


def _inst(prefix, inst, cell, sub, pins: dict, ties: dict):
    """X line of one instance: pins {pin: node}, ties {pin: 0/1}; other outputs open."""
    nodes = []
    for p in sub.ports:
        if p in ("VDD", "VSS"):
            nodes.append(p)
        elif p in pins:
            nodes.append(pins[p])
        elif p in ties:
            nodes.append("VDD" if ties[p] else "VSS")
        else:
            nodes.append(f"{prefix}_open_{spef.spice_node(inst)}_{p}")
    return f"X{prefix}_{spef.spice_node(inst)} {' '.join(nodes)} {cell}"


def run(specs: list, corner, workdir: Path, name: str, cells_spice=None, header=None) -> dict:
    """specs: [{'key', 'inst', 'cell', 'in_pin', 'out_pin', 'ties', 'net': spef.Net,
    'sinks': [{'node', 'inst', 'cell', 'pin', 'ties', 'cap': {'rise': F, 'fall': F},
    'out_pin', 'out_net': spef.Net or None, 'out_caps': [(node, F)]}], 'slew': {'rise': s, 'fall': s}}]
    -> {key: {'tuned': {(sink node, out edge): s}, 'lumped': {...}}}: stage delays (input 50 % ->
    sink 50 %) with the tuned input edge, receivers as transistors and as capacitors."""
    from epric.char.waveform import driver_waveform, shape, edge_points
    subs = kit.read_subckts()
    if cells_spice:
        subs.update(kit.read_subckts(cells_spice))
    if header is None:
        header = kit.shipped_info(corner.name)["header"]
    wf = driver_waveform(corner, header)
    hold = max(3e-9, 10 * max(max(s["slew"].values()) for s in specs))
    lines, meas, keys = [], [], []
    for k, sp in enumerate(specs):
        for copy in ("r", "lr", "lf"):
            pre = f"k{k}{copy}"
            vin = f"{pre}_in"
            pts = (edge_points(shape(wf, sp["slew"]["rise"]), "rise", "t0", fmt(sp["slew"]["rise"]), "vdd") +
                   edge_points(shape(wf, sp["slew"]["fall"]), "fall", "t0+hold", fmt(sp["slew"]["fall"]), "vdd"))
            lines.append(f"V{pre}_in {vin} 0 PWL(0 0 {' '.join(pts)})")
            drv_node = _node(pre, sp["net"].driver)
            lines.append(_inst(pre, sp["inst"], sp["cell"], subs[sp["cell"]],
                               {sp["in_pin"]: vin, sp["out_pin"]: drv_node}, sp["ties"]))
            extra = []
            for s in sp["sinks"]:
                if copy == "r" and s.get("inst"):
                    pins = {s["pin"]: _node(pre, s["node"])}
                    if s.get("out_net") is not None:
                        pins[s["out_pin"]] = _node(pre, s["out_net"].driver)
                        lines += _rc(pre, s["out_net"], extra=s.get("out_caps", ()))
                    lines.append(_inst(pre, s["inst"], s["cell"], subs[s["cell"]], pins, s["ties"]))
                elif copy != "r":
                    extra.append((s["node"], s["cap"]["rise" if copy == "lr" else "fall"]))
            lines += _rc(pre, sp["net"], extra=extra)
            meas.append(f".meas tran epm_{k}{copy}_in_1 when v({vin})='0.5*vdd' cross=1 td='t0'")
            meas.append(f".meas tran epm_{k}{copy}_in_2 when v({vin})='0.5*vdd' cross=1 td='t0+hold'")
            for j, s in enumerate(sp["sinks"]):
                for h in (1, 2):
                    meas.append(f".meas tran epm_{k}{copy}_s{j}_{h} when v({_node(pre, s['node'])})='0.5*vdd' "
                                f"cross=1 td='{'t0' if h == 1 else 't0+hold'}'")
                    meas.append(f".meas tran epm_{k}{copy}_v{j}_{h} find v({_node(pre, s['node'])}) "
                                f"at='{'t0' if h == 1 else 't0+hold'}'")
        keys.append(sp["key"])
    cells_line = f".include {Path(cells_spice).resolve()}" if cells_spice else "* (kit cells only)"
    deck = fill(template("dcalc_stages.sp"), NAME=name, CORNER=corner.name, SECTION=corner.section,
                NETLIST=kit.stdcell_spice(), CELLNET=cells_line, TEMP=fmt(corner.temp), VDD=fmt(corner.vdd),
                T0=fmt(T0), HOLD=fmt(hold), CIRCUITS="\n".join(lines), TSTOP=fmt(T0 + 2 * hold),
                TMAX=fmt(min(20e-12, hold / 200)), MEAS="\n".join(meas))
    f, stdout = run_deck(Path(workdir), f"stages_{name}.sp", deck)
    m = parse_meas(stdout)
    out = {}
    vdd = corner.vdd
    for k, sp in enumerate(specs):
        res = {"tuned": {}, "lumped": {}}
        for copy in ("r", "lr", "lf"):
            for j, s in enumerate(sp["sinks"]):
                for h in (1, 2):
                    t_in = m.get(f"epm_{k}{copy}_in_{h}")
                    t_s = m.get(f"epm_{k}{copy}_s{j}_{h}")
                    v0 = m.get(f"epm_{k}{copy}_v{j}_{h}")
                    if t_in is None or t_s is None or v0 is None:
                        raise EpricError(f"{f}: stage {sp['key']} sink {s['node']} does not switch (log {f.with_suffix('.log')})")
                    edge = "fall" if v0 > vdd / 2 else "rise"
                    if copy == "r":
                        res["tuned"][(s["node"], edge)] = t_s - t_in
                    elif (copy == "lr") == (edge == "rise"):
                        res["lumped"][(s["node"], edge)] = t_s - t_in
        out[sp["key"]] = res
    return {"deck": str(f), "stages": out}


def design_specs(cmp, lib_files) -> list:
    """Stage specs of a `design.run` result (every stage instance, its chosen input arc)."""
    from epric.dcalc import engine
    from epric.netlist import verilog
    d, lib, _s, nets = engine.read(cmp["verilog"], cmp["spef"], lib_files, check=False)
    insts = {i.name: i for i in d.insts}
    const = cmp["results"][cmp["primary"]]["constants"]
    out_net = {}
    for ni in nets.values():
        if ni.driver and ":" in ni.driver:
            out_net[ni.driver] = ni

    def ties(i, skip):
        t = {}
        for p in lib.inputs(i.cell):
            if p == skip:
                continue
            n = i.conns.get(p)
            v = 0 if n == verilog.CONST0 else 1 if n == verilog.CONST1 else const.get(n)
            if v is None:
                raise EpricError(f"stage {i.name}: side input {p} is not constant; cannot rebuild the stage alone")
            t[p] = v
        return t

    ng = cmp["arrivals"]["ngspice"]
    specs, seen = [], set()
    for st in cmp["results"][cmp["primary"]]["stages"]:
        key = (st["inst"], st["out_pin"])
        if key in seen:
            continue
        seen.add(key)
        i = insts[st["inst"]]
        ni = nets[st["net"]]
        inp = f"{st['inst']}:{st['in_pin']}"
        slew = {e: ng[inp][e]["slew"] for e in ("rise", "fall") if e in ng.get(inp, {})}
        if len(slew) != 2:
            raise EpricError(f"ngspice: {inp} does not switch both ways")
        sinks = []
        for sk in ni.sinks:
            if ":" not in sk:
                sinks.append({"node": sk, "inst": None, "cap": {"rise": 0.0, "fall": 0.0}})
                continue
            si, sp = sk.rsplit(":", 1)
            j = insts[si]
            o = lib.outputs(j.cell)[0]
            on = out_net.get(f"{si}:{o}")
            sinks.append({"node": sk, "inst": si, "cell": j.cell, "pin": sp, "ties": ties(j, sp),
                          "cap": {e: lib.pin_cap(j.cell, sp, e) for e in ("rise", "fall")}, "out_pin": o,
                          "out_net": on.spef if on is not None and on.spef is not None else None,
                          "out_caps": [(x, lib.pin_cap(insts[x.rsplit(":", 1)[0]].cell, x.rsplit(":", 1)[1]))
                                       for x in (on.sinks if on is not None else []) if ":" in x]})
        specs.append({"key": key, "inst": st["inst"], "cell": i.cell, "in_pin": st["in_pin"],
                      "out_pin": st["out_pin"], "ties": ties(i, st["in_pin"]), "net": ni.spef,
                      "sinks": sinks, "slew": slew})
    return specs


def ring_specs(stages, lib, input_slews, en_port="en") -> list:
    """Stage specs of a ring (engine.ring_stages): the enable input tied high."""
    from epric.netlist import verilog  # noqa: F401
    by_inst = {st.inst: st for st in stages}
    specs = []
    for st in stages:
        nxt = by_inst[st.load_inst]
        sink = {"node": f"{st.load_inst}:{st.load_pin}", "inst": st.load_inst, "cell": st.load_cell,
                "pin": st.load_pin, "ties": {p: 1 for p in lib.inputs(st.load_cell) if p != st.load_pin},
                "cap": {e: lib.pin_cap(st.load_cell, st.load_pin, e) for e in ("rise", "fall")},
                "out_pin": nxt.out_pin, "out_net": nxt.net,
                "out_caps": [(f"{nxt.load_inst}:{nxt.load_pin}", lib.pin_cap(nxt.load_cell, nxt.load_pin))]}
        specs.append({"key": st.inst, "inst": st.inst, "cell": st.cell, "in_pin": st.in_pin,
                      "out_pin": st.out_pin, "ties": {p: 1 for p in lib.inputs(st.cell) if p != st.in_pin},
                      "net": st.net, "sinks": [sink], "slew": dict(input_slews[st.inst])})
    return specs
