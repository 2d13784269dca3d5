"""Structural Verilog (kit cells, named port connections) to a SPICE netlist of subcircuit calls."""
from __future__ import annotations

import re
from pathlib import Path

from epric import EpricError

from epric import kit

_INST = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S | re.M)
_CONN = re.compile(r"\.(\w+)\s*\(\s*([^)]*?)\s*\)")


def read(path: Path):
    """(module name, ports, [(cell, inst, {pin: net})]) of a one-module structural netlist."""
    text = re.sub(r"//.*", "", Path(path).read_text())
    m = re.search(r"module\s+(\w+)\s*\((.*?)\)\s*;(.*?)endmodule", text, re.S)
    if not m:
        raise EpricError(f"{path}: no module found")
    name, body = m.group(1), m.group(3)
    ports = [p.strip().split()[-1] for p in m.group(2).split(",") if p.strip()]
    insts = []
    for im in _INST.finditer(body):
        cell, inst = im.group(1), im.group(2)
        if cell in ("input", "output", "wire", "inout", "assign", "module"):
            continue
        conns = dict(_CONN.findall(im.group(3)))
        insts.append((cell, inst, conns))
    return name, ports, insts


def to_spice(path: Path, supplies=("VDD", "VSS"), rename=None, subckts=None, pin_nodes=None) -> str:
    """X lines for every instance, pins in each subcircuit's port order.  pin_nodes maps
    (instance, pin) to a node name where a parasitic network replaces the plain net."""
    _, _, insts = read(path)
    pin_nodes = pin_nodes or {}
    subckts = subckts or kit.read_subckts()
    rename = rename or {}
    lines = []
    for cell, inst, conns in insts:
        if cell not in subckts:
            raise EpricError(f"{path}: instance {inst} of unknown cell {cell}")
        nets = []
        for p in subckts[cell].ports:
            if p in supplies:
                nets.append(p)
            elif (inst, p) in pin_nodes:
                nets.append(pin_nodes[(inst, p)])
            elif p in conns:
                nets.append(rename.get(conns[p], conns[p]))
            else:
                raise EpricError(f"{path}: instance {inst} ({cell}) leaves pin {p} unconnected")
        lines.append(f"X{inst.lstrip(chr(92))} {' '.join(nets)} {cell}")
    return "\n".join(lines)
