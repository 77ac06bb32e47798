"""EXTBlock (111/0) over every poly resistor of a GDS that Magic wrote, drawn into that very file: the
layout writer's last step (layoutlib/cell.py), so that the GDS a layout command hands over is the one
that the kit's DRC and LVS check.

Why: the kit's LVS recognises an rppd only where PolyRes (128/0) and EXTBlock overlap
(res_derivations.lvs: polyres_drw.and(extblock_drw)), and the kit's DRC rule Rppd.d asks EXTBlock to
enclose the resistor's poly, body and heads, by 0.18 um. The kit's Magic technology derives EXTBLOCK
for its output (ihp-sg13g2-cifout.tech, style gdsii: bloat-all pres,xres,nres into *poly, grow 180 nm,
then grow and shrink 155 nm), but Magic 8.3.629 writes no 111/0 from it: on a generated rppd cell the
written GDS has none, and in a copy of that technology file whose PSD layer no longer starts with its
own bloat-all of the same resistor types, the same rule writes EXTBlock (47.77 um2 on a 2 x 19.02 um
rppd, the area of the resistor's pSD). The kit's technology is not edited; its rule is drawn here.

The rule, per cell that holds PolyRes itself: EXTBlock = (PolyRes + the GatPoly touching it) grown by
GROW_UM; notches and gaps under EXTB_SPACE_UM closed (grown and shrunk by half of it). Across cells
(two resistor cells side by side) the same closing is made on the flattened EXTBlock of the top cell
and what it adds is drawn in the top cell.

Run as ``$PYTHON_EXE -m olswapdac.tools.extblock GDS CELL`` (klayout.db; tools/klayout_decks.py
run_kit_script): rewrites GDS in place, prints one JSON object and exits 0 when afterwards every PolyRes
shape of CELL lies inside EXTBlock, 1 otherwise (an unreadable file, a missing cell: 1).
"""
from __future__ import annotations

import json
import os
import sys

from olswapdac.tools.kit_gds import LAYERS, read_cell

POLYRES, GATPOLY, EXTBLOCK = LAYERS["PolyRes"], LAYERS["GatPoly"], LAYERS["EXTBlock"]
GROW_UM = 0.18          # Rppd.d: min. EXTBlock enclosure of the resistor's GatPoly
EXTB_SPACE_UM = 0.31    # EXTB.b: min. EXTBlock space or notch


def draw(ly, top) -> dict:
    """Draw EXTBlock into ly (in place) by the rule above; what was drawn and what stays uncovered."""
    import klayout.db as kdb

    pr_l = ly.find_layer(*POLYRES)
    gp_l = ly.find_layer(*GATPOLY)
    eb_l = ly.layer(*EXTBLOCK)
    grow = round(GROW_UM / ly.dbu)
    half = round(EXTB_SPACE_UM / 2 / ly.dbu)
    cells = []
    if pr_l is not None:
        for ci in [top.cell_index(), *top.called_cells()]:
            c = ly.cell(ci)
            if c.shapes(pr_l).is_empty():
                continue
            pr = kdb.Region(c.begin_shapes_rec(pr_l))
            body = pr + (kdb.Region(c.begin_shapes_rec(gp_l)).interacting(pr) if gp_l is not None else kdb.Region())
            eb = body.merged().sized(grow).sized(half).sized(-half)
            c.shapes(eb_l).insert(eb)
            cells.append(c.name)
    flat = kdb.Region(top.begin_shapes_rec(eb_l)).merged()
    fill = flat.sized(half).sized(-half) - flat
    top.shapes(eb_l).insert(fill)
    polyres = 0 if pr_l is None else kdb.Region(top.begin_shapes_rec(pr_l)).merged().count()
    return {"cells": cells, "top_fill": fill.count(), "polyres": polyres, "uncovered": uncovered(ly, top)}


def uncovered(ly, top) -> int:
    """Areas of PolyRes (flattened under top) that lie outside EXTBlock: the kit's LVS sees no resistor
    there."""
    import klayout.db as kdb

    pr_l, eb_l = ly.find_layer(*POLYRES), ly.find_layer(*EXTBLOCK)
    if pr_l is None:
        return 0
    pr = kdb.Region(top.begin_shapes_rec(pr_l)).merged()
    return (pr if eb_l is None else pr - kdb.Region(top.begin_shapes_rec(eb_l))).count()


def run(gds: str, cellname: str) -> dict:
    if not os.path.isfile(gds):
        return {"ok": False, "errors": [f"no GDS at {gds}"]}
    try:
        ly, top = read_cell(gds, cellname)
    except RuntimeError as e:        # klayout's reader on a file that is not GDS
        return {"ok": False, "errors": [f"{gds} unreadable: {e}"]}
    if top is None:
        return {"ok": False, "errors": [f"cell {cellname} not in {gds}"]}
    res = draw(ly, top)
    tmp = f"{gds}.{os.getpid()}.tmp.gds"
    ly.write(tmp)
    os.replace(tmp, gds)
    errors = [f"{res['uncovered']} PolyRes area(s) outside EXTBlock"] if res["uncovered"] else []
    res.update(ok=not errors, errors=errors)
    return res


def main(argv: list[str]) -> int:
    if len(argv) != 3:
        print(json.dumps({"ok": False, "errors": ["usage: extblock GDS CELL"]}))
        return 1
    r = run(argv[1], argv[2])
    print(json.dumps(r))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
