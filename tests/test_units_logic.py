"""Units and logic derived from the transistor netlist, checked against ngspice DC and by hand."""
import itertools
import re
import subprocess

import pytest

from epric import EpricError

from epric import kit

from epric.char import logic
from epric.units import cap_unit, time_unit
from conftest import CELLS


def test_units():
    assert time_unit('"1ns"') == pytest.approx(1e-9)
    assert time_unit("1ps") == pytest.approx(1e-12)
    assert cap_unit("(1,pf)") == pytest.approx(1e-12)
    assert cap_unit("(1,ff)") == pytest.approx(1e-15)
    with pytest.raises(EpricError):
        time_unit("1 fortnight")


def _eval_sop(expr, vec):
    py = re.sub(r"!", " not ", expr).replace("*", " and ").replace("+", " or ")
    return int(eval(py, {}, dict(vec)))


@pytest.mark.parametrize("cell", CELLS)
def test_function_matches_truth_table(cell):
    sub = kit.get_cell(cell)
    ins, out, tt = logic.truth_table(sub)
    _, func, _ = logic.arcs(sub)
    for bits, y in tt.items():
        assert _eval_sop(func, zip(ins, bits)) == y, (cell, bits)


def test_known_functions_and_senses():
    cells = kit.read_subckts()
    inv = logic.arcs(cells["sg13g2_inv_1"])
    assert inv[0] == "Y" and inv[2][0].sense == "negative_unate" and not inv[2][0].conditional
    xor = {a.pin: a for a in logic.arcs(cells["sg13g2_xor2_1"])[2]}
    assert xor["A"].sense == "non_unate" and {s.sense for s in xor["A"].states} == {"positive_unate", "negative_unate"}
    mux = {a.pin: a for a in logic.arcs(cells["sg13g2_mux2_1"])[2]}
    assert mux["S"].sense == "non_unate" and mux["A0"].sense == "positive_unate"
    a21 = {a.pin: a for a in logic.arcs(cells["sg13g2_a21oi_1"])[2]}
    assert len(a21["B1"].states) == 3 and a21["B1"].sense == "negative_unate"
    assert [s.when() for s in a21["A1"].states] == ["A2 * !B1"]


DC_DECK = """* epric test: DC truth table of {cell}
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
Vdd VDD 0 1.2
Vss VSS 0 0
{sources}
X1 {ports} {cell}
.control
op
echo "EPRIC $&v({out})"
quit
.endc
.end
"""


@pytest.mark.parametrize("cell", ["sg13g2_a21oi_1", "sg13g2_mux2_1", "sg13g2_xor2_1", "sg13g2_o21ai_1"])
def test_switch_level_agrees_with_ngspice_dc(cell, tmp_path):
    """The switch-level truth table is what the transistors do in ngspice at DC."""
    sub = kit.get_cell(cell)
    ins, out, tt = logic.truth_table(sub)
    kit.prepare_rundir(tmp_path)
    for bits, y in tt.items():
        src = "\n".join(f"V{p} {p} 0 {1.2 * b}" for p, b in zip(ins, bits))
        deck = tmp_path / "dc.sp"
        deck.write_text(DC_DECK.format(cell=cell, sources=src, ports=" ".join(sub.ports), out=out))
        p = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=tmp_path, env=kit.sim_env(),
                           capture_output=True, text=True)
        v = float([ln for ln in p.stdout.splitlines() if ln.startswith("EPRIC")][0].split()[1])
        assert abs(v - 1.2 * y) < 0.05, (cell, bits, v)


def test_fight_is_an_error():
    bad = kit.Subckt("bad", ["Y", "A", "VDD", "VSS"], [
        kit.Mos("XN", "n", "Y", "A", "VSS", "VSS"), kit.Mos("XP", "p", "Y", "A", "VDD", "VDD"),
        kit.Mos("XN2", "n", "Y", "VDD", "VSS", "VSS")], "")
    with pytest.raises(EpricError, match="fights"):
        logic.truth_table(bad)


def test_states_that_agree_share_one_group():
    """char/combinational.state_groups on mux4_1's S1 arc with planted tables: states whose four
    tables agree within the decks' accuracy (0.5 %) become one group whose `when` is exactly their
    side states (a sum of products), a state 2 % apart keeps its own, the default stays beside;
    an arc whose states all agree is one group without `when`.  The held-out check maps each
    written group back to the states it covers."""
    import numpy as np
    from epric.char import combinational as C
    from epric.checks.heldout import states_of
    from epric.liberty import when as W
    from epric.liberty.read import norm_when
    cells = kit.read_subckts()
    s1 = next(a for a in logic.arcs(cells["sg13g2_mux4_1"])[2] if a.pin == "S1")
    base = {k: np.full((7, 7), 1e-10) for k in C.TABLES}
    pos = [st for st in s1.states if st.sense == "positive_unate"]
    odd = pos[0]
    sts = [C.StateTables(st, {k: v * (1.02 if st == odd else 1 + 0.001 * (i % 3)) for k, v in base.items()})
           for i, st in enumerate(s1.states)]
    default = {k: np.max([s.tables[k] for s in sts], axis=0) for k in C.TABLES}
    groups = C.state_groups(s1, sts, default)
    assert len(groups) == 4 and groups[-1][1] == ""            # odd one, rest of pos, neg, default
    side = [p for p, _ in s1.states[0].side]
    covered = []
    for sense, when, sdf, tabs in groups[:-1]:
        node = W.parse(when)
        mine = [st for st in s1.states if W.evaluate(node, dict(st.side))]
        assert mine and {st.sense for st in mine} == {sense}
        assert {st for st in states_of(s1, norm_when(when))} == set(mine)
        assert sdf.count("==") >= len(side) - 2 and ("||" in sdf) == ("+" in when)
        covered += mine
    assert sorted(covered, key=str) == sorted(s1.states, key=str)   # every state once
    assert [st for st in covered if st == odd] and len([g for g in groups if W.evaluate(
        W.parse(g[1] or "0"), dict(odd.side))]) == 1
    same = [C.StateTables(st, base) for st in s1.states if st.sense == "positive_unate"]
    one = logic.Arc("S1", s1.out, [x.state for x in same])
    assert C.state_groups(one, same, base) == [("positive_unate", "", "", base)]
