"""Amplifier benches at typical and the two extremes, held against the datasheet; bench self-checks."""
from __future__ import annotations

import math

import pytest

from olswapdac.amp import bench
from olswapdac.common import spec
from olswapdac.common.ngspice import parallel_map

pytestmark = [pytest.mark.spice]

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


def test_settle_second_reading_and_hand_estimate():
    """Settling read twice from one waveform (last exit from the band; exponential fit of the error
    envelope's tail, read at the band): seen 131/90.5 vs 130.4/90.5 ns at typical. The hand estimate
    (measured slew, single pole tau = RF CF + 1/(2 pi GBW)) gives 71 ns: a lower bound, the measured
    tail decays with ~20-27 ns, slower than the single pole (docs/amp.md)."""
    st = bench.settle(bench.TYPICAL, plot=False)
    fit = bench.settle_tail_fit(st)
    assert abs(fit["rise"] / st["t_rise"] - 1) < 0.05, (fit, st["t_rise"])
    assert abs(fit["fall"] / st["t_fall"] - 1) < 0.15, (fit, st["t_fall"])
    hand = bench.slew_single_pole(st, bench.loopgain(bench.TYPICAL, plot=False)["gbw"])
    assert 0.3 * st["settling"] < hand["settling"] < st["settling"], (hand, st["settling"])


def test_thd_second_reading_least_squares():
    """THD from the windowed FFT and from a least-squares harmonic fit of the same samples: seen
    -99.75 vs -100.35 dB at typical."""
    r = bench.fft(bench.TYPICAL, plot=False)
    assert abs(bench.thd_lsq(r["v"], r["cycles"]) - r["thd"]) < 2.0


def test_psrr_ac_against_dc_sweep_of_the_supply():
    """PSRR at 1 kHz (AC) against the DC sweep of the supply: seen 71.38 vs 71.38 dB at typical."""
    a = bench.psrr(bench.TYPICAL)["psrr"]
    d = bench.psrr_dc(bench.TYPICAL)["psrr_dc"]
    assert abs(a - d) < 1.0, (a, d)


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
