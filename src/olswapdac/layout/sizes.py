"""Device sizes for layout: read from the stage sizing code when it exists, else provisional.

The ONE place holding provisional layout sizes.  ``quad_sizes()`` returns the element
sizes of the mirror quad (one element = one degenerated mirror device).
"""
from __future__ import annotations

import importlib

# Provisional until src/olswapdac/stage/sizing.py provides the numbers (microns).
PROVISIONAL = {
    "mirror_w": 10.0,   # sg13_hv_nmos W per element
    "mirror_l": 2.0,    # sg13_hv_nmos L
    "rdeg_w": 2.0,      # rppd width of the degeneration resistor
    "rdeg_l": 10.0,     # rppd length
}


def quad_sizes() -> dict:
    """Element sizes; ``source`` says where they came from."""
    try:
        sizing = importlib.import_module("olswapdac.stage.sizing")
    except ModuleNotFoundError:
        return dict(PROVISIONAL, source="provisional (olswapdac.stage.sizing not built)")
    fn = getattr(sizing, "layout_sizes", None)
    if fn is None:
        return dict(PROVISIONAL, source="provisional (stage.sizing has no layout_sizes())")
    got = dict(fn())
    missing = [k for k in PROVISIONAL if k not in got]
    if missing:
        raise ValueError(f"stage.sizing.layout_sizes() lacks {missing}")
    return {k: float(got[k]) for k in PROVISIONAL} | {"source": "olswapdac.stage.sizing.layout_sizes()"}
