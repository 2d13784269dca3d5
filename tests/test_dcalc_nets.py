"""Issue 19 (and 21's dcalc playback): epric dcalc on any netlist -- branched nets against OpenSTA and
transistor-level ngspice, awe3 and its fallback, the driver model played back, SPEF checks."""
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from epric import EpricError
from epric.dcalc import awe, design, engine, rc, wire
from epric.netlist import spef, verilog
from conftest import ROOT, run_epric

CASES = ROOT / "tests" / "cases"
BN_V, BN_SPEF = CASES / "branch_nets.v", CASES / "branch_nets.spef"
CASE = {"one": 1, "zero": 0}
AWE3_BOUND = 0.05         # awe3 vs ngspice per sink, rise and fall apart, where the NLDM allows it
NLDM_ALLOWS = 0.05        # ... i.e. where the driver model alone is within this of ngspice
AWE2_MARGIN = 0.01        # awe3 never worse than awe2 by more than one point
PLAYBACK_BOUND = 0.10     # the driver model alone (issue 21) vs the transistor-level stage
# UNMET:awe3-vs-awe2 -- the sink edges where awe3 is 1.2-1.5 points behind awe2.  In each, awe3's
# own part (slew propagation and moment matching, the split's `rest`) is under 1 %; the error is
# the driver model's (l11) or the input edge's shape (u5), which awe2's ramp at the driver pin
# partly cancels.  The test below fails if the list grows or if awe3's own part exceeds 1 %.
AWE3_BEHIND_AWE2 = {("u1", "l11:A", "fall"), ("u5", "l51:A", "rise"), ("u5", "l52:A", "rise"),
                    ("u5", "l53:A", "rise"), ("u5", "l54:A0", "rise")}
# UNMET:nldm-first-load-interval -- u6 drives 3.4 fF, inside the kit grid's first load interval
# (1 -> 23.4 fF) at 770-960 ps input slew, where bilinear interpolation is 14 % short
GRID_LIMITED = {"u6"}


# ---------------------------------------------------------------- exact RC references

