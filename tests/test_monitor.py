"""Issue 6: ring-oscillator process monitor (refs/000) -- sens, angles, invert, alpha-power fit."""
import json

import numpy as np
import pytest

from epric import EpricError

from epric import kit

from epric import monitor as M
from epric.units import spice_number
from conftest import ROOT, run_epric

FIXTURE = ROOT / "tests/fixtures/paper000_tables.txt"
# Table 2's row names -> Table 1's.  "NMOS/PMOS RICH" in Table 2 are the 4x rings: the text
# (section 2.3) names group 1 as standard + the two RICH rings with angles 4.9, 10.3, 13.9.
T2_TO_T1 = {"NMOS RICH": "NMOS RICH(4 倍)", "PMOS RICH": "PMOS RICH(4 倍)", "標準": "標準",
            "NMOS Gate": "NMOS Passgate", "PMOS Gate": "PMOS Passgate", "容量": "容量",
            "CMOS Gate": "CMOS Passgate"}


def paper_tables():
    return M.paper.read_tables(FIXTURE)


def test_paper_angle_table_recomputed_from_its_sensitivity_table(capsys):
    t1, t2 = paper_tables()
    assert len(t1) == 9 and len(t2) == 7
    names = list(t2)
    vec = np.array([t1[T2_TO_T1[n]] for n in names])
    a = M.angle_matrix(vec)
    with capsys.disabled():
        print("\npaper Table 2 (printed) vs recomputed from Table 1 [deg]")
        for i, n in enumerate(names):
            print(f"  {n:10}" + " ".join(f"{t2[n][m]:6.1f}/{a[i, j]:5.1f}" for j, m in enumerate(names)))
    # assertions are on the computation, not on the paper's numbers
    assert np.allclose(a, a.T)
    assert np.all(np.diag(a) == 0)
    assert np.all((a >= 0) & (a <= 180))
    # invariant to the normalisation of each vector (scale), and a sign flip gives 180 - angle
    b = M.angle_matrix(vec * np.array([[3.0], [0.5], [1], [7], [1], [2], [1]]))
    assert np.allclose(a, b)
    c = vec.copy()
    c[3] *= -1
    cc = M.angle_matrix(c)
    assert np.allclose(cc[3, :3], 180 - a[3, :3]) and cc[3, 3] == 0


def test_angle_known_vectors():
    a = M.angle_matrix([[1, 0, 0], [0, 1, 0], [2, 0, 0], [-1, 0, 0], [1, 1, 0]])
    assert a[0, 1] == pytest.approx(90) and a[0, 2] == pytest.approx(0, abs=1e-6)
    assert a[0, 3] == pytest.approx(180) and a[0, 4] == pytest.approx(45)
    with pytest.raises(EpricError):
        M.angle_matrix([[0, 0, 0], [1, 0, 0]])


def test_solve_square_and_least_squares():
    rng = np.random.default_rng(1)
    K = rng.normal(size=(3, 3))
    x = np.array([0.02, -0.01, 3e-9 * 1e7])
    assert np.allclose(M.solve(K, K @ x), x)
    K4 = np.vstack([K, rng.normal(size=(1, 3))])
    assert np.allclose(M.solve(K4, K4 @ x), x)       # consistent over-determined: exact
    with pytest.raises(EpricError, match="need >= 3"):
        M.solve(K[:2], (K @ x)[:2])


def test_shift_rewrite_of_cells():
    inv = kit.get_cell("sg13g2_inv_1")
    txt = M.shift_subckt(inv)
    assert "VXN0 A g_XN0 {dvn}" in txt and "VXP0 g_XP0 A {dvp}" in txt
    assert "XN0 Y g_XN0 VSS VSS sg13_lv_nmos" in txt and "l={1.3e-07+dl}" in txt
    assert txt.count("{dvn}") == 1 and txt.count("{dvp}") == 1 and txt.count("+dl}") == 2
    assert spice_number("130.00n") == pytest.approx(1.3e-7)
    assert spice_number("1.12u") == pytest.approx(1.12e-6)
    with pytest.raises(EpricError):
        spice_number("abc")


@pytest.mark.parametrize("text,msg", [
    ("ring,freq\nstd,1e9\n", ":1: header"),
    ("ring,freq_hz\nstd,1e9\nnpass\n", ":3: expected"),
    ("ring,freq_hz\nstd,fast\n", ":2: frequency 'fast' of ring std"),
    ("ring,freq_hz\nstd,-3\n", ":2: frequency of ring std must be positive"),
    ("ring,freq_hz\nstd,1e9\nstd,2e9\n", ":3: ring std given twice"),
])
def test_bad_frequency_file(tmp_path, text, msg):
    f = tmp_path / "meas.csv"
    f.write_text(text)
    with pytest.raises(EpricError, match=msg.replace("(", r"\(")):
        M.read_freqs(f)


