"""What kind of cell a kit netlist is, decided from the netlist alone (no name table).

- physical: no signal port (fill: no device; decap: devices on the rails only);
- antenna: signal ports that reach no transistor (diodes only): an input with a capacitance;
- keeper: one signal port that is both a gate and a diffusion node of the same cross-coupled pair
  and nothing else (bus hold);
- tie: no input, one output (its level comes from an ngspice operating point, switch-level
  evaluation cannot settle the diode-connected bias chain);
- combinational: one output that switch-level evaluation drives for every input state;
- three_state: one output that floats for some input states and is a function of the inputs in
  all others;
- sequential: everything else (several outputs, or an output that floats because it stores).
"""
from __future__ import annotations

from dataclasses import dataclass

from epric import EpricError
from epric.char import logic
from epric.kit import Subckt

KINDS = ("combinational", "three_state", "tie", "keeper", "antenna", "physical", "sequential")


@dataclass
class Kind:
    kind: str
    inputs: list
    outputs: list
    why: str = ""


def _signal_ports(sub: Subckt):
    return [p for p in sub.ports if p not in (logic.VDD, logic.VSS)]


def classify(sub: Subckt) -> Kind:
    ports = _signal_ports(sub)
    if not ports:
        return Kind("physical", [], [], "no signal port")
    mos_nodes = {n for m in sub.devices for n in (m.d, m.g, m.s)}
    if not any(p in mos_nodes for p in ports):
        return Kind("antenna", ports, [], "signal ports reach no transistor")
    gates = {m.g for m in sub.devices}
    diff = {n for m in sub.devices for n in (m.d, m.s)}
    if len(ports) == 1 and ports[0] in gates and ports[0] in diff:
        return Kind("keeper", [], ports, "one port, gate and diffusion of a cross-coupled pair")
    try:
        ins, outs = logic.pins(sub)
    except EpricError as e:
        return Kind("sequential", [], [], str(e))
    if not ins and len(outs) == 1:
        return Kind("tie", [], outs, "no input, one output")
    if len(outs) != 1:
        return Kind("sequential", ins, outs, f"{len(outs)} outputs")
    floats, driven, stored = logic.output_states(sub, ins, outs[0])
    if stored:
        return Kind("sequential", ins, outs, "output depends on a stored node")
    if not floats:
        return Kind("combinational", ins, outs)
    # a three-state output: driven states form a function; toggling some input (the enable)
    # between a floating and a driven state, with every other input fixed, must exist
    if driven and three_state_enables(ins, floats, driven):
        return Kind("three_state", ins, outs, "output floats for some input states")
    return Kind("sequential", ins, outs, "output floats: stored state")


def three_state_enables(ins, floats, driven):
    """Inputs whose toggle alone moves the output between Hi-Z and driven, with the remaining
    inputs fixed, for every such state: the enable pins."""
    en = []
    for i, p in enumerate(ins):
        hits = 0
        for v in floats:
            w = tuple(1 - x if k == i else x for k, x in enumerate(v))
            if w in driven:
                hits += 1
        if hits:
            en.append(p)
    # a real enable explains every floating state by itself
    return [p for p in en if all(
        tuple(1 - x if k == ins.index(p) else x for k, x in enumerate(v)) in driven for v in floats)]
