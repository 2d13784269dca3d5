"""Reports: a written library against the kit's shipped tables (an independent reference only)."""
from __future__ import annotations

import json
import sys
from pathlib import Path


from epric import kit

from epric.kit import atomic_write
from epric.liberty import compare

MEDIAN_BOUND = 0.25   # per table: median |relative error| vs shipped (issue 2, plain netlists)
CAP_BOUND = 0.25      # pin capacitance vs shipped


def compare_shipped(ours_path: Path, corner: str) -> dict:
    """Our library against the kit's file of the same PVT, through the one comparison engine
    (liberty.compare: groups matched by the meaning of `when`)."""
    p = compare.against_kit(ours_path, corner)
    rows = [{**r, "note": "" if r["match"] == "same" else
             f"vs kit {'when ' + r['when_b'] if r['when_b'] else 'default'} ({'sub-case' if r['match'] == 'sub' else 'covers it'})"}
            for r in p["tables"]]
    caps = [{"cell": c["cell"], "pin": c["pin"], "attr": c["attr"], "ours": c["a"], "kit": c["b"], "err": c["rel"]}
            for c in p["caps"]]
    return {"tables": rows, "caps": caps, "unmatched": p["only_a"], "kit_only": p["only_b"], "notes": p["notes"]}


def char_report(lib: Path, corner: str, md: Path, js: Path | None):
    r = compare_shipped(lib, corner)
    worst_med = max(x["median"] for x in r["tables"])
    worst_cap = max(abs(x["err"]) for x in r["caps"])
    L = [f"# epric char, corner {corner}: written tables vs the kit's shipped tables",
         "",
         f"Library: `{lib}`; reference: `{kit.shipped_lib(corner).name}` (only compared, never copied).",
         "Relative error = ours / kit - 1 over all 49 points of each table. Groups are matched by the",
         "meaning of `when` (epric's single state inside a kit condition is compared with it; the note",
         "says so); groups with no counterpart are listed at the end.",
         f"Bounds: median |error| per table <= {MEDIAN_BOUND:.0%}; pin capacitance within {CAP_BOUND:.0%}.",
         "",
         f"**Largest per-table median: {worst_med:.1%}. Largest pin-capacitance error: {worst_cap:.1%}.**",
         "",
         "| cell | pin | related_pin | when | table | median abs | median (signed) | worst | note |",
         "|---|---|---|---|---|---|---|---|---|"]
    for x in r["tables"]:
        L.append(f"| {x['cell']} | {x['pin']} | {x['related_pin']} | {x['when'] or '-'} | {x['table']} | "
                 f"{x['median']:.1%} | {x['bias']:+.1%} | {x['worst']:+.1%} | {x['note']} |")
    L += ["", "## Pin capacitance (pF)", "", "| cell | pin | attribute | epric | kit | error |", "|---|---|---|---|---|---|"]
    for x in r["caps"]:
        L.append(f"| {x['cell']} | {x['pin']} | {x['attr']} | {x['ours']:.5f} | {x['kit']:.5f} | {x['err']:+.1%} |")
    if r["kit_only"]:
        L += ["", "## Kit groups with no epric counterpart", ""] + [f"- {k}" for k in r["kit_only"]]
    if r["unmatched"]:
        L += ["", "## epric groups with no kit counterpart", ""] + [f"- {k}" for k in r["unmatched"]]
    L += ["", "Regenerate: `make report` (runs `epric report`)."]
    atomic_write(md, "\n".join(L) + "\n")
    if js:
        atomic_write(js, json.dumps(r, indent=1))
    print(f"[report] {md}: worst per-table median {worst_med:.1%}, worst pin cap {worst_cap:.1%}", file=sys.stderr)
    return r


