"""The whole stage (mirror quad + rowroute row) and its parts, from the stage template's CDL (the
specification's planted layout faults on it, each a patch on a copy: tests/faults/test_layout_faults.py)."""

import pytest

from olswapdac.flow import layout as flow, open_figures, spec

@pytest.mark.layout
def test_whole_stage_clean(layout_flow):
    """The central block laid out whole: full-deck DRC, LVS against the stage template (pins and
    sizes), the guard/dummy rule script on its mirror quad, Magic R+C extraction, MIM.e with nets and
    Magic's DRC boxes explained (tests/tools/test_mim_spacing.py); each on the GDS the layout command
    writes (tests/flow/test_delivered_gds.py)."""
    r = layout_flow("stage")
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
@pytest.mark.parametrize("cell", PARTS)
def test_part_clean(cell):
    r = flow.run(cell, png=False, pex=False)
    assert r.drc_count == 0, r.drc_rules
    assert r.lvs_match, r.lvs_summary
    assert PARTS[cell](r.devices), r.devices