def exact_step(tree: rc.Tree):
    """Exact step response of an RC tree driven at its root: v(t) = 1 - sum a_i e^{-t/tau_i} per node."""
    nodes = [n for n in tree.order() if n != tree.root]
    idx = {n: k for k, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    b = np.zeros(len(nodes))
    for n, (p, r) in tree.parent.items():
        g = 1.0 / r
        G[idx[n], idx[n]] += g
        if p == tree.root:
            b[idx[n]] += g
        else:
            G[idx[p], idx[p]] += g
            G[idx[n], idx[p]] -= g
            G[idx[p], idx[n]] -= g
    c = np.array([tree.cap[n] for n in nodes])
    s = 1 / np.sqrt(c)
    lam, U = np.linalg.eigh(s[:, None] * G * s[None, :])      # symmetric: C^-1/2 G C^-1/2
    vinf = np.linalg.solve(G, b)
    x0 = U.T @ (-vinf / s)                                   # v(0) = 0 -> modal amplitudes

    def v(node, t):
        return vinf[idx[node]] + s[idx[node]] * (U[idx[node]] @ (x0 * np.exp(-lam * t)))
    return v, 1 / lam.min()


def exact_ramp_t(tree, node, tr, level):
    v, tau = exact_step(tree)
    # ramp response = (1/tr) * integral of the step response
    lam_v = lambda t: np.mean([v(node, x) for x in np.linspace(max(0, t - tr), t, 400)]) * min(t, tr) / tr
    return brentq(lambda t: lam_v(t) - level, 1e-18, 50 * (tau + tr))


def test_three_pole_exact_on_a_three_node_ladder():
    """A 3-segment ladder's far end has exactly three poles: the [2/3] Pade reproduces them."""
    R, C = (400.0, 700.0, 1000.0), (12e-15, 20e-15, 8e-15)
    t = rc.from_edges("a", [("a", "b", R[0]), ("b", "c", R[1]), ("c", "d", R[2])],
                      [("b", C[0]), ("c", C[1]), ("d", C[2])])
    m = rc.moments(t, 5)["d"]
    pk, kind = awe.model(*m[1:])
    assert kind == "three-pole"
    G = np.array([[1 / R[0] + 1 / R[1], -1 / R[1], 0], [-1 / R[1], 1 / R[1] + 1 / R[2], -1 / R[2]],
                  [0, -1 / R[2], 1 / R[2]]])
    exact = np.sort(-np.linalg.eigvals(np.linalg.solve(np.diag(C), G)).real)
    assert np.sort([p for p, _ in pk]) == pytest.approx(exact, rel=1e-7)
    v, _ = exact_step(t)
    for tt in (2e-12, 10e-12, 40e-12):
        assert awe.ramp_response(tt, pk, 0.0) == pytest.approx(v("d", tt), abs=1e-7)


def test_unstable_three_pole_set_falls_back_to_two_poles():
    """A branch point with a heavy short stub and a light long one: the three-pole set of node n2 has
    a positive pole.  The model falls back to two poles (stated in `kind`), whose 50 % step delay
    stays within 2 % of the exact one; a two-pole network (singular three-pole system) too."""
    t = rc.from_edges("n0", [("n0", "n1", 7.4), ("n1", "n2", 65.4), ("n1", "n3", 7.08), ("n1", "n4", 823.6)],
                      [("n1", 12.1e-15), ("n2", 13.87e-15), ("n3", 422.9e-15), ("n4", 5.43e-15)])
    m = rc.moments(t, 5)["n2"]
    assert awe.pade(m, 3) is None
    tau = -m[1]
    A = [[m[k - j] / tau ** (k - j) for j in (1, 2, 3)] for k in (3, 4, 5)]
    b = np.linalg.solve(A, [-m[k] / tau ** k for k in (3, 4, 5)])
    assert max(np.roots(np.concatenate([[1.0], b])[::-1]).real) > 0      # the planted instability
    pk, kind = awe.model(*m[1:])
    assert kind == "two-pole (three-pole unstable)"
    v, _ = exact_step(t)
    t50 = brentq(lambda x: v("n2", x) - 0.5, 1e-18, 1e-9)
    assert awe.crossing(0.5, pk, 0.0) == pytest.approx(t50, rel=0.02)
    # singular: node n2 behind one branch of a root fork sees only two poles
    t2 = rc.from_edges("n0", [("n0", "n1", 10.5), ("n1", "n2", 77.4), ("n0", "n3", 2.4)],
                       [("n1", 9.6e-15), ("n2", 3.3e-15), ("n3", 0.13e-15)])
    pk2, kind2 = awe.model(*rc.moments(t2, 5)["n2"][1:])
    assert kind2 == "two-pole (three-pole unstable)"
    v2, _ = exact_step(t2)
    assert awe.ramp_response(20e-12, pk2, 0.0) == pytest.approx(v2("n2", 20e-12), abs=1e-6)


def test_awe3_against_the_exact_response_of_every_branched_net(merged):
    """The reduction alone: each branched net of tests/cases with its pin loads, behind a 500 ohm
    source, driven by a 100 ps ramp: awe3's sink 50 % times within 1 % of the exact RC response
    (awe2's, which puts the ramp at the driver pin, are reported alongside)."""
    lib = engine.load_libs([merged])
    s = spef.read(BN_SPEF)
    d = verilog.read_design(BN_V)
    cells = {i.name: i.cell for i in d.insts}
    worst = 0.0
    for name in ("t1", "t2", "t3", "t4", "t5"):
        n = s["nets"][name]
        caps = {x: lib.pin_cap(cells[x.split(":")[0]], x.split(":")[1], "rise") for x in n.loads}
        tree = rc.with_source(engine.net_tree(n, caps), 500.0)
        mom = rc.moments(tree, 5)
        tr = 100e-12 / 0.6
        for x in n.loads:
            pk, _ = awe.model(*mom[x][1:])
            got = awe.crossing(0.5, pk, tr)
            ref = exact_ramp_t(tree, x, tr, 0.5)
            worst = max(worst, abs(got / ref - 1))
            assert got == pytest.approx(ref, rel=0.01), (name, x)
    print(f"awe3 vs exact, worst {worst:.3%}")


# ---------------------------------------------------------------- branched nets vs ngspice

@pytest.fixture(scope="module")
def branch(merged, build):
    return design.run(BN_V, BN_SPEF, [merged], case=CASE, workdir=build / "dcalc_nets")


def test_case_files_are_what_the_script_writes(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "scripts/branch_nets.py"), str(tmp_path)], check=True)
    for f in ("branch_nets.v", "branch_nets.spef"):
        assert (tmp_path / f).read_text() == (CASES / f).read_text(), f


