"""The degenerated mirror quad: 4 matched sg13_hv_nmos elements, each with an rppd
source-degeneration resistor, in a 1-D common-centroid row  Dm A B C D D C B A Dm,
dummies at both ends and a p+ guard ring around it.

Each element is split into two unit columns (the two letters above).  Unit column:
one sg13_hv_nmos of W/2 (parallel halves: LVS adds the widths) and below it one rppd of
l/2; the element's two resistor halves are in series (LVS adds the lengths):
  source s_k -> R(col i) -> m_k -> R(col j) -> VSS.
Routing: drains on metal3 tracks OUT*, sources and the resistor mid-points on metal3
tracks, the gate bus on metal2, VSS on metal3 tied to the guard ring.
"""
from __future__ import annotations

from dataclasses import dataclass, field

from .magic import Cell, Rect
from .sizes import quad_sizes

ELEMENTS = "ABCD"
ORDER = "ABCDDCBA"           # common-centroid: every element has its centroid at the row centre
PITCH = 4.0                  # unit column pitch (um)
TRACK_W = 0.4                # metal3 track width
TRACK_P = 0.8                # metal3 track pitch
STUB_W = 0.3                 # metal2 stub width
RING_W = 0.8                 # guard ring diffusion width
RING_MARGIN = 2.0            # space from the devices to the ring


@dataclass
class QuadInfo:
    cell: Cell
    pins: list[str]
    sizes: dict
    n_active: int
    notes: list[str] = field(default_factory=list)


def unit_params(sizes: dict) -> tuple[dict, dict]:
    mos = dict(w=round(sizes["mirror_w"] / 2, 3), l=sizes["mirror_l"], nf=1, m=1, guard=0, botc=0)
    res = dict(w=sizes["rdeg_w"], l=round(sizes["rdeg_l"] / 2, 3), guard=0)
    return mos, res


