"""Cell sizes from the kit's LEF (`SIZE w BY h` of each MACRO): Liberty `area` in um^2."""
from __future__ import annotations

import re
from functools import lru_cache
from pathlib import Path

from epric import EpricError
from epric.kit.pdk import kit_dir

_MACRO = re.compile(r"^MACRO\s+(\S+)\s*$(.*?)^END\s+\1\s*$", re.M | re.S)
_SIZE = re.compile(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", re.M)


def cell_lef() -> Path:
    return kit_dir() / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"


@lru_cache(maxsize=4)
def sizes(path: str | None = None) -> dict:
    """{cell: (width, height)} in um."""
    p = Path(path) if path else cell_lef()
    if not p.is_file():
        raise EpricError(f"cell LEF not found: {p}")
    out = {}
    for m in _MACRO.finditer(p.read_text()):
        s = _SIZE.search(m.group(2))
        if s:
            out[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    return out


def area(cell: str) -> float | None:
    """Width x height in um^2, or None for a cell the LEF does not hold (a derived ring cell)."""
    wh = sizes().get(cell)
    return None if wh is None else round(wh[0] * wh[1], 6)


def footprint(cell: str) -> str:
    """The family a cell swaps within: its name without the library prefix and drive suffix
    (sg13g2_nand2b_2 -> nand2b)."""
    name = re.sub(r"^sg13g2_", "", cell)
    return re.sub(r"_\d+$", "", name)
