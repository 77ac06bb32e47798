"""The stage bench's clock plan and its stretch knob (no simulator needed)."""
import numpy as np
import pytest

from olswapdac.blocks.stage import bench


def _phase_lengths(pl):
    e = np.array(pl.edges[bench.N_RESET_CLK:])
    return np.diff(e)[:8]


def test_nominal_plan_has_equal_phases():
    pl = bench.plan(True, 2)
    assert pl.stretch == 1.0
    np.testing.assert_allclose(_phase_lengths(pl), bench.T_CLK)


@pytest.mark.parametrize("stretch", [1.02, 1.1, 1.3])
def test_stretch_knob_lengthens_phase_1_only(stretch):
    pl = bench.plan(True, 2, stretch)
    d = _phase_lengths(pl)
    np.testing.assert_allclose(d[1::4], stretch * bench.T_CLK)
    np.testing.assert_allclose(np.delete(d, np.s_[1::4]), bench.T_CLK)
    assert pl.t_rot == pytest.approx((3 + stretch) * bench.T_CLK)
    assert pl.t_avg1 - pl.t_avg0 == pytest.approx(2 * pl.t_rot)


def test_no_stretch_unless_given():
    """Phase 1 lasts one clock period unless a stretch is given (the product stretches nothing itself)."""
    assert bench.phase_stretch() == 1.0 and bench.phase_stretch(None) == 1.0
    assert bench.phase_stretch(1.3) == 1.3


def test_stretch_names_its_own_run_folder_and_rejects_nonsense():
    job = dict(corner="mos_tt", vdd=3.3, temp=27.0, seed=7, sample=0, mc=2, rotation=True,
               periods=2, reltol=bench.RELTOL)
    assert bench.job_dir(job) != bench.job_dir(dict(job, stretch=1.1))
    assert bench.job_dir(dict(job, stretch=1.1)) != bench.job_dir(dict(job, stretch=1.02))
    with pytest.raises(ValueError):
        bench.phase_stretch(3.0)


def _pwl_times(pwl: str) -> np.ndarray:
    v = np.array([float(x) for x in pwl.split()])
    return v[0::2]


CLOCK_CASES = ([(None, True, p) for p in (1, 2, 3, 4)]
               + [(float(s), True, p) for s in np.round(np.arange(0.5, 2.0001, 0.05), 2) for p in (1, 2)]
               + [(None, False, 2), (2.0, False, 2)])


@pytest.mark.parametrize("stretch,run,periods", CLOCK_CASES)
def test_every_planned_clock_pwl_strictly_increases(stretch, run, periods):
    """ngspice warns of (and reorders nothing in) a PWL whose time points do not increase: each planned
    clock, stretched, held (rotation off) or nominal, runs strictly forward and past the end of the
    transient."""
    pl = bench.plan(run, periods, stretch)
    t = _pwl_times(bench.clock_pwl(pl, 3.3, run))
    assert np.all(np.diff(t) > 0), f"non-increasing at {t[1:][np.diff(t) <= 0]}"
    assert t[-1] > pl.t_stop


@pytest.mark.parametrize("stretch,run,periods", [c for c in CLOCK_CASES if c[1]])
def test_every_window_handover_lies_whole_inside_the_transient(stretch, run, periods):
    """Each phase whose centre lies in the averaging window (model.waves.phases) hands over at its end
    edge; the model reads that handover's charge over [edge, edge + Q_POST] (model.waves.transition_excess
    skips one the data do not hold, and refuses a phase with none). The transient runs at least 50 ns past
    every such window, stretched or not; unstretched (and wherever that already held) it stops 0.2 clock
    after the averaging window, as before."""
    pl = bench.plan(run, periods, stretch)
    e = np.array([x for x in pl.edges if x >= pl.t_first - 1e-12])
    centre = 0.5 * (e[:-1] + e[1:])
    # a clock centre on a window end counts as the gates' centre does (they follow the clock with a delay)
    ends = e[1:][(centre >= pl.t_avg0 - 1e-12) & (centre < pl.t_avg1 - 1e-12)]
    assert len(ends) == 4 * periods
    assert ends.max() + bench.waves.Q_POST + 50e-9 <= pl.t_stop + 1e-12
    late = ends.max() + bench.waves.Q_POST + 50e-9 > pl.t_avg1 + 0.2 * bench.T_CLK
    assert pl.t_stop == (pytest.approx(ends.max() + bench.waves.Q_POST + 50e-9) if late
                         else pl.t_avg1 + 0.2 * bench.T_CLK)
    if stretch in (None, 1.02, 2.0):
        assert pl.t_stop == pl.t_avg1 + 0.2 * bench.T_CLK
