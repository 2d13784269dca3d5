"""The whole library (issue 15): kinds from the netlist, three-state, tie, keeper, antenna and
physical cells, area, and the default-group policy."""
import re
import subprocess
from collections import Counter

import numpy as np
import pytest

from conftest import LIB_SAMPLE, ROOT
from epric import kit
from epric.char import kinds
from epric.checks import tristate
from epric.kit import lef
from epric.liberty import read as libread


def test_every_kit_cell_has_a_kind():
    c = Counter(kinds.classify(s).kind for s in kit.read_subckts().values())
    assert c == {"combinational": 52, "sequential": 16, "physical": 6, "three_state": 6, "tie": 2,
                 "antenna": 1, "keeper": 1}
    eb = kinds.classify(kit.get_cell("sg13g2_ebufn_2"))
    assert eb.kind == "three_state" and eb.outputs == ["Z"]
    # a latch's output is undecided (stored), not high-impedance
    assert kinds.classify(kit.get_cell("sg13g2_dlhq_1")).kind == "sequential"


def _sta(lib, tcl_body, tmp_path):
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {lib}\n{tcl_body}\n")
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True,
                          text=True).stdout


def test_opensta_reads_the_sample_and_sees_the_tristate(library_sample, tmp_path):
    out = _sta(library_sample, "report_lib_cell sg13g2_ebufn_2", tmp_path)
    assert not re.search(r"^(Warning|Error)\b", out, re.M), out
    assert "tristate enable=!TE_B function=A" in out
    assert "tristate disable" in out and "tristate enable" in out


def test_cells_have_area_footprint_and_limits(library_sample):
    text = library_sample.read_text()
    for cell in LIB_SAMPLE:
        body = text[text.index(f"cell ({cell})"):]
        w, h = lef.sizes()[cell]
        assert f"area : {w * h:.6g};" in body[:400], cell
    nb = text[text.index("cell (sg13g2_nand2b_1)"):]
    assert 'cell_footprint : "nand2b";' in nb[:400]
    assert re.search(r"max_transition : [\d.]+;", nb) and re.search(r"min_capacitance : [\d.]+;", nb)


def test_yosys_stat_shows_area(library_sample, tmp_path):
    v = tmp_path / "t.v"
    v.write_text("module t(input a, b, en, output y, output hi);\n"
                 "wire n;\nsg13g2_nand2b_1 u1 (.Y(n), .A_N(a), .B(b));\n"
                 "sg13g2_ebufn_2 u2 (.Z(y), .A(n), .TE_B(en));\nsg13g2_tiehi u3 (.L_HI(hi));\nendmodule\n")
    p = subprocess.run(["yosys", "-p", f"read_liberty -lib {library_sample}; read_verilog {v}; "
                        f"hierarchy -top t; stat -liberty {library_sample}"], capture_output=True, text=True,
                       env={**__import__('os').environ, "TMPDIR": "/tmp"})
    assert p.returncode == 0, p.stderr
    area = sum(w * h for c in ("sg13g2_nand2b_1", "sg13g2_ebufn_2", "sg13g2_tiehi")
               for w, h in [lef.sizes()[c]])
    m = re.search(r"Chip area for module '\\?t': ([\d.]+)", p.stdout)
    assert m and float(m.group(1)) == pytest.approx(area, rel=1e-4), p.stdout[-800:]


