"""The settling bench's reading (bench.settle_reading) on waveforms written here: two exponential steps whose
settling times follow in closed form; the slower direction is the row, in both orders; a waveform that does
not hold a step (cut short, rows missing, a sample that is not a number, no falling step, no step at all)
is refused, never read as settled."""
from __future__ import annotations

import math

import numpy as np
import pytest

from olswapdac.blocks.amp import bench
from olswapdac.tools.ngspice import WaveformError

DT = 0.5e-9
T1, T2, TEND = bench.SETTLE_T
V0, V1 = 1.65, 2.35


def wave(tau_r: float, tau_f: float, fall: bool = True, v1: float = V1):
    """0 -> step at T1 (time constant tau_r) -> back at T2 (tau_f), sampled every DT from 0 to TEND."""
    t = np.arange(round(TEND / DT) + 1) * DT
    v = np.full_like(t, V0)
    up = t >= T1
    v[up] = v1 - (v1 - V0) * np.exp(-(t[up] - T1) / tau_r)
    if fall:
        dn = t >= T2
        vt2 = v1 - (v1 - V0) * math.exp(-(T2 - T1) / tau_r)
        v[dn] = V0 + (vt2 - V0) * np.exp(-(t[dn] - T2) / tau_f)
    return t, v


def closed_form(tau: float) -> float:
    """The last sample after the edge at which |error| = step exp(-t/tau) is above the band
    SETTLE_TOL x step: the sample before tau ln(1/SETTLE_TOL)."""
    return math.floor(tau * math.log(1 / bench.SETTLE_TOL) / DT) * DT


@pytest.mark.parametrize("tau_r,tau_f", [(15e-9, 10e-9), (10e-9, 15e-9)])
def test_each_step_reads_its_closed_form_and_the_row_is_the_slower(tau_r, tau_f):
    r = bench.settle_reading(*wave(tau_r, tau_f), DT)
    assert r["t_rise"] == pytest.approx(closed_form(tau_r), abs=1.01 * DT)
    assert r["t_fall"] == pytest.approx(closed_form(tau_f), abs=1.01 * DT)
    assert r["settling"] == pytest.approx(closed_form(max(tau_r, tau_f)), abs=1.01 * DT)
    assert r["settling"] == max(r["t_rise"], r["t_fall"]) > min(r["t_rise"], r["t_fall"]) + 30e-9
    assert r["step"] == pytest.approx(V1 - V0, rel=1e-6)
    assert r["tol"] == pytest.approx(bench.SETTLE_TOL * (V1 - V0), rel=1e-6)


def test_a_step_that_never_settles_in_its_window_reads_infinite():
    """A falling step ringing to the end of its window: inf, the row fails."""
    t, v = wave(15e-9, 10e-9)
    ring = (t >= T2) & (t <= TEND - 0.1e-6)
    v[ring] += 0.01 * np.sin(2 * np.pi * 5e6 * t[ring])
    r = bench.settle_reading(t, v, DT)
    assert math.isinf(r["t_fall"]) and math.isinf(r["settling"]) and math.isfinite(r["t_rise"])


@pytest.mark.parametrize("keep", [0.6, 0.9, 0.99, 0.9999])
def test_a_waveform_cut_short_is_refused(keep):
    """The data cut to a fraction of its rows (as case c-2's stand-in does at 0.6): before the falling
    step, inside it, inside the final level's window, one row short of the end."""
    t, v = wave(15e-9, 10e-9)
    n = int(len(t) * keep)
    assert n < len(t)
    with pytest.raises(WaveformError):
        bench.settle_reading(t[:n], v[:n], DT)


@pytest.mark.parametrize("where", [T1 + 5e-9, T2 + 5e-9, T2 + 0.5e-6, TEND - 0.05e-6, T1 - 0.05e-6])
def test_a_row_missing_inside_is_refused(where):
    t, v = wave(15e-9, 10e-9)
    k = int(round(where / DT))
    with pytest.raises(WaveformError, match="not sampled every"):
        bench.settle_reading(np.delete(t, k), np.delete(v, k), DT)


@pytest.mark.parametrize("where", [T1 - 0.05e-6, T1 + 20e-9, T2 - 0.05e-6, T2 + 20e-9, TEND])
def test_a_sample_that_is_not_a_number_is_refused(where):
    """A NaN in a level's window (the final value would be NaN) or in a step's window."""
    t, v = wave(15e-9, 10e-9)
    v[int(round(where / DT))] = np.nan
    with pytest.raises(WaveformError, match="not numbers"):
        bench.settle_reading(t, v, DT)


def test_a_waveform_without_its_falling_step_is_refused():
    t, v = wave(15e-9, 10e-9, fall=False)
    with pytest.raises(WaveformError, match="falling step is not in the waveform"):
        bench.settle_reading(t, v, DT)


