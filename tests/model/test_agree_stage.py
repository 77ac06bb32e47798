"""Agreement of the behavioural model with the transistor schematic, on real transients (ngspice + SG13G2).

Short form, at typical and at the two extremes of the stage datasheet (ss 3.0 V 85 C, ff 3.6 V -40 C):
2 Monte Carlo samples, each with nominal timing and each point of the swept phase stretch (phase 1 lasts
1.02 and 1.1 clock periods): the sets of `olswapdac agree stage --mc 2 --stretched-mc 2 --seed 7` at each
condition, the command tests/faults/test_model_faults.py runs on a copy with the model's timing term
dropped. The model's inputs (element currents, gate timings, transition charges) are read back from each
transient; its answers are held against the bench's output figures of the same window. The full --mc 20
at the three conditions is @slow (and docs/agreement.md).
"""
import argparse

import numpy as np
import pytest

from olswapdac.flow import open_figures, spec
from olswapdac.model import agree, transient

pytestmark = [pytest.mark.spice]

CONDS = spec.typical_and_extremes("stage")      # typical, then the extremes
TYP, EXTREMES = CONDS[0], CONDS[1:]
IDS = [c[0].replace("mos_", "") for c in CONDS]
STRETCHES = [f"stretch {s:g}" for s in agree.STRETCHES]
SHORT = ["agree", "stage", "--mc", "2", "--stretched-mc", "2", "--seed", "7"]   # the short form as a command


def _ns(cond, mc, **kw):
    c, v, t = cond
    a = dict(corner=c, vdd=v, temp=t, mc=mc, seed=7, jobs=0, view="schematic")
    a.update(kw)
    return argparse.Namespace(**a)


def test_conditions_are_the_datasheets_typical_and_extremes():
    assert CONDS == [("mos_tt", 3.3, 27.0), ("mos_ss", 3.0, 85.0), ("mos_ff", 3.6, -40.0)]


@pytest.fixture(scope="module", params=CONDS, ids=IDS)
def sets(request):
    got = agree.run(_ns(request.param, 2))
    assert list(got[0]) == ["nominal", *STRETCHES]
    assert all((m.corner, m.vdd, m.temp) == request.param for ms in got[0].values() for m in ms)
    return got[0]


def _cond_of(sets):
    m = sets["nominal"][0]
    return m.corner, m.vdd, m.temp


def _cond(sets, label):
    c, v, t = _cond_of(sets)
    return dict(corner=c, vdd=v, temp=t, view="schematic", mc=2, seed=7, set=label)


def _resolved_enough(sets, ev, label):
    """At typical every comparison of the set is resolved. At an extreme a figure that lands within ten
    floors of zero is reported, not held (the agreement row; seen: ss 3.0 V 85 C stretch 1.1 sample 0 o1b
    at 9.4 floors); there every sample of the set still has a resolved ratio-error and ripple comparison."""
    rows = [r for r in ev["rows"] if r["set"] == label]
    if _cond_of(sets) == TYP:
        assert all(r["rel"] is not None for r in rows), [(r["sample"], r["q"], r["out"]) for r in rows
                                                         if r["rel"] is None]
    for m in sets[label]:
        for q in ("ratio_error", "ripple_pp"):
            assert any(r["rel"] is not None for r in rows if r["sample"] == m.sample and r["q"] == q), \
                f"{label} sample {m.sample}: no {q} comparison resolved"


def _worst(ev, label, q):
    rs = [r["rel"] for r in ev["rows"] if r["set"] == label and r["q"] == q and r["rel"] is not None]
    assert rs, f"nothing resolved in {label} {q}"
    return max(rs)


def test_inputs_come_from_the_transient(sets):
    """The stretches show up in the gate timings read from the waveforms; the bench records exactly what
    the agreement reads back (one function)."""
    for label, t1 in [(lab, st * 1e-6) for lab, st in zip(STRETCHES, agree.STRETCHES)] + [("nominal", 1.0e-6)]:
        for m in sets[label]:
            x = transient.inputs(m)
            assert x["T"][1] == pytest.approx(t1, rel=2e-3)
            for p in (0, 2, 3):
                assert x["T"][p] == pytest.approx(1.0e-6, rel=2e-3)
            assert np.all(x["tr"] < 0) and np.all(x["tr"] > -5e-9)   # make-before-break overlaps, ns
            assert x["n_periods"] >= 2
            np.testing.assert_array_equal(np.array(m.element_currents), x["I"])
            np.testing.assert_array_equal(np.array(m.transition_charge), x["q_excess"])


def test_element_currents_and_transition_charge_are_the_windows_own(sets):
    """Bench defects of session 1, fixed: the phase-0 column holds the window's phases only (no phase right
    after reset: every element's current is the same in all four phases to 1e-4, the cascode isolates it),
    and transition_charge is the excess over the steady levels (fC), not the whole window charge (~37 pC)."""
    for m in sets["nominal"]:
        I = np.array(m.element_currents)
        assert np.abs(I / I.mean(1, keepdims=True) - 1).max() < 1e-4
        q = np.abs(np.array(m.transition_charge))
        assert 1e-17 < q.max() < 2e-14
        assert m.extra["transition_window"] == pytest.approx([-100e-9, 600e-9])


