"""Small text-level edits of a Liberty file, used to plant faults on copies (and nothing else)."""
from __future__ import annotations

import re

from epric import EpricError
from epric.liberty.read import norm_when


def _block_end(text: str, start: int) -> int:
    """Index just past the '}' closing the first '{' at or after start."""
    i = text.index("{", start)
    depth = 0
    for j in range(i, len(text)):
        if text[j] == "{":
            depth += 1
        elif text[j] == "}":
            depth -= 1
            if depth == 0:
                return j + 1
    raise EpricError("unbalanced braces")


def cell_span(text: str, cell: str):
    m = re.search(r"^\s*cell \(\s*\"?%s\"?\s*\)" % re.escape(cell), text, re.M)
    if not m:
        raise EpricError(f"cell {cell} not in file")
    return m.start(), _block_end(text, m.start())


def timing_span(text: str, cell: str, related_pin: str, when: str = ""):
    c0, c1 = cell_span(text, cell)
    for m in re.finditer(r"timing \(\s*\)\s*\{", text[c0:c1]):
        s = c0 + m.start()
        e = _block_end(text, s)
        body = text[s:e]
        rp = re.search(r'related_pin : "([^"]+)"', body).group(1)
        w = re.search(r'when : "([^"]+)"', body)
        if rp == related_pin and norm_when(w.group(1) if w else "") == norm_when(when):
            return s, e
    raise EpricError(f"cell {cell}: no timing group related_pin {related_pin} when '{when}'")


def edit_timing(text: str, cell: str, related_pin: str, when: str, fn) -> str:
    s, e = timing_span(text, cell, related_pin, when)
    return text[:s] + fn(text[s:e]) + text[e:]


def swap_tables(body: str, a="cell_rise", b="cell_fall") -> str:
    return body.replace(f"{a} (", "\x00").replace(f"{b} (", f"{a} (").replace("\x00", f"{b} (")


def scale_table(body: str, table: str, factor: float) -> str:
    s = body.index(f"{table} (")
    e = _block_end(body, s)
    blk = body[s:e]
    v0 = blk.index("values")
    vals = re.sub(r"-?\d+\.?\d*(?:[eE][-+]?\d+)?",
                  lambda m: f"{float(m.group(0)) * factor:.6g}", blk[v0:])
    return body[:s] + blk[:v0] + vals + body[e:]


def set_sense(body: str, sense: str) -> str:
    return re.sub(r"timing_sense : \w+;", f"timing_sense : {sense};", body, count=1)


def set_pin_capacitance(text: str, cell: str, pin: str, rise: float, fall: float) -> str:
    """An input pin's rise/fall capacitance (library units), its ranges and `capacitance` (the mean)."""
    c0, c1 = cell_span(text, cell)
    m = re.search(r"pin \(\s*\"?%s\"?\s*\)" % re.escape(pin), text[c0:c1])
    if not m:
        raise EpricError(f"cell {cell}: no pin {pin}")
    s = c0 + m.start()
    e = _block_end(text, s)
    b = text[s:e]
    b = re.sub(r"(\n\s*)capacitance : [^;]+;", rf"\g<1>capacitance : {(rise + fall) / 2:.6g};", b, count=1)
    for edge, v in (("rise", rise), ("fall", fall)):
        b = re.sub(rf"{edge}_capacitance : [^;]+;", f"{edge}_capacitance : {v:.6g};", b, count=1)
        b = re.sub(rf"{edge}_capacitance_range \([^)]*\)", f"{edge}_capacitance_range ({v:.6g}, {v:.6g})", b, count=1)
    return text[:s] + b + text[e:]

def pin_span(text: str, cell: str, pin: str):
    c0, c1 = cell_span(text, cell)
    m = re.search(r"^\s*pin \(\s*\"?%s\"?\s*\)" % re.escape(pin), text[c0:c1], re.M)
    if not m:
        raise EpricError(f"cell {cell}: no pin {pin}")
    return c0 + m.start(), _block_end(text, c0 + m.start())


def seq_timing_span(text: str, cell: str, pin: str, related_pin: str, timing_type: str, when: str = ""):
    """A timing group of one pin by related pin, timing_type and when (a sequential cell's pins hold
    several groups of one related pin)."""
    p0, p1 = pin_span(text, cell, pin)
    for m in re.finditer(r"timing \(\s*\)\s*\{", text[p0:p1]):
        s = p0 + m.start()
        e = _block_end(text, s)
        body = text[s:e]
        rp = re.search(r'related_pin : "([^"]+)"', body).group(1)
        tt = re.search(r"timing_type : (\w+);", body)
        w = re.search(r'when : "([^"]+)"', body)
        if rp == related_pin and (tt.group(1) if tt else "combinational") == timing_type and \
                norm_when(w.group(1) if w else "") == norm_when(when):
            return s, e
    raise EpricError(f"cell {cell} pin {pin}: no {timing_type} group related_pin {related_pin} when '{when}'")


def edit_seq_timing(text: str, cell: str, pin: str, related_pin: str, timing_type: str, fn, when: str = "") -> str:
    s, e = seq_timing_span(text, cell, pin, related_pin, timing_type, when)
    return text[:s] + fn(text[s:e]) + text[e:]
