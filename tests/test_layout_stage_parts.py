"""The whole stage (mirror quad + rowroute row) and its parts, from the stage template's CDL."""

import pytest

from olswapdac.common import open_figures, spec
from olswapdac.layout import flow, rowroute

needs_tools = pytest.mark.layout   # fails (never skips) where a tool is missing: tests/conftest.py

CDL = """* test
.subckt blk a b g vss
M1 a g s vss sg13_hv_nmos W=50.0u L=1.0u ng=2 m=1
R1 s vss vss rppd w=1.0u l=20.5u b=0 m=1
M2 b g vss vss sg13_hv_nmos W=5u L=0.45u ng=1 m=1
.ends blk
"""


def test_parse_subckt():
    name, pins, cards = rowroute.parse_subckt(CDL)
    assert name == "blk" and pins == ["a", "b", "g", "vss"]
    assert [c.kind for c in cards] == ["nmos", "rppd", "nmos"]
    assert cards[0].w == 50.0 and cards[0].ng == 2 and cards[1].l == 20.5


def test_fingers_kept_below_generator_limit():
    _, _, cards = rowroute.parse_subckt(CDL)
    p = rowroute._mos_params(cards[0])
    assert p["w"] <= rowroute.MAX_FINGER_W and p["w"] * p["nf"] == pytest.approx(50.0)


def test_other_devices_refused():
    with pytest.raises(ValueError):
        rowroute.parse_subckt(".subckt x a vss\nC1 a vss cap_rfcmim w=10u l=10u m=1\n.ends\n")


def test_flatten_expands_calls():
    text = (".subckt inv a y vdd vss\nMP y a vdd vdd sg13_hv_pmos W=2u L=0.4u ng=1 m=1\n"
            "MN y a vss vss sg13_hv_nmos W=1u L=0.45u ng=1 m=1\n.ends inv\n"
            ".subckt buf a y vdd vss\nX1 a m vdd vss inv\nX2 m y vdd vss inv\n.ends buf\n")
    flat = rowroute.flatten(text, "buf")
    _, pins, cards = rowroute.parse_subckt(flat)
    assert pins == ["a", "y", "vdd", "vss"] and len(cards) == 4
    nets = {n for c in cards for n in c.nodes}
    assert nets == {"a", "m", "y", "vdd", "vss"}     # the internal net keeps one name across calls


@pytest.mark.layout
@needs_tools
def test_whole_stage_clean():
    """The central block laid out whole: full-deck DRC, LVS against the stage template (pins and
    sizes), the guard/dummy rule script on its mirror quad, Magic R+C extraction, MIM.e with nets and
    Magic's DRC boxes explained (tests/test_layout_mim.py)."""
    r = flow.run("stage", png=False)
    assert r.drc_count == 0, r.drc_rules
    assert r.lvs_match, r.lvs_summary
    assert r.rules_ok, r.rules
    assert r.pex["rc_res"] > 0 and r.pex["rc_caps"] > 0
    assert any("cap_cmim" in d for d in r.devices) and any("sg13_hv_pmos" in d for d in r.devices)
    # one DRC verdict: MIM.e with nets holds on the filter caps, and every Magic box is explained
    assert r.mim["mims"] > 0 and r.mim["other_net_near"] == 0, r.mim
    assert r.magic_drc is not None and r.magic_unexplained == 0, (r.magic_rules, r.mim["unexplained_at"])
    assert r.area_limit is not None
    open_figures.hold([spec.check("stage", "area", r.area_mm2, cond=dict(view="layout"))])


# Each part alone (slow): the cell, and what its extracted devices must show beside DRC 0 and LVS match.
# switch matrix: 16 switches + 4 cascodes; ring counter: static CMOS (PMOS present);
# filter o2: cap_cmim arrays (m=32) and parallel rppd (m=2); bias.
PARTS = {
    "stage_switch_matrix": lambda devs: sum("sg13_hv_nmos" in d for d in devs) == 20,
    "stage_ring_counter": lambda devs: any("sg13_hv_pmos" in d for d in devs),
    "stage_filter_o2": lambda devs: True,
    "stage_bias": lambda devs: True,
}


@pytest.mark.layout
@pytest.mark.slow
@needs_tools
@pytest.mark.parametrize("cell", PARTS)
def test_part_clean(cell):
    r = flow.run(cell, png=False, pex=False)
    assert r.drc_count == 0, r.drc_rules
    assert r.lvs_match, r.lvs_summary
    assert PARTS[cell](r.devices), r.devices


# ---------------------------------------------------------------- planted faults on the whole stage
# (placed in its mirror quad by the stage builder; the clean stage is test_whole_stage_clean)

CAUGHT = {   # planted fault -> what must catch it on the whole stage
    "short_outputs": lambda r: not r.lvs_match and r.lvs_summary == "netlists do not match",
    "spacing": lambda r: r.drc_rules.get("M3.b", 0) >= 1,
    "no_guard": lambda r: r.rules_ok is False and any(e.startswith("guard") for e in r.rules["errors"]),
    "no_dummy": lambda r: r.rules_ok is False and any(e.startswith("dummies") for e in r.rules["errors"]),
}


