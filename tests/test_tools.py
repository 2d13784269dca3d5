"""OpenSTA and Yosys read what epric writes: no Warning/Error, the expected arcs, a mapped design."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from epric import kit

from epric.char import logic
from conftest import CELLS, ROOT

TCL = ROOT / "epric" / "tcl" / "read_lib.tcl"
BAD = re.compile(r"^(Warning|Error)\b", re.M)


def sta_read(lib):
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TCL)], capture_output=True,
                       text=True, env={**os.environ, "EPRIC_LIB": str(lib)})
    return p.returncode, p.stdout + p.stderr


def expected_arcs(cell):
    """(related_pin, when) pairs epric must write for a cell, derived from the netlist."""
    out, _, arcs = logic.arcs(kit.get_cell(cell))
    exp = []
    for a in arcs:
        if a.conditional:
            exp += [(a.pin, s.when().replace(" ", "")) for s in a.states]
        exp.append((a.pin, ""))
    return sorted(exp)


def parse_report(text):
    """cell -> sorted [(related_pin, when)] from report_lib_cell output."""
    cells, cur, pin, res = {}, None, None, []
    for ln in text.splitlines():
        m = re.match(r"^Cell (\S+)", ln)
        if m:
            cur = m.group(1)
            cells[cur] = []
            continue
        m = re.match(r"^ (\S+) -> (\S+)$", ln)
        if m and cur:
            cells[cur].append([m.group(1), ""])
            continue
        m = re.match(r"^  when (.+)$", ln)
        if m and cur:
            cells[cur][-1][1] = m.group(1).replace(" ", "")
    return {c: sorted(tuple(x) for x in v) for c, v in cells.items()}


def test_sta_reads_merged_without_warnings(merged):
    rc, out = sta_read(merged)
    assert rc == 0 and not BAD.search(out), out[-2000:]
    got = parse_report(out)
    assert sorted(got) == sorted(CELLS)
    for c in CELLS:
        assert got[c] == expected_arcs(c), c


@pytest.mark.parametrize("cell", CELLS)
def test_sta_reads_each_cell_file(build, cell):
    rc, out = sta_read(build / "lib" / "tt" / f"{cell}.lib")
    assert rc == 0 and not BAD.search(out), out[-2000:]
    assert parse_report(out)[cell] == expected_arcs(cell)


def test_sta_flags_a_broken_file(tmp_path, merged):
    """The check above can fail: a function naming an unknown pin gives a Warning line."""
    bad = tmp_path / "bad.lib"
    bad.write_text(merged.read_text().replace('function : "!A";', 'function : "!Q";', 1))
    rc, out = sta_read(bad)
    assert rc != 0 or BAD.search(out)


def test_yosys_maps_adder_onto_epric_cells(merged, tmp_path):
    net = tmp_path / "adder4_mapped.v"
    script = (f"read_liberty -lib {merged}; read_verilog {ROOT / 'tests/cases/adder4.v'}; "
              f"synth -top adder4 -flatten; abc -liberty {merged}; opt_clean -purge; "
              f"check -assert; stat -liberty {merged}; write_verilog -noattr {net}")
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": "/tmp"}, timeout=600)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    text = net.read_text()
    used = set(re.findall(r"^\s*(\w+)\s+(?:\\?\S+)\s*\(", text, re.M)) - {"module", "input", "output", "wire", "assign"}
    assert used, text[:2000]
    assert used <= set(CELLS), used
    assert len(used) >= 3, used
