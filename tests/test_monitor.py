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
    t1, t2, hdr, sec = {}, {}, None, None
    for ln in FIXTURE.read_text().splitlines():
        if ln.startswith("# [table1]"):
            sec = 1
            continue
        if ln.startswith("# [table2]"):
            sec = 2
            continue
        if ln.startswith("#") or not ln.strip():
            continue
        tok = ln.split("\t")
        if sec == 1:
            if tok[0] and tok[1:4] == ["kp", "kn", "kl"]:
                continue
            t1[tok[0]] = [float(v) for v in tok[1:4]]
        elif sec == 2:
            if tok[0] == "":
                hdr = tok[1:]
                continue
            t2[tok[0]] = dict(zip(hdr, (float(v) for v in tok[1:])))
    return t1, t2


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


# ---------------------------------------------------------------------------------------------
# ngspice
ALL = ["std", "npass", "ppass", "nrich", "prich"]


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


def test_recovery_of_planted_shift(sens, build, tmp_path):
    path, setup, s = sens
    meas = tmp_path / "meas.csv"
    run_epric("plant", "--sens", str(path), "--rings", "std,npass,ppass",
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

    # planted fault: the npass and ppass frequencies swapped (mislabelled rings) -> the estimate
    # lands far outside the tolerance (not a simulator error)
    bad = tmp_path / "swapped.csv"
    f = M.read_freqs(meas)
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
    assert a["rms"] < 0.01
    # eq. (1)'s sensitivities agree with the central differences on the inverter ring
    assert a["kp_fit"] == pytest.approx(s["std"]["kp"], rel=0.10)
    assert a["kn_fit"] == pytest.approx(s["std"]["kn"], rel=0.10)
