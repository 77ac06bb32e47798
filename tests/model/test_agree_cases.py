"""The three extracted samples that missed the agreement at mc 40 (issue 23), from their measured inputs
(tests/cases/agreement_extracted_cases.json, written by tests/cases/agreement_extracted_cases.py), and the
root cause on a closed form: a charge that comes once per phase, mid-phase, taken into a steady current.

In the extracted view the clock's falling edge (0.5 us into every phase) reaches element 0 through the
layout's wiring. With element currents averaged over the middle half of each phase, that once-per-phase
charge became part of a steady current, which the timing term scales with the phase's length: the model
missed 2.5e-8 of ratio error per 0.1 clock of stretch on every stretched sample, visible only where a slot's
figure was a near-cancellation. Averaged over each phase's quiet interior (waves.quiet_interior) the charge
stays in the transition window's tail, counted once, and the three agree (or lie below their floor).

tests/faults/test_model_faults.py runs these tests on a copy of the project with the model's timing term
dropped (tests/faults/model/drop_timing.patch): there the agreement ones must fail.
"""
import json
from pathlib import Path

import numpy as np
import pytest

from olswapdac.flow import spec
from olswapdac.model import agree, waves
from olswapdac.model.measurement import OUTPUTS, StageMeasurement, ratio_errors

CASES = json.loads((Path(__file__).resolve().parents[1] / "cases" / "agreement_extracted_cases.json").read_text())
LIMIT = spec.limit("stage", "agreement")


def _measurement(c: dict) -> StageMeasurement:
    return StageMeasurement(corner=c["corner"], vdd=c["vdd"], temp=c["temp"], seed=c["seed"], sample=c["sample"],
                            rotation=True, ratio_error=c["ratio_error"], resolution=c["resolution"])


def _x(c: dict, how: str) -> dict:
    x = {k: np.array(v) for k, v in c["inputs"][how].items()}
    x.update(closure=c["closure"], closure_by_output=c["closure_by_output"])
    return x


def _rows(c: dict, how: str) -> dict:
    return {r["out"]: r for r in agree.compare(_measurement(c), x=_x(c, how))}


def _case(label, sample):
    return next(c for c in CASES if c["set"] == label and c["sample"] == sample)


# the slot each case missed on at mc 40, as the sign-off run printed it
MISSED = [("stretch 1.02", 11, "o2"), ("stretch 1.1", 22, "o1a"), ("stretch 1.1", 36, "o1a")]


def test_the_cases_are_the_three_misses():
    assert [(c["set"], c["sample"]) for c in CASES] == [(s, n) for s, n, _ in MISSED]
    for c in CASES:
        assert (c["corner"], c["vdd"], c["temp"], c["seed"], c["view"]) == ("mos_tt", 3.3, 27.0, 7, "extracted")


@pytest.mark.parametrize("label,sample,out", MISSED)
def test_verdict_of_the_mended_model(label, sample, out):
    """The verdict on each: 22 and 36 are held and agree within a few % (they missed by 37 % and 29 %);
    11's o2 (-4.9e-9) lies below ten times its floor (its resolution 3.3e-9) and is reported, not held."""
    c = _case(label, sample)
    r = _rows(c, "quiet_interior")[out]
    floor = max(c["resolution"], abs(c["closure"]))
    assert r["res"] == pytest.approx(floor)
    if abs(c["ratio_error"][out]) > agree.RESOLVED * floor:
        assert r["rel"] is not None and r["rel"] < 0.05 and agree.within_limit(r["rel"])
    else:
        assert sample == 11 and r["rel"] is None
    # every comparison of the case that is held agrees
    assert all(agree.within_limit(x["rel"]) for x in _rows(c, "quiet_interior").values() if x["rel"] is not None)


@pytest.mark.parametrize("label,sample,out", MISSED[1:])
def test_with_mid_phase_currents_the_model_misses(label, sample, out):
    """The same samples with the old element currents (middle half of each phase): held and outside 20 %."""
    r = _rows(_case(label, sample), "mid_half")[out]
    assert r["rel"] is not None and not agree.within_limit(r["rel"])


def test_the_old_miss_is_one_term_scaled_by_the_stretch():
    """Old minus mended model: the same on both 1.1 samples (not mismatch), five times smaller at 1.02."""
    def shift(c):
        a, b = _rows(c, "mid_half"), _rows(c, "quiet_interior")
        return np.array([a[o]["model"] - b[o]["model"] for o in OUTPUTS])
    s22, s36, s11 = shift(_case("stretch 1.1", 22)), shift(_case("stretch 1.1", 36)), shift(_case("stretch 1.02", 11))
    assert np.abs(s22).max() > 2e-8
    np.testing.assert_allclose(s22, s36, rtol=0.1)
    np.testing.assert_allclose(s11 * 5, s22, rtol=0.25)
    assert np.sign(s22[0]) == -1 and np.all(np.sign(s22[1:]) == 1)   # o2 down, o1a and o1b up


