"""The amplifier laid out whole: every device of amp_classab (template rendered as CDL) in one
rowroute row, PMOS group at the left in its n-well, then NMOS (input pair M1/M2 side by side),
rppd resistors (RF among them) and the cap_cmim arrays of CC1, CC2, CF; one metal3 track per net.
LVS reference: the same template CDL.  Fault open_rf: the metal from RF's top end to the `out`
track is left out.  Fault spacing: a metal3 sliver too close to a track.
"""
from __future__ import annotations

import re

from .magic import Rect
from .quad import TRACK_W
from .rowroute import build as rowbuild

CELL = "amp_classab"
RES_FOLD_W = 8.0    # resistors folded narrow and tall (up to ~32 um, within the cap arrays' height)


def reference_cdl() -> str:
    from ..amp.bench import subckt
    return subckt(cdl=True)


def rf_card() -> tuple[str, float, float]:
    """The RF line of the amplifier template (CDL) and its w, l in um."""
    line = next(ln for ln in reference_cdl().splitlines() if ln.startswith("RRF "))
    w = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
    l = float(re.search(r"\bl=([0-9.]+)u", line).group(1))
    return line, w, l


def label_nets(c) -> None:
    """A plain (non-port) label on the track of every internal net, so that the extraction names the
    nets as the template does (x, y, d1, tail, ...); LVS compares the pins only."""
    pins = set(reference_cdl().split(".subckt amp_classab", 1)[1].splitlines()[0].split())
    for n, (layer, y, x1, _) in c.tracks.items():
        if n not in pins:
            c.label(n, layer, Rect(layer, x1 + 0.2, y - 0.15, x1 + 0.5, y + 0.15), port=False)


def build(fault: str = "none"):
    from .flow import BlockLayout
    if fault not in ("none", "open_rf", "spacing"):
        raise ValueError(f"fault {fault} does not apply to the amplifier layout")
    text = reference_cdl()
    c = rowbuild(text, fault=fault, open_res="RRF", res_fold_w=RES_FOLD_W)
    if fault == "spacing":
        _, y, x1, _ = c.tracks["out"]
        c.rect("metal3", x1 + 10.0, y + TRACK_W / 2 + 0.1, x1 + 11.0, y + TRACK_W / 2 + 0.5)
    assert c.name == CELL
    label_nets(c)
    notes = ["amp_classab whole: one rowroute row from the template CDL (PMOS | NMOS | rppd | cap_cmim)"]
    return BlockLayout(c, text, None, 0, notes)
