"""The fast characterisation engine (issue 13): same numbers as a fine fixed step, measurement
names that no node can shadow, mux4_1's S1 pin, --jobs and the pool size."""
import os
import re
from pathlib import Path

import pytest

from conftest import ROOT, run_epric
from epric import EpricError
from epric.char import combinational as char
from epric import kit
from epric.char import logic
from epric.char import stepref
from epric.checks import heldout as validate
from epric.spice.run import TEMPLATES, available_cpus, check_jobs, default_jobs

_NAME = re.compile(r"^\s*(?:let|meas\s+tran)\s+(\w+)", re.M | re.I)


def control_vectors(text: str) -> set:
    """Vector names a deck's .control block creates with let/meas (lower case: ngspice ignores case)."""
    return {m.lower() for m in _NAME.findall(text)}


def node_names() -> set:
    """Every port and internal node of the kit's 84 cells (lower case)."""
    out = set()
    for sub in kit.read_subckts().values():
        out.update(p.lower() for p in sub.ports)
        for ln in sub.text.splitlines():
            tok = ln.split()
            if tok and tok[0][0] in "XxMm":
                out.update(t.lower() for t in tok[1:5])
    return out


def test_no_measurement_name_is_a_node_name():
    subs = kit.read_subckts()
    assert len(subs) == 84
    nodes = node_names()
    assert {"s1", "d", "q", "a", "y"} <= nodes          # the names that bit or could bite
    for name in ("arc_point.sp", "pincap_state.sp", "arbiter.sp", "monitor_point.sp", "driver_waveform.sp",
                 "inpower_point.sp", "leakage_state.sp"):
        vecs = control_vectors((TEMPLATES / name).read_text())
        assert vecs, name
        assert not (vecs & nodes), (name, vecs & nodes)
    # the check itself bites: the deck as it was before issue 13 named a vector s1
    assert control_vectors("let s1=-1\nmeas tran s1 trig v(Y) val=0.2") & nodes == {"s1"}


def test_arc_deck_for_every_input_pin_of_every_cell():
    """The arc deck filled for each input pin of all 84 cells: its vectors never name a node of that cell."""
    nodes_of = {}
    for name, sub in kit.read_subckts().items():
        ns = {p.lower() for p in sub.ports}
        for ln in sub.text.splitlines():
            tok = ln.split()
            if tok and tok[0][0] in "XxMm":
                ns.update(t.lower() for t in tok[1:5])
        nodes_of[name] = ns
        ports = [p for p in sub.ports if p not in ("VDD", "VSS")]
        for pin in ports:
            text = char.fill(char.template("arc_point.sp"), ID="0_0", SLEW="1e-11", TH="1e-9", CL="1e-15",
                             TSTEP="1e-11", TSTOP="2e-9", TEND="2e-9", TMAX="1e-9", PIN=pin, OUT=ports[0],
                             VMID="0.6", E1="rise", E2="fall", T2="1e-9", VS1A="0.24", VS1B="0.96",
                             VS2A="0.96", VS2B="0.24", PWL="0 0 1e-10 1.2")
            assert not (control_vectors(text) & ns), (name, pin)


def test_mux4_S1_characterises_and_agrees_with_an_independent_deck(tmp_path):
    """mux4_1's S1 (the pin the old `meas ... s1` overwrote): the arc deck at two grid points agrees
    with the independent held-out deck (plain .tran/.meas, its own 2 ps step) within 1 %."""
    corner = char.Corner.get("tt")
    plan = char.Plan("sg13g2_mux4_1", corner, tmp_path, None, ROOT / "build" / "test" / "cache")
    st = next(s for a in plan.arcs if a.pin == "S1" for s in a.states)
    pts = [(0, 0), (3, 3)]
    jobs = char.arc_jobs(plan.sub, corner, plan.info["header"], st, plan.i1, plan.i2, plan.maxcap,
                         tmp_path / "arc", plan.netlist, plan.wf, points=pts)
    from epric.spice.run import run_jobs
    res = run_jobs(jobs, label="mux4 S1")
    tables = char._collect_arc(res, plan.i1, plan.i2, corner, "sg13g2_mux4_1")[st]
    ho = {f"{a}_{b}": validate.Point(a, b, plan.i1[a], plan.i2[b]) for a, b in pts}
    sims = validate.run_sims(validate.sim_jobs("sg13g2_mux4_1", st, ho, corner, plan.info["header"],
                                               tmp_path / "ho", maxcap=plan.maxcap, wf=plan.wf))
    for a, b in pts:
        r = sims[("sg13g2_mux4_1", st, f"{a}_{b}")]
        for edge in ("rise", "fall"):
            d, t = r[edge]
            assert tables[f"cell_{edge}"][a, b] == pytest.approx(d, rel=0.01), (a, b, edge)
            assert tables[f"{edge}_transition"][a, b] == pytest.approx(t, rel=0.01), (a, b, edge)


def test_step_reference_sample(tmp_path):
    """CI's share of `make step-reference`: inv_1 and nand2_1, every arc state's smallest point and
    a rotating mid/large one, each within 0.5 % of a 0.25 ps / reltol 1e-5 run."""
    data = stepref.run(["sg13g2_inv_1", "sg13g2_nand2_1"], "tt", tmp_path, per_state=2)
    assert data["points"] == 6
    assert data["worst_pct"] <= stepref.TOL_PCT, data["worst"]


def test_step_reference_catches_a_coarse_step(tmp_path, monkeypatch):
    """Planted: the old deck's options without the chgtol fix and a 20 ps maximum step must fail
    the bound on inv_1's smallest point (a transition, not a simulator error)."""
    monkeypatch.setattr(char, "ARC_TMAX", 20e-12)
    monkeypatch.setattr(char, "REF_OPTIONS", char.REF_OPTIONS)
    orig = char.arc_jobs

    def coarse(*a, **k):
        jobs = orig(*a, **k)
        if not k.get("reference"):
            for j in jobs:
                j.deck = j.deck.replace(char.ARC_OPTIONS, ".option method=gear reltol=1e-4")
        return jobs
    monkeypatch.setattr(char, "arc_jobs", coarse)
    data = stepref.run(["sg13g2_inv_1"], "tt", tmp_path, per_state=1)
    assert data["worst_pct"] > stepref.TOL_PCT


def test_jobs_option():
    assert check_jobs(None) is None and check_jobs(3) == 3
    for bad in (0, -1, "x"):
        with pytest.raises(EpricError):
            check_jobs(bad)
    assert available_cpus() == len(os.sched_getaffinity(0))
    env = os.environ.pop("EPRIC_JOBS", None)
    try:
        assert default_jobs() == available_cpus()
    finally:
        if env is not None:
            os.environ["EPRIC_JOBS"] = env
    p = run_epric("char", "--cells", "sg13g2_inv_1", "--jobs", "-1", check=False)
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert p.returncode != 0 and len(lines) == 1 and "--jobs" in lines[0] and "Traceback" not in p.stderr


def test_pool_chunk():
    assert char.pool_chunk(49, 8) == char.CHUNK_MIN          # one small cell still fills the pool
    assert char.pool_chunk(20000, 8) == char.CHUNK_MAX       # a library: one table per deck
    assert char.pool_chunk(1300, 2) == char.CHUNK_MAX
