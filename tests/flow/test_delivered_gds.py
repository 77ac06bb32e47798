"""The GDS that a layout command writes is the one its checks pass: case c-1 (tests/fixtures/c-1/, kept as
it was given) on the GDS and CDL that the flow of `olswapdac layout stage` and `olswapdac layout amp` left
in build/layout/<block>/: EXTBlock over every PolyRes, and the kit's LVS with its default options on that
very file matching. The flow's own DRC and LVS logs name that file; and the same case, and the flow's LVS,
fail on the amplifier's written GDS with its EXTBlock taken away, and on either block's with the EXTBlock of one
resistor cell taken away while the other block's files are as written."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from olswapdac.tools import klayout_decks as kdecks
from olswapdac.tools.files import build_dir

CASE = Path(__file__).resolve().parents[1] / "fixtures" / "c-1" / "delivered_gds.py"
BLOCKS = {"stage": "stage", "amp": "amp_classab"}

pytestmark = [pytest.mark.layout]

# EXTBlock taken away: from every cell ("all") or from one resistor cell only ("one": the first rppd cell by
# name); prints the PolyRes areas of the whole layout
_STRIP = """
import sys, klayout.db as kdb
src, dst, top, which = sys.argv[1:5]
ly = kdb.Layout(); ly.read(src)
li = ly.find_layer(111, 0)
assert li is not None, "no EXTBlock to take away"
cells = [c for c in ly.each_cell() if not c.shapes(li).is_empty()]
if which == "one":
    cells = sorted((c for c in cells if c.name.startswith("rppd")), key=lambda c: c.name)[:1]
assert cells, "no cell holds EXTBlock"
for c in cells:
    c.shapes(li).clear()
ly.write(dst)
print(kdb.Region(ly.cell(top).begin_shapes_rec(ly.find_layer(128, 0))).merged().count())
"""


def _strip(src: Path, dst: Path, cell: str, which: str) -> int:
    """Write src with its EXTBlock taken away (which: all, one) to dst; the PolyRes areas it holds."""
    s = subprocess.run([kdecks.kit_python(), "-c", _STRIP, str(src), str(dst), cell, which],
                       capture_output=True, text=True, timeout=300)
    assert s.returncode == 0, s.stderr
    return int(s.stdout.split()[-1])


def _case(root: Path) -> subprocess.CompletedProcess:
    """The case from root, where it reads build/layout/<block>/."""
    assert CASE.is_file(), f"the case is missing: {CASE}"
    return subprocess.run([kdecks.kit_python(), str(CASE)], cwd=root, capture_output=True, text=True, timeout=1800)


def _first_line(log: Path) -> str:
    assert log.is_file(), f"no log at {log}: the check did not run"
    return log.read_text().splitlines()[0]


def test_written_gds_is_the_checked_gds(layout_flow, tmp_path):
    runs = {b: layout_flow(b) for b in BLOCKS}
    for b, r in runs.items():
        gds = r.run_dir / f"{BLOCKS[b]}.gds"
        assert r.drc_count == 0 and r.lvs_match, (b, r.drc_rules, r.lvs_summary)
        assert f"--path={gds}" in _first_line(r.run_dir / "drc" / "olswapdac_drc.log").split()
        assert f"--layout={gds}" in _first_line(r.run_dir / "lvs" / "olswapdac_lvs.log").split()
        assert not list((r.run_dir / "lvs").glob("*.gds")), "LVS ran on a copy of the layout"
    (tmp_path / "build").symlink_to(build_dir())
    p = _case(tmp_path)
    assert p.returncode == 0, p.stdout + p.stderr
    for b in BLOCKS:
        assert f"c-1: {b}: EXTBlock over every PolyRes, kit LVS on the written GDS matches" in p.stdout, p.stdout


def test_without_extblock_the_case_and_the_flows_lvs_fail(layout_flow, tmp_path):
    """The amplifier's written GDS with its EXTBlock taken away (the stage's GDS absent): the case fails on
    both (EXTBlock, kit LVS; the stage's files missing), and so does the flow's LVS on that file."""
    r = layout_flow("amp")
    cell = BLOCKS["amp"]
    d = tmp_path / "build" / "layout" / "amp"
    d.mkdir(parents=True)
    _strip(r.run_dir / f"{cell}.gds", d / f"{cell}.gds", cell, "all")
    shutil.copy(r.run_dir / f"{cell}.cdl", d / f"{cell}.cdl")
    p = _case(tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"c-1 FAIL: amp: [1-9][0-9]* PolyRes area\(s\) without EXTBlock", p.stdout), p.stdout
    assert "does not match" in p.stdout and "c-1 FAIL: stage:" in p.stdout, p.stdout
    assert "c-1: amp:" not in p.stdout and "c-1: stage:" not in p.stdout
    lv = kdecks.run_lvs(d / f"{cell}.gds", d / f"{cell}.cdl", cell, tmp_path / "lvs")
    assert lv.match is False, lv.summary


@pytest.mark.parametrize("block", list(BLOCKS))
def test_one_resistor_cell_without_extblock_fails_its_block_alone(layout_flow, tmp_path, block):
    """One block's written GDS with the EXTBlock of one resistor cell taken away, the other block's files as
    written: the case fails for that block alone (some, not all, of its PolyRes uncovered; the kit's LVS
    does not match) and passes the other; the flow's LVS on that file fails too."""
    runs = {b: layout_flow(b) for b in BLOCKS}
    other = next(b for b in BLOCKS if b != block)
    (tmp_path / "build" / "layout").mkdir(parents=True)
    (tmp_path / "build" / "layout" / other).symlink_to(runs[other].run_dir)
    cell = BLOCKS[block]
    d = tmp_path / "build" / "layout" / block
    d.mkdir()
    total = _strip(runs[block].run_dir / f"{cell}.gds", d / f"{cell}.gds", cell, "one")
    shutil.copy(runs[block].run_dir / f"{cell}.cdl", d / f"{cell}.cdl")
    p = _case(tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    m = re.search(rf"c-1 FAIL: {block}: (\d+) PolyRes area\(s\) without EXTBlock", p.stdout)
    assert m and 1 <= int(m.group(1)) < total, (total, p.stdout)
    assert f"c-1 FAIL: {block}: kit LVS on" in p.stdout, p.stdout
    assert f"c-1: {other}: EXTBlock over every PolyRes, kit LVS on the written GDS matches" in p.stdout, p.stdout
    assert f"c-1 FAIL: {other}" not in p.stdout and f"c-1: {block}:" not in p.stdout
    lv = kdecks.run_lvs(d / f"{cell}.gds", d / f"{cell}.cdl", cell, tmp_path / "lvs")
    assert lv.match is False, lv.summary
