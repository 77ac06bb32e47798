"""The stage's mirror quad (stage_mirror_quad, the cell inside the whole stage): its Tcl, and the quad
alone through DRC, LVS against the template's subcircuit and the guard/dummy rule script."""

import pytest

from olswapdac.blocks.stage import layout as stage_layout
from olswapdac.flow import layout as flow


@pytest.mark.layout
def test_tcl_uses_kit_generators_without_ports(tmp_path):
    q = stage_layout.build_stage_quad()
    tcl = q.cell.tcl(tmp_path / "x.gds")
    gens = [ln for ln in tcl.splitlines() if ln.startswith("magic::gencell")]
    n_mos = stage_layout.STAGE_ROWS * (len(stage_layout.STAGE_ORDER) + 2)     # each row: the order and 2 dummies
    assert sum("sg13g2::sg13_hv_nmos" in ln for ln in gens) == n_mos
    assert all("doports 0" in ln for ln in gens)
    assert tcl.count("port make") == len(q.pins) == 6          # iin d0..d3 vss


def test_quad_reference_is_the_template_subcircuit():
    cdl = stage_layout.stage_quad_cdl()
    assert cdl.startswith(".subckt stage_mirror_quad iin d0 d1 d2 d3 vss")
    mos = [ln for ln in cdl.splitlines() if ln.startswith("M")]
    assert len(mos) == 5 and all("sg13_hv_nmos" in ln for ln in mos)      # four elements and the 4I diode


@pytest.mark.layout
@pytest.mark.slow
def test_stage_mirror_quad_matches_stage_template():
    """The quad alone (inside the whole stage it is tested by test_stage_layout)."""
    r = flow.run("stage_mirror_quad", png=False, pex=False)
    assert r.drc_count == 0, r.drc_rules
    assert r.magic_drc == 0
    assert r.lvs_match, r.lvs_summary
    assert r.rules_ok, r.rules
    mos = [d for d in r.devices if "sg13_hv_nmos" in d]
    assert len(mos) == 5          # four elements and the 4I diode, halves combined
