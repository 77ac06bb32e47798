"""The amplifier's netlist: amp_classab rendered from templates/ with the sizing's parameters (no ideal element)."""
from __future__ import annotations

from pathlib import Path

from olswapdac.blocks.amp import sizing
from olswapdac.tools.templates import render

TPL = Path(__file__).parent / "templates"


def subckt(cdl: bool = False, c_c: float | None = None) -> str:
    """amp_classab as SPICE (cdl: as the LVS reference's CDL); c_c: the total Miller capacitance
    (None: the design's, sizing.C_C; only the Miller-capacitance sweep sets another)."""
    return render(TPL, "amp_classab.sp.j2", cdl=cdl, **sizing.template_params(c_c))
