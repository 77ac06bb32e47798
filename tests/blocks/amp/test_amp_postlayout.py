"""Post-layout amplifier (short form, typical only): the amp benches on the Magic R+C extraction of the
amplifier layout, held against the datasheet and the open list (an extracted miss is listed with
view: extracted). Every loop-gain condition and the extremes beside the schematic:
python -m olswapdac.blocks.amp.postlayout (docs/postlayout_amp.md)."""

import pytest

from olswapdac.blocks.amp import bench, postlayout as postlayout_amp
from olswapdac.flow import open_figures

pytestmark = [pytest.mark.spice, pytest.mark.layout]


def test_extracted_view_is_the_layout():
    text = bench.extracted_lines()
    assert ".subckt amp_classab" in text and "sg13_hv_nmos" in text and "rppd" in text
    # the extraction carries parasitics the schematic has not
    assert sum(1 for ln in text.splitlines() if ln[:1] == "C") > 100


def test_extracted_typical_held_against_datasheet():
    """Every extracted figure at typical passes or is a listed miss (view: extracted); the loop rows
    are the worst over the output range, as the schematic's."""
    res = postlayout_amp.measure(conds=[bench.TYPICAL], views=("extracted",), jobs=3)
    chk = res[("extracted", bench.TYPICAL)]
    assert set(chk) == set(postlayout_amp.ROWS)
    assert all(c.cond == {**bench.TYPICAL.cond(), "view": "extracted"} for c in chk.values())
    assert all(bench.ma(i) in chk["phase_margin"].condition for i in bench.LOOP_CURRENTS), chk["phase_margin"].line()
    open_figures.hold(chk.values())
    # the extracted loop is not the schematic's (parasitics of the layout act on it)
    sch = bench.loopgain_range(bench.TYPICAL)
    assert abs(chk["gbw"].value / sch["gbw"] - 1) > 0.01, (chk["gbw"].value, sch["gbw"])
