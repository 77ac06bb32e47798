"""Amplifier layout, as far as it goes: so far only its feedback resistor RF (the rppd from
`out` to `fb`), inside a p+ guard ring, checked against the RRF card of the amplifier template
rendered as CDL.  The rest of amp_classab (pair, mirrors, class-AB output, Miller caps) is not laid
out yet.  Fault open_rf: the metal from RF to the `out` track is cut.
"""
from __future__ import annotations

import re

from .magic import Cell, Rect
from .quad import RING_MARGIN, STUB_W, TRACK_W, guard_ring

CELL = "amp_rf"


def rf_card() -> tuple[str, float, float]:
    """The RF line of the amplifier template (CDL) and its w, l in um."""
    from ..amp.bench import subckt
    text = subckt(cdl=True)
    line = next(ln for ln in text.splitlines() if ln.startswith("RRF "))
    w = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
    l = float(re.search(r"\bl=([0-9.]+)u", line).group(1))
    return line, w, l


def reference_cdl() -> str:
    line, _, _ = rf_card()
    return f"* amplifier feedback resistor, card from amp_classab.sp.j2 (cdl=True)\n" \
           f".SUBCKT {CELL} out fb vss\n{line}\n.ENDS\n"


def build(fault: str = "none"):
    from .flow import BlockLayout
    if fault not in ("none", "open_rf", "spacing"):
        raise ValueError(f"fault {fault} does not apply to the amplifier layout")
    _, w, l = rf_card()
    c = Cell(CELL)
    r = c.device_centered("RF", "rppd", 0.0, 0.0, w=w, l=l, guard=0)
    rt, rb = r.term("t0"), r.term("t1")
    for t in (rt, rb):
        c.rect("metal1", t.x1 - 0.1, t.y1, t.x2 + 0.1, t.y2)   # CntB.h1, as in quad.py
    x1, x2 = r.bbox.x1 - 1.0, r.bbox.x2 + 1.0
    out_y = r.bbox.y2 + 1.5
    fb_y = r.bbox.y1 - 1.5
    vss_y = fb_y - 1.5
    c.rect("metal3", x1, out_y - TRACK_W / 2, x2, out_y + TRACK_W / 2)
    c.rect("metal3", x1, fb_y - TRACK_W / 2, x2, fb_y + TRACK_W / 2)
    if fault != "open_rf":
        c.rect("metal2", rt.cx - STUB_W / 2, rt.y1, rt.cx + STUB_W / 2, out_y)
        c.via("via2", rt.cx, out_y)
    c.rect("metal2", rb.cx - STUB_W / 2, fb_y, rb.cx + STUB_W / 2, rb.y2)
    c.via("via2", rb.cx, fb_y)
    if fault == "spacing":
        c.rect("metal3", x1, out_y + TRACK_W / 2 + 0.1, x1 + 1.0, out_y + TRACK_W / 2 + 0.5)
    guard_ring(c, x1 - RING_MARGIN, vss_y - 1.0 - RING_MARGIN, x2 + RING_MARGIN, out_y + RING_MARGIN, vss_y)
    for net, y in (("out", out_y), ("fb", fb_y), ("vss", vss_y)):
        c.label(net, "metal3", Rect("metal3", x2 - 0.4, y - 0.15, x2 - 0.1, y + 0.15))
    notes = [f"RF rppd w={w}u l={l}u from the amplifier template",
             "amp layout so far = the feedback resistor RF only (amp_classab not laid out)"]
    return BlockLayout(c, reference_cdl(), None, 0, notes)
