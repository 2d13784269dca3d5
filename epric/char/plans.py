"""Which characterisation plan a cell gets, by its kind (char/kinds.py).  Each plan module offers
`Plan(cell, corner, workroot, netlist, cache_dir, grid_cell)` with `.jobs`, `.key`, `.points`,
`.split(chunk)` and `.finish(results) -> model`, and the Liberty writer takes the model."""
from __future__ import annotations

from epric import EpricError, kit
from epric.char import kinds


def plan_module(kind: str):
    if kind == "combinational":
        from epric.char import combinational
        return combinational
    if kind in ("tie", "keeper", "antenna", "physical"):
        from epric.char import special
        return special
    if kind == "three_state":
        from epric.char import tristate
        return tristate
    if kind == "sequential":
        from epric.char import sequential
        return sequential
    raise EpricError(f"cells of kind '{kind}' are not characterised yet")


def make_plan(cell, corner, workroot, netlist=None, cache_dir=None, grid_cell=None):
    sub = kit.get_cell(cell, netlist)
    k = kinds.classify(sub)
    try:
        mod = plan_module(k.kind)
    except EpricError as e:
        raise EpricError(f"cell {cell}: {e} ({k.why})")
    return mod.Plan(cell, corner, workroot, netlist, cache_dir, grid_cell)