def test_invert_cli_errors(tmp_path):
    sens = tmp_path / "sens.json"
    M.save_sens(sens, M.Setup(), {ld: {"f0": 1e9, "kp": -0.01, "kn": -0.01, "kl": -0.01, "tmax": 1e-12}
                                  for ld in ("std", "npass", "ppass")})
    meas = tmp_path / "meas.csv"
    meas.write_text("ring,freq_hz\nstd,1e9\nnpass,2e8\n")
    p = run_epric("invert", "--freqs", str(meas), "--sens", str(sens), "--rings", "std,npass,ppass",
                  "--work", str(tmp_path), check=False)
    assert p.returncode == 2 and "ring 'ppass' has no measured frequency" in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
    meas.write_text("ring,freq_hz\nstd,1e9\nnpass,2e8,3\n")
    p = run_epric("invert", "--freqs", str(meas), "--sens", str(sens), "--work", str(tmp_path), check=False)
    assert p.returncode == 2 and f"{meas}:3:" in p.stderr
    p = run_epric("invert", "--freqs", str(meas), "--sens", str(tmp_path / "none.json"), check=False)
    assert p.returncode == 2 and "sensitivity file not found" in p.stderr
    p = run_epric("angles", "--sens", str(sens), "--rings", "std,bogus", check=False)
    assert p.returncode == 2 and "unknown ring(s) bogus" in p.stderr
    meas.write_text("ring,freq_hz\nstd,1e9\nnpass,2e8\n")
    p = run_epric("corner", "--freqs", str(meas), "--sens", str(sens), "--rings", "std,npass,ppass",
                  "--work", str(tmp_path), check=False)
    assert p.returncode == 2 and "ring 'ppass' has no measured frequency" in p.stderr
    assert len(p.stderr.strip().splitlines()) == 1
    p = run_epric("plant", "--sens", str(sens), "--process", "stat", "--out", str(tmp_path / "x.csv"),
                  "--work", str(tmp_path), check=False)
    assert p.returncode == 2 and "--process stat needs --seed" in p.stderr


# ---------------------------------------------------------------------------------------------
# ngspice
ALL = ["std", "npass", "ppass", "nrich", "prich", "moscap", "tgate"]


@pytest.fixture(scope="module")
def sens(build):
    out = build / "monitor" / "sens_tt.json"
    run_epric("sens", "--rings", ",".join(ALL), "--out", str(out), "--work", str(build))
    setup, s, _ = M.load_sens(out)
    return out, setup, s


def test_sensitivities_physics(sens):
    _, setup, s = sens
    std = s["std"]
    assert std["kp"] < 0 and std["kn"] < 0 and std["kl"] < 0
    # a pass gate makes its own device type dominate: 5x the standard ring or more (paper: 12x, 6x)
    assert s["npass"]["kn"] < 5 * std["kn"] and s["npass"]["kp"] > 0
    assert s["ppass"]["kp"] < 5 * std["kp"] and s["ppass"]["kn"] > 0
    # NMOS-rich ring: the PMOS edge dominates the period, and vice versa
    assert abs(s["nrich"]["kp"]) > abs(s["nrich"]["kn"])
    assert abs(s["prich"]["kn"]) > abs(s["prich"]["kp"])
    # the pass rings are several times slower than the standard ring
    assert s["npass"]["f0"] < std["f0"] / 3 and s["ppass"]["f0"] < std["f0"] / 3


def test_central_difference_converged(sens, build):
    """Halving the difference step changes no k by more than 0.5 % (the default is converged)."""
    path, setup, s = sens
    loads = ["std", "npass"]
    rings = M.rings_for(setup, s, loads, build / "monitor" / "rings")
    half = M.Setup(**{**setup.__dict__, "h": {k: v / 2 for k, v in setup.h.items()}})
    s2 = M.sensitivities(rings, {ld: M.Point(1.2) for ld in loads}, half, build / "monitor" / "work",
                         {ld: 1 / s[ld]["f0"] for ld in loads}, label="halfstep")
    for ld in loads:
        assert s2[ld]["f0"] == pytest.approx(s[ld]["f0"], rel=1e-9)   # same deck, same point
        for p in M.PARAMS:
            assert s2[ld][f"k{p}"] == pytest.approx(s[ld][f"k{p}"], rel=5e-3), (ld, p)


