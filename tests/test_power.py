"""Power (issue 17): internal_power per arc and per input state, leakage per state, their
convention, held-out energy and leakage against independent decks, planted faults, and a whole
design's energy in OpenSTA against transistor-level ngspice.  Uses the session's eight-cell tt
library and the library sample; no characterisation of its own."""
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from conftest import CELLS, ROOT
from epric import EpricError, kit
from epric.char import logic, power as P
from epric.checks import energy, power as CP
from epric.liberty import compare, read as libread
from epric.units import energy_unit, power_unit

TT = "tt"


def test_units_from_the_header():
    assert energy_unit({"capacitive_load_unit": "(1,pf)", "voltage_unit": '"1V"'}) == 1e-12
    assert energy_unit({"capacitive_load_unit": "(1,ff)", "voltage_unit": "1mV"}) == pytest.approx(1e-21)
    assert power_unit('"1pW"') == 1e-12 and power_unit("1nW") == 1e-9
    with pytest.raises(EpricError):
        power_unit("1pJ")


def test_header_carries_the_kits_power_templates(merged):
    info = kit.shipped_info(TT)
    text = merged.read_text()
    assert set(info["power_templates"]) == {"POWER_7x7ds1", "passive_POWER_7x1ds1"}
    for name in info["power_templates"]:
        assert f"power_lut_template ({name})" in text
    assert 'leakage_power_unit : "1pW";' in text and 'voltage_unit : "1V";' in text


def test_every_arc_has_internal_power_on_its_delay_grid_per_when(merged):
    lib = libread.read(merged)
    for cell in CELLS:
        sub = kit.get_cell(cell)
        ins, out, tt = logic.truth_table(sub)
        timing = {(k[2], k[3]): v for k, v in lib["arcs"].items() if k[0] == cell}
        power = {(k[2], k[3]): v for k, v in lib["power"].items() if k[0] == cell and k[1] == out}
        assert set(power) == set(timing), cell            # every related pin and `when`, default included
        for key, tabs in power.items():
            i1, i2, _ = timing[key]["cell_rise"]
            for tn in ("rise_power", "fall_power"):
                assert np.array_equal(tabs[tn][0], i1) and np.array_equal(tabs[tn][1], i2), (cell, key, tn)
        # input groups exactly for the states whose toggle the output does not follow
        want = {(s.pin, libread.norm_when(s.when())) for s in P.masked_states(ins, tt)}
        got = {(k[1], k[3]) for k in lib["power"] if k[0] == cell and not k[2]}
        assert got == want, cell
        # leakage: every input state, cell_leakage_power their mean
        states = {k[1]: v for k, v in lib["leakage"].items() if k[0] == cell}
        assert len(states) == 2 ** len(ins)
        assert lib["cell_leakage"][cell] == pytest.approx(np.mean(list(states.values())), rel=1e-5)


def test_inverter_closed_form_and_edge_senses(merged, tmp_path):
    """inv_1 at its largest load: the internal energies are a small fraction of the load's, both
    positive; rise_power is the edge where VDD delivered the load's charge; and rise + fall +
    C_L*V^2 (what OpenSTA adds as switching, 2 x 0.5*C*V^2 per cycle) is the energy an independent
    run draws from VDD over the cycle."""
    from epric.char.plans import make_plan
    corner = kit.Corner.get(TT)
    plan = make_plan("sg13g2_inv_1", corner, tmp_path, None, tmp_path / "cache")
    a, cl = 3, plan.i2[-1] * 1e-12
    slew = plan.i1[a] * 1e-9
    lib = compare.load(merged, ["sg13g2_inv_1"])
    tabs = lib["power"][("sg13g2_inv_1", "Y", "A", "")]
    rise, fall = tabs["rise_power"][2][a, -1], tabs["fall_power"][2][a, -1]
    v = corner.vdd
    load = 0.5 * cl * v * v
    assert 0 < rise < 0.05 * load and 0 < fall < 0.05 * load, (rise, fall, load)
    j = CP._job(plan, "A", (), "Y", slew, cl, plan.wf, tmp_path, "closed", None, 0.0)
    from epric.spice.run import run_jobs
    run_jobs([j], 1)
    s = CP._charges(j)
    e_vdd = (-v * s["qd1"], -v * s["qd2"])            # input rises (output falls), then falls
    assert e_vdd[0] < 0.02 * cl * v * v < 0.98 * cl * v * v < e_vdd[1]
    leak = CP.dc_leakage({("sg13g2_inv_1", "!A"), ("sg13g2_inv_1", "A")}, corner, tmp_path)
    e1, e2, out_rose_first = CP._energies(s, "sg13g2_inv_1", leak)
    assert not out_rose_first
    assert e2 == pytest.approx(rise, rel=0.03) and e1 == pytest.approx(fall, rel=0.03)
    ts1, t2, ts2, tend = s["times"]
    p_lo, p_hi = leak[("sg13g2_inv_1", "!A")][0], leak[("sg13g2_inv_1", "A")][0]
    leak_j = p_lo * ts1 + p_hi * (ts2 - ts1) + p_lo * (tend - ts2)
    assert rise + fall + cl * v * v + leak_j == pytest.approx(sum(e_vdd), rel=0.005)


