"""`epric ring`: build rings (Verilog, SPEF, SPICE deck, derived cells and their Liberty) for each
load kind and wire, and simulate them."""
from __future__ import annotations

from pathlib import Path

from epric.ring import build as ring


def make(stages, cell, loads, wires, out: Path, work: Path, corner, o=None, segments=None, jobs=None,
         simulate=True):
    """Returns (rows of frequencies, one printable line per ring)."""
    rows, lines = [], []
    for wire in wires:
        dst = Path(out)      # the wire is in every file name (ring_<load>_<wire>.*)
        for load in loads:
            r = ring.build(stages, cell, load, wire, dst, o, corner, segments)
            lib = ring.characterise_cells(r, Path(work) / "lib", corner, Path(work), jobs)
            line = f"{r.design} ({wire}): {r.verilog} {r.spef} {r.deck} {lib}"
            if simulate:
                f = ring.simulate(r.deck, corner.vdd)
                rows.append({"load": load, "wire": wire, "stages": stages, "cell": cell, **f})
                line += (f"  f = {f['freq'] / 1e6:.2f} MHz, period {f['period'] * 1e12:.1f} ps, "
                         f"stage delay {f['period'] / (2 * stages) * 1e12:.2f} ps")
            lines.append(line)
    return rows, lines
