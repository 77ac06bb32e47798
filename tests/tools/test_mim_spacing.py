"""One DRC verdict: the kit's KLayout deck signs off, and Magic's DRC boxes must each be explained.

Magic's MIM.e is an edge rule without nets: it takes a cap's own top-plate strap (TopMetal1 tied to the
MIM through Vmim) for unrelated metal6.  mim_spacing.py measures MIM.e with nets on the GDS and says
which Magic boxes lie on a connected strap; the flow fails on TopMetal1 of another net within MIM.e of a
MIM and on any Magic box left unexplained.  Edges on small synthetic GDS files (synth_mim_gds.py).
"""
from __future__ import annotations

import json
import re
import subprocess
from pathlib import Path

import pytest

from olswapdac.flow import layout as flow
from olswapdac.layoutlib.cell import Cell
from olswapdac.pdk import kit_path
from olswapdac.tools import klayout_decks as kdecks, magic, mim_spacing
from olswapdac.tools.errors import ToolError

SYNTH = Path(__file__).with_name("synth_mim_gds.py")
CELL = "synmim"
D = round(mim_spacing.MIM_E / 0.001)          # MIM.e in the synthetic GDS's database units
X2, Y2 = 10000, 10000                         # the synthetic MIM's right and top edges (dbu)
MSG = "MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)"


def _measure(tmp_path, name: str, wires: list, boxes: list) -> dict:
    """Build the synthetic GDS with these other-net TopMetal1 wires (dbu) and measure it with these
    Magic MIM.e boxes (um), as the flow does."""
    gds = tmp_path / f"{name}.gds"
    b = subprocess.run([kdecks.kit_python(), "-P", str(SYNTH), str(gds), CELL, json.dumps({"wires": wires})],
                       capture_output=True, text=True, timeout=120)
    assert b.returncode == 0, b.stderr
    return kdecks.run_mim_spacing(gds, CELL, [(MSG, *bx) for bx in boxes], tmp_path)


def _right_wire(gap: int) -> list:
    """A TopMetal1 wire of another net, gap dbu right of the MIM, along its whole right edge."""
    return [X2 + gap, 0, X2 + gap + 2000, Y2]


def _corner_wire(o: int) -> list:
    """A 1 um square of TopMetal1 of another net, o dbu beyond the MIM's top right corner on both axes."""
    return [X2 + o, Y2 + o, X2 + o + 1000, Y2 + o + 1000]


# ---------------------------------------------------------------- the measurement's edges (KLayout)

@pytest.mark.layout
def test_other_net_at_mim_e_passes_one_dbu_closer_fails(tmp_path):
    at = _measure(tmp_path, "at", [_right_wire(D)], [])
    assert at["ok"] and at["other_net_near"] == 0, at
    assert at["mims"] == 1 and at["top_plate_nets"] == 1
    close = _measure(tmp_path, "close", [_right_wire(D - 1)], [])
    assert close["ok"] is False and close["other_net_near"] == 1, close
    assert close["other_net_near_at"] == [[10.599, 0.0, 12.599, 10.0]]
    assert any("MIM.e" in e for e in close["errors"])


@pytest.mark.layout
def test_other_net_measured_euclidean_at_a_corner(tmp_path):
    """Beyond the MIM's corner the distance is Euclidean, as in the kit's deck: 0.43 um on both axes is
    0.608 um away, 0.42 um is 0.594 um."""
    assert _measure(tmp_path, "c430", [_corner_wire(430)], [])["other_net_near"] == 0
    assert _measure(tmp_path, "c420", [_corner_wire(420)], [])["other_net_near"] == 1


@pytest.mark.layout
def test_other_net_over_the_mim_counts(tmp_path):
    """A TopMetal1 wire across the MIM without Vmim is another net, at distance zero."""
    r = _measure(tmp_path, "over", [[1000, -3000, 2000, 13000]], [])
    assert r["other_net_near"] == 1 and not r["ok"], r


@pytest.mark.layout
def test_connected_strap_is_explained_not_counted(tmp_path):
    """The strap leaves the MIM across its top edge (as the caps' straps do): it is the MIM's own net,
    so not MIM.e, and a Magic box on the MIM beside it is explained; a box out of the strap's reach,
    one off the MIM, and one beside a wire of another net are not."""
    beside_strap = [3.4, 9.4, 6.6, 10.0]
    r = _measure(tmp_path, "strap", [], [beside_strap])
    assert r["ok"] and r["other_net_near"] == 0 and r["explained"] == 1, r
    far = [0.2, 0.2, 1.0, 1.0]                # on the MIM, > 0.6 um from the strap
    off = [20.0, 20.0, 21.0, 21.0]
    r = _measure(tmp_path, "strap_far", [], [beside_strap, far, off])
    assert r["ok"] is False and r["explained"] == 1, r
    assert [u[4] for u in r["unexplained_at"]] == ["no TopMetal1 of the MIM's own net within reach",
                                                   "not on a MIM"]
    # another net beyond the MIM's corner, 0.608 um away (not MIM.e) but within Magic's square reach
    # of a box at that corner: Magic's box is then not the strap's
    r = _measure(tmp_path, "strap_other", [_corner_wire(430)], [[9.5, 9.5, 10.0, 10.0]])
    assert r["other_net_near"] == 0 and r["explained"] == 0
    assert r["unexplained_at"][0][4] == "TopMetal1 of another net within reach"
    # ... and a wire at exactly MIM.e right of a box on the MIM's edge is out of reach
    r = _measure(tmp_path, "strap_at", [_right_wire(D)], [[5.9, 9.5, 10.0, 10.0]])
    assert r["ok"] and r["explained"] == 1, r


# ---------------------------------------------------------------- the flow's verdict

