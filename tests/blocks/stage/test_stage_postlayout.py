"""Post-layout view of the divider stage: the stage bench on the Magic R+C extraction of the layout.

Short form (CI): typical, mc 2, one rotation period, extracted view, held against the datasheet.
The three conditions beside the schematic view are @slow (python -m olswapdac.blocks.stage.postlayout).
"""

import pytest

from olswapdac.blocks.stage import bench, postlayout
from olswapdac.flow import open_figures, spec
from olswapdac.tools import spice

pytestmark = [pytest.mark.spice, pytest.mark.layout]

TYP = ("mos_tt", 3.3, 27.0)
SEED = 7


def test_pin_order_checked_against_schematic():
    good = spice.subckt_pins(bench.stage_netlist(), "stage")
    assert good == ["iin", "o2", "o1a", "o1b", "clk", "rst", "vdd", "vss"]
    swapped = ".subckt stage iin o2 o1b o1a clk rst vdd vss\n.ends\n"
    assert spice.subckt_pins(swapped, "stage") != good
    with pytest.raises(ValueError):
        spice.subckt_pins("* nothing here\n", "stage")


@pytest.fixture(scope="module")
def short():
    res = postlayout.measure(mc=2, seed=SEED, periods=1, conds=[TYP], views=("extracted",), jobs=2,
                             label="_citest")
    # read right after the runs: the connectivity of the netlist that was simulated
    return res, postlayout.dangling_nodes(bench.extracted_netlist().read_text())


def test_extracted_figures_measured(short):
    ms = short[0][("extracted", TYP)]
    assert len(ms) == 2
    for m in ms:
        assert m.extra["view"] == "extracted"
        assert m.extra["pex_netlist"].endswith("stage_pex_rc.spice")
        assert all(v == v for v in m.ratio_error.values()) and all(v > 0 for v in m.ripple_pp.values())
        assert set(m.extra["pex_probes"]) >= {"g0", "g1", "g2", "g3", "n2"}
    assert ms[0].ratio_error != ms[1].ratio_error, "mismatch Monte Carlo acts on the extracted devices"


def test_extraction_has_no_open_ends(short):
    # the 9 open rppd ends of issue 7 (device cells rewritten at magscale 1) must not come back
    assert not short[1], f"Magic extraction has open ends {short[1]}"


def test_extracted_held_against_limits(short):
    ms = short[0][("extracted", TYP)]
    cs = bench.checks(ms)
    assert {c.rid for c in cs} == {"ratio_error_rotated", "ripple_msb", "transfer_error"}
    assert all(c.cond["view"] == "extracted" for c in cs)
    open_figures.hold(cs)


@pytest.mark.slow
def test_three_conditions_schematic_and_extracted(tmp_path):
    res = postlayout.measure(mc=4, seed=SEED, periods=1, label="_citest")
    txt = postlayout.report(res, 4, SEED, 1, 0.0)
    (tmp_path / "postlayout_stage.md").write_text(txt)
    print(txt)
    held = [c for v, cond, cs in postlayout.checks(res) for c in cs]
    assert len([c for c in held if c.cond["view"] == "extracted"]) == 9
    assert not postlayout.dangling_nodes(bench.extracted_netlist().read_text())
    open_figures.hold(held)


def test_extracted_agrees_with_the_model(short):
    """Issue 6 on the layout, short form: each extracted sample's ratio errors and ripple against the
    model fed with that transient's inputs (finger currents and gate capacitances summed per switch, the
    slot nets' wiring coupling from the extracted C) within the specification's 20 %."""
    from olswapdac.model import agree
    for m in short[0][("extracted", TYP)]:
        assert m.extra["pex_couple"]["o2"]["c0"] > 0      # the wiring coupling was read from the netlist
        rows = agree.compare(m)
        rel = [r["rel"] for r in rows if r["rel"] is not None]
        assert len(rel) == 6
        print([(r["q"], r["out"], r["meas"], r["model"]) for r in rows])
        open_figures.hold([spec.check("stage", "agreement", max(rel),
                                      cond=dict(corner=TYP[0], vdd=TYP[1], temp=TYP[2], view="extracted", mc=2,
                                                seed=SEED, sample=m.sample))])
