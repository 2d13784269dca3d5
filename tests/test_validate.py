"""Issue 3: held-out ngspice points, whole paths, planted faults -- on the regenerated library."""
import os
import re
import subprocess

import numpy as np
import pytest

from epric.liberty import read as libread

from epric.checks import paths

from epric.reports import char as report

from epric.checks import heldout as validate
from conftest import CELLS, ROOT


@pytest.fixture(scope="module")
def acc(build, merged):
    from epric.checks import accuracy
    # CI: grid nodes only for the arcs that need the grid reason (`make accuracy` runs them all)
    return accuracy.accuracy(merged, build / "lib" / "tt", "tt", build / "validate",
                           ROOT / "tests/cases/chain8.v", nodes="needed")


def test_heldout_points_are_off_grid_and_cover_the_low_corner():
    i1 = [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074]
    i2 = [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]
    pts = validate.heldout_points(i1, i2, salt="x")
    assert len(pts) >= 6 and len({(p.a, p.b) for p in pts}) == len(pts)
    assert (pts[0].a, pts[0].b) == (0, 0)
    for p in pts:
        assert i1[p.a] < p.slew < i1[p.a + 1] and i2[p.b] < p.load < i2[p.b + 1]
    assert validate.heldout_points(i1, i2, salt="x")[3].slew == pts[3].slew  # fixed seed


def test_every_group_within_bound_or_grid_explained(acc):
    rows = acc["heldout"]
    assert len({(r["cell"], r["related_pin"], r["when"]) for r in rows}) == 33
    bad = [(r["cell"], r["related_pin"], r["when"], r["table"], r["detail"]) for r in rows if not r["ok"]]
    assert not bad
    tabs = [r for r in rows if r["table"] != "timing_sense"]
    # our values vs independent ngspice at the grid nodes (simulated for every arc with a table past
    # the 5 % bound): far inside the 1 % table bound
    at_nodes = [r for r in tabs if r["worst_table"] is not None]
    assert at_nodes and all(r["worst_table"] is not None for r in tabs if r["grid_explained"])
    assert max(abs(r["worst_table"]) for r in at_nodes) <= validate.TABLE_BOUND
    # where no grid excuse was needed, the plain 5 % bound holds
    assert all(abs(r["worst"]) <= validate.BOUND for r in tabs if not r["grid_explained"])


def test_whole_path_within_10_percent(acc):
    assert len(acc["paths"]) == 4
    for p in acc["paths"]:
        assert abs(p["error"]) <= paths.BOUND, p


@pytest.mark.parametrize("n", range(5))
def test_planted_fault_caught_on_its_arc_only(acc, n):
    f = acc["faults"][n]
    assert f["flagged"], f
    assert f["caught"], f
    assert {tuple(x) for x in f["flagged"]} <= {tuple(x) for x in f["expected"]}, f


def test_report_written(acc, tmp_path):
    md = tmp_path / "a.md"
    report.accuracy_report(acc, md, tmp_path / "a.json")
    t = md.read_text()
    assert "Planted faults" in t and "chain8" in t and "**NO**" not in t


STA_ONE = """read_liberty {lib}
read_verilog {v}
link_design one
set_input_transition {slew} [get_ports a]
set_load {load} [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 6
"""


@pytest.mark.parametrize("slew,load", [(0.0437, 0.0123), (0.5, 0.2), (2.0, 0.0015)])
def test_interpolation_matches_opensta(merged, tmp_path, slew, load):
    v = tmp_path / "one.v"
    v.write_text("module one (input a, input b, output y);\n"
                 "  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    tcl = tmp_path / "one.tcl"
    tcl.write_text(STA_ONE.format(lib=merged, v=v, slew=slew, load=load))
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    vals = [float(x) for x in re.findall(r"Table value = ([-0-9.e]+)", p.stdout)]
    # order in report_dcalc: A^ -> Yv: cell_fall, fall_transition; Av -> Y^: cell_rise, rise_transition
    tabs = libread.read(merged)["arcs"][("sg13g2_nand2_1", "Y", "A", "")]
    ours = [libread.interp(tabs[t], slew, load) for t in
            ("cell_fall", "fall_transition", "cell_rise", "rise_transition")]
    assert len(vals) == 4, p.stdout
    assert np.allclose(vals, ours, rtol=2e-5, atol=2e-6), (vals, ours)
