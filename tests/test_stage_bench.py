"""Transistor-level stage bench (ngspice + SG13G2): spec checks at typical and two extremes, numerical
trust, reproducibility and the planted faults. Short forms here; the full Monte Carlo is @slow.

All short runs go through one process pool so that 2 CI cores stay busy (~15 runs of ~20 s).
"""

import pytest

from olswapdac.common import spec
from olswapdac.common.ngspice import parallel_map
from olswapdac.stage import bench

pytestmark = [pytest.mark.spice]

TYP = ("mos_tt", 3.3, 27.0)
EXTREMES = [("mos_ss", 3.0, 85.0), ("mos_ff", 3.6, -40.0)]
SEED = 7
SHORT = 1          # rotation periods averaged in the short form


def _job(cond, mc, sample, fault="none", reltol=bench.RELTOL, label="", rotation=True):
    c, v, t = cond
    return dict(corner=c, vdd=v, temp=t, seed=SEED, sample=sample, mc=mc, rotation=rotation, fault=fault,
                periods=SHORT, reltol=reltol, label=label)


PLAN = {
    "typ": [_job(TYP, 2, i) for i in range(2)],
    "ss": [_job(EXTREMES[0], 2, i) for i in range(2)],
    "ff": [_job(EXTREMES[1], 2, i) for i in range(2)],
    "fine": [_job(TYP, 2, 1, reltol=1e-4)],
    "repeat": [_job(TYP, 2, 0, label="_repeat")],
    "stuck": [_job(TYP, 2, i, fault="stuck") for i in range(2)],
    "nominal": [_job(TYP, 0, 0)],
    "stretch_widen": [_job(TYP, 0, 0, fault="stretch_widen")],
    "widen": [_job(TYP, 0, 0, fault="widen")],
    "filter_cap": [_job(TYP, 0, 0, fault="filter_cap")],
}


@pytest.fixture(scope="module")
def runs():
    keys = [(k, i) for k, js in PLAN.items() for i in range(len(js))]
    res = parallel_map(bench.run_one, [PLAN[k][i] for k, i in keys], progress="stage short benches")
    out = {k: [None] * len(js) for k, js in PLAN.items()}
    for (k, i), m in zip(keys, res):
        out[k][i] = m
    return out


def _passed(ms, rid):
    c = [c for c in bench.checks(ms, "test") if c.rid == rid]
    assert c, rid
    print(c[0].line())
    return c[0].passed


@pytest.mark.parametrize("which", ["typ", "ss", "ff"])
def test_spec_checks_typical_and_extremes(runs, which):
    ms = runs[which]
    assert _passed(ms, "ratio_error_rotated") is True
    assert _passed(ms, "ripple_msb") is True
    for m in ms:
        assert m.extra["one_hot"], "exactly one phase active in every clock period"
        assert all(abs(d - 1e-6) < 5e-9 for d in m.phase_durations), m.phase_durations
        assert all(-5e-9 < x < 0 for x in m.transition_durations), "make before break, overlap < 5 ns"
        assert len(m.element_currents) == 4 and all(len(r) == 4 for r in m.element_currents)


def test_ratio_error_converges_with_reltol(runs):
    a, b = runs["typ"][1], runs["fine"][0]
    for o in a.ratio_error:
        d = abs(a.ratio_error[o] - b.ratio_error[o])
        print(o, a.ratio_error[o], b.ratio_error[o], d)
        assert d <= spec.row("stage", "ratio_error_rotated")["max"] / 10
        assert d < 1e-7
    assert abs(a.ratio_error["o1a"]) > 1e-7, "a mismatched sample, not a symmetric one that proves nothing"


def test_same_seed_same_numbers(runs):
    a, b = runs["typ"][0], runs["repeat"][0]
    assert a.ratio_error == b.ratio_error and a.ripple_pp == b.ripple_pp
    assert runs["typ"][0].ratio_error != runs["typ"][1].ratio_error


def test_fault_stuck_fails_ratio_error(runs):
    assert _passed(runs["typ"], "ratio_error_rotated") is True
    assert _passed(runs["stuck"], "ratio_error_rotated") is False
    for m in runs["stuck"]:
        assert all(d != d for d in m.phase_durations), "the ring counter's outputs show no rotation"


def test_fault_stretch_with_widen_fails_ratio_error_widen_alone_passes(runs):
    assert _passed(runs["nominal"], "ratio_error_rotated") is True
    sw = runs["stretch_widen"][0]
    assert sw.phase_durations[1] == pytest.approx(1.3e-6, rel=0.01), "the ring counter's output shows the stretch"
    assert _passed(runs["stretch_widen"], "ratio_error_rotated") is False
    assert _passed(runs["widen"], "ratio_error_rotated") is True
    w = runs["widen"][0]
    el = [sum(r) / 4 for r in w.element_currents]
    assert el[0] / (sum(el[1:]) / 3) - 1 > 0.01, "the widened element really carries more current"


def test_fault_filter_cap_fails_ripple(runs):
    assert _passed(runs["nominal"], "ripple_msb") is True
    assert _passed(runs["filter_cap"], "ripple_msb") is False


@pytest.mark.slow
@pytest.mark.parametrize("cond", [TYP] + EXTREMES)
def test_full_monte_carlo(cond):
    ms = bench.run_samples(*cond, mc=40, seed=SEED)
    print(bench.summary(ms))
    assert _passed(ms, "ratio_error_rotated") is True
    assert _passed(ms, "ripple_msb") is True
