"""reports/corners.md: every PVT against the kit, held-out, ff < tt < ss ordering, extracted netlists."""
from __future__ import annotations

from pathlib import Path

import json

from epric import kit
from epric.kit import atomic_write


def report_md(data: dict, md: Path):
    L = ["# epric across corners and PVTs", "",
         "Per corner and cell: the median over the cell's tables of the per-table median |error| "
         "and the worst |error| of any point, against the kit's shipped file of the same PVT "
         "(ss <-> slow, ff <-> fast, tt <-> typ; sf/fs have none), and against held-out "
         "ngspice points (6 per group, independent deck; ok = every table within 5 % or the "
         "excess is the grid's own interpolation error, as at tt).", "",
         "Worst per-table median vs shipped, per PVT: " + ", ".join(
             f"{k} {max(r['shipped_worst_median'] for r in v.values()):.1%}"
             for k, v in data["corners"].items() if all(r.get("shipped_worst_median") is not None for r in v.values()))
         + " (bound 25 %, as at tt); held-out: " + ", ".join(
             f"{k} {sum(r['heldout_ok'] for r in v.values())}/{len(v)} cells ok" for k, v in data["corners"].items())
         + ".", "",
         "| corner | V | T | cell | vs shipped: worst point | median | worst-table median | held-out: median | worst | ok |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    pct = lambda x: "n/a" if x is None else f"{x:.1%}"

    def cols(r):   # the columns a plain and an extracted row share
        return (f"{pct(r.get('shipped_median'))} | {pct(r.get('shipped_worst_median'))} | "
                f"{pct(r['heldout_median'])} | {pct(r['heldout_worst'])} | "
                f"{'yes' if r['heldout_ok'] else '**NO**'} |")
    for corner, d in data["corners"].items():
        _, v, t = kit.parse_label(corner)
        for c, r in d.items():
            L.append(f"| {corner} | {v:g} | {t:g} | {c} | {pct(r.get('shipped_worst'))} | {cols(r)}")
    ex = data.get("extracted")
    if ex:
        L += ["", f"## Extracted netlists at tt (Magic, C only: {ex['netlist']})", "",
              "Median over the cell's tables of the per-table median |error| vs the shipped typ "
              "1.20 V tables (mission bound 10 % per table), beside the plain schematic netlist; "
              "held-out ngspice runs use the extracted netlist.", ""]
        over = ex.get("over", [])
        if over:
            L += [f"Tables over the 10 % mission bound with the extracted netlist ({len(over)}): " + "; ".join(
                f"{t['cell']} {t['related_pin']} {t['when'] or '-'} {t['table']} {t['median']:.1%} (bias {t['bias']:+.1%})"
                for t in over) + ".", ""]
        L += ["| cell | extracted C [fF] | plain: median | worst-table median | extracted: median | worst-table median | held-out (extracted): median | worst | ok |",
              "|---|---|---|---|---|---|---|---|---|"]
        plain = data["corners"].get("tt", {})
        for c, r in ex["cells"].items():
            p0 = plain.get(c, {})
            L.append(f"| {c} | {ex['caps'][c]['c_total'] * 1e15:.2f} | {pct(p0.get('shipped_median'))} | "
                     f"{pct(p0.get('shipped_worst_median'))} | {cols(r)}")
    o = data.get("ordering")
    if o:
        L += ["", f"## Ordering ff < tt < ss ({', '.join(f'{k}: {v}' for k, v in data['ordering_libs'].items())})", "",
              f"{o['points']} table points in {o['groups']} timing groups; "
              f"{len(o['violations'])} violate ff < tt < ss."]
        if o["violations"]:
            L += ["", "| cell | related_pin | when | table | index_1 | index_2 | ff | tt | ss |",
                  "|---|---|---|---|---|---|---|---|---|"]
            for b in o["violations"][:40]:
                L.append(f"| {b['cell']} | {b['related_pin']} | {b['when'] or '-'} | {b['table']} | {b['i']} | "
                         f"{b['j']} | {b['ff'] * 1e3:.2f} ps | {b['tt'] * 1e3:.2f} ps | {b['ss'] * 1e3:.2f} ps |")
    L += ["", "Regenerate: `make corners corners-report` (libraries), `make check-corners` (held-out, "
          "whole path and planted faults at every corner: reports/accuracy_<corner>.md)."]
    atomic_write(md, "\n".join(L) + "\n")
    atomic_write(md.with_suffix(".json"), json.dumps(data, indent=1))


def make(names, cells, lib_dir: Path, work: Path, md: Path, jobs=None, extracted_lib=None) -> dict:
    """Every PVT's library against the kit and held-out ngspice, the ff<tt<ss ordering, and the
    extracted-netlist library if given -> md; returns the data."""
    import sys
    from epric import EpricError
    from epric.char.run import libname
    from epric.checks import corners
    from epric.reports.char import compare_shipped
    data = {"corners": {}}
    lib_dir = Path(lib_dir)
    for n in names:
        kit.parse_label(n)
        lib = lib_dir / f"{libname(n)}.lib"
        if not lib.is_file():
            raise EpricError(f"library for corner {n} not found: {lib} (run `make corners`)")
        print(f"[corners] {n}", file=sys.stderr)
        data["corners"][n] = corners.summary(n, lib, cells, Path(work) / "validate" / n, jobs)
    if all(c in names for c in ("ff", "tt", "ss")):
        libs = {c: lib_dir / f"{libname(c)}.lib" for c in ("ff", "tt", "ss")}
        data["ordering"] = corners.ordering(libs, cells)
        data["ordering_libs"] = {c: str(p.name) for c, p in libs.items()}
    if extracted_lib:
        from epric.kit import extract
        lib = Path(extracted_lib)
        if not lib.is_file():
            raise EpricError(f"extracted library not found: {lib} (run `make extracted`)")
        net = extract.extract(cells, Path(work) / "extract")
        print("[corners] extracted netlists at tt", file=sys.stderr)
        data["extracted"] = {"netlist": str(net),
                             "caps": extract.summary(net, cells),
                             "cells": corners.summary("tt", lib, cells, Path(work) / "validate" / "tt_ext",
                                                      jobs, netlist=net)}
        data["extracted"]["over"] = [t for t in compare_shipped(lib, "tt")["tables"] if t["median"] > 0.10]
    report_md(data, Path(md))
    return data
