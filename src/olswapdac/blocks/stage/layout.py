"""The divider stage laid out whole: one row with everything else of the stage template (switch
matrix, ring counter, ripple filters, bias; rowroute.py with shared, shielded tracks) beside the
common-centroid mirror quad (layoutlib/centroid.py: two rows of MOS units above one row of resistors), the
interface nets d0..d3 and vss strapped across the gap (metal3/metal4 columns, metal5 into the
quad); the filter caps (MIM) over the quad, tied to the row by TopMetal1 lines.

Hierarchy: stage -> stage_mirror_quad (compared as the template's subcircuit of that name)
and stage_rest (no counterpart in the template: LVS flattens it).
"""
from __future__ import annotations

import math

from olswapdac.blocks.stage import sizing
from olswapdac.blocks.stage.netlist import stage_netlist
from olswapdac.layoutlib.cell import BlockLayout, Cell
from olswapdac.layoutlib.centroid import Element, QuadInfo, build_row
from olswapdac.layoutlib.rowroute import build as rowbuild, draw_cap, parse_subckt
from olswapdac.tools.spice import flatten

# the 4I diode REF in one column at the centre (W/L 400/10 fits one unit's width, and its whole
# rppd one column's fold): a second REF column was mostly empty
STAGE_ORDER = ["E0", "E1", "E2", "E3", "REF", "E3", "E2", "E1", "E0"]


