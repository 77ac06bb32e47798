"""The block registry: a block is one folder, blocks/<name>/, holding spec.yaml and block.py.

spec.yaml is the block's datasheet, found by the folder alone (read as data, nothing imported).
block.py defines BLOCK = Block(...): the commands the block adds to `olswapdac`, its part of the
sign-off plan, its layout cells, and its section of the hand analysis. The CLI,
the sign-off, the layout flow, the datasheet table and the hand analysis are built from here, so a new
block touches no file outside its folder (and its tests).

Folders of further blocks (a test's dummy block) are named in $OLSWAPDAC_BLOCKS (os.pathsep-separated
list of folders that hold block folders); they join the olswapdac.blocks package's search path.
"""
from __future__ import annotations

import argparse
import functools
import importlib
import os
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import olswapdac.blocks as _blocks_pkg

ENV = "OLSWAPDAC_BLOCKS"
_BASE = list(_blocks_pkg.__path__)     # the package's own blocks


@dataclass(frozen=True)
class Command:
    """A command a block adds: `olswapdac <path...> [options]`, run by target ("module:function",
    relative to the block's package when it starts with '.') with the parsed arguments."""
    path: tuple[str, ...]
    help: str
    target: str
    configure: Callable[[argparse.ArgumentParser], None] | None = None


@dataclass
class Block:
    name: str
    order: int                                          # place in tables and in the sign-off plan
    commands: tuple[Command, ...] = ()
    # layout cells: name -> "module:function" of a builder(**args) -> layoutlib.cell.BlockLayout,
    # or (target, args); the one named as the block is the block itself (`olswapdac layout <block>`),
    # the others are its parts, checked alone by the tests
    layout: dict[str, str | tuple[str, dict]] = field(default_factory=dict)
    signoff: Callable[[bool], list[list[str]]] | None = None   # its commands in the sign-off (short form?)
    hand: str | None = None                             # "module:function" -> its hand-analysis section
    package: str = ""                                   # set by the registry

    def resolve(self, target: str):
        """The function a "module:function" target names (a '.module' is the block's own)."""
        return resolve(target, self.package)


def resolve(target: str, package: str = ""):
    """The function a "module:function" target names; a '.module' is relative to package."""
    mod, fn = target.split(":")
    if mod.startswith("."):
        if not package:
            raise ValueError(f"relative target {target} outside a block")
        mod = package + mod
    return getattr(importlib.import_module(mod), fn)


def _search_path() -> list[str]:
    """The package's own block folders and those $OLSWAPDAC_BLOCKS names now (the package's search path
    follows, so that olswapdac.blocks.<name> imports from any of them)."""
    extra = [str(Path(p).resolve()) for p in os.environ.get(ENV, "").split(os.pathsep) if p]
    _blocks_pkg.__path__[:] = _BASE + [p for p in extra if p not in _BASE]
    return list(_blocks_pkg.__path__)


def folders() -> dict[str, Path]:
    """{name: folder} of every block: a folder under the search path with spec.yaml and block.py."""
    out: dict[str, Path] = {}
    for base in _search_path():
        for d in sorted(Path(base).iterdir()):
            if d.is_dir() and (d / "spec.yaml").is_file() and (d / "block.py").is_file():
                if d.name in out and out[d.name] != d:
                    raise ValueError(f"two blocks named {d.name}: {out[d.name]} and {d}")
                out[d.name] = d
    return out


def spec_path(name: str) -> Path:
    f = folders()
    if name not in f:
        raise ValueError(f"unknown block '{name}': choose one of {', '.join(sorted(f))}")
    return f[name] / "spec.yaml"


@functools.lru_cache(maxsize=None)
def _load(name: str, folder: str) -> Block:
    pkg = f"{_blocks_pkg.__name__}.{name}"
    b = importlib.import_module(f"{pkg}.block").BLOCK
    if b.name != name:
        raise ValueError(f"{folder}/block.py registers '{b.name}', not its folder's name '{name}'")
    b.package = pkg
    return b


def blocks() -> list[Block]:
    """Every block, in its order."""
    return sorted((_load(n, str(d)) for n, d in folders().items()), key=lambda b: (b.order, b.name))


def names() -> tuple[str, ...]:
    return tuple(b.name for b in blocks())


def get(name: str) -> Block:
    spec_path(name)             # names the known blocks if this one is not
    return _load(name, str(folders()[name]))


def layout_cells() -> dict[str, tuple[Block, str | tuple[str, dict]]]:
    """{cell: (block, builder target)} of every block's layout cells."""
    out: dict[str, tuple[Block, str | tuple[str, dict]]] = {}
    for b in blocks():
        for cell, target in b.layout.items():
            if cell in out:
                raise ValueError(f"layout cell {cell} registered by {out[cell][0].name} and {b.name}")
            out[cell] = (b, target)
    return out


def layout_builder(cell: str):
    """builder() -> BlockLayout of a registered layout cell."""
    cells = layout_cells()
    if cell not in cells:
        raise ValueError(f"no layout cell '{cell}': choose one of {', '.join(cells)}")
    b, target = cells[cell]
    target, args = (target, {}) if isinstance(target, str) else target
    return functools.partial(b.resolve(target), **args)
