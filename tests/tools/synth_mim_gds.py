"""A small synthetic GDS for the MIM.e measurement (tests/tools/test_mim_spacing.py): one MIM with Vmim under a
TopMetal1 strap that crosses the MIM's top edge (its own top-plate net), and optionally TopMetal1
wires of another net. Run under $PYTHON_EXE (klayout.db):

    $PYTHON_EXE -P synth_mim_gds.py OUT.gds CELL '{"wires": [[x1, y1, x2, y2], ...]}'   (database units)
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as kdb

# the layer numbers the measurement reads (the package from src: this runs under $PYTHON_EXE)
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from olswapdac.tools import mim_spacing  # noqa: E402

L = mim_spacing.L

DBU = 0.001
MIM = (0, 0, 10000, 10000)               # 10 x 10 um
STRAP = (4000, 4000, 6000, 13000)        # over the Vmim, out across the MIM's top edge
VMIM = (4500, 4500, 5500, 5500)


def build(out: str, cellname: str, p: dict) -> None:
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(cellname)
    li = {k: ly.layer(*v) for k, v in L.items()}
    top.shapes(li["MIM"]).insert(kdb.Box(*MIM))
    top.shapes(li["Vmim"]).insert(kdb.Box(*VMIM))
    top.shapes(li["TopMetal1"]).insert(kdb.Box(*STRAP))
    for w in p.get("wires", []):
        top.shapes(li["TopMetal1"]).insert(kdb.Box(*w))
    ly.write(out)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2], json.loads(sys.argv[3]))
