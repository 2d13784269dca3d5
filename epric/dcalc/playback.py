"""Playback of the delay calculator's driver model in ngspice (issue 21): for every stage, the
Thevenin ramp + resistor that dmp.py fits to the driver's NLDM tables drives (a) the net's whole
RC tree and (b) its pi model, in ngspice with no transistor; the sinks' 50 % times against the
transistor-level stage are the error the driver model alone makes (no moment matching, no slew
propagation: the source is fitted at the input slew ngspice itself measured at the stage input).
"""
from __future__ import annotations

from pathlib import Path

from epric import EpricError

from epric.spice import run as spice_run
from epric.spice.run import fmt, fill, template
from epric.checks.heldout import parse_meas
from epric.dcalc import dmp, engine, rc

TOFF = 2e-9


def _name(x):
    import re
    return re.sub(r"[^\w]", "_", x)


def circuit(k, tree, model, vdd):
    """SPICE lines of circuit k: the source into the full tree and into its pi; nodes by name."""
    t0, dt, rd = model["t0"], model["dt"], model["rd"]
    start = TOFF + t0
    if start <= 0:
        raise EpricError(f"playback: source start {t0 * 1e12:.1f} ps before the offset; raise TOFF")
    L = [f"* circuit {k}: {model['what']}",
         f"Vk{k}t k{k}_ts 0 PWL(0 0 {fmt(start)} 0 {fmt(start + dt)} {fmt(vdd)})",
         f"Rk{k}td k{k}_ts k{k}_t_{_name(tree.root)} {fmt(rd)}"]
    for n, (p, r) in tree.parent.items():
        L.append(f"Rk{k}t_{_name(n)} k{k}_t_{_name(p)} k{k}_t_{_name(n)} {fmt(r)}")
    for n, c in tree.cap.items():
        if c > 0:
            L.append(f"Ck{k}t_{_name(n)} k{k}_t_{_name(n)} 0 {fmt(c)}")
    cn, r, cf = model["pi"]
    L += [f"Vk{k}p k{k}_ps 0 PWL(0 0 {fmt(start)} 0 {fmt(start + dt)} {fmt(vdd)})",
          f"Rk{k}pd k{k}_ps k{k}_p_near {fmt(rd)}",
          f"Ck{k}pn k{k}_p_near 0 {fmt(max(cn, 1e-21))}"]
    if r > 0 and cf > 0:
        L += [f"Rk{k}pr k{k}_p_near k{k}_p_far {fmt(r)}", f"Ck{k}pf k{k}_p_far 0 {fmt(cf)}"]
    return L


def run_deck(circuits, meas_nodes, vdd, tstop, workdir: Path, name: str) -> dict:
    """meas_nodes: [(key, spice node)] -> {key: (t20, t50, t80) - TOFF}."""
    meas = []
    for i, (_key, node) in enumerate(meas_nodes):
        for tag, lev in (("lo", 0.2), ("mid", 0.5), ("hi", 0.8)):
            meas.append(f".meas tran epm_{i}_{tag} when v({node})='{lev}*vdd' cross=1")
    deck = fill(template("dcalc_playback.sp"), VDD=fmt(vdd), TOFF=fmt(TOFF), CIRCUITS="\n".join(circuits),
                TSTOP=fmt(TOFF + tstop), TMAX=fmt(max(1e-12, tstop / 2000)), MEAS="\n".join(meas))
    f, stdout = spice_run.run_deck(Path(workdir), f"{name}.sp", deck)
    m = parse_meas(stdout)
    out = {}
    for i, (key, _node) in enumerate(meas_nodes):
        vals = [m.get(f"epm_{i}_{t}") for t in ("lo", "mid", "hi")]
        if any(v is None for v in vals):
            raise EpricError(f"playback {f}: node {_node} never crossed its levels")
        out[key] = tuple(v - TOFF for v in vals)
    return out


def fit(tree, drv, lib):
    y1, y2, y3 = rc.admittance(tree, 3)
    pi = rc.pi_model(y1, y2, y3)
    d = dmp.solve(*pi, drv.delay_at, drv.slew_at, lib.lo, lib.hi, lib.mid)
    return {**d, "pi": pi}


