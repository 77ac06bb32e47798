"""Layout rule script (KLayout Python on the GDS): the guard ring around the mirror quad
and the dummies at the ends of its row.

Run as ``$PYTHON_EXE rules_check.py GDS CELL N_ACTIVE`` (needs the ``klayout`` module);
prints one JSON object and exits 0 when every check passes, 1 otherwise.

Checks on the flattened cell CELL:
  row      : the thick-oxide NMOS gates (GatPoly & Activ & ThickGateOx, outside NWell), grouped
             into devices (fingers closer than UNIT_GAP), form one or more rows (devices with one
             bottom edge), each at a constant pitch, all rows alike, whose device sizes are
             mirror-symmetric about the centre, and whose devices between the dummies, each known by
             the nets of its terminals (connectivity through Cont/Metal1..Metal3), are in
             mirror-symmetric order (common centroid), the same order in every row;
  dummies  : the first and last device of every row are dummies (all gates, sources and drains on
             one net, by connectivity through Cont/Metal1..Metal3), sized like their neighbours,
             and exactly N_ACTIVE devices between them (all rows) are not;
  guard    : a p+ (Activ & pSD) ring with a hole encloses every gate and every PolyRes shape
             of the cell, carries contacts along all four sides and is covered by Metal1.
"""
from __future__ import annotations

import json
import sys

from olswapdac.tools.kit_gds import LAYERS, read_cell

UNIT_GAP = 2.0  # um: fingers of one device are closer than this, devices are further apart
MIN_ROW_DEVICES = 3        # a row: two end dummies and at least one device between them
MIN_GUARD_CONTACTS = 2     # ring contacts on each side (one alone leaves a side on a single contact)
PITCH_TOL_DBU = 0          # device pitches of a row may differ by this much (database units)

L = LAYERS  # SG13G2 GDS layer numbers (tools/kit_gds.py)


def _ring_around(region, target):
    """(polygon, hole bbox) of a polygon of region with a hole holding the box target."""
    import klayout.db as kdb
    for p in region.each():
        for h in range(p.holes()):
            hole = kdb.Polygon([pt for pt in p.each_point_hole(h)]).bbox()
            if hole.contains(target.p1) and hole.contains(target.p2):
                return p, hole
    return None


