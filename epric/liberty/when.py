"""Liberty boolean expressions (`when`, `function`) by meaning: the set of input assignments
that satisfy them, so that `A2*B1` (the kit's) and `A2*B1*!B2` (epric's) are compared as what
they are -- the second a sub-case of the first -- not as strings.

Grammar (Liberty's): `!x` and `x'` negate, `*`, `&` and juxtaposition are AND, `+` and `|` are
OR, `^` is XOR, parentheses group, `1`/`0` are constants.
"""
from __future__ import annotations

import re
from itertools import product

from .. import EpricError

_TOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*)|([01])|(.))")


def _tokens(text: str):
    out = []
    for m in _TOK.finditer(text):
        if m.group(1):
            out.append(("id", m.group(1)))
        elif m.group(2):
            out.append(("const", int(m.group(2))))
        elif m.group(3) and not m.group(3).isspace():
            out.append(("op", m.group(3)))
    return out


class _Parser:
    def __init__(self, text: str):
        self.text, self.toks, self.i = text, _tokens(text), 0

    def peek(self):
        return self.toks[self.i] if self.i < len(self.toks) else (None, None)

    def take(self):
        t = self.peek()
        self.i += 1
        return t

    def parse(self):
        node = self.expr_or()
        if self.i != len(self.toks):
            raise EpricError(f"Liberty expression '{self.text}': unexpected '{self.peek()[1]}'")
        return node

    def expr_or(self):
        node = self.expr_xor()
        while self.peek() in (("op", "+"), ("op", "|")):
            self.take()
            node = ("or", node, self.expr_xor())
        return node

    def expr_xor(self):
        node = self.expr_and()
        while self.peek() == ("op", "^"):
            self.take()
            node = ("xor", node, self.expr_and())
        return node

    def expr_and(self):
        node = self.unary()
        while True:
            k, v = self.peek()
            if (k, v) in (("op", "*"), ("op", "&")):
                self.take()
                node = ("and", node, self.unary())
            elif k in ("id", "const") or (k, v) in (("op", "!"), ("op", "(")):
                node = ("and", node, self.unary())     # juxtaposition
            else:
                return node

    def unary(self):
        k, v = self.peek()
        if (k, v) == ("op", "!"):
            self.take()
            return ("not", self.unary())
        node = self.atom()
        while self.peek() == ("op", "'"):
            self.take()
            node = ("not", node)
        return node

    def atom(self):
        k, v = self.take()
        if k == "id":
            return ("id", v)
        if k == "const":
            return ("const", v)
        if (k, v) == ("op", "("):
            node = self.expr_or()
            if self.take() != ("op", ")"):
                raise EpricError(f"Liberty expression '{self.text}': missing ')'")
            return node
        raise EpricError(f"Liberty expression '{self.text}': unexpected '{v}'")


def parse(text: str):
    text = (text or "").strip().strip('"')
    return ("const", 1) if not text else _Parser(text).parse()


def names(node) -> set:
    if node[0] == "id":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(names(n) for n in node[1:]))


def evaluate(node, env: dict) -> int:
    op = node[0]
    if op == "id":
        if node[1] not in env:
            raise EpricError(f"Liberty expression names unknown pin '{node[1]}'")
        return int(env[node[1]])
    if op == "const":
        return node[1]
    if op == "not":
        return 1 - evaluate(node[1], env)
    a, b = evaluate(node[1], env), evaluate(node[2], env)
    return {"and": a & b, "or": a | b, "xor": a ^ b}[op]


def minterms(text: str, pins) -> frozenset:
    """Assignments (tuples of 0/1 in the order of `pins`) for which the expression is true."""
    node = parse(text)
    pins = list(pins)
    unknown = names(node) - set(pins)
    if unknown:
        raise EpricError(f"Liberty expression '{text}' names {sorted(unknown)}, not among {pins}")
    return frozenset(v for v in product((0, 1), repeat=len(pins)) if evaluate(node, dict(zip(pins, v))))


def relation(a: str, b: str, pins) -> str:
    """'same', 'sub' (a implies b), 'super' (b implies a), 'overlap' or 'disjoint'."""
    ma, mb = minterms(a, pins), minterms(b, pins)
    if ma == mb:
        return "same"
    if ma <= mb:
        return "sub"
    if mb <= ma:
        return "super"
    return "overlap" if ma & mb else "disjoint"
