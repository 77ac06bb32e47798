"""Common-centroid rows of matched, source-degenerated sg13_hv_nmos elements (each with an rppd to
vss), dummies at both ends and a p+ guard ring around them: a row order such as  Dm A B C D D C B A Dm
puts every element's centroid at the row centre (the stage's mirror quad: blocks/stage/layout.py).

An element that appears in two columns is split into two units: the MOS in parallel halves (LVS adds
the widths) and, below them, its rppd in two series halves (LVS adds the lengths):
  source s_k -> R(col i) -> m_k -> R(col j) -> vss.
Routing: drains, sources and the resistor mid-points on metal3 tracks, the gate bus on metal2, vss on
metal3 tied to the guard ring.
"""
from __future__ import annotations

import math
from dataclasses import dataclass, field

from olswapdac.layoutlib.cell import Cell, Rect, characterize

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


@dataclass
class Element:
    """One mirror element laid out as two unit columns (parallel MOS halves, series R halves)."""
    key: str
    mos: dict        # gencell parameters of one MOS half (w = finger width, nf fingers)
    res: dict        # gencell parameters of one rppd half (l = half the length)
    drain: str       # net of the drain
    gate: str        # net of the gate (the gate bus)
    res2: dict | None = None   # the second rppd half if it differs (lengths that do not halve on the grid)


def snap_up(v: float) -> float:
    return math.ceil(round(v / 0.005, 6)) * 0.005


