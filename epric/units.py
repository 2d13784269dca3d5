"""Liberty unit strings <-> SI.  SI inside epric, library units only on output."""
from __future__ import annotations

import re

from epric import EpricError

_PREFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3}


def time_unit(text: str) -> float:
    """'1ns' -> 1e-9."""
    m = re.fullmatch(r'"?\s*(\d+(?:\.\d*)?)\s*([fpnum]?)s\s*"?', str(text).strip())
    if not m:
        raise EpricError(f"unreadable time_unit '{text}'")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def cap_unit(text: str) -> float:
    """'(1,pf)' or '(1,ff)' -> 1e-12 / 1e-15."""
    m = re.fullmatch(r"\(?\s*(\d+(?:\.\d*)?)\s*,\s*([fpnum]?)f\s*\)?", str(text).strip().lower())
    if not m:
        raise EpricError(f"unreadable capacitive_load_unit '{text}'")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def voltage_unit(text: str) -> float:
    """'1V' or '1mV' -> 1.0 / 1e-3."""
    m = re.fullmatch(r'"?\s*(\d+(?:\.\d*)?)\s*([fpnumk]?)v\s*"?', str(text).strip().lower())
    if not m:
        raise EpricError(f"unreadable voltage_unit '{text}'")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def power_unit(text: str) -> float:
    """leakage_power_unit: '1pW' -> 1e-12, '1nW' -> 1e-9."""
    m = re.fullmatch(r'"?\s*(\d+(?:\.\d*)?)\s*([fpnum]?)w\s*"?', str(text).strip().lower())
    if not m:
        raise EpricError(f"unreadable leakage_power_unit '{text}'")
    return float(m.group(1)) * _PREFIX[m.group(2)]


def energy_unit(header: dict) -> float:
    """The unit of internal_power tables: capacitive_load_unit x voltage_unit^2 (1 pF x 1 V^2 =
    1 pJ in the kit's header)."""
    return cap_unit(header["capacitive_load_unit"]) * voltage_unit(header["voltage_unit"]) ** 2


_NUM = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


def spice_number(text: str) -> float:
    """SPICE number with scale suffix: '130.00n' -> 1.3e-07, '0.2516p' -> 2.516e-13."""
    m = _NUM.match(text.strip())
    if not m:
        raise EpricError(f"not a SPICE number: '{text}'")
    suf = m.group(2).lower()
    for s in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suf.startswith(s):
            return float(m.group(1)) * (1e6 if s == "meg" else {"t": 1e12, "g": 1e9, **_PREFIX}[s])
    if suf:
        raise EpricError(f"not a SPICE number: '{text}'")
    return float(m.group(1))
