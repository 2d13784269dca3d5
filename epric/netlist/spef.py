"""SPEF (IEEE 1481) write and read, with explicit units.  SI inside: ohm and farad."""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from epric import EpricError

_C = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}
_R = {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}
_T = {"PS": 1e-12, "NS": 1e-9, "US": 1e-6}


@dataclass
class Net:
    name: str
    conns: list                 # [(kind 'P'|'I', node, dir 'I'|'O')]
    caps: list = field(default_factory=list)   # [(node, F)]
    res: list = field(default_factory=list)    # [(node1, node2, ohm)]

    @property
    def total_cap(self) -> float:
        return sum(c for _, c in self.caps)

    @property
    def driver(self) -> str:
        return [n for k, n, d in self.conns if (k == "I" and d == "O") or (k == "P" and d == "I")][0]

    @property
    def loads(self) -> list:
        return [n for k, n, d in self.conns if (k == "I" and d == "I") or (k == "P" and d == "O")]


def write(path: Path, design: str, ports: list, nets: list, c_unit="FF", r_unit="OHM", comment=""):
    from epric.kit import atomic_write
    cu, ru = _C[c_unit], _R[r_unit]
    L = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "epric"', '*VENDOR "epric"',
         '*PROGRAM "epric ring"', '*VERSION "0.1"', '*DESIGN_FLOW "PIN_CAP NONE"',
         "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
         "*T_UNIT 1 NS", f"*C_UNIT 1 {c_unit}", f"*R_UNIT 1 {r_unit}", "*L_UNIT 1 HENRY", ""]
    if comment:
        L = [f"// {ln}" for ln in comment.splitlines()] + L
    if ports:
        L += ["*PORTS"] + [f"{p} {d}" for p, d in ports] + [""]
    for n in nets:
        L += [f"*D_NET {n.name} {n.total_cap / cu:.6g}", "*CONN"]
        L += [f"*{k} {node} {d}" for k, node, d in n.conns]
        L += ["*CAP"] + [f"{i} {node} {c / cu:.6g}" for i, (node, c) in enumerate(n.caps, 1)]
        L += ["*RES"] + [f"{i} {a} {b} {r / ru:.6g}" for i, (a, b, r) in enumerate(n.res, 1)]
        L += ["*END", ""]
    atomic_write(Path(path), "\n".join(L) + "\n")


def read(path: Path) -> dict:
    """{'units': {...}, 'nets': {name: Net}} with values in SI, honouring *C_UNIT/*R_UNIT."""
    path = Path(path)
    units = {}
    nets = {}
    cur, section = None, None
    for no, raw in enumerate(path.read_text().splitlines(), 1):
        ln = raw.split("//")[0].strip()
        if not ln:
            continue
        tok = ln.split()
        key = tok[0].upper()
        try:
            if key in ("*C_UNIT", "*R_UNIT", "*T_UNIT"):
                table = {"*C_UNIT": _C, "*R_UNIT": _R, "*T_UNIT": _T}[key]
                units[key[1:]] = float(tok[1]) * table[tok[2].upper()]
            elif key == "*D_NET":
                cur = Net(tok[1], [])
                cur.declared = float(tok[2])
                nets[cur.name] = cur
                section = None
            elif key in ("*CONN", "*CAP", "*RES"):
                section = key
            elif key == "*END":
                cur, section = None, None
            elif key in ("*P", "*I") and section == "*CONN":
                cur.conns.append((key[1], tok[1], tok[2]))
            elif section == "*CAP" and cur is not None:
                if len(tok) == 3:
                    cur.caps.append((tok[1], float(tok[2]) * units["C_UNIT"]))
                else:  # coupling: id node1 node2 value
                    cur.caps.append((tok[1], float(tok[3]) * units["C_UNIT"]))
            elif section == "*RES" and cur is not None:
                cur.res.append((tok[1], tok[2], float(tok[3]) * units["R_UNIT"]))
        except (KeyError, IndexError, ValueError) as e:
            raise EpricError(f"{path}:{no}: cannot read SPEF line '{raw.strip()}' ({e})")
    for k in ("C_UNIT", "R_UNIT"):
        if k not in units:
            raise EpricError(f"{path}: no *{k} line")
    return {"units": units, "nets": nets}


def spice_node(node: str) -> str:
    """SPEF node name (inst:pin or net:k) as a SPICE node name."""
    return re.sub(r"[:/]", "__", node)
