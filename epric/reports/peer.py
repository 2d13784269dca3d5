"""reports/peer_<corner>.md (+ .json, PNG histograms): epric vs CharLib vs the kit's shipped
tables on the same cells and grids, the disagreements settled by direct ngspice runs
(arbiter.py), and the cost of each tool run one after the other on one machine (peer.py)."""
from __future__ import annotations

import json
import os
import sys
from pathlib import Path

import numpy as np

from epric import EpricError

from epric.checks import arbiter

from epric.liberty import compare

from epric import kit
from epric.kit import atomic_write

DISAGREE = 0.05    # issue 7: arcs where epric and CharLib differ by more than 5 % get a direct run
PAIRS = (("a_vs_b", "epric vs CharLib"), ("a_vs_ref", "epric vs shipped"), ("b_vs_ref", "CharLib vs shipped"))


def _pct(x, sign=False):
    return "-" if x is None else (f"{100 * x:+.1f} %" if sign else f"{100 * x:.1f} %")


def common_points(res: dict) -> dict:
    """Relative differences per pair restricted to the (group, table, point)s present in all three
    libraries, so the three histograms are over the same points."""
    keysets = []
    for tag, _ in PAIRS:
        keysets.append({tuple(p[:7]) for p in res["pairs"][tag]["points"]})
    common = set.intersection(*keysets)
    out = {}
    for tag, _ in PAIRS:
        out[tag] = [p for p in res["pairs"][tag]["points"] if tuple(p[:7]) in common]
    return out


def histograms(pts: dict, png: Path, title: str) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(1, 2, figsize=(10, 3.6), sharey=False)
    lim = 30.0
    bins = np.linspace(-lim, lim, 61)
    for ax, kind in zip(axes, ("delay", "transition")):
        for (tag, label), color in zip(PAIRS, ("C3", "C0", "C2")):
            d = np.array([100 * p[9] for p in pts[tag] if compare.KIND[p[4]] == kind])
            if not d.size:
                continue
            over = int(np.sum(np.abs(d) > lim))
            ax.hist(np.clip(d, -lim, lim), bins=bins, histtype="step", lw=1.6, color=color,
                    label=f"{label}: median |d| {np.median(np.abs(d)):.1f} %" + (f", {over} beyond ±{lim:g} %" if over else ""))
        ax.axvline(0, color="k", lw=0.6)
        ax.axvspan(-100 * DISAGREE, 100 * DISAGREE, color="0.92", zorder=0)
        ax.set_xlabel("relative difference (A - B) / B, %")
        ax.set_ylabel("table points")
        ax.set_title(f"{kind} (cell_rise/fall)" if kind == "delay" else f"{kind} (rise/fall_transition)")
        ax.legend(fontsize=7, loc="upper left")
    fig.suptitle(title, fontsize=10)
    fig.tight_layout()
    png.parent.mkdir(parents=True, exist_ok=True)
    tmp = png.with_name(f".{png.name}.tmp.png")
    fig.savefig(tmp, dpi=90)
    os.replace(tmp, png)
    plt.close(fig)


def per_cell(pts: dict) -> dict:
    out = {}
    for tag, _ in PAIRS:
        for p in pts[tag]:
            out.setdefault(p[0], {}).setdefault((tag, compare.KIND[p[4]]), []).append(p[9])
    return {c: {f"{t}|{k}": {"median_abs": float(np.median(np.abs(v))), "bias": float(np.median(v))}
                for (t, k), v in d.items()} for c, d in out.items()}


def disagreements(res: dict, A: dict) -> list:
    """One point per (group, table) of epric vs CharLib whose worst |d| exceeds DISAGREE: the
    worst point of that table."""
    pts = []
    for r in res["pairs"]["a_vs_b"]["tables"]:
        if abs(r["worst"]) <= DISAGREE:
            continue
        maxcap = max(A["arcs"][(r["cell"], r["pin"], r["related_pin"], r["when"])][r["table"]][1])
        pts.append({"cell": r["cell"], "pin": r["pin"], "related_pin": r["related_pin"], "when": r["when"],
                    "table": r["table"], "slew": r["worst_point"][0], "load": r["worst_point"][1],
                    "maxcap": maxcap, "d_table": r["worst"], "at": r["worst_at"]})
    return pts


def nearest_state(q: dict, value) -> str:
    """The side-input state whose real-driver run is closest to `value`, if within 5 % and more
    than one state was run ('' otherwise): tells a different default-group convention (one
    state, not the worst) from a simulation difference."""
    st = [x for x in q["states"] if x["kind"] == "real"]
    if value is None or len(st) < 2:
        return ""
    best = min(st, key=lambda x: abs(value / x["value"] - 1))
    return best["state"] if abs(value / best["value"] - 1) <= 0.05 else ""


