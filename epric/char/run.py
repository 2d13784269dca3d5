"""`epric char` and `epric merge`: cells x PVTs on one ngspice pool, one Liberty file per cell
(skipped where its key is unchanged), and the merged library per PVT."""
from __future__ import annotations

import sys
import time
from dataclasses import dataclass
from pathlib import Path

from epric import EpricError, kit
from epric.char import combinational, plans as plan_kinds
from epric.liberty import write as liberty

DEFAULT_CELLS = ("sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1",
                 "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_buf_8")


def libname(corner: str) -> str:
    return f"sg13g2_epric_{corner}"


def parse_cells(spec: str) -> list:
    """A comma list of kit cell names (with or without the sg13g2_ prefix) and/or kinds: 'all' (the
    kit's 84 cells), 'combinational', 'three_state', 'sequential', 'tie', 'keeper', 'antenna',
    'physical' (char/kinds.py)."""
    from epric.char import kinds
    cells = []
    for c in (c.strip() for c in spec.split(",")):
        if not c:
            continue
        if c == "all" or c in kinds.KINDS:
            cells += [n for n, sub in sorted(kit.read_subckts().items())
                      if c == "all" or kinds.classify(sub).kind == c]
        elif not c.startswith("sg13g2_") and f"sg13g2_{c}" in kit.read_subckts():
            cells.append(f"sg13g2_{c}")             # inv_1: the kit's sg13g2_inv_1 (as --help lists them)
        else:
            cells.append(c)
    cells = list(dict.fromkeys(cells))
    if not cells:
        raise EpricError(f"--cells names no cell ({spec!r})")
    return cells


def parse_shift(spec: str | None):
    """'30,-20,3' (mV, mV, nm) -> (0.030, -0.020, 3e-9) in V, V, m; None -> None."""
    if spec is None:
        return None
    try:
        vals = [float(x) for x in spec.split(",")]
    except ValueError:
        vals = []
    if len(vals) != 3:
        raise EpricError(f"--shift takes DVTHP,DVTHN,DL in mV,mV,nm (e.g. 30,-20,3), got {spec!r}")
    return (vals[0] * 1e-3, vals[1] * 1e-3, vals[2] * 1e-9)


def parse_corners(spec: str, vdd=None, temp=None, shift=None) -> list:
    """'tt', a PVT label, a comma list, 'shipped' (the six shipped PVTs) or 'all' (those + sf, fs);
    shift: 'DVTHP,DVTHN,DL' (mV, mV, nm) applied to each."""
    names = [c.strip() for c in spec.split(",") if c.strip()]
    if names == ["shipped"]:
        names = list(kit.SHIPPED_PVTS)
    elif names == ["all"]:
        names = list(kit.SHIPPED_PVTS) + ["sf", "fs"]
    if not names:
        raise EpricError(f"--corner names no corner ({spec!r})")
    if len(names) > 1 and (vdd is not None or temp is not None):
        raise EpricError("--vdd/--temp apply to one corner; name PVTs as labels instead "
                         "(e.g. --corner tt,tt_1p50V_25C)")
    sh = parse_shift(shift)
    return [kit.Corner.get(n, vdd, temp, sh) for n in names]


@dataclass
class Summary:
    label: str
    run: int
    skipped: int
    points: int
    decks: int
    wall: float        # everything, input-edge tuning included
    pool: float        # the ngspice pool alone
    workers: int
    cpu: float         # summed ngspice CPU

    def line(self) -> str:
        return (f"char {self.label}: {self.run} cell-corners run, {self.skipped} skipped, {self.points} points, "
                f"{self.decks} decks, wall {self.wall:.1f} s (pool {self.pool:.1f} s on {self.workers} workers), "
                f"ngspice CPU {self.cpu:.1f} s")


def characterise(cells, corners, out: Path, work: Path, netlist=None, jobs=None, force=False,
                 merge_too=False) -> Summary:
    from epric.spice.run import default_jobs
    t0 = time.time()       # the wall includes input-edge tuning and deck building
    kit.pdk_root()
    out, work = Path(out), Path(work)
    if netlist == "extracted":
        from epric.kit import extract
        netlist = str(extract.extract(cells, work / "extract"))
        print(f"[char] extracted netlists: {netlist}; Liberty under {out}", file=sys.stderr)
    net = Path(netlist) if netlist else None
    for c in cells:                       # every name checked before any simulation or write
        kit.get_cell(c, net)
    cache = work / "cache"
    plans, skipped = [], []
    for corner in corners:
        for c in cells:
            plan = plan_kinds.make_plan(c, corner, work, net, cache)
            dst = out / corner.name / f"{c}.lib"
            if not force and liberty.read_key(dst) == plan.key:
                skipped.append(f"{corner.name}/{c}")
            else:
                plans.append((plan, dst))
    if skipped:
        print(f"[char] up to date, skipped: {', '.join(skipped)}", file=sys.stderr)
    label = ",".join(c.name for c in corners)
    workers = jobs or default_jobs()
    t1 = time.time()
    res = combinational.run_plans(plans, workers, libname, f"char {label}")
    jobs_ = [j for p, _ in plans for j in p.jobs]
    s = Summary(label, len(plans), len(skipped), sum(len(j.expect) for j in jobs_), len(jobs_),
                time.time() - t0, time.time() - t1, workers, sum(r.cpu for r in res))
    if merge_too:
        for corner in corners:
            merge(cells, corner.name, out, cache)
    return s


def merge(cells, corner: str, out: Path, cache: Path, dst: Path | None = None) -> Path:
    info = kit.shipped_info(corner, cache)
    files = [Path(out) / corner / f"{c}.lib" for c in cells]
    missing = [str(f) for f in files if not f.is_file()]
    if missing:
        raise EpricError(f"cannot merge, per-cell Liberty missing: {', '.join(missing)}")
    dst = Path(dst or Path(out) / f"{libname(corner)}.lib")
    liberty.merge(files, dst, libname(corner), info)
    print(f"[merge] wrote {dst} ({len(files)} cells)", file=sys.stderr)
    return dst