def test_nominal_samples_agree(sets):
    """At nominal timing the transition term carries the residual: ratio error and ripple within 20 %."""
    ev = agree.evaluate({"nominal": sets["nominal"]})
    _resolved_enough(sets, ev, "nominal")
    open_figures.hold([spec.check("stage", "agreement", _worst(ev, "nominal", q), cond=_cond(sets, "nominal"))
                       for q in ("ratio_error", "ripple_pp")])


def test_without_the_transition_term_nominal_fails(sets):
    """The planted gap: the model without its transition term misses the nominal residual (ratio error
    ~100x too small, ripple without the glitch), so the check can fail there."""
    for m in sets["nominal"]:
        for r in agree.compare(m):
            if r["q"] == "ratio_error" and r["rel"] is not None:
                assert not agree.within_limit(abs(r["diag"] - r["meas"]) / abs(r["meas"]))


def test_stretched_samples_agree_and_are_resolved(sets):
    for label in STRETCHES:
        ev = agree.evaluate({label: sets[label]})
        _resolved_enough(sets, ev, label)
        open_figures.hold([spec.check("stage", "agreement", _worst(ev, label, q), cond=_cond(sets, label))
                           for q in ("ratio_error", "ripple_pp")])


def test_the_short_command_agrees(sets, capsys):
    """`olswapdac agree stage --mc 2 --stretched-mc 2 --seed 7` at the fixture's condition on the unpatched
    design (the fixture's samples, reused): the agreement check passes by its plain verdict. The same command
    on a copy with the model's timing term dropped must fail (tests/faults/test_model_faults.py, typical)."""
    from olswapdac import cli
    corner, vdd, temp = _cond_of(sets)
    n = len(spec.LOG)
    assert cli.main(SHORT + ["--corner", corner, "--vdd", f"{vdd:g}", "--temp", f"{temp:g}"]) == 0
    out = capsys.readouterr().out
    got = [c for c in spec.LOG[n:] if (c.block, c.rid) == ("stage", "agreement")]
    assert len(got) == 1 and got[0].passed is True, out[-3000:]
    assert (got[0].cond["corner"], got[0].cond["vdd"], got[0].cond["temp"]) == (corner, vdd, temp)
    for line in out.splitlines():
        if " worst " in line:
            print(line)


def test_switch_currents_are_signed_and_close_the_charge():
    """The kit's PSP gives ids in its internal frame (magnitude when the switch conducts backwards,
    sdint = -1); the bench signs it. At ff -40 C the leaving switch conducts backwards (uA) at the
    interchanges, and only signed do the switch currents carry the outputs' charge (closure); unsigned
    they miss it by far more (at tt the backward current is sub-nA: no test there)."""
    from olswapdac.model import waves
    from olswapdac.tools.ngspice import read_run
    from olswapdac.blocks.stage import bench
    m = bench.run_samples(*EXTREMES[1], 1, 7, progress=False)[0]
    names = m.extra["wrdata_names"]
    raw = read_run(m.extra["rundir"], "stage", "out.dat", names)
    back = [(k, p) for k in range(4) for p in range(4) if np.any((raw[f"sd{k}{p}"] < 0) & (raw[f"sw{k}{p}"] > 1e-7))]
    assert len(back) >= 4, "no switch conducts backwards at the interchanges"
    a, b = m.extra["window"]
    signed = bench.read_waves(m.extra["rundir"], names)
    clo_signed = waves.event_inputs(signed, a, b, m.vdd / 2, m.extra["t_rot"])["closure"]
    clo_raw = waves.event_inputs(raw, a, b, m.vdd / 2, m.extra["t_rot"])["closure"]
    assert clo_signed == pytest.approx(m.extra["closure"])
    assert clo_signed < 5e-9
    assert clo_raw > 3 * clo_signed


def test_trapezoid_bookkeeping_needs_the_trapezoidal_method():
    """The bench integrates written currents by the trapezoid rule: on one switch between ideal sources
    that matches the simulator's charge better under trap (the bench's method) than under gear-2."""
    from olswapdac.blocks.stage import bench
    from olswapdac.blocks.stage.diagnostics import charge_bookkeeping
    assert bench.METHOD == "trap"
    gear = charge_bookkeeping.gap_per_period("mos_ff", 3.6, -40.0, 20e-9, method="gear maxord=2")
    trap = charge_bookkeeping.gap_per_period("mos_ff", 3.6, -40.0, 20e-9, method="trap")
    assert abs(gear) > 1e-16
    assert abs(trap) < abs(gear) / 2


@pytest.mark.slow
@pytest.mark.parametrize("cond", CONDS, ids=IDS)
def test_full_mc_agrees(cond):
    """The issue's done criterion: --mc 20 --seed 7 passes (with the model's timing term dropped it fails:
    tests/faults/test_model_faults.py::test_drop_timing_fails_the_full_mc)."""
    assert agree.main(_ns(cond, 20)) == 0
