"""Corners and PVTs: per-corner accuracy against the matching shipped file, held-out ngspice, and
the ordering ff < tt < ss of every delay/transition table point."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from epric import kit

from epric.liberty import read as libread

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def ordering(libs: dict, cells=None) -> dict:
    """libs: {'ff': path, 'tt': path, 'ss': path}.  Every table point of every timing group
    present in all three: ff < tt < ss.  Returns counts and the violating points."""
    rd = {k: libread.read(v, cells) for k, v in libs.items()}
    keys = set(rd["tt"]["arcs"]) & set(rd["ff"]["arcs"]) & set(rd["ss"]["arcs"])
    n, bad = 0, []
    for key in sorted(keys):
        for tn in TABLES:
            if not all(tn in rd[c]["arcs"][key] for c in ("ff", "tt", "ss")):
                continue
            f, t, s = (rd[c]["arcs"][key][tn] for c in ("ff", "tt", "ss"))
            if not (np.allclose(f[0], t[0]) and np.allclose(s[0], t[0]) and np.allclose(f[1], t[1])
                    and np.allclose(s[1], t[1])):
                raise ValueError(f"{key} {tn}: index grids differ between corners")
            vf, vt, vs = f[2], t[2], s[2]
            n += vt.size
            for i, j in zip(*np.nonzero(~((vf < vt) & (vt < vs)))):
                bad.append({"cell": key[0], "pin": key[1], "related_pin": key[2], "when": key[3],
                            "table": tn, "i": int(i), "j": int(j), "ff": float(vf[i, j]),
                            "tt": float(vt[i, j]), "ss": float(vs[i, j])})
    return {"points": n, "violations": bad, "groups": len(keys)}


def summary(corner: str, lib: Path, cells, workdir: Path, workers=None, netlist=None) -> dict:
    """Per cell: median/worst |error| vs the matching shipped file (if the kit ships this PVT)
    and vs held-out ngspice."""
    from epric.reports import char as report
    from epric.checks import heldout as validate
    out = {}
    ship = report.compare_shipped(lib, corner) if kit.shipped_lib(corner) else None
    rows, _ = validate.check_library(lib, corner, workdir=Path(workdir), workers=workers, cells=cells,
                                     netlist=netlist)
    for c in cells:
        d = {}
        if ship:
            t = [r for r in ship["tables"] if r["cell"] == c]
            d["shipped_median"] = float(np.median([r["median"] for r in t])) if t else None
            d["shipped_worst_median"] = max((r["median"] for r in t), default=None)
            d["shipped_worst"] = max((abs(r["worst"]) for r in t), default=None)
        h = [r for r in rows if r["cell"] == c and r["table"] in TABLES]
        d["heldout_median"] = float(np.median([r["median"] for r in h])) if h else None
        d["heldout_worst"] = max((abs(r["worst"]) for r in h), default=None)
        d["heldout_ok"] = all(r["ok"] for r in rows if r["cell"] == c)
        d["heldout_grid_explained"] = sum(bool(r.get("grid_explained")) for r in h)
        d["tables"] = len(h)
        out[c] = d
    return out


