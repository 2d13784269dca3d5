"""Planted faults: each is planted on a copy and must be caught by the same checks that pass the
clean library, as a value outside its tolerance on the expected cell/arc/table and nowhere else."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np

from epric import EpricError

from epric import kit

from epric.liberty import edit as libedit

from epric.checks import heldout as validate
from epric.kit import atomic_write

SWAP = ("cell_rise", "cell_fall")


def pick_swap_target(rows, sims):
    """The timing group whose rise and fall delays differ most at its held-out points (the swap
    must be a real fault there, beyond the tolerance), from the clean check's rows."""
    best = None
    for r in rows:
        if r["table"] != "cell_rise":
            continue
        fall = [x for x in rows if x["table"] == "cell_fall" and
                (x["cell"], x["related_pin"], x["when"]) == (r["cell"], r["related_pin"], r["when"])]
        # ratio of the reported worst-point liberty values is not enough: use the sims directly
        key = (r["cell"], r["related_pin"], r["when"])
        d = _rise_fall_gap(sims, *key)
        if d is not None and (best is None or d > best[0]):
            best = (d, key)
    return best[1]


def _rise_fall_gap(sims, cell, pin, when):
    from epric.liberty import when as W
    node = W.parse(when.replace("&", "*")) if when else None
    vals = [(v["rise"][0], v["fall"][0]) for (c, s, tag), v in sims.items()
            if c == cell and s.pin == pin and tag.startswith("h") and
            (node is None or W.evaluate(node, dict(s.side)))]
    if not vals:
        return None
    a = np.array(vals)
    return float(np.min(np.abs(a[:, 0] / a[:, 1] - 1)))


def length_netlist(cell: str, device: str, factor: float, out: Path) -> Path:
    """A copy of one cell's subcircuit with one transistor's l multiplied by `factor`."""
    sub = kit.get_cell(cell)
    lines = []
    hit = False
    for ln in sub.text.splitlines():
        if ln.split() and ln.split()[0] == device:
            m = re.search(r"\bl=([0-9.]+)n\b", ln)
            if not m:
                raise EpricError(f"{cell} {device}: no l=..n parameter")
            ln = ln.replace(m.group(0), f"l={float(m.group(1)) * factor:.2f}n")
            hit = True
        lines.append(ln)
    if not hit:
        raise EpricError(f"cell {cell} has no device {device}")
    atomic_write(out, "\n".join(lines) + "\n")
    return out


def run_all(clean_lib: Path, per_cell_dir: Path, rows, sims, workdir: Path, char_fn, corner: str = "tt",
            nodes: str = "all"):
    """Plant every fault, re-run the checks, return one record per fault.

    char_fn(cell, netlist_path, out_dir) -> path of a per-cell Liberty (for the length fault)."""
    text = Path(clean_lib).read_text()
    workdir = Path(workdir)
    out = []

    def check(path, cells=None):
        r, _ = validate.check_library(path, corner, sims=sims, cells=cells, workdir=workdir, nodes=nodes)
        return r

    def record(name, target, expected, r, must=None):
        fl = validate.flagged(r)
        worst = [x for x in r if not x["ok"]]
        exceed = max((abs(x["worst"]) / validate.BOUND for x in worst
                      if x["table"] != "timing_sense"), default=None)
        caught = bool(fl) and set(fl) <= set(expected) and set(must or expected) <= set(fl)
        out.append({"fault": name, "target": target, "flagged": [list(f) for f in fl],
                    "expected": [list(e) for e in expected], "caught": caught,
                    "exceeds_bound_x": exceed,
                    "details": [f"{x['cell']} {x['related_pin']} {x['when'] or '-'} {x['table']}: "
                                f"{x['detail']}" for x in worst][:6]})

    # 1. rise/fall tables swapped on one arc
    c, p, w = pick_swap_target(rows, sims)
    f = workdir / "fault_swap.lib"
    atomic_write(f, libedit.edit_timing(text, c, p, w, lambda b: libedit.swap_tables(b, *SWAP)))
    record("cell_rise/cell_fall swapped", f"{c} {p} when '{w or '-'}'",
           [(c, p, w, t) for t in SWAP], check(f))

    # 2a. time values scaled by 1000 in one table
    c, p, w, t = "sg13g2_nand2_1", "B", "", "rise_transition"
    f = workdir / "fault_scale.lib"
    atomic_write(f, libedit.edit_timing(text, c, p, w, lambda b: libedit.scale_table(b, t, 1000.0)))
    record("one table's values x1000 (ps written under time_unit 1ns)", f"{c} {p} {t}",
           [(c, p, w, t)], check(f))

    # 2b. capacitive_load_unit (1,ff) with pF numbers, in one per-cell file
    c = "sg13g2_inv_1"
    f = workdir / "fault_capunit.lib"
    src = Path(per_cell_dir) / f"{c}.lib"
    atomic_write(f, src.read_text().replace("capacitive_load_unit (1,pf);", "capacitive_load_unit (1,ff);"))
    exp = [(c, "A", "", t) for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]
    record("capacitive_load_unit (1,ff) with pF numbers", f"{c} (per-cell file)", exp, check(f, [c]))

    # 3. a wrong timing_sense on one arc
    c, p, w = "sg13g2_nor2_2", "B", ""
    f = workdir / "fault_sense.lib"
    atomic_write(f, libedit.edit_timing(text, c, p, w, lambda b: libedit.set_sense(b, "positive_unate")))
    record("timing_sense negative_unate -> positive_unate", f"{c} {p}", [(c, p, w, "timing_sense")], check(f))

    # 4. one transistor's length doubled, re-characterised, checked against the kit netlist runs
    c, dev, pin = "sg13g2_nor2_2", "XN0", "A"
    net = length_netlist(c, dev, 2.0, workdir / f"fault_{c}_{dev}.spice")
    lib4 = char_fn(c, net, workdir / "fault_len")
    r = check(lib4, [c])
    exp = [(c, pin, "", t) for t in ("cell_rise", "rise_transition", "cell_fall", "fall_transition", "timing_sense")]
    record(f"{dev} (gate {pin}, pull-down) l doubled, re-characterised", f"{c} {dev}", exp, r,
           must=[(c, pin, "", "cell_fall"), (c, pin, "", "fall_transition")])
    return out
