"""Issue 20: SDF from epric's delay calculator, read by OpenSTA and replayed by Icarus."""
import re
import subprocess

import pytest

from epric.ring import build as ring
from epric.sdf import check, flow, icarus, write
from conftest import ROOT, run_epric

CASES = ROOT / "tests" / "cases"
BN_V, BN_SPEF = CASES / "branch_nets.v", CASES / "branch_nets.spef"
ARRIVAL_BOUND = 0.05      # OpenSTA's arrivals with our SDF vs its own prima on our Liberty + SPEF
RING_LOOP_BOUND = 0.10    # the SDF's ring loop vs ngspice (the dcalc loop bound)


@pytest.fixture(scope="module")
def bn_sdf(merged, build):
    out = build / "sdf" / "branch_nets.sdf"
    out.parent.mkdir(parents=True, exist_ok=True)
    r = flow.make(BN_V, BN_SPEF, [merged], "awe3", out, workdir=build / "sdf")
    return r, out


def test_opensta_reads_our_sdf_every_arc_exactly(bn_sdf):
    """No warning (check.run raises on any), every delay arc annotated (COND arcs included), every
    arc read back as written, and no arc beyond 25 % of OpenSTA's own prima (the largest, +18 %,
    are the far sinks of the 1000 um trunk, where awe3 is within 0.2 % of ngspice)."""
    r, out = bn_sdf
    text = out.read_text()
    assert "(SDFVERSION \"3.0\")" in text and "(TIMESCALE 1ns)" in text
    assert re.search(r"\(IOPATH A X \(([\d.e-]+):\1:\1\) \(([\d.e-]+):\2:\2\)\)", text)   # min:typ:max all three
    # the when groups of a21oi B1, o21ai B1 and mux2 A0/A1/S (two each), as COND with their sdf_cond
    assert r["conds"] == 12 and "(COND A1 == 1'b0 && A2 == 1'b0 (IOPATH B1 Y" in text
    total, annotated, missing = r["opensta"]["annotation"]["delay"]
    assert total == annotated == 79 and missing == 0 and not r["opensta"]["unannotated"]
    assert r["readback"]["arcs"] > 100 and not r["readback"]["differ"], r["readback"]["differ"][:3]
    assert not r["opensta"]["flagged"], r["opensta"]["flagged"]
    arr = r["opensta"]["arrivals"]
    assert arr and all(abs(a["sdf"] / a["own"] - 1) <= ARRIVAL_BOUND for a in arr), arr


@pytest.mark.parametrize("fault", ["swap", "timescale"])
def test_planted_sdf_faults_caught_on_their_arc(bn_sdf, merged, tmp_path, fault):
    r, out = bn_sdf
    text = out.read_text()
    if fault == "swap":      # nor2_2 A->Y: rise/fall 1.5x apart
        bad = check.plant_swap(text, "u4", "A", "Y")
        arc = ("u4/A", "u4/Y")
    else:                    # ps numbers under TIMESCALE 1ns
        bad = check.plant_timescale(text, "u1/X", "u2/A")
        arc = ("u1/X", "u2/A")
    f = tmp_path / "bad.sdf"
    f.write_text(bad)
    sdf = write.from_design(BN_V, BN_SPEF, [merged], "awe3")
    cmp = check.compare(BN_V, [merged], "branch_nets", sdf, f, BN_SPEF, ["in", "one", "zero"], ["out"])
    rb = flow.readback(sdf, cmp)
    assert {(d["from"], d["to"]) for d in rb["differ"]} == {arc}, rb["differ"]
    assert {(a, b) for a, b, _e in cmp["flagged"]} == {arc}, cmp["flagged"]


def test_sdf_cli_writes_and_checks(merged, tmp_path):
    out = tmp_path / "bn.sdf"
    p = run_epric("sdf", str(BN_V), "--spef", str(BN_SPEF), "--lib", str(merged), "--wire", "awe2", "-o", str(out))
    assert out.is_file() and "79/79 arcs annotated, read back 0 differ" in p.stdout, p.stdout
    p = run_epric("sdf", str(BN_V), "--spef", str(BN_SPEF), "--lib", str(merged), "-o",
                  str(tmp_path / "missing" / "x.sdf"), check=False)
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert p.returncode != 0 and len(lines) == 1 and "does not exist" in lines[0]


def test_kit_verilog_copy_is_made_under_build_not_committed(build):
    v = icarus.kit_verilog(build / "sdf")
    text = v.read_text()
    assert "ifnone" not in text and text.startswith("`timescale 1ns/1fs") and "primitive ihp_mux2" in text
    tracked = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True).stdout
    assert "sg13g2_stdcell_icarus.v" not in tracked and "sg13g2_stdcell.v" not in tracked


RINGS = ["std", "npass"]


@pytest.fixture(scope="module")
def sdf_rings(build):
    out = build / "sdf" / "rings"
    run_epric("ring", "--load", ",".join(RINGS), "--wire", "met2:150um", "--out", str(out), "--work", str(build),
              "--no-sim")
    return out


