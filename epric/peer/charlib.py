"""CharLib (PyPI `charlib` 1.0.0) as a peer characteriser on the same cells, netlist, models,
.spiceinit, grids and thresholds as `epric char` (issue 7).

What a careful user has to do to make CharLib give comparable tables on this kit (measured, see
README "CharLib peer" and ../shared/KIT-FACTS.md):
- PySpice 1.5 from PyPI drops `.meas` results and treats ngspice's gmin-stepping "Note:" lines as
  errors: two small patches of ours (peer/patches/pyspice-*.patch), applied at install time;
- CharLib maps side inputs with an order taken from a Python set, and copies the test vectors of
  a "registered" function (ordered a, b, c) onto a cell's own pins: patched
  (peer/patches/charlib-operands.patch) to derive vectors from the cell's own truth table;
- ngspice's shared library reads `.spiceinit` from the working directory: CharLib runs in a folder
  holding the kit's `.spiceinit` (+ num_threads=1, as ours);
- CharLib drives a 0-100 % linear ramp lasting the index value, the kit's index_1 is a 20-80 %
  transition: it gets index/0.6 and the original index is written back (`fix_lib`);
- its functions need `!` bracketed (`(!S)`), one load/slew grid per cell, upper-cased cell names
  (mapped back), `rise/fall_capacitance : 0` (dropped), `capacitive_load_unit : "1pF"` (a simple
  attribute; rewritten as Liberty's complex `(1,pf)`), `bus_naming_style "%s[%d]"`.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from epric import EpricError

from epric import kit

from epric.char import logic

RAMP = 0.6   # a linear 0-100 % ramp of length T has a 20-80 % transition of 0.6 T
PEER_DIR = Path("build/peer")
LIBNAME = "sg13g2_charlib_{corner}"


def charlib_function(ins: list, out: str, tt: dict) -> str:
    """`Y=...` in CharLib's syntax from our truth table: & | and a bracketed (!X)."""
    expr = logic.sop(ins, tt)
    if expr in ("0", "1"):
        raise EpricError(f"output {out} is constant; CharLib cannot characterise it")
    expr = expr.replace("*", "&").replace("+", "|")
    expr = re.sub(r"!(\w+)", r"(!\1)", expr)
    return f"{out}={expr}"


def cell_setup(cell: str, corner: str = "tt") -> dict:
    """One CharLib cell entry: pins, function, and the per-cell grid of our run (slews /0.6)."""
    sub = kit.get_cell(cell)
    ins, out, tt = logic.truth_table(sub)
    info = kit.shipped_info(corner)
    i1, i2, _maxcap = kit.cell_grid(info, cell, out)
    return {"inputs": list(ins), "outputs": [out], "functions": [charlib_function(ins, out, tt)],
            "slews": [round(x / RAMP, 9) for x in i1], "loads": [float(x) for x in i2],
            "_index_1": [float(x) for x in i1]}


def write_config(cells: list, corner: str, out: Path) -> Path:
    """build/peer/config/<corner>/charlib.yml and the run folder with the kit's .spiceinit."""
    import yaml
    _proc, vdd, temp = kit.parse_label(corner)
    section, _lib, _, _ = kit.corner_info(corner)
    out = Path(out)
    cfg_dir = out / "config" / corner
    run_dir = kit.prepare_rundir(out / "run" / corner)
    models = kit.kit_dir() / "libs.tech/ngspice/models/cornerMOSlv.lib"
    entries, index = {}, {}
    for c in cells:
        e = cell_setup(c, corner)
        index[c] = {"index_1": e.pop("_index_1"), "slews": e["slews"]}
        entries[c] = e
    cfg = {"settings": {
        "lib_name": LIBNAME.format(corner=corner),
        "units": {"time": "ns", "voltage": "V", "current": "uA", "capacitance": "pF"},
        "named_nodes": {"vdd": {"name": "VDD", "voltage": vdd}, "vss": {"name": "VSS", "voltage": 0}},
        "logic_thresholds": {"low": 0.2, "high": 0.8, "high_to_low": 0.5, "low_to_high": 0.5},
        "temperature": temp, "nom_voltage": vdd, "nom_temperature": temp,
        "bus_naming_style": "%s[%d]",
        "results_dir": str((out / "charlib" / corner).resolve()),
        "cell_defaults": {"models": [f"{models} {section}"], "netlist": str(kit.stdcell_spice())},
    }, "cells": entries}
    kit.atomic_write(cfg_dir / "charlib.yml", yaml.safe_dump(cfg, sort_keys=False))
    kit.atomic_write(cfg_dir / "index.json", json.dumps(index, indent=1))
    return cfg_dir


