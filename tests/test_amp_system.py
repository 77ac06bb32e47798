"""System bench: the divider stage's 2I output into the amplifier (olswapdac.stage + olswapdac.amp)."""
from __future__ import annotations

import os
import shutil

import pytest

from olswapdac.amp import bench, sizing

pytestmark = [pytest.mark.spice,
              pytest.mark.skipif(not shutil.which("ngspice") or not os.environ.get("PDK_ROOT"),
                                 reason="needs ngspice and the SG13G2 kit")]


def test_stage_output_into_amplifier_typical():
    r = bench.system(bench.TYPICAL)
    print(r)
    # the stage sinks 2I = 0.25 mA from the summing node (its static error is the stage's business: 1 %)
    assert r["i_o2"] == pytest.approx(-0.25e-3, rel=1e-2)
    # the amplifier turns it into (out - inn) = |I| RF, RF as the swing bench's chord of (out - inn):
    # seen 7e-7; held to 1e-4
    assert abs(r["rel"]) < 1e-4, r
    # and the output sits where the hand analysis puts it
    assert r["out_avg"] == pytest.approx(sizing.VREF + 0.25e-3 * sizing.R_F, abs=0.01)
