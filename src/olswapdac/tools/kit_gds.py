"""What the kit scripts (rules_check.py, mim_spacing.py, extblock.py) share: the SG13G2 GDS layer numbers
they read and write, and a GDS cell read under the kit's KLayout Python ($PYTHON_EXE, `python -m
olswapdac.tools.<script>` with src on PYTHONPATH; klayout.db is imported there only)."""
from __future__ import annotations

LAYERS = {  # SG13G2 GDS (layer, datatype), as the kit's decks read them (source.polygons)
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "NWell": (31, 0), "MIM": (36, 0), "ThickGateOx": (44, 0), "EXTBlock": (111, 0), "TopMetal1": (126, 0),
    "PolyRes": (128, 0), "Vmim": (129, 0),
}


def read_cell(gds: str, cellname: str):
    """(layout, cell) of a GDS file; cell is None if the file has no such cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(gds)
    return ly, ly.cell(cellname)
