"""The divider stage laid out whole: the common-centroid mirror quad (quad.py: two rows of MOS units
above one row of resistor halves) above one row
with everything else of the stage template (switch matrix, ring counter, ripple filters, bias;
rowroute.py), joined by metal4 straps on the interface nets d0..d3 and vss.

Hierarchy: stage -> stage_mirror_quad (compared as the template's subcircuit of that name)
and stage_rest (no counterpart in the template: LVS flattens it).
"""
from __future__ import annotations

from .magic import Cell, Rect
from .quad import build_stage_quad
from .rowroute import build as rowbuild, flatten, parse_subckt

GAP_Y = 6.0
CAP_ROWS = 2      # cap_cmim arrays of the ripple filters at most two cells high (a low, long row)
IFACE = ("d0", "d1", "d2", "d3", "vss")
STRAP_IN = 30.0   # first strap this far right of the left end of the quad's interface tracks
STRAP_P = 3.0     # strap pitch


def rest_order(card) -> tuple:
    """Row order of the rest: ring counter, switches, cascodes, bias, then each filter as C1, R1, C2,
    R2; the short nets that follow keep the clock-like switch gates off the long quiet nets (vcas,
    slots, filter nodes).  The switch-gate drivers sit at the PMOS/NMOS boundary (driver PMOS last,
    driver NMOS first): their inner node stays short, off the gate lines, so that each gate falls
    as soon after the next one rises as in the schematic."""
    n = card.name[1:]
    if n.startswith("Xr_"):
        drv = n.startswith("Xr_Xd")
        return ((1 if drv else 0) if card.kind == "pmos" else (-1 if drv else 0),)
    if n.startswith("Xs_MS"):
        return (2,)
    if n.startswith("Xs_MC"):
        return (3,)
    if n.startswith("Xb_"):
        return (4, ("MBC", "MBD", "RB").index(n[3:]))
    for j, f in enumerate(("Xf2_", "Xfa_", "Xfb_")):
        if n.startswith(f):
            return (5 + j, ("CF1", "RF1", "CF2", "RF2").index(n[4:]))
    return (9,)


def stage_cdl() -> str:
    from ..stage.bench import stage_netlist
    return stage_netlist(cdl=True)


def build(fault: str = "none"):
    from .flow import BlockLayout
    text = stage_cdl()
    q = build_stage_quad("stage_mirror_quad", fault=fault)
    flat = flatten(text, "stage", keep=("stage_mirror_quad",))
    name, pins, cards = parse_subckt(flat)
    used = {n for c in cards for n in c.nodes}
    rest_pins = [p for p in pins if p in used] + [n for n in IFACE if n not in pins]
    lines = flat.splitlines()
    lines[0] = ".subckt stage_rest " + " ".join(rest_pins)
    lines = [(".ends stage_rest" if ln.startswith(".ends") else ln) for ln in lines]
    noisy = {n for n in used if n.startswith("Xr_")} | {"g0", "g1", "g2", "g3", "clk", "rst"}
    sub = "\n".join(lines) + "\n"
    qb = q.cell.bbox()
    q_x1 = max(q.cell.tracks[n][2] for n in IFACE)
    q_x2 = min(q.cell.tracks[n][3] for n in IFACE)

    def rest_row(reach, keep):
        return rowbuild(sub, cap_rows=CAP_ROWS, pack=True, noisy=noisy, reach=reach, m4_keepout=keep,
                        order=rest_order)

    # the quad's interface tracks end at the rest row's right end (as before); the straps go down
    # near the LEFT end of the quad's tracks, just right of the cascodes, so that the element nets
    # d0..d3 of the rest stay short (long parallel d tracks coupled the elements' glitches)
    x2r = rest_row({}, ()).tracks["vss"][3]
    dxr = 0.0
    dxq = x2r - q_x2
    xs = {net: q_x1 + dxq + STRAP_IN + STRAP_P * k for k, net in enumerate(IFACE)}
    rest = rest_row({n: x for n, x in xs.items() if n != "vss"}, list(xs.values()))
    rb = rest.bbox()
    assert abs(rest.tracks["vss"][3] - x2r) < 1e-6
    top = Cell("stage")
    dyq = rb.y2 + GAP_Y - qb.y1
    top.instances = [("stage_rest", "Xrest", dxr, 0.0), ("stage_mirror_quad", "Xq", dxq, dyq)]
    top.sub_bboxes = [rb.moved(dxr, 0.0), qb.moved(dxq, dyq)]
    for net, x in xs.items():
        _, yq, qx1, qx2 = q.cell.tracks[net]
        _, yr, rx1, rx2 = rest.tracks[net]
        assert qx1 + dxq < x < qx2 + dxq and rx1 + dxr < x < rx2 + dxr, \
            f"no room for the {net} strap: x={x} quad {qx1 + dxq}..{qx2 + dxq} rest {rx1 + dxr}..{rx2 + dxr}"
        y1, y2 = yr, yq + dyq
        top.rect("metal4", x - 0.4, y1 - 0.4, x + 0.4, y2 + 0.4)
        top.via("via3", x, y1, nx=2)
        top.via("via3", x, y2, nx=2)
    # top-level pins: a patch of metal3 on the subcell's track under each label
    for p in pins:
        if p == "iin":
            _, y, x1, x2 = q.cell.tracks["iin"]
            y, xe = y + dyq, x2 + dxq
        else:
            _, y, x1, x2 = rest.tracks[p]
            xe = x2 + dxr
        r = top.rect("metal3", xe - 1.2, y - 0.15, xe - 0.9, y + 0.15)
        top.label(p, "metal3", r)
    notes = q.notes + ["stage = mirror quad above one row of the rest (rowroute), metal4 straps on d0..d3, vss"]
    b = BlockLayout(top, text, "stage_mirror_quad", q.n_active, notes)
    b.subcells = [q.cell, rest]
    return b
