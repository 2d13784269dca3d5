"""Cell logic from the transistor netlist: switch-level evaluation, `function`, timing arcs.

A node's value is decided only when it is certainly connected to a source of one value (a rail
or an input, so pass transistors work) through conducting transistors and cannot be connected to
a source of the other value through any transistor that is on or not yet known.  The iteration is repeated until no node changes; a static CMOS cell settles fully.
"""
from __future__ import annotations

from dataclasses import dataclass
from itertools import product

from epric import EpricError
from epric.kit import Subckt

VDD, VSS = "VDD", "VSS"


def pins(cell: Subckt) -> tuple[list, list]:
    """(inputs, outputs) in subckt port order: inputs drive only gates, outputs drive diffusion."""
    if cell.pininfo:
        ins = [p for p in cell.ports if cell.pininfo.get(p) == "I"]
        outs = [p for p in cell.ports if cell.pininfo.get(p) == "O"]
        if not ins or not outs:
            raise EpricError(f"cell {cell.name}: *.PININFO names no input or no output")
        return ins, outs
    gates = {m.g for m in cell.devices}
    diff = {n for m in cell.devices for n in (m.d, m.s)}
    ins, outs = [], []
    for p in cell.ports:
        if p in (VDD, VSS):
            continue
        if p in gates and p not in diff:
            ins.append(p)
        elif p in diff:
            outs.append(p)
        else:
            raise EpricError(f"cell {cell.name}: port {p} touches no transistor")
    if not outs:
        raise EpricError(f"cell {cell.name}: no output port found")
    return ins, outs


def evaluate(cell: Subckt, vec: dict, hiz: list | None = None) -> dict:
    """Node values (0/1) for input values `vec`; raises on a fight.  Undecided nodes are left
    out; those that no conducting-or-undecided transistor path links to any source (a rail or an
    input) are appended to `hiz` if given: truly high-impedance, not merely stored."""
    val = {VDD: 1, VSS: 0, **vec}

    def conducts(m, certain):
        g = val.get(m.g)
        if g is None:
            return not certain
        return g == (1 if m.kind == "n" else 0)

    sources = {VDD, VSS, *vec}

    def reach(start, certain):
        seen, stack = {start}, [start]
        while stack:
            n = stack.pop()
            if n in sources and n != start:
                continue
            for m in cell.devices:
                if n in (m.d, m.s) and conducts(m, certain):
                    o = m.s if n == m.d else m.d
                    if o not in seen:
                        seen.add(o)
                        stack.append(o)
        return seen

    nodes = {n for m in cell.devices for n in (m.d, m.s, m.g)} - set(val)
    changed = True
    while changed:
        changed = False
        for n in sorted(nodes - set(val)):
            sure, maybe = reach(n, True), reach(n, False)
            hi_s = any(val[x] == 1 for x in sure & sources)
            lo_s = any(val[x] == 0 for x in sure & sources)
            hi_m = any(val[x] == 1 for x in maybe & sources)
            lo_m = any(val[x] == 0 for x in maybe & sources)
            if hi_s and not lo_m:
                val[n] = 1
                changed = True
            elif lo_s and not hi_m:
                val[n] = 0
                changed = True
            elif hi_s and lo_s:
                raise EpricError(f"cell {cell.name}: node {n} fights for inputs {vec}")
    if hiz is not None:
        for n in sorted(nodes - set(val)):
            if not (reach(n, False) & sources):
                hiz.append(n)
    return val


def output_states(cell: Subckt, ins: list, out: str):
    """({vector: None} where `out` is high-impedance (no path to any source), {vector: value}
    where it is driven, {vector: None} where it is undecided because it depends on a stored node)."""
    floats, driven, stored = {}, {}, {}
    for bits in product((0, 1), repeat=len(ins)):
        hz = []
        v = evaluate(cell, dict(zip(ins, bits)), hz)
        if out in v:
            driven[bits] = v[out]
        elif out in hz:
            floats[bits] = None
        else:
            stored[bits] = None
    return floats, driven, stored


def truth_table(cell: Subckt) -> tuple[list, str, dict]:
    ins, outs = pins(cell)
    if len(outs) != 1:
        raise EpricError(f"cell {cell.name}: {len(outs)} outputs; only single-output cells supported")
    out = outs[0]
    tt = {}
    for bits in product((0, 1), repeat=len(ins)):
        v = evaluate(cell, dict(zip(ins, bits)))
        if out not in v:
            raise EpricError(f"cell {cell.name}: output {out} floats for {dict(zip(ins, bits))}")
        tt[bits] = v[out]
    return ins, out, tt


