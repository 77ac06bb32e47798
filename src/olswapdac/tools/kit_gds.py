"""What the kit scripts (rules_check.py, mim_spacing.py) share: a GDS cell read under the kit's KLayout
Python ($PYTHON_EXE, `python -m olswapdac.tools.<script>` with src on PYTHONPATH; klayout.db is imported
there only)."""
from __future__ import annotations


def read_cell(gds: str, cellname: str):
    """(layout, cell) of a GDS file; cell is None if the file has no such cell."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(gds)
    return ly, ly.cell(cellname)
