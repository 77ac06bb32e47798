"""Generic netlist-to-layout for small NMOS/rppd blocks: every device of a CDL subcircuit in one
row, one metal3 track per net in a channel below the row (sources, drains, resistor bottoms)
and one above it (gates, resistor tops); a net with pins on both sides gets a metal4 link at the
left end.  Substrate: a p+ tap bar under the row and a guard ring around it, tied to `vss`.

The reference for LVS is the same CDL text (rendered from the block's Jinja2 template), so the
layout is correct by construction and LVS checks the construction.  PMOS and capacitors are not
handled here.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from olswapdac.layoutlib.cell import Cell, Rect
from olswapdac.layoutlib.centroid import RING_MARGIN, RING_W, STUB_W, TRACK_P, TRACK_W, ResChain, guard_ring
from olswapdac.tools import spice

GAP = 2.0           # between devices in the row
MAX_FINGER_W = 20.0  # the generator refuses wider fingers (tap spacing)
RES_FOLD_W = 40.0    # fold long resistors to about this width
CAP_MAX = 30.0       # the kit generator's largest cap_cmim side
NWELL_GAP = 4.0      # between the PMOS (n-well) group and the rest
NWELL_OVER = 0.6     # n-well enclosure of the n+ tap bar


@dataclass
class Card:
    name: str
    kind: str          # nmos | rppd
    nodes: list[str]
    w: float
    l: float
    ng: int = 1
    m: int = 1


def parse_subckt(text: str) -> tuple[str, list[str], list[Card]]:
    """Name, pins and device cards of the first .subckt in CDL text (tools.spice reads it)."""
    subs = spice.subckts(text)
    if not subs:
        raise ValueError("no .subckt in the text")
    s = next(iter(subs.values()))
    cards = []
    for f in s.body:
        kv = spice.params(f)
        if f[0][0] in "Mm" and f[5] in ("sg13_hv_nmos", "sg13_hv_pmos"):
            cards.append(Card(f[0], "nmos" if f[5].endswith("nmos") else "pmos", f[1:5], spice.microns(kv["w"]),
                              spice.microns(kv["l"]), int(kv.get("ng", 1)), int(kv.get("m", 1))))
        elif f[0][0] in "Rr" and f[4] == "rppd":
            cards.append(Card(f[0], "rppd", f[1:4], spice.microns(kv["w"]), spice.microns(kv["l"]), 1,
                              int(kv.get("m", 1))))
        elif f[0][0] in "Cc" and f[3] == "cap_cmim":
            cards.append(Card(f[0], "cmim", f[1:3], spice.microns(kv["w"]), spice.microns(kv["l"]), 1,
                              int(kv.get("m", 1))))
        elif f[0][0] in "MmRrCcXx":
            raise ValueError(f"rowroute handles sg13_hv_nmos/pmos, rppd and cap_cmim only: {' '.join(f)}")
    return s.name, s.pins, cards


def _mos_params(c: Card) -> dict:
    # m parallel devices of ng fingers each: drawn as one device of m*ng fingers
    wf, nf = c.w / c.ng, c.ng * c.m
    while wf > MAX_FINGER_W:
        wf /= 2
        nf *= 2
    return dict(w=round(wf, 3), l=c.l, nf=nf, m=1, guard=0, botc=0)


def _left_edge(iv: dict, gap: float = 1.0) -> list[list[str]]:
    """Pack intervals {net: (a, b)} into rows (left-edge algorithm): no two in a row closer than gap."""
    rows: list[list[str]] = []
    ends: list[float] = []
    for n in sorted(iv, key=lambda k: (iv[k][0], iv[k][1], k)):
        a, b = iv[n]
        for r, e in enumerate(ends):
            if e + gap <= a:
                rows[r].append(n)
                ends[r] = b
                break
        else:
            rows.append([n])
            ends.append(b)
    return rows


def _pack(lo_x, hi_x, pins, vss, x1, x2, noisy, reach, m4_used, tap_y, row_top, near=(), near_shield=False,
          quiet_shield=()):
    """Track sharing: each net's metal3 track spans its own terminals only and tracks that do not
    overlap share a row.  Nets in `noisy` (clocks, logic, switch gates) take the rows next to the
    devices; a full-width vss track shields them from the quiet rows beyond (bias, element and slot
    nets, filter nodes, outputs).  `near`: tiers (sets) of nets that take the rows nearest the
    devices, tier by tier, before the other noisy nets (short internal nodes whose wiring
    capacitance sets a delay: their metal2 stubs cross no other track); near_shield: each of them
    in a row of its own with a full-width vss track after it (pseudo-net "<vss>#s<k>": no coupling
    between neighbours whose edges run in opposite directions at the same instant).  quiet_shield:
    quiet nets (the ripple filters' nets) that take the quiet rows next to the vss track, packed
    among themselves only, each of their rows followed by a full-width vss track (no parallel run
    of one filter's node beside another's, nor beside an element or cascode net).  Returns lo_y, hi_y, spans {(side, net): (a, b)}, links {net: x}."""
    both = [n for n in lo_x if n in hi_x]
    used = sorted(m4_used)
    links = {}
    # a link stands where both channels already have a terminal of the net (not at a far drop or
    # stub): a quiet net's link must not cross the row among the logic
    for n in sorted(both, key=lambda k: max(min(lo_x[k]), min(hi_x[k]))):
        xl = max(x1 + 0.4, min(lo_x[n]), min(hi_x[n]))
        while any(abs(xl - o) < 1.4 for o in used):
            xl += 0.5
        if xl > x2 - 1.0:
            raise ValueError(f"no room for the metal4 link of {n}")
        links[n] = xl
        used.append(xl)
    ys, spans = ({}, {}), {}
    for side, xs, y0, step in (("lo", lo_x, tap_y - 1.5, -TRACK_P), ("hi", hi_x, row_top + 1.0, TRACK_P)):
        iv = {}
        for n, v in xs.items():
            v = v + ([links[n]] if n in links else [])
            a, b = min(v) - 1.0, max(v) + 1.0
            if n in reach:
                a, b = min(a, reach[n] - 1.0), max(b, reach[n] + 1.0)
            if n in pins and b - a < 4.0:
                b = min(x2, a + 4.0)
            iv[n] = (max(a, x1), min(b, x2))
        first = {n for tier in near for n in tier if n in iv and n != vss}
        loud = {n: iv[n] for n in iv if n in noisy and n not in first}
        calm = {n: iv[n] for n in iv if n not in noisy and n not in first and n != vss}
        rows = []
        for tier in near:
            tv = {n: iv[n] for n in tier if n in iv and n != vss}
            if not near_shield:
                rows += _left_edge(tv)
                continue
            for n in sorted(tv, key=lambda k: (tv[k][0], tv[k][1], k)):
                sh = f"{vss}#s{len(rows)}"
                iv[sh] = (x1, x2)
                rows += [[n], [sh]]
        rows += _left_edge(loud)
        if vss in iv or ((loud or first) and calm):
            rows.append([vss])
            iv[vss] = (x1, x2)
        qs = {n: iv[n] for n in calm if n in quiet_shield}
        for r in _left_edge(qs):
            sh = f"{vss}#s{len(rows)}"
            iv[sh] = (x1, x2)
            rows += [r, [sh]]
        rows += _left_edge({n: v for n, v in calm.items() if n not in qs})
        y = ys[0] if side == "lo" else ys[1]
        for r, nets in enumerate(rows):
            for n in nets:
                y[n] = y0 + r * step
                spans[(side, n)] = iv[n]
    return ys[0], ys[1], spans, links


def build(text: str, vss: str = "vss",
          res_fold_w: float = RES_FOLD_W, cap_rows: int = 99, pack: bool | str = False, noisy=(),
          reach=None, m4_keepout=(), order=None, extra_x: dict | None = None, res_fold_for: dict | None = None,
          near=(), near_shield: bool = False, quiet_shield=(), caps_out: bool = False,
          mos_gap: float = GAP) -> Cell:
    """One row.  Defaults: a full-width track per net and the CDL's device order.
    pack=True (the stage): shared tracks with noisy nets shielded (see _pack); reach {net: x}: the
    net's tracks run over x (a parent's metal4 strap lands there; None: the row's right end);
    m4_keepout: x of a parent's metal4 straps (no link of this row within 1.4 um); order: a sort
    key of the cards (applied within the PMOS group and within the rest); cap_rows: the highest
    cap_cmim array, in cells.
    pack="levels" (the amplifier's rows, see _packed_channels): each track only spans its own
    terminals (and the x of extra_x[net], where a caller lands a metal4 strap), tracks share a level
    when their spans do not overlap, a net on both sides gets its metal4 link near its leftmost
    terminal, clear of the row's metal4 and of the m4_keepout x INTERVALS (a, b).
    res_fold_for: fold width per resistor card name (res_fold_w for the others).
    near (pack=True only): tiers (sets) of nets whose tracks take the rows next to the devices,
    the first tier nearest; near_shield: each in a row of its own between full-width vss tracks;
    quiet_shield (pack=True only): quiet nets whose rows each get a full-width vss track after them
    (see _pack).
    caps_out: the cap_cmim arrays are not laid here but by the caller; each
    top-plate net gets a metal4 riser from its track up past the guard ring at the middle of its
    widest terminal gap: c.cap_risers = [(card, array params, x, y of the riser's top)].
    mos_gap: between two neighbouring MOS of one type (GAP elsewhere)."""
    name, pins, cards = parse_subckt(text)
    c = Cell(name)
    if pack == "levels":
        c.track_spans = []      # (net, y, x1, x2) of every packed track
    x = 3.0
    placed = []          # (card, device or chain)
    out = []             # caps_out: (card, params), laid by the caller
    # PMOS first (one n-well group at the left), then NMOS and resistors
    cards = [k for k in cards if k.kind == "pmos"] + [k for k in cards if k.kind != "pmos"]
    if order is not None:
        cards = sorted(cards, key=lambda k: (k.kind != "pmos", order(k)))
    n_p = sum(k.kind == "pmos" for k in cards)
    for ci, card in enumerate(cards):
        if n_p and ci == n_p:
            x += NWELL_GAP
        if card.kind in ("nmos", "pmos"):
            p = _mos_params(card)
            model = f"sg13_hv_{card.kind}"
            probe = c.device_centered("PROBE", model, 0, 0, **p)
            c.devices.remove(probe)
            if placed and placed[-1][0].kind == card.kind:
                x -= GAP - mos_gap
            d = c.device_centered(card.name, model, x + probe.bbox.w / 2, -probe.bbox.y1, **p)
            x = d.bbox.x2 + GAP
        elif card.kind == "cmim":
            if max(card.w, card.l) > CAP_MAX:
                raise ValueError(f"{card.name}: cap_cmim {card.w}x{card.l} um is beyond the generator's "
                                 f"{CAP_MAX} um; write it as an array (w, l <= {CAP_MAX}, m > 1) in the template")
            nx = next(k for k in range(min(math.isqrt(card.m), cap_rows), 0, -1) if card.m % k == 0)
            p = dict(w=card.w, l=card.l, nx=card.m // nx, ny=nx)
            if caps_out:
                out.append((card, p))
                continue
            probe = c.device_centered("PROBE", "cap_cmim", 0, 0, **p)
            c.devices.remove(probe)
            d = c.device_centered(card.name, "cap_cmim", x + 3.0 + probe.bbox.w / 2, -probe.bbox.y1 + 2.0, **p)
            x = d.bbox.x2 + GAP
        else:
            # m parallel resistors: m chains side by side, each between the same two nets
            p = dict(w=card.w, l=card.l, guard=0)
            fw = (res_fold_for or {}).get(card.name, res_fold_w)
            dry = ResChain(Cell("dry"), card.name, 0.0, 0.0, p, fw).bbox   # measure first
            for k in range(card.m):
                d = ResChain(c, f"{card.name}_{k}" if card.m > 1 else card.name, x + 0.6 - dry.x1, -dry.y1,
                             p, fw)
                x = d.bbox.x2 + GAP
                if k < card.m - 1:
                    placed.append((card, d))
        placed.append((card, d))

    # terminals per side: (net, rect) below (sources/drains/res bottoms) and above (gates/res tops)
    below: list[tuple[str, Rect]] = []
    above: list[tuple[str, Rect]] = []
    taps: list[tuple[str, Rect]] = []      # n-well tap bar (metal1) -> the PMOS bulk net, above
    nbulk: set[str] = set()
    caps: list = []
    drops_lo: list[tuple[str, float, float]] = []   # (net, x, y) metal4 drops to the lower channel
    drops_hi: list[tuple[str, float, float]] = []
    for card, d in placed:
        if card.kind in ("nmos", "pmos"):
            dn, gn, sn, bn = card.nodes
            if card.kind == "pmos":
                nbulk.add(bn)
            sds = sorted((d.term(t) for t in d.geom.terms if t.startswith("sd")), key=lambda r: r.x1)
            for j, t in enumerate(sds):
                below.append((sn if j % 2 == 0 else dn, t))
            for t in (d.term(t) for t in d.geom.terms if t.startswith("g")):
                above.append((gn, t))
        elif card.kind == "cmim":
            caps.append((card, d))
        else:
            a, b, _ = card.nodes
            above.append((a, d.term("t0")))
            below.append((b, d.term("t1")))

    for card, d in caps:
        lo, hi = draw_cap(c, card, d)
        drops_lo.append(lo)
        drops_hi.append(hi)
    term_x: dict[str, list[float]] = {}
    for n, t in below + above:
        term_x.setdefault(n, []).append(t.cx)

    def target(n):
        # the middle of the widest gap between the net's terminals: between the switches and
        # the ladder resistor of a slot node, so that the pad sits on the path between them
        xs = sorted(term_x.get(n, [0.0]))
        if len(xs) < 2:
            return xs[0]
        j = max(range(len(xs) - 1), key=lambda i: xs[i + 1] - xs[i])
        return (xs[j] + xs[j + 1]) / 2

    risers = []
    for card, p in sorted(out, key=lambda cp: target(cp[0].nodes[0])):
        # metal4 risers 2.5 um apart at least
        xr = target(card.nodes[0])
        if risers:
            xr = max(xr, risers[-1][2] + 2.5)
        risers.append([card, p, xr, None])
        drops_hi.append((card.nodes[0], xr, None))
    row_bot = min([t.y1 for _, t in below] + [y for _, _, y in drops_lo if y is not None])
    row_top = max([t.y2 for _, t in above] + [y + 1.0 for _, _, y in drops_hi if y is not None])
    dev_bot = min((d.bbox.y1 for _, d in placed))
    x1 = min(d.bbox.x1 for _, d in placed) - 3.0
    x2 = max(d.bbox.x2 for _, d in placed) + 1.0
    # p+ tap bar under the row (latch-up), then the lower channel
    tap_y = dev_bot - 1.4
    # p+ bar under the NMOS/resistor part; under the PMOS group an n+ bar in the n-well instead
    nx1 = min((d.bbox.x1 for k, d in placed if k.kind != "pmos"), default=x2) - 1.0
    if n_p:
        nx1 = max(nx1, max(d.bbox.x2 for k, d in placed if k.kind == "pmos") + NWELL_GAP / 2)
    if nx1 < x2 - 1.0:
        c.rect("psubdiff", nx1, tap_y - 0.4, x2, tap_y + 0.4)
        c.rect("psubdiffcont", nx1 + 0.2, tap_y - 0.2, x2 - 0.2, tap_y + 0.2)
        c.rect("metal1", nx1 + 0.1, tap_y - 0.3, x2 - 0.1, tap_y + 0.3)
    # n-well over the PMOS group with an n+ tap bar above the devices (latch-up, bulk contact)
    if n_p:
        if len(nbulk) != 1:
            raise ValueError(f"PMOS bulks on several nets {sorted(nbulk)}")
        pm = [d for k, d in placed if k.kind == "pmos"]
        px1, px2 = min(d.bbox.x1 for d in pm), max(d.bbox.x2 for d in pm)
        # just above the PMOS gates (not above the tallest device of the row: latch-up LU.a)
        ntap_y = max(d.term(t).y2 for d in pm for t in d.geom.terms if t.startswith("g")) + 1.0
        bx = px1 - 1.8          # the bar reaches left of the devices for its via, clear of the gates
        c.rect("nsubdiff", bx, ntap_y - 0.4, px2 - 0.5, ntap_y + 0.4)
        c.rect("nsubdiffcont", bx + 0.2, ntap_y - 0.2, px2 - 0.7, ntap_y + 0.2)
        c.rect("metal1", bx + 0.1, ntap_y - 0.3, px2 - 0.6, ntap_y + 0.3)
        c.rect("nwell", bx - NWELL_OVER, tap_y - 0.4 - NWELL_OVER, px2, ntap_y + 0.4 + NWELL_OVER)
        # the lower n+ bar (tall PMOS: every p+ within 20 um of a tie), joined to the upper one
        c.rect("nsubdiff", bx, tap_y - 0.4, px2 - 0.5, tap_y + 0.4)
        c.rect("nsubdiffcont", bx + 0.2, tap_y - 0.2, px2 - 0.7, tap_y + 0.2)
        c.rect("metal1", bx + 0.1, tap_y - 0.3, px2 - 0.6, tap_y + 0.3)
        c.rect("metal1", bx + 0.1, tap_y - 0.3, bx + 0.7, ntap_y + 0.3)
        taps.append((nbulk.pop(), Rect("metal1", bx + 0.2, ntap_y - 0.3, bx + 0.8, ntap_y + 0.3)))
        row_top = max(row_top, ntap_y + 0.4 + NWELL_OVER)
    lo_nets = list(dict.fromkeys([n for n, _ in below] + [n for n, _, _ in drops_lo]))
    hi_nets = list(dict.fromkeys([n for n, _ in above] + [n for n, _ in taps] + [n for n, _, _ in drops_hi]))
    if pack == "levels":
        lo_y, hi_y, links = _packed_channels(c, below, above, taps, drops_lo, drops_hi, lo_nets, hi_nets,
                                             tap_y - 1.5, row_top + 1.0, x1, x2, vss, extra_x or {},
                                             list(m4_keepout))
        spans = {(s, n): c.tracks[n][2:] for s, ys in (("lo", lo_y), ("hi", hi_y)) for n in ys}
        spans.update({("lo" if abs(y - lo_y.get(n, 1e9)) < 1e-9 else "hi", n): (a, b)
                      for n, y, a, b in c.track_spans})
    elif not pack:
        lo_y = {n: tap_y - 1.5 - j * TRACK_P for j, n in enumerate(lo_nets)}
        hi_y = {n: row_top + 1.0 + j * TRACK_P for j, n in enumerate(hi_nets)}
        spans = {(s, n): (x1, x2) for s, ys in (("lo", lo_y), ("hi", hi_y)) for n in ys}
        links = {n: x1 + 0.4 + j * 1.0 for j, n in enumerate(n for n in lo_nets if n in hi_y)}
    else:
        lo_x: dict[str, list[float]] = {}
        hi_x: dict[str, list[float]] = {}
        for n, t in below:
            lo_x.setdefault(n, []).append(t.cx)
        for n, t in above + taps:
            hi_x.setdefault(n, []).append(t.cx)
        for n, xd, _ in drops_lo:
            lo_x.setdefault(n, []).append(xd)
        for n, xd, _ in drops_hi:
            hi_x.setdefault(n, []).append(xd)
        # metal4 already used: drops, the vss strap, a parent's straps at the right end, cap arrays
        m4 = [xd for _, xd, _ in drops_lo + drops_hi] + [x2 - 0.4] + list(m4_keepout)
        reach = {n: (x2 - 1.0 if x is None else x) for n, x in (reach or {}).items()}
        for _, d in caps:
            m4 += [x for x in range(int(d.bbox.x1) - 4, int(d.bbox.x2) + 2)]
        lo_y, hi_y, spans, links = _pack(lo_x, hi_x, set(pins), vss, x1, x2, set(noisy), reach, m4,
                                         tap_y, row_top, near=[set(t) for t in near],
                                         near_shield=near_shield, quiet_shield=set(quiet_shield))
    for side, ys in (() if pack == "levels" else (("lo", lo_y), ("hi", hi_y))):
        for n, y in ys.items():
            a, b = spans[(side, n)]
            c.rect("metal3", a, y - TRACK_W / 2, b, y + TRACK_W / 2)
            c.tracks.setdefault(n, ("metal3", y, a, b))
    for n, t in below:
        c.rect("metal2", t.cx - 0.1, lo_y[n] - 0.15, t.cx + 0.1, t.y1 + 0.05)
        c.via("via2", t.cx, lo_y[n])
    for n, t in taps:
        xt, yt = t.cx, t.cy
        c.via("via1", xt, yt)
        c.rect("metal2", xt - STUB_W / 2, yt, xt + STUB_W / 2, hi_y[n] + 0.15)
        c.via("via2", xt, hi_y[n])
    for n, t in above:
        c.rect("metal2", t.cx - STUB_W / 2, t.y2 - 0.05, t.cx + STUB_W / 2, hi_y[n] + 0.15)
        c.via("via2", t.cx, hi_y[n])
    # the risers of caps_out: up past the guard ring (see its by2 below)
    y_riser = (max(hi_y.values()) if hi_y else row_top) + RING_MARGIN + RING_W + 1.0
    drops_hi = [(n, xd, y_riser if yd is None else yd) for n, xd, yd in drops_hi]
    for r in risers:
        r[3] = y_riser
    c.cap_risers = [tuple(r) for r in risers]
    for n, xd, yd in drops_lo + drops_hi:
        ty = lo_y[n] if (n, xd, yd) in drops_lo else hi_y[n]
        c.rect("metal4", xd - 0.4, min(ty, yd) - 0.4, xd + 0.4, max(ty, yd) + 0.4)
        c.via("via3", xd, ty, nx=2, ny=1)
    # nets on both sides: a metal4 link (at the left end, or near the net's terminals when packed)
    for n, xl in links.items():
        c.rect("metal4", xl - 0.25, lo_y[n] - 0.25, xl + 0.25, hi_y[n] + 0.25)
        c.via("via3", xl, lo_y[n])
        c.via("via3", xl, hi_y[n])
    vss_y = min(lo_y.values()) - 1.2
    if vss in lo_y or vss in hi_y:
        # the vss track(s) join the VSS bus through a metal4 strap at the right end
        xr = x2 - 0.4
        shields = [y for ys in (lo_y, hi_y) for n, y in ys.items() if n.startswith(vss + "#s")]
        top = max([lo_y.get(vss, vss_y), hi_y.get(vss, vss_y)] + shields)
        c.rect("metal4", xr - 0.25, vss_y - 0.25, xr + 0.25, top + 0.25)
        c.via("via3", xr, vss_y)
        for y in [lo_y.get(vss), hi_y.get(vss)] + shields:
            if y is not None:
                c.via("via3", xr, y)
    c.tracks[vss] = ("metal3", vss_y, x1, x2)
    by2 = (max(hi_y.values()) if hi_y else row_top) + RING_MARGIN
    guard_ring(c, x1 - RING_MARGIN, vss_y - 1.0 - RING_MARGIN, x2 + RING_MARGIN, by2, vss_y)
    for p in pins:
        y = lo_y.get(p, hi_y.get(p))
        if p == vss:
            y = vss_y
        if y is None:
            raise ValueError(f"pin {p} has no device terminal")
        if pack == "levels":
            xa = x2 - 2.4 if p == vss else \
                next(t[2] for t in c.track_spans if t[0] == p and abs(t[1] - y) < 1e-6) + 0.1
            c.label(p, "metal3", Rect("metal3", xa, y - 0.15, xa + 0.3, y + 0.15))
        else:
            xe = x2 if p == vss else c.tracks[p][3]
            c.label(p, "metal3", Rect("metal3", xe - 2.4, y - 0.15, xe - 2.1, y + 0.15))
    return c


def draw_cap(c: Cell, card: Card, d, pad: bool = True):
    """Bottom-plate bar (metal5) with a via4 pad at its left end, top-plate bar (TopMetal1) with a
    TopVia1/via4 pad: returns the two metal4 drop points (bottom net, top net).  pad=False: no
    top-plate pad (the caller lands TopMetal1 on the bar)."""
    top_net, bot_net = card.nodes
    bb = d.bbox
    m5 = [r.moved(d.ox, d.oy) for r in d.geom.layers.get("metal5", []) if r.h < 2]
    m6 = [r.moved(d.ox, d.oy) for r in d.geom.layers.get("metal6", []) if r.h < 2]
    plates5 = [r.moved(d.ox, d.oy) for r in d.geom.layers.get("metal5", []) if r.h >= 2]
    plates6 = [r.moved(d.ox, d.oy) for r in d.geom.layers.get("mimcapcontact", [])]
    yb = bb.y1 - 0.5
    # the bar reaches onto the plates so that no narrow notch is left between the tabs
    c.rect("metal5", bb.x1 - 3.0, yb - 0.5, bb.x2, min(r.y1 for r in plates5) + 0.2)
    assert any(abs(r.y1 - bb.y1) < 1e-6 for r in m5), "no bottom-plate tabs at the array bottom"
    c.via("via4", bb.x1 - 2.0, yb, nx=2, ny=2)
    # top plates: a TopMetal1 bar over the array top edge, up to a TopVia1 pad, via4 to metal4
    c.rect("metal6", bb.x1, max(r.y2 for r in plates6) - 0.2, bb.x2, bb.y2 + 1.7)
    assert any(abs(r.y2 - bb.y2) < 1e-6 for r in m6), "no top-plate tabs at the array top"
    xt = bb.x1 + 1.0
    yt = bb.y2 + 4.0
    if not pad:
        return (bot_net, bb.x1 - 2.0, yb), (top_net, None, bb.y2 + 1.7)
    c.rect("metal6", max(bb.x1, xt - 1.0), bb.y2, xt + 1.7, yt + 0.85)
    c.via("via5", xt, yt, size=0.62)
    c.via("via4", xt, yt, nx=2, ny=2)
    return (bot_net, bb.x1 - 2.0, yb), (top_net, xt, yt)


LINK_CLEAR = 0.6     # metal4 clearance around a packed row's link
SPAN_EXT = 0.6       # a packed track reaches this far past its outermost via
SPAN_GAP = 1.0       # between two packed tracks on one channel level


def clear_x(blocked: list[tuple[float, float]], lo: float, hi: float, want: float, half: float) -> float:
    """The x in [lo, hi] nearest to want whose [x-half, x+half] clears every blocked interval."""
    cands = sorted({min(max(want, lo), hi)} | {b for a0, a1 in blocked for b in (a0 - half, a1 + half)},
                   key=lambda x: abs(x - want))
    for x in cands:
        x = round(x / 0.005) * 0.005
        if lo <= x <= hi and all(x + half <= a0 or x - half >= a1 for a0, a1 in blocked):
            return x
    raise ValueError(f"no free metal4 column in {lo:.1f}..{hi:.1f}")


def _pack_levels(spans: dict[str, tuple[float, float]]) -> dict[str, int]:
    """Left-edge channel packing: level of each net, spans on one level apart by SPAN_GAP."""
    ends: list[float] = []
    lvl = {}
    for n, (a, b) in sorted(spans.items(), key=lambda kv: (kv[1][0], kv[0])):
        k = next((k for k, e in enumerate(ends) if e + SPAN_GAP <= a), len(ends))
        if k == len(ends):
            ends.append(b)
        else:
            ends[k] = b
        lvl[n] = k
    return lvl


def _packed_channels(c, below, above, taps, drops_lo, drops_hi, lo_nets, hi_nets, lo0, hi0, x1, x2, vss,
                     extra_x, keepout):
    """Track levels of a packed row (pack="levels" of build): draws the tracks, returns lo_y, hi_y and the
    x of each net's lo-hi link."""
    # metal4 already in the row (cap drops run between a track and the cap: block the full height)
    blocked = list(keepout) + [(xd - 0.4, xd + 0.4) for _, xd, _ in drops_lo + drops_hi]
    blocked.append((x2 - 0.8, x2 + 1.0))         # the vss strap at the right end
    xs_lo: dict[str, list[float]] = {n: [] for n in lo_nets}
    xs_hi: dict[str, list[float]] = {n: [] for n in hi_nets}
    for n, t in below:
        xs_lo[n].append(t.cx)
    for n, xd, _ in drops_lo:
        xs_lo[n].append(xd)
    for n, t in above + taps:
        xs_hi[n].append(t.cx)
    for n, xd, _ in drops_hi:
        xs_hi[n].append(xd)
    links = {}
    for n in sorted((n for n in lo_nets if n in xs_hi), key=lambda n: min(xs_lo[n] + xs_hi[n])):
        xl = clear_x(blocked, x1 + 0.4, x2 - 1.5, min(xs_lo[n] + xs_hi[n]), 0.25 + LINK_CLEAR)
        blocked.append((xl - 0.25, xl + 0.25))
        links[n] = xl
    for xs in (xs_lo, xs_hi):
        for n in xs:
            xs[n] += list(extra_x.get(n, ())) + ([links[n]] if n in links else [])
            if n == vss:
                xs[n].append(x2 - 0.4)
    ys = []
    for xs, y0, sign in ((xs_lo, lo0, -1), (xs_hi, hi0, 1)):
        spans = {n: (max(x1, min(v) - SPAN_EXT), min(x2, max(v) + SPAN_EXT)) for n, v in xs.items()}
        lvl = _pack_levels(spans)
        y = {n: y0 + sign * k * TRACK_P for n, k in lvl.items()}
        for n, (a, b) in spans.items():
            c.rect("metal3", a, y[n] - TRACK_W / 2, b, y[n] + TRACK_W / 2)
            c.tracks.setdefault(n, ("metal3", y[n], a, b))
            c.track_spans.append((n, y[n], a, b))
        ys.append(y)
    return ys[0], ys[1], links
