"""What a test needs from the machine, by marker; a test whose tool or kit is missing FAILS and names it
(never skips: a skipped bench is a figure nobody measured).

    @pytest.mark.spice            ngspice and the SG13G2 kit
    @pytest.mark.layout           magic, netgen, klayout, the kit and $PYTHON_EXE (the kit's run_drc/run_lvs)
    @pytest.mark.needs("openvaf") any further tool by name

a stand-in for a tool: `tool_on_path(name, body)` puts a shell script of that name first on PATH; and
the built layouts the tests share: `built_layout(cell)` builds a registered layout cell once
per session; `layout_flow(block)` runs the layout command's flow on a block once per session, into
build/layout/<block>/ (a test that takes either needs the layout tools, as if marked so).
"""
from __future__ import annotations

import os

import pytest

from olswapdac.flow import registry
from olswapdac.tools.toolcheck import missing

NEEDS = {"spice": ("ngspice", "kit"), "layout": ("magic", "netgen", "klayout", "kit", "PYTHON_EXE")}


def pytest_configure(config):
    config.addinivalue_line("markers", "needs(*tools): tools this test needs beyond its spice/layout marker")


def pytest_runtest_setup(item):
    needs = []
    for mark, tools in NEEDS.items():
        if item.get_closest_marker(mark):
            needs += tools
    if {"built_layout", "layout_flow"} & set(getattr(item, "fixturenames", ())):
        needs += NEEDS["layout"]
    for m in item.iter_markers("needs"):
        needs += list(m.args)
    gone = missing(needs)
    if gone:
        pytest.fail(f"{item.nodeid} needs what this machine lacks: " + "; ".join(gone), pytrace=False)


@pytest.fixture(scope="session")
def built_layout():
    """built_layout(cell) -> layoutlib.cell.BlockLayout of a registered layout cell, built once per
    session (Python and Magic's device characterisation; no DRC, LVS or extraction)."""
    cache: dict = {}

    def get(cell: str):
        if cell not in cache:
            cache[cell] = registry.layout_builder(cell)()
        return cache[cell]
    return get


@pytest.fixture(scope="session")
def layout_flow():
    """layout_flow(block) -> flow.layout.FlowResult of the flow `olswapdac layout <block>` runs (every
    check and Magic's R+C extraction; no picture), run once per session into build/layout/<block>/, where
    it leaves the GDS and CDL that the command writes."""
    from olswapdac.flow import layout as flow
    cache: dict = {}

    def get(block: str):
        if block not in cache:
            cache[block] = flow.run(block, png=False)
        return cache[block]
    return get


@pytest.fixture
def tool_on_path(tmp_path, monkeypatch):
    """tool_on_path(name, body): a stand-in for the tool `name`, a shell script running `body`, first on
    PATH for this test (a second call for the same name replaces it)."""
    b = tmp_path / "bin"
    b.mkdir(exist_ok=True)
    monkeypatch.setenv("PATH", f"{b}:{os.environ['PATH']}")

    def put(name: str, body: str) -> None:
        f = b / name
        f.write_text("#!/bin/sh\n" + body + "\n")
        f.chmod(0o755)
    return put