def make(corner: str, peer_dir: Path, md: Path, workers=None) -> dict:
    from epric.kit import Corner
    peer_dir = Path(peer_dir)
    a = peer_dir / "epric" / f"sg13g2_epric_{corner}.lib"
    b = peer_dir / f"sg13g2_charlib_{corner}.lib"
    ref = kit.shipped_lib(corner)
    run_path = peer_dir / f"run_{corner}.json"
    for f in (a, b, run_path):
        if not Path(f).is_file():
            raise EpricError(f"{f} missing: run `make peer` first")
    if ref is None:
        raise EpricError(f"corner {corner}: no shipped Liberty to compare with")
    run = json.loads(run_path.read_text())
    A, B, C = compare.load(a), compare.load(b), compare.load(ref)
    res = compare.compare(a, b, ref, names=("epric", "CharLib", "shipped"), loaded=(A, B, C))
    pts = common_points(res)
    png = md.with_suffix(".png")
    histograms(pts, png, f"SG13G2 {corner}, {len(run['cells'])} cells, same grids: "
                         f"{len(pts['a_vs_b'])} delay+transition points common to all three")
    # direct ngspice at every >5 % disagreement
    dis = disagreements(res, A)
    print(f"[peer-report] {len(dis)} tables with epric vs CharLib beyond {100 * DISAGREE:g} %; "
          f"running them in ngspice", file=sys.stderr)
    arb = arbiter.arbitrate(dis, Corner.get(corner), Path("build/peer/arbiter") / corner, workers) if dis else []
    for q in arb:
        key = (q["cell"], q["pin"], q["related_pin"], q["when"])
        i, j = q["at"]
        q["epric"] = float(A["arcs"][key][q["table"]][2][i, j])
        q["charlib"] = float(B["arcs"][key][q["table"]][2][i, j])
        tab = C["arcs"].get(key, {}).get(q["table"])
        same = tab is not None and np.allclose(tab[0], A["arcs"][key][q["table"]][0]) and \
            np.allclose(tab[1], A["arcs"][key][q["table"]][1])
        q["shipped"] = float(tab[2][i, j]) if same else None
        q["kit_vs_real"] = q["shipped"] / q["real"] - 1 if q["shipped"] else None
        q["err_epric"] = q["epric"] / q["real"] - 1
        q["err_charlib"] = q["charlib"] / q["real"] - 1
        q["err_charlib_vs_ramp"] = q["charlib"] / q["ramp"] - 1
        q["err_epric_vs_ramp"] = q["epric"] / q["ramp"] - 1
        q["closer"] = "epric" if abs(q["err_epric"]) < abs(q["err_charlib"]) else "CharLib"
    out = {"corner": corner, "run": run, "files": res["files"],
           "summary": {tag: compare.summary({"points": pts[tag]}) for tag, _ in PAIRS},
           "summary_all": {tag: compare.summary(res["pairs"][tag]) for tag, _ in PAIRS},
           "per_cell": per_cell(pts),
           "tables": {"a_vs_b": [{k: r[k] for k in ("cell", "pin", "related_pin", "when", "table", "median",
                                                     "bias", "worst", "worst_at")}
                                  for r in res["pairs"]["a_vs_b"]["tables"]]},
           "caps": {tag: res["pairs"][tag]["caps"] for tag, _ in PAIRS},
           "only": {tag: {"a": res["pairs"][tag]["only_a"], "b": res["pairs"][tag]["only_b"],
                          "notes": res["pairs"][tag]["notes"]} for tag, _ in PAIRS},
           "arbiter": arb}
    atomic_write(md.with_suffix(".json"), json.dumps(out, indent=1))
    render(out, md, png)
    return out


