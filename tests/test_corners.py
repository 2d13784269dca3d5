"""Issue 8 (corners and PVTs), CI sample: all eight cells at tt (session fixture) plus inv_1 and
nand2_1 at ss and ff, and inv_1 at a non-default V (cache separation) and at sf (header)."""
import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from epric import EpricError

from epric.checks import corners

from epric import kit

from epric.liberty import write as liberty

from epric.liberty import read as libread

from epric.reports import char as report

from epric.checks import heldout as validate
from epric.kit import Corner
from conftest import ROOT, run_epric

TWO = ["sg13g2_inv_1", "sg13g2_nand2_1"]
BAD = re.compile(r"^(Warning|Error)\b", re.M)


def attr(path, name):
    m = re.search(rf"^\s*{name}\s*:\s*\"?([^;\"]+)\"?\s*;", path.read_text()[:20000], re.M)
    return m.group(1).strip() if m else None


def test_pvt_labels():
    assert Corner.get("tt").name == "tt"
    assert Corner.get("tt", 1.5).name == "tt_1p50V_25C"
    c = Corner.get("ff_1p65V_m40C")
    assert (c.section, c.vdd, c.temp) == ("mos_ff", 1.65, -40.0)
    assert Corner.get("ss").section == "mos_ss" and Corner.get("ss").vdd == 1.08
    for lab in kit.SHIPPED_PVTS:
        p = kit.shipped_lib(lab)
        proc, v, t = kit.parse_label(lab)
        assert p is not None and p.is_file()
        assert kit.pvt_label(proc, v, t) == lab
    assert kit.shipped_lib("sf") is None and kit.shipped_lib("tt_1p30V_25C") is None
    assert kit.header_source("fs").name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    with pytest.raises(EpricError, match="unknown corner 'xx'"):
        Corner.get("xx")


@pytest.fixture(scope="module")
def sample(build):
    run_epric("char", "--cells", ",".join(TWO), "--corner", "ss,ff", "--out", str(build / "lib"),
              "--work", str(build), "--merge")
    return {c: build / "lib" / f"sg13g2_epric_{c}.lib" for c in ("ss", "ff")} | \
           {"tt": build / "lib" / "sg13g2_epric_tt.lib"}


@pytest.mark.parametrize("corner,shipped", [("ss", "sg13g2_stdcell_slow_1p08V_125C"),
                                            ("ff", "sg13g2_stdcell_fast_1p32V_m40C")])
def test_header_follows_matching_shipped_file(sample, corner, shipped):
    src = kit.shipped_lib(corner)
    assert src.stem == shipped
    for k in ("nom_voltage", "nom_temperature", "nom_process", "time_unit"):
        assert attr(sample[corner], k) == attr(src, k) and attr(src, k), k
    text = sample[corner].read_text()
    assert f"operating_conditions ({shipped})" in text
    rc = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "epric/tcl/read_lib.tcl")],
                        capture_output=True, text=True, env={**os.environ, "EPRIC_LIB": str(sample[corner])})
    assert rc.returncode == 0 and not BAD.search(rc.stdout), rc.stdout[-2000:]


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_against_matching_shipped_tables(sample, corner):
    r = report.compare_shipped(sample[corner], corner)
    assert len(r["tables"]) >= 4 * 3
    bad = [(t["cell"], t["related_pin"], t["when"], t["table"], round(t["median"], 3))
           for t in r["tables"] if t["median"] > report.MEDIAN_BOUND]
    assert not bad, bad


def test_ordering_ff_tt_ss_every_point(sample):
    o = corners.ordering(sample, TWO)
    assert o["points"] >= 49 * 4 * 3
    assert not o["violations"], o["violations"][:5]


def test_ordering_catches_a_planted_corner_mixup(sample, tmp_path):
    """ss's inv_1 tables replaced by ff's (a library built at the wrong corner): flagged on every
    inv_1 point and on nothing else."""
    ss_text = sample["ss"].read_text()
    ff_cell = (sample["ff"].parent / "ff" / "sg13g2_inv_1.lib").read_text()
    m = re.search(r"\n  cell \(\"?sg13g2_inv_1\"?\) \{.*?\n  \}\n", ff_cell, re.S)
    m2 = re.search(r"\n  cell \(\"?sg13g2_inv_1\"?\) \{.*?\n  \}\n", ss_text, re.S)
    assert m and m2
    bad = tmp_path / "ss_with_ff_inv.lib"
    bad.write_text(ss_text.replace(m2.group(0), m.group(0)))
    o = corners.ordering({"ff": sample["ff"], "tt": sample["tt"], "ss": bad}, TWO)
    cells = {v["cell"] for v in o["violations"]}
    assert cells == {"sg13g2_inv_1"}
    assert len(o["violations"]) == 49 * 4


def test_heldout_at_ss(sample, build):
    rows, sims = validate.check_library(sample["ss"], "ss", workdir=build / "validate" / "ss",
                                        cells=["sg13g2_inv_1"])
    tabs = [r for r in rows if r["table"] in corners.TABLES]
    assert len(tabs) == 4
    assert all(r["ok"] for r in rows), [(r["table"], r["worst"], r["detail"]) for r in rows if not r["ok"]]
    # planted fault at this corner: the tt tables under the ss header are out of tolerance
    rows2, _ = validate.check_library(sample["tt"], "ss", workdir=build / "validate" / "ss", sims=sims,
                                      cells=["sg13g2_inv_1"])
    flagged = {r["table"] for r in rows2 if not r["ok"]}
    assert {"cell_rise", "cell_fall"} <= flagged


def test_other_pvt_never_replays_tt(build, tmp_path):
    out = tmp_path / "lib"
    shutil.copytree(build / "lib" / "tt", out / "tt")
    before = (out / "tt" / "sg13g2_inv_1.lib").stat().st_mtime_ns
    p = run_epric("char", "--cells", "sg13g2_inv_1", "--corner", "tt", "--vdd", "1.5", "--out", str(out),
                  "--work", str(build))
    assert (out / "tt" / "sg13g2_inv_1.lib").stat().st_mtime_ns == before
    new = out / "tt_1p50V_25C" / "sg13g2_inv_1.lib"
    assert liberty.read_key(new) != liberty.read_key(out / "tt" / "sg13g2_inv_1.lib")
    assert "tt_1p50V_25C: 1 cell-corners run" in p.stdout
    a = libread.read(out / "tt" / "sg13g2_inv_1.lib")["arcs"]
    b = libread.read(new)["arcs"]
    k = next(iter(a))
    assert np.all(b[k]["cell_fall"][2] < a[k]["cell_fall"][2])   # 1.5 V is faster than 1.2 V
    # the header is the shipped typ 1.50 V one
    assert float(attr(new, "nom_voltage")) == 1.5


def test_sf_header_follows_tt_at_its_pvt(build, tmp_path):
    p = run_epric("char", "--cells", "sg13g2_inv_1", "--corner", "sf", "--out", str(tmp_path),
                  "--work", str(build), "--merge")
    lib = tmp_path / "sg13g2_epric_sf.lib"
    text = lib.read_text()
    assert "operating_conditions (sg13g2_epric_sf)" in text
    assert "sg13g2_stdcell_typ_1p20V_25C" in text   # named as the header's source
    p = run_epric("report", "--lib", str(lib), "--corner", "sf", "--md", str(tmp_path / "x.md"),
                  check=False)
    assert p.returncode == 2 and "ships no Liberty" in p.stderr
