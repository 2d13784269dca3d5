"""Issue 5: delay calculation through RC wires -- closed forms, rings vs ngspice, planted faults."""
import math

import numpy as np
import pytest

from epric import EpricError

from epric.netlist import spef
from epric.dcalc import awe, compare, dmp, engine, rc
from epric.ring import build as ring
from conftest import run_epric

# ---------------------------------------------------------------- closed forms


def ladder(n, r_total, c_total):
    """n-segment pi ladder from 'in' to 'out'."""
    nodes = ["in"] + [f"n{k}" for k in range(1, n)] + ["out"]
    res = [(nodes[k], nodes[k + 1], r_total / n) for k in range(n)]
    caps = [(nodes[k], c_total / (2 * n)) for k in range(n)] + [(nodes[k + 1], c_total / (2 * n)) for k in range(n)]
    return rc.from_edges("in", res, caps)


def test_single_rc():
    R, C = 1e3, 1e-13
    t = rc.from_edges("a", [("a", "b", R)], [("b", C)])
    assert rc.elmore(t)["b"] == pytest.approx(R * C, rel=1e-12)
    m = rc.moments(t, 3)["b"]
    assert m[1:] == pytest.approx([-R * C, (R * C) ** 2, -(R * C) ** 3], rel=1e-12)
    pk, kind = awe.model(*m[1:])
    t50 = awe.crossing(0.5, pk, 0.0)
    assert t50 == pytest.approx(math.log(2) * R * C, rel=1e-6)
    cn, r, cf = rc.pi_model(*rc.admittance(t, 3))
    assert abs(cn) < 1e-9 * C and r == pytest.approx(R, rel=1e-9) and cf == pytest.approx(C, rel=1e-9)


def test_two_stage_ladder_exact_poles():
    R1, C1, R2, C2 = 500.0, 20e-15, 800.0, 30e-15
    t = rc.from_edges("a", [("a", "b", R1), ("b", "c", R2)], [("b", C1), ("c", C2)])
    m = rc.moments(t, 3)["c"]
    pk = awe.two_pole(*m[1:])
    # exact: H(s) = 1 / (1 + s (R1C1 + R1C2 + R2C2) + s^2 R1C1R2C2)
    exact = np.sort(np.roots([R1 * C1 * R2 * C2, R1 * C1 + R1 * C2 + R2 * C2, 1.0]).real)
    got = np.sort([p for p, _ in pk])
    assert got == pytest.approx(exact, rel=1e-9)
    # step response 1 + sum k/p e^{pt}: check against the exact residues at a few times
    p1, p2 = exact
    k1 = 1 / (R1 * C1 * R2 * C2 * (p1 - p2))
    k2 = -k1
    for tt in (1e-12, 1e-11, 5e-11):
        ex = 1 + k1 / p1 * math.exp(p1 * tt) + k2 / p2 * math.exp(p2 * tt)
        assert awe.ramp_response(tt, pk, 0.0) == pytest.approx(ex, rel=1e-9)


def test_distributed_line_elmore_and_50_percent():
    R, C = 2e3, 200e-15
    t = ladder(200, R, C)
    assert rc.elmore(t)["out"] == pytest.approx(0.5 * R * C, rel=1e-9)
    m = rc.moments(t, 3)["out"]
    pk, kind = awe.model(*m[1:])
    assert kind == "two-pole"
    t50 = awe.crossing(0.5, pk, 0.0)
    # the distributed line's 50 % step delay is 0.377 RC (vs Elmore 0.5 RC)
    assert t50 / (R * C) == pytest.approx(0.377, abs=0.01)


