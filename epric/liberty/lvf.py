"""LVF (Liberty Variation Format) sigma tables written into an epric per-cell Liberty.

Every combinational timing group gets, beside its cell_rise/cell_fall/rise_transition/
fall_transition, the groups ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition
and ocv_sigma_fall_transition, each twice (sigma_type early and late), on the same template and
index as the nominal table.  OpenSTA 3.1.0 reads them (sta_pocv_mode normal / skew_normal).
"""
from __future__ import annotations

import re
from pathlib import Path

from epric import EpricError
from epric.kit import atomic_write

NOMINAL = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
_PIN = re.compile(r"^\s*pin \((\w+)\) \{")
_TABLE = re.compile(r"^(\s*)(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{")


def lvf_name(table: str) -> str:
    return f"ocv_sigma_{table}"


def _attr(lines, name):
    for ln in lines:
        m = re.match(rf'^\s*{name}\s*:\s*"?([^";]*)"?\s*;', ln)
        if m:
            return m.group(1).strip()
    return None


def annotate(text: str, sig: dict, tu: float, where: str = "") -> str:
    """text: one epric Liberty (per cell or merged); sig: {(cell, pin, related_pin, when):
    {table: {'early': array, 'late': array}}} in seconds; tu: the library's time unit in s.
    Every combinational timing group must have its sigmas (else an error naming it)."""
    from epric.liberty.read import norm_when
    from epric.liberty.write import _table
    lines = text.splitlines()
    out, cell, pin, used = [], None, None, set()
    i = 0
    while i < len(lines):
        ln = lines[i]
        m = re.match(r"^\s*cell \((\w+)\) \{", ln)
        if m:
            cell = m.group(1)
        m = _PIN.match(ln)
        if m:
            pin = m.group(1)
        if ln.strip() == "timing () {":
            ind = ln[: len(ln) - len(ln.lstrip())]
            j = i + 1
            while j < len(lines) and lines[j] != ind + "}":
                j += 1
            if j == len(lines):
                raise EpricError(f"{where}: timing group of {cell}/{pin} not closed")
            body = lines[i + 1:j]
            ttype = _attr(body, "timing_type") or "combinational"
            out += lines[i:j]
            if ttype == "combinational":
                key = (cell, pin, _attr(body, "related_pin"), norm_when(_attr(body, "when")))
                if key not in sig:
                    raise EpricError(f"{where}: no sigma for timing group {key}")
                used.add(key)
                for ln2 in body:
                    mt = _TABLE.match(ln2)
                    if not mt:
                        continue
                    q, tname, tmpl = mt.groups()
                    k = body.index(ln2)
                    i1 = [float(x) for x in re.findall(r"[-0-9.eE+]+", body[k + 1].split("(", 1)[1])]
                    i2 = [float(x) for x in re.findall(r"[-0-9.eE+]+", body[k + 2].split("(", 1)[1])]
                    for st in ("early", "late"):
                        arr = sig[key][tname][st]
                        if arr.shape != (len(i1), len(i2)):
                            raise EpricError(f"{where}: sigma of {key} {tname} is {arr.shape}, grid "
                                             f"{len(i1)}x{len(i2)}")
                        if (arr < 0).any():
                            raise EpricError(f"{where}: negative sigma in {key} {tname} {st}")
                        t = _table(lvf_name(tname), tmpl, i1, i2, arr, tu, q).split("\n")
                        out += [t[0], f"{q}  sigma_type : {st};"] + t[1:]
            out.append(lines[j])
            i = j + 1
            continue
        out.append(ln)
        i += 1
    unused = set(sig) - used
    if unused:
        raise EpricError(f"{where}: sigmas for timing groups the library does not hold: {sorted(unused)[:3]}")
    return "\n".join(out) + "\n"


def write(src: Path, dst: Path, sig: dict, tu: float):
    """dst = src with the LVF groups (atomically)."""
    atomic_write(Path(dst), annotate(Path(src).read_text(), sig, tu, str(src)))
