"""One generator, many stages: a size set names its cells and sizes its devices; stage 2 is a size set,
not a copy of the MSB stage's templates or layout code."""
from dataclasses import replace

import pytest

from olswapdac.blocks.stage import layout, sizing
from olswapdac.blocks.stage.netlist import stage_netlist
from olswapdac.tools import spice


def stage2() -> sizing.SizeSet:
    """A quarter-current stage (4I = 125 uA): elements a quarter as wide (in 20 fingers, which the quad
    splits into its units), resistors four times as long."""
    m = sizing.msb()
    return replace(m, name="stage2", el=dict(m.el, w=m.el["w"] / 4, ng=20), ref=dict(m.ref, w=m.ref["w"] / 4),
                   el_r=dict(m.el_r, l=round(4 * m.el_r["l"], 2)), ref_r=dict(m.ref_r, l=round(4 * m.ref_r["l"], 2)))


def test_second_size_set_names_every_cell_after_itself():
    subs = spice.subckts(stage_netlist(cdl=True, sizes=stage2()))
    assert "stage2" in subs and all(n == "stage2" or n.startswith("stage2_") for n in subs)
    msb = spice.subckts(stage_netlist(cdl=True))
    assert sorted(n.replace("stage2", "stage") for n in subs) == sorted(msb)
    assert subs["stage2"].pins == msb["stage"].pins
    quad = subs["stage2_mirror_quad"].body
    me0 = next(c for c in quad if c[0] == "MME0")
    assert spice.params(me0)["w"] == "100.0u"                   # its own sizes
    assert spice.params(next(c for c in msb["stage_mirror_quad"].body if c[0] == "MME0"))["w"] == "400.0u"


def test_msb_is_the_default_size_set():
    assert stage_netlist() == stage_netlist(sizes=sizing.msb())
    assert sizing.params() == sizing.params(sizes=sizing.msb())


@pytest.mark.layout
def test_layout_cells_named_from_the_instance():
    b = layout.build(sizes=stage2())
    assert b.cell.name == "stage2" and [c.name for c in b.subcells] == ["stage2_mirror_quad", "stage2_rest"]
    assert b.quad_cell == "stage2_mirror_quad"
    assert ".subckt stage2 " in b.cdl and "stage_" not in b.cdl
    tcl = b.cell.tcl(None)
    assert "getcell stage2_rest" in tcl and "getcell stage2_mirror_quad" in tcl
    assert layout.build_part(part="bias", sizes=stage2()).cell.name == "stage2_bias"
