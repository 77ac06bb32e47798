"""The EXTBlock step of the layout writer (tools/extblock.py) on small synthetic GDS files
(synth_res_gds.py): a 1 x 4 um PolyRes body with 0.5 um GatPoly heads, EXTBlock the body and heads grown
by 0.18 um (Rppd.d), gaps under 0.31 um (EXTB.b) closed, in the cell that holds the resistor; each edge
on both sides; and what it does with an input it cannot read. The written blocks: tests/flow/test_delivered_gds.py."""
import json
import os
import subprocess
from pathlib import Path

import pytest

from olswapdac.layoutlib import cell as cellmod
from olswapdac.tools import klayout_decks as kdecks
from olswapdac.tools.errors import ToolError

SYNTH = Path(__file__).resolve().parent / "synth_res_gds.py"
SRC = Path(__file__).resolve().parents[2] / "src"
ALONE = [-0.18, -0.68, 1.18, 4.68]          # one resistor at (0, 0): body and heads grown by 0.18 um
ALONE_AREA = 1.36 * 5.36


def _synth(tmp_path: Path, name: str, spec: dict) -> Path:
    gds = tmp_path / f"{name}.gds"
    p = subprocess.run([kdecks.kit_python(), "-P", str(SYNTH), "write", str(gds), json.dumps(spec)],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    return gds


def _read(gds: Path) -> dict:
    p = subprocess.run([kdecks.kit_python(), "-P", str(SYNTH), "read", str(gds), "top"],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stderr
    return json.loads(p.stdout)


def _drawn(tmp_path: Path, name: str, spec: dict) -> tuple[dict, dict]:
    gds = _synth(tmp_path, name, spec)
    r = kdecks.run_kit_script("extblock", str(gds), "top")
    return r, _read(gds)


@pytest.mark.layout
def test_one_resistor_cell(tmp_path):
    """In the resistor's own cell, one box: body and heads grown by 0.18 um; the top gets nothing."""
    before = _read(_synth(tmp_path, "plain", {"sub": [[0, 0]]}))
    assert before["own"] == {} and before["uncovered"] == 1
    r, g = _drawn(tmp_path, "one", {"sub": [[0, 0]]})
    assert r["ok"] and r["polyres"] == 1 and r["uncovered"] == 0 and r["cells"] == ["res"], r
    assert g["own"] == {"res": [ALONE]} and g["uncovered"] == 0
    assert g["flat_area"] == pytest.approx(ALONE_AREA, abs=1e-6)


@pytest.mark.layout
@pytest.mark.parametrize("gap,closed", [(0.30, True), (0.32, False)])
def test_gap_between_resistor_cells(tmp_path, gap, closed):
    """Two resistor cells whose EXTBlocks stand 0.30 um apart (under EXTB.b's 0.31): the top cell fills
    the gap, one EXTBlock; 0.32 um apart: two, the top draws nothing."""
    dx = 1.0 + 0.36 + gap
    r, g = _drawn(tmp_path, f"gap{gap}", {"sub": [[0, 0], [dx, 0]]})
    assert r["ok"] and r["polyres"] == 2 and r["uncovered"] == 0, r
    assert g["flat"] == (1 if closed else 2)
    assert r["top_fill"] == (1 if closed else 0)
    if closed:
        assert g["own"]["top"] == [[1.18, -0.68, round(1.18 + gap, 4), 4.68]]
    else:
        assert "top" not in g["own"]


@pytest.mark.layout
@pytest.mark.parametrize("gap,closed", [(0.30, True), (0.32, False)])
def test_gap_within_one_cell(tmp_path, gap, closed):
    """The same two resistors drawn flat in one cell: that cell closes the gap itself."""
    dx = 1.0 + 0.36 + gap
    r, g = _drawn(tmp_path, f"flat{gap}", {"top_res": [[0, 0], [dx, 0]]})
    assert r["ok"] and r["cells"] == ["top"] and r["top_fill"] == 0, r
    assert len(g["own"]["top"]) == g["flat"] == (1 if closed else 2)


@pytest.mark.layout
@pytest.mark.parametrize("x,joined", [(1.0, True), (1.001, False)])
def test_poly_touching_the_head_is_enclosed(tmp_path, x, joined):
    """GatPoly that touches a head is the resistor's poly and is enclosed too (the kit's bloat-all into
    poly); GatPoly one database unit away is not."""
    r, g = _drawn(tmp_path, f"poly{x}", {"top_res": [[0, 0]], "top_poly": [[x, 4.0, x + 0.5, 4.5]]})
    assert r["ok"], r
    extra = (x + 0.5 + 0.18 - 1.18) * (4.68 - 3.82) if joined else 0.0
    assert g["flat_area"] == pytest.approx(ALONE_AREA + extra, abs=1e-6)


@pytest.mark.layout
def test_no_resistor_no_extblock(tmp_path):
    r, g = _drawn(tmp_path, "none", {"top_poly": [[0, 0, 0.5, 2]]})
    assert r["ok"] and r["polyres"] == 0 and r["cells"] == [], r
    assert g["own"] == {} and g["flat"] == 0


@pytest.mark.layout
def test_uncovered_counts_each_resistor_outside_extblock(tmp_path):
    """The coverage count on planted inputs: EXTBlock over neither, the first alone, the second alone, or
    both of two resistors."""
    res = [[0, 0], [5, 0]]
    second = [4.82, -0.68, 6.18, 4.68]
    for name, boxes, n in (("none", [], 2), ("first", [ALONE], 1), ("second", [second], 1),
                           ("both", [ALONE, second], 0)):
        g = _read(_synth(tmp_path, f"cov_{name}", {"top_res": res, "top_eb": boxes}))
        assert g["uncovered"] == n, (name, g)
    # a body covered but for a 5 nm strip still counts
    g = _read(_synth(tmp_path, "strip", {"top_res": [[0, 0]], "top_eb": [[-0.18, -0.68, 1.18, 3.995]]}))
    assert g["uncovered"] == 1


@pytest.mark.layout
@pytest.mark.parametrize("case", ["missing file", "not a GDS", "no such cell"])
def test_unreadable_input_fails(tmp_path, case):
    gds = tmp_path / "x.gds"
    if case == "not a GDS":
        gds.write_text("this is not a layout\n")
    elif case == "no such cell":
        gds = _synth(tmp_path, "x", {"sub": [[0, 0]]})
    r = kdecks.run_kit_script("extblock", str(gds), "top" if case != "no such cell" else "nocell")
    assert r["ok"] is False and r["errors"], r


def test_writer_refuses_a_gds_whose_extblock_step_failed(tmp_path, monkeypatch):
    """Cell.write raises when the EXTBlock step reports a failure (the GDS is not handed over)."""
    def fake_magic(tcl, cwd):
        (cwd / "c.gds").write_bytes(b"")
        return ""
    monkeypatch.setattr(cellmod, "run_magic", fake_magic)
    monkeypatch.setattr(cellmod, "run_kit_script",
                        lambda *a: {"ok": False, "errors": ["1 PolyRes area(s) outside EXTBlock"]})
    c = cellmod.Cell("c")
    c.rect("metal1", 0, 0, 1, 1)
    with pytest.raises(ToolError, match="outside EXTBlock"):
        c.write(tmp_path, magic_drc=False)
    calls = []
    monkeypatch.setattr(cellmod, "run_kit_script", lambda *a: calls.append(a) or {"ok": True, "polyres": 0})
    assert c.write(tmp_path, magic_drc=False)["extblock"]["ok"]
    assert calls == [("extblock", str(tmp_path / "c.gds"), "c")]


# ---------------------------------------------------------------- KLayout: the EXTBlock script

def _extblock(*args: str) -> tuple[int, dict]:
    """The script run as the flow runs it, its exit code and its one JSON line."""
    p = subprocess.run([kdecks.kit_python(), "-P", "-m", "olswapdac.tools.extblock", *args], capture_output=True,
                       text=True, timeout=120, env=dict(os.environ, PYTHONPATH=str(SRC)))
    return p.returncode, json.loads(p.stdout.strip().splitlines()[-1])


@pytest.mark.layout
@pytest.mark.parametrize("case", ["missing file", "not a GDS", "no such cell", "one argument", "three arguments"])
def test_extblock_names_what_it_cannot_read_and_exits_1(tmp_path, case):
    gds = _synth(tmp_path, "x", {"sub": [[0, 0]]})
    args, word = {"missing file": ([str(tmp_path / "none.gds"), "top"], f"no GDS at {tmp_path / 'none.gds'}"),
                  "not a GDS": ([str(tmp_path / "t.gds"), "top"], "unreadable"),
                  "no such cell": ([str(gds), "nocell"], f"cell nocell not in {gds}"),
                  "one argument": ([str(gds)], "usage: extblock GDS CELL"),
                  "three arguments": ([str(gds), "top", "more"], "usage: extblock GDS CELL")}[case]
    (tmp_path / "t.gds").write_text("this is not a layout\n")
    rc, r = _extblock(*args)
    assert rc == 1 and r["ok"] is False and any(word in e for e in r["errors"]), (rc, r)
    assert _extblock(str(gds), "top")[0] == 0


UNCOVERED = """
import sys
from olswapdac.tools import extblock
# the drawing step replaced by one that draws nothing: the script's own coverage check must fail
extblock.draw = lambda ly, top: {"cells": [], "top_fill": 0, "polyres": 1, "uncovered": extblock.uncovered(ly, top)}
sys.exit(extblock.main(["extblock", sys.argv[1], "top"]))
"""


@pytest.mark.layout
def test_extblock_fails_when_polyres_is_left_uncovered(tmp_path):
    gds = _synth(tmp_path, "bare", {"top_res": [[0, 0], [5, 0]]})
    p = subprocess.run([kdecks.kit_python(), "-P", "-c", UNCOVERED, str(gds)], capture_output=True, text=True,
                       timeout=120, env=dict(os.environ, PYTHONPATH=str(SRC)))
    r = json.loads(p.stdout.strip().splitlines()[-1])
    assert p.returncode == 1 and r["ok"] is False and r["errors"] == ["2 PolyRes area(s) outside EXTBlock"], (p, r)


@pytest.mark.layout
@pytest.mark.parametrize("gap,closed", [(0.309, True), (0.311, False)])
@pytest.mark.parametrize("where", ["top_res", "sub"])
def test_extblock_closes_gaps_under_extb_b_only(tmp_path, gap, closed, where):
    """Two resistors whose grown EXTBlocks stand `gap` apart, drawn flat in one cell (that cell closes
    the gap) or as two instances of a resistor cell (the top cell fills it): 0.309 um, one grid step
    under EXTB.b's 0.31, is closed into one EXTBlock; 0.311 um is left open."""
    gds = _synth(tmp_path, f"g{gap}{where}", {where: [[0, 0], [1.36 + gap, 0]]})
    r = kdecks.run_kit_script("extblock", str(gds), "top")
    g = _read(gds)
    assert r["ok"] and g["flat"] == (1 if closed else 2), (r, g)
    assert r["top_fill"] == (1 if closed and where == "sub" else 0), r
