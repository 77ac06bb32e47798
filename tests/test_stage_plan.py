"""The stage bench's clock plan and its stretch knob (no simulator needed)."""
import numpy as np
import pytest

from olswapdac.stage import bench


def _phase_lengths(pl):
    e = np.array(pl.edges[bench.N_RESET_CLK:])
    return np.diff(e)[:8]


def test_nominal_plan_has_equal_phases():
    pl = bench.plan(True, "none", 2)
    assert pl.stretch == 1.0
    np.testing.assert_allclose(_phase_lengths(pl), bench.T_CLK)


@pytest.mark.parametrize("stretch", [1.02, 1.1, 1.3])
def test_stretch_knob_lengthens_phase_1_only(stretch):
    pl = bench.plan(True, "none", 2, stretch)
    d = _phase_lengths(pl)
    np.testing.assert_allclose(d[1::4], stretch * bench.T_CLK)
    np.testing.assert_allclose(np.delete(d, np.s_[1::4]), bench.T_CLK)
    assert pl.t_rot == pytest.approx((3 + stretch) * bench.T_CLK)
    assert pl.t_avg1 - pl.t_avg0 == pytest.approx(2 * pl.t_rot)


def test_stretch_widen_fault_keeps_its_30_percent():
    assert bench.plan(True, "stretch_widen", 2).stretch == bench.STRETCH == 1.3
    assert bench.phase_stretch("widen") == 1.0


def test_stretch_names_its_own_run_folder_and_rejects_nonsense():
    job = dict(corner="mos_tt", vdd=3.3, temp=27.0, seed=7, sample=0, mc=2, rotation=True, fault="none",
               periods=2, reltol=bench.RELTOL)
    assert bench.job_dir(job) != bench.job_dir(dict(job, stretch=1.1))
    assert bench.job_dir(dict(job, stretch=1.1)) != bench.job_dir(dict(job, stretch=1.02))
    with pytest.raises(ValueError):
        bench.phase_stretch("none", 3.0)
