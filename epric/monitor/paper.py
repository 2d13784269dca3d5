"""Our sensitivities and angles laid out as the paper's Tables 1 and 2 (refs/000), with the paper's
numbers beside ours.  The paper's numbers are read only from tests/fixtures/paper000_tables.txt,
which `make fixtures` (scripts/paper_tables.sh) copies from the reference by command; they are
context, never a pass mark (the paper's process and its own normalisation, which its text does not give).
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from epric import EpricError

FIXTURE = Path(__file__).resolve().parents[2] / "tests/fixtures/paper000_tables.txt"

#: our ring -> the row name of the paper's Table 1 (its row order)
T1_ROWS = {"nrich16": "NMOS RICH(16 倍)", "prich16": "PMOS RICH(16 倍)", "nrich": "NMOS RICH(4 倍)",
           "prich": "PMOS RICH(4 倍)", "std": "標準", "npass": "NMOS Passgate", "ppass": "PMOS Passgate",
           "moscap": "容量", "tgate": "CMOS Passgate"}
#: our ring -> the column/row name of the paper's Table 2 (seven rings; its "RICH" rings are the 4x
#: ones: section 2.3 names group 1 as standard + the two RICH rings with angles 4.9, 10.3, 13.9)
T2_NAMES = {"nrich": "NMOS RICH", "prich": "PMOS RICH", "std": "標準", "npass": "NMOS Gate",
            "ppass": "PMOS Gate", "moscap": "容量", "tgate": "CMOS Gate"}
PARAMS = ("p", "n", "l")


def read_tables(path: Path = FIXTURE):
    """({Table 1 row: [kp, kn, kl]}, {Table 2 row: {column: degrees}}) from the fixture."""
    path = Path(path)
    if not path.is_file():
        raise EpricError(f"{path} not found: run `make fixtures` (copies the paper's tables by command)")
    t1, t2, hdr, sec = {}, {}, None, None
    for no, ln in enumerate(path.read_text().splitlines(), 1):
        if ln.startswith("# [table"):
            sec = int(ln[len("# [table"):].rstrip("]"))
            continue
        if ln.startswith("#") or not ln.strip():
            continue
        tok = ln.split("\t")
        try:
            if sec == 1:
                if tok[1:4] == ["kp", "kn", "kl"]:
                    continue
                t1[tok[0]] = [float(v) for v in tok[1:4]]
            elif sec == 2:
                if tok[0] == "":
                    hdr = tok[1:]
                    continue
                t2[tok[0]] = dict(zip(hdr, (float(v) for v in tok[1:])))
        except (ValueError, IndexError, TypeError):
            raise EpricError(f"{path}:{no}: not a table row: '{ln}'")
    return t1, t2


def _paper():
    try:
        return read_tables()
    except EpricError:
        return None, None


def table1_rows(sens: dict):
    """[(ring, paper row name, ours [kp, kn, kl] or None, paper's or None)] in the paper's order."""
    t1, _ = _paper()
    out = []
    for ring, row in T1_ROWS.items():
        ours = [sens[ring][f"k{p}"] for p in PARAMS] if ring in sens else None
        out.append((ring, row, ours, (t1 or {}).get(row)))
    return out


def table2_cells(sens: dict):
    """(names, ours angle matrix or None per cell, paper's) over the paper's seven rings present."""
    from epric.monitor.sens import angle_matrix
    _, t2 = _paper()
    rings = [r for r in T2_NAMES if r in sens]
    a = angle_matrix([[sens[r][f"k{p}"] for p in PARAMS] for r in rings]) if len(rings) > 1 else None
    paper = None
    if t2:
        paper = np.array([[t2[T2_NAMES[r]][T2_NAMES[c]] for c in rings] for r in rings])
    return rings, a, paper


def _f(x, fmt):
    return "-" if x is None else format(x, fmt)


def table1_text(sens: dict, d0: dict) -> str:
    rows = table1_rows(sens)
    have_paper = any(r[3] for r in rows)
    L = [f"paper's Table 1 layout: kP, kN, kL ours (D0Vthp {d0['p'] * 1e3:g} mV, D0Vthn {d0['n'] * 1e3:g} mV, "
         f"D0L {d0['l'] * 1e9:g} nm)" + (" / the paper's (its process, its own normalisation; context only)"
                                         if have_paper else " (paper's: run `make fixtures`)"),
         f"{'ring':8} {'paper row':18} {'kP':>17} {'kN':>17} {'kL':>17}"]
    for ring, row, ours, pp in rows:
        cells = []
        for j in range(3):
            cells.append(f"{_f(ours[j] if ours else None, '+.4f'):>8} / {_f(pp[j] if pp else None, '+.3f'):>6}")
        L.append(f"{ring:8} {row:18} " + " ".join(f"{c:>17}" for c in cells))
    return "\n".join(L)


def table2_text(sens: dict) -> str:
    rings, a, paper = table2_cells(sens)
    if a is None:
        return "paper's Table 2 layout: fewer than two of its rings in the file"
    L = ["paper's Table 2 layout: angle [deg] ours / the paper's" + ("" if paper is not None else
                                                                  " (paper's: run `make fixtures`)"),
         f"{'':8}" + "".join(f"{r:>13}" for r in rings)]
    for i, r in enumerate(rings):
        L.append(f"{r:8}" + "".join(
            f"{a[i, j]:6.1f} / {_f(paper[i, j] if paper is not None else None, '5.1f'):>5}" for j in range(len(rings))))
    return "\n".join(L)


def table1_md(sens: dict) -> list:
    L = ["| ring | paper's row | kP ours | kP paper | kN ours | kN paper | kL ours | kL paper |",
         "|---|---|---|---|---|---|---|---|"]
    for ring, row, ours, pp in table1_rows(sens):
        L.append(f"| {ring} | {row} | " + " | ".join(
            f"{_f(ours[j] if ours else None, '+.5f')} | {_f(pp[j] if pp else None, '+.3f')}" for j in range(3)) + " |")
    return L


def table2_md(sens: dict) -> list:
    rings, a, paper = table2_cells(sens)
    if a is None:
        return []
    L = ["| ours / paper | " + " | ".join(f"{r} ({T2_NAMES[r]})" for r in rings) + " |",
         "|---|" + "---|" * len(rings)]
    for i, r in enumerate(rings):
        L.append(f"| {r} | " + " | ".join(
            f"{a[i, j]:.1f} / {_f(paper[i, j] if paper is not None else None, '.1f')}" for j in range(len(rings))) + " |")
    return L
