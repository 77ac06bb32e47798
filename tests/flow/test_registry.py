"""The block registry: a block is one folder. A dummy block (tests/cases/blocks/dummy/: spec.yaml,
block.py, bench.py) joins through $OLSWAPDAC_BLOCKS and shows up in the datasheet table, the CLI, the
sign-off plan and the hand analysis, with no file outside its folder edited."""
from __future__ import annotations

import subprocess
import sys
from pathlib import Path

import pytest

from olswapdac import cli
from olswapdac.flow import hand, registry, signoff, spec

CASES = Path(__file__).resolve().parents[1] / "cases" / "blocks"


@pytest.fixture
def dummy(monkeypatch):
    monkeypatch.setenv(registry.ENV, str(CASES))
    yield registry.get("dummy")
    monkeypatch.delenv(registry.ENV, raising=False)
    registry.names()          # the search path back to the package's own blocks


def test_the_real_blocks_in_order():
    assert registry.names() == ("stage", "amp")
    assert set(registry.layout_cells()) >= {"stage", "stage_mirror_quad", "amp"}


def test_dummy_block_everywhere(dummy, capsys):
    assert registry.names() == ("stage", "amp", "dummy")
    assert "== dummy: Dummy resistor divider" in spec.table()
    assert cli.main(["spec"]) == 0 and "ratio" in capsys.readouterr().out
    assert ["sim", "dummy"] in signoff.plan(short=True) and ["sim", "dummy"] in signoff.plan(short=False)
    assert signoff.plan(short=True)[-1] == ["sim", "dummy"]          # after the real blocks (order 99)
    assert "## dummy" in hand.build()
    # its command runs and its row judges: in the limit passes, just past it fails
    assert cli.main(["sim", "dummy"]) == 0 and "PASS" in capsys.readouterr().out
    assert cli.main(["sim", "dummy", "--ratio", "0.5101"]) == 1 and "FAIL" in capsys.readouterr().out


def test_dummy_seen_by_a_new_process(tmp_path):
    """`olswapdac spec` and `olswapdac --help` in a fresh interpreter see the block from the environment."""
    env = {**__import__("os").environ, registry.ENV: str(CASES), "OLSWAPDAC_BUILD": str(tmp_path)}
    p = subprocess.run([sys.executable, "-m", "olswapdac.cli", "spec"], capture_output=True, text=True, env=env)
    assert p.returncode == 0 and "== dummy" in p.stdout, p.stderr
    p = subprocess.run([sys.executable, "-m", "olswapdac.cli", "sim", "--help"], capture_output=True, text=True,
                       env=env)
    assert "dummy" in p.stdout and "stage" in p.stdout


def test_without_the_environment_the_dummy_is_gone(dummy, monkeypatch):
    monkeypatch.delenv(registry.ENV)
    assert "dummy" not in registry.names()
    with pytest.raises(ValueError, match="unknown block 'dummy'"):
        spec.load("dummy")


def test_a_block_folder_needs_its_block_py(tmp_path, monkeypatch):
    (tmp_path / "half").mkdir()
    (tmp_path / "half" / "spec.yaml").write_text("block: half\ntitle: t\nrows: []\n")
    monkeypatch.setenv(registry.ENV, str(tmp_path))
    assert "half" not in registry.names()


def test_a_block_named_unlike_its_folder_is_refused(tmp_path, monkeypatch):
    d = tmp_path / "wrongname"
    d.mkdir()
    (d / "__init__.py").write_text("")
    (d / "spec.yaml").write_text("block: wrongname\ntitle: t\nrows: []\n")
    (d / "block.py").write_text("from olswapdac.flow.registry import Block\nBLOCK = Block(name='other', order=1)\n")
    monkeypatch.setenv(registry.ENV, str(tmp_path))
    with pytest.raises(ValueError, match="registers 'other'"):
        registry.names()
