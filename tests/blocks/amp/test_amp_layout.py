"""The amplifier laid out whole (every device of amp_classab in four stacked rowroute rows, packed
tracks, metal4 straps between rows) against the amplifier template's CDL: full-deck KLayout DRC, LVS
with device sizes and the bounding-box area against the 0.05 mm2 limit (the planted open feedback
resistor and spacing cut, each a patch on a copy: tests/faults/test_layout_faults.py)."""
import re

import pytest

from olswapdac.blocks.amp import layout as amp, sizing
from olswapdac.flow import open_figures, spec

@pytest.fixture
def built(built_layout):
    """The fault-free amplifier layout (conftest: built once per session)."""
    return built_layout("amp")


def test_reference_is_the_template():
    cdl = amp.reference_cdl()
    assert ".subckt amp_classab inn fb inp out vdd vss iref" in cdl
    line, w, l = amp.rf_card()
    assert line.startswith("RRF out fb ") and w > 0 and l > 0
    # every device of the sizing module has its card, and nothing else is in the subcircuit
    names = {ln.split()[0][1:] for ln in cdl.splitlines() if ln[:1] in "MRC"}
    assert names == {d.name for d in sizing.devices()}


def test_template_drawable():
    """Cap sides within the generator's 30 um, rppd/cap sizes on the 10 nm grid, total C kept."""
    for d in sizing.devices():
        if d.kind in ("rppd", "cmim"):
            for v in (d.w, d.l):
                assert abs(v / 1e-8 - round(v / 1e-8)) < 1e-6, (d.name, v)
        if d.kind == "cmim":
            assert d.w <= 30e-6 and d.l <= 30e-6 and d.m >= 4 and d.m % 2 == 0, d
    c = {d.name: d.w * d.l * d.m * 1e12 * sizing.C_MIM for d in sizing.devices() if d.kind == "cmim"}
    assert c["CC1"] == pytest.approx(sizing.C_C / 2, rel=2e-3)
    assert c["CC2"] == pytest.approx(sizing.C_C / 2, rel=2e-3)
    assert c["CF"] == pytest.approx(sizing.C_F, rel=2e-3)


def test_pair_side_by_side(built):
    """M1 and M2 are neighbours in one row, same device, same height, same orientation."""
    c = built.cell
    names = [d.name for d in c.devices]
    i = names.index("MM1")
    assert names[i + 1] == "MM2"
    a, b = c.devices[i], c.devices[i + 1]
    assert a.geom.params == b.geom.params
    assert 0 < b.bbox.x1 - a.bbox.x2 <= 3.0 and a.bbox.y1 == b.bbox.y1 and a.bbox.h == b.bbox.h


def test_floorplan_area_and_rows(built):
    """Folded floorplan: every template device once, in rows that each hold a row of their own, and the
    drawn bounding box within the datasheet's 0.05 mm2 (the one-row layout was 0.087 mm2)."""
    from olswapdac.flow import spec
    rows = amp.row_cdls(amp.reference_cdl())
    assert len(rows) >= 3
    b = built
    bb = b.cell.bbox()
    lim = spec.row("amp", "area")
    assert bb.w * bb.h * 1e-6 <= lim["max"], (bb.w, bb.h)
    assert 0.5 < bb.w / bb.h < 2.0          # folded, not a long row
    names = sorted(d.name for d in b.cell.devices)
    assert len(names) == len(set(names))
    # pins labelled once each, as ports, in the template's order (the extracted subcircuit keeps it)
    ports = [lb.text for lb in b.cell.labels if lb.port]
    assert ports == ["inn", "fb", "inp", "out", "vdd", "vss", "iref"]


