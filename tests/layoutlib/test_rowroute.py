"""rowroute: a CDL subcircuit read into layout cards, fingers, and the channel packing of its tracks."""

import pytest

from olswapdac.layoutlib import rowroute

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
