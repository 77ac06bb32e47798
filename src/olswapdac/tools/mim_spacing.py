"""MIM.e measured with nets (KLayout Python on the GDS), and Magic's MIM.e boxes explained by it.

Run as ``$PYTHON_EXE -P mim_spacing.py GDS CELL BOXES_JSON``; BOXES_JSON holds Magic's MIM.e error
boxes as [[x1, y1, x2, y2], ...] in um (magic.parse_drc_report).  Prints one JSON object and exits 0
when both counts below pass, 1 otherwise.

Nets: MIM (the capacitor's top plate) connects through Vmim to TopMetal1, TopMetal1 to itself; a MIM's
top-plate net is the TopMetal1 reached that way (its straps), every other TopMetal1 is another net.
  other_net_near : TopMetal1 polygons of another net closer than MIM_E to a MIM of a net (over it,
                   touching it, or at a Euclidean distance < MIM_E): the kit's MIM.e; must be 0;
  boxes          : each Magic box (Magic's rule: MIM closer than MIM_E, grown square, to metal6 it does
                   not see connected) is explained when it lies on a MIM, TopMetal1 of that MIM's own
                   net is that close to it (the strap Magic took for unrelated metal6) and no TopMetal1
                   of another net is; every box must be explained.
"""
from __future__ import annotations

import json
import sys

from olswapdac.tools.kit_gds import LAYERS, read_cell

# MIM.e, min. TopMetal1 space to MIM: TopMetal1.ext_separation(MIM, 0.6.um) in the kit's
# libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc (output "MIM.e")
MIM_E = 0.6  # um

L = LAYERS  # SG13G2 GDS layers (tools/kit_gds.py)
MAX_LISTED = 10  # locations listed per finding (the counts are complete)


def measure(gds: str, cellname: str, boxes: list) -> dict:
    import klayout.db as kdb

    ly, cell = read_cell(gds, cellname)
    if cell is None:
        return {"ok": False, "errors": [f"cell {cellname} not in {gds}"]}
    dbu = ly.dbu
    d = round(MIM_E / dbu)

    # flat: one circuit holds every net (a hierarchical netlist splits nets among the cells)
    cell.flatten(True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {}
    for name, ln in L.items():
        li = ly.find_layer(*ln)
        lay[name] = l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
    for a in lay.values():
        l2n.connect(a)
    l2n.connect(lay["MIM"], lay["Vmim"])
    l2n.connect(lay["Vmim"], lay["TopMetal1"])
    l2n.extract_netlist()

    tm1_all = lay["TopMetal1"].merged()
    nets = []   # (MIM, own TopMetal1, TopMetal1 of other nets) of each net with a MIM
    for c in l2n.netlist().each_circuit():
        for n in c.each_net():
            mim = l2n.shapes_of_net(n, lay["MIM"], True).merged()
            if not mim.is_empty():
                own = l2n.shapes_of_net(n, lay["TopMetal1"], True).merged()
                nets.append((mim, own, tm1_all - own))

    near = kdb.Region()
    for mim, _, other in nets:
        # over or touching the MIM, or closer than MIM_E (a distance of exactly MIM_E passes)
        near += other.interacting(mim)
        near += other.interacting(other.separation_check(mim, d).first_edges())
    near.merge()
    res = {"cell": cellname, "mim_e_um": MIM_E, "mims": sum(m.count() for m, _, _ in nets),
           "top_plate_nets": len(nets), "other_net_near": near.count(),
           "other_net_near_at": [_um(p.bbox(), dbu) for p in list(near.each())[:MAX_LISTED]]}

    unexplained = []
    for b in boxes:
        rb = kdb.Region(kdb.Box(*(round(v / dbu) for v in b)))
        # Magic grows metal6 by the rule, square: what is closer than MIM_E on both axes can have caused it
        reach = kdb.Region(rb.bbox().enlarged(d - 1, d - 1))
        on = [(own, other) for mim, own, other in nets if not mim.interacting(rb).is_empty()]
        why = ("not on a MIM" if not on else
               "TopMetal1 of another net within reach" if any(not other.interacting(reach).is_empty()
                                                              for _, other in on) else
               "no TopMetal1 of the MIM's own net within reach" if all(own.interacting(reach).is_empty()
                                                                       for own, _ in on) else "")
        if why:
            unexplained.append([*b, why])
    res["boxes"] = len(boxes)
    res["explained"] = len(boxes) - len(unexplained)
    res["unexplained_at"] = unexplained[:MAX_LISTED]
    errors = []
    if res["other_net_near"]:
        errors.append(f"MIM.e: {res['other_net_near']} TopMetal1 shapes of other nets within {MIM_E} um of a MIM")
    if unexplained:
        errors.append(f"{len(unexplained)} of {len(boxes)} Magic MIM.e boxes not on a connected strap")
    res["ok"] = not errors
    res["errors"] = errors
    return res


def _um(b, dbu: float) -> list[float]:
    return [round(v * dbu, 4) for v in (b.left, b.bottom, b.right, b.top)]


def main(argv: list[str]) -> int:
    with open(argv[3]) as f:
        boxes = json.load(f)
    r = measure(argv[1], argv[2], boxes)
    print(json.dumps(r))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