def build(name: str = "olswap_quad", fault: str = "none", sizes: dict | None = None) -> QuadInfo:
    sizes = sizes or quad_sizes()
    mos_p, res_p = unit_params(sizes)
    c = Cell(name)
    dummies = fault != "no_dummy"
    cols = (["DUM"] if dummies else []) + list(ORDER) + (["DUM"] if dummies else [])
    n = len(cols)
    xs = [i * PITCH for i in range(n)]

    # --- mirror row centred on y = 0
    mos = [c.device_centered(f"M{i}", "sg13_hv_nmos", x, 0.0, **mos_p) for i, x in enumerate(xs)]
    m0 = mos[0]
    s_bot = min(m.term("sd0").y1 for m in mos)
    s_top = max(m.term("sd0").y2 for m in mos)
    g_top = max(m.term("g0").y2 for m in mos)

    active = [i for i, k in enumerate(cols) if k != "DUM"]
    xa1 = xs[active[0]] - 1.9
    xa2 = xs[active[-1]] + 1.9

    # output tracks (metal3) inside the mirror row
    out_y = {}
    span = s_top - s_bot
    for k, e in enumerate(ELEMENTS):
        out_y[e] = s_bot + span * (k + 1) / (len(ELEMENTS) + 1)
        c.rect("metal3", xa1, out_y[e] - TRACK_W / 2, xa2, out_y[e] + TRACK_W / 2)
    # gate bus (metal2) above the row
    gy = g_top + 1.0
    c.rect("metal2", xa1, gy - 0.25, xa2, gy + 0.25)

    # source tracks below the row
    s_y = {e: s_bot - 1.0 - k * TRACK_P for k, e in enumerate(ELEMENTS)}
    for e in ELEMENTS:
        c.rect("metal3", xa1, s_y[e] - TRACK_W / 2, xa2, s_y[e] + TRACK_W / 2)

    # resistor row
    r_top = min(s_y.values()) - 1.0
    probe = c.device_centered("RPROBE", "rppd", 0, 0, **res_p)
    c.devices.remove(probe)
    r_h = probe.bbox.h
    r_cy = r_top - r_h / 2
    res = [c.device_centered(f"R{i}", "rppd", x, r_cy, **res_p) for i, x in enumerate(xs)]
    rb_bot = min(r.bbox.y1 for r in res)
    m_y = {e: rb_bot - 1.0 - k * TRACK_P for k, e in enumerate(ELEMENTS)}
    for e in ELEMENTS:
        c.rect("metal3", xa1, m_y[e] - TRACK_W / 2, xa2, m_y[e] + TRACK_W / 2)
    vss_y = min(m_y.values()) - 1.2

    # --- per column wiring
    seen: dict[str, int] = {}
    for i, kind in enumerate(cols):
        m, r = mos[i], res[i]
        sd0, sd1, g = m.term("sd0"), m.term("sd1"), m.term("g0")
        rt, rb = r.term("t0"), r.term("t1")
        for t in (rt, rb):
            # the generator's metal1 over the rppd contact bar ends 0.043 um past the bar
            # in the written GDS (CntB.h1 wants 0.05): widen it in the top cell
            c.rect("metal1", t.x1 - 0.1, t.y1, t.x2 + 0.1, t.y2)
        if kind == "DUM":
            # everything to VSS through a metal3 column
            x1, x2 = sd0.x1 - 0.1, sd1.x2 + 0.1
            c.rect("metal3", x1, vss_y, x2, g.y2 + 0.1)
            for t in (sd0, sd1):
                c.via("via2", t.cx, t.cy)
            c.via("via2", g.cx, g.cy)
            c.via("via2", rt.cx, rt.cy)
            c.via("via2", rb.cx, rb.cy)
            continue
        first = kind not in seen
        seen[kind] = i
        # drain -> OUT track
        c.via("via2", sd1.cx, out_y[kind])
        # gate -> gate bus
        c.rect("metal2", g.cx - STUB_W / 2, g.y1, g.cx + STUB_W / 2, gy)
        # source strip down to its S track
        c.rect("metal2", sd0.x1, s_y[kind] - 0.15, sd0.x2, sd0.y1 + 0.05)
        c.via("via2", sd0.cx, s_y[kind])
        if first:
            # R(i): top -> S track, bottom -> M track
            c.rect("metal2", rt.cx - STUB_W / 2, s_y[kind], rt.cx + STUB_W / 2, rt.y2)
            c.via("via2", rt.cx, s_y[kind])
            c.rect("metal2", rb.cx - STUB_W / 2, m_y[kind], rb.cx + STUB_W / 2, rb.y1)
            c.via("via2", rb.cx, m_y[kind])
        else:
            # R(j): top -> M track (around the resistor's left side), bottom -> VSS
            xj = r.bbox.x1 - 0.6
            c.rect("metal2", xj - STUB_W / 2, rt.y1, rt.x1 + 0.1, rt.y2)
            c.rect("metal2", xj - STUB_W / 2, m_y[kind], xj + STUB_W / 2, rt.y2)
            c.via("via2", xj, m_y[kind])
            c.rect("metal2", rb.cx - STUB_W / 2, vss_y, rb.cx + STUB_W / 2, rb.y1)
            c.via("via2", rb.cx, vss_y)

    # --- guard ring (p+ substrate contacts with metal1) and the VSS bus
    bx1 = min(m.bbox.x1 for m in mos) - RING_MARGIN
    bx2 = max(m.bbox.x2 for m in mos) + RING_MARGIN
    by1 = vss_y - 1.0 - RING_MARGIN
    by2 = gy + RING_MARGIN
    c.rect("metal3", bx1 - RING_W / 2, vss_y - 0.4, bx2 + RING_W / 2, vss_y + 0.4)
    if fault != "no_guard":
        for (x1, y1, x2, y2) in ((bx1 - RING_W, by1 - RING_W, bx2 + RING_W, by1),
                                 (bx1 - RING_W, by2, bx2 + RING_W, by2 + RING_W),
                                 (bx1 - RING_W, by1, bx1, by2),
                                 (bx2, by1, bx2 + RING_W, by2)):
            c.rect("psubdiff", x1, y1, x2, y2)
            c.rect("psubdiffcont", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
        # metal1 over the ring, closed at the corners
        for (x1, y1, x2, y2) in ((bx1 - RING_W, by1 - RING_W, bx2 + RING_W, by1),
                                 (bx1 - RING_W, by2, bx2 + RING_W, by2 + RING_W),
                                 (bx1 - RING_W, by1 - RING_W, bx1, by2 + RING_W),
                                 (bx2, by1 - RING_W, bx2 + RING_W, by2 + RING_W)):
            c.rect("metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        for x in (bx1 - RING_W / 2, bx2 + RING_W / 2):
            c.via("via1", x, vss_y, ny=2)
            c.via("via2", x, vss_y, ny=2)
    else:
        # without the ring the substrate still needs its tie: one small tap
        x1, y1 = bx1 - RING_W, vss_y - 0.4
        c.rect("psubdiff", x1, y1, x1 + RING_W, y1 + RING_W)
        c.rect("psubdiffcont", x1 + 0.2, y1 + 0.2, x1 + RING_W - 0.2, y1 + RING_W - 0.2)
        c.rect("metal1", x1 + 0.1, y1 + 0.1, x1 + RING_W - 0.1, y1 + RING_W - 0.1)
        c.via("via1", x1 + RING_W / 2, vss_y, ny=2)
        c.via("via2", x1 + RING_W / 2, vss_y, ny=2)

    # --- pins
    for e in ELEMENTS:
        c.label(f"OUT{e}", "metal3", Rect("metal3", xa2 - 0.4, out_y[e] - 0.15, xa2 - 0.1, out_y[e] + 0.15))
    c.label("G", "metal2", Rect("metal2", xa2 - 0.4, gy - 0.15, xa2 - 0.1, gy + 0.15))
    c.label("VSS", "metal3", Rect("metal3", xa2 - 0.4, vss_y - 0.15, xa2 - 0.1, vss_y + 0.15))

    # --- planted faults
    if fault == "short_outputs":
        # a metal3 bridge from OUTA to OUTB at the left end of the tracks
        c.rect("metal3", xa1, out_y["A"], xa1 + 0.4, out_y["B"])
    elif fault == "spacing":
        # a metal3 stub on OUTA reaching 0.1 um from OUTB (rule M3.b: 0.21 um)
        c.rect("metal3", xa1, out_y["A"], xa1 + 0.4, out_y["B"] - TRACK_W / 2 - 0.1)

    pins = ["G", "OUTA", "OUTB", "OUTC", "OUTD", "VSS"]
    return QuadInfo(c, pins, dict(sizes), n_active=len(ORDER),
                    notes=[f"order {' '.join(cols)}", f"sizes from {sizes.get('source', '?')}"])


def reference_cdl(name: str = "olswap_quad", sizes: dict | None = None) -> str:
    """CDL primitives for the quad as drawn (units, halves), until the stage template emits CDL."""
    sizes = sizes or quad_sizes()
    mos_p, res_p = unit_params(sizes)
    w, l = mos_p["w"], mos_p["l"]
    rw, rl = res_p["w"], res_p["l"]
    lines = [f"* mirror quad reference, sizes from {sizes.get('source', '?')}",
             f".SUBCKT {name} G OUTA OUTB OUTC OUTD VSS"]
    seen = set()
    for i, e in enumerate(ORDER):
        lines.append(f"M{i} OUT{e} G S{e} VSS sg13_hv_nmos W={w}u L={l}u M=1")
        if e not in seen:
            lines.append(f"R{i} S{e} MID{e} VSS rppd w={rw}u l={rl}u m=1")
        else:
            lines.append(f"R{i} MID{e} VSS VSS rppd w={rw}u l={rl}u m=1")
        seen.add(e)
    # The dummies (every terminal on VSS) are not listed: the kit's LVS extraction drops
    # devices whose terminals all sit on one net, so they cannot be compared; the layout
    # rule script (rules_check.py) checks them instead.
    lines += [".ENDS", ""]
    return "\n".join(lines)
