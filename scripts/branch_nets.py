"""Write tests/cases/branch_nets.v and .spef: five branched nets driven by kit cells.

    python3 scripts/branch_nets.py [OUTDIR]      (default tests/cases)

One launch port `in` runs through a chain of kit cells; each chain cell drives a branched net
whose other sinks are load cells (outputs left open).  Side inputs come from the ports `one` and
`zero` (set_case_analysis / tied in ngspice).  The nets:
  t1  buf_8, fanout 6: a 1000 um Metal4 trunk with 5-10 um Metal1 stubs to sinks along it
  t2  inv_1, fanout 2: a near sink (Metal2 20 um) and a far sink (Metal2 300 um)
  t3  nand2_1 (B=1), fanout 4: layers Metal1..Metal5 mixed (Metal3 trunk, branches on each)
  t4  nor2_2 (B=0), fanout 3: unequal Metal2 branches 40, 150 and 500 um from one point
  t5  inv_1, fanout 5: a 2-level tree on Metal3/Metal2, branches 30..400 um
  t6  inv_1 to the output port `out` (Metal2 20 um)
Every branch is a pi ladder, one segment per 50 um (epric.netlist.spef.tree_net).
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from epric.netlist import spef  # noqa: E402

UM = 1e-6
# chain cells: (instance, cell, chain input pin, side connections, output net)
CHAIN = [("u1", "sg13g2_buf_8", "A", {}, "t1"),
         ("u2", "sg13g2_inv_1", "A", {}, "t2"),
         ("u3", "sg13g2_nand2_1", "A", {"B": "one"}, "t3"),
         ("u4", "sg13g2_nor2_2", "A", {"B": "zero"}, "t4"),
         ("u5", "sg13g2_inv_1", "A", {}, "t5"),
         ("u6", "sg13g2_inv_1", "A", {}, "t6")]
# load cells: (instance, cell, input pin on the branched net, side connections)
LOADS = {"t1": [("l11", "sg13g2_inv_1", "A", {}), ("l12", "sg13g2_nand2_1", "A", {"B": "one"}),
                ("l13", "sg13g2_nor2_2", "B", {"A": "zero"}), ("l14", "sg13g2_inv_1", "A", {}),
                ("l15", "sg13g2_a21oi_1", "A1", {"A2": "one", "B1": "zero"})],
         "t2": [("l21", "sg13g2_inv_1", "A", {})],
         "t3": [("l31", "sg13g2_o21ai_1", "A1", {"A2": "zero", "B1": "one"}),
                ("l32", "sg13g2_inv_1", "A", {}), ("l33", "sg13g2_buf_8", "A", {})],
         "t4": [("l41", "sg13g2_inv_1", "A", {}), ("l42", "sg13g2_nand2_1", "B", {"A": "one"})],
         "t5": [("l51", "sg13g2_inv_1", "A", {}), ("l52", "sg13g2_nor2_2", "A", {"B": "zero"}),
                ("l53", "sg13g2_inv_1", "A", {}), ("l54", "sg13g2_mux2_1", "A0", {"A1": "one", "S": "zero"})]}
# branches: (from point, to point, layer, length um); points are 'root' or names; sinks by point
TREES = {
    "t1": ([("root", "a", "met4", 200), ("a", "b", "met4", 200), ("b", "c", "met4", 200),
            ("c", "d", "met4", 200), ("d", "e", "met4", 200),
            ("a", "s11", "met1", 5), ("b", "s12", "met1", 8), ("c", "s13", "met1", 10),
            ("d", "s14", "met1", 6), ("e", "s15", "met1", 5), ("e", "s2", "met1", 10)],
           {"s11": "l11:A", "s12": "l12:A", "s13": "l13:B", "s14": "l14:A", "s15": "l15:A1", "s2": "u2:A"}),
    "t2": ([("root", "near", "met2", 20), ("root", "far", "met2", 300)],
           {"near": "l21:A", "far": "u3:A"}),
    "t3": ([("root", "a", "met3", 100), ("a", "s31", "met5", 400), ("a", "b", "met2", 60),
            ("b", "s32", "met1", 20), ("b", "c", "met4", 150), ("c", "s33", "met1", 10),
            ("c", "s4", "met2", 80)],
           {"s31": "l31:A1", "s32": "l32:A", "s33": "l33:A", "s4": "u4:A"}),
    "t4": ([("root", "a", "met2", 10), ("a", "s41", "met2", 40), ("a", "s42", "met2", 150),
            ("a", "s5", "met2", 500)],
           {"s41": "l41:A", "s42": "l42:B", "s5": "u5:A"}),
    "t5": ([("root", "a", "met3", 150), ("a", "b", "met2", 100), ("a", "c", "met3", 250),
            ("b", "s51", "met2", 30), ("b", "s52", "met2", 120), ("c", "s53", "met2", 40),
            ("c", "s54", "met2", 400), ("root", "s6", "met2", 60)],
           {"s51": "l51:A", "s52": "l52:A", "s53": "l53:A", "s54": "l54:A0", "s6": "u6:A"}),
    "t6": ([("root", "o", "met2", 20)], {"o": "out"}),
}
STUB = ("met2", 5)          # ports in/one/zero: short stubs to their pins


def instances():
    out = []
    prev = "in"
    for inst, cell, pin, side, net in CHAIN:
        out.append((cell, inst, {pin: prev, **side, _out(cell): net}))
        prev = net
    for net, loads in LOADS.items():
        for inst, cell, pin, side in loads:
            out.append((cell, inst, {pin: net, **side, _out(cell): None}))
    return out


def _out(cell):
    return "X" if cell.endswith(("buf_8", "mux2_1")) else "Y"


def verilog(insts) -> str:
    L = ["// five branched nets driven by kit cells (written by scripts/branch_nets.py; SPEF beside it)",
         "module branch_nets (input in, input one, input zero, output out);",
         "  wire " + ", ".join(TREES) + ";"]
    for cell, inst, conns in insts:
        L.append(f"  {cell} {inst} (" + ", ".join(f".{p}({n or ''})" for p, n in conns.items()) + ");")
    L.append("  assign out = t6;")
    L.append("endmodule")
    return "\n".join(L) + "\n"


def nets(insts):
    out = []
    for name, (edges, sinks) in TREES.items():
        drv = next(f"{i}:{_out(c)}" for i, c, _p, _s, n in CHAIN if n == name)
        sk = {pt: (("I" if ":" in node else "P"), node) for pt, node in sinks.items()}
        out.append(spef.tree_net(name, ("I", drv), [(a, b, l, x * UM) for a, b, l, x in edges], sk))
    # port stubs: the port at the root, one stub per pin
    for port in ("in", "one", "zero"):
        pins = [f"{i}:{p}" for c, i, conns in insts for p, n in conns.items() if n == port]
        edges = [("root", f"p{k}", STUB[0], STUB[1] * UM) for k in range(len(pins))]
        out.append(spef.tree_net(port, ("P", port), edges, {f"p{k}": ("I", pin) for k, pin in enumerate(pins)}))
    return out


def main(outdir):
    outdir = Path(outdir)
    insts = instances()
    (outdir / "branch_nets.v").write_text(verilog(insts))
    spef.write(outdir / "branch_nets.spef", "branch_nets",
               [("in", "I"), ("one", "I"), ("zero", "I"), ("out", "O")], nets(insts),
               comment="five branched nets driven by kit cells, written by scripts/branch_nets.py\n"
                       "wire R and C per um from the kit (epric.kit.wires): setRC.tcl Metal2-5, tech LEF Metal1")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).resolve().parents[1] / "tests/cases")