def accuracy_report(acc: dict, md: Path, js: Path | None):
    rows = [r for r in acc["heldout"] if r["table"] not in ("timing_sense",)]
    sense = [r for r in acc["heldout"] if r["table"] == "timing_sense"]
    ship = {(x["cell"], x["related_pin"], x["when"], x["table"]): x for x in acc["shipped"]["tables"]}
    b = acc["bounds"]
    ge = [r for r in rows if r.get("grid_explained")]
    L = [f"# epric accuracy report ({acc.get('corner', 'tt')})", "",
         f"Held-out points: {acc['n_points']} per timing group, strictly inside grid intervals (seed "
         f"{acc['seed']}), simulated with an independent deck (`heldout.sp`: plain `.tran`/`.meas`, "
         "CROSS edges, no sense assumed) and compared with Liberty bilinear interpolation of the "
         "written tables (checked against OpenSTA's `report_dcalc` table values in the tests).", "",
         f"- error = liberty/ngspice - 1 at the held-out point; bound {b['heldout']:.0%}.",
         "- grid = the same interpolation of independent ngspice runs at the four surrounding grid "
         "nodes, vs the held-out point: the error the kit's own index grid imposes on any NLDM table.",
         f"- table = (liberty - grid interpolation)/ngspice: the error of our values; bound {b['table_vs_nodes']:.0%}.",
         "",
         f"**Measured reason for a wider bound:** {len(ge)} of {len(rows)} tables exceed "
         f"{b['heldout']:.0%} at some held-out point; in every one the excess is the grid's own "
         "interpolation error (column grid), while our values are within "
         f"{max((abs(r['worst_table']) for r in rows if r.get('worst_table') is not None), default=0):.2%} "
         "of independent ngspice at the nodes. Such "
         "a table passes only when |table| <= 1 % and |error| <= |grid| + 1 % at every point.",
         "",
         f"Timing sense: {sum(r['ok'] for r in sense)}/{len(sense)} groups agree with the edge "
         "direction ngspice produced.", "",
         "| cell | related_pin | when | table | worst | median | grid (worst) | table (worst) | ok | vs kit median |",
         "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        k = (r["cell"], r["related_pin"], r["when"], r["table"])
        km = f"{ship[k]['median']:.1%}" if k in ship else "n/a"
        ok = "yes" if r["ok"] and not r.get("grid_explained") else ("grid" if r["ok"] else "**NO**")
        L.append(f"| {r['cell']} | {r['related_pin']} | {r['when'] or '-'} | {r['table']} | {r['worst']:+.1%} | "
                 f"{r['median']:.1%} | {_pct(r.get('worst_grid'), 1)} | {_pct(r.get('worst_table'), 2)} | {ok} | {km} |")
    L += ["", f"## Whole path (tests/cases/chain8.v, all eight cells), OpenSTA vs ngspice; bound {b['path']:.0%}", "",
          "| launch | input transition | load | OpenSTA | ngspice | error |", "|---|---|---|---|---|---|"]
    for p in acc["paths"]:
        L.append(f"| {p['launch']} | {p['slew_ps']:.0f} ps | {p['load_ff']:.0f} fF | {p['sta_ps']:.1f} ps | "
                 f"{p['ngspice_ps']:.1f} ps | {p['error']:+.1%} |")
    L += ["", "## Planted faults", "",
          "| fault | planted on | caught | flagged | worst / bound |", "|---|---|---|---|---|"]
    for f in acc["faults"]:
        fl = "; ".join(" ".join(x for x in k[1:] if x) for k in f["flagged"])
        ex = f"{f['exceeds_bound_x']:.1f}x" if f["exceeds_bound_x"] else "sense"
        L.append(f"| {f['fault']} | {f['target']} | {'yes' if f['caught'] else '**NO**'} | {fl} | {ex} |")
    L += ["", "Regenerate: `make accuracy` (runs `epric validate`)."]
    atomic_write(md, "\n".join(L) + "\n")
    if js:
        atomic_write(js, json.dumps(acc, indent=1, default=str))


def ring_report(rows, md: Path, corner: str):
    """Frequencies of the rings: one row per (load, wire); stage delay = period / (2 x stages)."""
    from epric.ring import build as ring
    L = [f"# Ring oscillators at {corner} (ngspice, transistor level)", "",
         "Each ring: the enable stage (nand2_1) plus stages-1 inverting stages of the load kind, "
         "every stage net an RC pi ladder of the given wire (the same network as the SPEF). "
         "Stage delay = period / (2 x stages).", "",
         "| load | wire | stages | cell | frequency | period | stage delay |", "|---|---|---|---|---|---|---|"]
    for r in rows:
        L.append(f"| {r['load']} | {r['wire']} | {r['stages']} | {r['cell']} | {r['freq'] / 1e6:.2f} MHz | "
                 f"{r['period'] * 1e12:.1f} ps | {r['period'] / (2 * r['stages']) * 1e12:.2f} ps |")
    o = ring.Options()
    L += ["", f"Defaults: pass NMOS w={o.npass_w * 1e6:g} um l={o.npass_l * 1e9:g} nm (gate at VDD), "
          f"pass PMOS w={o.ppass_w * 1e6:g} um l={o.ppass_l * 1e9:g} nm (gate at VSS), rich factor {o.rich}.",
          "", "Regenerate: `make ring-report`."]
    atomic_write(md, "\n".join(L) + "\n")


def _pct(x, digits):
    """A signed percentage, or n/a where the grid nodes were not simulated (check_library nodes='needed')."""
    return "n/a" if x is None else f"{x:+.{digits}%}"