def test_special_cells(library_sample):
    text = library_sample.read_text()
    body = lambda c: text[text.index(f"cell ({c})"):text.index("cell (", text.index(f"cell ({c})") + 5)
                          if text.find("cell (", text.index(f"cell ({c})") + 5) > 0 else len(text)]
    assert 'function : "1";' in body("sg13g2_tiehi") and 'function : "0";' in body("sg13g2_tielo")
    sh = body("sg13g2_sighold")
    assert 'direction : "inout";' in sh and "driver_type : bus_hold;" in sh
    # the keeper fights a rising edge harder than a falling one (its weak PMOS holds a 0 through
    # the long NMOS): rise capacitance well above fall, as a bus-hold cell must show
    r = float(re.search(r"rise_capacitance : ([\d.e-]+);", sh).group(1))
    f = float(re.search(r"fall_capacitance : ([\d.e-]+);", sh).group(1))
    assert r > 1.5 * f > 0
    ant = float(re.search(r" capacitance : ([\d.e-]+);", body("sg13g2_antennanp")).group(1))
    assert 0.5e-3 < ant < 5e-3           # pF: two small junctions, not a gate
    assert "is_filler_cell : true;" in body("sg13g2_fill_1") and "pin (" not in body("sg13g2_fill_1")
    assert "pin (" not in body("sg13g2_decap_4") and "dont_use : true;" in body("sg13g2_decap_4")


POINTS = [(0.05, 0.08), (0.4, 0.15), (1.2, 0.06)]   # (TE_B transition ns, load pF), off-grid


def test_enable_arcs_against_an_independent_bus_enable(library_sample, tmp_path):
    rows = tristate.check("sg13g2_ebufn_2", library_sample, "tt", POINTS, tmp_path,
                          cache=ROOT / "build" / "test" / "cache")
    assert len(rows) == 6
    bad = [(r["edge"], r["slew"], r["load"], round(r["delay_err"], 3), round(r["tran_err"], 3))
           for r in rows if not r["ok"]]
    assert not bad


def test_enable_disable_swapped_is_caught(library_sample, tmp_path):
    """Planted: the enable group's tables replaced by the disable group's; caught on that arc."""
    text = library_sample.read_text()
    cell = text[text.index("cell (sg13g2_ebufn_2)"):]
    dis = re.search(r"timing_type : three_state_disable;(.*?)\n      \}", cell, re.S).group(1)
    en = re.search(r"timing_type : three_state_enable;(.*?)\n      \}", cell, re.S).group(1)
    bad = tmp_path / "bad.lib"
    bad.write_text(text.replace(en, dis, 1))
    rows = tristate.check("sg13g2_ebufn_2", bad, "tt", POINTS[:1], tmp_path, cache=ROOT / "build" / "test" / "cache")
    assert all(not r["ok"] and abs(r["delay_err"]) > 0.2 for r in rows)


def test_default_group_never_faster_than_a_state(merged):
    lib = libread.read(merged)
    groups = {}
    for (c, pin, rel, when), tabs in lib["arcs"].items():
        groups.setdefault((c, pin, rel), {})[when] = tabs
    checked = 0
    for g, ws in groups.items():
        if len(ws) < 2:
            continue
        for t, (_, _, v) in ws[""].items():
            for w, tabs in ws.items():
                if w:
                    assert np.all(v >= tabs[t][2] * (1 - 1e-6)), (g, w, t)
                    checked += 1
    assert checked >= 40


def test_random_chains_against_ngspice(merged, tmp_path):
    """Two random 10-stage chains of the eight cells with 1-40 fF of wire per net: OpenSTA with our
    library within the path bound of transistor-level ngspice, both launch edges."""
    from epric.checks import chains
    d = chains.run(merged, "tt", 2, tmp_path, seed=7, kit_lib=False)
    assert len(d["rows"]) == 4
    assert d["over"] == 0, [(x["path"], x["launch"], round(x["error"], 3)) for x in d["rows"]]
    # the tables along the path's own slews (every net probed in ngspice): within the bound too, and
    # OpenSTA never below them (its per-pin worst transition only adds)
    for x in d["rows"]:
        assert abs(x["table_error"]) <= 0.10, (x["path"], x["launch"], x["table_error"])
        assert x["sta_ps"] >= x["table_ps"] * (1 - 1e-3), (x["path"], x["launch"])