def test_a_rising_step_already_done_at_its_edge_is_refused():
    """The output at its final level from the rising step's first sample on (the step before its edge): no
    sample of the window lies outside the band, which the bench once read as settled at once (0 ns)."""
    t, v = wave(15e-9, 10e-9)
    v[(t >= T1) & (t <= T2 - 0.1e-6)] = V1
    with pytest.raises(WaveformError, match="rising step is not in the waveform"):
        bench.settle_reading(t, v, DT)


def test_an_output_ringing_through_both_windows_reads_infinite_not_refused():
    """An oscillating amplifier (the comp_open fault): levels are means of the ringing, samples lie outside
    the band to the end of each window; the reading is inf (the row fails), not an error."""
    t, v = wave(15e-9, 10e-9)
    v = v + 0.8 * np.sin(2 * np.pi * 23e6 * t)
    r = bench.settle_reading(t, v, DT)
    assert math.isinf(r["t_rise"]) and math.isinf(r["t_fall"]) and math.isinf(r["settling"])


def test_a_waveform_without_any_step_is_refused():
    t, v = wave(15e-9, 10e-9, v1=V0)
    with pytest.raises(WaveformError, match="no step to read"):
        bench.settle_reading(t, v, DT)


def test_a_waveform_sampled_otherwise_than_the_bench_says_is_refused():
    t, v = wave(15e-9, 10e-9)
    with pytest.raises(WaveformError, match="not sampled every"):
        bench.settle_reading(t[::2], v[::2], DT)


def _spiked(at: float, k: float):
    """The slow-rise waveform with one sample at time `at` put k bands off the rise's final level."""
    t, v = wave(15e-9, 10e-9)
    r = bench.settle_reading(t, v, DT)
    i = int(round(at / DT))
    v[i] = r["edges"][0][2] + k * r["tol"]
    return t, v, r


@pytest.mark.parametrize("k,counts", [(1.001, True), (0.999, False), (-1.001, True), (-0.999, False)])
def test_the_band_edge_each_side(k, counts):
    """One sample 0.999 or 1.001 bands off the final level, above or below it, at 1 us: only past the band
    does it become the rise's last exit."""
    t, v, r0 = _spiked(T1 + 0.8e-6, k)
    r = bench.settle_reading(t, v, DT)
    assert r["t_rise"] == (pytest.approx(0.8e-6, abs=DT / 10) if counts else r0["t_rise"])


@pytest.mark.parametrize("dt_off,inf", [(-1, False), (+1, True)])
def test_the_never_settled_edge_each_side(dt_off, inf):
    """A last exit one sample before the last 0.2 us of the rise's window reads its time; one sample
    inside it reads inf (never settled in the window)."""
    edge = T2 - 0.1e-6 - 0.2e-6
    t, v, _ = _spiked(edge + dt_off * DT, 2.0)
    r = bench.settle_reading(t, v, DT)
    if inf:
        assert math.isinf(r["t_rise"]) and math.isinf(r["settling"])
    else:
        assert r["t_rise"] == pytest.approx(edge - DT - T1, abs=DT / 10) and r["settling"] == r["t_rise"]


@pytest.mark.parametrize("k,read", [(1.001, True), (0.999, False)])
def test_a_step_whose_only_exit_is_its_first_sample_each_side(k, read):
    """The rise done at its first sample, which lies 1.001 bands off (read: 0 ns) or 0.999 (refused: no
    sample outside the band, no step seen)."""
    t, v = wave(15e-9, 10e-9)
    v[(t >= T1) & (t <= T2)] = V1
    tol = bench.SETTLE_TOL * (V1 - V0)
    v[int(round(T1 / DT))] = V1 - k * tol
    if read:
        assert bench.settle_reading(t, v, DT)["t_rise"] == pytest.approx(0.0, abs=DT / 10)
    else:
        with pytest.raises(WaveformError, match="rising step is not in the waveform"):
            bench.settle_reading(t, v, DT)


@pytest.mark.parametrize("rel,read", [(2e-9, True), (0.5e-9, False)])
def test_the_smallest_step_each_side(rel, read):
    """A step of 2e-9 of the level is read (its closed form holds); 0.5e-9 of it lies within rounding and
    is refused."""
    t, v = wave(15e-9, 10e-9, v1=V0 * (1 + rel))
    if read:
        r = bench.settle_reading(t, v, DT)
        assert r["t_rise"] == pytest.approx(closed_form(15e-9), abs=1.01 * DT)
    else:
        with pytest.raises(WaveformError, match="no step to read"):
            bench.settle_reading(t, v, DT)
