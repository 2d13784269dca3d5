"""Sequential cells from the transistor netlist: switch-level simulation with stored charge and
feedback, the reachable state graph, and the cell's ff / latch / clock-gate behaviour read off it.

Switch level (logic.py's rule, extended with memory): after an input change, the nodes that the
inputs alone decide are set first (logic.evaluate: inverters and gates on inputs, the clock
buffers), then every other node is updated in turn until nothing changes: a node certainly
connected to a source of one value (rail or input) through conducting transistors, and not
possibly connected to the other, takes that value; a node with no conducting-or-undecided path to
any source keeps its charge (its previous value); anything else is X (None).  Feedback loops
(cross-coupled inverters, clocked feedback) therefore hold their state.

The state graph: from every node at X, every single-input change is applied to every reached
(input vector, node state), breadth first, until no new state appears.  Read off it per output:
- held vectors (the output has been seen at both values for the same inputs) and forced ones;
- an asynchronous pin: one of its values forces the output to a constant (clear / preset), and
  where two such pins are active together, the values there (clear_preset_var1/2);
- a latch: a pin value under which the output follows some other input (enable, data_in);
- a flip-flop: a pin whose one edge, into held vectors, moves the output to a function of the
  other inputs (clocked_on, next_state), its other edge never does;
- a clock gate: the flip-flop pattern where the clock pin itself forces the output (GCLK is
  0 while CLK is 0): a statetable of the internal node that holds the gate (found in the netlist
  as the node that follows next_state while the clock is inactive and holds while it is active).
"""
from __future__ import annotations

from collections import deque
from dataclasses import dataclass, field
from itertools import product

from epric import EpricError
from epric.char import logic
from epric.kit import Subckt

X = None


class Net:
    """Adjacency of one subcircuit for fast path searches."""

    def __init__(self, cell: Subckt, ins):
        self.cell = cell
        self.ins = list(ins)
        self.sources = {logic.VDD, logic.VSS, *ins}
        self.adj = {}
        for m in cell.devices:
            want = 1 if m.kind == "n" else 0
            self.adj.setdefault(m.d, []).append((m.g, want, m.s))
            self.adj.setdefault(m.s, []).append((m.g, want, m.d))
        self.nodes = sorted({n for m in cell.devices for n in (m.d, m.g, m.s)} - self.sources)
        self._comb = {}

    def comb(self, vec: tuple) -> dict:
        if vec not in self._comb:
            self._comb[vec] = logic.evaluate(self.cell, dict(zip(self.ins, vec)))
        return self._comb[vec]

    def _reach(self, start, val, certain):
        seen, stack, srcs = {start}, [start], set()
        while stack:
            n = stack.pop()
            if n in self.sources and n != start:
                srcs.add(val[n])
                continue
            for g, want, o in self.adj.get(n, ()):
                gv = val.get(g)
                if (gv == want) if certain else (gv is None or gv == want):
                    if o not in seen:
                        seen.add(o)
                        stack.append(o)
        return srcs

    def driven(self, vec: tuple, nodes: dict) -> set:
        """Nodes of a settled state with a conducting path to a rail or input (not floating)."""
        val = {logic.VDD: 1, logic.VSS: 0, **dict(zip(self.ins, vec)), **nodes}
        return {n for n in self.nodes if self._reach(n, val, True)}

    def settle(self, vec: tuple, prev: dict) -> dict:
        """Node values after the inputs become `vec`, starting from node values `prev`."""
        val = {logic.VDD: 1, logic.VSS: 0, **dict(zip(self.ins, vec))}
        comb = self.comb(vec)
        val.update(comb)
        free = [n for n in self.nodes if n not in comb]
        for n in free:
            val[n] = prev.get(n)
        for _ in range(4 * len(free) + 4):
            changed = False
            for n in free:
                sure = self._reach(n, val, True)
                maybe = self._reach(n, val, False)
                if 1 in sure and 0 not in maybe:
                    new = 1
                elif 0 in sure and 1 not in maybe:
                    new = 0
                elif not maybe or (not sure and maybe == {val[n]}):
                    new = val[n]            # isolated (stored charge), or only ever driven to it
                else:
                    new = X
                if new != val[n]:
                    val[n] = new
                    changed = True
            if not changed:
                return {n: val[n] for n in self.nodes}
        raise EpricError(f"cell {self.cell.name}: switch-level state does not settle for inputs "
                         f"{dict(zip(self.ins, vec))}")


