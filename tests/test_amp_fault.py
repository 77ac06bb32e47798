"""Planted faults: Miller compensation capacitors halved (--fault comp_half, the brief's fault) and
Miller branches removed (comp_open, bench-level: Cond(fault="comp_open"); not yet a CLI choice)."""
from __future__ import annotations


import numpy as np
import pytest

from olswapdac.amp import bench
from olswapdac.common import spec
from olswapdac.cli import main as cli

pytestmark = [pytest.mark.spice]

HALF = bench.Cond(fault="comp_half")
OPEN = bench.Cond(fault="comp_open")


def _by_rid(checks):
    return {ch.rid: ch for ch in checks}


def test_unfaulted_settles_and_its_phase_margin_is_held():
    """Without a fault: settling passes at typical; the phase margin (worst over the output range)
    passes or is a listed miss (docs/open_figures.yaml)."""
    from olswapdac.common import open_figures
    lg = _by_rid(bench.measure(bench.TYPICAL, "loopgain", plot=False))
    st = _by_rid(bench.measure(bench.TYPICAL, "settle", plot=False))
    assert st["settling"].status == "pass", st["settling"].line()
    open_figures.hold([lg["phase_margin"], st["settling"]])


def test_comp_half_fails_phase_margin():
    lg = _by_rid(bench.measure(HALF, "loopgain", plot=False))
    assert lg["phase_margin"].passed is False, lg["phase_margin"].line()


def test_cli_exit_code_follows_the_fault():
    assert cli(["amp", "bench", "loopgain"]) == 0
    assert cli(["amp", "bench", "loopgain", "--fault", "comp_half"]) == 1


@pytest.mark.xfail(strict=True, reason="known gap (docs/amp_comp_sweep.md): with the Miller capacitance halved "
                   "the loop keeps ~50 deg of phase margin and settles in ~70 ns, far inside the 1 us limit; "
                   "the settling row does not catch this fault (phase margin does)")
def test_comp_half_fails_settling():
    st = _by_rid(bench.measure(HALF, "settle", plot=False))
    assert st["settling"].passed is False, st["settling"].line()


def test_comp_open_fails_settling():
    """Second planted fault, the one that shows the settling row can fail: without the Miller
    branches the loop has negative phase margin and oscillates; the output never enters the
    0.024 % band (seen: rail-to-rail-scale ringing, 1.6 V peak-to-peak, at 1.6..2.2 us)."""
    r = bench.settle(OPEN, plot=False)
    st = spec.check("amp", "settling", r["settling"], OPEN.text())
    assert st.passed is False, st.line()
    t, v = r["t"], r["v"]
    late = (t > 1.6e-6) & (t < 2.19e-6)
    assert np.ptp(v[late]) > 0.1, np.ptp(v[late])      # still oscillating 1.4 us after the step


def test_comp_open_fails_phase_margin():
    lg = _by_rid(bench.measure(OPEN, "loopgain", plot=False))
    assert lg["phase_margin"].passed is False, lg["phase_margin"].line()
    assert lg["phase_margin"].value < 0, lg["phase_margin"].line()


def test_unknown_fault_name_is_refused():
    with pytest.raises(ValueError):
        bench.subckt("comp_typo")


def test_hand_bound_of_the_settling_row():
    """The standard two-pole figures: zeta 0.5 -> 51.8 deg, zeta 0.6 -> 59.2 deg; and the damping that
    just takes 1 us to 0.024 % at 50 MHz: ln(1/2.4e-4) / (1 us 2 pi 50 MHz) = 0.0265."""
    from olswapdac.amp import compsweep
    assert compsweep.pm_of_zeta(0.5) == pytest.approx(51.83, abs=0.05)
    assert compsweep.pm_of_zeta(0.6) == pytest.approx(59.19, abs=0.05)
    assert compsweep.zeta_max(50e6) == pytest.approx(0.02655, rel=1e-3)


def test_settling_row_catches_the_miller_capacitor_only_near_the_stability_edge():
    """The sweep's two last points: at k = 0.15 (PM a few degrees, still above the hand bound) the loop
    rings for several hundred ns but settles inside 1 us; at k = 0.1 it oscillates and settling fails."""
    from olswapdac.amp import compsweep
    r15, r10 = compsweep.sweep(bench.TYPICAL, (0.15, 0.1))
    bound = compsweep.pm_of_zeta(compsweep.zeta_max(r15["gbw"]))
    assert bound < r15["pm"] < 15, r15
    assert 2 * 131e-9 < r15["settling"] < 1e-6 and r15["st_ok"], r15
    assert r10["pm"] < bound and not r10["st_ok"] and not r10["pm_ok"], r10
