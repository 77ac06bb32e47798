"""Amplifier hand sizing: the report, the kit constants behind it, and the template it sizes."""
from __future__ import annotations

import re

import pytest

from olswapdac.blocks.amp import bench, sizing
from olswapdac.flow import spec


def test_report_has_every_row_with_a_verdict():
    rep = sizing.report()
    rows = [ln for ln in rep.splitlines() if ln.startswith("| ") and not ln.startswith("| row")]
    names = {r.split("|")[1].strip() for r in rows}
    for n in ("feedback resistor", "swing low end", "swing high end", "GBW (unity loop gain)", "phase margin",
              "Miller capacitor", "slew and settling", "noise at 10 kHz (input-referred)", "THD at 20 kHz",
              "PSRR at 1 kHz", "quiescent current", "area"):
        assert n in names, n
    for r in rows:
        verdict = r.rstrip(" |").split("|")[-1].strip()
        assert verdict.startswith(("confirmed", "misses")), r
        if verdict.startswith("misses"):
            assert "open list" in verdict, r


def test_hand_figures_meet_the_limits_they_confirm():
    """The hand figures whose rows the report confirms meet their limits (spec.yaml)."""
    h = sizing.hand()
    for rid in ("gbw", "phase_margin", "settling", "noise", "thd", "iq", "area", "swing_low", "swing_high"):
        v = h["pm" if rid == "phase_margin" else rid]
        assert spec.limit_passes(spec.row("amp", rid), v), (rid, v)
    # DAC full scale fits the lowest supply at rppd +10 %, the swing row's distance from the rail below it
    assert h["out_range"][2] <= min(spec.conditions("amp")["supply_V"]) - spec.limit("amp", "swing_low")


def test_template_has_only_kit_devices_and_cdl_primitives():
    sp = bench.subckt()
    body = [ln for ln in sp.splitlines() if ln and not ln.startswith(("*", ".subckt", ".ends"))]
    assert body and all(ln.startswith("X") for ln in body)
    assert all(re.search(r" (sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim) ", ln) for ln in body)
    cdl = bench.subckt(cdl=True)
    cbody = [ln for ln in cdl.splitlines() if ln and not ln.startswith(("*", ".subckt", ".ends"))]
    assert len(cbody) == len(body)
    assert all(ln[0] in "MRC" for ln in cbody)
    assert all(" W=" in ln for ln in cbody if ln[0] == "M")


def test_miller_capacitance_sets_only_the_miller_capacitors():
    """The design value the Miller-capacitance sweep sets: half of sizing.C_C (what
    tests/faults/amp/comp_half.patch draws) halves CC1 and CC2 and moves no other device."""
    a = {d.name: d for d in sizing.devices()}
    assert a == {d.name: d for d in sizing.devices(sizing.C_C)}
    b = {d.name: d for d in sizing.devices(sizing.C_C / 2)}
    for n in a:
        area_a, area_b = a[n].w * a[n].l, b[n].w * b[n].l
        if n in ("CC1", "CC2"):
            assert area_b == pytest.approx(area_a / 2)
        else:
            assert area_b == area_a


@pytest.mark.spice
def test_hand_constants_match_the_kit():
    m = sizing.characterise()
    assert m["KP_N"] == pytest.approx(sizing.KP_N, rel=0.1)
    assert m["KP_P"] == pytest.approx(sizing.KP_P, rel=0.1)
    assert m["COX"] == pytest.approx(sizing.COX, rel=0.1)
    assert m["KF_N"] == pytest.approx(sizing.KF_N, rel=0.15)
    assert m["KF_P"] == pytest.approx(sizing.KF_P, rel=0.15)


def test_summing_node_meets_the_divider_compliance():
    """Interface with the stage: its outputs (the summing node) need the voltage its headroom gives at
    ss, 3.0 V, 85 C; the amplifier's VREF holds them there, and full scale still fits 3.0 V."""
    from olswapdac.blocks.stage import sizing as stage_sizing
    out_min = dict(stage_sizing.headroom())["output minimum"]
    assert sizing.VREF >= out_min - 1e-9, (sizing.VREF, out_min)
    assert sizing.VREF + sizing.I_FS * sizing.R_F * 1.1 <= min(spec.conditions("amp")["supply_V"]) - \
        spec.limit("amp", "swing_low")