def test_floor_is_the_spec_rows():
    cmp = spec.row("stage", "agreement")["compare"]
    assert agree.RESOLVED == cmp["floor_factor"] == 10
    assert cmp["ratio_error_floor"] == ["resolution", "closure"]
    m = StageMeasurement(corner="mos_tt", vdd=3.3, temp=27.0, seed=7, sample=0, rotation=True, resolution=1e-9)
    assert agree.floor(m, {"closure": -3e-9}, "ratio_error") == 3e-9
    assert agree.floor(m, {"closure": 2e-10}, "ratio_error") == 1e-9
    assert agree.floor(m, {"closure": float("nan")}, "ratio_error") == 1e-9
    assert agree.floor(m, {"ripple_resolution": 4e-9}, "ripple_pp") == 4e-9


def test_a_figure_just_above_and_below_its_floor():
    """Held just above ten floors, reported (unresolved) just below: the floor's both sides."""
    c = dict(_case("stretch 1.1", 36))
    floor = max(c["resolution"], abs(c["closure"]))
    for k, held in ((1.001, True), (0.999, False)):
        e = dict(c["ratio_error"], o1a=-agree.RESOLVED * floor * k)
        r = {x["out"]: x for x in agree.compare(_measurement(dict(c, ratio_error=e)), x=_x(c, "quiet_interior"))}
        assert (r["o1a"]["rel"] is not None) == held


# ------------------------------------------------------------------ the root cause on a closed form
T_CLK, EDGE, OV = 1e-6, 2e-9, 1e-9


def _synthetic(stretch: float, dip: float, periods: int = 3):
    """Ideal gates (phase 1 lasts `stretch` clocks, 1 ns overlaps), constant element currents, and on
    element 0 a dip of charge `dip` 0.5 us into every phase (as the clock's falling edge in the layout)."""
    per = [T_CLK, stretch * T_CLK, T_CLK, T_CLK]
    starts = np.cumsum([0.0] + per * periods)[:-1]
    t = np.unique(np.concatenate([np.linspace(0, starts[-1] + T_CLK, 200001),
                                  *[[s - OV, s - OV + EDGE, s + 0.5e-6 - 20e-9, s + 0.5e-6 + 20e-9] for s in starts]]))
    t = t[t >= 0]
    I0 = np.array([125e-6 * (1 + 1e-3), 125e-6 * (1 - 2e-3), 125e-6 * (1 + 0.5e-3), 125e-6 * (1 + 0.5e-3)])
    d = {"x": t}
    gate = np.zeros((4, len(t)))
    for j, s in enumerate(starts):
        p, e = j % 4, s + per[j % 4]
        g = np.clip((t - s) / EDGE + 0.5, 0, 1) * np.clip((e + OV - t) / EDGE + 0.5, 0, 1)
        gate[p] = np.maximum(gate[p], g)
    for p in range(4):
        d[f"g{p}"] = 3.3 * gate[p]
    w = 40e-9    # the dip: a triangle of area `dip` centred 0.5 us into each phase
    bump = sum(np.clip(1 - np.abs(t - (s + 0.5e-6)) / (w / 2), 0, None) for s in starts) * dip / (w / 2)
    on = gate / np.maximum(gate.sum(0), 1e-30)          # the current splits between conducting switches
    for k in range(4):
        ik = I0[k] - (bump if k == 0 else np.zeros_like(t))
        d[f"el{k}"] = ik
        for p in range(4):
            d[f"sw{k}{p}"] = ik * on[p]
    slots = waves.slot_currents(d)
    for o, sl in OUTPUTS.items():
        d[f"i_{o}"] = -sum(slots[s] for s in sl)
    a = starts[4] + 0.3 * T_CLK
    return d, (a, a + sum(per)), sum(per)


@pytest.mark.parametrize("stretch", [1.0, 1.1, 1.3])
def test_quiet_interior_keeps_a_mid_phase_charge_out_of_the_steady_current(stretch):
    d, (a, b), t_rot = _synthetic(stretch, dip=5e-15)
    x = waves.event_inputs(d, a, b, 1.65, t_rot)
    exact = ratio_errors({o: -waves.integ(d["x"], d[f"i_{o}"], a, b) for o in OUTPUTS})
    model = agree.model_of(x).ratio_errors()
    for o in OUTPUTS:
        assert model[o] == pytest.approx(exact[o], abs=1e-10), o
    # the middle half takes the dip into element 0's steady current; stretched, that misses
    quiet = waves.quiet_interior
    try:
        waves.quiet_interior = lambda d, spans, level: [[(r + 0.25 * (f - r), r + 0.75 * (f - r))
                                                         for r, f, _ in s] for s in spans]
        old = agree.model_of(waves.event_inputs(d, a, b, 1.65, t_rot)).ratio_errors()
    finally:
        waves.quiet_interior = quiet
    miss = max(abs(old[o] - exact[o]) for o in OUTPUTS)
    if stretch == 1.0:
        assert miss < 1e-10      # equal phases: each slot overcounts alike, and the ratio does not see it
    else:
        assert miss > 1e-7


def test_quiet_interior_refuses_a_phase_without_one():
    d, (a, b), _ = _synthetic(1.0, 0.0)
    spans = waves.phases(d, a, b, 1.65)
    short = [[(r, r + 0.6e-6, nr) for r, f, nr in s] for s in spans]
    with pytest.raises(ValueError, match="between its transition windows"):
        waves.quiet_interior(d, short, 1.65)
    assert all(u1 - u0 > 0.25e-6 for s in waves.quiet_interior(d, spans, 1.65) for u0, u1 in s)
