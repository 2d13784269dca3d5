"""Read NLDM tables back from a Liberty file (ours or the kit's) into plain dicts.

Keys: (cell, out_pin, related_pin, when) with `when` normalised to a sorted literal string
("" for the default group).  Values in library units as written.  Power: out["power"] keyed
alike (an input pin's own groups: related_pin ""), tables (index_1, index_2 or None, values);
out["leakage"] {(cell, when): value}, out["cell_leakage"] {cell: value}.
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from epric import EpricError

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def norm_when(w: str | None) -> str:
    """A product of literals as sorted 'A&!B'; a sum of such products as its sorted terms joined by
    '|' (epric writes sums where one group covers several side states)."""
    if not w:
        return ""
    terms = [t for t in re.split(r"[+|]", str(w).strip('"')) if t.strip(" ()")]
    norm = sorted("&".join(sorted((x for x in re.split(r"[\s\*&()]+", t) if x), key=lambda x: x.lstrip("!")))
                  for t in terms)
    return "|".join(norm)


def related_key(related: str, timing_type) -> str:
    """The related pin, with the timing type after a colon unless it is combinational (so that a
    three-state pin's enable and disable groups, or a clock's setup and hold, stay apart).  The
    kit's three_state_enable_rise/_fall are the rise/fall halves of three_state_enable."""
    tt = str(timing_type).strip('"') if timing_type is not None else "combinational"
    if tt == "combinational":
        return related
    for half in ("_rise", "_fall"):
        if tt.startswith("three_state_") and tt.endswith(half):
            tt = tt[: -len(half)]
    return f"{related}:{tt}"


def read(path: Path, cells=None) -> dict:
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        lib = parse_liberty(path.read_text())
    except Exception as e:  # the parser's own errors carry no file name
        raise EpricError(f"{path}: not readable as Liberty ({e})")
    out = {"arcs": {}, "pins": {}, "sense": {}, "function": {}, "sdf_cond": {}, "power": {}, "leakage": {},
           "cell_leakage": {}, "three_state": {}, "out_cap": {}, "constraints": {}, "seq": {},
           "clock_pins": set()}
    for cell in lib.get_groups("cell"):
        cname = str(cell.args[0]).strip('"')
        if cells and cname not in cells:
            continue
        if cell["cell_leakage_power"] is not None:
            out["cell_leakage"][cname] = float(cell["cell_leakage_power"])
        for lk in cell.get_groups("leakage_power"):
            out["leakage"][(cname, norm_when(lk["when"]))] = float(lk["value"])
        for kind in ("ff", "latch", "statetable"):          # a sequential cell's state group
            for g in cell.get_groups(kind):
                out["seq"][cname] = {"group": kind, **{a.name: str(a.value).strip('"') for a in g.attributes}}
        for pin in cell.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            d = str(pin["direction"]).strip('"')
            for ip in pin.get_groups("internal_power"):
                rel = ip["related_pin"]
                key = (cname, pname, str(rel).strip('"') if rel is not None else "", norm_when(ip["when"]))
                tabs = {}
                for tn in POWER_TABLES:
                    for g in ip.get_groups(tn):        # a `scalar` table has no index
                        ix = [np.array(g.get_array(k)[0], float) if g[k] is not None else None
                              for k in ("index_1", "index_2")]
                        tabs[tn] = (ix[0], ix[1], np.array(g.get_array("values"), float))
                out["power"][key] = tabs
            if d == "input":
                out["pins"][(cname, pname)] = {k: float(pin[k]) for k in
                                               ("capacitance", "rise_capacitance", "fall_capacitance")
                                               if pin[k] is not None}
                _constraints(out["constraints"], cname, pname, pin)
                if str(pin["clock"]).strip('"') == "true":
                    out["clock_pins"].add((cname, pname))
                continue
            if pin["function"] is not None:
                out["function"][(cname, pname)] = str(pin["function"]).strip('"')
            if pin["three_state"] is not None:
                out["three_state"][(cname, pname)] = str(pin["three_state"]).strip('"')
                if pin["capacitance"] is not None:          # a Hi-Z output's own capacitance
                    out["out_cap"][(cname, pname)] = float(pin["capacitance"])
            for t in pin.get_groups("timing"):
                rel = related_key(str(t["related_pin"]).strip('"'), t["timing_type"])
                key = (cname, pname, rel, norm_when(t["when"]))
                out["sense"][key] = str(t["timing_sense"])
                if t["sdf_cond"] is not None:
                    out["sdf_cond"][key] = str(t["sdf_cond"]).strip('"')
                tabs = {}
                for tn in TABLES:
                    gs = t.get_groups(tn)
                    if gs:
                        g = gs[0]
                        tabs[tn] = (np.array(g.get_array("index_1")[0], float),
                                    np.array(g.get_array("index_2")[0], float),
                                    np.array(g.get_array("values"), float))
                out["arcs"][key] = tabs
    return out


CONSTRAINTS = ("rise_constraint", "fall_constraint")


def _constraints(out, cname, pname, pin):
    """Constraint tables of an input pin: (cell, pin, related:timing_type, table) ->
    (index_1, index_2 or None, values) in library units (a pulse width's table is 1-D)."""
    for t in pin.get_groups("timing"):
        rel = related_key(str(t["related_pin"]).strip('"'), t["timing_type"])
        for tn in CONSTRAINTS:
            for g in t.get_groups(tn):
                i2 = g.get_array("index_2") if g["index_2"] is not None else None
                v = np.array(g.get_array("values"), float)
                out[(cname, pname, rel, tn)] = (np.array(g.get_array("index_1")[0], float),
                                                None if i2 is None else np.array(i2[0], float),
                                                v[0] if i2 is None else v)


def read_header(path: Path) -> dict:
    """time_unit, capacitive_load_unit (and voltage_unit, leakage_power_unit where written) as in
    a Liberty file (quick text scan)."""
    text = Path(path).read_text()[:20000]
    tm = re.search(r"time_unit\s*:\s*\"?([^;\"]+)\"?\s*;", text)
    cm = re.search(r"capacitive_load_unit\s*(\([^)]*\))", text)
    if not tm or not cm:
        raise EpricError(f"{path}: time_unit or capacitive_load_unit missing")
    out = {"time_unit": tm.group(1), "capacitive_load_unit": cm.group(1)}
    for k in ("voltage_unit", "leakage_power_unit", "nom_voltage"):   # power's (absent: not needed)
        m = re.search(k + r"\s*:\s*\"?([^;\"]+)\"?\s*;", text)
        if m:
            out[k] = m.group(1)
    return out


def interp(tab, x1, x2):
    """Liberty bilinear interpolation (extrapolating linearly outside the grid, as OpenSTA does)."""
    i1, i2, v = tab

    def seg(ix, x):
        k = int(np.clip(np.searchsorted(ix, x) - 1, 0, len(ix) - 2))
        return k, (x - ix[k]) / (ix[k + 1] - ix[k])

    a, u = seg(i1, x1)
    b, w = seg(i2, x2)
    return ((1 - u) * (1 - w) * v[a, b] + u * (1 - w) * v[a + 1, b]
            + (1 - u) * w * v[a, b + 1] + u * w * v[a + 1, b + 1])