def test_leakage_against_independent_dc_points(merged, library_sample, tmp_path):
    for lib in (merged, library_sample):
        rows, _ = CP.check_leakage(lib, TT, tmp_path)
        bad = [r for r in rows if not r["ok"]]
        assert rows and not bad, bad
    lk = libread.read(library_sample)
    assert lk["cell_leakage"]["sg13g2_fill_1"] == 0.0
    assert lk["cell_leakage"]["sg13g2_tiehi"] > 0 and lk["cell_leakage"]["sg13g2_decap_4"] > 0
    assert {w for c, w in lk["leakage"] if c == "sg13g2_sighold"} == {"SH", "!SH"}


def test_three_state_power(library_sample):
    lib = libread.read(library_sample, ["sg13g2_ebufn_2"])
    keys = set(lib["power"])
    assert ("sg13g2_ebufn_2", "Z", "A", "") in keys and ("sg13g2_ebufn_2", "Z", "TE_B", "") in keys
    assert ("sg13g2_ebufn_2", "A", "", "TE_B") in keys                    # data toggling while Hi-Z
    assert {("sg13g2_ebufn_2", "TE_B", "", w) for w in ("A", "!A")} <= keys    # output keeps its level
    assert len([k for k in lib["leakage"] if k[0] == "sg13g2_ebufn_2"]) == 4
    # the enabling event costs energy on both output edges, independent of the load (the load's
    # charge and the output's own Hi-Z capacitance are the switching term's)
    for tn in ("rise_power", "fall_power"):
        t = lib["power"][("sg13g2_ebufn_2", "Z", "TE_B", "")][tn][2]
        assert np.all(t > 0) and np.ptp(t[0]) < 0.1 * t[0].mean()


HELDOUT = ["sg13g2_inv_1", "sg13g2_nand2_1"]


@pytest.fixture(scope="module")
def heldout(merged, tmp_path_factory):
    w = tmp_path_factory.mktemp("power_heldout")
    rows, sims = CP.check_power(merged, TT, w, cells=HELDOUT, n=2, nodes="needed")
    lrows, lsims = CP.check_leakage(merged, TT, w, cells=HELDOUT)
    return rows, sims, lrows, lsims, w


def test_heldout_energy_within_bound(heldout):
    rows = heldout[0]
    judged = [r for r in rows if r["ok"] is not None]
    assert {r["cell"] for r in judged} == set(HELDOUT)
    assert len(judged) == len(rows)
    bad = [r for r in judged if not r["ok"]]
    assert not bad, [r["detail"] for r in bad]


def test_planted_power_faults_are_caught_on_their_group(merged, heldout):
    rows, sims, lrows, lsims, w = heldout
    faults = CP.plant_faults(merged, rows, sims, lrows, lsims, TT, w)
    assert [f["fault"].split(" ")[0] for f in faults] == ["rise_power/fall_power", "leakage"]
    for f in faults:
        assert f["caught"], f
        assert f["exceeds_bound_x"] > 2, f


def test_whole_design_energy_opensta_vs_ngspice(merged, tmp_path):
    rec = energy.run(merged, TT, tmp_path, ROOT / "tests/cases/adder4.v", "adder4", kit_lib=True, nvec=12)
    assert rec["cells"] >= 10 and set(rec["cell_types"]) <= set(CELLS)
    assert abs(rec["libs"]["epric"]["error"]) <= energy.BOUND, rec
    assert np.isfinite(rec["libs"]["kit"]["error"])
    e = rec["libs"]["epric"]
    assert e["internal_j"] > 0.2 * e["total_j"] and e["switching_j"] > 0.2 * e["total_j"]


