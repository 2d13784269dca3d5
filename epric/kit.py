"""The process kit: paths, corners, the .spiceinit copy, cell netlists, shipped Liberty header/grids.

Everything here is read from the kit on this machine; nothing is retyped.  From the shipped
Liberty we read only the header (units, thresholds, PVT, templates) and each table's index grid;
table values are never read here.
"""
from __future__ import annotations

import hashlib
import json
import os
import re
import threading
from dataclasses import dataclass, field
from pathlib import Path

from . import EpricError

PDK = "ihp-sg13g2"
#: process corner -> (.lib section of cornerMOSlv.lib, shipped Liberty process name or None,
#: default V, default T).  sf/fs have no shipped Liberty: their header and grids follow tt's.
PROCESS = {
    "tt": ("mos_tt", "typ", 1.20, 25.0),
    "ss": ("mos_ss", "slow", 1.08, 125.0),
    "ff": ("mos_ff", "fast", 1.32, -40.0),
    "sf": ("mos_sf", None, 1.20, 25.0),
    "fs": ("mos_fs", None, 1.20, 25.0),
}
#: the six PVTs the kit ships Liberty for, as epric labels
SHIPPED_PVTS = ("tt", "tt_1p50V_25C", "ss", "ss_1p35V_125C", "ff", "ff_1p65V_m40C")
CORNERS = PROCESS  # (kept name) the process corners


def _vtag(v: float) -> str:
    return f"{v:.2f}".replace(".", "p")


def _ttag(t: float) -> str:
    return (f"m{-t:g}" if t < 0 else f"{t:g}")


def pvt_label(proc: str, vdd: float, temp: float) -> str:
    """'tt' at its default V/T; otherwise e.g. 'tt_1p50V_25C', 'ff_1p65V_m40C'."""
    if proc not in PROCESS:
        raise EpricError(f"unknown corner '{proc}' (known: {', '.join(PROCESS)})")
    _, _, v0, t0 = PROCESS[proc]
    if abs(vdd - v0) < 1e-9 and abs(temp - t0) < 1e-9:
        return proc
    return f"{proc}_{_vtag(vdd)}V_{_ttag(temp)}C"


_LABEL = re.compile(r"^(tt|ss|ff|sf|fs)(?:_(\d+)p(\d+)V_(m?)(\d+(?:\.\d+)?)C)?$")


def parse_label(label: str):
    """'ss_1p35V_125C' -> ('ss', 1.35, 125.0); 'tt' -> ('tt', 1.2, 25.0)."""
    m = _LABEL.match(label)
    if not m:
        raise EpricError(f"unknown corner '{label}' (known: {', '.join(PROCESS)}, or e.g. "
                         "tt_1p50V_25C, ff_1p65V_m40C)")
    proc = m.group(1)
    if m.group(2) is None:
        return proc, PROCESS[proc][2], PROCESS[proc][3]
    v = float(f"{m.group(2)}.{m.group(3)}")
    t = float(m.group(5)) * (-1 if m.group(4) else 1)
    return proc, v, t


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


def pdk_root() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / PDK).is_dir():
        raise EpricError(f"kit not found: {root / PDK} (set PDK_ROOT to the folder holding {PDK})")
    return root


def kit_dir() -> Path:
    return pdk_root() / PDK


def stdcell_spice() -> Path:
    return kit_dir() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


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


def sim_env() -> dict:
    env = dict(os.environ)
    env["PDK_ROOT"] = str(pdk_root())
    env["PDK"] = PDK
    env["OMP_NUM_THREADS"] = "1"
    return env


def prepare_rundir(path: Path) -> Path:
    """A folder with a copy of the kit's .spiceinit (+ num_threads=1, see KIT-FACTS)."""
    path.mkdir(parents=True, exist_ok=True)
    src = kit_dir() / "libs.tech/ngspice/.spiceinit"
    if not src.is_file():
        raise EpricError(f"kit file missing: {src}")
    text = src.read_text() + "\n* epric: one thread per ngspice process under a pool\nset num_threads=1\n"
    dst = path / ".spiceinit"
    if not dst.exists() or dst.read_text() != text:
        atomic_write(dst, text)
    return path


def atomic_write(path: Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    tmp.write_text(text)
    os.replace(tmp, path)


def sha(text: str | bytes) -> str:
    if isinstance(text, str):
        text = text.encode()
    return hashlib.sha256(text).hexdigest()[:16]


# ---------------------------------------------------------------------------------------------
# netlists
@dataclass
class Mos:
    name: str
    kind: str  # "n" or "p"
    d: str
    g: str
    s: str
    b: str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    ports: list
    devices: list
    text: str  # the .subckt ... .ends block as written in the kit
    pininfo: dict = field(default_factory=dict)  # from a CDL-style '*.PININFO A:I Y:O' line


def read_subckts(path: Path | None = None) -> dict:
    path = Path(path or stdcell_spice())
    if not path.is_file():
        raise EpricError(f"cell netlist not found: {path}")
    out = {}
    lines = path.read_text().splitlines()
    # join continuation lines
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:]
        else:
            joined.append(ln)
    cur = None
    for no, ln in enumerate(joined, 1):
        tok = ln.split()
        if cur is not None and tok and tok[0].upper() == "*.PININFO":
            cur.text += ln + "\n"
            cur.pininfo.update(t.split(":", 1) for t in tok[1:] if ":" in t)
            continue
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = Subckt(tok[1], tok[2:], [], ln + "\n")
        elif key == ".ends" and cur is not None:
            cur.text += ln + "\n"
            out[cur.name] = cur
            cur = None
        elif cur is not None:
            cur.text += ln + "\n"
            if key.startswith("x") and len(tok) >= 6 and tok[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
                params = dict(t.split("=", 1) for t in tok[6:] if "=" in t)
                cur.devices.append(Mos(tok[0], "n" if tok[5].endswith("nmos") else "p",
                                       tok[1], tok[2], tok[3], tok[4], params))
    return out


def get_cell(name: str, path: Path | None = None) -> Subckt:
    cells = read_subckts(path)
    if name not in cells:
        close = [c for c in cells if name.split("_")[-1] in c][:5]
        raise EpricError(f"unknown cell '{name}' in {path or stdcell_spice()}"
                         + (f" (similar: {', '.join(close)})" if close else ""))
    return cells[name]


# ---------------------------------------------------------------------------------------------
# shipped Liberty: header and per-table index grids only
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
    templates = {}
    for g in lib.groups:
        if g.group_name == "lu_table_template":
            templates[str(g.args[0])] = {a.name: _attr_text(a.value) for a in g.attributes}
    grids = {}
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
            mc = pin["max_capacitance"]
            if mc is not None:
                cg.setdefault(pname, {})["__max_capacitance"] = float(mc)
        grids[cname] = cg
    return {"library": str(lib.args[0]), "header": header, "operating_conditions": opcond,
            "templates": templates, "grids": grids,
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
    key = sha(f"{libpath}|{st.st_size}|{st.st_mtime_ns}|v2")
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
        raise EpricError(f"cell {cell} pin {out_pin}: shipped tables use {len(grids)} grids; "
                         "per-arc grids are not supported yet")
    i1, i2 = grids.pop()
    return list(i1), list(i2), cg[out_pin]["__max_capacitance"]
