"""Layout flow on the mirror quad test cell: Magic Tcl, KLayout DRC/LVS, the guard/dummy rule
script and planted layout faults.  Tool-free tests first; the rest need Magic + KLayout + kit."""

import pytest

from olswapdac.layout import flow, klayout as kdecks, quad
from olswapdac.layout.sizes import PROVISIONAL

SIZES = dict(PROVISIONAL, source="test")


needs_tools = pytest.mark.layout   # fails (never skips) where a tool is missing: tests/conftest.py


# ---------------------------------------------------------------- without tools

def test_reference_cdl_splits_elements_into_halves():
    cdl = quad.reference_cdl(sizes=SIZES)
    ms = [ln for ln in cdl.splitlines() if ln.startswith("M")]
    rs = [ln for ln in cdl.splitlines() if ln.startswith("R")]
    assert len(ms) == 8 and len(rs) == 8
    assert all("W=5.0u L=2.0u" in ln for ln in ms)
    assert all("w=2.0u l=5.0u" in ln for ln in rs)
    # each element: two MOS halves on one drain, two resistor halves in series to VSS
    for e in "ABCD":
        assert sum(f" OUT{e} G S{e} VSS" in ln for ln in ms) == 2
        assert any(f" S{e} MID{e} VSS rppd" in ln for ln in rs)
        assert any(f" MID{e} VSS VSS rppd" in ln for ln in rs)


def test_lyrdb_parse(tmp_path):
    p = tmp_path / "r.lyrdb"
    p.write_text("<report-database><items>"
                 "<item><category>'M2.b'</category></item>"
                 "<item><category>'M2.b'</category></item>"
                 "<item><category>'M3.b'</category></item></items></report-database>")
    assert kdecks.parse_lyrdb(p) == {"M2.b": 2, "M3.b": 1}


# ---------------------------------------------------------------- with tools

@needs_tools
def test_tcl_uses_kit_generators_without_ports(tmp_path):
    q = quad.build(sizes=SIZES)
    tcl = q.cell.tcl(tmp_path / "x.gds")
    gens = [ln for ln in tcl.splitlines() if ln.startswith("magic::gencell")]
    assert len(gens) == 20                      # 10 nmos (8 + 2 dummies) + 10 rppd
    assert all("doports 0" in ln for ln in gens)
    assert sum("sg13g2::sg13_hv_nmos" in ln for ln in gens) == 10
    assert tcl.count("port make") == 6          # G OUTA..OUTD VSS


@pytest.mark.layout
@needs_tools
def test_quad_drc_lvs_rules_clean():
    r = flow.run("quad", "none", png=False)
    assert r.drc_count == 0, r.drc_rules
    assert r.magic_drc == 0
    assert r.lvs_match, r.lvs_summary
    assert r.rules_ok, r.rules
    # device sizes as compared: halves combined back into the element (W 10u, series l 10u)
    mos = [d for d in r.devices if "sg13_hv_nmos" in d]
    res = [d for d in r.devices if "rppd" in d]
    assert len(mos) == 4 and all("L=2u" in d and "W=10u" in d for d in mos)
    assert len(res) == 4 and all("w=2u" in d and "l=10u" in d for d in res)
    assert r.ok
    # Magic R+C extraction: kit devices, parasitic resistors and capacitors
    rc = r.pex["rc"].read_text()
    assert "sg13_hv_nmos" in rc and " rppd " in rc
    assert r.pex["rc_res"] > 0 and r.pex["rc_caps"] > 0


@pytest.mark.layout
@needs_tools
def test_fault_short_outputs_fails_lvs():
    r = flow.run("quad", "short_outputs", drc=False, rules=False, png=False)
    assert not r.lvs_match
    assert r.lvs_summary == "netlists do not match"


@pytest.mark.layout
@needs_tools
def test_fault_spacing_fails_drc():
    # the metal rule tables suffice to see the cut; the clean cell is checked on the full deck above
    r = flow.run("quad", "spacing", lvs=False, rules=False, png=False, drc_tables=("metaln",))
    assert r.drc_count > 0
    assert r.drc_rules.get("M3.b", 0) >= 1, r.drc_rules
    # Magic sees the cut too, and a box of a rule other than MIM.e is never explained away
    assert r.magic_rules.get("M3.b", 0) >= 1 and r.magic_unexplained == r.magic_drc, r.magic_rules


@pytest.mark.layout
@needs_tools
@pytest.mark.parametrize("fault,word", [("no_guard", "guard"), ("no_dummy", "dummies")])
def test_rule_script_catches_missing_guard_or_dummies(fault, word):
    r = flow.run("quad", fault, drc=False, lvs=False, png=False)
    assert r.rules_ok is False
    assert any(e.startswith(word) for e in r.rules["errors"]), r.rules


# ---------------------------------------------------------------- the stage's own mirror quad

@pytest.mark.layout
@pytest.mark.slow
@needs_tools
def test_stage_mirror_quad_matches_stage_template():
    """The quad alone (it is also inside the whole stage, tested in test_layout_stage_parts)."""
    r = flow.run("stage_quad", "none", png=False, pex=False)
    assert r.drc_count == 0, r.drc_rules
    assert r.magic_drc == 0
    assert r.lvs_match, r.lvs_summary
    assert r.rules_ok, r.rules
    from olswapdac.layout.quad import stage_quad_cdl
    cdl = stage_quad_cdl()
    assert cdl.startswith(".subckt stage_mirror_quad") and "sg13_hv_nmos W=" in cdl
    mos = [d for d in r.devices if "sg13_hv_nmos" in d]
    assert len(mos) == 5          # four elements and the 4I diode, halves combined


@pytest.mark.layout
def test_magic_runs_print_no_warning_and_a_warning_fails(tmp_path):
    """Magic's logs are read in full: a clean run prints no warning (the Tcl 8 open-file limit warning is
    fixed at its cause), and a run that prints one fails naming it."""
    from olswapdac.common.pdk import ToolError
    from olswapdac.layout.magic import run_magic, warnings_in
    ok = tmp_path / "ok.tcl"
    ok.write_text('puts "hello"\nquit -noprompt\n')
    log = run_magic(ok, tmp_path)
    assert "hello" in log and not warnings_in(log)
    bad = tmp_path / "bad.tcl"
    bad.write_text('puts "WARNING: planted"\nquit -noprompt\n')
    with pytest.raises(ToolError, match="planted"):
        run_magic(bad, tmp_path)
