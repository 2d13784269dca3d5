"""Liberty unit strings <-> SI.  SI inside epric, library units only on output."""
from __future__ import annotations

import re

from . import EpricError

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