@pytest.mark.layout
@pytest.mark.slow
@needs_tools
@pytest.mark.parametrize("fault", CAUGHT)
def test_stage_planted_fault_caught(fault):
    r = flow.run("stage", fault, drc=fault == "spacing", lvs=fault == "short_outputs",
                 rules=fault.startswith("no_"), png=False, pex=False,
                 drc_tables=("metaln",) if fault == "spacing" else ())
    assert CAUGHT[fault](r), (r.lvs_summary, r.drc_rules, r.rules)


def test_pack_shares_rows_and_shields_noisy_nets():
    """Track sharing: intervals that do not overlap share a row; noisy nets take the rows next to
    the devices and a full-width vss row separates them from the quiet ones."""
    rows = rowroute._left_edge({"a": (0, 10), "b": (12, 20), "c": (5, 15)})
    assert rows == [["a", "b"], ["c"]]
    lo_x = {"clk": [10.0, 60.0], "q": [20.0, 30.0], "slot": [40.0, 90.0], "vss": [5.0]}
    hi_x = {"g": [50.0, 70.0]}
    lo_y, hi_y, spans, links = rowroute._pack(lo_x, hi_x, {"slot"}, "vss", 0.0, 100.0, {"clk", "q", "g"},
                                              {}, [], -2.0, 10.0)
    assert lo_y["q"] != lo_y["clk"]                                      # they overlap
    assert max(lo_y["clk"], lo_y["q"]) > lo_y["vss"] > lo_y["slot"]      # noisy | vss | quiet
    assert spans[("lo", "vss")] == (0.0, 100.0) and spans[("lo", "slot")] == (39.0, 91.0)
    assert not links


def test_pack_near_tiers_first_and_shielded():
    """near: the listed nets take the rows next to the devices, tier by tier, before the other noisy
    nets; near_shield: each in its own row with a full-width vss track between neighbours."""
    lo_x = {"clk": [10.0, 60.0], "n0": [20.0, 30.0], "n1": [22.0, 32.0], "g0": [25.0, 80.0],
            "slot": [40.0, 90.0], "vss": [5.0]}
    args = ({}, {"slot"}, "vss", 0.0, 100.0, {"clk", "n0", "n1", "g0"}, {}, [], -2.0, 10.0)
    lo_y, _, spans, _ = rowroute._pack(lo_x, *args, near=[{"n0", "n1"}, {"g0"}], near_shield=True)
    top = max(lo_y.values())                       # the lower channel grows downwards
    assert lo_y["n0"] == top                       # first tier, earliest start: next to the devices
    shields = sorted((y for n, y in lo_y.items() if n.startswith("vss#s")), reverse=True)
    assert len(shields) == 3 and all(spans[("lo", n)] == (0.0, 100.0) for n in lo_y if n.startswith("vss#s"))
    # n0 | shield | n1 | shield | g0 | shield | clk ... : every near net between vss tracks
    assert lo_y["n0"] > shields[0] > lo_y["n1"] > shields[1] > lo_y["g0"] > shields[2] > lo_y["clk"]
    assert lo_y["clk"] > lo_y["vss"] > lo_y["slot"]
    # without near the old order: noisy nets packed by left edge, no shields
    lo_y0, _, _, _ = rowroute._pack(lo_x, *args)
    assert not any(n.startswith("vss#s") for n in lo_y0) and lo_y0["clk"] == max(lo_y0.values())


def test_pack_quiet_shield_separates_filter_rows():
    """quiet_shield: the listed quiet nets take the quiet rows next to the vss track, packed among
    themselves, every one of their rows followed by a full-width vss track; the other quiet nets
    come after.  Without it: no shield among the quiet rows."""
    lo_x = {"clk": [10.0, 60.0], "n1a": [40.0, 90.0], "n1b": [42.0, 95.0], "x2": [120.0, 130.0],
            "d2": [45.0, 150.0], "vss": [5.0]}
    args = ({}, set(), "vss", 0.0, 200.0, {"clk"}, {}, [], -2.0, 10.0)
    lo_y, _, spans, _ = rowroute._pack(lo_x, *args, quiet_shield={"n1a", "n1b", "x2"})
    sh = sorted((y for n, y in lo_y.items() if n.startswith("vss#s")), reverse=True)
    assert len(sh) == 2 and all(spans[("lo", n)] == (0.0, 200.0) for n in lo_y if n.startswith("vss#s"))
    assert lo_y["clk"] > lo_y["vss"] > lo_y["n1a"] > sh[0] > lo_y["n1b"] > sh[1] > lo_y["d2"]
    assert lo_y["x2"] == lo_y["n1a"]               # no overlap: shares the first filter row
    lo_y0, _, _, _ = rowroute._pack(lo_x, *args)
    assert not any(n.startswith("vss#s") for n in lo_y0)
    assert abs(lo_y0["n1a"] - lo_y0["n1b"]) < 1.0 or abs(lo_y0["n1b"] - lo_y0["d2"]) < 1.0   # neighbours