def test_angles_and_error_inflation(sens):
    path, setup, s = sens
    p = run_epric("angles", "--sens", str(path))
    assert "npass" in p.stdout and "prich" in p.stdout
    v = lambda ld: [s[ld][f"k{q}"] for q in M.PARAMS]
    a = M.angle_matrix([v(x) for x in ("std", "npass", "ppass", "nrich", "prich")])
    # the pass-gate set opens the angles the paper asks for; the rich set stays narrow
    assert min(a[0, 1], a[0, 2], a[1, 2]) > 30
    assert max(a[0, 3], a[0, 4], a[3, 4]) < 25
    wide = np.abs(list(M.inflation(s, ["std", "npass", "ppass"], setup.d0).values())).max(axis=0)
    small = np.abs(list(M.inflation(s, ["std", "nrich", "prich"], setup.d0).values())).max(axis=0)
    assert np.all(small > 3 * wide), (small, wide)


PLANT = (30.0, -20.0, 4.0)   # mV, mV, nm
HELDOUT_ALPHA = 0.02         # eq. (1) on std outside its sweep (reports/monitor_playback.md)


def test_recovery_of_planted_shift(sens, build, tmp_path):
    path, setup, s = sens
    meas = tmp_path / "meas.csv"
    run_epric("plant", "--sens", str(path), "--rings", ",".join(ALL),
              "--shift", ",".join(f"{x:g}" for x in PLANT), "--out", str(meas), "--work", str(build))
    js = tmp_path / "inv.json"
    p = run_epric("invert", "--freqs", str(meas), "--sens", str(path), "--rings", "std,npass,ppass",
                  "--iter", "3", "--json", str(js), "--work", str(build))
    assert p.stdout.count("round ") == 3
    rounds = json.loads(js.read_text())["rounds"]
    want = np.array([PLANT[0] * 1e-3, PLANT[1] * 1e-3, PLANT[2] * 1e-9])
    e1 = np.array(rounds[0]["x"]) - want
    e3 = np.array(rounds[-1]["x"]) - want
    assert abs(e3[0]) < 2e-3 and abs(e3[1]) < 2e-3 and abs(e3[2]) < 0.5e-9, e3
    # re-linearisation removes the curvature error of round 1
    assert np.linalg.norm(e1 / [1e-3, 1e-3, 1e-9]) > 10 * np.linalg.norm(e3 / [1e-3, 1e-3, 1e-9])
    assert max(abs(r) for r in rounds[-1]["resid"].values()) < 1e-4
    # issue 21 playback: every ring (not only the three solved from) at the estimate against its
    # planted ngspice frequency
    f = M.read_freqs(meas)
    pb = M.playback.estimate_playback(setup, s, [x for x in ALL if x not in ("std", "npass", "ppass")],
                                      rounds[-1]["x"], f, build / "monitor" / "playback")
    for ld, v in pb.items():
        assert abs(v["err"]) < 1e-4, (ld, v)

    # planted fault: the npass and ppass frequencies swapped (mislabelled rings) -> the estimate
    # lands far outside the tolerance (not a simulator error)
    bad = tmp_path / "swapped.csv"
    M.write_freqs(bad, {"std": f["std"], "npass": f["ppass"], "ppass": f["npass"]})
    p = run_epric("invert", "--freqs", str(bad), "--sens", str(path), "--rings", "std,npass,ppass",
                  "--iter", "1", "--json", str(js), "--work", str(build))
    x = np.array(json.loads(js.read_text())["rounds"][0]["x"]) - want
    assert abs(x[0]) > 10e-3 or abs(x[1]) > 10e-3, x


def test_alpha_power_fit_cross_checks_std_ring(sens, build):
    path, setup, s = sens
    rings = M.rings_for(setup, s, ["std"], build / "monitor" / "rings")
    a = M.run_alpha(setup, rings, s, build / "monitor", None)["std"]
    assert 1.0 < a["alpha"] < 2.0
    assert a["rms"] < 0.01 and a["warnings"] == []
    # issue 21 playback: eq. (1) with the fitted parameters against ngspice outside its own sweep
    # (VDD 0.9 / 1.5 V, Vth +-60 mV)
    assert len(a["heldout"]) == 6 and a["heldout_max"] < HELDOUT_ALPHA, a["heldout"]
    # eq. (1)'s sensitivities agree with the central differences on the inverter ring
    assert a["kp_fit"] == pytest.approx(s["std"]["kp"], rel=0.10)
    assert a["kn_fit"] == pytest.approx(s["std"]["kn"], rel=0.10)