def fix_lib(raw: Path, index_json: Path, cells: list, dst: Path) -> dict:
    """CharLib's Liberty -> comparable Liberty: kit cell names, original index_1 (the 20-80 %
    transition) written back in every table and template, one template name per grid (CharLib
    writes two `delay_template_7x7` with different index_2 when cells' load grids differ), the
    zero rise/fall_capacitance lines dropped, capacitive_load_unit as Liberty's complex
    attribute.  Every index_1 must be exactly the slews we fed, or this stops."""
    raw = Path(raw)
    lines = raw.read_text().splitlines()
    index = json.loads(Path(index_json).read_text())
    names = {c.upper(): c for c in cells}

    def restore(fed_text, cell_list, where):
        fed = [float(x) for x in fed_text.split(",")]
        for c in cell_list:
            want = index[c]["slews"]
            if len(fed) != len(want) or any(abs(a - b) > 1e-9 * max(1, b) for a, b in zip(fed, want)):
                raise EpricError(f"{raw}: {where}: index_1 {fed} is not the fed slews {want}")
        return ", ".join(f"{x:g}" for x in index[cell_list[0]]["index_1"])

    # templates: name -> [(index_2 text, new name)]
    templates, k = {}, 0
    for n, ln in enumerate(lines):
        m = re.match(r"\s*lu_table_template \((\w+)\)", ln)
        if m:
            i2 = next(re.search(r'index_2 \("([^"]*)"\)', x).group(1) for x in lines[n:n + 6] if "index_2" in x)
            k += 1
            templates.setdefault(m.group(1), []).append((i2, f"{m.group(1)}_g{k}"))
    out, cell, n_idx, tmpl_seen = [], None, 0, {}
    for n, ln in enumerate(lines):
        m = re.match(r"(\s*)/\* (\w+) \*/$", ln)
        if m and m.group(2) in names:
            ln = f"{m.group(1)}/* {names[m.group(2)]} */"
        m = re.match(r"(\s*)cell \((\w+)\)", ln)
        if m:
            if m.group(2) not in names:
                raise EpricError(f"{raw}: cell {m.group(2)} was not asked for")
            cell = names[m.group(2)]
            ln = f"{m.group(1)}cell ({cell}) {{"
        m = re.match(r"(\s*)lu_table_template \((\w+)\) \{", ln)
        if m:
            j = tmpl_seen[m.group(2)] = tmpl_seen.get(m.group(2), -1) + 1
            ln = f"{m.group(1)}lu_table_template ({templates[m.group(2)][j][1]}) {{"
        m = re.match(r"(\s*)(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{", ln)
        if m:
            i2 = next(re.search(r'index_2 \("([^"]*)"\)', x).group(1) for x in lines[n:n + 4] if "index_2" in x)
            new = [t for g, t in templates.get(m.group(3), []) if g == i2]
            if len(new) != 1:
                raise EpricError(f"{raw}: cell {cell} {m.group(2)}: no template {m.group(3)} with index_2 {i2}")
            ln = f"{m.group(1)}{m.group(2)} ({new[0]}) {{"
        m = re.match(r"(\s*)index_1 \(\"([^\"]*)\"\);", ln)
        if m:
            if cell is None:   # a template: shared by the cells, all fed the same slews
                ln = f'{m.group(1)}index_1 ("{restore(m.group(2), cells, "template")}");'
            else:
                ln = f'{m.group(1)}index_1 ("{restore(m.group(2), [cell], f"cell {cell}")}");'
                n_idx += 1
        if re.match(r"\s*(rise|fall)_capacitance : 0(\.0+)?;", ln):
            continue
        m = re.match(r'(\s*)capacitive_load_unit : "1pF";', ln)
        if m:   # CharLib writes a simple attribute; Liberty's is complex: (1,pf)
            ln = f"{m.group(1)}capacitive_load_unit (1,pf);"
        out.append(ln)
    kit.atomic_write(dst, "\n".join(out) + "\n")
    return {"tables_reindexed": n_idx, "templates": k}


def venv_python(venv: Path) -> Path:
    return Path(venv) / "bin" / "python"


