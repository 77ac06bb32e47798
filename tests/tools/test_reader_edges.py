"""Readers and tool checks past their edges (a mutation survey of tools/): what each must refuse or read.

- spice.value: every scale suffix (a, f, p, n, u, m, k, meg, g, t; SPICE's M is milli) and what is no
  number; flatten gives a MOS card's bulk its instance path like its other three terminals; net_of
  strips Magic's .n<k> suffix only at the end of a node's name;
- provenance: git that cannot run, a git step that fails (the dirty-tree question included), and a
  rev-parse that answers something other than a hash: each raises NoProvenance; a recorded commit is
  7 to 40 hex digits;
- toolcheck: a PYTHON_EXE that is set but names no file or no executable is missing;
- files.content_key: the parts are kept apart (("ab", "c") is not ("a", "bc")); write_atomic leaves no
  temporary file;
- KLayout (marker layout, small synthetic GDS): the MIM.e measurement of a cell the GDS lacks fails
  naming it; Magic's square reach of a box ends one database unit short of MIM.e; a box on two MIMs
  beside another cap's strap is not explained (the EXTBlock script's edges of the same survey are in
  tests/tools/test_extblock.py).
"""
from __future__ import annotations

import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from olswapdac.tools import files, klayout_decks as kdecks, provenance, spice, toolcheck

HERE = Path(__file__).resolve().parent
SRC = HERE.parents[1] / "src"


# ---------------------------------------------------------------- spice

@pytest.mark.parametrize("tok,v", [("5a", 5e-18), ("2p", 2e-12), ("7n", 7e-9), ("1m", 1e-3), ("1M", 1e-3),
                                   ("3g", 3e9), ("4t", 4e12), ("1.5e-3k", 1.5), ("2Meg", 2e6), ("-2.5", -2.5)])
def test_every_scale_suffix(tok, v):
    assert spice.value(tok) == pytest.approx(v, rel=1e-12)


@pytest.mark.parametrize("tok", ["", "nan", "inf", "1e", "1.2.3", "1mil", "1 k", "k", "1kk", "u1"])
def test_what_is_no_spice_number_raises(tok):
    with pytest.raises(ValueError):
        spice.value(tok)


def test_flatten_maps_a_mos_bulk_like_its_other_terminals():
    """An inner bulk net (not a pin of the cell) takes the call's path; a bulk on a pin is mapped."""
    text = (".subckt cell d g s\nM1 d g s nb sg13_hv_nmos W=1u L=1u\nM2 d g s s sg13_hv_nmos W=1u L=1u\n.ends cell\n"
            ".subckt top a b c\nX1 a b c cell\n.ends top\n")
    body = spice.flatten(text, "top").splitlines()[1:-1]
    assert body == ["MX1_1 a b c X1_nb sg13_hv_nmos W=1u L=1u", "MX1_2 a b c c sg13_hv_nmos W=1u L=1u"]


@pytest.mark.parametrize("node,net", [("out.n12", "out"), ("out.n2b", "out.n2b"), ("a.n1.x", "a.n1.x"),
                                      ("x.n", "x.n")])
def test_net_of_strips_only_a_final_piece_suffix(node, net):
    assert spice.net_of(node) == net


# ---------------------------------------------------------------- provenance

def _fake_git(monkeypatch, answers: dict):
    """provenance's git, answering each subcommand (rev-parse, status) with (exit code, stdout) or an
    exception to raise."""
    def run(cmd, **kw):
        a = answers[cmd[3]]
        if isinstance(a, BaseException):
            raise a
        return subprocess.CompletedProcess(cmd, a[0], a[1], "fatal: boom" if a[0] else "")
    monkeypatch.setattr(provenance.subprocess, "run", run)


def test_a_git_step_that_fails_is_no_provenance(monkeypatch, tmp_path):
    _fake_git(monkeypatch, {"rev-parse": (0, "945cd1e\n"), "status": (0, "")})
    assert provenance.commit(tmp_path) == "945cd1e"
    _fake_git(monkeypatch, {"rev-parse": (0, "945cd1e\n"), "status": (0, " M a.txt\n")})
    assert provenance.commit(tmp_path) == "945cd1e + local changes"
    # whether the tree is dirty cannot be read: no commit is named (not a clean one)
    _fake_git(monkeypatch, {"rev-parse": (0, "945cd1e\n"), "status": (128, "")})
    with pytest.raises(provenance.NoProvenance, match="git status --porcelain --untracked-files=no failed"):
        provenance.commit(tmp_path)
    _fake_git(monkeypatch, {"rev-parse": (128, ""), "status": (0, "")})
    with pytest.raises(provenance.NoProvenance, match="git rev-parse"):
        provenance.commit(tmp_path)


@pytest.mark.parametrize("answer", [(0, "HEAD\n"), (0, "\n"), (0, "945CD1E\n"), (0, "945cd1\n")])
def test_a_rev_parse_answer_that_is_no_hash_is_no_provenance(monkeypatch, tmp_path, answer):
    _fake_git(monkeypatch, {"rev-parse": answer, "status": (0, "")})
    with pytest.raises(provenance.NoProvenance, match="not a commit"):
        provenance.commit(tmp_path)


@pytest.mark.parametrize("err", [FileNotFoundError("git"), subprocess.TimeoutExpired("git", 60)])
def test_git_that_cannot_run_is_no_provenance(monkeypatch, tmp_path, err):
    _fake_git(monkeypatch, {"rev-parse": err, "status": err})
    with pytest.raises(provenance.NoProvenance, match="could not run"):
        provenance.commit(tmp_path)


