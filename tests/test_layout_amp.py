"""Amplifier layout (so far its feedback resistor RF) against the amplifier template's CDL card,
and the planted open feedback resistor."""
import os
import shutil

import pytest

from olswapdac.layout import amp, flow

needs_tools = pytest.mark.skipif(
    not (shutil.which("magic") and shutil.which("klayout") and os.environ.get("PDK_ROOT")
         and os.environ.get("PYTHON_EXE")),
    reason="needs magic, klayout, PDK_ROOT and PYTHON_EXE")


def test_reference_is_the_template_card():
    cdl = amp.reference_cdl()
    line, w, l = amp.rf_card()
    assert line in cdl and line.startswith("RRF out fb ")
    assert "rppd" in line and w > 0 and l > 0


def test_quad_faults_rejected():
    with pytest.raises(ValueError):
        amp.build("no_guard")


@pytest.mark.layout
@needs_tools
def test_rf_clean():
    r = flow.run("amp", "none", png=False)
    assert r.drc_count == 0, r.drc_rules
    assert r.magic_drc == 0
    assert r.lvs_match, r.lvs_summary
    _, w, l = amp.rf_card()
    res = [d for d in r.devices if "rppd" in d]
    assert len(res) == 1 and f"w={w:g}u" in res[0] and f"l={l:g}u" in res[0], res


@pytest.mark.layout
@needs_tools
def test_open_rf_fails_lvs():
    r = flow.run("amp", "open_rf", drc=False, png=False)
    assert not r.lvs_match
    assert r.lvs_summary == "netlists do not match"
