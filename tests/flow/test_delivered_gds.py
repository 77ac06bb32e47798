"""The GDS that a layout command writes is the one its checks pass: case c-1 (tests/fixtures/c-1/, kept as
it was given) on the GDS and CDL that the flow of `olswapdac layout stage` and `olswapdac layout amp` left
in build/layout/<block>/: EXTBlock over every PolyRes, and the kit's LVS with its default options on that
very file matching. The flow's own DRC and LVS logs name that file; and the same case, and the flow's LVS,
fail on the amplifier's written GDS with its EXTBlock taken away."""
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

_STRIP = """
import sys, klayout.db as kdb
ly = kdb.Layout(); ly.read(sys.argv[1])
li = ly.find_layer(111, 0)
assert li is not None, "no EXTBlock to take away"
for c in ly.each_cell():
    c.shapes(li).clear()
ly.write(sys.argv[2])
"""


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
    s = subprocess.run([kdecks.kit_python(), "-c", _STRIP, str(r.run_dir / f"{cell}.gds"), str(d / f"{cell}.gds")],
                       capture_output=True, text=True, timeout=300)
    assert s.returncode == 0, s.stderr
    shutil.copy(r.run_dir / f"{cell}.cdl", d / f"{cell}.cdl")
    p = _case(tmp_path)
    assert p.returncode == 1, p.stdout + p.stderr
    assert re.search(r"c-1 FAIL: amp: [1-9][0-9]* PolyRes area\(s\) without EXTBlock", p.stdout), p.stdout
    assert "does not match" in p.stdout and "c-1 FAIL: stage:" in p.stdout, p.stdout
    assert "c-1: amp:" not in p.stdout and "c-1: stage:" not in p.stdout
    lv = kdecks.run_lvs(d / f"{cell}.gds", d / f"{cell}.cdl", cell, tmp_path / "lvs")
    assert lv.match is False, lv.summary
