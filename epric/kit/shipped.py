"""The kit's shipped Liberty, read only for its header (units, thresholds, PVT, templates) and
each table's index grid; table values are never read here (only reports compare with them)."""
from __future__ import annotations

import json
from pathlib import Path

from epric import EpricError
from epric.kit.pdk import atomic_write, kit_dir, sha
from epric.kit.corners import PROCESS, _ttag, _vtag, parse_label


#: names the shipped files use for simple header attributes we copy (units, thresholds, PVT)
HEADER_ATTRS = (
    "delay_model", "capacitive_load_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "time_unit", "voltage_unit",
    "input_threshold_pct_fall", "input_threshold_pct_rise",
    "output_threshold_pct_fall", "output_threshold_pct_rise",
    "slew_derate_from_library",
    "slew_lower_threshold_pct_fall", "slew_lower_threshold_pct_rise",
    "slew_upper_threshold_pct_fall", "slew_upper_threshold_pct_rise",
    "nom_process", "nom_temperature", "nom_voltage",
    "default_max_transition", "default_input_pin_cap", "default_output_pin_cap",
    "default_inout_pin_cap", "default_fanout_load", "default_leakage_power_density",
    "default_cell_leakage_power", "in_place_swap_mode",
)


def _shipped_name(proc_kind: str, v: float, t: float) -> str:
    return f"sg13g2_stdcell_{proc_kind}_{_vtag(v)}V_{_ttag(t)}C.lib"


def shipped_lib(corner: str) -> Path | None:
    """The shipped Liberty of exactly this PVT (ss <-> slow, ff <-> fast, tt <-> typ), or None."""
    proc, v, t = parse_label(corner)
    kind = PROCESS[proc][1]
    if kind is None:
        return None
    p = kit_dir() / "libs.ref/sg13g2_stdcell/lib" / _shipped_name(kind, v, t)
    return p if p.is_file() else None


def header_source(corner: str) -> Path:
    """The shipped file whose header and index grids a library at this PVT follows: the matching
    file where the kit ships one, else tt's (typ 1.20 V 25 C) with the PVT put in."""
    return shipped_lib(corner) or (kit_dir() / "libs.ref/sg13g2_stdcell/lib" / _shipped_name("typ", 1.2, 25.0))


def corner_info(corner: str):
    """(.lib section, matching shipped Liberty name or None, V, T) of a corner label."""
    proc, v, t = parse_label(corner)
    lib = shipped_lib(corner)
    return PROCESS[proc][0], (lib.name if lib else None), v, t


def _parse_header_and_grids(libpath: Path) -> dict:
    from liberty.parser import parse_liberty

    lib = parse_liberty(libpath.read_text())
    header = {}
    for a in lib.attributes:
        if a.name in HEADER_ATTRS:
            header[a.name] = _attr_text(a.value)
    opcond = {}
    for g in lib.get_groups("operating_conditions"):
        opcond = {"name": str(g.args[0]).strip('"'),
                  **{a.name: _attr_text(a.value) for a in g.attributes}}
    templates, power_templates = {}, {}
    for g in lib.groups:
        if g.group_name == "lu_table_template":
            templates[str(g.args[0])] = {a.name: _attr_text(a.value) for a in g.attributes}
        if g.group_name == "power_lut_template":
            power_templates[str(g.args[0])] = {a.name: _attr_text(a.value) for a in g.attributes}
    grids, constraints = {}, {}
    for cell in lib.get_groups("cell"):
        cname = str(cell.args[0]).strip('"')
        cg = {}
        for pin in cell.get_groups("pin"):
            pname = str(pin.args[0]).strip('"')
            for t in pin.get_groups("timing"):
                rel = str(t["related_pin"]).strip('"')
                when = t["when"]
                when = str(when).strip('"') if when is not None else ""
                for tab in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    for g in t.get_groups(tab):
                        cg.setdefault(pname, {}).setdefault(rel, {})[f"{when}|{tab}"] = {
                            "template": str(g.args[0]),
                            "index_1": [float(x) for x in g.get_array("index_1")[0]],
                            "index_2": [float(x) for x in g.get_array("index_2")[0]],
                        }
            for t in pin.get_groups("timing"):           # constraint grids (sequential cells)
                for tab in ("rise_constraint", "fall_constraint"):
                    for g in t.get_groups(tab):
                        i2 = g.get_array("index_2") if g["index_2"] is not None else None
                        constraints.setdefault(cname, []).append({
                            "pin": pname, "related_pin": str(t["related_pin"]).strip('"'),
                            "timing_type": str(t["timing_type"]).strip('"'), "table": tab,
                            "template": str(g.args[0]),
                            "index_1": [float(x) for x in g.get_array("index_1")[0]],
                            "index_2": [float(x) for x in i2[0]] if i2 is not None else None})
            mc = pin["max_capacitance"]
            if mc is not None:
                cg.setdefault(pname, {})["__max_capacitance"] = float(mc)
        grids[cname] = cg
    return {"library": str(lib.args[0]), "header": header, "operating_conditions": opcond,
            "templates": templates, "power_templates": power_templates, "grids": grids,
            "constraints": constraints,
            "default_operating_conditions": _attr_text(lib["default_operating_conditions"])}


