"""The package's import graph: no cycle, no private name imported from another module, every module
imports alone in a fresh interpreter (no module relies on another having been imported first), and
every `module.name` a module reads exists."""
from __future__ import annotations

import ast
import importlib
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

SRC = Path(__file__).resolve().parents[2] / "src"
PKG = SRC / "olswapdac"
# modules that could not import in the venv (none: the kit scripts import klayout.db where they run)
KIT_SCRIPTS: set[str] = set()


def modules() -> dict[str, Path]:
    out = {}
    for f in sorted(PKG.rglob("*.py")):
        parts = list(f.relative_to(SRC).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        out[".".join(parts)] = f
    return out


def imports_of(name: str, path: Path, known: set[str]) -> set[str]:
    """The package's modules that `name` imports, anywhere in it (module level or in a function)."""
    pkg = name if path.name == "__init__.py" else name.rsplit(".", 1)[0]
    out = set()
    for n in ast.walk(ast.parse(path.read_text())):
        if isinstance(n, ast.ImportFrom):
            base = n.module or ""
            if n.level:
                parts = pkg.split(".")
                base = ".".join(parts[:len(parts) - n.level + 1] + ([n.module] if n.module else []))
            for a in n.names:
                sub = f"{base}.{a.name}"
                out.add(sub if sub in known else base)
        elif isinstance(n, ast.Import):
            out.update(a.name for a in n.names)
    return {m for m in out if m in known and m != name}


def graph() -> dict[str, set[str]]:
    mods = modules()
    return {m: imports_of(m, p, set(mods)) for m, p in mods.items()}


def cycles(g: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected components of more than one module (Tarjan)."""
    index, low, stack, on, out = {}, {}, [], set(), []

    def visit(v):
        index[v] = low[v] = len(index)
        stack.append(v)
        on.add(v)
        for w in g.get(v, ()):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))
    sys.setrecursionlimit(10000)
    for v in g:
        if v not in index:
            visit(v)
    return out


def test_no_import_cycle():
    assert cycles(graph()) == []


def test_cycle_finder_finds_a_planted_cycle():
    g = graph()
    g["olswapdac.tools.errors"] = g["olswapdac.tools.errors"] | {"olswapdac.cli"}   # cli reaches tools.errors
    assert any("olswapdac.cli" in c and "olswapdac.tools.errors" in c for c in cycles(g))


def test_no_private_name_imported_across_modules():
    bad = []
    for m, p in modules().items():
        for n in ast.walk(ast.parse(p.read_text())):
            if isinstance(n, ast.ImportFrom):
                bad += [f"{m}: from {n.module} import {a.name}" for a in n.names if a.name.startswith("_")
                        and a.name != "__future__" and n.module != "__future__"]
    assert bad == []


@pytest.mark.parametrize("layer,forbidden", [
    ("olswapdac.tools", ("olswapdac.blocks", "olswapdac.flow", "olswapdac.model", "olswapdac.layoutlib")),
    ("olswapdac.pdk", ("olswapdac.blocks", "olswapdac.flow", "olswapdac.model", "olswapdac.layoutlib")),
    ("olswapdac.layoutlib", ("olswapdac.blocks", "olswapdac.flow", "olswapdac.model")),
])
def test_layers_name_no_block(layer, forbidden):
    """The tool layer, the kit and the layout library name no block and no flow: a block uses them."""
    g = graph()
    bad = [(m, d) for m, ds in g.items() if m.startswith(layer) for d in ds if d.startswith(forbidden)]
    assert bad == []


def test_each_module_imports_alone():
    mods = [m for m in modules() if m not in KIT_SCRIPTS]

    def one(m):
        p = subprocess.run([sys.executable, "-c", f"import {m}"], capture_output=True, text=True)
        return m, p.returncode, p.stderr[-300:]
    with ThreadPoolExecutor(2) as ex:
        bad = [r for r in ex.map(one, mods) if r[1] != 0]
    assert bad == []


def missing_attributes(path: Path) -> list[str]:
    """`module.name` reads in a file whose module (imported from the package) has no such name: a
    reference a move left behind, which only fails when that line runs."""
    tree = ast.parse(path.read_text())
    mods = {}
    for n in ast.walk(tree):
        if isinstance(n, ast.ImportFrom) and (n.module or "").startswith("olswapdac"):
            for a in n.names:
                full = f"{n.module}.{a.name}"
                if full in modules():
                    mods[a.asname or a.name] = importlib.import_module(full)
    return [f"{path.name}:{n.lineno}: {n.value.id}.{n.attr}" for n in ast.walk(tree)
            if isinstance(n, ast.Attribute) and isinstance(n.ctx, ast.Load) and isinstance(n.value, ast.Name)
            and n.value.id in mods and not hasattr(mods[n.value.id], n.attr)]


def test_every_module_attribute_read_exists():
    assert [m for p in modules().values() for m in missing_attributes(p)] == []


def test_a_stale_attribute_is_found(tmp_path):
    p = tmp_path / "stale.py"
    p.write_text("from olswapdac.flow import layout as flow\n\ndef f():\n    return flow.BUILDERS['amp']\n")
    assert missing_attributes(p) == ["stale.py:4: flow.BUILDERS"]
