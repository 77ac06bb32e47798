"""Amplifier benches at typical and the two extremes, held against the datasheet; bench self-checks."""
from __future__ import annotations

import math

import pytest

from olswapdac.blocks.amp import bench, sizing
from olswapdac.flow import open_figures, spec

pytestmark = [pytest.mark.spice]

CONDS = (bench.TYPICAL,) + bench.EXTREMES          # amp/spec.yaml conditions.typical, .extremes
ALL_CONDS = CONDS + bench.SKEWED                     # every bench also at the skewed corners (.skewed)
LOOP_CONDS = bench.LOOPGAIN_CONDS                    # amp/spec.yaml conditions.loopgain_conditions
LOOP_ALL = LOOP_CONDS + bench.LOOPGAIN_CROSS         # and the loop's cross pairs (.loopgain_cross)
LOOP_ROWS = ("gbw", "phase_margin")
ROWS = ("swing_low", "swing_high", "gbw", "phase_margin", "settling", "thd", "noise", "psrr", "iq")
CASES = [(c, rid) for c in LOOP_ALL for rid in LOOP_ROWS] + \
        [(c, rid) for c in ALL_CONDS for rid in ROWS if rid not in LOOP_ROWS]


@pytest.fixture(scope="module")
def all_checks():
    """Every bench once: the loop gain at the 7 loop-gain conditions and the 4 cross pairs x 3 points
    of the output range, the other benches at typical, the extremes and the skewed corners; one
    parallel map (OLSWAPDAC_JOBS processes)."""
    items = [(c, "loopgain") for c in LOOP_ALL] + [(c, b) for c in ALL_CONDS for b in bench.BENCHES if b != "loopgain"]
    res = bench.measure_many(items, plot=lambda c: c == bench.TYPICAL, progress="amp benches")
    return {(c.tag, ch.rid): ch for (c, _), checks in zip(items, res) for ch in checks}


@pytest.mark.parametrize("cond,rid", CASES, ids=[f"{r}-{c.tag}" for c, r in CASES])
def test_row_meets_limit_or_is_listed(all_checks, cond, rid):
    """Each figure passes, or misses and is on docs/open_figures.yaml under this condition; a listed
    figure that passes fails here (take it off the list)."""
    ch = all_checks[(cond.tag, rid)]
    assert math.isfinite(ch.value), ch.line()
    assert ch.cond == cond.cond(), ch.cond
    open_figures.hold([ch])


def test_every_check_carries_its_condition_as_data(all_checks):
    for ch in all_checks.values():
        assert set(ch.cond) == {"corner", "vdd", "temp", "view", "rc"}, ch.cond
        assert ch.cond["view"] == "schematic", ch.cond


def test_loopgain_conditions_cover_typical_extremes_and_cross_corners():
    """amp/spec.yaml's loop-gain conditions: typical, the two extremes, and mos_sf and mos_fs at both
    extremes' supply and temperature."""
    have = {(c.corner, c.vdd, c.temp) for c in LOOP_CONDS}
    assert len(have) == len(LOOP_CONDS)
    assert {(c.corner, c.vdd, c.temp) for c in CONDS} <= have
    for corner in ("mos_sf", "mos_fs"):
        for e in bench.EXTREMES:
            assert (corner, e.vdd, e.temp) in have, (corner, e)
    # the skewed corners (where sign-off runs `amp bench all` beside typical and the extremes) are
    # exactly the loop-gain conditions beyond typical and the extremes
    assert {(c.corner, c.vdd, c.temp) for c in bench.SKEWED} == have - {(c.corner, c.vdd, c.temp) for c in CONDS}


def test_loop_rows_are_the_worst_over_the_output_range(all_checks):
    """The loop rows name the DAC current of their worst point and list the others (0, 0.5, 1 mA)."""
    assert bench.LOOP_CURRENTS == (0.0, 0.5 * sizing.I_FS, sizing.I_FS)
    for c in LOOP_CONDS:
        for rid in LOOP_ROWS:
            ch = all_checks[(c.tag, rid)]
            assert "lowest at " in ch.condition and all(bench.ma(i) in ch.condition for i in bench.LOOP_CURRENTS), \
                ch.line()


def test_swing_rows_are_the_dac_range(all_checks):
    """swing_low / swing_high are the outputs at code 0 and full scale (0..1 mA sunk from the summing
    node): code 0 sits at VREF, full scale at VREF + 1 mA RF (rppd at this corner: 0.85..1.15 x RF)."""
    for c in CONDS:
        lo = all_checks[(c.tag, "swing_low")].value
        hi = all_checks[(c.tag, "swing_high")].value          # the output itself, at every supply
        assert lo == pytest.approx(sizing.VREF, abs=5e-3), (c.tag, lo)
        assert 0.85 * sizing.R_F < (hi - lo) / sizing.I_FS < 1.15 * sizing.R_F, (c.tag, lo, hi)


def test_every_measured_row_is_in_the_datasheet(all_checks):
    ids = {r["id"] for r in spec.load("amp")["rows"]}
    assert set(ROWS) <= ids
    assert ids - set(ROWS) == {"area"}   # area comes from the layout flow (olswapdac layout amp)


@pytest.mark.parametrize("idac", (0.0, sizing.I_FS), ids=("0mA", "full_scale"))
def test_loopgain_tian_agrees_with_open_loop_ac(idac):
    """Tian's double injection against the open-loop AC (gate load put back) at typical, at code 0 and
    at full scale (where the phase margin is lowest): seen 50.4 / 50.4 MHz, 70.3 / 69.3 deg at 0 mA."""
    r = bench.loopgain(bench.TYPICAL, plot=False, idac=idac)
    print(f"{bench.ma(idac)}: GBW {r['gbw']/1e6:.2f} / {r['gbw_ol']/1e6:.2f} MHz, PM {r['pm']:.2f} / {r['pm_ol']:.2f} deg")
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