def _flow(magic_drc: int | None, magic_rules: dict, mim: dict) -> flow.FlowResult:
    return flow.FlowResult("stage_quad", "c", Path("build"), magic_drc, 0, {}, True, "netlists match",
                           None, {}, {}, [], magic_rules=magic_rules, mim=mim)


def _row(r: flow.FlowResult, start: str) -> str:
    return next(ln for ln in flow.table(r).splitlines() if ln.startswith(start))


def _mim(explained: int, near: int = 0) -> dict:
    return {"other_net_near": near, "other_net_near_at": [[0, 0, 1, 1]] * near, "mims": 4, "top_plate_nets": 1,
            "explained": explained, "unexplained_at": [], "errors": [], "ok": near == 0}


def test_verdict_explained_magic_boxes_pass_and_say_why():
    r = _flow(385, {"MIM.e": 385}, _mim(385))
    assert r.ok and r.magic_unexplained == 0
    assert _row(r, "Magic DRC").endswith("385 boxes, all MIM.e on the caps' own top-plate straps "
                                         "(385 of 385 measured on connected TopMetal1); not sign-off "
                                         "(edge rule without nets)")
    assert "sign-off" in _row(r, "KLayout DRC (kit deck")
    assert re.search(r"of MIM +0 \(4 MIMs, 1 top-plate nets\)$", _row(r, "TopMetal1 of other nets within 0.6 um"))
    assert _row(r, "result").endswith("PASS")


@pytest.mark.parametrize("case", ["one MIM.e box off the strap", "a box of another rule", "other net near",
                                  "not measured"])
def test_verdict_unexplained_magic_box_or_other_net_fails(case):
    r = {"one MIM.e box off the strap": _flow(385, {"MIM.e": 385}, _mim(384)),
         "a box of another rule": _flow(386, {"MIM.e": 385, "M3.b": 1}, _mim(385)),
         "other net near": _flow(385, {"MIM.e": 385}, _mim(385, near=1)),
         "not measured": _flow(3, {"MIM.e": 3}, {})}[case]
    assert not r.ok
    assert _row(r, "result").endswith("FAIL")
    if case == "other net near":
        assert r.magic_unexplained == 0 and r.mim_ok is False
        assert "FAIL" in _row(r, "TopMetal1 of other nets")
    else:
        assert r.magic_unexplained == (3 if case == "not measured" else 1)
        assert ("not measured" if case == "not measured" else "1 NOT explained") in _row(r, "Magic DRC")


def test_verdict_failed_measurement_fails():
    r = _flow(0, {}, {"ok": False, "errors": ["mim_spacing.py failed: boom"]})
    assert r.mim_ok is False and not r.ok
    assert "boom" in _row(r, "TopMetal1 of other nets")


@pytest.mark.layout
def test_unexplained_box_fails_the_flow_verdict(tmp_path):
    """End to end on the synthetic GDS: a box the measurement cannot put on a strap fails the result."""
    m = _measure(tmp_path, "verdict", [], [[3.4, 9.4, 6.6, 10.0], [0.2, 0.2, 1.0, 1.0]])
    r = _flow(2, {"MIM.e": 2}, m)
    assert m["explained"] == 1 and r.magic_unexplained == 1 and not r.ok
    m = _measure(tmp_path, "verdict_ok", [], [[3.4, 9.4, 6.6, 10.0]])
    assert _flow(1, {"MIM.e": 1}, m).ok


# ---------------------------------------------------------------- Magic's report and the kit's value

def test_magic_report_parsed_with_boxes():
    text = ("count 3\n2 MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)\n1 Metal3 spacing < 0.21 (M3.b)\n"
            f"box 993.14 3.2 1018.14 3.4 {MSG}\nbox 993.14 2.4 993.34 3.2 {MSG}\n"
            "box 1 2 3 4 Metal3 spacing < 0.21 (M3.b)\n")
    d = magic.parse_drc_report(text)
    assert d["count"] == 3 and d["rules"][MSG] == 2
    assert d["boxes"][0] == (MSG, 993.14, 3.2, 1018.14, 3.4)
    assert [magic.rule_of(b[0]) for b in d["boxes"]] == ["MIM.e", "MIM.e", "M3.b"]
    with pytest.raises(ToolError, match="3 by rule, 2 boxes"):
        magic.parse_drc_report(text.rsplit("box", 1)[0])


@pytest.mark.layout
def test_magic_report_keeps_boxes_in_microns(tmp_path):
    """Two metal1 plates 0.1 um apart: Magic's M1.b boxes are written where they are, in um."""
    c = Cell("mdrc")
    c.rect("metal1", 0, 0, 2.0, 5.0)
    c.rect("metal1", 2.1, 0, 4.1, 5.0)
    w = c.write(tmp_path)
    assert w["magic_drc"] == len(w["magic_drc_boxes"]) > 0
    m1b = sorted(b[1:] for b in w["magic_drc_boxes"] if magic.rule_of(b[0]) == "M1.b")
    assert len(m1b) == 2
    (l1, _, r1, _), (l2, _, r2, _) = m1b
    assert 1.8 <= l1 < r1 == 2.0 and 2.1 == l2 < r2 <= 2.3, m1b     # on each plate, at the gap
    assert all(b[2] == 0.0 and b[4] == 5.0 for b in w["magic_drc_boxes"])


@pytest.mark.needs("kit")
def test_mim_e_is_the_kit_decks_value():
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_maximal.drc").read_text()
    m = re.search(r"TopMetal1\.ext_separation\(MIM, ([\d.]+)\.um\)\s*end\.\(\)\.output\(\"MIM\.e\"", deck)
    assert m and float(m.group(1)) == mim_spacing.MIM_E
