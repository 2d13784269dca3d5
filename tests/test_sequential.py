"""Sequential cells (issue 16): function from the netlist, one flip-flop and one latch at tt
characterised (conftest: seq_sample), checked against held-out ngspice, at off-grid constraint
points, through Yosys + OpenSTA, along a transistor-level pipeline, and with planted faults."""
import json
import re
import subprocess

import numpy as np
import pytest

from conftest import ROOT, SEQ_SAMPLE
from epric import kit
from epric.char import kinds, seqlogic
from epric.checks import seqpath
from epric.checks import sequential as C
from epric.liberty import read as libread
from epric.reports import sequential as R

CASES = ROOT / "tests" / "cases"


def test_functions_from_the_netlist_match_the_kit():
    """All 16 cells: the switch-level state graph gives the kit's ff / latch / statetable by meaning."""
    subs = {n: s for n, s in kit.read_subckts().items() if kinds.classify(s).kind == "sequential"}
    assert len(subs) == 16
    kitlib = libread.read(kit.shipped_lib("tt"), list(subs))
    for name, sub in sorted(subs.items()):
        f = seqlogic.analyse(sub)
        ours = {"group": {"ff": "ff", "latch": "latch", "clock_gate": "statetable"}[f.kind]}
        if f.kind == "ff":
            ours.update(clocked_on=f.clock_expr, next_state=f.next_state)
        elif f.kind == "latch":
            ours.update(enable=f.clock_expr, data_in=f.next_state)
        else:
            from epric.liberty.sequential import state_group
            ours["table"] = re.search(r'table : "(.*?)";', "\n".join(state_group(f, "")), re.S).group(1)
        if f.clear:
            ours["clear"] = f.clear
        if f.preset:
            ours["preset"] = f.preset
        if f.clear_preset:
            ours["clear_preset_var1"], ours["clear_preset_var2"] = f.clear_preset
        pins = f.inputs
        ok, note = R.same_function(ours, kitlib["seq"][name], pins)
        assert ok, f"{name}: {note}"
        if f.kind != "clock_gate":
            want = {p: fn for (c, p), fn in kitlib["function"].items() if c == name}
            assert f.out_fn == want, name


def test_sample_reads_in_opensta(seq_library, tmp_path):
    tcl = tmp_path / "r.tcl"
    tcl.write_text(f"read_liberty {seq_library}\nreport_lib_cell {SEQ_SAMPLE[0]}\nreport_lib_cell {SEQ_SAMPLE[1]}\n")
    out = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(tcl)], capture_output=True, text=True).stdout
    assert not re.search(r"^(Warning|Error)\b", out, re.M), out
    for arc in ("Reg Clk to Q", "Reg Set/Clr", "setup", "hold", "recovery", "removal", "width", "Latch D to Q",
                "Latch En to Q"):
        assert arc in out, (arc, out[-1500:])


def test_sample_against_the_kit(seq_library, seq_sample):
    """Independent reference: clock-to-output and clear tables within the library's median bound of
    the kit's, setup/hold/recovery/removal within 25 ps median (measured 6-10 ps on dfrbp_1)."""
    from epric.reports.char import MEDIAN_BOUND
    d = R.make(seq_library, "tt", seq_sample / "report.md", None, seq_sample / "tt")
    delays = [r for r in d["rows"] if r["kind"] == "delay"]
    cons = [r for r in d["rows"] if r["kind"] == "constraint" and r["timing_type"] != "min_pulse_width"]
    assert delays and cons
    for r in delays:
        assert r["worst_median"] <= MEDIAN_BOUND, r
    for r in cons:
        assert r["median_ps"] <= 25.0, r
    assert all(f["same"] for f in d["functions"]), d["functions"]
    # every constraint point bracketed by the search; transients per point reported
    assert len(d["search"]) == 2 and all(s["mean"] < 12 for s in d["search"]), d["search"]


def test_heldout_clock_to_q(seq_library, seq_sample):
    rows = C.check_heldout(seq_library, "tt", seq_sample / "check", SEQ_SAMPLE)
    tabs = [r for r in rows if r["table"] in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
    assert len(tabs) >= 6
    bad = [r for r in rows if not r["ok"]]
    assert not bad, bad
    assert {r["table"] for r in rows} >= {"edge", "function"}


def test_constraints_at_offgrid_points(seq_library, seq_sample):
    rows = C.check_constraints(seq_library, "tt", seq_sample / "check", SEQ_SAMPLE, measure_grid=False)
    assert len(rows) >= 10
    bad = [r for r in rows if not r["ok"]]
    assert not bad, [(r["pin"], r["related_pin"], r["table"], r["detail"]) for r in bad]


def test_yosys_maps_and_opensta_times(seq_library, seq_sample):
    designs = [(CASES / "counter.v", "counter", "clk", ("rst_n",)), (CASES / "fsm.v", "fsm", "clk", ("rst_n",)),
               (CASES / "latch.v", "latch", "clk", ("rst_n",))]
    rows = seqpath.map_and_time(seq_library, designs, seq_sample / "yosys")
    by = {r["top"]: r for r in rows}
    assert by["counter"]["cells"].get(SEQ_SAMPLE[0]) == 4
    assert by["fsm"]["cells"].get(SEQ_SAMPLE[0], 0) >= 3
    assert by["latch"]["cells"].get(SEQ_SAMPLE[1]) == 1
    for r in rows:
        assert "library setup time" in r["setup_checks"] or "time borrowed from endpoint" in r["setup_checks"], r
        assert "library hold time" in r["hold_checks"], r


def test_pipeline_at_the_minimum_period(seq_library, seq_sample):
    rows = seqpath.pipeline({"epric": seq_library, "kit": kit.shipped_lib("tt")}, CASES / "pipe.v",
                            kit.Corner.get("tt"), seq_sample / "pipe")
    for r in rows:
        assert r["plus"]["captures"], r
        assert not r["minus"]["captures"], r
    ours, theirs = rows
    assert abs(ours["min_period_ps"] / theirs["min_period_ps"] - 1) < 0.15, rows


def test_planted_faults_caught_on_their_own_arc(seq_library, seq_sample):
    out = C.faults(seq_library, "tt", seq_sample / "faults", SEQ_SAMPLE[0])
    assert len(out) == 4
    for f in out:
        assert f["caught"], f
