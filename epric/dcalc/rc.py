"""RC trees from SPEF nets, and their moments.

Moments by path tracing (Pillage & Rohrer, "Asymptotic Waveform Evaluation for Timing
Analysis", IEEE TCAD 9(4), 1990, sec. III; Ratzlaff & Pillage, RICE, 1994): with a unit step at
the root, node voltage moments obey m_0 = 1 and
    m_j(n) = m_j(parent) - R(parent, n) * sum_{k downstream of n, incl. n} C_k m_{j-1}(k),
so m_1 is minus the Elmore delay.  The driving-point admittance Y(s) = sum_j y_j s^j has
y_{j+1} = sum_n C_n m_j(n), i.e. y1 = total C, y2 = -sum C * Elmore, y3 = sum C m_2.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from epric import EpricError


@dataclass
class Tree:
    root: str
    parent: dict = field(default_factory=dict)    # node -> (parent, R)
    cap: dict = field(default_factory=dict)       # node -> F
    children: dict = field(default_factory=dict)  # node -> [child]

    def order(self):
        """Nodes root first (pre-order)."""
        out, stack = [], [self.root]
        while stack:
            n = stack.pop()
            out.append(n)
            stack.extend(reversed(self.children.get(n, [])))
        return out

    @property
    def total_cap(self):
        return sum(self.cap.values())


def from_edges(root: str, res: list, caps: list, extra_caps: dict | None = None, name="net") -> Tree:
    """Tree from resistor edges (a, b, ohm) and grounded caps (node, F); extra_caps (pin caps)
    are added to their nodes.  Loops and floating parts are errors naming the net."""
    adj = {}
    for a, b, r in res:
        if r <= 0:
            raise EpricError(f"{name}: non-positive resistance {r} between {a} and {b}")
        adj.setdefault(a, []).append((b, r))
        adj.setdefault(b, []).append((a, r))
    t = Tree(root)
    t.cap = {root: 0.0}
    seen, stack = {root}, [root]
    while stack:
        n = stack.pop()
        for m, r in adj.get(n, []):
            if m in seen:
                if t.parent.get(n, (None,))[0] != m:
                    raise EpricError(f"{name}: resistor loop at {m} (only RC trees are supported)")
                continue
            seen.add(m)
            t.parent[m] = (n, r)
            t.children.setdefault(n, []).append(m)
            t.cap[m] = 0.0
            stack.append(m)
    for node, c in list(caps) + list((extra_caps or {}).items()):
        if node not in seen:
            raise EpricError(f"{name}: capacitance on {node}, which the resistors do not reach from {root}")
        t.cap[node] += c
    return t


SOURCE = "__source__"


def with_source(t: Tree, rd: float) -> Tree:
    """The tree behind a source resistance rd: a new root SOURCE joined to the old root by rd
    (the Thevenin driver of dmp.py in front of the whole RC tree)."""
    n = Tree(SOURCE, dict(t.parent), dict(t.cap), {k: list(v) for k, v in t.children.items()})
    n.parent[t.root] = (SOURCE, rd)
    n.children[SOURCE] = [t.root]
    n.cap[SOURCE] = 0.0
    return n


def moments(t: Tree, order: int = 3) -> dict:
    """{node: [m0, m1, ..., m_order]} voltage moments for a unit step at the root."""
    nodes = t.order()
    m = {n: [1.0] for n in nodes}
    for j in range(1, order + 1):
        down = {}
        for n in reversed(nodes):  # downstream sums of C * m_{j-1}
            down[n] = t.cap[n] * m[n][j - 1] + sum(down[c] for c in t.children.get(n, []))
        for n in nodes:
            if n == t.root:
                m[n].append(0.0)
            else:
                p, r = t.parent[n]
                m[n].append(m[p][j] - r * down[n])
    return m


def admittance(t: Tree, order: int = 3) -> list:
    """[y1, y2, ..., y_order] of the driving-point admittance at the root."""
    m = moments(t, order - 1)
    return [sum(t.cap[n] * m[n][j] for n in t.cap) for j in range(order)]


def elmore(t: Tree) -> dict:
    return {n: -v[1] for n, v in moments(t, 1).items()}


def pi_model(y1: float, y2: float, y3: float):
    """O'Brien & Savarino, "Modeling the driving-point characteristic of resistive interconnect
    for accurate delay estimation", ICCAD 1989: the pi (C_near, R, C_far) with the same first
    three admittance moments.  C_far = y2^2/y3, R = -y3^2/y2^3, C_near = y1 - C_far."""
    if y2 == 0 or y3 == 0:
        return y1, 0.0, 0.0   # a lumped capacitor
    c_far = y2 * y2 / y3
    r = -y3 * y3 / (y2 ** 3)
    return y1 - c_far, r, c_far