@pytest.mark.parametrize("load", RINGS)
def test_icarus_replays_the_ring_to_a_picosecond_per_stage(sdf_rings, build, load):
    """The derived cells' Verilog (specify per input) and the kit's run-time copy take the SDF in
    Icarus; the simulated period equals the SDF's loop delay to 1 ps per stage, and that loop is
    within the dcalc loop bound of ngspice's period (run for std here; every ring's in
    reports/sdf_<design>.md)."""
    n = ring.design_name(load, "met2:150um")
    v = sdf_rings / f"{n}.v"
    if load != "std":
        cells = (sdf_rings / f"{n}_cells.v").read_text()
        assert cells.count("endspecify") == cells.count("endmodule") == 2 and "(A => Y) = (0, 0);" in cells
    from epric.kit import Corner
    r = flow.make(v, sdf_rings / f"{n}.spef", [sdf_rings / f"{n}_tt.lib"], "awe3", sdf_rings / f"{n}.sdf",
                  deck=sdf_rings / f"{n}.sp" if load == "std" else None, workdir=build / "sdf",
                  corner=Corner.get("tt"))
    assert not r["readback"]["differ"]
    assert abs(r["icarus_period"] - r["sdf_period"]) <= 1e-12 * r["stages"], r
    if load == "std":
        assert abs(r["sdf_period"] / r["ngspice_period"] - 1) <= RING_LOOP_BOUND, r
    print(f"{n}: Icarus {r['icarus_period'] * 1e12:.3f} ps, SDF {r['sdf_period'] * 1e12:.3f} ps")


FLOP = "sg13g2_dfrbpq_1"     # the sequential tests' flop (conftest SEQ_SAMPLE): characterised once a session


@pytest.fixture(scope="module")
def flop_lib(seq_library):
    """The eight cells and the sequential sample (dfrbpq_1, dlhq_1) in one Liberty."""
    from conftest import SEQ_SAMPLE
    assert FLOP in SEQ_SAMPLE
    return seq_library


def test_flop_design_sdf_in_opensta_and_icarus(flop_lib, build, tmp_path):
    """A mapped counter with flops: every delay arc and timing check (SETUP/HOLD/RECOVERY/REMOVAL/
    WIDTH from our constraint tables) annotated in OpenSTA and read back as written; Icarus with
    our SDF gives the zero-delay outputs at 1.2 x OpenSTA's minimum period, and not at 0.3 x."""
    import os
    from epric.dcalc import engine
    from epric.netlist import spef, verilog
    net = tmp_path / "count4_mapped.v"
    script = (f"read_liberty -lib {flop_lib}; read_verilog {CASES / 'count4.v'}; synth -top count4 -flatten; "
              f"dfflibmap -liberty {flop_lib}; abc -liberty {flop_lib}; opt_clean -purge; check -assert; "
              f"write_verilog -noattr {net}")
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": "/tmp"}, timeout=600)
    assert p.returncode == 0, p.stderr[-2000:]
    d = verilog.read_design(net)
    assert FLOP in {i.cell for i in d.insts}
    lib = engine.load_libs([flop_lib])
    sp = tmp_path / "count4_mapped.spef"
    spef.write(sp, d.name, [(q, "I" if v == "input" else "O") for q, v in d.ports.items()],
               spef.synthetic(d, lib.outputs, "met2", 30e-6, 10e-6))
    out = tmp_path / "count4.sdf"
    r = flow.make(net, sp, [flop_lib], "awe3", out, workdir=build / "sdf")
    text = out.read_text()
    for kw in ("(IOPATH (posedge CLK) Q", "(SETUP (posedge D) (posedge CLK)", "(HOLD (negedge D) (posedge CLK)",
               "(RECOVERY (posedge RESET_B) (posedge CLK)", "(REMOVAL (posedge RESET_B)", "(WIDTH (posedge CLK)"):
        assert kw in text, kw
    total, annotated, missing = r["opensta"]["annotation"]["check"]
    assert total == annotated > 0 and missing == 0
    assert r["opensta"]["annotation"]["delay"][2] == 0 and not r["readback"]["differ"]
    ins = [q for q, v in d.ports.items() if v == "input" and q not in ("clk", "rst_n")]
    pmin = check.min_period(net, [flop_lib], d.name, out, "clk", ins)
    kv = icarus.kit_verilog(build / "sdf")
    zero = icarus.run_vectors(net, [kv], tmp_path, "clk", 1.2 * pmin, 40, "rst_n")
    timed = icarus.run_vectors(net, [kv], tmp_path, "clk", 1.2 * pmin, 40, "rst_n", sdf_path=out)
    assert len(set(zero)) > 4 and timed == zero
    fast = icarus.run_vectors(net, [kv], tmp_path, "clk", 0.3 * pmin, 40, "rst_n", sdf_path=out)
    assert fast != zero
