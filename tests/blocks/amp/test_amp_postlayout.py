"""Post-layout amplifier, short form: the amp benches (loop gain over the output range, settling, THD) on
the Magic R+C extraction of the amplifier layout at typical and the two extremes of the amplifier
datasheet (amp/spec.yaml), in one process pool, held against the datasheet and the open list (an extracted
miss is listed with view: extracted). The loop gain at every loop-gain condition beside the schematic:
python -m olswapdac.blocks.amp.postlayout (docs/postlayout_amp.md)."""

import pytest

from olswapdac.blocks.amp import bench, postlayout as postlayout_amp
from olswapdac.flow import open_figures, spec

pytestmark = [pytest.mark.spice, pytest.mark.layout]

CONDS = postlayout_amp.conditions()          # typical, then the extremes
IDS = [c.corner.replace("mos_", "") for c in CONDS]


def test_conditions_are_the_datasheets_typical_and_extremes():
    c = spec.conditions("amp")
    want = [(d["corner"], float(d["vdd"]), float(d["temp"])) for d in (c["typical"], *c["extremes"])]
    assert [(x.corner, x.vdd, x.temp) for x in CONDS] == want and len(set(want)) == 3
    assert all(x.model == "transistor" and x.rc == "paired" for x in CONDS)


def test_extracted_view_is_the_layout():
    text = bench.extracted_lines()
    assert ".subckt amp_classab" in text and "sg13_hv_nmos" in text and "rppd" in text
    # the extraction carries parasitics the schematic has not
    assert sum(1 for ln in text.splitlines() if ln[:1] == "C") > 100


@pytest.fixture(scope="module")
def extracted():
    """Every extracted bench at the three conditions, one pool (loop gain at each of them)."""
    return postlayout_amp.measure(conds=list(CONDS), views=("extracted",), jobs=2)


@pytest.mark.parametrize("cond", CONDS, ids=IDS)
def test_extracted_held_against_datasheet(extracted, cond):
    """Every extracted figure at the condition passes or is a listed miss (view: extracted); the loop rows
    are the worst over the output range, as the schematic's."""
    chk = extracted[("extracted", cond)]
    assert set(chk) == set(postlayout_amp.ROWS)
    assert all(c.cond == {**cond.cond(), "view": "extracted"} for c in chk.values())
    assert all(bench.ma(i) in chk["phase_margin"].condition for i in bench.LOOP_CURRENTS), chk["phase_margin"].line()
    open_figures.hold(chk.values())
    # the extracted loop is not the schematic's (parasitics of the layout act on it)
    sch = bench.loopgain_range(cond)
    assert abs(chk["gbw"].value / sch["gbw"] - 1) > 0.01, (chk["gbw"].value, sch["gbw"])


def test_extracted_verdict_over_the_three_conditions(extracted):
    """The post-layout report's verdict (postlayout.extracted_ok) on the three conditions at once, as each
    condition's hold above (its cases with one condition past a limit:
    tests/blocks/amp/test_amp_bench_edges.py)."""
    assert set(extracted) == {("extracted", c) for c in CONDS}
    assert postlayout_amp.extracted_ok(extracted)