def test_pi_of_known_tree():
    C0, R, C1 = 7e-15, 300.0, 11e-15
    t = rc.from_edges("d", [("d", "x", R)], [("d", C0), ("x", C1)])
    cn, r, cf = rc.pi_model(*rc.admittance(t, 3))
    assert (cn, r, cf) == pytest.approx((C0, R, C1), rel=1e-9)
    # and a branched tree keeps y1 = total C and a physical pi
    t2 = rc.from_edges("d", [("d", "x", R), ("x", "y", 2 * R), ("x", "z", R)],
                       [("x", C1), ("y", C0), ("z", C1)])
    cn, r, cf = rc.pi_model(*rc.admittance(t2, 3))
    assert cn + cf == pytest.approx(C0 + 2 * C1) and cn > 0 and r > 0 and cf > 0


def test_ceff_bounds_and_shielding():
    """DMP Ceff: C_near <= Ceff <= C_near + C_far, smaller with more shielding, -> total as R -> 0."""
    cn, cf = 5e-15, 40e-15
    delay_at = lambda c: 10e-12 + 2e3 * c     # a driver whose table grows with load
    slew_at = lambda c: 20e-12 + 3e3 * c
    prev = None
    for r in (1.0, 100.0, 1e3, 1e4, 1e5):
        x = dmp.solve(cn, r, cf, delay_at, slew_at)
        assert cn <= x["ceff"] <= cn + cf
        if prev is not None:
            assert x["ceff"] < prev["ceff"] and x["delay"] < prev["delay"]
        prev = x
    assert dmp.solve(cn, 1e-3, cf, delay_at, slew_at)["ceff"] == pytest.approx(cn + cf, rel=1e-3)


def test_loop_in_rc_is_an_error():
    with pytest.raises(EpricError, match="loop"):
        rc.from_edges("a", [("a", "b", 1.0), ("b", "c", 1.0), ("c", "a", 1.0)], [("b", 1e-15)])


# ---------------------------------------------------------------- rings vs ngspice

RINGS = [("std", "met2:150um"), ("npass", "met2:150um"), ("ppass", "met2:150um"),
         ("nrich", "met2:150um"), ("prich", "met2:150um"), ("std", "met2:10um"), ("std", "met2:1000um")]


@pytest.fixture(scope="module")
def ringdir(build):
    out = build / "dcalc"
    for wire in sorted({w for _, w in RINGS}):
        loads = ",".join(l for l, w in RINGS if w == wire)
        run_epric("ring", "--load", loads, "--wire", wire, "--out", str(out / wire.replace(":", "_")),
                  "--work", str(build), "--no-sim")
    return out


_DONE = {}


def _cmp(ringdir, load, wire, deck=None, spef_file=None, check=True):
    """compare.run on a ring; the clean run of each ring once per module (with the driver playback
    and the split), the planted ones without them."""
    clean = deck is None and spef_file is None and check
    if clean and (load, wire) in _DONE:
        return _DONE[(load, wire)]
    d = ringdir / wire.replace(":", "_")
    n = ring.design_name(load, wire)
    c = compare.run(d / f"{n}.v", spef_file or d / f"{n}.spef", [d / f"{n}_tt.lib"], deck or d / f"{n}.sp",
                    check=check, playback=clean)
    if clean:
        _DONE[(load, wire)] = c
    return c


@pytest.mark.parametrize("load,wire", RINGS)
def test_awe2_and_awe3_loop_within_10_percent_of_ngspice(ringdir, load, wire):
    c = _cmp(ringdir, load, wire)
    r = c["results"]
    for k in ("elmore", "sta_dmp_ceff_two_pole", "sta_arnoldi", "sta_prima"):
        assert r[k]["loop"] > 0
    # Elmore ignores resistive shielding: never below awe2 on these nets
    assert r["elmore"]["loop"] >= r["awe2"]["loop"] * 0.999
    assert abs(r["awe2"]["loop_error"]) <= compare.LOOP_BOUND, compare.table(c)
    assert abs(r["awe3"]["loop_error"]) <= compare.LOOP_BOUND, compare.table(c)


