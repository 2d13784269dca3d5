"""Write one cell's Liberty (NLDM), merge per-cell files into a library, read tables back.

The header (units, thresholds, derate, PVT, operating_conditions, table and power templates) is
the shipped file's; values are ours.  Numbers are written with %.6g in library units (energy:
capacitive_load_unit x voltage_unit^2; leakage: leakage_power_unit).
"""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from epric import EpricError
from epric.kit import atomic_write
from epric.units import cap_unit, energy_unit, power_unit, time_unit

KEY_RE = re.compile(r"/\* epric key: (\w+) \*/")
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def g(x: float) -> str:
    return f"{x:.6g}"


def _row(vals) -> str:
    return ", ".join(g(v) for v in vals)


def _table(name, template, i1, i2, arr, scale, ind):
    lines = [f"{ind}{name} ({template}) {{",
             f'{ind}  index_1 ("{_row(i1)}");',
             f'{ind}  index_2 ("{_row(i2)}");',
             f"{ind}  values ( \\"]
    rows = [f'{ind}    "{_row(np.asarray(r) / scale)}"' for r in arr]
    lines.append(", \\\n".join(rows) + " \\")
    lines.append(f"{ind}  );")
    lines.append(f"{ind}}}")
    return "\n".join(lines)


def _cell_head(m, ind, info=None):
    from epric.kit import lef
    out = [f"{ind}cell ({m.cell}) {{", f"{ind}  /* epric key: {m.key} */"]
    a = lef.area(m.cell)
    if a is not None:                        # the kit's layout: LEF SIZE w x h (um^2)
        out += [f"{ind}  area : {g(a)};", f'{ind}  cell_footprint : "{lef.footprint(m.cell)}";']
    if info is not None and getattr(m, "cell_leakage", None) is not None:
        pu = power_unit(info["header"]["leakage_power_unit"])
        out.append(f"{ind}  cell_leakage_power : {g(m.cell_leakage / pu)};")
        for when, w in getattr(m, "leakage", []):
            if when:
                out += [f"{ind}  leakage_power () {{", f"{ind}    value : {g(w / pu)};",
                        f'{ind}    when : "{when}";', f"{ind}  }}"]
    return out


def _power_templates(info):
    """(output pin template, input pin template): the shipped header's power_lut_templates over
    (input transition, output load) and over the input transition alone."""
    two = [n for n, t in info.get("power_templates", {}).items() if "variable_2" in t]
    one = [n for n, t in info.get("power_templates", {}).items() if "variable_2" not in t]
    if len(two) != 1 or len(one) != 1:
        raise EpricError(f"shipped Liberty: expected one 2-D and one 1-D power_lut_template, found {two} and {one}")
    return two[0], one[0]


def _power(p, related, when, tabs, tmpl, i1, i2, eu):
    """An internal_power group: rise_power/fall_power (J in, energy units out); `i2` None: 1-D."""
    out = [f"{p}internal_power () {{"]
    q = p + "  "
    if related:
        out.append(f'{q}related_pin : "{related}";')
    if when:
        out.append(f'{q}when : "{when}";')
    for t in ("rise_power", "fall_power"):
        if t not in tabs:             # an edge the event never makes (a clear's rise)
            continue
        if i2 is None:
            out += [f"{q}{t} ({tmpl}) {{", f'{q}  index_1 ("{_row(i1)}");',
                    f'{q}  values ("{_row(np.asarray(tabs[t]) / eu)}");', f"{q}}}"]
        else:
            out.append(_table(t, tmpl, i1, i2, tabs[t], eu, q))
    out.append(f"{p}}}")
    return out


