"""Issue 8, extracted netlists: Magic on the kit's GDS, ports in the schematic's order, C only."""
from collections import defaultdict

import numpy as np
import pytest

from epric import EpricError

from epric.kit import extract

from epric import kit

from epric.liberty import read as libread

from epric.char import logic

from epric.reports import char as report
from epric.units import spice_number
from conftest import run_epric

TWO = ["sg13g2_inv_1", "sg13g2_nand2_1"]


@pytest.fixture(scope="module")
def netlist(build):
    return extract.extract(TWO, build / "extract")


def widths(sub):
    w = defaultdict(float)
    for m in sub.devices:
        w[m.kind] += spice_number(m.params["w"]) * float(m.params.get("m", 1))
    return dict(w)


@pytest.mark.parametrize("cell", TWO)
def test_extracted_cell_matches_schematic(netlist, cell):
    ext, sch = kit.get_cell(cell, netlist), kit.get_cell(cell)
    assert ext.ports == sch.ports                       # reordered to the schematic's order
    assert widths(ext) == pytest.approx(widths(sch))    # same total W per device type
    assert logic.truth_table(ext) == logic.truth_table(sch)
    s = extract.summary(netlist, [cell])[cell]
    assert s["caps"] >= 5 and 0.3e-15 < s["c_total"] < 20e-15


def test_port_mismatch_is_an_error(tmp_path):
    f = tmp_path / "x.spice"
    with pytest.raises(EpricError, match="sg13g2_inv_1 extracted ports"):
        extract.reorder(".subckt sg13g2_inv_1 Y A VSS VDD NEW\n.ends\n", kit.get_cell("sg13g2_inv_1"), f)


def test_extracted_inv_characterised(build, netlist, tmp_path):
    """Parasitic C slows the cell against its schematic, and moves it towards the kit's tables
    (which came from a laid-out cell)."""
    run_epric("char", "--cells", "sg13g2_inv_1", "--corner", "tt", "--netlist", "extracted",
              "--out", str(tmp_path), "--work", str(build), "--merge")
    ext = tmp_path / "sg13g2_epric_tt.lib"
    a = libread.read(ext)["arcs"]
    b = libread.read(build / "lib" / "tt" / "sg13g2_inv_1.lib")["arcs"]
    k = next(iter(a))
    for t in ("cell_rise", "cell_fall"):
        assert np.median(a[k][t][2] / b[k][t][2]) > 1.0
    r = report.compare_shipped(ext, "tt")
    assert all(t["median"] <= 0.10 for t in r["tables"]), [(t["table"], t["median"]) for t in r["tables"]]