def test_a_recorded_commit_is_seven_to_forty_hex_digits():
    assert provenance.is_commit_text("a" * 7) and provenance.is_commit_text("a" * 40)
    assert provenance.is_commit_text("a" * 40 + " + local changes")
    assert not provenance.is_commit_text("a" * 6) and not provenance.is_commit_text("a" * 41)


# ---------------------------------------------------------------- toolcheck and files

def test_a_python_exe_that_names_no_executable_is_missing(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    assert toolcheck.missing(["PYTHON_EXE"]) == []
    plain = tmp_path / "python3"
    plain.write_text("#!/bin/sh\n")
    plain.chmod(0o644)
    for value in (str(tmp_path / "nopython"), str(plain), ""):
        monkeypatch.setenv("PYTHON_EXE", value)
        gone = toolcheck.missing(["PYTHON_EXE"])
        assert len(gone) == 1 and gone[0].startswith("PYTHON_EXE"), value
    monkeypatch.delenv("PYTHON_EXE")
    assert toolcheck.missing(["PYTHON_EXE"])[0].startswith("PYTHON_EXE")


def test_content_key_keeps_the_parts_apart():
    assert files.content_key("ab", "c") != files.content_key("a", "bc")
    assert files.content_key("ab", "c") == files.content_key("ab", "c")


def test_write_atomic_leaves_only_the_file(tmp_path):
    p = files.write_atomic(tmp_path / "cache.json", "{}")
    assert p.read_text() == "{}" and sorted(f.name for f in tmp_path.iterdir()) == ["cache.json"]


# ---------------------------------------------------------------- KLayout: MIM.e measurement

MIM_SYNTH = HERE / "synth_mim_gds.py"
MSG = "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)"


def _kit(code: str, *args: str) -> subprocess.CompletedProcess:
    return subprocess.run([kdecks.kit_python(), "-P", "-c", code, *args], capture_output=True, text=True,
                          timeout=120, env=dict(os.environ, PYTHONPATH=str(SRC)))


def _mim_gds(tmp_path: Path, name: str, wires: list) -> Path:
    gds = tmp_path / f"{name}.gds"
    p = subprocess.run([kdecks.kit_python(), "-P", str(MIM_SYNTH), str(gds), "synmim", json.dumps({"wires": wires})],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    return gds


@pytest.mark.layout
def test_mim_measurement_of_a_cell_the_gds_lacks_fails_naming_it(tmp_path):
    gds = _mim_gds(tmp_path, "plain", [])
    assert kdecks.run_mim_spacing(gds, "synmim", [], tmp_path)["ok"] is True
    r = kdecks.run_mim_spacing(gds, "nocell", [], tmp_path)
    assert r["ok"] is False and r["errors"] == [f"cell nocell not in {gds}"], r


@pytest.mark.layout
def test_magics_square_reach_ends_one_database_unit_short_of_mim_e(tmp_path):
    """A box on the MIM's right edge: another net's wire MIM.e beyond it is out of reach (explained,
    tests/tools/test_mim_spacing.py); one database unit closer it is within reach."""
    from olswapdac.tools import mim_spacing
    d = round(mim_spacing.MIM_E / 0.001)
    gds = _mim_gds(tmp_path, "reach", [[10000 + d - 1, 0, 12000 + d, 10000]])
    r = kdecks.run_mim_spacing(gds, "synmim", [(MSG, 5.9, 9.5, 10.0, 10.0)], tmp_path)
    assert r["explained"] == 0 and r["unexplained_at"][0][4] == "TopMetal1 of another net within reach", r


TWO_MIMS = """
import sys, klayout.db as kdb
from olswapdac.tools import mim_spacing
L = mim_spacing.L
ly = kdb.Layout(); ly.dbu = 0.001
top = ly.create_cell("two")
li = {k: ly.layer(*v) for k, v in L.items()}
for k, b in (("MIM", (0, 0, 10000, 10000)), ("Vmim", (4500, 4500, 5500, 5500)), ("TopMetal1", (4000, 4000, 6000, 13000)),
             ("MIM", (12000, 0, 22000, 10000)), ("Vmim", (12200, 1000, 12800, 2000)), ("TopMetal1", (12000, 500, 13000, 3000))):
    top.shapes(li[k]).insert(kdb.Box(*b))
ly.write(sys.argv[1])
"""


@pytest.mark.layout
def test_a_box_on_two_mims_beside_the_other_caps_strap_is_not_explained(tmp_path):
    """Two caps 2 um apart, each with its own strap; a box spanning the gap touches both MIMs and lies
    within reach of cap B's strap, which is another net for cap A: not explained. The same box on cap
    A alone, out of reach of every strap, is not explained either (no strap of its own near)."""
    gds = tmp_path / "two.gds"
    p = _kit(TWO_MIMS, str(gds))
    assert p.returncode == 0, p.stderr
    r = kdecks.run_mim_spacing(gds, "two", [(MSG, 9.6, 0.2, 12.4, 0.5)], tmp_path)
    assert r["top_plate_nets"] == 2 and r["other_net_near"] == 0, r
    assert r["explained"] == 0 and r["ok"] is False, r
    assert r["unexplained_at"][0][4] == "TopMetal1 of another net within reach"
    r = kdecks.run_mim_spacing(gds, "two", [(MSG, 12.4, 0.2, 12.9, 0.5)], tmp_path)
    assert r["explained"] == 1 and r["ok"] is True, r
