"""The amplifier's netlist: amp_classab rendered from templates/ with the sizing's parameters (no ideal element)."""
from __future__ import annotations

from pathlib import Path

from olswapdac.blocks.amp import sizing
from olswapdac.tools.templates import render

TPL = Path(__file__).parent / "templates"


def subckt(fault: str = "none", cdl: bool = False) -> str:
    return render(TPL, "amp_classab.sp.j2", cdl=cdl, **sizing.template_params(fault))
