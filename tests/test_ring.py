"""Issue 4: ring oscillators -- files OpenSTA reads fully annotated, SPEF = kit RC, SPICE = SPEF."""
import os
import re
import subprocess
from pathlib import Path

import pytest

from epric import EpricError

from epric.ring import build as ring

from epric.netlist import spef
from conftest import ROOT, run_epric

LOADS = ["std", "npass", "ppass", "nrich", "prich", "moscap", "tgate"]
BAD = re.compile(r"^(Warning|Error)\b", re.M)


@pytest.fixture(scope="module")
def rings(build):
    out = build / "ring"
    run_epric("ring", "--stages", "11", "--cell", "sg13g2_inv_1", "--load", ",".join(LOADS),
              "--wire", "met2:150um", "--out", str(out), "--work", str(build), "--no-sim")
    return out


def kit_layer_c_r(layer):
    """Per-um C (F) and R (ohm) straight from the kit's files, independently of epric.wires."""
    setrc = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/ihp-sg13g2/setRC.tcl"
    m = re.search(rf"-layer {layer} -resistance (\S+) -capacitance (\S+)", setrc.read_text())
    return float(m.group(2)) * 1e-12, float(m.group(1)) * 1e3


@pytest.mark.parametrize("load", LOADS)
def test_sta_reads_ring_fully_annotated(rings, load):
    env = {**os.environ, "EPRIC_LIB": str(rings / f"ring_{load}_met2_150um_tt.lib"), "EPRIC_V": str(rings / f"ring_{load}_met2_150um.v"),
           "EPRIC_TOP": f"ring_{load}_met2_150um", "EPRIC_SPEF": str(rings / f"ring_{load}_met2_150um.spef")}
    p = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "epric/tcl/ring.tcl")],
                       capture_output=True, text=True, env=env)
    out = p.stdout + p.stderr
    assert p.returncode == 0 and not BAD.search(out), out
    assert "Found 0 unannotated drivers." in out and "Found 0 partially unannotated drivers." in out, out


@pytest.mark.parametrize("load", ["std", "npass"])
def test_spef_net_cap_is_layer_c_times_length(rings, load):
    c_um, r_um = kit_layer_c_r("Metal2")
    s = spef.read(rings / f"ring_{load}_met2_150um.spef")
    stage = [n for n in s["nets"].values() if n.name != "en"]
    assert len(stage) == 11
    for n in stage:
        assert n.total_cap == pytest.approx(c_um * 150, rel=0.01), n.name
        assert n.declared * s["units"]["C_UNIT"] == pytest.approx(n.total_cap, rel=1e-4)
        # resistance along the path driver -> load
        assert sum(r for _, _, r in n.res) == pytest.approx(r_um * 150, rel=0.01)


def _spice_rc(deck):
    R, C = [], []
    for ln in Path(deck).read_text().splitlines():
        t = ln.split()
        if t and t[0].startswith("R"):
            R.append((frozenset((t[1], t[2])), float(t[3])))
        elif t and t[0].startswith("C") and len(t) == 4 and t[2] == "0":
            C.append((t[1], float(t[3])))
    return sorted(R, key=lambda x: sorted(x[0])), sorted(C)


@pytest.mark.parametrize("load", LOADS)
def test_spice_rc_equals_spef(rings, load):
    s = spef.read(rings / f"ring_{load}_met2_150um.spef")
    R = sorted(((frozenset((spef.spice_node(a), spef.spice_node(b))), r) for n in s["nets"].values()
                for a, b, r in n.res), key=lambda x: sorted(x[0]))
    C = sorted((spef.spice_node(a), c) for n in s["nets"].values() for a, c in n.caps)
    r2, c2 = _spice_rc(rings / f"ring_{load}_met2_150um.sp")
    assert [x[0] for x in R] == [x[0] for x in r2]
    assert [x[0] for x in C] == [x[0] for x in c2]
    for (_, a), (_, b) in zip(R + C, r2 + c2):
        assert a == pytest.approx(b, rel=1e-5)


def test_wrong_cap_unit_changes_the_numbers(rings, tmp_path):
    """SPEF reading honours *C_UNIT: the same numbers under PF are 1000x the capacitance."""
    t = (rings / "ring_std_met2_150um.spef").read_text().replace("*C_UNIT 1 FF", "*C_UNIT 1 PF")
    f = tmp_path / "x.spef"
    f.write_text(t)
    a, b = spef.read(rings / "ring_std_met2_150um.spef"), spef.read(f)
    assert b["nets"]["n3"].total_cap == pytest.approx(1000 * a["nets"]["n3"].total_cap)


def test_std_ring_oscillates_and_dead_ring_is_an_error(rings, tmp_path):
    f = ring.simulate(rings / "ring_std_met2_150um.sp")
    stage = f["period"] / 22
    assert 50e-12 < stage < 400e-12, f
    dead = rings / "ring_dead.sp"
    dead.write_text((rings / "ring_std_met2_150um.sp").read_text().replace(
        "Ven en 0 PWL(0 0 100p 0 150p {vdd})", "Ven en 0 0"))
    with pytest.raises(EpricError, match="does not oscillate"):
        ring.simulate(dead)


