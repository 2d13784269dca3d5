"""Issue 7: CharLib configuration, its Liberty made comparable, `epric compare`, the arbiter.

CharLib itself is not installed in CI (`make peer`, ~12 min on 8 cores); its Liberty from one
such run (samples/sg13g2_charlib_tt.lib, after peer.fix_lib) and a piece of its raw output
(tests/fixtures/charlib_raw_nand2.lib) are what these tests read.
"""
import re
from itertools import product
from pathlib import Path

import numpy as np
import pytest

from conftest import CELLS, ROOT, run_epric
from epric import EpricError
from epric.liberty import compare
from epric import kit
from epric.char import logic
from epric.peer import charlib as peer

SAMPLE = ROOT / "samples" / "sg13g2_epric_tt.lib"
CHARLIB = ROOT / "samples" / "sg13g2_charlib_tt.lib"
RAW = ROOT / "tests" / "fixtures" / "charlib_raw_nand2.lib"


def charlib_eval(expr: str, values: dict) -> int:
    """CharLib 1.0.0's own evaluation of a function (charlib/characterizer/functions): '!' -> '~'
    -> ' not ', then Python eval of the expression."""
    e = expr.replace("!", "~").replace("~", " not ")
    return int(eval(e, {}, dict(values)))


@pytest.mark.parametrize("cell", CELLS)
def test_charlib_function_is_the_cells_truth_table(cell):
    ins, out, tt = logic.truth_table(kit.get_cell(cell))
    lhs, expr = peer.charlib_function(ins, out, tt).split("=", 1)
    assert lhs == out
    for bits in product((0, 1), repeat=len(ins)):
        assert charlib_eval(expr, dict(zip(ins, bits))) == tt[bits], (cell, bits)


def test_unbracketed_not_is_what_breaks_charlib():
    # the trap the bracketing avoids: 'A0&!S' is not a Python expression after CharLib's rewrite
    with pytest.raises(SyntaxError):
        charlib_eval("(A0&!S)|(A1&S)", {"A0": 1, "A1": 0, "S": 0})


def test_cell_setup_feeds_index_over_0p6():
    e = peer.cell_setup("sg13g2_buf_8")
    info = kit.shipped_info("tt")
    i1, i2, _ = kit.cell_grid(info, "sg13g2_buf_8", "X")
    assert np.allclose(np.array(e["slews"]) * peer.RAMP, i1, rtol=1e-8)
    assert e["loads"] == [float(x) for x in i2]            # buf_8's own load grid
    assert e["loads"] != kit.cell_grid(info, "sg13g2_inv_1", "Y")[1]


def _write_index(tmp_path, cells):
    import json
    idx = {c: {"index_1": peer.cell_setup(c)["_index_1"], "slews": peer.cell_setup(c)["slews"]} for c in cells}
    p = tmp_path / "index.json"
    p.write_text(json.dumps(idx))
    return p


def test_fix_lib_writes_the_index_back(tmp_path):
    dst = tmp_path / "fixed.lib"
    peer.fix_lib(RAW, _write_index(tmp_path, ["sg13g2_nand2_1"]), ["sg13g2_nand2_1"], dst)
    text = dst.read_text()
    assert "cell (sg13g2_nand2_1)" in text and "SG13G2_NAND2_1" not in text
    assert "capacitive_load_unit (1,pf);" in text
    assert not re.search(r"(rise|fall)_capacitance : 0", text)
    lib = compare.load(dst)
    tabs = lib["arcs"][("sg13g2_nand2_1", "Y", "A", "")]
    i1 = kit.cell_grid(kit.shipped_info("tt"), "sg13g2_nand2_1", "Y")[0]
    assert np.allclose(tabs["cell_rise"][0], np.array(i1) * 1e-9)


def test_fix_lib_refuses_a_grid_it_did_not_feed(tmp_path):
    bad = tmp_path / "raw.lib"
    text = RAW.read_text()
    c0 = text.index("cell (SG13G2_NAND2_1)")
    bad.write_text(text[:c0] + text[c0:].replace("0.031, ", "0.032, ", 1))
    with pytest.raises(EpricError, match=r"raw.lib: cell sg13g2_nand2_1: index_1"):
        peer.fix_lib(bad, _write_index(tmp_path, ["sg13g2_nand2_1"]), ["sg13g2_nand2_1"], tmp_path / "o.lib")


