"""All checks of one written library at one PVT, as one dict (the data of reports/accuracy_<pvt>.md):
held-out points, the kit's tables as an independent reference, the whole path, planted faults."""
from __future__ import annotations

import sys
from pathlib import Path

from epric import kit
from epric.reports.char import MEDIAN_BOUND, compare_shipped


PATH_CASES = ((80e-12, 20e-15), (400e-12, 100e-15))   # (input 20-80 % transition, output load)


def accuracy(lib: Path, per_cell_dir: Path, corner: str, workdir: Path, chain: Path, workers=None,
             nodes="all"):
    """Everything issue 3 asks for, as one dict (also the JSON twin of accuracy.md).  nodes: as in
    heldout.check_library ('all' for the reports, 'needed' for CI's sample)."""
    import subprocess
    from epric.checks import faults
    from epric.checks import paths
    from epric.checks import heldout as validate
    from epric.kit import Corner

    rows, sims = validate.check_library(lib, corner, workdir=workdir, workers=workers, nodes=nodes)
    shipped = compare_shipped(lib, corner) if kit.shipped_lib(corner) else {"tables": [], "caps": []}
    info = kit.shipped_info(corner, Path(workdir) / "cache")
    c = Corner.get(corner)
    prow = []
    for slew, load in PATH_CASES:
        prow += paths.check_path(lib, chain, "in", "out", slew, load, c, Path(workdir) / "path",
                                 ("one",), ("zero",), info["header"])

    def char_fn(cell, netlist, out):
        p = subprocess.run([sys.executable, "-m", "epric.cli", "char", "--cells", cell, "--corner", corner,
                            "--netlist", str(netlist), "--out", str(out), "--work", str(out)],
                           capture_output=True, text=True)
        if p.returncode:
            raise RuntimeError(p.stderr[-2000:])
        return Path(out) / corner / f"{cell}.lib"

    fl = faults.run_all(lib, per_cell_dir, rows, sims, Path(workdir) / "faults", char_fn, corner, nodes)
    return {"heldout": rows, "shipped": shipped, "paths": prow, "faults": fl,
            "bounds": {"heldout": validate.BOUND, "table_vs_nodes": validate.TABLE_BOUND,
                       "path": paths.BOUND, "shipped_median": MEDIAN_BOUND},
            "n_points": validate.N_POINTS, "seed": validate.SEED, "corner": corner, "nodes": nodes}




def validate(lib: Path, per_cell: Path, corner: str, work: Path, chain: Path, md: Path, js=None, jobs=None):
    """accuracy() written as md (+ json); returns (data, failures)."""
    from epric.reports.char import accuracy_report
    wd = Path(work) / "validate" / corner if corner != "tt" else Path(work) / "validate"
    acc = accuracy(Path(lib), Path(per_cell), corner, wd, Path(chain), jobs)
    accuracy_report(acc, Path(md), Path(js) if js else None)
    bad = [r for r in acc["heldout"] if not r["ok"]] + [p for p in acc["paths"] if not p["ok"]] + \
          [f for f in acc["faults"] if not f["caught"]]
    return acc, bad