@pytest.mark.parametrize("args,msg", [
    (["--stages", "10"], "odd number"),
    (["--stages", "1"], "odd number"),
    (["--cell", "sg13g2_inv_99"], "unknown cell"),
    (["--cell", "sg13g2_buf_1"], "not an inverting"),
    (["--cell", "sg13g2_nand2_1"], "not an inverting"),
    (["--wire", "met9:150um"], "unknown layer"),
    (["--wire", "met2:150furlong"], "bad length unit"),
    (["--wire", "met2"], "bad --wire"),
    (["--load", "heavy"], "unknown load"),
    (["--load", "nrich1"], "rich factor must be >= 2"),
    (["--load", "all", "--rich", "x"], "expected integer factors"),
    (["--load", "std,std"], "listed twice"),
])
def test_bad_input_one_clear_error(tmp_path, args, msg):
    p = run_epric("ring", "--out", str(tmp_path / "r"), "--work", str(tmp_path), "--no-sim", *args, check=False)
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert p.returncode != 0 and len(lines) == 1 and msg in lines[0], p.stderr
    assert not list((tmp_path / "r").glob("ring_*.v")) if (tmp_path / "r").exists() else True


def test_nine_paper_rings_and_their_stage_cells(tmp_path):
    """--rich 16 with --load all gives the paper's nine rings; each derived stage is the kit cell
    plus exactly the devices of its kind (files only, no simulation)."""
    names = ring.load_list("all", [16])
    assert sorted(names) == sorted(ring.PAPER_RINGS) and len(names) == 9
    assert ring.load_list("paper") == list(ring.PAPER_RINGS)
    o = ring.Options()
    inv = ring.check_stage_cell("sg13g2_inv_1")
    for ld in ring.PAPER_RINGS:
        name, txt = ring.derive(inv, ld, "A", o)
        if ld == "std":
            assert txt is None and name == "sg13g2_inv_1"
            continue
        lines = [t.split() for t in txt.splitlines() if t.startswith("X")]
        devs = {t[0]: t for t in lines}
        m = {t[0]: t[-1] for t in lines}
        if ld.startswith(("nrich", "prich")):
            f = int(ld[5:] or o.rich)
            want = ("m=%d" % f, "m=1") if ld[0] == "n" else ("m=1", "m=%d" % f)
            assert (m["XN0"], m["XP0"]) == want, (ld, m)
        elif ld == "moscap":
            # one NMOS, gate on the stage output, drain/source/bulk on VSS
            d, g, s_, b = devs["XMOSCAP"][1:5]
            assert (d, g, s_, b) == ("VSS", "Y", "VSS", "VSS") and devs["XMOSCAP"][5] == "sg13_lv_nmos"
            assert "w=1.500u" in txt and "l=500.00n" in txt
        elif ld == "tgate":
            # NMOS (gate VDD) and PMOS (gate VSS) in parallel between the pin and the inverter gates
            assert devs["XTGN"][1:5] == ["A", "VDD", "A_int", "VSS"]
            assert devs["XTGP"][1:5] == ["A", "VSS", "A_int", "VDD"]
            assert devs["XN0"][2] == "A_int" and devs["XP0"][2] == "A_int"
        assert len(lines) == 2 + {"moscap": 1, "tgate": 2, "npass": 1, "ppass": 1}.get(ld, 0)
    # a PMOS capacitor ties to VDD
    _, txt = ring.derive(inv, "moscap", "A", ring.Options(moscap_type="p"))
    assert "XMOSCAP VDD Y VDD VDD sg13_lv_pmos" in txt
    r = ring.build(11, "sg13g2_inv_1", "nrich16", "met2:10um", tmp_path)
    assert r.cells == ["epric_inv_1_nrich16", "epric_nand2_1_nrich16"]


def test_ring_verilog_comment_counts_its_stages(rings):
    """Issue 21 (new user): the comment said '11 stages of inv plus enable stage' for 10 + 1."""
    text = (rings / "ring_std_met2_150um.v").read_text()
    insts = re.findall(r"^\s+(\S+) (u\d+) \(", text, re.M)
    m = re.search(r"// epric ring: (\d+) stages: (\d+) x (\S+) and the enable stage (\S+) \(u0\)", text)
    assert m, text.splitlines()[0]
    assert int(m.group(1)) == len(insts) == 11
    assert int(m.group(2)) == sum(c == m.group(3) for c, _ in insts) == 10
    assert dict((i, c) for c, i in insts)["u0"] == m.group(4)


@pytest.mark.parametrize("load", ["moscap", "tgate"])
def test_moscap_and_tgate_rings_in_dcalc(rings, load):
    """epric's own calculator and OpenSTA's read the same files of the new rings and agree on the
    loop (ngspice: awe2 +3.1 % / +0.8 %, dmp_ceff_two_pole +1.1 % / +0.1 %, README)."""
    p = run_epric("dcalc", str(rings / f"ring_{load}_met2_150um.v"), "--no-spice", "--json")
    import json
    r = json.loads(p.stdout)["results"]
    assert r["awe2"]["loop"] == pytest.approx(r["sta_dmp_ceff_two_pole"]["loop"], rel=0.03), r
    assert r["elmore"]["loop"] >= r["awe2"]["loop"] * 0.999