def _timing(p, related, sense, ttype, when, sdf, tabs, tmpl, i1, i2, tu):
    out = [f"{p}timing () {{"]
    q = p + "  "
    out.append(f'{q}related_pin : "{related}";')
    if when:
        out.append(f'{q}sdf_cond : "{sdf}";')
    out.append(f"{q}timing_sense : {sense};")
    out.append(f"{q}timing_type : {ttype};")
    if when:
        out.append(f'{q}when : "{when}";')
    for t in TABLES:
        if t in tabs:
            out.append(_table(t, tmpl, i1, i2, tabs[t], tu, q))
    out.append(f"{p}}}")
    return out


def _cap_attrs(p, c, cu):
    return [f"{p}capacitance : {g((c['rise'] + c['fall']) / 2 / cu)};",
            f"{p}rise_capacitance : {g(c['rise'] / cu)};",
            f"{p}rise_capacitance_range ({g(c['rise_range'][0] / cu)}, {g(c['rise_range'][1] / cu)});",
            f"{p}fall_capacitance : {g(c['fall'] / cu)};",
            f"{p}fall_capacitance_range ({g(c['fall_range'][0] / cu)}, {g(c['fall_range'][1] / cu)});"]


def cell_text(m, info) -> str:
    """Liberty `cell` group for a CellModel (combinational or three-state)."""
    if getattr(m, "kind", "combinational") == "sequential":
        from epric.liberty import sequential
        return sequential.cell_text(m, info)
    if getattr(m, "kind", "combinational") not in ("combinational", "three_state"):
        return special_cell_text(m, info)
    from epric.char.tristate import sense_of
    h = info["header"]
    tu, cu = time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])
    tmpl = _template_name(info)
    ptmpl, itmpl = _power_templates(info)
    eu = energy_unit(h)
    ind = "  "
    out = _cell_head(m, ind, info)
    out.append(f"{ind}  pin ({m.out}) {{")
    p = ind + "    "
    out += [f'{p}direction : "output";', f'{p}function : "{m.function}";']
    if getattr(m, "three_state", None):
        out.append(f'{p}three_state : "{m.three_state}";')
        if m.hiz_cap:
            out += _cap_attrs(p, m.hiz_cap, cu)
    # the load range the tables cover
    out += [f"{p}min_capacitance : {g(m.index_2[0])};", f"{p}max_capacitance : {g(m.max_capacitance)};"]
    for am in m.arcs:
        for sense, when, sdf, tabs in am.groups:
            out += _timing(p, am.arc.pin, sense, "combinational", when, sdf, tabs, tmpl, m.index_1, m.index_2, tu)
    for (pin, kind), tabs in sorted(getattr(m, "en_arcs", {}).items()):
        on = m.enable_on[pin]
        out += _timing(p, pin, sense_of(on, kind), f"three_state_{kind}", "", "", tabs, tmpl,
                       m.index_1, m.index_2, tu)
    for am in m.arcs:              # internal energy of the output's edges, per `when` like the timing
        if "rise_power" not in am.default:
            continue
        for _, when, _, tabs in am.groups:
            out += _power(p, am.arc.pin, when, tabs, ptmpl, m.index_1, m.index_2, eu)
    for pin, tabs in sorted(getattr(m, "en_power", {}).items()):
        out += _power(p, pin, "", tabs, ptmpl, m.index_1, m.index_2, eu)
    out.append(f"{ind}  }}")
    for pin in m.inputs:
        out += [f"{ind}  pin ({pin}) {{", f'{p}direction : "input";',
                f"{p}max_transition : {g(m.index_1[-1])};"] + _cap_attrs(p, m.pincap[pin], cu)
        for st, tabs in getattr(m, "inpower", {}).get(pin, []):     # edges the output does not follow
            out += _power(p, "", st.when(), tabs, itmpl, m.index_1, None, eu)
        out.append(f"{ind}  }}")
    out.append(f"{ind}}}")
    return "\n".join(out) + "\n"


