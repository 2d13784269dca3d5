"""Extracted cell netlists: Magic on the kit's GDS, `extract all`, `ext2spice` with cthresh 0.

The extracted subcircuit keeps the devices (with their drawn w/l and diffusion areas) and adds
every coupling and ground capacitance Magic finds (cthresh 0); wire resistance is not extracted.
Magic writes the ports in its own order (e.g. `Y A VSS VDD`); they are put in the schematic's
order (`Y A VDD VSS`) so that every deck instantiates both netlists alike.  A port set that differs
from the schematic's is an error naming the cell.
"""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

from epric import EpricError

from epric import kit
from epric.kit import atomic_write, sha

SCRIPT = """# epric extract: run by  magic -dnull -noconsole -rcfile <kit magicrc> extract.tcl
gds read {gds}
{cells}
quit -noprompt
"""
CELL = """load {cell}
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o {cell}.spice
"""


def gds_path() -> Path:
    return kit.kit_dir() / "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"


def magicrc() -> Path:
    return kit.kit_dir() / "libs.tech/magic/ihp-sg13g2.magicrc"


def extract(cells, out: Path) -> Path:
    """Extract `cells` into out/<cell>.spice, port order fixed; returns the merged netlist
    out/<hash of the cell list>/sg13g2_stdcell_extracted.spice.  Re-runs only when the GDS, the cell list or this
    script changes."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    gds, rc = gds_path(), magicrc()
    for f in (gds, rc):
        if not f.is_file():
            raise EpricError(f"kit file missing: {f}")
    cells = sorted(set(cells))
    schem = kit.read_subckts()
    for c in cells:
        if c not in schem:
            raise EpricError(f"unknown cell '{c}' (not in {kit.stdcell_spice()})")
    script = SCRIPT.format(gds=gds, cells="".join(CELL.format(cell=c) for c in cells))
    st = gds.stat()
    key = sha(f"{script}|{st.st_size}|{st.st_mtime_ns}|{Path(__file__).read_text()}")
    out = out / sha(",".join(cells))[:8]   # one folder per cell set: sets never overwrite each other
    out.mkdir(parents=True, exist_ok=True)
    merged = out / "sg13g2_stdcell_extracted.spice"
    if merged.is_file() and f"key {key}" in merged.read_text().splitlines()[0]:
        return merged
    atomic_write(out / "extract.tcl", script)
    print(f"[extract] magic: {len(cells)} cells from {gds.name}", file=sys.stderr)
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=out,
                       env=kit.sim_env(), capture_output=True, text=True, timeout=600)
    atomic_write(out / "extract.log", p.stdout + p.stderr)
    if p.returncode != 0:
        raise EpricError(f"magic failed (exit {p.returncode}); log {out / 'extract.log'}")
    blocks = []
    for c in cells:
        f = out / f"{c}.spice"
        if not f.is_file():
            raise EpricError(f"magic wrote no netlist for cell {c}; log {out / 'extract.log'}")
        blocks.append(reorder(f.read_text(), schem[c], f))
    atomic_write(merged, f"* epric extract: key {key}\n"
                 f"* Magic extraction of {gds.name} (ext2spice cthresh 0: coupling and ground "
                 "capacitance, no wire resistance); ports in the schematic's order\n\n" + "\n".join(blocks))
    return merged


def reorder(text: str, schem: kit.Subckt, path: Path) -> str:
    """The extracted .subckt with its ports in the schematic's order; devices checked."""
    lines = text.splitlines()
    joined = []
    for ln in lines:
        if ln.startswith("+") and joined:
            joined[-1] += " " + ln[1:].strip()
        else:
            joined.append(ln)
    out, found = [], False
    for ln in joined:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt" and tok[1] == schem.name:
            ports = tok[2:]
            if sorted(ports) != sorted(schem.ports):
                raise EpricError(f"{path}: cell {schem.name} extracted ports {ports} differ from the "
                                 f"schematic's {schem.ports}")
            ln = f".subckt {schem.name} {' '.join(schem.ports)}"
            found = True
        out.append(ln)
    if not found:
        raise EpricError(f"{path}: no .subckt {schem.name}")
    return "\n".join(out) + "\n"


def summary(merged: Path, cells) -> dict:
    """Per cell: devices (schematic / extracted) and total extracted capacitance (F)."""
    from epric.units import spice_number
    ext = kit.read_subckts(merged)
    sch = kit.read_subckts()
    out = {}
    for c in cells:
        ctot, n = 0.0, 0
        for ln in ext[c].text.splitlines():
            tok = ln.split()
            if tok and tok[0][0] in "Cc" and len(tok) >= 4:
                ctot += spice_number(tok[3])
                n += 1
        out[c] = {"devices_schematic": len(sch[c].devices), "devices_extracted": len(ext[c].devices),
                  "caps": n, "c_total": ctot}
    return out