def _edit_value(text, cell, related, table, row, col, factor):
    """Scale one value of one table (first group of `cell` with `related`, no when)."""
    c0 = text.index(f"cell ({cell})")
    r0 = text.index(f'related_pin : "{related}";', c0)
    t0 = text.index(f"{table} (", r0)
    v0 = text.index("values (", t0)
    v1 = text.index(");", v0)
    rows = re.findall(r'"([^"]*)"', text[v0:v1])
    vals = [[float(x) for x in r.split(",")] for r in rows]
    vals[row][col] *= factor
    new = "values ( \\\n" + ", \\\n".join('"' + ", ".join(f"{x:g}" for x in r) + '"' for r in vals) + " \\\n"
    return text[:v0] + new + text[v1:]


def test_compare_catches_a_planted_point_on_its_arc_only(tmp_path):
    planted = tmp_path / "planted.lib"
    planted.write_text(_edit_value(SAMPLE.read_text(), "sg13g2_nor2_2", "B", "cell_fall", 2, 3, 1.08))
    res = compare.compare(SAMPLE, planted)
    rows = res["pairs"]["a_vs_b"]["tables"]
    hit = [r for r in rows if abs(r["worst"]) > 1e-5]
    assert len(hit) == 1, hit
    r = hit[0]
    assert (r["cell"], r["related_pin"], r["table"], r["when"], r["worst_at"]) == \
        ("sg13g2_nor2_2", "B", "cell_fall", "", [2, 3])
    assert r["worst"] == pytest.approx(1 / 1.08 - 1, abs=2e-5)
    assert not res["pairs"]["a_vs_b"]["only_a"] and not res["pairs"]["a_vs_b"]["only_b"]


def test_compare_lists_a_missing_group_and_a_sense_mismatch(tmp_path):
    text = SAMPLE.read_text()
    # drop the nand2_1 B group; flip inv_1's sense
    c0 = text.index("cell (sg13g2_nand2_1)")
    g0 = text.rindex("timing ()", c0, text.index('related_pin : "B";', c0))
    depth, k = 0, text.index("{", g0)
    for k in range(text.index("{", g0), len(text)):
        depth += {"{": 1, "}": -1}.get(text[k], 0)
        if depth == 0:
            break
    text = text[:g0] + text[k + 1:]
    i0 = text.index("cell (sg13g2_inv_1)")
    s0 = text.index("timing_sense : negative_unate;", i0)
    text = text[:s0] + "timing_sense : positive_unate;" + text[s0 + len("timing_sense : negative_unate;"):]
    other = tmp_path / "other.lib"
    other.write_text(text)
    p = compare.compare(SAMPLE, other)["pairs"]["a_vs_b"]
    assert any(x.startswith("sg13g2_nand2_1 Y <- B") for x in p["only_a"])
    assert any(x.startswith("sg13g2_inv_1 Y <- A") and "positive_unate" in x for x in p["only_a"])
    assert any(x.startswith("sg13g2_inv_1 Y <- A") for x in p["only_b"])
    assert not any(r["cell"] == "sg13g2_inv_1" for r in p["tables"])


def test_compare_honours_each_files_units(tmp_path):
    text = SAMPLE.read_text().replace('time_unit : "1ns";', 'time_unit : "1ps";')

    def scale(m):
        return "values ( \\\n" + ", \\\n".join(
            '"' + ", ".join(f"{1000 * float(x):.9g}" for x in r.split(",")) + '"'
            for r in re.findall(r'"([^"]*)"', m.group(1))) + " \\\n);"

    def scale_index(m):
        return 'index_1 ("' + ", ".join(f"{1000 * float(x):.9g}" for x in m.group(1).split(",")) + '");'

    text = re.sub(r"values \((.*?)\);", scale, text, flags=re.S)
    text = re.sub(r'index_1 \("([^"]*)"\);', scale_index, text)
    ps = tmp_path / "ps.lib"
    ps.write_text(text)
    p = compare.compare(SAMPLE, ps)["pairs"]["a_vs_b"]
    assert p["tables"] and all(r["grid"] == "same" for r in p["tables"])
    assert max(abs(r["worst"]) for r in p["tables"]) < 1e-6