def state_graph(net: Net, limit: int = 20000):
    """Every (input vector, node state) reachable from all-X by single-input changes, breadth first.
    Returns (states: {(vec, key): nodes}, edges: [(from, pin index, to)])."""
    key = lambda nodes: tuple(nodes[n] for n in net.nodes)
    states, edges = {}, []
    q = deque()
    v0 = tuple(0 for _ in net.ins)
    s0 = net.settle(v0, {})
    states[(v0, key(s0))] = s0
    q.append((v0, key(s0)))
    while q:
        v, k = q.popleft()
        nodes = states[(v, k)]
        for i in range(len(v)):
            w = tuple(1 - x if j == i else x for j, x in enumerate(v))
            s = net.settle(w, nodes)
            t = (w, key(s))
            edges.append(((v, k), i, t))
            if t not in states:
                states[t] = s
                q.append(t)
                if len(states) > limit:
                    raise EpricError(f"cell {net.cell.name}: more than {limit} switch-level states")
    return states, edges


@dataclass
class SeqFunction:
    """What a sequential cell does, read off its state graph."""
    cell: str
    kind: str                   # ff | latch | clock_gate
    inputs: list
    outputs: list
    clock: str                  # ff clock, latch enable pin, clock gate's clock
    active: int                 # ff: 1 rising edge / 0 falling; latch: enable level; gate: clock level
    data_pins: list             # pins of next_state / data_in
    next_tt: dict               # {values of data_pins: next stored value}
    next_state: str             # Liberty expression (next_state, data_in, or the gate's latch input)
    asyncs: dict                # pin -> (asserting value, forced IQ value)
    clear: str = ""
    preset: str = ""
    clear_preset: tuple = ()    # (var1, var2) as 'H'/'L' when both can be active
    out_fn: dict = field(default_factory=dict)   # output -> 'IQ' | 'IQN' | state function
    iq_out: str = ""            # the output that equals IQ (or the gate's output)
    gate_node: str = ""         # clock gate: the netlist node holding the enable
    states: dict = field(default_factory=dict, repr=False)
    nodes: list = field(default_factory=list, repr=False)

    @property
    def clock_expr(self) -> str:
        return self.clock if self.active else f"!{self.clock}"

    def stored(self, nodes: dict):
        """IQ of a switch-level state (None if X)."""
        v = nodes.get(self.iq_out)
        if self.kind == "clock_gate":
            v = nodes.get(self.gate_node)
            return None if v is None else (v if self.gate_pol else 1 - v)
        return v

    gate_pol: int = 1

    def state_for(self, vec: dict, iq: int) -> dict:
        """Node values of a reachable, fully known state with these inputs and IQ = iq."""
        v = tuple(vec[p] for p in self.inputs)
        for (w, _), nodes in self.states.items():
            if w == v and self.stored(nodes) == iq and all(x is not None for x in nodes.values()):
                return nodes
        raise EpricError(f"cell {self.cell}: no reachable state with {vec} and IQ={iq}")


def _expr(pins, tt, dc=()):
    return logic.sop(pins, tt, dc)