def stage_elements(p: dict, rows: int = 1) -> list[Element]:
    """The stage's mirror quad from stage.sizing.params(): elements E0..E3 and the 4I diode REF.
    MOS units: W/(columns x rows) as fingers of W/ng (the generator keeps fingers < 29 um wide);
    the elements' resistors: two series halves; REF's (one column): whole."""
    def mos_half(sz, cols=2):
        ng = int(sz.get("ng", 1))
        wf = sz["w"] / ng
        nf = ng
        while wf > 20.0:           # keep the finger below the generator's tap-spacing limit
            wf /= 2
            nf *= 2
        if nf % (cols * rows):
            raise ValueError(f"{nf} fingers do not split into {cols * rows} units")
        return dict(w=round(wf, 3), l=sz["l"], nf=nf // (cols * rows), m=1, guard=0, botc=0)

    def res_halves(sz):
        # halves on the 0.01 um grid that add up exactly to l (LVS adds series lengths, no tolerance)
        l1 = math.floor(sz["l"] * 100 / 2) / 100
        l2 = round(sz["l"] - l1, 2)
        return dict(w=sz["w"], l=l1, guard=0), dict(w=sz["w"], l=l2, guard=0)

    els = [Element(f"E{k}", mos_half(p["el"][k]), *res_halves(p["el_r"])[:1], f"d{k}", "iin",
                   res_halves(p["el_r"])[1]) for k in range(4)]
    els.append(Element("REF", mos_half(p["ref"], STAGE_ORDER.count("REF")),
                       dict(w=p["ref_r"]["w"], l=round(p["ref_r"]["l"], 2), guard=0), "iin", "iin"))
    return els


STAGE_ROWS = 2          # MOS rows of the stage quad (each a full common-centroid set)
STAGE_RES_FOLD = 206.5  # fold width of its resistor units: five 40 um segments


def build_stage_quad(sizes: sizing.SizeSet | None = None) -> QuadInfo:
    """The mirror quad of a size set (default: the MSB stage's), cell <name>_mirror_quad."""
    p = sizing.params(sizes=sizes)
    name = f"{p['cell']}_mirror_quad"
    els = stage_elements(p, STAGE_ROWS)
    cell = build_row(name, els, STAGE_ORDER, "iin", "vss", ["iin", "d0", "d1", "d2", "d3", "vss"],
                     rows=STAGE_ROWS, res_width=STAGE_RES_FOLD)
    return QuadInfo(cell, ["iin", "d0", "d1", "d2", "d3", "vss"], {"el": p["el"], "ref": p["ref"]},
                    n_active=STAGE_ROWS * len(STAGE_ORDER),
                    notes=[f"{STAGE_ROWS} rows DUM {' '.join(STAGE_ORDER)} DUM above one row of resistors (halves; REF whole)",
                           "sizes from olswapdac.blocks.stage.sizing.params()"])


def stage_quad_cdl(sizes: sizing.SizeSet | None = None) -> str:
    """The <name>_mirror_quad subcircuit of the stage template rendered as CDL (cdl=True)."""
    t = stage_netlist(cdl=True, sizes=sizes)
    i = t.index(f".subckt {(sizes or sizing.msb()).name}_mirror_quad")
    j = t.index(".ends", i)
    return t[i:t.index("\n", j) + 1]


GAP_X = 2.5       # between the rest's bounding box, the strap columns and the quad's
CAP_ROWS = 2      # the filter cap arrays over the quad: two cells high, leaving a band above them
CAP_GAP = 4.5     # between the cap arrays
CAP_IN = 8.0      # the first array's bottom-plate bar this far right of the last strap landing
MOS_GAP = 1.0     # between neighbouring MOS of the rest (their generator boxes end at the diffusion)
SHEET_GAP = 1.0
TM_W = 3.0        # TopMetal1 lines from the rest's risers to the cap arrays' top plates
TM_SH = 1.7       # a vss TopMetal1 shield between neighbouring lines (min width 1.64): unshielded, at 5 um
                  # pitch, lines of different filters coupled 40-80 fF over their run (extracted)
TM_P = 8.2        # line pitch: line, shield and two TM1 spaces (1.64) with margin
SHIELD_VIA_P = 40.0   # TopVia1 from each shield down to the metal5 vss sheet, this far apart
IFACE = ("d0", "d1", "d2", "d3", "vss")
STRAP_IN = 30.0   # where the straps land on the quad's tracks, right of its left end
STRAP_P = 1.5     # strap pitch


def rest_order(card) -> tuple:
    """Row order of the rest: ring counter, switches, cascodes, bias, each filter's R1, R2 (the
    cap arrays, keyed too, are laid over the quad); the short nets that follow keep the clock-like switch gates off the long quiet nets (vcas,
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
            # the in-row caps (C2) at the right end, the quiet stretch before them takes the C1s
            return (8, j) if n.endswith("CF2") else (5 + j, ("CF1", "RF1", "RF2").index(n[4:]))
    return (9,)


def driver_inner_nodes(nets) -> set:
    """The switch-gate drivers' inner nodes (skewed inverter out, driven by its weak pull-up): their
    wiring capacitance delays each gate's fall, so their tracks take the channel rows next to the
    devices (no metal2 stub of theirs crosses another track); the gate lines take the rows after them.  Each in a row
    of its own between vss tracks: at each interchange one phase's nodes rise while the next
    one's fall, and coupling between neighbouring tracks slowed both edges."""
    return {n for n in nets if n.startswith("Xr_Xd") and n.endswith("_n")}


def filter_nets(nets) -> set:
    """The ripple filters' nets: the slot nodes (n2, n1a, n1b), the ladder nodes and the outputs.
    Their tracks ran side by side in the quiet rows (extracted: 25 fF between n1a and n1b, 14-15 fF
    between one filter's slot or x node and another's, 27 fF from n1b to the element net d2),
    which let each interchange's glitch on one slot reach the other filters past their first
    pole; each of their rows now has a vss track after it."""
    return {n for n in nets if n in ("n2", "n1a", "n1b", "o2", "o1a", "o1b") or n.startswith(("Xf2_", "Xfa_", "Xfb_"))}


def stage_cdl(sizes: sizing.SizeSet | None = None) -> str:
    return stage_netlist(cdl=True, sizes=sizes)


def build_mirror_quad(sizes: sizing.SizeSet | None = None) -> BlockLayout:
    """The stage's mirror quad alone (it is also inside the whole stage)."""
    q = build_stage_quad(sizes)
    notes = q.notes + [f"the stage's mirror quad ({q.cell.name} of the stage template)"]
    return BlockLayout(q.cell, stage_quad_cdl(sizes), q.cell.name, q.n_active, notes)


def build_part(part: str = "switch_matrix", sizes: sizing.SizeSet | None = None) -> BlockLayout:
    """One subcircuit of the stage template (<name>_<part>) alone, in one row (rowroute); the LVS
    reference is the whole template CDL."""
    cell = f"{(sizes or sizing.msb()).name}_{part}"
    t = stage_cdl(sizes)
    return BlockLayout(rowbuild(flatten(t, cell)), t, None, 0,
                       [f"{cell}: one row, a metal3 track per net (rowroute), from the stage template"])


def build(sizes: sizing.SizeSet | None = None) -> BlockLayout:
    """The whole stage of a size set (default: the MSB stage's), cell <name>: the rest (<name>_rest) in
    one row beside the mirror quad (<name>_mirror_quad), the filter caps over the quad."""
    cell = (sizes or sizing.msb()).name
    text = stage_cdl(sizes)
    q = build_stage_quad(sizes)
    flat = flatten(text, cell, keep=(q.cell.name,))
    name, pins, cards = parse_subckt(flat)
    used = {n for c in cards for n in c.nodes}
    rest_pins = [p for p in pins if p in used] + [n for n in IFACE if n not in pins]
    lines = flat.splitlines()
    lines[0] = f".subckt {cell}_rest " + " ".join(rest_pins)
    lines = [(f".ends {cell}_rest" if ln.startswith(".ends") else ln) for ln in lines]
    # noisy: the counter's nets, the switch gates, clock, reset and the logic supply (its IR bounce)
    noisy = {n for n in used if n.startswith("Xr_")} | {"g0", "g1", "g2", "g3", "clk", "rst", "vdd"}
    # the rest: one row, ending at its last device; element nets d0..d3 run to its right end; the
    # quad beside it on the right; the filter caps over the quad (below)
    rest = rowbuild("\n".join(lines) + "\n", pack=True, noisy=noisy,
                    reach={n: None for n in IFACE if n != "vss"}, order=rest_order,
                    caps_out=True, cap_rows=CAP_ROWS, mos_gap=MOS_GAP,
                    near=[driver_inner_nodes(used), {"g0", "g1", "g2", "g3"}],
                    near_shield=True, quiet_shield=filter_nets(used))
    rb, qb = rest.bbox(), q.cell.bbox()
    xg0 = rb.x2 + GAP_X                       # the strap columns (metal4) between the two
    xg = {net: xg0 + STRAP_P * k for k, net in enumerate(IFACE)}
    dxr = 0.0
    dxq = xg[IFACE[-1]] + GAP_X - qb.x1
    dyq = rb.y1 - qb.y1
    top = Cell(cell)
    top.instances = [(f"{cell}_rest", "Xrest", dxr, 0.0), (q.cell.name, "Xq", dxq, dyq)]
    top.sub_bboxes = [rb.moved(dxr, 0.0), qb.moved(dxq, dyq)]
    for k, net in enumerate(IFACE):
        _, yq, qx1, qx2 = q.cell.tracks[net]
        _, yr, rx1, rx2 = rest.tracks[net]
        yq += dyq
        x = xg[net]
        # rest side: its track's right end -> metal3 -> the strap column
        top.rect("metal3", rx2 - 1.0, yr - 0.2, x + 0.4, yr + 0.2)
        top.via("via3", x, yr)
        top.rect("metal4", x - 0.3, min(yr, yq) - 0.3, x + 0.3, max(yr, yq) + 0.3)
        if net == "vss":
            # the quad's vss bus ends at its ring: metal3 across the gap
            top.via("via3", x, yq)
            top.rect("metal3", x - 0.4, yq - 0.2, qx1 + dxq + 1.0, yq + 0.2)
        else:
            # quad side: metal5 over the quad's dummy column and ring, down by via4/via3 onto the
            # element's track right of the quad's own metal4 links at the left end
            xq = qx1 + dxq + STRAP_IN + STRAP_P * k
            assert xq < qx2 + dxq - 1.0
            top.via("via4", x, yq)
            top.rect("metal5", x - 0.3, yq - 0.3, xq + 0.3, yq + 0.3)
            top.via("via4", xq, yq)
            top.via("via3", xq, yq)
            top.rect("metal4", xq - 0.45, yq - 0.45, xq + 0.45, yq + 0.45)    # M4.d: min area
    # the filter caps over the quad (MIM between metal5 and TopMetal1, the quad's own wiring ends at
    # metal4): the bottom plates (metal5, vss) shield the quad and drop by metal4 onto its vss bus;
    # the top plates by TopMetal1 lines in the band above the arrays, over to the rest's risers
    # (left of them only the quiet part of the row: the switches' cascodes, bias, filters), over a
    # metal5 vss sheet (the lines stay off the quad's element and gate nets).  The caps in riser
    # order from the left, the line of a farther one higher: no line crosses another's drop.
    _, yv, _, _ = q.cell.tracks["vss"]
    yv += dyq
    xc = q.cell.tracks["d0"][2] + dxq + STRAP_IN + STRAP_P * (len(IFACE) - 2) + CAP_IN
    caps = []
    for card, p, xr, yr in rest.cap_risers:
        probe = top.device_centered("PROBE", "cap_cmim", 0, 0, **p)
        top.devices.remove(probe)
        pb = probe.bbox
        d = top.device_centered(card.name, "cap_cmim", xc + pb.w / 2, yv + 2.0 + pb.h / 2, **p)
        xc += pb.w + CAP_GAP
        (_, xb, yb), (_, _, ybar) = draw_cap(top, card, d, pad=False)
        top.rect("metal4", xb - 0.4, yv - 0.4, xb + 0.4, yb + 0.4)
        top.via("via3", xb, yv, nx=2, ny=1)
        caps.append((d, xb, yb, ybar, xr, yr))
    y_top = qb.y2 + dyq - TM_W / 2            # the highest line within the quad's height
    ys = [y_top - (len(caps) - 1 - k) * TM_P for k in range(len(caps))]
    y_sheet = max(d.bbox.y2 for d, *_ in caps) + 1.0
    if ys[0] - TM_W / 2 < max(ybar for *_, ybar, _, _ in caps) + 1.64:
        raise ValueError("no room for the cap lines above the cap arrays")
    # the sheet as strips below the kit's 30 um metal width without slits (Slt.c), each tied to
    # every array's bar by the vertical strips below; the slits lie under every third line, so that
    # the shields between the lines land on metal5 for their vias
    y_end = ys[-1] + TM_W / 2
    cuts = [ys[k] for k in range(0, len(ys), 3)]
    while cuts[0] - 3 * TM_P > y_sheet + 2.0:
        cuts.insert(0, cuts[0] - 3 * TM_P)
    edges = [y_sheet] + [c for c in cuts if y_sheet + 2.0 < c < y_end - 2.0] + [y_end]
    strips = [(a + (SHEET_GAP / 2 if j else 0.0), b - (SHEET_GAP / 2 if j < len(edges) - 2 else 0.0))
              for j, (a, b) in enumerate(zip(edges[:-1], edges[1:]))]
    for y1, y2 in strips:
        assert y2 - y1 < 30.0
        top.rect("metal5", caps[0][1] - 1.0, y1, caps[-1][0].bbox.x2, y2)
    # vss shields between neighbouring lines, where both run (from the upper one's riser to the lower
    # one's drop), tied down to the sheet strips
    sx1, sx2 = caps[0][1] - 1.0, caps[-1][0].bbox.x2
    for k in range(len(caps) - 1):
        ysh = 0.5 * (ys[k] + ys[k + 1])
        x1 = caps[k + 1][4] + TM_W / 2 + 2.0
        x2 = caps[k][0].bbox.x1 + 1.0 + TM_W / 2 + TM_W / 2
        if x2 <= x1:
            continue
        top.rect("metal6", x1, ysh - TM_SH / 2, x2, ysh + TM_SH / 2)
        if not any(a + 1.0 <= ysh <= b - 1.0 for a, b in strips):
            raise ValueError(f"shield at y={ysh:.2f} falls on a slit of the metal5 sheet")
        xv = max(x1, sx1) + 2.0
        nv = 0
        while xv <= min(x2, sx2) - 2.0:
            top.via("via5", xv, ysh, size=0.62)
            xv += SHIELD_VIA_P
            nv += 1
        if not nv:
            raise ValueError(f"shield at y={ysh:.2f} has no stretch over the metal5 sheet")
    for (d, xb, yb, ybar, xr, yr), y in zip(caps, ys):
        top.rect("metal5", xb - 1.0, yb, xb - 0.2, y_end)      # the sheet to the bar
        xt = d.bbox.x1 + 1.0 + TM_W / 2
        top.rect("metal4", xr - 0.4, yr - 0.4, xr + 0.4, y + 0.4)
        top.via("via4", xr, y, nx=2, ny=2)
        top.via("via5", xr, y, size=0.62)
        top.rect("metal6", xr - TM_W / 2, y - TM_W / 2, xt + TM_W / 2, y + TM_W / 2)
        top.rect("metal6", xt - TM_W / 2, ybar - 0.5, xt + TM_W / 2, y + TM_W / 2)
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
    notes = q.notes + [f"{cell} = one row of the rest (rowroute, shared tracks) beside the mirror quad; d0..d3, vss strapped across the gap; filter caps over the quad"]
    b = BlockLayout(top, text, q.cell.name, q.n_active, notes)
    b.subcells = [q.cell, rest]
    return b
