"""The layout faults of the specification and the two LVS damages, each a patch on a copy of the project
(tests/faults/<block>/*.patch; faultcopy.py). Each copy runs the whole layout flow through the ordinary
command `olswapdac layout <block>`: the kit's full DRC deck, MIM.e with nets, Magic's boxes explained,
LVS with device sizes, the guard/dummy rule script and the area. The test asserts which checks fail
and that every other check passes on the damaged copy.

Planted faults (the specification's "In layout, an opened feedback resistor, a shorted pair of divider
outputs and a spacing cut must fail LVS and DRC"; "A layout rule script checks the guard ring and
dummies around the mirror quad"):
    stage/short_outputs   two divider outputs bridged in the mirror quad     LVS
    stage/spacing         a metal3 stub 0.1 um from the next output track   DRC (M3.b); Magic's DRC too
    stage/no_guard        the quad's guard ring reduced to one tap          rule script (guard); Magic's
                                                                             LU.b (n-diffusion farther than
                                                                             20 um from a p-tap) too
    stage/no_dummy        no dummy column at either end of the quad         rule script (dummies)
    amp/open_rf           the feedback resistor's top end left open         LVS
    amp/spacing           a metal3 sliver 0.1 um from the out track         DRC (M3.b); Magic's DRC too
LVS damages (DRC stays clean, LVS alone fails), each in the LVS reference of the copy (the layout is
drawn from the design; the kit's Magic device generator draws W and L on a 10 nm grid, so a 5 nm step
is made on the reference's side):
    stage/lvs_mos_w       one MOS's W one 5 nm grid step off (MBC of stage_bias, 8 um, one finger)
    stage/lvs_rppd_w      one rppd's W one 5 nm grid step off (RB of stage_bias, 1 um)
    stage/lvs_cmim_w      one cap_cmim's W one 5 nm grid step off (CF1 of stage_filter_o1a, 16 x 25 um)
    stage/lvs_port_swap   the reference's .subckt stage_inv with ports a and y swapped
    amp/lvs_mos_w         one MOS's W one 5 nm grid step off (MB0, 8 um, one finger)
The tolerance the W/L steps lie past: tests/faults/test_lvs_tolerance.py. The amplifier's reference is
one flat subcircuit (no subcircuit the top instantiates by position), so it has no port-swap damage:
that item is on the open list.
"""
import pytest

import faultcopy

pytestmark = [pytest.mark.layout]

CHECKS = ("drc", "mim", "magic", "lvs", "rules", "area")

# patch -> (cell, the checks that must fail, a test of the failure's own evidence)
EXPECT = {
    "stage/short_outputs": ("stage", {"lvs"}, lambda v: v["lvs_summary"] == "netlists do not match"),
    "stage/spacing": ("stage", {"drc", "magic"}, lambda v: v["drc_rules"].get("M3.b", 0) >= 1
                      and set(v["drc_rules"]) == {"M3.b"}),
    "stage/no_guard": ("stage", {"rules", "magic"}, lambda v: any(e.startswith("guard") for e in v["rules_errors"])),
    "stage/no_dummy": ("stage", {"rules"}, lambda v: any(e.startswith("dummies") for e in v["rules_errors"])),
    "stage/lvs_mos_w": ("stage", {"lvs"}, lambda v: v["lvs_summary"] == "netlists do not match"),
    "stage/lvs_rppd_w": ("stage", {"lvs"}, lambda v: v["lvs_summary"] == "netlists do not match"),
    "stage/lvs_cmim_w": ("stage", {"lvs"}, lambda v: v["lvs_summary"] == "netlists do not match"),
    "stage/lvs_port_swap": ("stage", {"lvs"}, lambda v: v["lvs_summary"] == "netlists do not match"),
    "amp/open_rf": ("amp", {"lvs"}, lambda v: v["lvs_summary"] == "netlists do not match"),
    "amp/spacing": ("amp", {"drc", "magic"}, lambda v: v["drc_rules"].get("M3.b", 0) >= 1 and set(v["drc_rules"]) == {"M3.b"}),
    "amp/lvs_mos_w": ("amp", {"lvs"}, lambda v: v["lvs_summary"] == "netlists do not match"),
}
PATCHES = tuple(EXPECT)


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    plans = {name: (lambda c, cell=cell: c.layout(cell)) for name, (cell, _, _) in EXPECT.items()}
    return faultcopy.run_all(tmp_path_factory.mktemp("layout_faults"), plans)


def verdict(v: dict) -> dict:
    """check -> True (passes) / False (fails) / None (does not apply) from a flow's result.json: the rule
    script applies to the stage (its mirror quad), the area row to both blocks."""
    missing = [k for k in CHECKS + ("ok", "drc_rules", "lvs_summary", "rules_errors") if k not in v]
    if missing:
        raise AssertionError(f"result.json lacks {missing}: the flow's report is incomplete")
    return {k: v[k] for k in CHECKS}


def judge(v: dict, cell: str, fails: set) -> list[str]:
    """What is wrong with a damaged copy's flow: a check meant to fail that passes, or another check
    that does not pass (a check that did not run is never a pass)."""
    got = verdict(v)
    bad = []
    for k in CHECKS:
        applies = not (k == "rules" and cell == "amp")
        if k in fails:
            if got[k] is not False:
                bad.append(f"{k} should fail, got {got[k]}")
        elif applies and got[k] is not True:
            bad.append(f"{k} should pass, got {got[k]}")
        elif not applies and got[k] is not None:
            bad.append(f"{k} does not apply to {cell}, got {got[k]}")
    if v["ok"]:
        bad.append("the flow's result is PASS")
    return bad


@pytest.mark.parametrize("name", PATCHES)
def test_layout_fault_fails_only_its_check(copies, name):
    cell, fails, evidence = EXPECT[name]
    r, v = faultcopy.result(copies, name)
    print(f"{name}: exit {r.exit}; " + ", ".join(f"{k} {v[k]}" for k in CHECKS) +
          f"; DRC {v['drc_rules']}; LVS {v['lvs_summary']}; rules {v['rules_errors']}")
    assert not judge(v, cell, fails), judge(v, cell, fails)
    assert evidence(v), v
    assert r.exit == 1, "the layout command fails on a damaged copy"


# ---------------------------------------------------------------- the judge itself, on planted reports

def _clean(cell="stage"):
    return dict(drc=True, drc_count=0, drc_rules={}, mim=True, magic=True, lvs=True, lvs_summary="netlists match",
                rules=None if cell == "amp" else True, rules_errors=[], area=True, ok=False)


@pytest.mark.parametrize("cell", ["stage", "amp"])
@pytest.mark.parametrize("check", CHECKS)
def test_judge_one_bad_item(cell, check):
    """One check failing while the rest pass: right when it is the expected one, wrong otherwise; a
    check that did not run (None) where it applies is never a pass."""
    if check == "rules" and cell == "amp":
        v = _clean(cell)
        v["rules"] = False
        assert judge(v, cell, {"lvs"}) != []
        return
    v = _clean(cell)
    v[check] = False
    assert judge(v, cell, {check}) == []
    other = "lvs" if check != "lvs" else "drc"
    assert judge(v, cell, {other}) != []
    v[check] = None
    assert judge(v, cell, {other}) != []


def test_judge_refuses_a_passing_flow_and_a_garbled_report():
    v = _clean()
    v["ok"] = True
    v["lvs"] = False
    assert judge(v, "stage", {"lvs"}) == ["the flow's result is PASS"]
    g = _clean()
    del g["lvs"]
    with pytest.raises(AssertionError, match="lacks"):
        judge(g, "stage", {"lvs"})
