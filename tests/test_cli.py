"""Bad input: one clear error, non-zero exit, nothing in --out overwritten; the cache key works."""
import os
import shutil

from conftest import ROOT, run_epric


def _guard(tmp_path):
    out = tmp_path / "out"
    (out / "tt").mkdir(parents=True)
    keep = out / "tt" / "sg13g2_inv_1.lib"
    keep.write_text("precious\n")
    return out, keep


def _one_error(p):
    lines = [ln for ln in p.stderr.splitlines() if ln.strip()]
    assert p.returncode != 0
    assert len(lines) == 1 and lines[0].startswith("epric: error:"), p.stderr
    return lines[0]


def test_unknown_cell(tmp_path):
    out, keep = _guard(tmp_path)
    p = run_epric("char", "--cells", "sg13g2_inv_1,sg13g2_nand9_1", "--out", str(out),
                  "--work", str(tmp_path), check=False)
    assert "sg13g2_nand9_1" in _one_error(p)
    assert keep.read_text() == "precious\n"


def test_unknown_corner(tmp_path):
    out, keep = _guard(tmp_path)
    p = run_epric("char", "--cells", "sg13g2_inv_1", "--corner", "xx", "--out", str(out),
                  "--work", str(tmp_path), check=False)
    assert "corner 'xx'" in _one_error(p)
    assert keep.read_text() == "precious\n"


def test_missing_kit(tmp_path):
    out, keep = _guard(tmp_path)
    env = {**os.environ, "PDK_ROOT": str(tmp_path / "nokit")}
    p = run_epric("char", "--cells", "sg13g2_inv_1", "--out", str(out), "--work", str(tmp_path),
                  check=False, env=env)
    assert "kit not found" in _one_error(p)
    assert keep.read_text() == "precious\n"


def test_rerun_skips_and_netlist_change_recomputes(build, tmp_path):
    out = tmp_path / "lib"
    (out / "tt").mkdir(parents=True)
    shutil.copy(build / "lib" / "tt" / "sg13g2_inv_1.lib", out / "tt")
    p = run_epric("char", "--cells", "sg13g2_inv_1", "--out", str(out), "--work", str(build))
    assert "skipped: tt/sg13g2_inv_1" in p.stderr and "0 points" in p.stdout
    # a netlist whose inverter has a longer NMOS: different key, recomputed, slower fall
    from epric import kit
    net = tmp_path / "cells.spice"
    sub = kit.get_cell("sg13g2_inv_1")
    net.write_text(sub.text.replace("w=740.00n l=130.00n", "w=740.00n l=260.00n"))
    p = run_epric("char", "--cells", "sg13g2_inv_1", "--out", str(out), "--work", str(tmp_path),
                  "--netlist", str(net))
    assert "1 cell-corners run" in p.stdout
    from epric.liberty import read as libread
    a = libread.read(build / "lib" / "tt" / "sg13g2_inv_1.lib")["arcs"]
    b = libread.read(out / "tt" / "sg13g2_inv_1.lib")["arcs"]
    k = ("sg13g2_inv_1", "Y", "A", "")
    # loaded columns: the fall is NMOS-limited, so it must slow by far more than any noise
    # (PSP, velocity saturation: 2x L gives ~1.19x here, measured)
    assert (b[k]["fall_transition"][2][:3, 3:] / a[k]["fall_transition"][2][:3, 3:]).min() > 1.1
    assert abs(b[k]["rise_transition"][2][:, 3:] / a[k]["rise_transition"][2][:, 3:] - 1).max() < 0.1


def _commands():
    """The `epric COMMAND` subparsers action of the CLI's parser."""
    import argparse
    from epric.cli import build_parser
    return next(a for a in build_parser()._actions if isinstance(a, argparse._SubParsersAction))


def test_every_option_says_what_it_does_and_its_default():
    import argparse
    sub = _commands()
    assert {c.dest for c in sub._choices_actions} == set(sub.choices)
    for c in sub._choices_actions:                      # one line per command: what it makes
        assert c.help and len(c.help) > 20, c.dest
    missing = []
    for name, p in sub.choices.items():
        for act in p._actions:
            if isinstance(act, argparse._HelpAction):
                continue
            h = act.help or ""
            if not act.option_strings:
                ok = bool(h)
            else:
                ok = "default" in h or "required" in h
            if not ok:
                missing.append(f"{name} {act.option_strings or act.dest}")
    assert missing == []


def test_help_prints_for_epric_and_every_command():
    """Issue 14: `epric --help` ended in a traceback (a bare % in one command's help) and no
    command's own --help said what it makes."""
    from epric.cli import build_parser
    top = build_parser().format_help()
    sub = _commands()
    for c in sub._choices_actions:
        assert c.dest in top
        text = sub.choices[c.dest].format_help()       # raises on a bad % in any option's help
        first = c.help.replace("%%", "%").split()[:4]
        assert sub.choices[c.dest].description and " ".join(first) in " ".join(text.split()), c.dest
    p = run_epric("--help")
    assert p.returncode == 0 and "usage: epric" in p.stdout and "Traceback" not in p.stderr
    p = run_epric("alpha", "-h")
    assert p.returncode == 0 and "rms > 1 %" in " ".join(p.stdout.split())


def test_empty_cells_and_missing_plant_folder_are_errors(tmp_path):
    p = run_epric("char", "--cells", "", "--out", str(tmp_path), "--work", str(tmp_path), check=False)
    assert "--cells" in _one_error(p)
    p = run_epric("plant", "--shift", "1,1,1", "--out", str(tmp_path / "missing" / "x.csv"),
                  "--sens", str(tmp_path / "none.json"), check=False)
    assert "does not exist" in _one_error(p) and not (tmp_path / "missing").exists()


def test_defaults_a_new_user_asked_about_are_said():
    """Issue 21 (new user): EPRIC_JOBS and the default cell list undocumented; sens and ring default
    to different wires without saying so."""
    from epric.char.run import DEFAULT_CELLS
    sub = _commands()
    helps = {n: {x.dest: x.help for x in p._actions} for n, p in sub.choices.items()}
    assert "EPRIC_JOBS" in helps["char"]["jobs"]
    assert all(c.replace("sg13g2_", "") in helps["char"]["cells"] for c in DEFAULT_CELLS)
    assert "met2:150um" in helps["sens"]["wire"] and "met2:10um" in helps["ring"]["wire"]
    readme = (ROOT / "README.md").read_text()
    assert "EPRIC_JOBS" in readme and all(c.replace("sg13g2_", "") in readme for c in DEFAULT_CELLS)
