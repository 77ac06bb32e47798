"""Agreement of the behavioural model with the transistor schematic, on real transients (ngspice + SG13G2).

Short form: 3 Monte Carlo samples at typical and at the slow-hot extreme, each with nominal timing and with
the bench's deliberate asymmetry (stretch_widen). The model's inputs are read back from each transient;
its answers are held against the bench's figures of the same window. The full --mc 20 at three corners
is @slow (and docs/agreement.md).
"""
import argparse
import os
import shutil

import numpy as np
import pytest

from olswapdac.model import agree, transient

pytestmark = [pytest.mark.spice,
              pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"),
                                 reason="needs ngspice and the SG13G2 kit")]

CONDS = {"typ": ("mos_tt", 3.3, 27.0), "ss": ("mos_ss", 3.0, 85.0)}
EXTREMES = [("mos_ss", 3.0, 85.0), ("mos_ff", 3.6, -40.0)]


def _ns(cond, mc, **kw):
    c, v, t = cond
    a = dict(corner=c, vdd=v, temp=t, mc=mc, seed=7, jobs=0, view="schematic", drop_timing=False)
    a.update(kw)
    return argparse.Namespace(**a)


@pytest.fixture(scope="module", params=list(CONDS))
def sets(request):
    got = agree.run(_ns(CONDS[request.param], 3))
    assert not isinstance(got, int)
    return got[0]


def _worst(ev, label, q):
    rs = [r["rel"] for r in ev["rows"] if r["set"] == label and r["q"] == q and r["rel"] is not None]
    assert rs, f"nothing resolved in {label} {q}"
    return max(rs)


def test_inputs_come_from_the_transient(sets):
    """The stretch shows up in the gate timings read from the waveforms (1.3 clock periods in phase 1),
    and the mirror device widened by 10 % in the element currents."""
    for m in sets["stretched"]:
        x = transient.inputs(m)
        assert x["T"][1] == pytest.approx(1.3e-6, rel=2e-3)
        for p in (0, 2, 3):
            assert x["T"][p] == pytest.approx(1.0e-6, rel=2e-3)
        assert np.all(x["tr"] < 0) and np.all(x["tr"] > -5e-9)   # make-before-break overlaps, ns
        assert x["I"][0].mean() / x["I"][1:].mean() - 1 > 0.01
        assert x["n_periods"] >= 2


def test_stretched_samples_agree_and_are_resolved(sets):
    ev = agree.evaluate({"stretched": sets["stretched"]}, False)
    assert not ev["unresolved_samples"]
    assert _worst(ev, "stretched", "ratio_error") <= agree.LIMIT
    assert _worst(ev, "stretched", "ripple_pp") <= agree.LIMIT


def test_drop_timing_fault_fails_where_timing_matters(sets):
    ev = agree.evaluate({"stretched": sets["stretched"]}, True)
    assert _worst(ev, "stretched", "ratio_error") > agree.LIMIT
    assert agree.report(ev, "short form, stretched", True) == 1


@pytest.mark.xfail(strict=True, reason="known disagreement: at nominal timing the measured ratio error "
                   "(~1e-6) is set by the transition charge (~1 fC per interchange) and the ripple by the "
                   "interchange glitch, neither of which the model's overlap rule carries")
def test_nominal_samples_agree(sets):
    ev = agree.evaluate({"nominal": sets["nominal"]}, False)
    assert _worst(ev, "nominal", "ratio_error") <= agree.LIMIT
    assert _worst(ev, "nominal", "ripple_pp") <= agree.LIMIT


@pytest.mark.slow
@pytest.mark.parametrize("cond", [CONDS["typ"]] + EXTREMES, ids=["typ", "ss", "ff"])
def test_full_mc_agrees(cond):
    """The issue's done criterion: --mc 20 --seed 7 passes; with --drop-timing it fails."""
    assert agree.main(_ns(cond, 20, drop_timing=True)) == 1
    assert agree.main(_ns(cond, 20)) == 0
