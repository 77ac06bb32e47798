"""The Verilog-A model compiles with OpenVAF, loads in ngspice and agrees with the transistor circuit."""
from __future__ import annotations

from dataclasses import replace

import pytest

from olswapdac.blocks.amp import bench, verilog_a_model as vamodel

pytestmark = [pytest.mark.spice, pytest.mark.needs("openvaf")]

# Stated tolerances of the macromodel against the transistor circuit at typical and both extremes:
# GBW within 20 %, full-scale settling within 25 %, phase margin within 16 deg (the model is
# optimistic on phase: seen 6..13 deg high, 2..15 % low on GBW, settling -22..+17 %).
TOL_GBW = 0.20
TOL_SETTLE = 0.25
TOL_PM = 16.0


def test_model_compiles_into_build():
    p = vamodel.compile_model()
    assert p.is_file() and p.suffix == ".osdi"
    assert "build" in p.parts


@pytest.mark.parametrize("cond", (bench.TYPICAL,) + bench.EXTREMES, ids=lambda c: c.tag)
def test_model_agrees_on_gbw_and_settling(cond):
    tr_l = bench.loopgain(cond, plot=False)
    tr_s = bench.settle(cond, plot=False)
    va = replace(cond, model="va")
    va_l = bench.loopgain(va, plot=False)
    va_s = bench.settle(va, plot=False)
    print(f"{cond.tag}: GBW {tr_l['gbw']/1e6:.1f} / {va_l['gbw']/1e6:.1f} MHz, "
          f"settling {tr_s['settling']*1e9:.0f} / {va_s['settling']*1e9:.0f} ns (transistor / model)")
    assert abs(va_l["gbw"] / tr_l["gbw"] - 1) < TOL_GBW
    assert abs(va_s["settling"] / tr_s["settling"] - 1) < TOL_SETTLE
    assert abs(va_l["pm"] - tr_l["pm"]) < TOL_PM