def render(o: dict, md: Path, png: Path) -> None:
    run, L = o["run"], []
    cl, ep = run.get("charlib", {}), run["epric"]
    L += [f"# CharLib as a peer: epric vs CharLib vs the kit's tables ({o['corner']})", "",
          "Generated by `make peer` (CharLib 1.0.0 + PySpice 1.5 from PyPI, our patches in "
          "`peer/patches/`, README \"CharLib peer\") and `make peer-report` "
          "(`epric compare` + direct ngspice runs, `epric/arbiter.py`). Same kit netlist "
          "(`sg13g2_stdcell.spice`), models (`cornerMOSlv.lib` tt), `.spiceinit`, per-cell index grids "
          "(the shipped file's) and thresholds (50 % delay, 20-80 % transition) for both tools; "
          "CharLib's linear ramp gets index/0.6 so that its 20-80 % time is the index, and the index "
          "is written back.", "",
          f"Cells: {', '.join(run['cells'])}.", "",
          "## Cost, run one after the other on this machine", "",
          f"os.cpu_count() = {run.get('cpu_count')}; each tool used its own parallelism "
          f"(CharLib `--multithreaded`: one process per cell; epric: one ngspice pool).", "",
          "| tool | wall | ngspice simulations |", "|---|---:|---|"]
    if cl:
        L.append(f"| CharLib{' --multithreaded' if cl.get('multithreaded') else ''} | {cl['wall_s']:.0f} s | "
                 f"{cl['sims']} runs ({cl['delay_sims']} transient, one output edge each; "
                 f"{cl['cap_sims']} AC for pin capacitance) |")
    pool = (f" (its ngspice pool {ep['pool_wall_s']:.0f} s, {ep['ngspice_cpu_s']:.0f} s CPU; the rest "
            "tunes the corner's 7 input edges, once, cached)") if "pool_wall_s" in ep else ""
    L.append(f"| epric char --force | {ep['wall_s']:.0f} s{pool} | {ep['transients']} transients "
             f"(each input rises and falls: two output edges per transient) in {ep['decks']} ngspice processes |")
    if cl:
        L += ["", f"Wall-time ratio CharLib / epric: **{cl['wall_s'] / ep['wall_s']:.1f}x**. CharLib's wall time is "
              "bounded by its slowest cell (mux2_1: one process per cell); epric balances all points of all "
              "cells over one pool."]
    L += ["", "## Relative differences, every delay and transition point", "",
          f"![histograms]({png.name})", "",
          "Over the points present in all three libraries (the default timing groups; CharLib writes no "
          "`when` groups, so epric's state-dependent groups are compared with the shipped file only, "
          "in `epric compare`'s full output). (A - B) / B:", "",
          "| pair | kind | points | median abs | bias (median) | 95th pct abs | worst |", "|---|---|---:|---:|---:|---:|---:|"]
    for tag, label in PAIRS:
        for kind, s in o["summary"][tag].items():
            L.append(f"| {label} | {kind} | {s['n']} | {_pct(s['median_abs'])} | {_pct(s['bias'], True)} | "
                     f"{_pct(s['p95_abs'])} | {_pct(s['worst'], True)} |")
    L += ["", "### Per-cell medians of |d| (bias in brackets)", "",
          "| cell | delay: epric-CharLib | epric-shipped | CharLib-shipped | transition: epric-CharLib | epric-shipped | CharLib-shipped |",
          "|---|---:|---:|---:|---:|---:|---:|"]
    for c, d in sorted(o["per_cell"].items()):
        cells = []
        for kind in ("delay", "transition"):
            for tag, _ in PAIRS:
                v = d.get(f"{tag}|{kind}")
                cells.append(f"{_pct(v['median_abs'])} ({_pct(v['bias'], True)})" if v else "-")
        L.append(f"| {c} | " + " | ".join(cells) + " |")
    L += ["", "### Input pin capacitance", "", "| cell | pin | epric | CharLib | shipped |", "|---|---|---:|---:|---:|"]
    cref = {(c["cell"], c["pin"]): c for c in o["caps"]["a_vs_ref"]}
    for c in o["caps"]["a_vs_b"]:
        r = cref.get((c["cell"], c["pin"]))
        L.append(f"| {c['cell']} | {c['pin']} | {c['a'] * 1e15:.3f} fF | {c['b'] * 1e15:.3f} fF "
                 f"({100 * c['rel']:+.1f} %) | " + (f"{r['b'] * 1e15:.3f} fF |" if r else "- |"))
    L += ["", "CharLib measures input capacitance from an AC sweep of the whole cell at DC bias (one number "
          "per pin, no rise/fall split); epric integrates the charge of each input edge up to 80 % "
          "(rise/fall, averaged over side-input states).", ""]
    L += ["## Arcs present in one library only", ""]
    oo = o["only"]["a_vs_b"]
    L.append(f"- only in epric ({len(oo['a'])}): " + ("; ".join(oo["a"]) if oo["a"] else "none"))
    L.append(f"- only in CharLib ({len(oo['b'])}): " + ("; ".join(oo["b"]) if oo["b"] else "none"))
    if oo["notes"]:
        L.append(f"- matched without timing_sense ({len(oo['notes'])} groups): CharLib writes none; "
                 "epric's sense was taken.")
    L += ["", f"## Where epric and CharLib differ by more than {100 * DISAGREE:g} %: direct ngspice", ""]
    arb = o["arbiter"]
    if not arb:
        L.append("No table differs by more than 5 % at any point.")
    else:
        ne = sum(q["closer"] == "epric" for q in arb)
        withkit = [q for q in arb if q.get("shipped")]
        nk = sum(abs(q["epric"] / q["shipped"] - 1) < abs(q["charlib"] / q["shipped"] - 1) for q in withkit)
        kit_real = [abs(q["kit_vs_real"]) for q in withkit]
        ramp_ok = sum(abs(q["err_charlib_vs_ramp"]) <= 0.02 for q in arb)
        L += [f"{len(arb)} tables (of {len(o['tables']['a_vs_b'])}) have a point beyond 5 %; each table's worst "
              "point was run directly. **real** = the cell driven by a kit inverter (inv_1; inv_8 where "
              "inv_1 cannot be that fast) whose input is a linear ramp, with the extra input-net "
              "capacitance tuned until the measured 20-80 % input transition brackets the index "
              "within 3 % (value interpolated at the index), worst over the arc's side-input states "
              "(a default group's claim); **ramp** = the same deck with CharLib's linear 0-100 % ramp "
              "of index/0.6 on the input. Errors against **real**.", "",
              "Since MEAS_VERSION 6 epric's own input edge is made the same way (a kit inverter with "
              "a tuned load, `epric/waveform.py`), so **real** is not independent of epric. The "
              "independent reference is the kit's own table (**kit**, the shipped typ 1.20 V file at "
              "the same point)" + (f": it lies within {100 * float(np.median(kit_real)):.1f} % of "
                                  f"**real** (median; worst {100 * max(kit_real):.1f} %, rows where the "
                                  "kit's default group holds one state, see below)." if kit_real else "."),
              "",
              f"Closer to the real-driver run: **epric {ne}**, CharLib {len(arb) - ne} of {len(arb)}; "
              f"closer to the kit's table: epric {nk}, CharLib {len(withkit) - nk} of {len(withkit)}. "
              f"CharLib within 2 % of the linear-ramp run: {ramp_ok} of {len(arb)} (its numbers are "
              "what its stimulus gives; the gap is the stimulus).", "",
              ]
        def note(q):
            worst = max((x for x in q["states"] if x["kind"] == "real"), key=lambda x: x["value"])["state"]
            a, b = nearest_state(q, q["charlib"]), nearest_state(q, q.get("shipped"))
            a = "" if a == worst else a
            b = "" if b == worst else b
            return " / ".join([a or "-", b or "-"]) if (a or b) else ""

        nstate = sum(bool(note(q)) for q in arb)
        L += [f"In {nstate} of these rows CharLib's or the kit's value is that of one side-input state "
              "that is not the worst (last column; xor2, mux2): a default group holding one state, not "
              "a simulation difference. epric's default group is, as documented, the point-wise worst "
              "over the states (each state also has its own `when` group).", "",
              "| cell | arc | table | index_1, index_2 | epric | CharLib | real | ramp | kit | epric err | CharLib err | kit vs real | closer | CharLib / kit = one state |",
              "|---|---|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|"]
        for q in sorted(arb, key=lambda q: -abs(q["d_table"])):
            kitv = "-" if q.get("shipped") is None else f"{q['shipped'] * 1e9:.4g}"
            L.append(f"| {q['cell']} | {q['related_pin']}->{q['pin']} | {q['table']} | "
                     f"{q['slew'] * 1e9:.4g} ns, {q['load'] * 1e12:.4g} pF | {q['epric'] * 1e9:.4g} | "
                     f"{q['charlib'] * 1e9:.4g} | {q['real'] * 1e9:.4g} | {q['ramp'] * 1e9:.4g} | "
                     f"{kitv} | "
                     f"{_pct(q['err_epric'], True)} | {_pct(q['err_charlib'], True)} | {_pct(q.get('kit_vs_real'), True)} | "
                     f"{q['closer']} | {note(q)} |")
        L += ["", "(values in ns)"]
    L.append("")
    atomic_write(md, "\n".join(L))
    print(f"[peer-report] wrote {md}, {png}", file=sys.stderr)


def rerender(md: Path) -> None:
    o = json.loads(md.with_suffix(".json").read_text())
    render(o, md, md.with_suffix(".png"))
