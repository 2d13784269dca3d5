"""The kit's cell netlists (sg13g2_stdcell.spice): subcircuits, ports, devices."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from epric import EpricError
from epric.kit.pdk import stdcell_spice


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
