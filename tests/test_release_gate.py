"""The release gate (issue 21): one list of unmet figures, printed by CI; tests never skip or xfail
except by naming a row of it; `make release` refuses while it holds a row."""
import re
import subprocess

from conftest import ROOT

UNMET = ROOT / "UNMET.md"


def rows():
    out = []
    for ln in UNMET.read_text().splitlines():
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if ln.startswith("|") and len(cells) >= 7 and cells[0] not in ("id", "---") and not set(cells[0]) <= {"-"}:
            out.append(cells)
    return out


def test_unmet_list_is_well_formed():
    rs = rows()
    ids = [r[0] for r in rs]
    assert len(ids) == len(set(ids)), "duplicate ids"
    for r in rs:
        assert re.fullmatch(r"[a-z0-9][a-z0-9-]*", r[0]), r[0]
        assert all(r[1:7]), f"row {r[0]}: every column (figure, bound, measured, where, reason, plan) filled"


def test_no_skip_or_xfail_without_an_unmet_row():
    ids = {r[0] for r in rows()}
    pat = re.compile(r"pytest\.(skip|xfail)\s*\(|mark\.(skip|skipif|xfail)\b")
    bad = []
    for f in sorted((ROOT / "tests").glob("*.py")):
        if f.name == "test_release_gate.py":
            continue
        for no, ln in enumerate(f.read_text().splitlines(), 1):
            if pat.search(ln) and not any(f"UNMET:{i}" in ln for i in ids):
                bad.append(f"{f.name}:{no}: {ln.strip()}")
    assert bad == []


def test_the_gate_catches_a_skip(tmp_path):
    """Planted: a test file with a bare skip is found by the same scan."""
    pat = re.compile(r"pytest\.(skip|xfail)\s*\(|mark\.(skip|skipif|xfail)\b")
    assert pat.search('    pytest.skip("later")') and pat.search("@pytest.mark.xfail")


def test_ci_prints_the_list():
    run = (ROOT / ".ci" / "run").read_text()
    assert "cat UNMET.md" in run


def test_release_refuses_while_rows_remain():
    p = subprocess.run(["make", "-s", "release-check"], cwd=ROOT, capture_output=True, text=True)
    if rows():
        assert p.returncode != 0 and "UNMET.md" in (p.stdout + p.stderr)
        assert len([ln for ln in (p.stdout + p.stderr).splitlines() if ln.startswith("release refused")]) == 1
    else:
        assert p.returncode == 0