def test_compare_cli_missing_file_is_one_error(tmp_path):
    p = run_epric("compare", str(SAMPLE), str(tmp_path / "nope.lib"), check=False)
    assert p.returncode == 2
    assert "nope.lib: no such Liberty file" in p.stderr and "Traceback" not in p.stderr


def test_compare_cli_prints_every_table(tmp_path):
    p = run_epric("compare", str(SAMPLE), str(CHARLIB), "--ref", str(kit.shipped_lib("tt")))
    out = p.stdout
    assert out.count("== ") == 3
    assert "only in sg13g2_epric_tt.lib: sg13g2_mux2_1 X <- A0 when" in out   # when groups: listed
    assert re.search(r"^delay: \d+ points, median \|d\|", out, re.M)


def test_arbiter_ramp_reproduces_charlib_and_real_driver_the_kit(tmp_path):
    """One point, run directly: the linear-ramp deck (index/0.6) gives CharLib's committed value
    (so the index was fed and written back right), and the real-driver deck lands on the kit's
    own table (an independent reference) -- inv_1 fall_transition at 0.6408 ns, 0.0234 pF."""
    from epric.checks import arbiter
    from epric.kit import Corner
    pt = {"cell": "sg13g2_inv_1", "related_pin": "A", "table": "fall_transition",
          "slew": 0.6408e-9, "load": 0.0234e-12, "maxcap": 0.3e-12}
    q = arbiter.arbitrate([pt], Corner.get("tt"), tmp_path, workers=2)[0]
    key = ("sg13g2_inv_1", "Y", "A", "")
    cl = compare.load(CHARLIB)["arcs"][key]["fall_transition"][2][4, 1]
    ship = compare.load(kit.shipped_lib("tt"))["arcs"][key]["fall_transition"][2][4, 1]
    print(f"ramp {q['ramp'] * 1e12:.2f} ps vs CharLib {cl * 1e12:.2f} ps; real {q['real'] * 1e12:.2f} ps "
          f"vs kit {ship * 1e12:.2f} ps")
    assert q["ramp"] == pytest.approx(cl, rel=0.01)
    assert q["real"] == pytest.approx(ship, rel=0.03)
    st = [s for s in q["states"] if s["kind"] == "real"][0]
    lo, hi = st["ti_bracket"]
    assert 0.97 * pt["slew"] <= lo <= pt["slew"] <= hi <= 1.03 * pt["slew"]


def test_input_edges_are_tuned_per_transition(build):
    """One edge per index_1 value, each a real inverter's output with a 20-80 % time equal to
    the target (normalised k(0.2)=0, k(0.8)=1), near-linear in the middle: the stretched
    fanout-of-4 edge used before MEAS_VERSION 6 had k(0.7)=0.85, which made slow-input output
    transitions up to +33 % (reports/peer_tt.md)."""
    from epric.char import waveform
    from epric.kit import Corner
    c = Corner.get("tt")
    wf = waveform.driver_waveform(c, kit.shipped_info("tt")["header"])
    i1 = kit.cell_grid(kit.shipped_info("tt"), "sg13g2_inv_1", "Y")[0]
    assert np.allclose(wf["slews"], np.array(i1) * 1e-9)
    for n, s in enumerate(wf["slews"]):
        for e in ("rise", "fall"):
            k = dict((lev, kk) for kk, lev in wf[e][n])
            assert k[0.2] == pytest.approx(0.0, abs=1e-9) and k[0.8] == pytest.approx(1.0, abs=1e-9)
            assert 0.35 < k[0.5] < 0.55 and k[0.7] < 0.82, (s, e, k)
    mid = waveform.shape(wf, np.sqrt(wf["slews"][3] * wf["slews"][4]))
    lo, hi = wf["rise"][3], wf["rise"][4]
    for (km, _), (ka, _), (kb, _) in zip(mid["rise"], lo, hi):
        assert min(ka, kb) - 1e-9 <= km <= max(ka, kb) + 1e-9
