"""What a test needs from the machine, by marker; a test whose tool or kit is missing FAILS and names it
(never skips: a skipped bench is a figure nobody measured).

    @pytest.mark.spice            ngspice and the SG13G2 kit
    @pytest.mark.layout           magic, netgen, klayout, the kit and $PYTHON_EXE (the kit's run_drc/run_lvs)
    @pytest.mark.needs("openvaf") any further tool by name
"""
from __future__ import annotations

import os
import shutil

import pytest

from olswapdac.common.pdk import ToolError, pdk_root

NEEDS = {"spice": ("ngspice", "kit"), "layout": ("magic", "netgen", "klayout", "kit", "PYTHON_EXE")}


def missing(needs) -> list[str]:
    out = []
    for n in sorted(set(needs)):
        if n == "kit":
            try:
                pdk_root()
            except ToolError as e:
                out.append(str(e))
        elif n == "PYTHON_EXE":
            py = os.environ.get("PYTHON_EXE")
            if not py or not os.access(py, os.X_OK):
                out.append("PYTHON_EXE (KLayout's Python for the kit's run_drc.py/run_lvs.py) is not set or not executable")
        elif not shutil.which(n):
            out.append(f"the tool '{n}' is not on PATH")
    return out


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