def test_opensta_counts_masked_input_energy_once(merged, tmp_path):
    """OpenSTA 3.1.0 adds every input-pin internal_power group of a pin (a group without `when`
    too); epric writes only the states the output does not follow, so a masked nand2 A toggle
    costs (rise + fall)/2 of its one group."""
    v = tmp_path / "n.v"
    v.write_text("module n (input a, input b, output y);\n  sg13g2_nand2_1 u1 (.A(a), .B(b), .Y(y));\nendmodule\n")
    tcl = tmp_path / "n.tcl"
    tcl.write_text(f"read_liberty {merged}\nread_verilog {v}\nlink_design n\ncreate_clock -name c -period 10\n"
                   "set_load 0.01 [get_ports y]\nset_input_transition 0.0186 [all_inputs]\n"
                   "set_power_activity -input_ports a -activity 0.2 -duty 0.5\n"
                   "set_power_activity -input_ports b -activity 0 -duty 0\nreport_power -digits 8\n")
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True).stdout
    assert not re.search(r"^(Warning|Error)\b", out, re.M), out
    tot = energy.report_total(out)
    lib = compare.load(merged, ["sg13g2_nand2_1"])
    g = lib["power"][("sg13g2_nand2_1", "A", "", "!B")]
    per_toggle = (g["rise_power"][2].reshape(-1)[0] + g["fall_power"][2].reshape(-1)[0]) / 2
    assert tot["switching"] == 0.0
    assert tot["internal"] == pytest.approx(per_toggle * 0.2 / 10e-9, rel=1e-3)


def test_power_report_refuses_a_library_without_power(tmp_path):
    bad = tmp_path / "x.lib"
    bad.write_text((ROOT / "samples/sg13g2_epric_tt.lib").read_text().replace("leakage_power_unit", "dummy_unit"))
    with pytest.raises(EpricError, match="no power to check"):
        CP.check_power(bad, TT, tmp_path)


def test_against_the_kit_where_it_books_energy_elsewhere(library_sample):
    """The kit books an inverted input's own stage on the input pin (a group without `when`,
    charged on every toggle) and leaves it out of the output arc: with that group added to the
    kit's side, nand2b_1 Y<-A_N's rise+fall agree within 10 % (without: +70 % and more); per
    state the leakage agrees within 15 %."""
    p = compare.power_against_kit(library_sample, TT)
    cyc = {(r["cell"], r["related_pin"], r["when"]): r for r in p["tables"] if r["table"] == "cycle"}
    r = cyc[("sg13g2_nand2b_1", "A_N", "")]
    assert r["b_input_booked"] and r["median"] <= 0.10, r
    raw = [x for x in p["tables"] if (x["cell"], x["related_pin"], x["table"]) == ("sg13g2_nand2b_1", "A_N", "rise_power")]
    assert raw and raw[0]["median"] > 0.7
    assert cyc[("sg13g2_ebufn_2", "TE_B", "")]["enable"] and not cyc[("sg13g2_ebufn_2", "A", "")]["enable"]
    leak = [x for x in p["leakage"] if x["cell"] in ("sg13g2_nand2b_1", "sg13g2_ebufn_2", "sg13g2_tiehi")]
    assert leak and all(abs(x["rel"]) <= 0.15 for x in leak), leak


def test_sequential_power_and_leakage_over_the_stored_value(seq_sample, tmp_path):
    """dfrbpq_1 and dlhq_1: leakage per (inputs, stored value) and against independent DC points
    (the state picked by a .nodeset of its switch-level nodes); clock-to-output and clear energy;
    the clock pin's energy only where D holds the stored value; held-out energies of the
    flip-flop against plain decks replaying the same events."""
    ff = seq_sample / "tt" / "sg13g2_dfrbpq_1.lib"
    lib = libread.read(ff)
    states = {w for c, w in lib["leakage"] if c == "sg13g2_dfrbpq_1"}
    assert "CLK&D&Q&RESET_B" in states and "CLK&D&!Q&RESET_B" in states
    assert not any("Q" in w.split("&") and "!RESET_B" in w.split("&") for w in states)   # reset forces !Q
    keys = {k[1:] for k in lib["power"] if k[0] == "sg13g2_dfrbpq_1"}
    assert ("Q", "CLK", "") in keys and ("Q", "RESET_B", "") in keys
    for pin, rel, when in keys:
        if pin == "CLK":           # the clock toggles only where D is the stored value (or under reset)
            lits = set(when.split("&"))
            assert ("D" in lits) == ("Q" in lits) or {"!RESET_B", "!Q"} <= lits, when
    q = lib["power"][("sg13g2_dfrbpq_1", "Q", "CLK", "")]
    assert all(np.all(q[t][2] > 0) for t in ("rise_power", "fall_power"))
    latch = libread.read(seq_sample / "tt" / "sg13g2_dlhq_1.lib")
    assert {k[2] for k in latch["power"] if k[1] == "Q"} == {"D", "GATE"}
    for f in (ff, seq_sample / "tt" / "sg13g2_dlhq_1.lib"):
        rows, _ = CP.check_leakage(f, TT, tmp_path)
        assert rows and all(r["ok"] for r in rows), [r for r in rows if not r["ok"]]
    rows, _ = CP.check_power(ff, TT, tmp_path, n=2, nodes="needed", pins={"CLK"})
    assert {(r["pin"], r["related_pin"]) for r in rows} == {("Q", "CLK"), ("CLK", "")}
    bad = [r for r in rows if not r["ok"]]
    assert not bad, [r["detail"] for r in bad]