# ---------------------------------------------------------------------------------------------
# issue 18: the paper's layout, corner naming, alpha warnings (no simulation)
from epric.monitor import corner as C  # noqa: E402
from epric.ring.build import PAPER_RINGS  # noqa: E402


def _synthetic_sens():
    rng = np.random.default_rng(7)
    return {ld: {"f0": 1e9, "kp": float(rng.uniform(-0.1, 0.02)), "kn": float(rng.uniform(-0.1, 0.02)),
                 "kl": float(rng.uniform(-0.02, 0.01)), "tmax": 1e-12} for ld in PAPER_RINGS}


def test_paper_layout_tables_put_the_papers_numbers_beside_ours(tmp_path):
    sens = _synthetic_sens()
    t1, t2 = paper_tables()
    rows = M.paper.table1_rows(sens)
    assert [r[0] for r in rows] == list(PAPER_RINGS)          # our nine rings in the paper's row order
    assert [r[1] for r in rows] == list(t1)                     # under its row names
    for ring, row, ours, pp in rows:
        assert ours == [sens[ring][f"k{p}"] for p in M.PARAMS] and pp == t1[row]
    line = next(ln for ln in M.paper.table1_text(sens, M.Setup().d0).splitlines() if ln.startswith("npass "))
    assert f"{sens['npass']['kn']:+.4f}" in line and f"{t1['NMOS Passgate'][1]:+.3f}" in line
    rings, a, paper = M.paper.table2_cells(sens)
    assert [M.paper.T2_NAMES[r] for r in rings] == list(t2)     # the paper's seven, in its order
    ours = M.angle_matrix([[sens[r][f"k{p}"] for p in M.PARAMS] for r in rings])
    assert np.allclose(a, ours)
    assert paper[rings.index("std"), rings.index("npass")] == t2["標準"]["NMOS Gate"]
    # the CLI prints the layout from a sensitivity file
    f = tmp_path / "sens.json"
    M.save_sens(f, M.Setup(), sens)
    p = run_epric("angles", "--sens", str(f))
    assert "paper's Table 2 layout" in p.stdout
    row = next(ln for ln in p.stdout.splitlines() if ln.startswith("npass ") and "/" in ln)
    assert f"{ours[rings.index('npass'), rings.index('ppass')]:6.1f} / {t2['NMOS Gate']['PMOS Gate']:5.1f}" in row


POS = {"tt": {"x": [0.0, 0.0, 0.0]}, "ss": {"x": [0.073, 0.080, 8.4e-9]}, "ff": {"x": [-0.063, -0.075, -11e-9]},
       "sf": {"x": [-0.035, 0.034, -0.6e-9]}, "fs": {"x": [0.039, -0.033, -1.1e-9]}}


def test_corner_naming_by_normalised_distance():
    assert np.allclose(C.scales(POS), [0.073, 0.080, 11e-9])
    for c, p in POS.items():
        n = C.name(p["x"], POS)
        assert n["corner"] == c and n["distance"] == 0 and n["second_distance"] > 0.5
    # normalised per axis: 3 nm of L alone (0.27 of the L excursion) stays tt, not ss
    n = C.name([0.0, 0.0, 3e-9], POS)
    assert n["corner"] == "tt" and n["distance"] == pytest.approx(3 / 11)
    # midway between tt and sf: both at the same distance, margin ~ 0 (no confidence)
    mid = [v / 2 for v in POS["sf"]["x"]]
    n = C.name(mid, POS)
    assert {n["corner"], n["second"]} == {"tt", "sf"} and n["margin"] < 1e-9
    with pytest.raises(EpricError, match="no range"):
        C.scales({"tt": {"x": [0, 0, 0]}, "ss": {"x": [0.1, 0.1, 0.0]}})
    with pytest.raises(EpricError, match="unknown corner"):
        C.section_of("xx")
    assert C.section_seed("stat", 3) == ("mos_tt_stat", 3) and C.section_seed("sf", None) == ("mos_sf", None)
    with pytest.raises(EpricError, match="needs --seed"):
        C.section_seed("stat", None)


