"""The stage's planted circuit faults of the specification, each a patch on a copy of the project
(tests/faults/stage/*.patch; faultcopy.py), run through the ordinary command `olswapdac sim stage` from
the copy at typical (mos_tt 3.3 V 27 C), one rotation period averaged (CI's short form):

    stuck          mc 2 seed 7   the ring counter stuck: the ratio error must fail (the command refuses the
                                 rows after rotation: its window shows no interchange)
    stretch_widen  nominal       phase 1 stretched 30 % with one mirror device widened: the ratio error
                                 must fail; the widened device alone (--stretch 1) passes
    filter_cap     nominal       the 2I output's second filter capacitor shrunk 16x: the ripple must fail

A fault fails its check by the check's plain verdict, or by the command's refusal to read it (exit 2, no
verdict), whatever the open list holds (an open-list entry never excuses a planted fault). The unpatched stage passes the same rows at the same condition
(tests/blocks/stage/test_stage_bench.py::test_nominal_passes_ratio_error_and_ripple and the mc 8 set).
"""
import json
import math

import pytest

import faultcopy

pytestmark = [pytest.mark.spice]

PATCHES = ("stage/stuck", "stage/stretch_widen", "stage/filter_cap")
TYP = ["--corner", "mos_tt", "--vdd", "3.3", "--temp", "27"]
SHORT = ["--periods", "1"]


def _measurements(copy) -> dict:
    """Each run folder's measurement.json in the copy's build, by folder name."""
    return {p.parent.name: json.loads(p.read_text()) for p in (copy.build / "stage").glob("*/measurement.json")}


REFUSED = "no reading after rotation, the elements were not interchanged as the clock plans"


def _stuck(c):
    r = c.refused(["sim", "stage", *TYP, "--mc", "2", "--seed", "7", *SHORT], REFUSED, jobs=2)
    return dict(run=r, ms=_measurements(c))


def _stretch_widen(c):
    both = c.run(["sim", "stage", *TYP, "--mc", "0", *SHORT])
    ms_both = _measurements(c)
    alone = c.run(["sim", "stage", *TYP, "--mc", "0", *SHORT, "--stretch", "1"])
    ms_alone = {k: v for k, v in _measurements(c).items() if k not in ms_both}
    return dict(both=both, alone=alone, ms_both=ms_both, ms_alone=ms_alone)


def _filter_cap(c):
    return dict(run=c.run(["sim", "stage", *TYP, "--mc", "0", *SHORT]))


PLANS = {"stage/stuck": _stuck, "stage/stretch_widen": _stretch_widen, "stage/filter_cap": _filter_cap}


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    assert set(PLANS) == set(PATCHES)
    return faultcopy.run_all(tmp_path_factory.mktemp("stage_faults"), PLANS)


def _show(name, r, rid):
    c = r.check(rid, "stage")
    print(f"{name}: {rid} = {c['value']:.4g} (plain verdict {'PASS' if c['passed'] else 'FAIL'}), {c['condition']}")
    return c


def test_stuck_fails_ratio_error(copies):
    """The ratio error of a stage that does not rotate fails as a check that cannot be made: the command
    refuses the rows after rotation (exit 2, no verdict), naming the ratio error and both samples, whatever
    the open list holds; each sample's window shows phase 0 on throughout."""
    got = faultcopy.result(copies, "stage/stuck")
    r = got["run"]
    print(f"stuck: exit {r.exit}: {r.out.strip().splitlines()[-1][:400]}")
    assert r.exit == 2 and not r.checks
    assert not [ln for ln in r.out.splitlines() if ln.startswith(("PASS", "FAIL", "OPEN"))], r.out
    refusal = r.out.strip().splitlines()[-1]
    assert "ratio_error_rotated" in refusal and "sample 0:" in refusal and "sample 1:" in refusal, refusal
    ms = got["ms"]
    assert len(ms) == 2, list(ms)
    for m in ms.values():
        assert all(math.isnan(d) for d in m["phase_durations"]), "the ring counter's outputs show no rotation"
        seen = m["extra"]["interchange"]
        assert any("gates g0 high, not g1 alone" in x for x in seen), seen
        assert any(x.startswith("gate g1: no rise within 250 ns of 10.500 us") for x in seen), seen


def test_stretch_with_widen_fails_ratio_error_widen_alone_passes(copies):
    got = faultcopy.result(copies, "stage/stretch_widen")
    c = _show("stretch_widen", got["both"], "ratio_error_rotated")
    assert c["passed"] is False
    (m,) = got["ms_both"].values()
    assert m["phase_durations"][1] == pytest.approx(1.3e-6, rel=0.01), "the ring counter's output shows the stretch"
    a = _show("widen alone", got["alone"], "ratio_error_rotated")
    assert a["passed"] is True
    (w,) = got["ms_alone"].values()
    assert all(abs(d - 1e-6) < 5e-9 for d in w["phase_durations"]), w["phase_durations"]
    el = [sum(r) / 4 for r in w["element_currents"]]
    assert el[0] / (sum(el[1:]) / 3) - 1 > 0.01, "the widened element really carries more current"


def test_filter_cap_fails_ripple(copies):
    got = faultcopy.result(copies, "stage/filter_cap")
    c = _show("filter_cap", got["run"], "ripple_msb")
    assert c["passed"] is False
    assert _show("filter_cap", got["run"], "ratio_error_rotated")["passed"] is True, \
        "the shrunk capacitor moves the ripple, not the average"