def analyse(cell: Subckt) -> SeqFunction:
    ins, outs = logic.pins(cell)
    net = Net(cell, ins)
    states, edges = state_graph(net)
    known = {k: s for k, s in states.items()}
    # per output: the values seen per input vector, over known states
    seen = {o: {} for o in outs}
    for (v, _), s in known.items():
        for o in outs:
            if s.get(o) is not None:
                seen[o].setdefault(v, set()).add(s[o])
    vecs = list(product((0, 1), repeat=len(ins)))
    o0 = outs[0]
    forced = {v: next(iter(x)) for v, x in seen[o0].items() if len(x) == 1}
    held = {v for v, x in seen[o0].items() if len(x) == 2}
    if not held:
        raise EpricError(f"cell {cell.name}: output {o0} never holds a state (not sequential)")
    idx = {p: i for i, p in enumerate(ins)}

    def region(p, b):
        return [v for v in vecs if v[idx[p]] == b]

    # candidates: a pin value under which the output is never held
    cands = [(p, b) for p in ins for b in (0, 1) if all(v in forced for v in region(p, b))]
    asyncs, enables = {}, []
    for p, b in cands:
        vals = {forced[v] for v in region(p, b)}
        if len(vals) == 1:
            asyncs[p] = (b, vals.pop())
    for p, b in cands:
        if p in asyncs:
            continue
        rest = [v for v in region(p, b) if not any(v[idx[a]] == ab for a, (ab, _) in asyncs.items())]
        vals = {forced[v] for v in rest}
        if len(vals) == 1:           # constant apart from the other asynchronous pins
            asyncs[p] = (b, vals.pop())
        else:
            enables.append((p, b))
    # pins forcing the first output: per output polarity (the other output may be its inverse)
    f = SeqFunction(cell.name, "", ins, outs, "", 1, [], {}, "", dict(asyncs), states=states, nodes=net.nodes)
    if enables:
        if len(enables) != 1:
            raise EpricError(f"cell {cell.name}: several latch enables {enables}")
        p, b = enables[0]
        f.kind, f.clock, f.active = "latch", p, b
        act = lambda v: v[idx[p]] == b and not any(v[idx[a]] == ab for a, (ab, _) in asyncs.items())
        data = [q for q in ins if q != p and q not in asyncs]
        tt = {}
        for v in vecs:
            if act(v):
                tt[tuple(v[idx[q]] for q in data)] = forced[v]
        _data_out(f, data, tt, outs, seen, vecs, idx, act)
    else:
        # flip-flop or clock gate: an edge that moves the output within held vectors
        moves = {}
        for (a, _), i, (b2, kb) in edges:
            sa, sb = states[(a, _)], states[(b2, kb)]
            if b2 in held and sa.get(o0) is not None and sb.get(o0) is not None and sa[o0] != sb[o0]:
                moves.setdefault((ins[i], b2[i]), []).append((b2, sb[o0]))
        clk = [k for k in moves]
        if len(clk) != 1:
            raise EpricError(f"cell {cell.name}: no single clock edge found ({clk})")
        c, e = clk[0]
        f.clock, f.active = c, e
        if c in asyncs:                 # the clock forces the output itself: a clock gate
            f.kind = "clock_gate"
            del asyncs[c]
            del f.asyncs[c]
        else:
            f.kind = "ff"
        data = [q for q in ins if q != c and q not in asyncs]
        # next state: the output right after the active edge, for every reached prior state
        tt = {}
        for (a, ka), i, (b2, kb) in edges:
            if ins[i] != c or b2[idx[c]] != e or b2 not in held:
                continue
            if any(b2[idx[x]] == xb for x, (xb, _) in asyncs.items()):
                continue
            y = states[(b2, kb)].get(o0)
            if y is None or states[(a, ka)].get(o0) is None:
                continue
            d = tuple(b2[idx[q]] for q in data)
            if tt.setdefault(d, y) != y:
                raise EpricError(f"cell {cell.name}: the state after {c}'s edge depends on history")
        # the inactive edge never moves the output
        for (a, ka), i, (b2, kb) in edges:
            if ins[i] == c and b2[idx[c]] != e and b2 in held:
                ya, yb = states[(a, ka)].get(o0), states[(b2, kb)].get(o0)
                if ya is not None and yb is not None and ya != yb:
                    raise EpricError(f"cell {cell.name}: both edges of {c} move {o0}")
        if len(tt) != 2 ** len(data):
            raise EpricError(f"cell {cell.name}: next state seen for {len(tt)} of {2 ** len(data)} data vectors")
        _data_out(f, data, tt, outs, seen, vecs, idx, None)
        if f.kind == "clock_gate":
            _gate_node(f, net, idx)
    f.asyncs = {}
    for p, (b, y) in asyncs.items():
        f.asyncs[p] = (b, y if f.iq_out == o0 else 1 - y)
    lit = lambda p, b: p if b else f"!{p}"
    cl = [lit(p, b) for p, (b, y) in f.asyncs.items() if y == 0]
    pr = [lit(p, b) for p, (b, y) in f.asyncs.items() if y == 1]
    f.clear, f.preset = "+".join(cl), "+".join(pr)
    if cl and pr:      # both active: what the outputs show there (IQ, IQN)
        v = tuple(next((b for q, (b, y) in f.asyncs.items() if q == p), 0) for p in ins)
        s = next(s for (w, _), s in states.items() if w == v)
        qn = [o for o in outs if f.out_fn.get(o) == "IQN"]
        hl = lambda x: "H" if x else "L"
        iq = s[f.iq_out]
        f.clear_preset = (hl(iq), hl(s[qn[0]]) if qn else hl(1 - iq))
    return f