def special_cell_text(m, info) -> str:
    """Tie, keeper, antenna and physical cells (char/special.py): pins and capacitances only."""
    cu = cap_unit(info["header"]["capacitive_load_unit"])
    ind, p = "  ", "    "
    out = _cell_head(m, ind, info)
    for k, v in m.cell_attrs:
        out.append(f"{ind}  {k} : {v};")
    for name, attrs, cap in m.pins:
        out.append(f"{ind}  pin ({name}) {{")
        out += [f"{ind}{p}{k} : {v};" for k, v in attrs]
        if cap:
            out += _cap_attrs(ind + p, cap, cu)
        out.append(f"{ind}  }}")
    out.append(f"{ind}}}")
    return "\n".join(out) + "\n"


def _template_name(info):
    names = [n for n in info["templates"] if n.startswith("TIMING_DELAY_7x7")]
    if not names:
        raise EpricError("shipped Liberty has no TIMING_DELAY_7x7 lu_table_template")
    return names[0]


def header_text(name: str, info) -> str:
    h = info["header"]
    oc = info["operating_conditions"]
    tmpl = _template_name(info)
    t = info["templates"][tmpl]
    lines = [f"library ({name}) {{",
             '  comment : "epric: NLDM from our own ngspice runs on the kit schematic netlists; '
             'header and index grids as in the shipped ' + info["library"] + '";']
    for k in ("delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
              "leakage_power_unit"):
        lines.append(f"  {k} : {h[k]};")
    lines.append(f"  capacitive_load_unit {h['capacitive_load_unit']};")
    for k in ("input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
              "output_threshold_pct_fall", "slew_lower_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
              "slew_upper_threshold_pct_fall", "slew_derate_from_library",
              "nom_process", "nom_temperature", "nom_voltage",
              "default_max_transition", "default_input_pin_cap", "default_output_pin_cap",
              "default_inout_pin_cap", "default_fanout_load"):
        if k in h:
            lines.append(f"  {k} : {h[k]};")
    lines.append(f"  operating_conditions ({oc['name']}) {{")
    for k in ("process", "temperature", "voltage"):
        lines.append(f"    {k} : {oc[k]};")
    lines.append("  }")
    lines.append(f"  default_operating_conditions : {oc['name']};")
    # the delay template, then the shipped file's other lu_table_templates (sequential constraints)
    for name in [tmpl] + sorted(n for n in info["templates"] if n != tmpl):
        t = info["templates"][name]
        lines.append(f"  lu_table_template ({name}) {{")
        for k in ("variable_1", "variable_2", "variable_3", "index_1", "index_2", "index_3"):
            if k in t:
                lines.append(f"    {k} : {t[k]};" if k.startswith("variable") else f"    {k} {t[k]};")
        lines.append("  }")
    for name in _power_templates(info):
        pt = info["power_templates"][name]
        lines.append(f"  power_lut_template ({name}) {{")
        lines += [f"    {k} : {pt[k]};" for k in ("variable_1", "variable_2") if k in pt]
        lines += [f"    {k} {pt[k]};" for k in ("index_1", "index_2") if k in pt]
        lines.append("  }")
    return "\n".join(lines) + "\n"


def write_cell_lib(path: Path, m, info, libname: str):
    atomic_write(path, header_text(libname, info) + cell_text(m, info) + "}\n")


def read_key(path: Path) -> str | None:
    try:
        with open(path) as f:
            head = f.read(1 << 16)
    except OSError:
        return None
    mm = KEY_RE.search(head)
    return mm.group(1) if mm else None


def merge(files, out: Path, libname: str, info):
    """One library from per-cell files: the header once, each file's cell group in order."""
    cells = []
    for f in files:
        text = Path(f).read_text()
        i = text.find("\n  cell (")
        j = text.rstrip().rfind("}")
        if i < 0 or j < 0:
            raise EpricError(f"{f}: no cell group found (not an epric per-cell Liberty)")
        cells.append(text[i + 1:j])
    atomic_write(Path(out), header_text(libname, info) + "".join(cells) + "}\n")