def run_charlib(cfg_dir: Path, run_dir: Path, venv: Path, log: Path, multithreaded=True) -> dict:
    """Run CharLib (its own venv) in the folder with the .spiceinit; wall time and sim counts."""
    exe = (Path(venv) / "bin" / "charlib").absolute()
    if not exe.is_file():
        raise EpricError(f"{exe} missing: run `make peer-install` first")
    cmd = [str(exe), "run", str(Path(cfg_dir).resolve())] + (["--multithreaded"] if multithreaded else [])
    print(f"[peer] {' '.join(cmd)} (cwd {run_dir}); log {log}", file=sys.stderr)
    t0 = time.time()
    n_delay = n_cap = 0
    log.parent.mkdir(parents=True, exist_ok=True)
    with open(log, "w") as f:
        p = subprocess.Popen(cmd, cwd=run_dir, env=kit.sim_env(), stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
        for ln in p.stdout:
            f.write(ln)
            if ln.startswith("Running delay"):
                n_delay += 1
                if n_delay % 100 == 0:
                    print(f"[peer] CharLib: {n_delay} delay simulations, {time.time() - t0:.0f} s",
                          file=sys.stderr)
            elif ln.startswith("Running input_capacitance"):
                n_cap += 1
        rc = p.wait()
    wall = time.time() - t0
    if rc != 0:
        raise EpricError(f"CharLib failed (exit {rc}); see {log}")
    return {"wall_s": wall, "delay_sims": n_delay, "cap_sims": n_cap, "sims": n_delay + n_cap,
            "multithreaded": multithreaded}


def run_epric(cells: list, corner: str, out: Path, log: Path) -> dict:
    """`epric char --force` on the same cells into its own folder: wall time and sim counts."""
    cmd = [sys.executable, "-m", "epric.cli", "char", "--cells", ",".join(cells), "--corner", corner,
           "--out", str(out), "--merge", "--force"]
    print(f"[peer] {' '.join(cmd)}", file=sys.stderr)
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT)
    wall = time.time() - t0
    text = Path(log).read_text()
    if rc != 0:
        raise EpricError(f"epric char failed (exit {rc}); see {log}")
    m = re.search(r"(\d+) points, (\d+) decks", text)
    if not m:
        raise EpricError(f"{log}: no 'N points, M decks' summary line")
    return {"wall_s": wall, "transients": int(m.group(1)), "decks": int(m.group(2)), **pool_stats(text)}


def pool_stats(text: str) -> dict:
    """The ngspice pool's own wall and CPU from `epric char`'s summary line."""
    m = re.search(r"wall ([\d.]+) s \(pool ([\d.]+) s on (\d+) workers\), ngspice CPU ([\d.]+) s", text)
    return {"pool_wall_s": float(m.group(2)), "workers": int(m.group(3)),
            "ngspice_cpu_s": float(m.group(4))} if m else {}


def peer(cells: list, corner: str, venv: Path, out: Path = PEER_DIR, multithreaded=True,
         skip_charlib=False) -> dict:
    """Config, CharLib run, fixed Liberty, then epric on the same cells; build/peer/run_<c>.json."""
    out = Path(out)
    cfg_dir = write_config(cells, corner, out)
    run_dir = out / "run" / corner
    runinfo_path = out / f"run_{corner}.json"
    info = json.loads(runinfo_path.read_text()) if runinfo_path.exists() else {}
    info.update({"corner": corner, "cells": cells, "cpu_count": os.cpu_count()})
    if not skip_charlib:
        info["charlib"] = run_charlib(cfg_dir, run_dir, venv, out / f"charlib_{corner}.log", multithreaded)
        kit.atomic_write(runinfo_path, json.dumps(info, indent=1))
    raw = out / "charlib" / corner / f"{LIBNAME.format(corner=corner)}.lib"
    if not raw.is_file():
        raise EpricError(f"{raw} missing: CharLib wrote no library")
    fixed = out / f"{LIBNAME.format(corner=corner)}.lib"
    info["fix"] = fix_lib(raw, cfg_dir / "index.json", cells, fixed)
    info["epric"] = run_epric(cells, corner, out / "epric", out / f"epric_{corner}.log")
    kit.atomic_write(runinfo_path, json.dumps(info, indent=1))
    print(f"[peer] CharLib {info.get('charlib', {}).get('wall_s', float('nan')):.0f} s, "
          f"epric {info['epric']['wall_s']:.0f} s; {fixed}", file=sys.stderr)
    return info