def test_alpha_fit_warnings():
    vdd = 1.2
    pts = M.alpha_points(vdd)
    true = dict(amp=2.5e9, r=1.1, vtp=0.5, vtn=0.45, alpha=1.5)
    f = {p: float(M.alpha_model(p.vdd, p.dvp, p.dvn, **true)) for p in pts}
    fit = M.alpha_fit(f, vdd, f[pts[2]])
    assert fit["rms"] < 1e-4 and fit["alpha"] == pytest.approx(1.5, rel=1e-3)
    assert M.fit_warnings(fit, "x", {"kp": -0.01, "kn": -0.01}) == []
    # a ring that speeds up with |Vthp| (as the NMOS pass-gate ring does): eq. (1) cannot follow it
    g = {p: 2e8 * (p.vdd / vdd) ** 2 * (1 + 1.7 * p.dvp - 11.0 * p.dvn) for p in pts}
    bad = M.alpha_fit(g, vdd, g[pts[2]])
    w = M.fit_warnings(bad, "npass", {"kp": 0.017, "kn": -0.116})
    assert any("at its bound" in x or "exceeds" in x for x in w), (bad, w)
    assert any("kP = +0.0170 > 0" in x and "cannot" in x for x in w)


# ---------------------------------------------------------------------------------------------
# issue 18/21 with ngspice: the new rings, eq. (2) played back, the corner named
def test_moscap_and_tgate_rings(sens):
    _, setup, s = sens
    std = s["std"]
    for ld in ("moscap", "tgate"):
        assert s[ld]["kp"] < 0 and s[ld]["kn"] < 0 and s[ld]["kl"] < 0, (ld, s[ld])
        assert s[ld]["f0"] < std["f0"] / 1.5, ld
    # the MOS capacitor is a fixed share of every stage's load: it dilutes the devices' share
    assert abs(s["moscap"]["kp"]) < abs(std["kp"]) and abs(s["moscap"]["kn"]) < abs(std["kn"])
    # both stay CMOS inverter rings: their vectors point along the standard ring's
    a = M.angle_matrix([[s[x][f"k{p}"] for p in M.PARAMS] for x in ("std", "moscap", "tgate")])
    assert a[0, 1] < 10 and a[0, 2] < 10, a


LINEAR_SMALL = 0.005      # eq. (2) at 10 mV / 1 nm: within 0.5 % of ngspice on every ring


def test_linear_model_played_back(sens, build):
    """eq. (2) at planted 10, 30, 60 mV / 1, 3, 6 nm against ngspice: small at 10 mV / 1 nm, and
    what it misses is the curvature (the second difference stored with k predicts it)."""
    _, setup, s = sens
    res = M.playback.linear_playback(setup, s, ["npass"], build / "monitor" / "linear", signs=(1,))
    res.update(M.playback.linear_playback(setup, s, ["std"], build / "monitor" / "linear", signs=(1,),
                                          shifts={"p": (0.010,), "n": (0.010,), "l": (1e-9,)}))
    for ld, rows in res.items():
        for r in rows:
            small = r["shift"] in (0.010, 1e-9)
            if small:
                assert abs(r["err"]) < LINEAR_SMALL, (ld, r)
            if r["shift"] in (0.010, 0.030, 1e-9, 3e-9) and abs(r["err"]) > 5e-4:
                assert r["err"] == pytest.approx(r["err_quad"], rel=0.3), (ld, r)
    # the largest curvature: npass against dVthn grows as the square of the shift
    e = {r["shift"]: r["err"] for r in res["npass"] if r["par"] == "n"}
    assert abs(e[0.030]) > 5 * abs(e[0.010]) and abs(e[0.060]) > 2.5 * abs(e[0.030]), e


HELD = ["moscap", "tgate", "nrich", "prich"]
PREDICT_BOUND = 0.01      # the paper's Table 6 check: held-out rings within 1 % at the estimate


@pytest.fixture(scope="module")
def sf_corner(sens, build, tmp_path_factory):
    """Frequencies of the seven CI rings at the sf corner (ngspice, mos_sf), the corner named from
    the wide-angle set (2 Newton rounds), and the held-out rings played back at the estimate."""
    path, setup, s = sens
    tmp = tmp_path_factory.mktemp("sf")
    meas = tmp / "sf.csv"
    run_epric("plant", "--sens", str(path), "--rings", ",".join(["std", "npass", "ppass"] + HELD),
              "--process", "sf", "--out", str(meas), "--work", str(build))
    js = tmp / "corner.json"
    p = run_epric("corner", "--freqs", str(meas), "--sens", str(path), "--rings", "std,npass,ppass",
                  "--iter", "2", "--json", str(js), "--work", str(build))
    r = json.loads(js.read_text())
    f = M.read_freqs(meas)
    pb = M.playback.estimate_playback(setup, s, HELD, r["rounds"][-1]["x"], f, build / "monitor" / "corner_pb")
    return {"stdout": p.stdout, "json": r, "meas": f, "meas_file": meas, "playback": pb, "tmp": tmp}


