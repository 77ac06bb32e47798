"""Planted fault: Miller compensation capacitors halved (--fault comp_half)."""
from __future__ import annotations

import os
import shutil

import pytest

from olswapdac.amp import bench
from olswapdac.cli import main as cli

pytestmark = [pytest.mark.spice,
              pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"),
                                 reason="needs ngspice and the SG13G2 kit")]

HALF = bench.Cond(fault="comp_half")


def _by_rid(checks):
    return {ch.rid: ch for ch in checks}


def test_unfaulted_passes_phase_margin_and_settling():
    lg = _by_rid(bench.measure(bench.TYPICAL, "loopgain", plot=False))
    st = _by_rid(bench.measure(bench.TYPICAL, "settle", plot=False))
    assert lg["phase_margin"].passed is True, lg["phase_margin"].line()
    assert st["settling"].passed is True, st["settling"].line()


def test_comp_half_fails_phase_margin():
    lg = _by_rid(bench.measure(HALF, "loopgain", plot=False))
    assert lg["phase_margin"].passed is False, lg["phase_margin"].line()


def test_cli_exit_code_follows_the_fault():
    assert cli(["amp", "bench", "loopgain"]) == 0
    assert cli(["amp", "bench", "loopgain", "--fault", "comp_half"]) == 1


@pytest.mark.xfail(strict=True, reason="known gap: with the Miller capacitance halved the loop keeps ~50 deg "
                   "of phase margin and settles in ~70 ns, far inside the 1 us limit; the settling row "
                   "does not catch this fault (phase margin does)")
def test_comp_half_fails_settling():
    st = _by_rid(bench.measure(HALF, "settle", plot=False))
    assert st["settling"].passed is False, st["settling"].line()
