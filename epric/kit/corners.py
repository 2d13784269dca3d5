"""Process corners and PVT labels (tt, ss_1p35V_125C, ...) and the Corner a deck is run at."""
from __future__ import annotations

import re
from dataclasses import dataclass, field, replace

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


# ---- process shifts (issue 22): the monitor's hooks (dVthp, dVthn, dL on every device of a cell)
# at a PVT, named by a suffix of the label: tt_dvp30mV, tt_1p50V_25C_dvnm20mV_dl3nm, tt_dl2p5nm
# (m = minus, p = decimal point; zero components left out, so an all-zero shift is the PVT itself).
_SHIFT = re.compile(r"_dvp(m?\d+(?:p\d+)?)mV|_dvn(m?\d+(?:p\d+)?)mV|_dl(m?\d+(?:p\d+)?)nm")
_SHIFT_TAIL = re.compile(r"((?:_dvp(m?\d+(?:p\d+)?)mV)?(?:_dvn(m?\d+(?:p\d+)?)mV)?(?:_dl(m?\d+(?:p\d+)?)nm)?)$")


def _num(tok: str) -> float:
    return float(tok.replace("m", "-").replace("p", "."))


def _tok(x: float) -> str:
    t = f"{abs(x):.4f}".rstrip("0").rstrip(".")
    return ("m" if x < 0 else "") + t.replace(".", "p")


def split_shift(label: str):
    """'tt_dvp30mV_dl3nm' -> ('tt', (0.030, 0.0, 3e-9)); 'tt' -> ('tt', None)."""
    m = _SHIFT_TAIL.search(label)
    tail = m.group(1) if m else ""
    if not tail:
        return label, None
    vals = [0.0, 0.0, 0.0]
    for mm in _SHIFT.finditer(tail):
        for k in range(3):
            if mm.group(k + 1) is not None:
                vals[k] = _num(mm.group(k + 1)) * (1e-9 if k == 2 else 1e-3)
    return label[: -len(tail)], tuple(vals)


def shift_label(pvt: str, shift) -> str:
    """The label of `pvt` shifted by (dVthp V, dVthn V, dL m); the PVT itself if all are zero."""
    if shift is None:
        return pvt
    dvp, dvn, dl = (float(x) for x in shift)
    parts = [f"_dvp{_tok(dvp * 1e3)}mV" if round(dvp * 1e3, 4) else "",
             f"_dvn{_tok(dvn * 1e3)}mV" if round(dvn * 1e3, 4) else "",
             f"_dl{_tok(dl * 1e9)}nm" if round(dl * 1e9, 4) else ""]
    return pvt + "".join(parts)


def parse_label(label: str):
    """'ss_1p35V_125C' -> ('ss', 1.35, 125.0); 'tt' -> ('tt', 1.2, 25.0); a shift suffix
    (tt_dvp30mV) names the same PVT (split_shift gives the shift)."""
    m = _LABEL.match(split_shift(label)[0])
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
    #: (dVthp V, dVthn V, dL m) on every device of a cell (the monitor's hooks), or None
    shift: tuple | None = field(default=None, repr=False)

    @classmethod
    def get(cls, name, vdd=None, temp=None, shift=None):
        """A process corner (tt ss ff sf fs) or a PVT label (tt_1p50V_25C); --vdd/--temp override
        the V/T and give the label of that PVT, so no two PVTs ever share files or cache keys.
        A shift (from the label's suffix or `shift`, V, V, m) gives a label of its own likewise."""
        from epric.kit.shipped import corner_info
        base, sh = split_shift(name)
        if shift is not None:
            if sh is not None:
                raise EpricError(f"corner '{name}' already names a shift; give it once")
            sh = tuple(float(x) for x in shift)
        proc, v, t = parse_label(base)
        v = float(vdd if vdd is not None else v)
        t = float(temp if temp is not None else t)
        pvt = pvt_label(proc, v, t)
        label = shift_label(pvt, sh)
        if label == pvt:
            sh = None
        section, _lib, _, _ = corner_info(pvt)
        return cls(label, section, v, t, sh)

    def base(self) -> "Corner":
        """The same PVT without a process shift."""
        return self if self.shift is None else replace(self, name=split_shift(self.name)[0], shift=None)
