"""Write the run-time copy of the kit's Verilog that Icarus compiles (never committed):

    python3 scripts/icarus_kit_verilog.py [OUTDIR]      (default build/sdf)

The kit's sg13g2_stdcell.v (with its sg13g2_udp.v) does not compile in Icarus as shipped (`ifnone`
with edge-sensitive paths, ../shared/KIT-FACTS.md); the copy drops those paths and sets one
`timescale 1ns/1fs.  `epric sdf` makes the same copy itself (epric/sdf/icarus.py)."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from epric.sdf import icarus  # noqa: E402

if __name__ == "__main__":
    print(icarus.kit_verilog(Path(sys.argv[1] if len(sys.argv) > 1 else "build/sdf")))