YOSYS_ALU = """read_liberty -lib {lib}
read_verilog {src}
hierarchy -top alu_bus
proc
tribuf -merge
synth -top alu_bus -flatten
techmap -map {tbuf}
abc -liberty {lib}
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
check -mapped -assert
stat -liberty {lib}
write_verilog -noattr {out}
"""

STA_ALU = """read_liberty {lib}
read_verilog {v}
link_design alu_bus
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [all_inputs]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition 0.05 [all_inputs]
set_load 0.01 [all_outputs]
check_setup -verbose
report_checks -path_delay max -digits 5 -from [get_ports oe_alu] -to [get_ports {{bus[0]}}] -fields {{input_pins}}
report_checks -path_delay max -digits 5 -from [get_ports {{a[0]}}] -to [get_ports {{bus[0]}}] -fields {{input_pins}}
"""


@pytest.fixture(scope="module")
def eight_and_sample(build, library_sample, tmp_path_factory):
    """One library of the eight cells and CI's library sample (one name, so OpenSTA reads it once)."""
    from conftest import CELLS
    from epric.liberty import write
    lib = tmp_path_factory.mktemp("lib16") / "sg13g2_epric_tt.lib"
    files = [build / "lib" / "tt" / f"{c}.lib" for c in CELLS] + \
            [library_sample.parent / "tt" / f"{c}.lib" for c in LIB_SAMPLE]
    write.merge(files, lib, "sg13g2_epric_tt", kit.shipped_info("tt", ROOT / "build" / "test" / "cache"))
    return lib


def test_yosys_maps_an_alu_on_a_three_state_bus_and_opensta_times_it(eight_and_sample, tmp_path):
    """tests/cases/alu_bus.v (adder/logic slice, zero flag, result and operand on a three-state bus,
    a constant field) onto epric's cells: ebufn_2 through tests/cases/tbuf_map.v, tie cells by
    hilomap, the rest by abc; then OpenSTA with the same library times it with no warning."""
    lib = eight_and_sample
    mapped = tmp_path / "alu_mapped.v"
    ys = tmp_path / "alu.ys"
    ys.write_text(YOSYS_ALU.format(lib=lib, src=ROOT / "tests/cases/alu_bus.v",
                                   tbuf=ROOT / "tests/cases/tbuf_map.v", out=mapped))
    p = subprocess.run(["yosys", "-s", str(ys)], capture_output=True, text=True,
                       env={**__import__('os').environ, "TMPDIR": "/tmp"})
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    used = Counter(re.findall(r"^\s*(sg13g2_\w+) ", mapped.read_text(), re.M))
    assert used["sg13g2_ebufn_2"] == 4 and used["sg13g2_tiehi"] == 1 and used["sg13g2_tielo"] == 1, used
    area = sum(n * np.prod(lef.sizes()[c]) for c, n in used.items())
    m = re.search(r"Chip area for module '\\?alu_bus': ([\d.]+)", p.stdout)
    assert m and float(m.group(1)) == pytest.approx(area, rel=1e-4)
    tcl = tmp_path / "alu.tcl"
    tcl.write_text(STA_ALU.format(lib=lib, v=mapped))
    s = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True)
    out = s.stdout + s.stderr
    assert s.returncode == 0 and not re.search(r"^(Warning|Error)\b", out, re.M), out[-3000:]
    paths = out.split("Startpoint:")[1:]
    assert len(paths) == 2, out[-3000:]
    # the enable input reaches the bus through an ebufn's TE_B arc, an operand through its A arc
    assert re.search(r"[\^v] \S+/TE_B \(sg13g2_ebufn_2\)", paths[0]), paths[0]
    assert re.search(r"[\^v] \S+/A \(sg13g2_ebufn_2\)", paths[1]), paths[1]
    assert re.search(r"sg13g2_tiehi \S+ \(\s*\.L_HI\(id\[1\]\)", mapped.read_text())
    assert re.search(r"sg13g2_tielo \S+ \(\s*\.L_LO\(id\[0\]\)", mapped.read_text())