def sop(ins: list, tt: dict, dc=()) -> str:
    """A minimal sum of products in Liberty syntax (prime implicants, then a small exact cover).
    `dc`: input vectors whose output does not matter (a three-state output's Hi-Z states)."""
    n = len(ins)
    ones = {b for b, y in tt.items() if y}
    care = ones | set(dc)
    if not ones:
        return "0"
    if len(ones) == len(tt) and not dc or len(care) == 2 ** n:
        return "1"
    cubes = [c for c in product((0, 1, None), repeat=n)
             if all(b in care for b in product(*[(x,) if x is not None else (0, 1) for x in c]))]

    def covers(c, b):
        return all(x is None or x == y for x, y in zip(c, b))

    def within(a, b):  # a inside b
        return all(y is None or x == y for x, y in zip(a, b))

    primes = [c for c in cubes if not any(d != c and within(c, d) for d in cubes)]
    best = None
    from itertools import combinations
    for k in range(1, len(primes) + 1):
        for combo in combinations(primes, k):
            if all(any(covers(c, b) for c in combo) for b in ones):
                cost = sum(sum(x is not None for x in c) for c in combo)
                if best is None or cost < best[0]:
                    best = (cost, combo)
        if best:
            break
    terms = []
    for c in best[1]:
        lits = [(p if x else f"!{p}") for p, x in zip(ins, c) if x is not None]
        terms.append("(" + "*".join(lits) + ")" if len(lits) > 1 else lits[0])
    return "+".join(terms) if len(terms) > 1 else terms[0].strip("()")


def sop_when(ins: list, tt: dict) -> tuple:
    """(`when`, `sdf_cond`) of a set of input vectors: Liberty's minimal sum of products and the
    same condition in SDF's syntax."""
    f = sop(ins, tt).replace("+", " + ").replace("*", " * ")
    terms = [t.strip().strip("()") for t in f.split(" + ")]
    sdf = " || ".join(("(" if len(terms) > 1 else "") + " && ".join(
        f"{x.lstrip('!')} == 1'b{0 if x.startswith('!') else 1}" for x in t.split(" * ")) + (")" if len(terms) > 1 else "")
        for t in terms)
    return f, sdf


@dataclass(frozen=True)
class ArcState:
    """One sensitising side-input state of an input->output arc."""
    pin: str
    out: str
    side: tuple  # ((pin, value), ...)
    sense: str   # positive_unate | negative_unate

    def when(self) -> str:
        return " * ".join(p if v else f"!{p}" for p, v in self.side)

    def sdf_cond(self) -> str:
        return " && ".join(f"{p} == 1'b{v}" for p, v in self.side)

    def tag(self) -> str:
        return self.pin + ("_" + "".join(f"{p}{v}" for p, v in self.side) if self.side else "")


@dataclass
class Arc:
    """A related_pin -> output arc: its sensitising states and the timing groups to write."""
    pin: str
    out: str
    states: list

    @property
    def sense(self) -> str:
        s = {st.sense for st in self.states}
        return s.pop() if len(s) == 1 else "non_unate"

    @property
    def conditional(self) -> bool:
        """Write one group per state with `when` (plus a default) when the state matters."""
        return len(self.states) > 1


def arcs_from(ins: list, out: str, tt: dict, skip=()) -> list:
    """Arcs of every input (but `skip`) whose toggle changes the output, with the other inputs
    fixed, between two states the table holds (a three-state output's Hi-Z states are absent)."""
    result = []
    for i, p in enumerate(ins):
        if p in skip:
            continue
        states = []
        others = [q for q in ins if q != p]
        for side in product((0, 1), repeat=len(others)):
            b0 = tuple(list(side[:i]) + [0] + list(side[i:]))
            b1 = tuple(list(side[:i]) + [1] + list(side[i:]))
            if b0 not in tt or b1 not in tt:
                continue
            y0, y1 = tt[b0], tt[b1]
            if y0 != y1:
                states.append(ArcState(p, out, tuple(zip(others, side)),
                                       "positive_unate" if y1 > y0 else "negative_unate"))
        if states:
            result.append(Arc(p, out, states))
    return result


def arcs(cell: Subckt) -> tuple[str, str, list]:
    """(output pin, Liberty function, arcs) derived from the netlist."""
    ins, out, tt = truth_table(cell)
    return out, sop(ins, tt), arcs_from(ins, out, tt)


def combinational_cells() -> list:
    """The kit cells whose single output is a function of the inputs alone (switch-level
    evaluation succeeds): 49 combinational cells and the three delay cells."""
    from epric import EpricError
    from epric import kit
    out = []
    for name, sub in kit.read_subckts().items():
        try:
            arcs(sub)
        except EpricError:
            continue
        out.append(name)
    return sorted(out)