def build_row(name: str, els: list[Element], order: list[str], gate_net: str, vss: str, pins: list[str],
              pitch_gap: float = 3.0, rows: int = 1, res_width: float | None = None) -> Cell:
    """Common-centroid rows  DUM order... DUM  (rows of MOS units stacked, each row a full
    common-centroid set, nets of the rows joined by metal4 at the left end) above one row of the
    resistor units, with a guard ring; see the module doc.  res_width: fold width of the resistor
    units (default: the MOS unit width)."""
    by_key = {e.key: e for e in els}
    c = Cell(name)
    dum = by_key[order[0]]
    cols = ["DUM"] + list(order) + ["DUM"]
    unit = {k: by_key[k] if k != "DUM" else dum for k in set(cols)}
    mos_w = max(c_ for c_ in (characterize_w("sg13_hv_nmos", unit[k].mos) for k in unit))
    res_w = max(c_ for c_ in (characterize_w("rppd", unit[k].res) for k in unit))
    fold_w = max(mos_w, res_w) if res_width is None else res_width
    pitch = max(mos_w, res_w, fold_w) + pitch_gap
    xs = [i * pitch for i in range(len(cols))]
    active = [i for i, k in enumerate(cols) if k != "DUM"]
    keys = list(dict.fromkeys(order))
    drains = list(dict.fromkeys(by_key[k].drain for k in order))

    # --- mirror rows: row 0 lowest (its bottoms at y = 0), the others stacked above it
    bands = []          # per row: dict(mos, sds, gts, out_y, gy, s_y, tap_y)
    base = 0.0
    for r in range(rows):
        mos = []
        for i, (k, x) in enumerate(zip(cols, xs)):
            probe = c.device_centered("PROBE", "sg13_hv_nmos", x, 0.0, **unit[k].mos)
            c.devices.remove(probe)
            mos.append(c.device_centered(f"M{i}" if r == 0 else f"M{i}_{r}", "sg13_hv_nmos", x,
                                         base - probe.bbox.y1, **unit[k].mos))
        sds = [sorted((m.term(n) for n in m.geom.terms if n.startswith("sd")), key=lambda t: t.x1) for m in mos]
        gts = [[m.term(n) for n in m.geom.terms if n.startswith("g")] for m in mos]
        s_bot = min(t.y1 for ts in sds for t in ts)
        s_top = min(t.y2 for ts in sds for t in ts)
        g_top = max(t.y2 for ts in gts for t in ts)
        xa1 = mos[active[0]].bbox.x1 - 1.0
        xa2 = mos[active[-1]].bbox.x2 + 1.0
        out_y = {}
        span = s_top - s_bot
        for j, net in enumerate(drains):
            out_y[net] = s_bot + span * (j + 1) / (len(drains) + 1)
            c.rect("metal3", xa1, out_y[net] - TRACK_W / 2, xa2, out_y[net] + TRACK_W / 2)
            if r == 0:
                c.tracks[net] = ("metal3", out_y[net], xa1, xa2)
        gy = g_top + 1.0
        c.rect("metal2", xa1, gy - 0.25, xa2, gy + 0.25)
        # p+ substrate tap bar under the mirror row (latch-up: every n-diffusion within 20 um of a
        # tap; the ring alone is too far from tall devices).  Kept apart from the ring.
        tap_y = min(m.bbox.y1 for m in mos) - 1.4
        tx1, tx2 = min(m.bbox.x1 for m in mos), max(m.bbox.x2 for m in mos)
        c.rect("psubdiff", tx1, tap_y - 0.4, tx2, tap_y + 0.4)
        c.rect("psubdiffcont", tx1 + 0.2, tap_y - 0.2, tx2 - 0.2, tap_y + 0.2)
        c.rect("metal1", tx1 + 0.1, tap_y - 0.3, tx2 - 0.1, tap_y + 0.3)
        s_y = {k: tap_y - 1.5 - j * TRACK_P for j, k in enumerate(keys)}
        for k in keys:
            c.rect("metal3", xa1, s_y[k] - TRACK_W / 2, xa2, s_y[k] + TRACK_W / 2)
        # a drain net that is also the gate net (the diode): tie its track to the gate bus
        for net in drains:
            if net == gate_net:
                xl = xa1 + 0.3
                c.rect("metal2", xl - STUB_W / 2, out_y[net], xl + STUB_W / 2, gy)
                c.via("via2", xl, out_y[net])
        bands.append(dict(mos=mos, sds=sds, gts=gts, out_y=out_y, gy=gy, s_y=s_y))
        # the next row: its lowest source track 1.5 um above this row's gate bus
        base += (gy + 0.25 + 1.5) - (min(s_y.values()) - TRACK_W / 2) + 0.0
        base = snap_up(base)
    b0 = bands[0]
    mos, sds, gts, s_y, out_y, gy = b0["mos"], b0["sds"], b0["gts"], b0["s_y"], b0["out_y"], bands[-1]["gy"]
    tap_y = min(m.bbox.y1 for m in mos) - 1.4
    if rows > 1:
        # the rows' tracks of one net joined by a metal4 line at the left end (gate bus: via2 + via3)
        nets = [("out", n) for n in drains] + [("s", k) for k in keys] + [("g", gate_net)]
        for j, (kind, n) in enumerate(nets):
            xl = xa1 + 2.0 + j * 1.4
            ys = [b["out_y"][n] if kind == "out" else b["s_y"][n] if kind == "s" else b["gy"] for b in bands]
            c.rect("metal4", xl - 0.3, min(ys) - 0.3, xl + 0.3, max(ys) + 0.3)
            for y in ys:
                if kind == "g":
                    c.via("via2", xl, y)
                    c.rect("metal3", xl - 0.25, y - 0.25, xl + 0.25, y + 0.25)   # M3.d: min area
                c.via("via3", xl, y)

    # --- resistor row, tops aligned
    r_top = min(s_y.values()) - 1.0
    # an element in one column only (the stage's diode at the centre) has its whole resistor
    # there, source to VSS: no mid-point track
    single = {k for k in keys if order.count(k) == 1}
    res = []
    seen_r: set[str] = set()
    for i, (k, x) in enumerate(zip(cols, xs)):
        rp = unit[k].res if (k == "DUM" or k not in seen_r or unit[k].res2 is None) else unit[k].res2
        seen_r.add(k)
        res.append(ResChain(c, f"R{i}", x, r_top, rp, fold_w, link=k != "DUM"))
    rb_bot = min(r.bbox.y1 for r in res)
    m_y = {k: rb_bot - 1.0 - j * TRACK_P for j, k in enumerate(k for k in keys if k not in single)}
    for k in m_y:
        c.rect("metal3", xa1, m_y[k] - TRACK_W / 2, xa2, m_y[k] + TRACK_W / 2)
    vss_y = min(m_y.values()) - 1.2

    for b in bands:
        for i, k in enumerate(cols):
            sds_i, gts_i = b["sds"][i], b["gts"][i]
            if k == "DUM":
                # everything to VSS: a metal3 bar over the gate contacts, a metal3 strap down from
                # every source/drain strip to the VSS bus
                gyc = sum(t.cy for t in gts_i) / len(gts_i)
                c.rect("metal3", min(t.x1 for t in sds_i) - 0.1, gyc - 0.2, max(t.x2 for t in sds_i) + 0.1, gyc + 0.2)
                for t in gts_i:
                    c.via("via2", t.cx, t.cy)
                for t in sds_i:
                    c.via("via2", t.cx, t.cy)
                    c.rect("metal3", t.cx - 0.2, vss_y, t.cx + 0.2, gyc)
                continue
            e = by_key[k]
            for j, t in enumerate(sds_i):
                if j % 2 == 1:      # drain strips
                    c.via("via2", t.cx, b["out_y"][e.drain])
                else:               # source strips down to the S track
                    c.rect("metal2", t.x1, b["s_y"][k] - 0.15, t.x2, t.y1 + 0.05)
                    c.via("via2", t.cx, b["s_y"][k])
            for t in gts_i:
                c.rect("metal2", t.cx - STUB_W / 2, t.y1, t.cx + STUB_W / 2, b["gy"])

    seen: set[str] = set()
    for i, k in enumerate(cols):
        r = res[i]
        rt, rb = r.term("t0"), r.term("t1")
        if k == "DUM":
            for seg in r.segs:      # every resistor segment: both ends on VSS
                st, sb = seg.term("t0"), seg.term("t1")
                c.via("via2", st.cx, st.cy)
                c.via("via2", sb.cx, sb.cy)
                c.rect("metal3", st.cx - 0.2, vss_y, st.cx + 0.2, st.y2 + 0.05)
            continue
        if k not in seen:
            c.rect("metal2", rt.cx - STUB_W / 2, s_y[k], rt.cx + STUB_W / 2, rt.y2)
            c.via("via2", rt.cx, s_y[k])
            yb = vss_y if k in single else m_y[k]
            c.rect("metal2", rb.cx - STUB_W / 2, yb, rb.cx + STUB_W / 2, rb.y1)
            c.via("via2", rb.cx, yb)
        else:
            xj = r.bbox.x1 - 0.6
            c.rect("metal2", xj - STUB_W / 2, rt.y1, rt.x1 + 0.1, rt.y2)
            c.rect("metal2", xj - STUB_W / 2, m_y[k], xj + STUB_W / 2, rt.y2)
            c.via("via2", xj, m_y[k])
            c.rect("metal2", rb.cx - STUB_W / 2, vss_y, rb.cx + STUB_W / 2, rb.y1)
            c.via("via2", rb.cx, vss_y)
        seen.add(k)

    # --- guard ring (p+ substrate contacts with metal1) and the VSS bus
    allm = [m for b in bands for m in b["mos"]]
    bx1 = min(m.bbox.x1 for m in allm + res) - RING_MARGIN
    bx2 = max(m.bbox.x2 for m in allm + res) + RING_MARGIN
    by1 = vss_y - 1.0 - RING_MARGIN
    by2 = gy + RING_MARGIN
    guard_ring(c, bx1, by1, bx2, by2, vss_y)
    c.tracks[vss] = ("metal3", vss_y, bx1, bx2)

    # --- pins (labels at the right end of their tracks)
    for net in drains:
        if net != gate_net:
            c.label(net, "metal3", Rect("metal3", xa2 - 0.4, out_y[net] - 0.15, xa2 - 0.1, out_y[net] + 0.15))
    c.label(gate_net, "metal2", Rect("metal2", xa2 - 0.4, gy - 0.15, xa2 - 0.1, gy + 0.15))
    c.label(vss, "metal3", Rect("metal3", xa2 - 0.4, vss_y - 0.15, xa2 - 0.1, vss_y + 0.15))

    return c