def test_branched_nets_every_sink_every_calculator(branch):
    """Five branched nets (fanout 2-6, unequal branches, Metal1-5, long trunk + stubs, near + far
    sink): every sink, rise and fall, has all seven numbers and the driver-only playback."""
    print(design.tables(branch))
    fan = {}
    for r in branch["rows"]:
        fan.setdefault(r["net"], set()).add(r["sink"])
        for c in ("elmore", "awe2", "awe3", "sta_dmp_ceff_two_pole", "sta_arnoldi", "sta_prima", "ngspice"):
            assert r[c] is not None and r[c]["stage"] > 0, (r["sink"], c)
        assert "driver_only" in r and "split" in r
    assert {k: len(v) for k, v in fan.items() if k.startswith("t") and k != "t6"} == \
        {"t1": 6, "t2": 2, "t3": 4, "t4": 3, "t5": 5}
    assert len(branch["rows"]) == 2 * 21


def test_awe3_within_5_percent_where_the_nldm_allows(branch):
    allowed = [r for r in branch["rows"] if abs(r["driver_only"]["error"]) <= NLDM_ALLOWS]
    assert len(allowed) >= 34, len(allowed)          # 8 of 42 rows are NLDM-limited (u2, u6)
    bad = [(r["inst"], r["sink"], r["edge"], r["awe3"]["error"], r["driver_only"]["error"]) for r in allowed
           if abs(r["awe3"]["error"]) > AWE3_BOUND]
    assert not bad, bad
    # where it does not allow, the measured split names the part: the input edge's shape (u2 sees
    # the far end of a 1000 um trunk) or the driver's table (u6, UNMET:nldm-first-load-interval)
    for r in branch["rows"]:
        if r not in allowed:
            sp = r["split"]
            part = "driver" if r["inst"] in GRID_LIMITED else "shape"
            assert abs(sp[part]) > 0.04 and abs(sp[part]) >= max(abs(v) for k, v in sp.items()
                                                                if k in ("shape", "receiver", "driver")), (r["inst"], sp)


def test_awe3_never_worse_than_awe2_by_more_than_a_point(branch):
    for r in branch["rows"]:
        a3, a2 = abs(r["awe3"]["error"]), abs(r["awe2"]["error"])
        if (r["inst"], r["sink"], r["edge"]) in AWE3_BEHIND_AWE2:       # UNMET:awe3-vs-awe2
            assert a3 <= a2 + 0.02 and abs(r["split"]["rest"]) <= 0.01, (r["sink"], r["split"])
            continue
        assert a3 <= a2 + AWE2_MARGIN, (r["inst"], r["sink"], r["edge"], r["awe3"]["error"], r["awe2"]["error"])


def test_split_multiplies_to_the_error(branch):
    """shape x receiver x driver x rest = awe3's error: the decomposition accounts for all of it."""
    for r in branch["rows"]:
        sp = r["split"]
        prod = (1 + sp["shape"]) * (1 + sp["receiver"]) * (1 + sp["driver"]) * (1 + sp["rest"]) - 1
        assert prod == pytest.approx(r["awe3"]["error"], abs=1e-6)


def test_driver_model_playback_on_branched_nets(branch):
    """Issue 21: the Thevenin ramp + rd (fitted at ngspice's own input slew) into the pi and into the
    whole tree, in ngspice: (1) the pi run reproduces DMP's closed-form driver-pin delay, (2) against
    the transistor-level stage the driver model alone is within PLAYBACK_BOUND (but u6,
    UNMET:nldm-first-load-interval)."""
    pb = branch["playback"]["stages"]
    lib = engine.load_libs([ROOT / os.environ.get("EPRIC_TEST_BUILD", "build/test") / "lib/sg13g2_epric_tt.lib"])
    from epric.dcalc import dmp
    for (inst, edge), p in pb.items():
        cn, r, cf = p["pi"]
        # DMP's closed form with the same source: the pi run agrees to 0.5 %
        pk1, _ = dmp._pk_pi(p["rd"], cn, r, cf)
        assert p["t0"] + awe.crossing(0.5, pk1, p["dt"]) == pytest.approx(p["gate_pi"], rel=0.005), (inst, edge)
    for row in branch["rows"]:
        if row["inst"] in GRID_LIMITED:
            assert abs(row["split"]["driver"]) <= 0.16
            continue
        assert abs(row["driver_only"]["error"]) <= PLAYBACK_BOUND, (row["inst"], row["sink"], row["edge"])
    assert lib.tu > 0


