"""Transistor-level stage bench (ngspice + SG13G2): spec checks at typical and two extremes (mc 8 seed 7,
held through the open list docs/open_figures.yaml), numerical trust, reproducibility, the current
transfer against the hand analysis and the 14-bit INL from these measured samples (the planted faults:
tests/faults/test_stage_faults.py, each a patch on a copy). Short forms here; the full Monte Carlo is @slow.

All short runs go through one process pool so that 2 CI cores stay busy (~34 runs of ~20 s).
"""

import pytest

from olswapdac.blocks.stage import bench, block as stage_block, sizing
from olswapdac.flow import open_figures, spec
from olswapdac.tools.ngspice import parallel_map

pytestmark = [pytest.mark.spice]

_C = spec.conditions("stage")
_cond = lambda d: (d["corner"], float(d["vdd"]), float(d["temp"]))
TYP = _cond(_C["typical"])
EXTREMES = [_cond(d) for d in _C["extremes"]]
SEED = stage_block.SEED
MC = stage_block.SHORT_MC              # Monte Carlo samples per condition in the short form (the sign-off's short form)
MC_MORE = stage_block.SHORT_MC_MORE    # at the skewed corners and the ripple's cross pairs
SHORT = 1          # rotation periods averaged in the short form
# the skewed corners at both extreme supply/temperature pairs and the ripple's cross pairs (stage/spec.yaml)
MORE = {f"{d['corner']}_{d['vdd']:g}V_{d['temp']:g}C" + (f"_{d['res']}_{d['cap']}" if d.get("res") else ""): d
        for d in _C["skewed"] + _C["ripple_cross"]}


def _job(cond, mc, sample, reltol=bench.RELTOL, label="", rotation=True, res=None, cap=None):
    c, v, t = cond
    return dict(corner=c, vdd=v, temp=t, seed=SEED, sample=sample, mc=mc, rotation=rotation,
                periods=SHORT, reltol=reltol, label=label, res=res, cap=cap)


PLAN = {
    "typ": [_job(TYP, MC, i) for i in range(MC)],
    "ss": [_job(EXTREMES[0], MC, i) for i in range(MC)],
    "ff": [_job(EXTREMES[1], MC, i) for i in range(MC)],
    "fine": [_job(TYP, MC, 1, reltol=1e-4)],
    "repeat": [_job(TYP, MC, 0, label="_repeat")],
    "static": [_job(TYP, MC, i, rotation=False) for i in range(2)],
    "nominal": [_job(TYP, 0, 0)],
    **{k: [_job(_cond(d), MC_MORE, i, res=d.get("res"), cap=d.get("cap")) for i in range(MC_MORE)]
       for k, d in MORE.items()},
}


@pytest.fixture(scope="module")
def runs():
    keys = [(k, i) for k, js in PLAN.items() for i in range(len(js))]
    res = parallel_map(bench.run_one, [PLAN[k][i] for k, i in keys], progress="stage short benches")
    out = {k: [None] * len(js) for k, js in PLAN.items()}
    for (k, i), m in zip(keys, res):
        out[k][i] = m
    return out


def _check(ms, rid):
    c = [c for c in bench.checks(ms) if c.rid == rid]
    assert c, rid
    print(c[0].line())
    return c[0]


@pytest.mark.parametrize("which", ["typ", "ss", "ff"])
def test_spec_checks_typical_and_extremes(runs, which):
    ms = runs[which]
    cs = bench.checks(ms)
    assert {c.rid for c in cs} == {"ratio_error_rotated", "ripple_msb", "transfer_error"}
    assert cs[0].cond == dict(corner=ms[0].corner, vdd=ms[0].vdd, temp=ms[0].temp, view="schematic",
                              mc=MC, seed=SEED, rc="paired")
    open_figures.hold(cs)         # a miss must be on the open list; a listed figure must not pass
    for m in ms:
        assert m.extra["one_hot"], "exactly one phase active in every clock period"
        assert all(abs(d - 1e-6) < 5e-9 for d in m.phase_durations), m.phase_durations
        assert all(-5e-9 < x < 0 for x in m.transition_durations), "make before break, overlap < 5 ns"
        assert len(m.element_currents) == 4 and all(len(r) == 4 for r in m.element_currents)
        assert m.i_in == sizing.I_IN
        assert m.transfer_error == pytest.approx(sum(m.avg_out.values()) / sizing.I_IN - 1, abs=1e-12)