def _data_out(f, data, tt, outs, seen, vecs, idx, act):
    """Which output is IQ (the one whose captured value is positive unate in the data), the
    others IQ or IQN; next_state expression over the data pins."""
    pos = lambda t: sum(t.values())
    o0 = outs[0]
    inv = {k: 1 - y for k, y in tt.items()}
    # IQ is the polarity in which the stored value has the more ones over the data vectors for the
    # first data pin at 1 (a D flip-flop: Q = D); ties keep the first output
    first_hi = lambda t: sum(y for k, y in t.items() if k and k[0] == 1) - sum(y for k, y in t.items() if k and k[0] == 0)
    flip = first_hi(inv) > first_hi(tt)
    iqtt = inv if flip else tt
    f.data_pins, f.next_tt = data, iqtt
    f.next_state = _expr(data, iqtt)
    # every output against the first: equal or inverted in every known state
    both = lambda v: sum(v[idx[p]] == b for p, (b, _) in f.asyncs.items()) > 1
    for o in outs:
        known = [s for (v, _), s in f.states.items()
                 if s.get(o) is not None and s.get(o0) is not None and not both(v)]
        same = all(s[o] == s[o0] for s in known)
        opp = all(s[o] != s[o0] for s in known)
        if same:
            f.out_fn[o] = "IQN" if flip else "IQ"
        elif opp:
            f.out_fn[o] = "IQ" if flip else "IQN"
        else:
            raise EpricError(f"cell {f.cell}: output {o} is neither {o0} nor its inverse")
    f.iq_out = next(o for o in outs if f.out_fn[o] == "IQ") if "IQ" in f.out_fn.values() else o0


def _gate_node(f: SeqFunction, net: Net, idx):
    """The clock gate's storage node: follows next_state (or its inverse) while the clock is
    inactive, and is seen at both values with the clock active for the same inputs."""
    best = None
    for n in net.nodes:
        if n in f.outputs:
            continue
        for pol in (1, 0):
            ok, held = True, {}
            for (v, _), s in f.states.items():
                x = s.get(n)
                if x is None:
                    continue
                d = tuple(v[idx[q]] for q in f.data_pins)
                if v[idx[f.clock]] != f.active:
                    if (x if pol else 1 - x) != f.next_tt[d]:
                        ok = False
                        break
                else:
                    held.setdefault(v, set()).add(x)
            if ok and any(len(h) == 2 for h in held.values()):
                best = best or (n, pol)
    if best is None:
        raise EpricError(f"cell {f.cell}: no internal node latches the gate while {f.clock} is inactive")
    f.gate_node, f.gate_pol = best
    f.out_fn = {o: f"{f.clock_expr} * {f.gate_node}" for o in f.outputs}