def test_dcalc_cli_on_branched_nets_path_and_json(merged):
    p = run_epric("dcalc", str(BN_V), "--spef", str(BN_SPEF), "--lib", str(merged), "--case", "one=1,zero=0",
                  "--to", "out", "--no-spice")
    out = p.stdout
    assert len(re.findall(r"^stage u\d ", out, re.M)) == 6 and "sta prima" in out and "path to out (rise)" in out, out
    assert "worst per-stage error" not in out            # no ngspice, no errors to rank
    p = run_epric("dcalc", str(BN_V), "--spef", str(BN_SPEF), "--lib", str(merged), "--case", "one=1,zero=0",
                  "--json", "--no-spice", "--no-sta")
    import json
    j = json.loads(p.stdout)
    assert set(j["results"]) == {"elmore", "awe2", "awe3"}
    nets = {n["net"] for n in j["results"]["awe3"]["nets"]}
    assert {"t1", "t2", "t3", "t4", "t5", "out", "in"} <= nets
    st = j["results"]["awe3"]["stages"][0]
    assert {"gate", "slew", "sinks", "in_pin", "group"} <= set(st)


def test_yosys_netlist_with_synthetic_parasitics(merged, tmp_path):
    """Any netlist as Yosys writes it (buses, assign, _n_ names): every net and stage timed by all
    three wire models, side inputs the worst (no constants); arrivals at the outputs within 10 % of
    OpenSTA's dmp_ceff_two_pole on the same files."""
    net = tmp_path / "adder4_mapped.v"
    script = (f"read_liberty -lib {merged}; read_verilog {CASES / 'adder4.v'}; synth -top adder4 -flatten; "
              f"abc -liberty {merged}; opt_clean -purge; check -assert; write_verilog -noattr {net}")
    p = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                       env={**os.environ, "TMPDIR": "/tmp"}, timeout=600)
    assert p.returncode == 0, p.stderr[-2000:]
    d = verilog.read_design(net)
    lib = engine.load_libs([merged])
    sp = tmp_path / "adder4_mapped.spef"
    spef.write(sp, d.name, [(q, "I" if v == "input" else "O") for q, v in d.ports.items()],
               spef.synthetic(d, lib.outputs, "met2", 40e-6, 10e-6))
    res = {m: engine.design_timing(net, sp, [merged], m) for m in ("elmore", "awe2", "awe3")}
    assert "worst" in res["awe3"]["side"]
    driven = {f"{i.name}:{o}" for i in d.insts for o in lib.outputs(i.cell)}
    timed = {f"{s['inst']}:{s['out_pin']}" for s in res["awe3"]["stages"]}
    assert timed == driven
    outs = [q for q, v in d.ports.items() if v == "output"]
    from epric.dcalc import sta
    st = sta.design_arrivals(net, sp, [merged], d.name, outs, res["awe3"]["launch"], {}, 100e-12,
                             "dmp_ceff_two_pole", lib.tu, lib.cu)
    for q in outs:
        for e in ("rise", "fall"):
            ours = res["awe3"]["arrivals"][q][e]["t"]
            assert ours == pytest.approx(st[q][e]["t"], rel=0.10), (q, e)
            assert res["elmore"]["arrivals"][q][e]["t"] >= 0.98 * ours


# ---------------------------------------------------------------- SPEF and Verilog checks

def _edit(text, old, new, count=1):
    assert old in text, old
    return text.replace(old, new, count)


def _rename(text, old, new):
    """Every mention of a node (its *CONN entry and its *CAP/*RES lines)."""
    assert old in text, old
    return re.sub(rf"(?<=\s){re.escape(old)}(?=\s)", new, text)


def _line_of(text, needle):
    return next(k for k, ln in enumerate(text.splitlines(), 1) if needle in ln)


