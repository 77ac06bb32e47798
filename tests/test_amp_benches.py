"""Amplifier benches at typical and the two extremes, held against the datasheet; bench self-checks."""
from __future__ import annotations

import math
import os
import shutil

import pytest

from olswapdac.amp import bench
from olswapdac.common import spec
from olswapdac.common.ngspice import parallel_map

pytestmark = [pytest.mark.spice,
              pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"),
                                 reason="needs ngspice and the SG13G2 kit")]

CONDS = (bench.TYPICAL,) + bench.EXTREMES
ROWS = ("swing_low", "swing_high", "gbw", "phase_margin", "settling", "thd", "noise", "psrr", "iq")


def _one(job):
    c, b = job
    return [(ch.rid, ch.value, ch.passed, ch.line()) for ch in bench.measure(c, b, plot=(c == bench.TYPICAL))]


@pytest.fixture(scope="module")
def all_checks():
    jobs = [(c, b) for c in CONDS for b in bench.BENCHES]
    res = parallel_map(_one, jobs)
    return {(c.tag, rid): (v, ok, line) for (c, _), rows in zip(jobs, res) for rid, v, ok, line in rows}


# Known misses, measured and printed as FAIL by the bench; strict, so a fix shows up as XPASS and fails.
KNOWN_MISSES: dict = {}


@pytest.mark.parametrize("cond", CONDS, ids=lambda c: c.tag)
@pytest.mark.parametrize("rid", ROWS)
def test_row_meets_limit(all_checks, cond, rid, request):
    miss = KNOWN_MISSES.get((cond.tag, rid))
    if miss:
        request.applymarker(pytest.mark.xfail(strict=True, reason="known miss: " + miss))
    v, ok, line = all_checks[(cond.tag, rid)]
    print(line)
    assert math.isfinite(v), line
    assert ok is True, line


def test_every_measured_row_is_in_the_datasheet(all_checks):
    ids = {r["id"] for r in spec.load("amp")["rows"]}
    assert set(ROWS) <= ids
    assert ids - set(ROWS) == {"area"}   # area comes from the layout flow (olswapdac layout amp)


def test_loopgain_tian_agrees_with_open_loop_ac():
    r = bench.loopgain(bench.TYPICAL, plot=False)
    assert abs(r["gbw_ol"] / r["gbw"] - 1) < 0.05, (r["gbw"], r["gbw_ol"])
    assert abs(r["pm_ol"] - r["pm"]) < 3.0, (r["pm"], r["pm_ol"])


def test_noise_bench_matches_4ktr():
    for t in (-40.0, 27.0, 85.0):
        r = bench.noise_selfcheck(t)
        assert abs(r["rel"]) < 1e-3, r


def test_fft_bench_floor_with_ideal_stand_in():
    fl = bench.fft(bench.Cond(model="ideal"), plot=False)
    assert fl["thd"] < -120.0, fl["thd"]


def test_offset_mc_fixed_seed_is_reproducible_and_small():
    a = bench.offset_mc(bench.TYPICAL, n=4, seed=5)
    b = bench.offset_mc(bench.TYPICAL, n=4, seed=5)
    assert a["offsets"] == b["offsets"]
    assert len(set(a["offsets"])) == 4          # every sample draws its own mismatch
    assert max(abs(x) for x in a["offsets"]) < 5e-3, a