SEG_GAP = 1.5   # space between the segments of a folded resistor
SEG_MIN_L = 1.0  # shortest segment (the generator clamps rppd l below 0.5 um)


class ResChain:
    """One rppd of length l as n series segments side by side (odd n, so that the ends are the
    first segment's top and the last one's bottom), folded to fit max_width.  Segment lengths
    are on the 0.01 um grid and add up exactly to l (LVS adds series lengths).  link=False leaves
    the segments unconnected (dummies tie each segment themselves)."""

    def __init__(self, c: Cell, name: str, cx: float, top: float, params: dict, max_width: float,
                 link: bool = True):
        w, l = params["w"], params["l"]
        n = max(1, int((max_width + SEG_GAP) // (w + SEG_GAP)))
        n = min(n, max(1, int(l // SEG_MIN_L)))   # short resistors: fewer segments, none below SEG_MIN_L
        if n % 2 == 0:
            n -= 1
        n = max(n, 1)
        cents = round(l * 100)
        lens = [(cents // n + (1 if j < cents % n else 0)) / 100 for j in range(n)]
        pitch = w + SEG_GAP
        x0 = cx - (n - 1) * pitch / 2
        self.segs = []
        for j, lj in enumerate(lens):
            p = dict(params, l=lj)
            probe = c.device_centered("PROBE", "rppd", 0.0, 0.0, **p)
            c.devices.remove(probe)
            self.segs.append(c.device_centered(f"{name}_{j}", "rppd", x0 + j * pitch, top - probe.bbox.h / 2, **p))
        for sg in self.segs:
            for t in (sg.term("t0"), sg.term("t1")):
                # the generator's metal1 over the rppd contact bar ends 0.043 um past the bar
                # in the written GDS (CntB.h1 wants 0.05): widen it in the top cell
                c.rect("metal1", t.x1 - 0.1, t.y1, t.x2 + 0.1, t.y2)
        if link:
            for j in range(n - 1):
                tn = "t1" if j % 2 == 0 else "t0"
                a, b = self.segs[j].term(tn), self.segs[j + 1].term(tn)
                c.rect("metal2", a.x1, min(a.y1, b.y1), b.x2, max(a.y2, b.y2))

    def term(self, name: str) -> Rect:
        return self.segs[0].term("t0") if name == "t0" else self.segs[-1].term("t1")

    @property
    def bbox(self) -> Rect:
        bs = [s.bbox for s in self.segs]
        return Rect("bbox", min(b.x1 for b in bs), min(b.y1 for b in bs), max(b.x2 for b in bs), max(b.y2 for b in bs))


def guard_ring(c: Cell, bx1: float, by1: float, bx2: float, by2: float, vss_y: float) -> None:
    """A p+ substrate ring (contacts, metal1 closed at the corners) outside the box, and a metal3
    VSS bus at vss_y across it, tied to the ring on both sides."""
    c.rect("metal3", bx1 - RING_W / 2, vss_y - 0.4, bx2 + RING_W / 2, vss_y + 0.4)
    for (x1, y1, x2, y2) in ((bx1 - RING_W, by1 - RING_W, bx2 + RING_W, by1),
                             (bx1 - RING_W, by2, bx2 + RING_W, by2 + RING_W),
                             (bx1 - RING_W, by1, bx1, by2),
                             (bx2, by1, bx2 + RING_W, by2)):
        c.rect("psubdiff", x1, y1, x2, y2)
        c.rect("psubdiffcont", x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2)
    for (x1, y1, x2, y2) in ((bx1 - RING_W, by1 - RING_W, bx2 + RING_W, by1),
                             (bx1 - RING_W, by2, bx2 + RING_W, by2 + RING_W),
                             (bx1 - RING_W, by1 - RING_W, bx1, by2 + RING_W),
                             (bx2, by1 - RING_W, bx2 + RING_W, by2 + RING_W)):
        c.rect("metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
    for x in (bx1 - RING_W / 2, bx2 + RING_W / 2):
        c.via("via1", x, vss_y, ny=2)
        c.via("via2", x, vss_y, ny=2)


def characterize_w(kind: str, params: dict) -> float:
    p = dict(params)
    p.setdefault("doports", 0)
    return characterize(kind, p).bbox.w
