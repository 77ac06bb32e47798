"""The stage's netlist: its subcircuits rendered from templates/ with a size set (no ideal element)."""
from __future__ import annotations

from pathlib import Path

from olswapdac.blocks.stage import sizing
from olswapdac.tools.templates import render

TPL = Path(__file__).parent / "templates"


def stage_netlist(cdl: bool = False, sizes: sizing.SizeSet | None = None) -> str:
    """The stage's subcircuits (no ideal element) from a size set (default: the MSB stage's); the top
    subcircuit is named as the size set, its parts <name>_<part>."""
    p = sizing.params(sizes)
    filters = [(o, 2 if o == "o2" else 1) + tuple(p["cf_m"][o]) for o in ("o2", "o1a", "o1b")]
    return render(TPL, "stage_top.sp.j2", cdl=cdl, filters=filters, **p)