def test_packed_tracks_short_and_apart():
    """A packed row's tracks only span their own vias, and two tracks on one level never overlap."""
    from olswapdac.layoutlib.rowroute import build as rowbuild
    name, sub = amp.row_cdls(amp.reference_cdl())[1]
    full = rowbuild(sub, pack=False).bbox().w
    c = rowbuild(sub, pack="levels")
    spans = c.track_spans
    assert max(b - a for n, _, a, b in spans if n != "vss") < 0.9 * full
    by_y = {}
    for n, y, a, b in spans:
        by_y.setdefault(round(y, 3), []).append((a, b, n))
    assert any(len(v) > 1 for v in by_y.values())      # levels are shared
    for v in by_y.values():
        v.sort()
        for (a1, b1, n1), (a2, b2, n2) in zip(v, v[1:]):
            assert b1 + 0.9 <= a2, (n1, n2)


@pytest.mark.layout
def test_amp_clean(layout_flow):
    r = layout_flow("amp")
    assert r.drc_count == 0, r.drc_rules
    assert r.lvs_match, r.lvs_summary
    # device sizes as extracted: the input pair and RF as in the template
    pair = [d for d in r.devices if "sg13_hv_nmos" in d and "L=1.5u" in d]
    assert len(pair) == 2 and all("W=400u" in d for d in pair), pair
    _, w, l = amp.rf_card()
    rf = [d for d in r.devices if re.search(rf"rppd w={w:g}u l={l:g}u", d)]
    assert len(rf) == 1, r.devices
    caps = sorted(int(re.search(r"m=(\d+)", d).group(1)) for d in r.devices if "cap_cmim" in d)
    assert caps == sorted(d.m for d in sizing.devices() if d.kind == "cmim")
    assert r.area_mm2 > 0.01, "the bounding box of the whole amplifier"
    # one DRC verdict: MIM.e with nets holds on CC1/CC2/CF, and every Magic box is explained
    assert r.mim["mims"] > 0 and r.mim["other_net_near"] == 0, r.mim
    assert r.magic_drc is not None and r.magic_unexplained == 0, (r.magic_rules, r.mim["unexplained_at"])
    open_figures.hold([spec.check("amp", "area", r.area_mm2, cond=dict(view="layout"))])


def test_parasitic_loop_gain_caps_and_strip():
    """The parasitic diagnosis sums a cap on both nets, follows device cells through their ports and
    folds R+C pieces (net.n3) into their net; strip removes only the chosen nets' top-level caps."""
    from olswapdac.blocks.amp.diagnostics import parasitic_loop_gain as pd
    text = "\n".join([
        ".subckt dev a b sub", "C0 a sub 1f", "C1 a b 2f", ".ends",
        ".subckt amp_classab inn out vss", "X1 inn out vss dev", "C5 inn.n3 out 10f", "C6 x vss 4f", ".ends", ""])
    c = pd.caps_per_net(text)
    assert c["inn"] == pytest.approx(13e-15) and c["out"] == pytest.approx(12e-15)
    assert c["vss"] == pytest.approx(5e-15) and c["x"] == pytest.approx(4e-15)
    s = pd.strip_caps(text, {"inn"})
    assert "C5" not in s and "C6" in s and "C0" in s
    assert "C0" not in pd.strip_caps(text, {"**"}) and "C0" in pd.strip_caps(text, {"*"})


def test_no_strap_over_the_pair(built):
    """No metal4 over the input pair: straps between rows keep clear of M1/M2 on both."""
    c = built.cell
    a, b = (next(d.bbox for d in c.devices if d.name == n) for n in ("MM1", "MM2"))
    for r in c.rects:
        if r.layer == "metal4" and r.x2 > a.x1 and r.x1 < b.x2:
            assert r.y2 < a.y1 or r.y1 > a.y2, r


def test_resistor_heads_within_two_percent(built):
    """Folding adds two contact heads per extra segment: every drawn rppd stays within 2.5 % of its
    template value, so the degenerated mirrors keep their ratios (fixed folding gave up to 20 %)."""
    import collections
    c = built.cell
    segs = collections.Counter(d.name.rsplit("_", 1)[0] for d in c.devices if d.geom.kind == "rppd")
    for d in sizing.devices():
        if d.kind == "rppd":
            n = segs["R" + d.name]
            assert n >= 1 and amp.head_error(d.name, n) <= 0.025, (d.name, n)
    assert amp.head_error("RSM5", 5) > 0.15        # what the fixed fold drew
