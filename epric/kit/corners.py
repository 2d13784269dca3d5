"""Process corners and PVT labels (tt, ss_1p35V_125C, ...) and the Corner a deck is run at."""
from __future__ import annotations

import re
from dataclasses import dataclass

from epric import EpricError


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




@dataclass
class Corner:
    """A process corner at a supply and temperature: what every deck is run at."""
    name: str
    section: str
    vdd: float
    temp: float

    @classmethod
    def get(cls, name, vdd=None, temp=None):
        """A process corner (tt ss ff sf fs) or a PVT label (tt_1p50V_25C); --vdd/--temp override
        the V/T and give the label of that PVT, so no two PVTs ever share files or cache keys."""
        from epric.kit.shipped import corner_info
        proc, v, t = parse_label(name)
        v = float(vdd if vdd is not None else v)
        t = float(temp if temp is not None else t)
        label = pvt_label(proc, v, t)
        section, _lib, _, _ = corner_info(label)
        return cls(label, section, v, t)