INVERTED_PATH = """// inverted inputs on a path: nand2b_1 A_N and ebufn_2 A each drive an internal inverter
module inv_inputs (input in, input one, input zero, output out);
  wire n1, n2, n3;
  sg13g2_inv_1 u0 (.A(in), .Y(n1));
  sg13g2_nand2_1 u1 (.A(n1), .B(one), .Y(n2));
  sg13g2_nand2b_1 u2 (.A_N(n2), .B(one), .Y(n3));
  sg13g2_ebufn_2 u3 (.A(n3), .TE_B(zero), .Z(out));
endmodule
"""


def test_inverted_input_capacitance_on_paths(eight_and_sample, tmp_path):
    """UNMET:inverted-input-cap measured on paths.  The kit's A_N / A capacitance (near the charge to
    the 50 % point, the delay-equivalent C) is 30-50 % below epric's (charge to 80 %); the internal
    inverter's Miller charge after 50 % slows the driver's late transition, which the next stage
    sees.  On a path through both inverted inputs, epric's capacitance is the closer one to
    transistor-level ngspice at every launch; the kit's values planted into our library are not."""
    from epric.checks import paths
    from epric.liberty import compare, edit
    corner = kit.Corner.get("tt")
    hdr = kit.shipped_info("tt", ROOT / "build" / "test" / "cache")["header"]
    v = tmp_path / "inv_inputs.v"
    v.write_text(INVERTED_PATH)
    kitpins = compare.load(kit.shipped_lib("tt"), {"sg13g2_nand2b_1", "sg13g2_ebufn_2"})["pins"]
    ours = eight_and_sample.read_text()
    planted = ours
    for cell, pin in (("sg13g2_nand2b_1", "A_N"), ("sg13g2_ebufn_2", "A")):
        k = kitpins[(cell, pin)]
        planted = edit.set_pin_capacitance(planted, cell, pin, k["rise_capacitance"] * 1e12, k["fall_capacitance"] * 1e12)
    bad = tmp_path / "kitcaps.lib"
    bad.write_text(planted)
    for wire in (0.0, 5e-15):
        loads = {"n2": wire} if wire else {}
        n = paths.spice_path(v, "in", "out", 50e-12, 10e-15, corner, tmp_path / "run", ("one",), ("zero",), hdr, loads)
        a = paths.sta_path(eight_and_sample, v, "inv_inputs", "in", "out", 50e-12, 10e-15, ("one",), ("zero",), net_loads=loads)
        b = paths.sta_path(bad, v, "inv_inputs", "in", "out", 50e-12, 10e-15, ("one",), ("zero",), net_loads=loads)
        for e in ("rise", "fall"):
            ea, eb = a[e] / n[e] - 1, b[e] / n[e] - 1
            assert abs(ea) <= paths.BOUND and abs(ea) < abs(eb) and eb < 0, (wire, e, ea, eb)


def test_committed_sample_is_the_makefile_list_and_small(tmp_path):
    """samples/sg13g2_epric_tt.lib (make sample): exactly the Makefile's SAMPLE_CELLS, under 400 KB,
    read by OpenSTA with no warning."""
    mk = (ROOT / "Makefile").read_text()
    block = re.search(r"^SAMPLE_CELLS \?=(.*?)(?<!\\)\n", mk, re.S | re.M).group(1)
    want = re.findall(r"sg13g2_\w+", block)
    lib = ROOT / "samples" / "sg13g2_epric_tt.lib"
    text = lib.read_text()
    assert sorted(re.findall(r"^\s*cell \((\S+)\)", text, re.M)) == sorted(want)
    assert lib.stat().st_size < 400_000
    out = _sta(lib, "report_lib_cell sg13g2_mux4_1\nreport_lib_cell sg13g2_ebufn_2", tmp_path)
    assert not re.search(r"^(Warning|Error)\b", out, re.M), out[-2000:]
