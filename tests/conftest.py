"""What a test needs from the machine, by marker; a test whose tool or kit is missing FAILS and names it
(never skips: a skipped bench is a figure nobody measured).

    @pytest.mark.spice            ngspice and the SG13G2 kit
    @pytest.mark.layout           magic, netgen, klayout, the kit and $PYTHON_EXE (the kit's run_drc/run_lvs)
    @pytest.mark.needs("openvaf") any further tool by name
"""
from __future__ import annotations

import pytest

from olswapdac.common.toolcheck import missing

NEEDS = {"spice": ("ngspice", "kit"), "layout": ("magic", "netgen", "klayout", "kit", "PYTHON_EXE")}


def pytest_configure(config):
    config.addinivalue_line("markers", "needs(*tools): tools this test needs beyond its spice/layout marker")


def pytest_runtest_setup(item):
    needs = []
    for mark, tools in NEEDS.items():
        if item.get_closest_marker(mark):
            needs += tools
    for m in item.iter_markers("needs"):
        needs += list(m.args)
    gone = missing(needs)
    if gone:
        pytest.fail(f"{item.nodeid} needs what this machine lacks: " + "; ".join(gone), pytrace=False)