def design_playback(cmp: dict, lib_files, corner, workdir) -> dict:
    """Per (instance, edge): the driver model refitted at ngspice's input slew, played back."""
    d, lib, _s, nets = engine.read(cmp["verilog"], cmp["spef"], lib_files, check=False)
    cells = {i.name: i.cell for i in d.insts}
    circuits, meas, info = [], [], {}
    seen = set()
    for row in cmp["rows"]:
        key = (row["inst"], row["edge"])
        if key in seen:
            continue
        seen.add(key)
        st = next(s for s in cmp["results"][cmp["primary"]]["stages"]
                  if s["inst"] == row["inst"] and s["edge"] == row["edge"])
        s_in = row_input_slew(cmp, row)
        ni = nets[st["net"]]
        caps = {x: (lib.pin_cap(cells[x.rsplit(':', 1)[0]], x.rsplit(':', 1)[1], row["edge"]) if ":" in x else 0.0)
                for x in ni.sinks}
        tree = engine.net_tree(ni.spef, caps)
        when = "" if not st["group"].startswith("when ") else st["group"][5:].split(" / ")[0]
        drv = lib.driver(st["cell"], st["out_pin"], st["in_pin"], when, row["edge"], s_in)
        model = fit(tree, drv, lib)
        k = len(info)
        model["what"] = f"{row['inst']} {row['edge']} (input slew {s_in * 1e12:.1f} ps)"
        circuits += circuit(k, tree, model, corner.vdd)
        meas.append(((key, "drv"), f"k{k}_t_{_name(tree.root)}"))
        meas.append(((key, "pi"), f"k{k}_p_near"))
        for x in ni.sinks:
            meas.append(((key, x), f"k{k}_t_{_name(x)}"))
        info[key] = {"slew_in": s_in, "rd": model["rd"], "t0": model["t0"], "dt": model["dt"],
                     "ceff": model["ceff"], "pi": model["pi"], "sinks": ni.sinks,
                     "tau": model["rd"] * tree.total_cap + max(rc.elmore(tree).values())}
    if not circuits:
        return {"stages": {}}
    horizon = max(v["t0"] + v["dt"] + 10 * v["tau"] for v in info.values())
    got = run_deck(circuits, meas, corner.vdd, horizon, Path(workdir), f"playback_{cmp['design']}")
    out = {}
    for key, v in info.items():
        out[key] = {**v, "gate_tree": got[(key, "drv")][1], "gate_pi": got[(key, "pi")][1],
                    "slew_pi": got[(key, "pi")][2] - got[(key, "pi")][0],
                    "sinks": {x: got[(key, x)][1] for x in v["sinks"]},
                    "sink_slews": {x: got[(key, x)][2] - got[(key, x)][0] for x in v["sinks"]}}
    return {"stages": out}


def row_input_slew(cmp, row):
    """ngspice's transition at the stage's input pin for the row's input edge."""
    for r in cmp["rows"]:
        if r["sink"] == row["in_pin"] and r["edge"] == row["in_edge"] and r.get("ngspice"):
            return r["ngspice"]["slew"]
    # the input pin is driven by a port (no stage row ends there): the launch slew at the pin
    return cmp["ngspice_arrivals"][row["in_pin"]][row["in_edge"]]["slew"]


def ring_playback(cmp: dict, stages, lib_files, workdir, vdd) -> dict:
    """Per ring stage and output edge: the driver model refitted at ngspice's input slew, into the
    stage net (full tree and pi), against the ring's own transistor-level stage delay."""
    lib = engine.load_libs(lib_files)
    slews = cmp["input_slews"]
    ref = {d["inst"]: d for d in cmp["results"]["ngspice"]["stages"]}
    circuits, meas, info = [], [], {}
    for st in stages:
        load = f"{st.load_inst}:{st.load_pin}"
        for e in ("rise", "fall"):
            s_in = slews[st.inst][engine.FLIP[e]]           # an inverting stage: out rise <- in fall
            tree = engine.net_tree(st.net, {load: lib.pin_cap(st.load_cell, st.load_pin, e)})
            model = fit(tree, lib.driver(st.cell, st.out_pin, st.in_pin, "", e, s_in), lib)
            k = len(info)
            model["what"] = f"{st.inst} {e} (input slew {s_in * 1e12:.1f} ps)"
            circuits += circuit(k, tree, model, vdd)
            meas += [((st.inst, e, "drv"), f"k{k}_t_{_name(tree.root)}"), ((st.inst, e, "pi"), f"k{k}_p_near"),
                     ((st.inst, e, "load"), f"k{k}_t_{_name(load)}")]
            info[(st.inst, e)] = {"slew_in": s_in, "rd": model["rd"], "t0": model["t0"], "dt": model["dt"],
                                  "ceff": model["ceff"],
                                  "tau": model["rd"] * tree.total_cap + max(rc.elmore(tree).values())}
    horizon = max(v["t0"] + v["dt"] + 10 * v["tau"] for v in info.values())
    got = run_deck(circuits, meas, vdd, horizon, Path(workdir), f"playback_{cmp['design']}")
    out = {}
    for st in stages:
        d = {"inst": st.inst}
        for e in ("rise", "fall"):
            v = info[(st.inst, e)]
            stage = got[(st.inst, e, "load")][1]
            gate = got[(st.inst, e, "drv")][1]
            d.update({e: stage, f"gate_{e}": gate, f"gate_pi_{e}": got[(st.inst, e, "pi")][1],
                      f"slew_in_{e}": v["slew_in"], f"ceff_{e}": v["ceff"], f"rd_{e}": v["rd"],
                      f"error_{e}": stage / ref[st.inst][e] - 1,
                      f"error_gate_{e}": gate / ref[st.inst][f"gate_{e}"] - 1})
        out[st.inst] = d
    return {"stages": out}