def check(gds: str, cellname: str, n_active: int) -> dict:
    import klayout.db as kdb

    ly, cell = read_cell(gds, cellname)
    if cell is None:
        return {"ok": False, "errors": [f"cell {cellname} not in {gds}"]}
    dbu = ly.dbu

    def reg(name: str) -> "kdb.Region":
        li = ly.find_layer(*L[name])
        if li is None:
            return kdb.Region()
        return kdb.Region(cell.begin_shapes_rec(li)).merged()

    R = {k: reg(k) for k in L}
    errors: list[str] = []
    res: dict = {"cell": cellname, "n_active_expected": n_active}

    # ---- the row of hv NMOS devices: gates grouped into devices (fingers closer than UNIT_GAP)
    gates = (R["GatPoly"] & R["Activ"] & R["ThickGateOx"]) - R["NWell"]
    boxes = sorted((p.bbox() for p in gates.each()), key=lambda b: (b.bottom, b.center().x))
    units: list[list] = []
    for b in boxes:
        if units and b.left - units[-1][-1].right < UNIT_GAP / dbu and b.bottom == units[-1][-1].bottom:
            units[-1].append(b)
        else:
            units.append([b])
    res["gates"] = len(boxes)
    res["devices"] = len(units)
    if len(units) < MIN_ROW_DEVICES:
        errors.append(f"row: {len(units)} hv nmos devices found, at least {MIN_ROW_DEVICES} needed")
        return {**res, "ok": False, "errors": errors}
    ubox = []
    for u in units:
        bb = kdb.Box()
        for b in u:
            bb += b
        ubox.append(bb)
    # a device's signature: finger count and finger size (L across x, W along y)
    sig = [(len(u), u[0].width(), u[0].height()) for u in units]
    res["signatures_um"] = [(n, w * dbu, h * dbu) for n, w, h in sig]
    ybots = sorted({b.bottom for b in ubox})
    rows = [[i for i in range(len(units)) if ubox[i].bottom == y] for y in ybots]
    rows = [sorted(r, key=lambda i: ubox[i].center().x) for r in rows]
    res["rows"] = len(rows)
    pitches = set()
    for r in rows:
        if len(r) < MIN_ROW_DEVICES:
            errors.append(f"row: a row of {len(r)} devices (at least {MIN_ROW_DEVICES})")
            continue
        pitches |= {ubox[r[i + 1]].center().x - ubox[r[i]].center().x for i in range(len(r) - 1)}
        rs = [sig[i] for i in r]
        if rs != rs[::-1]:
            errors.append("row: device sizes not mirror-symmetric about the row centre")
        if rs[0] != rs[1] or rs[-1] != rs[-2]:
            errors.append("dummies: an end device differs in size from its neighbour")
    if pitches and max(pitches) - min(pitches) > PITCH_TOL_DBU:
        errors.append(f"row: uneven pitch {sorted(p * dbu for p in pitches)} um")
    if len({tuple(sig[i] for i in r) for r in rows}) != 1:
        errors.append("row: the rows differ")
    if len({(ubox[r[0]].center().x, ubox[r[-1]].center().x) for r in rows}) != 1:
        errors.append("row: the rows are not aligned")
    res["pitch_um"] = sorted(p * dbu for p in pitches)

    # ---- connectivity for the dummies
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(ly, cell, []))
    lay = {}
    for name in ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3"):
        li = ly.find_layer(*L[name])
        lay[name] = l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
    sd = lay["Activ"] - lay["GatPoly"]
    poly = lay["GatPoly"]
    l2n.register(sd, "SD")
    chain = [sd, lay["Cont"], lay["Metal1"], lay["Via1"], lay["Metal2"], lay["Via2"], lay["Metal3"]]
    for a in chain + [poly]:
        l2n.connect(a)
    l2n.connect(poly, lay["Cont"])
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.extract_netlist()

    def net_at(layer, x: int, y: int):
        n = l2n.probe_net(layer, kdb.DPoint(x * dbu, y * dbu))
        return None if n is None else n.cluster_id

    dummy, nets_of = {}, {}
    for i, u in enumerate(units):
        nets = set()
        for b in u:
            c = b.center()
            nets |= {net_at(poly, c.x, c.y), net_at(sd, b.left - 20, c.y), net_at(sd, b.right + 20, c.y)}
        dummy[i] = None not in nets and len(nets) == 1
        nets_of[i] = frozenset(nets)
    res["dummy_flags"] = [[dummy[i] for i in r] for r in rows]
    n_inner = 0
    for r in rows:
        if not (dummy[r[0]] and dummy[r[-1]]):
            errors.append("dummies: a row does not end in a dummy at both ends")
        if any(dummy[i] for i in r[1:-1]):
            errors.append("dummies: a device inside the row is a dummy")
        n_inner += len(r) - 2
    if n_inner != n_active:
        errors.append(f"dummies: {n_inner} devices between the ends, {n_active} expected")

    # ---- the common-centroid order: the devices between a row's dummies, each known by the nets of its
    # gate, sources and drains, read the same from either end (every element's centroid at the row
    # centre); each row in the same order (elements numbered as they first appear from the left)
    orders = []
    for r in rows:
        seq = [nets_of[i] for i in r[1:-1]]
        if seq != seq[::-1]:
            errors.append("row: the devices' nets are not in mirror-symmetric order about the row centre "
                          "(common centroid)")
        first: dict = {}
        orders.append(tuple(first.setdefault(k, len(first)) for k in seq))
    res["net_order"] = [list(o) for o in orders]
    if len(set(orders)) > 1:
        errors.append("row: the rows' orders of elements differ")

    # ---- guard ring
    target = gates.bbox() + R["PolyRes"].bbox()
    ring = R["Activ"] & R["pSD"]
    found = _ring_around(ring, target)
    if found is None:
        errors.append("guard: no p+ ring encloses the quad's devices")
    else:
        poly_ring, hole = found
        rring = kdb.Region(poly_ring)
        conts = R["Cont"] & rring
        outer = poly_ring.bbox()
        sides = {
            "left": kdb.Box(outer.left, outer.bottom, hole.left, outer.top),
            "right": kdb.Box(hole.right, outer.bottom, outer.right, outer.top),
            "bottom": kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom),
            "top": kdb.Box(outer.left, hole.top, outer.right, outer.top),
        }
        per_side = {k: conts.interacting(kdb.Region(v)).count() for k, v in sides.items()}
        res["guard_contacts"] = per_side
        for k, v in per_side.items():
            if v < MIN_GUARD_CONTACTS:
                errors.append(f"guard: {v} contacts on the {k} side")
        if not (conts - R["Metal1"]).is_empty():
            errors.append("guard: ring contacts not covered by Metal1")
        if _ring_around(R["Metal1"].interacting(rring), target) is None:
            errors.append("guard: no closed Metal1 ring over the p+ ring")
    res["ok"] = not errors
    res["errors"] = errors
    return res


def main(argv: list[str]) -> int:
    gds, cell, n = argv[1], argv[2], int(argv[3])
    r = check(gds, cell, n)
    print(json.dumps(r))
    return 0 if r["ok"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