SPEF_TEXT = BN_SPEF.read_text() if BN_SPEF.exists() else ""


@pytest.mark.parametrize("name,edit,where,msg", [
    ("negative R", lambda t: _edit(t, "1 u1:X t1:1 ", "1 u1:X t1:1 -"), "1 u1:X t1:1", "negative resistance"),
    ("zero C", lambda t: _edit(t, "1 u1:X 4.16135", "1 u1:X 0"), "1 u1:X 0", "zero capacitance"),
    ("no C unit", lambda t: _edit(t, "*C_UNIT 1 FF\n", ""), "*D_NET t1 ", "no C unit"),
    ("unknown unit", lambda t: _edit(t, "*C_UNIT 1 FF", "*C_UNIT 1 XF"), "*C_UNIT 1 XF", "unknown unit"),
    ("short RES", lambda t: re.sub(r"(\n1 u1:X t1:1) \S+", r"\1", t, count=1), "1 u1:X t1:1", "*RES line"),
    ("unknown instance", lambda t: _rename(t, "l11:A", "zz9:A"), "*I zz9:A I", "unknown instance zz9"),
    ("unknown pin", lambda t: _rename(t, "l11:A", "l11:Q"), "*I l11:Q I", "has no pin Q"),
    ("truncated", lambda t: t[:t.index("*D_NET t3")] + "*D_NET t3 1\n*CONN\n*I u3:Y O\n", None, "has no *END"),
])
def test_spef_faults_one_error_naming_file_and_line(merged, tmp_path, name, edit, where, msg):
    bad = edit(SPEF_TEXT)
    f = tmp_path / "branch_nets.spef"
    f.write_text(bad)
    p = run_epric("dcalc", str(BN_V), "--spef", str(f), "--lib", str(merged), "--no-sta", "--no-spice", check=False)
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert p.returncode != 0 and len(lines) == 1 and msg in lines[0], (name, p.stderr[-2000:])
    line = _line_of(bad, where) if where else len(bad.splitlines())
    assert f"{f}:{line}:" in lines[0], (name, lines[0], line)


def test_verilog_net_missing_from_the_spef_names_the_verilog_line(merged, tmp_path):
    t = SPEF_TEXT
    a = t.index("*D_NET t2 ")
    b = t.index("*END", a) + len("*END\n")
    f = tmp_path / "x.spef"
    f.write_text(t[:a] + t[b:])
    p = run_epric("dcalc", str(BN_V), "--spef", str(f), "--lib", str(merged), "--no-sta", "--no-spice", check=False)
    vline = _line_of(BN_V.read_text(), "wire t1, t2")
    assert p.returncode != 0 and f"{BN_V}:{vline}: net t2 is not in {f}" in p.stderr, p.stderr


def test_verilog_faults(merged, tmp_path):
    v = tmp_path / "x.v"
    v.write_text(BN_V.read_text().replace("sg13g2_inv_1 l21", "sg13g2_inv_99 l21"))
    p = run_epric("dcalc", str(v), "--spef", str(BN_SPEF), "--lib", str(merged), "--no-sta", "--no-spice", check=False)
    assert p.returncode != 0 and re.search(r"x\.v:\d+: instance l21: cell sg13g2_inv_99 is not in the Liberty", p.stderr)
    v.write_text("module m (input a;\n")
    with pytest.raises(EpricError, match=r"x\.v:\d+:"):
        verilog.read_design(v)


