"""Liberty `cell` group of a sequential cell (char/sequential.py's SeqModel): the ff / latch group or a
clock gate's statetable, output pins with their clock-to-output and clear/preset groups, input pins
with clock : true, setup/hold/recovery/removal/non_seq constraint tables and min_pulse_width."""
from __future__ import annotations

from itertools import product

import numpy as np

from epric.liberty import write as W
from epric.units import cap_unit, energy_unit, time_unit


def _values_1d(name, template, i1, arr, scale, ind):
    return [f"{ind}{name} ({template}) {{", f'{ind}  index_1 ("{W._row(i1)}");',
            f'{ind}  values ("{W._row(np.asarray(arr) / scale)}");', f"{ind}}}"]


def state_group(f, ind) -> list:
    """ff / latch group, or the clock gate's statetable and internal pin."""
    if f.kind == "clock_gate":
        cols = [f.clock] + f.data_pins
        lv = lambda b: "H" if b else "L"
        rows = []
        for bits in product((0, 1), repeat=len(f.data_pins)):
            rows.append(f"{lv(1 - f.active)} {' '.join(lv(b) for b in bits)} : - : {lv(f.next_tt[bits])}")
        rows.append(f"{lv(f.active)} {' '.join('-' for _ in f.data_pins)} : - : N")
        sep = ",\\\n" + ind + "           "
        return [f'{ind}statetable ("{" ".join(cols)}", "{f.gate_node}") {{',
                f'{ind}  table : "{sep.join(rows)}";', f"{ind}}}",
                f"{ind}pin ({f.gate_node}) {{", f"{ind}  direction : internal;",
                f'{ind}  internal_node : "{f.gate_node}";', f"{ind}}}"]
    head = "ff" if f.kind == "ff" else "latch"
    out = [f"{ind}{head} (IQ,IQN) {{"]
    if f.clear:
        out.append(f'{ind}  clear : "{f.clear}";')
    if f.clear_preset:
        out += [f'{ind}  clear_preset_var1 : {f.clear_preset[0]};',
                f'{ind}  clear_preset_var2 : {f.clear_preset[1]};']
    if f.kind == "ff":
        out += [f'{ind}  clocked_on : "{f.clock_expr}";', f'{ind}  next_state : "{f.next_state}";']
    else:
        out += [f'{ind}  data_in : "{f.next_state}";', f'{ind}  enable : "{f.clock_expr}";']
    if f.preset:
        out.append(f'{ind}  preset : "{f.preset}";')
    out.append(f"{ind}}}")
    return out


def gate_kind(f) -> str:
    """clock_gating_integrated_cell: a latch transparent while the clock is inactive, the output
    the clock AND the latch (posedge) or OR (negedge); precontrol when a test pin enters the latch."""
    return f"latch_{'posedge' if f.active else 'negedge'}" + ("_precontrol" if len(f.data_pins) > 1 else "")


def cell_text(m, info) -> str:
    h = info["header"]
    tu, cu = time_unit(h["time_unit"]), cap_unit(h["capacitive_load_unit"])
    tmpl = W._template_name(info)
    ptmpl, itmpl = W._power_templates(info)
    eu = energy_unit(h)
    f = m.f
    ind, p = "  ", "      "
    out = W._cell_head(m, ind, info)
    if f.kind == "clock_gate":
        out.append(f'{ind}  clock_gating_integrated_cell : "{gate_kind(f)}";')
    out += state_group(f, ind + "  ")
    for o in f.outputs:
        i1, i2, maxcap = m.grids[o]
        out += [f"{ind}  pin ({o}) {{", f'{p}direction : "output";']
        if f.kind == "clock_gate":
            out += [f"{p}clock_gate_out_pin : true;", f'{p}state_function : "{f.out_fn[o]}";']
        else:
            out.append(f'{p}function : "{f.out_fn[o]}";')
        out += [f"{p}min_capacitance : {W.g(i2[0])};", f"{p}max_capacitance : {W.g(maxcap)};"]
        for g in m.groups.get(o, []):
            out += W._timing(p, g["related_pin"], g["timing_sense"], g["timing_type"], g["when"], g["sdf_cond"],
                             g["tables"], tmpl, g["index_1"], g["index_2"], tu)
        for related, when, tabs in getattr(m, "power_groups", {}).get(o, []):
            out += W._power(p, related, when, tabs, ptmpl, i1, i2, eu)
        out.append(f"{ind}  }}")
    enable_pin = f.data_pins[0] if f.kind == "clock_gate" else None
    for pin in f.inputs:
        out += [f"{ind}  pin ({pin}) {{", f'{p}direction : "input";']
        if pin == f.clock:
            out.append(f"{p}clock : true;")
            if f.kind == "clock_gate":
                out.append(f"{p}clock_gate_clock_pin : true;")
        elif f.kind == "clock_gate":
            out.append(f"{p}clock_gate_enable_pin : true;" if pin == enable_pin else f"{p}clock_gate_test_pin : true;")
        out.append(f"{p}max_transition : {W.g(m.grids[f.outputs[0]][0][-1])};")
        out += W._cap_attrs(p, m.pincap[pin], cu)
        for c in m.constraints.get(pin, []):
            out += [f"{p}timing () {{", f'{p}  related_pin : "{c["related_pin"]}";',
                    f"{p}  timing_type : {c['timing_type']};"]
            for tn in ("rise_constraint", "fall_constraint"):
                t = c["tables"].get(tn)
                if t is None:
                    continue
                if t["index_2"] is None:
                    out += _values_1d(tn, t["template"], t["index_1"], t["values"], tu, p + "  ")
                else:
                    out.append(W._table(tn, t["template"], t["index_1"], t["index_2"], t["values"], tu, p + "  "))
            out.append(f"{p}}}")
        for when, tabs in getattr(m, "inpower", {}).get(pin, []):        # edges the outputs do not follow
            out += W._power(p, "", when, tabs, itmpl, m.grids[f.outputs[0]][0], None, eu)
        out.append(f"{ind}  }}")
    out.append(f"{ind}}}")
    return "\n".join(out) + "\n"
