"""A small synthetic GDS of poly resistors for the EXTBlock step's edges (tests/tools/test_extblock.py),
and a read-back of what a GDS holds on the layers that step reads and draws. Run under $PYTHON_EXE
(klayout.db):

    $PYTHON_EXE -P synth_res_gds.py write OUT.gds '{"sub": [[x, y], ...], "top_res": [[x, y], ...],
                                                     "top_poly": [[x1, y1, x2, y2], ...],
                                                     "top_eb": [[x1, y1, x2, y2], ...]}'
    $PYTHON_EXE -P synth_res_gds.py read GDS CELL     -> one JSON line: per cell, the boxes (um) of its
                                                          own EXTBlock shapes; flat EXTBlock polygons
                                                          of CELL; PolyRes outside EXTBlock (extblock.uncovered)

A resistor (cell "res" when placed as an instance at each "sub" point, or drawn flat in the top at each
"top_res" point): a PolyRes body W x L with its lower left corner at the point and a GatPoly head HEAD
long above and below it, touching the body. "top_poly": further GatPoly boxes in the top cell; "top_eb":
EXTBlock boxes drawn in the top cell beforehand. A spec
without any resistor gives a layout without PolyRes.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as kdb

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from olswapdac.tools import extblock  # noqa: E402

DBU = 0.001
W, L, HEAD = 1.0, 4.0, 0.5       # um


def _b(x1, y1, x2, y2) -> kdb.Box:
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def _resistor(cell, pr, gp, x: float, y: float) -> None:
    cell.shapes(pr).insert(_b(x, y, x + W, y + L))
    cell.shapes(gp).insert(_b(x, y - HEAD, x + W, y))
    cell.shapes(gp).insert(_b(x, y + L, x + W, y + L + HEAD))


def write(out: str, spec: dict) -> None:
    ly = kdb.Layout()
    ly.dbu = DBU
    pr, gp = ly.layer(*extblock.POLYRES), ly.layer(*extblock.GATPOLY)
    top = ly.create_cell("top")
    if spec.get("sub"):
        res = ly.create_cell("res")
        _resistor(res, pr, gp, 0.0, 0.0)
        for x, y in spec["sub"]:
            top.insert(kdb.CellInstArray(res.cell_index(), kdb.Trans(round(x / DBU), round(y / DBU))))
    for x, y in spec.get("top_res", []):
        _resistor(top, pr, gp, x, y)
    for box in spec.get("top_poly", []):
        top.shapes(gp).insert(_b(*box))
    for box in spec.get("top_eb", []):
        top.shapes(ly.layer(*extblock.EXTBLOCK)).insert(_b(*box))
    ly.write(out)


def read(gds: str, cellname: str) -> dict:
    ly = kdb.Layout()
    ly.read(gds)
    top = ly.cell(cellname)
    eb = ly.find_layer(*extblock.EXTBLOCK)
    own = {}
    for c in ly.each_cell():
        if eb is not None and not c.shapes(eb).is_empty():
            own[c.name] = sorted([round(v * ly.dbu, 4) for v in (s.bbox().left, s.bbox().bottom, s.bbox().right,
                                                                 s.bbox().top)] for s in c.shapes(eb).each())
    flat = kdb.Region(top.begin_shapes_rec(eb)).merged() if eb is not None else kdb.Region()
    return {"own": own, "flat": flat.count(), "flat_area": round(flat.area() * ly.dbu ** 2, 6),
            "uncovered": extblock.uncovered(ly, top)}


if __name__ == "__main__":
    if sys.argv[1] == "write":
        write(sys.argv[2], json.loads(sys.argv[3]))
    else:
        print(json.dumps(read(sys.argv[2], sys.argv[3])))
