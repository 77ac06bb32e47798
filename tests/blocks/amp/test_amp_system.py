"""System bench: the divider stage's 2I output into the amplifier (olswapdac.blocks.stage + olswapdac.blocks.amp)."""
from __future__ import annotations


import pytest

from olswapdac.blocks.amp import bench, sizing

pytestmark = [pytest.mark.spice]

# hand analysis (docs/amp.md, feedback resistor row): RF <= 773 Ohm keeps 1 mA inside 150 mV of a 3.0 V rail
RF_MAX = 773.0


def _check(r):
    print(r)
    # the stage sinks 2I = 0.25 mA from the summing node (its static error is the stage's business: 1 %)
    assert r["i_o2"] == pytest.approx(-0.25e-3, rel=1e-2)
    # the amplifier turns it into (out - inn) = |I| RF, RF as the swing bench's chord of (out - inn):
    # seen 5.7e-7..9.3e-7 over the three conditions; held to 1e-4
    assert abs(r["rel"]) < 1e-4, r
    # RF (rppd, corner and temperature) stays under the hand analysis' bound
    assert 0.85 * sizing.R_F < r["rt"] < RF_MAX, r


def test_stage_output_into_amplifier_typical():
    r = bench.system(bench.TYPICAL)
    _check(r)
    # and the output sits where the hand analysis puts it (nominal RF)
    assert r["out_avg"] == pytest.approx(sizing.VREF + 0.25e-3 * sizing.R_F, abs=0.01)


@pytest.mark.parametrize("cond", bench.EXTREMES, ids=lambda c: c.tag)
def test_stage_output_into_amplifier_extremes_short(cond):
    """Short form at the two extremes: one rotation period averaged (typical uses two)."""
    r = bench.system(cond, periods=1)
    _check(r)
    # the output sits at VREF + |I| RF with RF at this corner (the loop's offset and the DAC R: < 5 mV)
    assert r["out_avg"] == pytest.approx(sizing.VREF + abs(r["i_o2"]) * r["rt"], abs=5e-3)
    # rotation ripple at the output stays at the typical run's order (13.6 uV): < 100 uV
    assert r["ripple_pp"] < 100e-6, r
