"""Against the kit's shipped typ 1.20 V tables (an independent reference, only compared)."""
import numpy as np
import pytest

from epric.reports import char as report

MEDIAN_BOUND = report.MEDIAN_BOUND
CAP_BOUND = report.CAP_BOUND


@pytest.fixture(scope="module")
def cmp(merged):
    return report.compare_shipped(merged, "tt")


def test_every_table_median_within_bound(cmp):
    assert len(cmp["tables"]) >= 8 * 4
    bad = [(r["cell"], r["related_pin"], r["when"], r["table"], round(r["median"], 3))
           for r in cmp["tables"] if r["median"] > MEDIAN_BOUND]
    assert not bad


def test_pin_capacitance_within_bound(cmp):
    assert len(cmp["caps"]) == 3 * 17  # 17 input pins on the eight cells
    bad = [(c["cell"], c["pin"], c["attr"], round(c["err"], 3)) for c in cmp["caps"] if abs(c["err"]) > CAP_BOUND]
    assert not bad


def test_kit_arcs_all_present(cmp):
    """Every kit arc (related_pin, when) of these cells has an epric counterpart."""
    assert cmp["kit_only"] == []


def test_scaled_time_unit_is_caught(merged, tmp_path):
    """A planted unit fault (values written in ps under time_unit 1ns) fails the median bound."""
    text = merged.read_text()
    out = []
    inside = False
    for ln in text.splitlines():
        if "values (" in ln:
            inside = True
        if inside and ln.strip().startswith('"'):
            nums = ln.strip().strip(',\\ ').strip('"').split(",")
            ln = '          "' + ", ".join(f"{float(x) * 1000:.6g}" for x in nums) + '", \\'
        if inside and ln.strip().startswith(");"):
            inside = False
            out[-1] = out[-1].rstrip(", \\") + " \\"
        out.append(ln)
    bad = tmp_path / "scaled.lib"
    bad.write_text("\n".join(out) + "\n")
    r = report.compare_shipped(bad, "tt")
    assert all(x["median"] > MEDIAN_BOUND for x in r["tables"])


def test_report_is_regenerated(merged, tmp_path):
    md, js = tmp_path / "r.md", tmp_path / "r.json"
    report.char_report(merged, "tt", md, js)
    text = md.read_text()
    assert "sg13g2_xor2_1" in text and "cell_rise" in text and "capacitance" in text