# UNMET:ring-stage-rise-fall -- the driver model alone beyond 10 % on a ring stage: prich's stage
# input edges are not shaped like the characterisation's inverter edges (split: shape +8 %);
# UNMET:nldm-first-load-interval -- std at met2:10um loads each stage with ~5 fF, inside the
# kit grid's first load interval (1 -> 23.4 fF) where bilinear interpolation is ~10 % short
PLAYBACK_LIMITED = {("prich", "met2:150um"): "shape", ("std", "met2:10um"): "driver"}


@pytest.mark.parametrize("load,wire", RINGS)
def test_ring_stages_split_and_driver_playback(ringdir, load, wire):
    """Per stage, rise and fall apart: the table shows every calculator's error and the worst per
    stage; the four measured factors multiply to awe3's error; the pi playback reproduces DMP's
    closed form (tests/test_dcalc_nets.py); the driver model alone is within compare.PLAYBACK_BOUND of the transistor-level
    stage (issue 21), or the split names the factor that is not."""
    c = _cmp(ringdir, load, wire)
    text = compare.table(c)
    assert "worst per-stage error vs ngspice" in text and "driver-only" in text and "sta prima" in text
    a3 = {d["inst"]: d for d in c["results"]["awe3"]["stages"]}
    for inst, p in c["playback"]["stages"].items():
        for e in ("rise", "fall"):
            sp = p[f"split_{e}"]
            prod = (1 + sp["shape"]) * (1 + sp["receiver"]) * (1 + sp["driver"]) * (1 + sp["rest"]) - 1
            assert prod == pytest.approx(a3[inst][f"error_{e}"], abs=1e-6)
            if (load, wire) in PLAYBACK_LIMITED and abs(p[f"error_{e}"]) > compare.PLAYBACK_BOUND:
                part = PLAYBACK_LIMITED[(load, wire)]
                assert abs(sp[part]) >= max(abs(sp[k]) for k in ("shape", "receiver", "driver")), (inst, e, sp)
                continue
            assert abs(p[f"error_{e}"]) <= compare.PLAYBACK_BOUND, (inst, e, p[f"error_{e}"], sp)


def test_fault_long_pass_gate_caught_on_its_stage(ringdir, tmp_path):
    d = ringdir / "met2_150um"
    bad = compare.plant_long_pass(d / "ring_npass_met2_150um.sp", tmp_path / "ring_npass_met2_150um.sp", "u5", 2.0)
    clean = _cmp(ringdir, "npass", "met2:150um")
    assert compare.flagged(clean) == (False, []), compare.table(clean)
    c = _cmp(ringdir, "npass", "met2:150um", deck=bad)
    loop, stages = compare.flagged(c)
    # the faulty stage, and at most the stage it drives (its input edge changed shape)
    assert "u5" in stages and set(stages) <= {"u5", "u6"}, compare.table(c)


def test_fault_spef_cap_unit_caught_as_values(ringdir, tmp_path):
    d = ringdir / "met2_150um"
    t = (d / "ring_std_met2_150um.spef").read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF")
    f = tmp_path / "ring_std_met2_150um.spef"
    f.write_text(t)
    c = _cmp(ringdir, "std", "met2:150um", spef_file=f, check=False)
    loop, stages = compare.flagged(c)
    assert loop and len(stages) == 11
    assert c["results"]["awe2"]["loop_error"] > 10     # many times the bound, not a crash
    # and the plausibility check rejects that SPEF with a clear error naming the net
    with pytest.raises(EpricError, match="implausible"):
        engine.plausibility(spef.read(f)["nets"])
    engine.plausibility(spef.read(d / "ring_std_met2_150um.spef")["nets"])   # the clean one passes


def test_dcalc_cli_json(ringdir):
    import json
    d = ringdir / "met2_150um"
    p = run_epric("dcalc", str(d / "ring_std_met2_150um.v"), "--wire", "awe2", "--json", "--no-spice", "--no-sta")
    j = json.loads(p.stdout)
    assert j["primary"] == "awe2" and len(j["results"]["awe2"]["stages"]) == 11