def _attr_text(v) -> str:
    if isinstance(v, list):
        return "(" + ",".join(str(x) for x in v) + ")"
    return str(v)


def shipped_info(corner: str, cache_dir: Path | None = None) -> dict:
    """Header + grids for a library at `corner` (a PVT label), cached as JSON under build/.
    From the matching shipped file where there is one; otherwise tt's file with nom_voltage,
    nom_temperature and the operating_conditions set to this PVT (`info['pvt_from']` says so)."""
    libpath = header_source(corner)
    if not libpath.is_file():
        raise EpricError(f"shipped Liberty not found: {libpath}")
    st = libpath.stat()
    key = sha(f"{libpath}|{st.st_size}|{st.st_mtime_ns}|v4")
    cache_dir = Path(cache_dir or Path("build/cache"))
    cpath = cache_dir / f"shipped_{libpath.stem}_{key}.json"
    if cpath.is_file():
        info = json.loads(cpath.read_text())
    else:
        info = _parse_header_and_grids(libpath)
        atomic_write(cpath, json.dumps(info))
    if shipped_lib(corner) is None:
        _, v, t = parse_label(corner)
        name = f"sg13g2_epric_{corner}"
        info["header"]["nom_voltage"] = f"{v:g}"
        info["header"]["nom_temperature"] = f"{t:g}"
        oc = info["operating_conditions"]
        oc.update({"name": name, "voltage": f"{v:g}", "temperature": f"{t:g}"})
        info["default_operating_conditions"] = name
        info["pvt_from"] = f"header and grids of {libpath.name}, PVT set to {v:g} V {t:g} C"
    return info


def cell_grid(info: dict, cell: str, out_pin: str) -> tuple[list, list, float]:
    """(index_1, index_2, max_capacitance) of a cell's output pin in the shipped file.

    All timing tables of one output pin of the kit's cells share one grid; we check that here
    and fail rather than guess."""
    cg = info["grids"].get(cell)
    if not cg or out_pin not in cg:
        raise EpricError(f"cell {cell} pin {out_pin}: no timing grid in the shipped Liberty")
    grids = set()
    for rel, tabs in cg[out_pin].items():
        if rel.startswith("__"):
            continue
        for t in tabs.values():
            grids.add((tuple(t["index_1"]), tuple(t["index_2"])))
    if len(grids) != 1:
        # three-state outputs: the kit's rise and fall tables have index_2 shifted by the output's
        # own rise resp. fall capacitance; one grid serves both (that of cell_rise, the first
        # combinational arc's), the other side's tables are compared by interpolation
        rises = [(tuple(t["index_1"]), tuple(t["index_2"])) for rel, tabs in cg[out_pin].items()
                 if not rel.startswith("__") for k, t in tabs.items() if k.endswith("|cell_rise")]
        if len({g[0] for g in grids}) != 1 or not rises:
            raise EpricError(f"cell {cell} pin {out_pin}: shipped tables use {len(grids)} grids "
                             "with different input transitions; per-arc grids are not supported")
        grids = {rises[0]}
    i1, i2 = grids.pop()
    return list(i1), list(i2), cg[out_pin]["__max_capacitance"]