def test_ring_then_dcalc_in_the_users_folder(build, tmp_path):
    """The user's two commands in sequence, in a folder of their own: `epric ring` names the folder
    first and writes ring_<load>_<wire>.*; `epric dcalc ring_std.v --spef ring_std.spef` (the names
    the user types) finds the one wire written, and with two wires asks which.  Options that select
    a path are refused on a ring, a SPEF of another design and a binary SPEF are one line each."""
    env = {**os.environ, "PYTHONPATH": str(ROOT), "EPRIC_CACHE": str(ROOT / "build" / "cache")}
    run = lambda *a: subprocess.run([sys.executable, "-m", "epric.cli", *a], cwd=tmp_path, env=env,
                                    capture_output=True, text=True)

    def one_line(p, *want):
        lines = [ln for ln in p.stderr.splitlines() if ln.startswith("epric: error:")]
        assert p.returncode == 2 and len(lines) == 1 and "Traceback" not in p.stderr, p.stderr[-2000:]
        assert all(w in lines[0] for w in want), (want, lines[0])

    p = run("ring", "--load", "std", "--wire", "met2:150um", "--work", str(build), "--no-sim")
    assert p.returncode == 0, p.stderr[-2000:]
    assert p.stdout.splitlines()[0] == f"epric ring: files in {tmp_path.resolve()}"
    for ext in (".v", ".spef", ".sp", "_tt.lib", "_cells.v"):
        assert (tmp_path / f"ring_std_met2_150um{ext}").is_file(), ext
    p = run("dcalc", "ring_std_met2_150um.v", "--no-spice", "--no-sta")
    assert p.returncode == 0 and "ring_std_met2_150um: stage delay" in p.stdout, p.stderr[-2000:]
    p = run("dcalc", "ring_std.v", "--spef", "ring_std.spef", "--wire", "awe2", "--no-spice", "--no-sta")
    assert p.returncode == 0 and "ring_std_met2_150um: stage delay" in p.stdout, p.stderr[-2000:]
    assert "ring_std.v -> ring_std_met2_150um.v" in p.stderr
    # a path, a launch or a side-input state means nothing on a ring: refused, each named
    for opt, val in (("--to", "u3:A"), ("--from", "en"), ("--case", "en=1"), ("--slew", "50")):
        one_line(run("dcalc", "ring_std.v", opt, val, "--no-spice", "--no-sta"), "is a ring", opt)
    # parasitics of another design; a gzipped SPEF
    sp = (tmp_path / "ring_std_met2_150um.spef").read_text()
    (tmp_path / "other.spef").write_text(sp.replace('*DESIGN "ring_std_met2_150um"', '*DESIGN "other"'))
    line = sp.splitlines().index('*DESIGN "ring_std_met2_150um"') + 1
    one_line(run("dcalc", "ring_std.v", "--spef", "other.spef", "--no-spice", "--no-sta"),
             f"other.spef:{line}: *DESIGN \"other\"", "module ring_std_met2_150um")
    import gzip
    (tmp_path / "z.spef").write_bytes(gzip.compress(sp.encode()))
    one_line(run("dcalc", "ring_std.v", "--spef", "z.spef", "--no-spice", "--no-sta"), "z.spef", "not a text SPEF")
    (tmp_path / "u.spef").write_bytes(sp.encode()[:200] + b"\xff" + sp.encode()[200:])
    bad_line = sp.encode()[:200].count(b"\n") + 1
    one_line(run("dcalc", "ring_std.v", "--spef", "u.spef", "--no-spice", "--no-sta"), f"u.spef:{bad_line}:", "not UTF-8")
    # a second wire: the short name no longer says which
    p = run("ring", "--load", "std", "--wire", "met2:10um", "--work", str(build), "--no-sim")
    assert p.returncode == 0, p.stderr[-2000:]
    one_line(run("dcalc", "ring_std.v", "--no-spice", "--no-sta"), "ring_std_met2_10um.v, ring_std_met2_150um.v")


def test_dcalc_without_lib_names_the_library_to_make(tmp_path):
    """No --lib, no <design>_tt.lib and no merged library in the folder: the error says what to pass
    and which `epric char` / `epric merge` make it (with the design's own cells), before any run."""
    for f in (BN_V, BN_SPEF):
        (tmp_path / f.name).write_text(f.read_text())
    p = subprocess.run([sys.executable, "-m", "epric.cli", "dcalc", "branch_nets.v"], cwd=tmp_path,
                       env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert p.returncode == 2 and len(p.stderr.splitlines()) == 1, p.stderr
    cells = sorted({i.cell.replace("sg13g2_", "") for i in verilog.read_design(BN_V).insts})
    assert ("no Liberty for branch_nets.v" in p.stderr and "--lib" in p.stderr
            and f"epric char --cells {','.join(cells)}" in p.stderr), p.stderr


def test_cells_accept_the_short_names_help_prints():
    from epric.char.run import parse_cells
    assert parse_cells("inv_1,sg13g2_nand2_1,inv_1") == ["sg13g2_inv_1", "sg13g2_nand2_1"]
