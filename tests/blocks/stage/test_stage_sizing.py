"""Stage hand sizing and netlists: figures come from code, the stage holds no ideal element, CDL form works."""
import re

import pytest

from olswapdac.blocks.stage import bench, sizing
from olswapdac.flow import spec


def test_report_rows_end_in_a_verdict():
    rep = sizing.report()
    rows = [ln for ln in rep.splitlines() if re.match(r"\| \d+ \|", ln)]
    assert len(rows) >= 10
    for ln in rows:
        assert re.search(r"\| (confirmed|misses)[^|]*\|$", ln), ln


def test_element_sigma_from_kit_coefficients():
    s = sizing.element_sigma()
    t = sizing._mm_terms()
    # Pelgrom on the kit numbers: 7 mV*um over sqrt(400*40 um^2) = 55 uV, times gm/I / (1+gmR)
    assert t["s_vt"] == pytest.approx(sizing.kit_mismatch()["nmos_delvto"] / (400 * 40) ** 0.5)
    assert 5e-5 < s < 2e-4


def test_rotated_budget_below_limit_and_the_ripple_row_states_its_miss():
    """The ripple limit is the specification's 61 nA; the hand analysis states what this design reaches
    against it (its 3-sigma ripple) and by how much it misses, with no verdict that moves the limit."""
    ro, tr, se = sizing.rout_error(), sizing.timing_residual(), sizing.switch_errors()
    assert ro["err"] + ro["err_c"] + tr["err"] + se["residual"] < spec.limit("stage", "ratio_error_rotated")
    assert spec.limit("stage", "ripple_msb") == 61e-9
    assert not hasattr(sizing, "ripple_limit_revised") and not hasattr(sizing, "LIMIT_MOVE_MAX")
    r3 = sizing.ripple_3sigma()
    row10 = next(ln for ln in sizing.report().splitlines() if ln.startswith("| 10 |"))
    assert "limit of 61 nA" in row10 and f"{r3 * 1e9:.0f} nA" in row10, row10
    assert f"misses by {(r3 - 61e-9) * 1e9:.0f} nA" in row10, row10
    assert spec.row("stage", "ratio_error_rotated")["max"] == 3e-5


def test_area_fits():
    a = sizing.area_mm2()
    assert max(a.values()) <= spec.limit("stage", "area")


def test_stage_subcircuit_has_no_ideal_element():
    net = bench.stage_netlist()
    for ln in net.splitlines():
        s = ln.strip()
        if not s or s.startswith(("*", ".subckt", ".ends", "+")):
            continue
        assert s[0] in "Xx", f"non-subcircuit instance in the stage: {s}"
        assert re.search(r"\b(sg13_hv_nmos|sg13_hv_pmos|rppd|cap_cmim|stage_\w+)\s", s + " "), s


def test_cdl_form_emits_primitives():
    net = bench.stage_netlist(cdl=True)
    kinds = {ln.strip()[0] for ln in net.splitlines()
             if ln.strip() and not ln.strip().startswith(("*", ".", "X"))}
    assert kinds == {"M", "R", "C"}
    assert re.search(r"^MME0 d0 iin s0 vss sg13_hv_nmos W=400.0u L=40.0u", net, re.M)


def test_switch_matrix_maps_element_k_to_slot_k_plus_p():
    net = bench.stage_netlist()
    for k in range(4):
        for p in range(4):
            assert re.search(rf"^XMS{k}{p} slot{(k + p) % 4} g{p} c{k} vss sg13_hv_nmos", net, re.M)


def test_every_element_and_filter_as_sized():
    """The four elements alike and the filter capacitors as the size set gives them (the product has no
    other sizes: a planted fault is a patch on a copy, tests/faults/)."""
    p = sizing.params()
    assert all(e == p["el"][0] for e in p["el"])
    m1 = sizing.msb().cf_m1
    assert p["cf_m"] == {"o2": (2 * m1, 2 * m1), "o1a": (m1, m1), "o1b": (m1, m1)}


def test_outputs_held_at_the_amplifier_summing_node():
    from olswapdac.blocks.amp import sizing as amp
    assert sizing.V_LOAD == pytest.approx(amp.VREF)
    assert dict(sizing.headroom())["margin"] >= 0


def test_tau_filter_is_the_ladder_first_order_equivalent():
    t1, t2 = sizing.ladder_taus()
    assert sizing.tau_filter("o2") == pytest.approx(2 * t1 + t2)
    assert sizing.tau_filter("o1") == sizing.tau_filter("o2")


@pytest.mark.spice
@pytest.mark.parametrize("key", ["tt", "ss85", "ff-40"])
def test_mirror_constants_match_the_kit(key):
    """The hand constants of the transfer estimate, re-measured on the kit at their condition."""
    m = sizing.characterise_mirror(key)
    print(key, m)
    assert m["di_l"] == pytest.approx(sizing.KIT_DI_L[key], rel=0.03)
    assert m["di_vds"] == pytest.approx(sizing.KIT_DI_VDS[key], rel=0.03)
    assert m["vgs_deg"] == pytest.approx(sizing.KIT_VGS_DEG[key], abs=0.005)
    assert m["r_rel"] == pytest.approx(sizing.KIT_R_REL[key], rel=0.005)


def test_transfer_estimate_closed_form():
    """The rppd end term by hand: 2 x 35 ohm*um / 40 um = 1.75 ohm on 981 ohm (R/4 at tt) against 3925 ohm,
    times gmR/(1+gmR); the random part is the reference (a quarter of the element's area: 2x its sigma)
    against the mean of four elements (half an element's sigma)."""
    t = sizing.transfer_error("tt")
    gmr = 4.02 * 125e-6 * 4000 * 0.981
    assert t["gmr"] == pytest.approx(gmr, rel=1e-3)
    assert t["r"] == pytest.approx(1.75 * (1 / 981.0 - 1 / 3924.0) * gmr / (1 + gmr), rel=0.01)
    assert t["sigma_ref"] == pytest.approx(2 * t["sigma_el"], rel=0.01)
    assert t["sigma"] == pytest.approx(t["sigma_el"] * (4 + 0.25) ** 0.5, rel=0.01)
    assert t["systematic"] == pytest.approx(t["l"] + t["vds"] + t["r"])
    assert 1e-3 < t["systematic"] < 3e-3            # measured on the bench: +1.9..2.0e-3 mean at tt
