"""The transistor-level reference of `epric dcalc`: the netlist's instances (kit subcircuits)
with every SPEF net's R and C, one launch port driven by the characterisation's real input edge,
the other ports tied to their constants; arrival and transition at every pin from ngspice."""
from __future__ import annotations

from pathlib import Path

from epric import EpricError

from epric import kit
from epric.netlist import spef, verilog
from epric.spice.run import fmt, fill, run_deck, template
from epric.checks.heldout import parse_meas

T0 = 100e-12
LEVELS = (("lo", 0.2), ("mid", 0.5), ("hi", 0.8))


def rc_lines(nets) -> str:
    out = []
    for n in nets:
        tag = spef.spice_node(n.name)
        for i, (a, b, r) in enumerate(n.res, 1):
            out.append(f"R{tag}_{i} {spef.spice_node(a)} {spef.spice_node(b)} {fmt(r)}")
        for i, (a, c) in enumerate(n.caps, 1):
            out.append(f"C{tag}_{i} {spef.spice_node(a)} 0 {fmt(c)}")
    return "\n".join(out)


def pin_nodes(nets) -> dict:
    """(instance, pin) -> SPICE node of its SPEF node."""
    out = {}
    for n in nets:
        for k, node, _d in n.conns:
            if k == "I":
                inst, pin = node.rsplit(":", 1)
                out[(inst, pin)] = spef.spice_node(node)
    return out


def simulate(vfile, spef_file, launch, case, slew, corner, workdir, hold, cells_spice=None,
             port_loads=None, header=None) -> dict:
    """{node: {'rise'|'fall': {'t': arrival after the launch's 50 % crossing, 'slew': s}}} for
    every SPEF pin and port that switches, from the launch port's rise and fall edges."""
    from epric.char.waveform import driver_waveform, shape, edge_points
    d = verilog.read_design(vfile)
    s = spef.read(spef_file)
    nets = list(s["nets"].values())
    subs = kit.read_subckts()
    if cells_spice:
        subs.update(kit.read_subckts(cells_spice))
    pn = pin_nodes(nets)
    port_node = {}
    for n in nets:
        for k, node, _d in n.conns:
            if k == "P":
                port_node[node] = spef.spice_node(node)
    for p in d.ports:
        port_node.setdefault(p, verilog.spice_name(d.net(p)))
    inst_txt = verilog.to_spice(vfile, subckts=subs, pin_nodes=pn,
                                rename={n: verilog.spice_name(n) for n in d.nets})
    ties = []
    for p, v in sorted(case.items()):
        ties.append(f"Vtie_{verilog.spice_name(p)} {port_node[p]} 0 {'{vdd}' if v else 0}")
    if header is None:
        header = kit.shipped_info(corner.name)["header"]
    wf = driver_waveform(corner, header)
    shp = shape(wf, slew)
    vin = "PWL(0 0 " + " ".join(edge_points(shp, "rise", "t0", fmt(slew), "vdd") +
                                edge_points(shp, "fall", "t0+hold", fmt(slew), "vdd")) + ")"
    loads = [f"Cport_{verilog.spice_name(p)} {port_node[p]} 0 {fmt(c)}" for p, c in (port_loads or {}).items() if c]
    # every pin and port node, each measured after both launch edges
    nodes = sorted(set(f"{i}:{p}" for (i, p) in pn) | set(port_node) - {launch} - set(case))
    spice_of = {x: (spef.spice_node(x) if ":" in x else port_node[x]) for x in nodes}
    spice_of[launch] = port_node[launch]
    nodes = [launch] + nodes
    meas = []
    for k, x in enumerate(nodes):
        nd = spice_of[x]
        for h, td in ((1, "t0"), (2, "t0+hold")):
            meas.append(f".meas tran epm_{k}_{h}_v0 find v({nd}) at='{td}'")
            for tag, lev in LEVELS:
                meas.append(f".meas tran epm_{k}_{h}_{tag} when v({nd})='{lev}*vdd' cross=1 td='{td}'")
    cells_line = f".include {Path(cells_spice).resolve()}" if cells_spice else "* (kit cells only)"
    tstop = T0 + 2 * hold
    deck = fill(template("dcalc_design.sp"), TOP=d.name, VERILOG=Path(vfile).name, SPEF=Path(spef_file).name,
                CORNER=corner.name, SECTION=corner.section, NETLIST=kit.stdcell_spice(), CELLNET=cells_line,
                TEMP=fmt(corner.temp), VDD=fmt(corner.vdd), T0=fmt(T0), HOLD=fmt(hold), LAUNCH=launch,
                SLEW=fmt(slew), LAUNCHNODE=port_node[launch], VIN=vin, TIES="\n".join(ties),
                INSTANCES=inst_txt, RC=rc_lines(nets), LOADS="\n".join(loads) or "* (none)",
                TSTOP=fmt(tstop), TMAX=fmt(min(20e-12, hold / 200)), MEAS="\n".join(meas))
    f, stdout = run_deck(Path(workdir), f"dcalc_{d.name}.sp", deck)
    m = parse_meas(stdout)
    vdd = corner.vdd
    ref = {}
    for h in (1, 2):
        if f"epm_0_{h}_mid" not in m:
            raise EpricError(f"{f}: the launch port {launch} does not cross 50 % (log {f.with_suffix('.log')})")
        ref[h] = m[f"epm_0_{h}_mid"]
    out = {}
    for k, x in enumerate(nodes):
        got = {}
        for h in (1, 2):
            v0 = m.get(f"epm_{k}_{h}_v0")
            t = {tag: m.get(f"epm_{k}_{h}_{tag}") for tag, _ in LEVELS}
            if v0 is None or any(v is None for v in t.values()):
                continue      # this node does not switch after this launch edge
            got[h] = v0
            edge = "fall" if v0 > vdd / 2 else "rise"
            out.setdefault(x, {})[edge] = {"t": t["mid"] - ref[h], "slew": abs(t["hi"] - t["lo"]),
                                           "launch": "rise" if h == 1 else "fall"}
        if len(got) == 2 and abs(got[1] - got[2]) < 0.5 * vdd:
            raise EpricError(f"{f}: node {x} is at the same level before both launch edges: it has "
                             f"not settled within hold = {hold * 1e12:.0f} ps")
    return {"deck": str(f), "arrivals": out}
