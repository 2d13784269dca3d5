"""Wire R and C per micrometre for each routing layer, read from the kit's files.

Source per layer: the flow platform's setRC.tcl (`set_layer_rc`, kOhm/um and pF/um: the values
OpenROAD uses) where it gives a physical value (Metal2..Metal5); otherwise the tech LEF at the
layer's minimum WIDTH: R = RPERSQ / W, C = CPERSQDIST * W + 2 * EDGECAPACITANCE (Metal1, whose
setRC capacitance is a placeholder of 1e-10 pF/um, and TopMetal1/2, which setRC does not list).
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

from epric import EpricError

from epric import kit

ALIASES = {"met1": "Metal1", "met2": "Metal2", "met3": "Metal3", "met4": "Metal4", "met5": "Metal5",
           "tm1": "TopMetal1", "tm2": "TopMetal2", "topmetal1": "TopMetal1", "topmetal2": "TopMetal2"}
LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
MIN_PHYSICAL_C = 1e-6   # pF/um: below this a setRC capacitance is a placeholder, not a value
_LEN = {"um": 1e-6, "mm": 1e-3, "nm": 1e-9}


@dataclass(frozen=True)
class LayerRC:
    layer: str
    r_per_m: float   # ohm / m
    c_per_m: float   # F / m
    source: str


def setrc_path() -> Path:
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/setRC.tcl"


def tech_lef() -> Path:
    return kit.kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def _from_setrc():
    out = {}
    p = setrc_path()
    if not p.is_file():
        return out
    for m in re.finditer(r"set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)",
                         p.read_text()):
        r, c = float(m.group(2)), float(m.group(3))
        if c > MIN_PHYSICAL_C:
            out[m.group(1)] = LayerRC(m.group(1), r * 1e3 / 1e-6, c * 1e-12 / 1e-6, f"setRC.tcl ({p})")
    return out


def _from_lef(layer):
    p = tech_lef()
    if not p.is_file():
        raise EpricError(f"kit file missing: {p}")
    m = re.search(r"^LAYER %s\s*$(.*?)^END %s" % (layer, layer), p.read_text(), re.S | re.M)
    if not m:
        raise EpricError(f"layer {layer} not in {p}")
    body = m.group(1)
    w = float(re.search(r"^\s+WIDTH\s+([0-9.]+)\s*;", body, re.M).group(1))
    rsq = float(re.search(r"RESISTANCE RPERSQ\s+([0-9.eE+-]+)", body).group(1))
    cpsq = float(re.search(r"CPERSQDIST\s+([0-9.eE+-]+)", body).group(1))
    edge = float(re.search(r"EDGECAPACITANCE\s+([0-9.eE+-]+)", body).group(1))
    return LayerRC(layer, rsq / w / 1e-6, (cpsq * w + 2 * edge) * 1e-12 / 1e-6,
                   f"tech LEF at min width {w} um ({p})")


def layer_rc(name: str) -> LayerRC:
    layer = ALIASES.get(name.lower(), name)
    if layer not in LAYERS:
        raise EpricError(f"unknown layer '{name}' (known: {', '.join(LAYERS)} or met1..met5, tm1, tm2)")
    return _from_setrc().get(layer) or _from_lef(layer)


def parse_wire(spec: str):
    """'met2:150um' -> (LayerRC, length in m)."""
    m = re.fullmatch(r"\s*([A-Za-z0-9]+)\s*:\s*([0-9]*\.?[0-9]+)\s*([a-z]+)\s*", spec or "")
    if not m:
        raise EpricError(f"bad --wire '{spec}': expected LAYER:LENGTH, e.g. met2:150um")
    if m.group(3) not in _LEN:
        raise EpricError(f"bad length unit '{m.group(3)}' in --wire '{spec}' (use um, mm or nm)")
    length = float(m.group(2)) * _LEN[m.group(3)]
    if length <= 0:
        raise EpricError(f"--wire '{spec}': length must be positive")
    return layer_rc(m.group(1)), length
