"""Structural Verilog (kit cells, named port connections, as Yosys writes it) read into a design,
and written as SPICE subcircuit calls.

Read: one module; ANSI or non-ANSI port lists; `input`/`output`/`inout`/`wire` with ranges
(bit-blasted to `a[3]`); escaped identifiers (`\\$abc$12 `, kept without the backslash);
`assign a = b;` between single bits or equal-width vectors (aliases of one net); constants
`1'b0`, `1'h1` on pins; empty `.P()` connections.  Every error names the file and line.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from epric import EpricError

from epric import kit
from epric.netlist import read_text

CONST0, CONST1 = "1'b0", "1'b1"
_TOKEN = re.compile(r"""
    (?P<ws>[ \t\r\f\v]+) | (?P<nl>\n) | (?P<lc>//[^\n]*) | (?P<bc>/\*.*?\*/) | (?P<attr>\(\*.*?\*\)) |
    (?P<esc>\\\S+) | (?P<num>\d*'[sS]?[bhdoBHDO][0-9a-fA-FxXzZ_]+|\d+) | (?P<id>[A-Za-z_$][\w$]*) |
    (?P<p>[()\[\]{};:,.=#])
""", re.S | re.X)
KEYWORDS = {"input", "output", "inout", "wire", "assign", "module", "endmodule", "reg", "supply0",
            "supply1", "tri", "wand", "wor"}


@dataclass
class Inst:
    cell: str
    name: str
    conns: dict          # pin -> net bit name, CONST0/CONST1, or None (unconnected)
    line: int


@dataclass
class Design:
    name: str
    path: Path
    ports: dict = field(default_factory=dict)       # bit -> 'input'|'output'|'inout'
    insts: list = field(default_factory=list)
    nets: dict = field(default_factory=dict)        # bit -> line of its declaration (or first use)
    alias: dict = field(default_factory=dict)       # bit -> canonical bit (assign)

    def net(self, bit: str) -> str:
        while bit in self.alias:
            bit = self.alias[bit]
        return bit

    def names_of(self, net: str) -> list:
        """Every name of one net (its canonical name first)."""
        c = self.net(net)
        return [c] + sorted(b for b in set(self.alias) | set(self.nets) if b != c and self.net(b) == c)


def _tokens(text: str, path):
    line, out = 1, []
    pos = 0
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise EpricError(f"{path}:{line}: cannot read Verilog near '{text[pos:pos + 20].strip()}'")
        kind = m.lastgroup
        val = m.group()
        if kind not in ("ws", "nl", "lc", "bc", "attr"):
            out.append((kind, val[1:] if kind == "esc" else val, line))
        line += val.count("\n")
        pos = m.end()
    return out


class _P:
    def __init__(self, toks, path):
        self.t, self.i, self.path = toks, 0, path

    def peek(self, k=0):
        return self.t[self.i + k] if self.i + k < len(self.t) else (None, None, self.t[-1][2] if self.t else 1)

    def take(self, want=None):
        tok = self.peek()
        if tok[0] is None:
            raise EpricError(f"{self.path}:{tok[2]}: unexpected end of file")
        if want is not None and tok[1] != want:
            raise EpricError(f"{self.path}:{tok[2]}: expected '{want}', found '{tok[1]}'")
        self.i += 1
        return tok

    def err(self, msg, line=None):
        raise EpricError(f"{self.path}:{line or self.peek()[2]}: {msg}")


def _range(p: _P):
    """[msb:lsb] -> list of indices in declaration order, or None."""
    if p.peek()[1] != "[":
        return None
    p.take("[")
    msb = int(p.take()[1])
    p.take(":")
    lsb = int(p.take()[1])
    p.take("]")
    step = -1 if msb >= lsb else 1
    return list(range(msb, lsb + step, step))


def _const(val: str, p: _P, line):
    m = re.fullmatch(r"(\d*)'[sS]?([bhdoBHDO])([0-9a-fA-F_xXzZ]+)", val)
    if not m:
        p.err(f"unsupported constant '{val}'", line)
    width = int(m.group(1) or 32)
    digits = m.group(3).replace("_", "")
    if any(c in "xXzZ" for c in digits):
        p.err(f"constant '{val}' has x/z bits", line)
    v = int(digits, {"b": 2, "h": 16, "d": 10, "o": 8}[m.group(2).lower()])
    return [CONST1 if (v >> k) & 1 else CONST0 for k in reversed(range(width))]


def _expr(p: _P, d: Design, vectors: dict):
    """A connection expression -> list of bits (MSB first)."""
    kind, val, line = p.peek()
    if val == "{":
        p.take("{")
        bits = []
        while True:
            bits += _expr(p, d, vectors)
            if p.peek()[1] == ",":
                p.take(",")
                continue
            p.take("}")
            return bits
    if kind == "num":
        p.take()
        return _const(val, p, line)
    if kind not in ("id", "esc"):
        p.err(f"unexpected '{val}' in a connection", line)
    p.take()
    name = val
    if p.peek()[1] == "[":
        p.take("[")
        hi = int(p.take()[1])
        lo = hi
        if p.peek()[1] == ":":
            p.take(":")
            lo = int(p.take()[1])
        p.take("]")
        step = -1 if hi >= lo else 1
        bits = [f"{name}[{k}]" for k in range(hi, lo + step, step)]
    elif name in vectors:
        bits = [f"{name}[{k}]" for k in vectors[name]]
    else:
        bits = [name]
    for b in bits:
        d.nets.setdefault(b, line)
    return bits


def read_design(path: Path) -> Design:
    path = Path(path)
    toks = _tokens(read_text(path, "Verilog netlist"), path)
    p = _P(toks, path)
    while p.peek()[0] is not None and p.peek()[1] != "module":
        p.take()
    if p.peek()[0] is None:
        raise EpricError(f"{path}: no module found")
    p.take("module")
    d = Design(p.take()[1], path)
    vectors = {}
    header = []

    def declare(direction, names_line):
        rng, names = names_line
        for n, line in names:
            if rng:
                vectors[n] = rng
            bits = [f"{n}[{k}]" for k in rng] if rng else [n]
            for b in bits:
                if direction in ("input", "output", "inout"):
                    d.ports[b] = direction
                d.nets.setdefault(b, line)

    def decl_list(stop):
        rng = _range(p)
        names = []
        while True:
            k, v, line = p.take()
            if k not in ("id", "esc"):
                p.err(f"expected a name, found '{v}'", line)
            names.append((v, line))
            if p.peek()[1] == ",":
                nxt = p.peek(1)
                if nxt[1] in ("input", "output", "inout", "wire") and stop == ")":
                    p.take(",")
                    return rng, names
                p.take(",")
                continue
            return rng, names

    if p.peek()[1] == "#":
        p.err("parameterised modules are not structural netlists")
    if p.peek()[1] == "(":
        p.take("(")
        while p.peek()[1] != ")":
            k, v, line = p.peek()
            if v in ("input", "output", "inout"):
                p.take()
                if p.peek()[1] in ("wire", "reg"):
                    p.take()
                declare(v, decl_list(")"))
            else:
                p.take()
                header.append((v, line))
                if p.peek()[1] == ",":
                    p.take(",")
        p.take(")")
    p.take(";")
    while True:
        k, v, line = p.peek()
        if k is None:
            p.err("missing endmodule")
        if v == "endmodule":
            break
        if v in ("input", "output", "inout", "wire", "reg", "supply0", "supply1", "tri"):
            p.take()
            if v in ("input", "output", "inout") and p.peek()[1] in ("wire", "reg"):
                p.take()
            declare(v, decl_list(";"))
            p.take(";")
            continue
        if v == "assign":
            p.take()
            lhs = _expr(p, d, vectors)
            p.take("=")
            rhs = _expr(p, d, vectors)
            p.take(";")
            if len(lhs) != len(rhs):
                p.err(f"assign of {len(rhs)} bits to {len(lhs)}", line)
            for a, b in zip(lhs, rhs):
                if a in (CONST0, CONST1):
                    p.err("assign to a constant", line)
                ca, cb = d.net(a), d.net(b) if b not in (CONST0, CONST1) else b
                if ca != cb:
                    # keep a port name (or the constant) as the canonical name
                    if ca in d.ports and cb not in (CONST0, CONST1):
                        d.alias[cb] = ca
                    else:
                        d.alias[ca] = cb
            continue
        if k in ("id", "esc"):
            cell = p.take()[1]
            if p.peek()[1] == "#":
                p.err(f"parameterised instance of {cell}: not a kit cell")
            ik, iname, iline = p.take()
            if ik not in ("id", "esc"):
                p.err(f"expected an instance name after {cell}", iline)
            p.take("(")
            conns = {}
            while p.peek()[1] != ")":
                if p.peek()[1] != ".":
                    p.err(f"instance {iname}: only named connections (.PIN(net)) are supported")
                p.take(".")
                pin = p.take()[1]
                p.take("(")
                if p.peek()[1] == ")":
                    conns[pin] = None
                else:
                    bits = _expr(p, d, vectors)
                    if len(bits) != 1:
                        p.err(f"instance {iname} pin {pin}: {len(bits)} bits on a one-bit pin")
                    conns[pin] = bits[0]
                p.take(")")
                if p.peek()[1] == ",":
                    p.take(",")
            p.take(")")
            p.take(";")
            d.insts.append(Inst(cell, iname, conns, iline))
            continue
        p.err(f"unsupported statement '{v}'", line)
    for n, line in header:
        if n not in vectors and n not in d.ports:
            raise EpricError(f"{path}:{line}: port {n} has no input/output declaration")
    names = [i.name for i in d.insts]
    dup = {n for n in names if names.count(n) > 1}
    if dup:
        raise EpricError(f"{path}: instance name(s) used twice: {', '.join(sorted(dup))}")
    for i in d.insts:
        i.conns = {pin: (d.net(n) if n not in (None, CONST0, CONST1) else n) for pin, n in i.conns.items()}
    return d


def read(path: Path):
    """(module name, ports, [(cell, inst, {pin: net})]) of a one-module structural netlist."""
    d = read_design(path)
    return d.name, list(d.ports), [(i.cell, i.name, i.conns) for i in d.insts]


def spice_name(name: str) -> str:
    """A Verilog bit or instance name as a SPICE node/instance name."""
    return re.sub(r"[^\w]", "__", name)


def _outputs(sub) -> list:
    from epric.char import logic
    return logic.pins(sub)[1]


def to_spice(path: Path, supplies=("VDD", "VSS"), rename=None, subckts=None, pin_nodes=None) -> str:
    """X lines for every instance, pins in each subcircuit's port order.  pin_nodes maps
    (instance, pin) to a node name where a parasitic network replaces the plain net."""
    d = read_design(path)
    pin_nodes = pin_nodes or {}
    subckts = subckts or kit.read_subckts()
    rename = rename or {}
    lines = []
    for i in d.insts:
        if i.cell not in subckts:
            raise EpricError(f"{path}:{i.line}: instance {i.name} of unknown cell {i.cell}")
        nets = []
        for p in subckts[i.cell].ports:
            if p in supplies:
                nets.append(p)
            elif (i.name, p) in pin_nodes:
                nets.append(pin_nodes[(i.name, p)])
            elif i.conns.get(p) in (CONST0, CONST1):
                nets.append("VSS" if i.conns[p] == CONST0 else "VDD")
            elif i.conns.get(p):
                n = i.conns[p]
                nets.append(rename.get(n, spice_name(n)))
            elif p in _outputs(subckts[i.cell]):
                nets.append(f"nc_{spice_name(i.name)}_{p}")     # an output left open (.Q())
            else:
                raise EpricError(f"{path}:{i.line}: instance {i.name} ({i.cell}) leaves pin {p} unconnected")
        lines.append(f"X{spice_name(i.name)} {' '.join(nets)} {i.cell}")
    return "\n".join(lines)
