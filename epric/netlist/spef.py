"""SPEF (IEEE 1481) write and read, with explicit units.  SI inside: ohm and farad.

Reading checks every line and stops at the first fault with one error naming the file and line:
missing or unknown *C_UNIT/*R_UNIT, a short line, a negative or zero resistance or capacitance,
a node that is neither a pin of the net's *CONN nor one of its own `net:k` nodes, a *D_NET
without *END, a net declared twice.  *NAME_MAP indices and backslash escapes are resolved;
coupling capacitances are taken to ground at the net's own node (as OpenSTA does by default).
`check_design` then holds the SPEF against the Verilog: unknown instances or pins, pins the
Verilog puts on another net, and nets the Verilog drives and loads that the SPEF lacks.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from epric import EpricError
from epric.netlist import read_text

_C = {"FF": 1e-15, "PF": 1e-12, "NF": 1e-9, "UF": 1e-6, "F": 1.0}
_R = {"OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}
_T = {"PS": 1e-12, "NS": 1e-9, "US": 1e-6, "MS": 1e-3, "S": 1.0}
_L = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6, "NH": 1e-9}


@dataclass
class Net:
    name: str
    conns: list                 # [(kind 'P'|'I', node, dir 'I'|'O'|'B')]
    caps: list = field(default_factory=list)   # [(node, F)]
    res: list = field(default_factory=list)    # [(node1, node2, ohm)]
    line: int = 0               # line of the *D_NET
    conn_lines: dict = field(default_factory=dict)   # node -> line of its *CONN entry

    @property
    def total_cap(self) -> float:
        return sum(c for _, c in self.caps)

    @property
    def drivers(self) -> list:
        return [n for k, n, d in self.conns if (k == "I" and d == "O") or (k == "P" and d == "I")]

    @property
    def driver(self) -> str:
        d = self.drivers
        if not d:
            raise EpricError(f"SPEF net {self.name} (line {self.line}): no driver in *CONN")
        return d[0]

    @property
    def loads(self) -> list:
        return [n for k, n, d in self.conns if (k == "I" and d == "I") or (k == "P" and d == "O")]


def _escape(name: str) -> str:
    """SPEF identifier: characters other than letters, digits, _, the bus brackets and the
    delimiter get a backslash (Yosys names such as $abc$12$n5)."""
    return re.sub(r"([^\w\[\]:])", r"\\\1", name)


def write(path: Path, design: str, ports: list, nets: list, c_unit="FF", r_unit="OHM", comment=""):
    from epric.kit import atomic_write
    cu, ru = _C[c_unit], _R[r_unit]
    e = _escape
    L = ['*SPEF "IEEE 1481-1998"', f'*DESIGN "{design}"', '*DATE "epric"', '*VENDOR "epric"',
         '*PROGRAM "epric"', '*VERSION "0.1"', '*DESIGN_FLOW "PIN_CAP NONE"',
         "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]",
         "*T_UNIT 1 NS", f"*C_UNIT 1 {c_unit}", f"*R_UNIT 1 {r_unit}", "*L_UNIT 1 HENRY", ""]
    if comment:
        L = [f"// {ln}" for ln in comment.splitlines()] + L
    if ports:
        L += ["*PORTS"] + [f"{e(p)} {d}" for p, d in ports] + [""]
    for n in nets:
        L += [f"*D_NET {e(n.name)} {n.total_cap / cu:.6g}", "*CONN"]
        L += [f"*{k} {e(node)} {d}" for k, node, d in n.conns]
        L += ["*CAP"] + [f"{i} {e(node)} {c / cu:.6g}" for i, (node, c) in enumerate(n.caps, 1)]
        L += ["*RES"] + [f"{i} {e(a)} {e(b)} {r / ru:.6g}" for i, (a, b, r) in enumerate(n.res, 1)]
        L += ["*END", ""]
    atomic_write(Path(path), "\n".join(L) + "\n")


def _unescape(name: str) -> str:
    return re.sub(r"\\(.)", r"\1", name)


def read(path: Path) -> dict:
    """{'units': {...}, 'nets': {name: Net}, 'ports': {name: dir}, 'design': (*DESIGN name, line) or None}
    in SI, honouring the units."""
    path = Path(path)
    units, nets, ports, names = {}, {}, {}, {}
    cur, section = None, None
    delim = ":"

    def err(no, msg):
        raise EpricError(f"{path}:{no}: {msg}")

    def name(tok, no):
        if tok.startswith("*") and tok[1:].split(delim)[0].isdigit():   # *NAME_MAP index
            idx, _, rest = tok[1:].partition(delim)
            if idx not in names:
                err(no, f"name map index *{idx} not in *NAME_MAP")
            return names[idx] + (delim + _unescape(rest) if rest else "")
        return _unescape(tok)

    def number(tok, no, what):
        try:
            return float(tok)
        except ValueError:
            err(no, f"{what} '{tok}' is not a number")

    def node_of(tok, no):
        n = name(tok, no)
        if delim in n:
            a, b = n.rsplit(delim, 1)
            if a == cur.name and b.isdigit():
                return n                          # the net's own internal node
        if n not in cur.conn_lines:
            err(no, f"net {cur.name}: node {n} is neither a pin in its *CONN nor one of its {cur.name}{delim}k nodes")
        return n

    lines = read_text(path, "SPEF").splitlines()
    design = None
    for no, raw in enumerate(lines, 1):
        ln = raw.split("//")[0].strip()
        if not ln:
            continue
        tok = ln.split()
        key = tok[0].upper()
        if key in ("*C_UNIT", "*R_UNIT", "*T_UNIT", "*L_UNIT"):
            table = {"*C_UNIT": _C, "*R_UNIT": _R, "*T_UNIT": _T, "*L_UNIT": _L}[key]
            if len(tok) != 3:
                err(no, f"{key} needs a value and a unit: '{raw.strip()}'")
            if tok[2].upper() not in table:
                err(no, f"unknown unit '{tok[2]}' in {key} (known: {', '.join(table)})")
            v = number(tok[1], no, key)
            if v <= 0:
                err(no, f"{key} must be positive")
            units[key[1:]] = v * table[tok[2].upper()]
        elif key == "*DESIGN":
            if len(tok) < 2:
                err(no, "*DESIGN needs the design name")
            design = (ln.split(None, 1)[1].strip().strip('"'), no)
        elif key == "*DELIMITER" and len(tok) > 1:
            delim = tok[1]
        elif key == "*NAME_MAP":
            section = "*NAME_MAP"
        elif section == "*NAME_MAP" and tok[0].startswith("*") and tok[0][1:].isdigit():
            if len(tok) < 2:
                err(no, "short *NAME_MAP line")
            names[tok[0][1:]] = _unescape(tok[1])
        elif key == "*PORTS":
            section = "*PORTS"
        elif section == "*PORTS" and not tok[0].startswith("*"):
            if len(tok) < 2:
                err(no, "short *PORTS line (name and direction)")
            ports[name(tok[0], no)] = tok[1].upper()
        elif key in ("*R_NET", "*D_PNET", "*R_PNET"):
            err(no, f"{key} (reduced or physical nets) is not supported: give *D_NET RC networks")
        elif key == "*D_NET":
            if cur is not None:
                err(no, f"*D_NET before the *END of net {cur.name} (line {cur.line})")
            if len(tok) < 3:
                err(no, "short *D_NET line (name and total capacitance)")
            for k in ("C_UNIT", "R_UNIT"):
                if k not in units:
                    err(no, f"*D_NET before any *{k} line: the SPEF gives no {k[0]} unit")
            nm = name(tok[1], no)
            if nm in nets:
                err(no, f"net {nm} declared twice (first at line {nets[nm].line})")
            cur = Net(nm, [], line=no)
            cur.declared = number(tok[2], no, "total capacitance") * units["C_UNIT"]
            nets[nm] = cur
            section = None
        elif key in ("*CONN", "*CAP", "*RES"):
            if cur is None:
                err(no, f"{key} outside a *D_NET")
            section = key
        elif key == "*INDUC":
            err(no, "*INDUC (inductance) is not supported")
        elif key == "*END":
            if cur is None:
                err(no, "*END without a *D_NET")
            cur, section = None, None
        elif section == "*CONN" and key in ("*P", "*I"):
            if len(tok) < 3:
                err(no, f"short *CONN line (node and direction): '{raw.strip()}'")
            d = tok[2].upper()
            if d not in ("I", "O", "B"):
                err(no, f"direction '{tok[2]}' is not I, O or B")
            n = name(tok[1], no)
            if key == "*I" and delim not in n:
                err(no, f"*I {n}: expected instance{delim}pin")
            cur.conns.append((key[1], n, d))
            cur.conn_lines[n] = no
        elif section == "*CAP" and cur is not None:
            if len(tok) not in (3, 4):
                err(no, f"*CAP line needs id, node(s) and value: '{raw.strip()}'")
            v = number(tok[-1], no, "capacitance") * units["C_UNIT"]
            if v <= 0:
                err(no, f"net {cur.name}: {'negative' if v < 0 else 'zero'} capacitance {tok[-1]}")
            # coupling (id node1 node2 value): to ground at the node of this net
            a = tok[1]
            if len(tok) == 4:
                na = name(tok[1], no)
                a = tok[1] if (na.startswith(cur.name + delim) or na in cur.conn_lines) else tok[2]
            cur.caps.append((node_of(a, no), v))
        elif section == "*RES" and cur is not None:
            if len(tok) != 4:
                err(no, f"*RES line needs id, two nodes and a value: '{raw.strip()}'")
            v = number(tok[3], no, "resistance") * units["R_UNIT"]
            if v <= 0:
                err(no, f"net {cur.name}: {'negative' if v < 0 else 'zero'} resistance {tok[3]}")
            cur.res.append((node_of(tok[1], no), node_of(tok[2], no), v))
        elif tok[0].startswith("*") and section in ("*CONN", "*CAP", "*RES"):
            err(no, f"unexpected '{tok[0]}' in {section} of net {cur.name if cur else '?'}")
    if cur is not None:
        raise EpricError(f"{path}:{len(lines)}: net {cur.name} (line {cur.line}) has no *END: truncated file?")
    for k in ("C_UNIT", "R_UNIT"):
        if k not in units:
            raise EpricError(f"{path}:1: no *{k} line: the SPEF gives no {k[0]} unit")
    return {"units": units, "nets": nets, "ports": ports, "design": design}


def check_design(s: dict, spef_path: Path, design, cell_pins) -> dict:
    """Hold a read SPEF against a Verilog design (verilog.Design).  cell_pins(cell) -> set of its
    pins.  Returns {canonical Verilog net: spef.Net}.  One error naming the file and line."""
    spef_path = Path(spef_path)
    if s.get("design") and s["design"][0] != design.name:
        raise EpricError(f"{spef_path}:{s['design'][1]}: *DESIGN \"{s['design'][0]}\" but {design.path} "
                         f"defines module {design.name}: parasitics of another design?")
    insts = {i.name: i for i in design.insts}
    by_verilog = {}
    for n in s["nets"].values():
        vnets = set()
        for kind, node, _d in n.conns:
            no = n.conn_lines[node]
            if kind == "P":
                if design.net(node) not in design.ports and node not in design.ports:
                    raise EpricError(f"{spef_path}:{no}: *P {node}: {design.path} has no port {node}")
                vnets.add(design.net(node))
                continue
            inst, pin = node.rsplit(":", 1)
            if inst not in insts:
                raise EpricError(f"{spef_path}:{no}: unknown instance {inst} ({design.path} has no such instance)")
            i = insts[inst]
            if pin not in cell_pins(i.cell):
                raise EpricError(f"{spef_path}:{no}: instance {inst} ({i.cell}) has no pin {pin}")
            vn = i.conns.get(pin)
            if vn is None:
                raise EpricError(f"{spef_path}:{no}: pin {inst}:{pin} is unconnected in {design.path}:{i.line}")
            vnets.add(vn)
        if len(vnets) > 1:
            raise EpricError(f"{spef_path}:{n.line}: net {n.name} joins pins that {design.path} puts on "
                             f"different nets ({', '.join(sorted(vnets))})")
        vn = vnets.pop() if vnets else design.net(n.name)
        if vn != design.net(n.name) and n.name not in design.names_of(vn):
            raise EpricError(f"{spef_path}:{n.line}: net {n.name} holds pins of Verilog net {vn}")
        if vn in by_verilog:
            raise EpricError(f"{spef_path}:{n.line}: Verilog net {vn} given twice (also line {by_verilog[vn].line})")
        by_verilog[vn] = n
    # every Verilog net with a driver and a load must be in the SPEF, with all its pins
    for vn, pins in net_pins(design).items():
        if vn not in by_verilog:
            line = min(design.nets.get(b, 10 ** 9) for b in design.names_of(vn))
            line = line if line < 10 ** 9 else min(i.line for i in design.insts
                                                   if vn in i.conns.values())
            raise EpricError(f"{design.path}:{line}: net {vn} is not in {spef_path}")
        have = {node for _k, node, _d in by_verilog[vn].conns}
        miss = [f"{i}:{p}" for i, p in pins if f"{i}:{p}" not in have]
        if miss:
            raise EpricError(f"{spef_path}:{by_verilog[vn].line}: net {by_verilog[vn].name} lacks pin(s) "
                             f"{', '.join(miss)} that {design.path} connects to it")
    return by_verilog


def net_pins(design) -> dict:
    """{canonical net: [(instance, pin)]} of every non-constant net with two or more pins (or a
    port and a pin)."""
    out = {}
    for i in design.insts:
        for p, n in i.conns.items():
            if n and not n.startswith("1'b"):
                out.setdefault(n, []).append((i.name, p))
    portnets = {design.net(p) for p in design.ports}
    return {n: v for n, v in out.items() if len(v) + (n in portnets) >= 2}


def tree_net(name: str, driver: tuple, edges: list, sinks: dict, seg_length=50e-6, min_seg=1):
    """A branched RC net: `edges` [(from, to, layer, length_m)] between named branch points
    (`driver` = (kind, node) is the root, e.g. ('I', 'u1:Y')); `sinks` {branch point: (kind, node)}
    puts pins at branch points.  Each edge is a pi ladder, one segment per seg_length."""
    import math
    from epric.kit import wires
    kind, root = driver
    pts = {"root": root}
    for tag, (k, node) in sinks.items():
        pts[tag] = node
    caps, res, counter = {}, [], [0]

    def node(tag):
        if tag not in pts:
            counter[0] += 1
            pts[tag] = f"{name}:{counter[0]}"
        return pts[tag]

    for a, b, layer, length in edges:
        rc = wires.layer_rc(layer)
        nseg = max(min_seg, math.ceil(length / seg_length - 1e-9))
        r, c = rc.r_per_m * length / nseg, rc.c_per_m * length / nseg
        prev = node(a)
        for k in range(nseg):
            if k == nseg - 1:
                nxt = node(b)
            else:
                counter[0] += 1
                nxt = f"{name}:{counter[0]}"
            res.append((prev, nxt, r))
            caps[prev] = caps.get(prev, 0.0) + c / 2
            caps[nxt] = caps.get(nxt, 0.0) + c / 2
            prev = nxt
    conns = [(kind, root, "O" if kind == "I" else "I")]
    conns += [(k, nd, "I" if k == "I" else "O") for _t, (k, nd) in sinks.items()]
    return Net(name, conns, list(caps.items()), res)


def spice_node(node: str) -> str:
    """SPEF node name (inst:pin or net:k) as a SPICE node name."""
    return re.sub(r"[^\w]", "__", node)


def synthetic(design, outputs, layer="met2", trunk=50e-6, stub=10e-6) -> list:
    """A plausible RC net for every net of a Verilog design (verilog.Design) with a driver and a
    load: a `trunk` from the driver to one branch point and a `stub` from there to each sink, on
    `layer` (kit RC per um).  outputs(cell) -> the cell's output pins.  For tests and examples of
    netlists that have no extracted parasitics (e.g. Yosys output)."""
    drivers, sinks = {}, {}
    for i in design.insts:
        outs = set(outputs(i.cell))
        for p, n in i.conns.items():
            if n is None or n.startswith("1'b"):
                continue
            if p in outs:
                drivers[n] = ("I", f"{i.name}:{p}")
            else:
                sinks.setdefault(n, []).append(("I", f"{i.name}:{p}"))
    for p, d in design.ports.items():
        n = design.net(p)
        if d == "input":
            drivers[n] = ("P", p)
        elif d == "output":
            sinks.setdefault(n, []).append(("P", p))
    nets = []
    for n, drv in drivers.items():
        if n not in sinks:
            continue
        edges = [("root", "hub", layer, trunk)] + [("hub", f"s{k}", layer, stub) for k in range(len(sinks[n]))]
        nets.append(tree_net(n, drv, edges, {f"s{k}": x for k, x in enumerate(sinks[n])}))
    return nets
