"""Shared fixtures: the eight-cell library is regenerated from ngspice once per session.

EPRIC_TEST_BUILD (default build/test) holds it; epric's own cache key makes a rerun skip cells
whose netlist, decks, grid and corner did not change.
"""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_2", "sg13g2_a21oi_1", "sg13g2_o21ai_1",
         "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_buf_8"]


def run_epric(*args, check=True, env=None):
    p = subprocess.run([sys.executable, "-m", "epric.cli", *args], cwd=ROOT, capture_output=True,
                       text=True, env=env)
    if check and p.returncode != 0:
        raise AssertionError(f"epric {' '.join(args)} failed ({p.returncode}):\n{p.stderr[-3000:]}")
    return p


@pytest.fixture(scope="session")
def build():
    b = ROOT / os.environ.get("EPRIC_TEST_BUILD", "build/test")
    run_epric("char", "--cells", ",".join(CELLS), "--corner", "tt", "--out", str(b / "lib"),
              "--work", str(b), "--merge")
    return b


@pytest.fixture(scope="session")
def merged(build):
    return build / "lib" / "sg13g2_epric_tt.lib"


LIB_SAMPLE = ["sg13g2_ebufn_2", "sg13g2_nand2b_1", "sg13g2_tiehi", "sg13g2_tielo", "sg13g2_sighold",
              "sg13g2_antennanp", "sg13g2_fill_1", "sg13g2_decap_4"]


@pytest.fixture(scope="session")
def library_sample():
    """CI's share of the whole library: one three-state, one inverted-input and every special kind."""
    b = ROOT / os.environ.get("EPRIC_TEST_BUILD", "build/test")
    run_epric("char", "--cells", ",".join(LIB_SAMPLE), "--corner", "tt", "--out", str(b / "libsample"),
              "--work", str(b), "--merge")
    return b / "libsample" / "sg13g2_epric_tt.lib"


# ---- sequential cells (issue 16): one flip-flop and one latch at tt
SEQ_SAMPLE = ["sg13g2_dfrbpq_1", "sg13g2_dlhq_1"]


@pytest.fixture(scope="session")
def seq_sample():
    b = ROOT / os.environ.get("EPRIC_TEST_BUILD", "build/test")
    run_epric("char", "--cells", ",".join(SEQ_SAMPLE), "--corner", "tt", "--out", str(b / "seqsample"),
              "--work", str(b))
    return b / "seqsample"


@pytest.fixture(scope="session")
def seq_library(build, seq_sample):
    """The eight combinational cells and the sequential sample in one file (Yosys, OpenSTA)."""
    from epric import kit
    from epric.liberty import write
    files = [build / "lib" / "tt" / f"{c}.lib" for c in CELLS] + [seq_sample / "tt" / f"{c}.lib" for c in SEQ_SAMPLE]
    dst = seq_sample / "sg13g2_epric_seq_tt.lib"
    write.merge(files, dst, "sg13g2_epric_tt", kit.shipped_info("tt"))
    return dst
