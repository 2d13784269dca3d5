"""The one comparison engine: timing groups matched by the meaning of `when`, not its spelling."""
import pytest

from epric import EpricError, kit
from epric.char import logic
from epric.liberty import compare, when as W
from epric.liberty import read as libread


def test_when_expressions_by_meaning():
    pins = ["A1", "A2", "B1", "B2"]
    assert W.relation("A2*B1", "B1&A2", pins) == "same"
    assert W.relation("A2 B1", "A2*B1", pins) == "same"            # juxtaposition is AND
    assert W.relation("!A1", "A1'", pins) == "same"               # both negations
    assert W.relation("A2*B1*!B2", "A2*B1", pins) == "sub"
    assert W.relation("A2*B1", "A2*B1*!B2", pins) == "super"
    assert W.relation("A1+A2", "!(!A1*!A2)", pins) == "same"
    assert W.relation("A1^A2", "A1*!A2+!A1*A2", pins) == "same"
    assert W.relation("A1*A2", "!A1*B1", pins) == "disjoint"
    assert W.relation("A1", "A2", pins) == "overlap"
    assert len(W.minterms("", pins)) == 16
    for bad in ("A1*", "(A1", "A1 $ A2"):
        with pytest.raises(EpricError):
            W.minterms(bad, pins)
    with pytest.raises(EpricError):
        W.minterms("C1", pins)


def _our_whens(cell):
    out = {}
    for a in logic.arcs(kit.get_cell(cell))[2]:
        out.setdefault(a.pin, {""})
        if len(a.states) > 1:
            out[a.pin] |= {libread.norm_when(s.when()) for s in a.states}
    return out


def test_a22oi_every_kit_group_has_an_epric_counterpart():
    """epric writes one group per sensitising state (A2*B1*!B2); the kit writes A2*B1.  String
    matching called all 10 kit groups kit-only; by meaning each is matched."""
    ours = _our_whens("sg13g2_a22oi_1")
    theirs = {}
    for k in libread.read(kit.shipped_lib("tt"), {"sg13g2_a22oi_1"})["arcs"]:
        theirs.setdefault(k[2], set()).add(k[3])
    assert sum(len(v) for v in theirs.values()) == 10
    kit_only, matched = [], 0
    for pin, kw in theirs.items():
        pairs, _, rest_b = compare.match_groups(sorted(ours[pin]), sorted(kw))
        kit_only += rest_b
        matched += len({b for _, b, _ in pairs})
        assert ("A2&B1&!B2", "A2&B1", "sub") in pairs or pin != "A1"
    assert kit_only == [] and matched == 10
    # the same check by string (what the engine did before) leaves kit groups unmatched
    by_string = sum(1 for pin, kw in theirs.items() for w in kw if w not in ours[pin])
    assert by_string == 6


def test_pair_compares_a_sub_case_and_lists_the_rest():
    import numpy as np
    i1, i2 = np.array([0.1, 0.2]), np.array([1e-15, 2e-15])
    tab = lambda v: {"cell_rise": (i1, i2, np.full((2, 2), v))}
    A = {"arcs": {("c", "Y", "A", ""): tab(1.0), ("c", "Y", "A", "B&!C"): tab(1.1), ("c", "Y", "A", "!B&C"): tab(1.0)},
         "pins": {}, "sense": {}}
    B = {"arcs": {("c", "Y", "A", ""): tab(1.0), ("c", "Y", "A", "B"): tab(1.0)}, "pins": {}, "sense": {}}
    p = compare.pair(A, B, "a", "b")
    rows = {(r["when"], r["when_b"], r["match"]): r for r in p["tables"]}
    assert set(rows) == {("", "", "same"), ("B&!C", "B", "sub")}
    assert rows[("B&!C", "B", "sub")]["worst"] == pytest.approx(0.1)
    assert p["only_a"] == ["c Y <- A when !B&C"] and p["only_b"] == []