@pytest.mark.parametrize("which", list(MORE))
def test_spec_checks_skewed_corners_and_ripple_cross_pairs(runs, which):
    """The skewed corners (sf, fs) at both extreme supply/temperature pairs and the ripple's cross pairs
    (low-R, low-C sections with the other MOS corners), mc 4 seed 7: held through the open list like
    typical and the extremes; a cross pair's checks carry its R/C sections."""
    ms, d = runs[which], MORE[which]
    cs = bench.checks(ms)
    assert {c.rid for c in cs} == {"ratio_error_rotated", "ripple_msb", "transfer_error"}
    rc = f"{d['res']}/{d['cap']}" if d.get("res") else "paired"
    assert cs[0].cond == dict(corner=d["corner"], vdd=float(d["vdd"]), temp=float(d["temp"]), view="schematic",
                              mc=MC_MORE, seed=SEED, rc=rc)
    open_figures.hold(cs)
    for m in ms:
        assert m.extra["one_hot"], "exactly one phase active in every clock period"
        assert m.extra["rc"] == rc
        assert str(m.filter["source"]).split(" (")[0].endswith(rc), m.filter["source"]


@pytest.mark.parametrize("which,hand", [("typ", "tt"), ("ss", "ss85"), ("ff", "ff-40")])
def test_transfer_against_hand_analysis(runs, which, hand):
    """The mirror's gain error, transient mean over the samples against the sizing code's closed form
    (L ratio, Vds, rppd ends; stage.sizing.transfer_error): same sign, within 25 % of the systematic part
    plus three standard errors of the mean; the sample spread against the hand sigma (reference against the
    sum of four elements) within a factor 2. Seen at tt: mean +1.9..2.0e-3, hand +1.96e-3, sigma 2.0e-4."""
    import numpy as np
    t = sizing.transfer_error(hand)
    e = np.array([m.transfer_error for m in runs[which]])
    print(which, e, t)
    assert e.mean() * t["systematic"] > 0
    assert abs(e.mean() - t["systematic"]) < 0.25 * abs(t["systematic"]) + 3 * t["sigma"] / len(e) ** 0.5
    assert t["sigma"] / 2 < e.std(ddof=1) < 2 * t["sigma"]


def test_transfer_is_not_touched_by_rotation(runs):
    """Rotation equalises the elements among themselves, not the mirror's gain: the same draw without
    rotation has the same transfer (within a tenth of it), while its ratio error grows tenfold."""
    for st, ro in zip(runs["static"], runs["typ"][:2]):
        assert st.extra["spice_seed"] == ro.extra["spice_seed"]
        assert abs(st.transfer_error - ro.transfer_error) < 0.1 * abs(ro.transfer_error), (st.transfer_error,
                                                                                              ro.transfer_error)
        assert bench.worst(st, "ratio_error") > 10 * bench.worst(ro, "ratio_error")
    cs = bench.checks(runs["static"])
    assert [c.passed for c in cs] == [None, None], "rotation off: ratio error and transfer are reported only"


def test_inl_from_the_measured_samples(runs):
    """The 14-bit INL with stage 1 as measured here (element currents, timing, transition charges and the
    transfer of each tt sample), lower stages scaled; held through the open list. The transfer alone
    (~+2e-3) puts the major carry ~16 LSB off (DNL) and the endpoint INL ~8 LSB off."""
    from olswapdac.model import inl
    ms = runs["typ"]
    nw = inl.run(weights="schematic", mc=MC, seed=1, measurements=ms)
    assert any("stage 1 measured" in n for n in nw.notes) and any("stages 2..5 scaled" in n for n in nw.notes)
    lin, _ = inl.linearity(nw.W)
    e = sum(m.transfer_error for m in ms) / len(ms)
    assert lin.inl_max.max() > 0.5 * e * 8192 / 2, "the transfer reaches the INL (half the carry step)"
    c = inl.checks(lin, dict(weights="schematic", dem="on", mc=MC, seed=1, corner=TYP[0], vdd=TYP[1], temp=TYP[2],
                             stage_mc=MC, stage_seed=SEED))
    open_figures.hold([c])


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


def test_nominal_passes_ratio_error_and_ripple(runs):
    """The unpatched stage without mismatch at typical: the rows its planted faults must fail (ratio error,
    ripple) pass here, by their plain verdicts (tests/faults/test_stage_faults.py runs the same bench on
    the patched copies)."""
    assert _check(runs["nominal"], "ratio_error_rotated").passed is True
    assert _check(runs["nominal"], "ripple_msb").passed is True
    m = runs["nominal"][0]
    assert all(abs(d - 1e-6) < 5e-9 for d in m.phase_durations), m.phase_durations


@pytest.mark.slow
@pytest.mark.parametrize("cond", [TYP] + EXTREMES)
def test_full_monte_carlo(cond):
    ms = bench.run_samples(*cond, mc=40, seed=SEED)
    print(bench.summary(ms))
    open_figures.hold(bench.checks(ms))