def test_corner_named_from_frequencies_alone(sens, build, sf_corner):
    path, setup, s = sens
    r = sf_corner["json"]
    n = r["naming"]
    assert "nearest corner: sf" in sf_corner["stdout"] and n["corner"] == "sf", sf_corner["stdout"]
    assert n["second_distance"] > 2 * n["distance"], n
    # the device-level corner positions (PCM-like) have the corners' physics
    pos = {c: np.array(v["x"]) for c, v in r["positions"].items()}
    assert np.all(pos["tt"] == 0)
    assert np.all(pos["ss"][:2] > 0.03) and np.all(pos["ff"][:2] < -0.03)
    assert pos["sf"][0] < -0.02 and pos["sf"][1] > 0.02 and pos["fs"][0] > 0.02 and pos["fs"][1] < -0.02
    assert max(abs(v) for c in r["positions"] for v in r["positions"][c]["fit_resid"]) < 1e-4
    # the estimate's thresholds land near the device-level ones (the paper's PCM comparison)
    x = np.array(r["rounds"][-1]["x"])
    assert np.all(np.abs(x[:2] - pos["sf"][:2]) < 0.010), (x, pos["sf"])
    # 1 % noise on every ring (one Newton step from the estimate, 100 draws): the wide set stays right
    nz = C.noise_names(r["rounds"], sf_corner["meas"], r["rings"], s, setup.d0, r["positions"], 0.01, 100, 1)
    assert nz["names"].count("sf") >= 95, nz["names"]
    # the paper's Table 6 check on the rings built like the standard one (capacitor, transmission gate)
    for ld in ("moscap", "tgate"):
        assert abs(sf_corner["playback"][ld]["err"]) < PREDICT_BOUND, (ld, sf_corner["playback"][ld])
    # planted fault: npass and ppass swapped (mislabelled) -> the named corner is no longer sf
    f = sf_corner["meas"]
    bad = sf_corner["tmp"] / "swapped.csv"
    js = sf_corner["tmp"] / "swapped.json"
    M.write_freqs(bad, {"std": f["std"], "npass": f["ppass"], "ppass": f["npass"]})
    run_epric("corner", "--freqs", str(bad), "--sens", str(path), "--rings", "std,npass,ppass",
              "--iter", "1", "--json", str(js), "--work", str(build))
    assert json.loads(js.read_text())["naming"]["corner"] != "sf"


@pytest.mark.xfail(strict=True, reason="UNMET:corner-heldout-rich")  # UNMET:corner-heldout-rich
def test_corner_heldout_rich_rings_within_1_percent(sf_corner):
    """The paper's Table 6 check on the rich rings at sf: over the bound (UNMET.md, measured reason:
    the corner's P/N drive ratio moves by more than its thresholds and length explain)."""
    for ld in ("nrich", "prich"):
        assert abs(sf_corner["playback"][ld]["err"]) < PREDICT_BOUND, (ld, sf_corner["playback"][ld])


def test_stat_chip_is_one_chip_in_every_deck(sens, build):
    """mos_tt_stat with ngspice's seed: the same seed is the same chip in separate decks and after
    other points of a .control loop; another seed is another chip."""
    _, setup, s = sens
    out = build / "monitor" / "stat"
    # one worker, three points: the first deck runs the shifted point, then the nominal one
    a = M.plant(setup, s, ["std"], [(0.010, 0.0, 0.0), (0.0, 0.0, 0.0), (0.0, 0.010, 0.0)], out / "a", 1,
                section="mos_tt_stat", seed=5)
    b = M.plant(setup, s, ["std"], [(0.0, 0.0, 0.0)], out / "b", section="mos_tt_stat", seed=5)
    c = M.plant(setup, s, ["std"], [(0.0, 0.0, 0.0)], out / "c", section="mos_tt_stat", seed=6)
    assert a[1]["std"] == pytest.approx(b[0]["std"], rel=1e-9)
    assert abs(b[0]["std"] / c[0]["std"] - 1) > 1e-4 and abs(b[0]["std"] / s["std"]["f0"] - 1) > 1e-4
    assert a[0]["std"] < a[1]["std"] and a[2]["std"] < a[1]["std"]   # the shift hooks on the stat model
