"""The amplifier laid out whole, folded into four stacked rowroute rows merged into one flat cell
(ROWS, bottom to top: caps with RF; input pair with tail and bias; mixed bias with RZ1/RZ2; PMOS with
the output pair).

Each row is built by rowroute from a sub-CDL of the template's cards, with its own guard ring and
packed tracks (pack="levels": a metal3 track spans only its own vias, tracks share channel levels); the
rows are translated into one cell and every net that two rows share gets one vertical metal4 strap
(two passes: the rows alone, then the rows with a landing for each strap and its column kept clear of
their links; never over the input pair).  Resistors are folded into the fewest segments that fit the
row (res_folds), as each extra segment adds two contact heads the schematic does not have.
Ports: one label per pin in the template's order; internal nets get plain labels so that the
extraction names them as the template does.
LVS reference: the template CDL.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

from olswapdac.blocks.amp import sizing
from olswapdac.blocks.amp.netlist import subckt
from olswapdac.layoutlib.cell import BlockLayout, Cell, Placed, Rect, snap
from olswapdac.layoutlib.centroid import TRACK_W
from olswapdac.layoutlib.rowroute import build as rowbuild, clear_x
from olswapdac.tools import spice
from olswapdac.tools.files import build_dir, repo_root
from olswapdac.tools.render import render

CELL = "amp_classab"
ROW_GAP = 1.5        # between the guard rings of two rows
STRAP_W = 0.8        # metal4 strap between rows (via3 nx=2 below it)
STRAP_SPACE = 0.6    # metal4 clearance kept around a strap

SEG_GAP = 1.5        # quad.ResChain's space between segments

# rows from bottom to top: (name, longest resistor segment in um: about the height of the row's
# devices, template device names); every device in exactly one row.  PMOS of a row sit at its left in
# one n-well.
ROWS = (
    ("caps", 50.0, ("CF", "RF", "CC1", "CC2")),
    ("pair", 21.0, ("M1", "M2", "M5", "RSM5", "MB0", "RSMB0", "MRAN", "MRN")),
    ("mixed", 21.0, ("MB2", "RSMB2", "MIP", "RSMIP", "MB1", "RSMB1", "MIN", "RSMIN", "MBN", "RSMBN", "RZ1", "RZ2")),
    ("prow", 21.0, ("MBP", "RSMBP", "MRAP", "MRP", "M3", "RSM3", "M4", "RSM4", "MAP", "MP", "MAN", "MN")),
)


def reference_cdl() -> str:
    return subckt(cdl=True)


def rf_card() -> tuple[str, float, float]:
    """The RF line of the amplifier template (CDL) and its w, l in um."""
    line = next(ln for ln in reference_cdl().splitlines() if ln.startswith("RRF "))
    w = float(re.search(r"\bw=([0-9.]+)u", line).group(1))
    l = float(re.search(r"\bl=([0-9.]+)u", line).group(1))
    return line, w, l


def res_folds(seg_max_l: float) -> dict[str, float]:
    """Fold width per resistor card: the fewest (odd) segments of at most seg_max_l (um) each.  Every
    segment adds two contact heads that the schematic's single rppd has not (LVS adds the lengths):
    folded to a fixed width the short degeneration resistors gained up to 20 % (RSM5), which moved the
    mirror ratios; with the fewest segments the added heads stay within ~2 % of any resistor."""
    out = {}
    for d in sizing.devices():
        if d.kind == "rppd":
            w, l = d.w * 1e6, d.l * 1e6
            n = max(1, -(-int(round(l * 100)) // int(round(seg_max_l * 100))))
            n += 1 - n % 2
            out["R" + d.name] = n * (w + SEG_GAP) - 1.0
    return out


def head_error(name: str, n: int) -> float:
    """Relative resistance the extra contact heads of n segments add to template resistor name."""
    d = next(x for x in sizing.devices() if x.name == name)
    return 2 * (n - 1) * sizing.RZ_RPPD / d.w / sizing.rppd_value(d.w, d.l)


def row_cdls(text: str) -> list[tuple[str, str]]:
    """(row name, CDL of that row as its own subcircuit) in ROWS order.  A row's pins: the nets of its
    devices that are top pins or that another row also uses."""
    pins = spice.subckt_pins(text, CELL)
    lines = {}
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0][:1] in "MRC" and not f[0].startswith("*"):
            lines[f[0][1:]] = ln
    assigned = [n for _, _, names in ROWS for n in names]
    if sorted(assigned) != sorted(lines) or len(set(assigned)) != len(assigned):
        raise ValueError(f"amp rows do not hold every device once: rows {sorted(assigned)} template {sorted(lines)}")
    nterm = {"M": 4, "R": 3, "C": 2}
    nets = {r: [n for d in names for n in lines[d].split()[1:1 + nterm[lines[d][0]]]] for r, _, names in ROWS}
    out = []
    for r, _, names in ROWS:
        mine = list(dict.fromkeys(nets[r]))
        shared = [n for n in mine if n in pins or any(n in nets[o] for o, _, _ in ROWS if o != r)]
        if "vss" not in shared:
            shared.append("vss")
        body = [lines[d] for d in names]
        out.append((r, "\n".join([f".subckt {r} " + " ".join(shared)] + body + [f".ends {r}", ""])))
    return out


@dataclass
class Row:
    name: str
    cell: Cell
    dy: float
    tracks: dict = field(default_factory=dict)      # net -> (layer, y, x1, x2), placed
    dx: float = 0.0


def _merge(top: Cell, row: Cell, dx: float, dy: float) -> dict:
    for d in row.devices:
        top.devices.append(Placed(d.name, d.geom, snap(d.x + dx), snap(d.y + dy)))
    for r in row.rects:
        top.rects.append(r.moved(dx, dy))
    for r in row.erased:
        top.erased.append(r.moved(dx, dy))
    return {n: (lay, y + dy, x1 + dx, x2 + dx) for n, (lay, y, x1, x2) in row.tracks.items()}


def _free_x(blocked: list[tuple[float, float]], lo: float, hi: float, want: float) -> float:
    return clear_x(blocked, lo, hi, want, STRAP_W / 2 + STRAP_SPACE)


def build():
    text = reference_cdl()
    pins = spice.subckt_pins(text, CELL)
    subs = row_cdls(text)
    SEG_MAX = {n: f for n, f, _ in ROWS}

    def rows_at(extra: dict, keep: tuple) -> tuple[list[Row], Cell]:
        top = Cell(CELL)
        rows, y = [], 0.0
        for name, sub in subs:
            dx = extra.get("_dx", {}).get(name, 0.0)
            rc = rowbuild(sub, res_fold_w=8.0, res_fold_for=res_folds(SEG_MAX[name]), pack="levels",
                          extra_x={n: [x - dx] for n, x in extra.items() if n != "_dx"},
                          m4_keepout=tuple((a - dx, b - dx) for a, b in keep))
            bb = rc.bbox()
            dy = snap(y - bb.y1)
            rows.append(Row(name, rc, dy, _merge(top, rc, -bb.x1, dy)))
            rows[-1].dx = -bb.x1
            y = bb.h + y + ROW_GAP
        return rows, top

    # pass 1: the rows alone, to see where each net sits; then one strap x per net two rows share
    rows, top = rows_at({}, ())
    m4 = [r for r in top.rects if r.layer == "metal4"] + [p for d in top.devices for p in d.paint("metal4")]
    spans = {}
    for r in rows:
        for n, ty, a, b in r.cell.track_spans:
            spans.setdefault(n, []).append((r.name, a + r.dx, b + r.dx))
    straps: dict = {}
    # no strap over the input pair (metal4 over one side only would load M1 and M2 unequally)
    pair = [d.bbox for d in top.devices if d.name in ("MM1", "MM2")]
    keep: list = [(min(b.x1 for b in pair) - 1.0, max(b.x2 for b in pair) + 1.0)]
    for n, sp in spans.items():
        on = {rn for rn, _, _ in sp}
        if len(on) < 2:
            continue
        want = (min(a for _, a, _ in sp) + max(b for _, _, b in sp)) / 2
        lo = 2.0
        hi = min(r.cell.bbox().w for r in rows if r.name in on) - 4.0
        x = _free_x([(q.x1, q.x2) for q in m4] + keep, lo, hi, want)
        straps[n] = x
        keep.append((x - STRAP_W / 2, x + STRAP_W / 2))
    # pass 2: the rows with a landing for each strap and its column kept clear of their links
    rows, top = rows_at(dict(straps, _dx={r.name: r.dx for r in rows}), tuple(keep[1:]))
    for n, x in straps.items():
        ys = []
        for r in rows:
            for m, ty, a, b in r.cell.track_spans:
                if m == n and a + r.dx - 1e-6 <= x <= b + r.dx + 1e-6:
                    ys.append(ty + r.dy)
                    top.via("via3", x, ty + r.dy, nx=2)
        assert len({round(v, 3) for v in ys}) >= 2, (n, ys)
        top.rect("metal4", x - STRAP_W / 2, min(ys) - 0.4, x + STRAP_W / 2, max(ys) + 0.4)
    for r in rows:
        r.tracks = {n: (lay, ty + r.dy, a + r.dx, b + r.dx) for n, (lay, ty, a, b) in r.cell.tracks.items()}

    # labels: one port per pin in the template's pin order (Magic numbers the ports in label order),
    # on its track in the lowest row that carries it; plain labels on the internal nets
    first = {}
    for r in rows:
        for n, t in r.tracks.items():
            first.setdefault(n, t)
    missing = [p for p in pins if p not in first]
    if missing:
        raise ValueError(f"pins without a track: {missing}")
    for n in pins + [n for n in first if n not in pins]:
        lay, ty, x1, x2 = first[n]
        top.label(n, lay, Rect(lay, x1 + 0.1, ty - 0.15, x1 + 0.4, ty + 0.15), port=n in pins)
        top.tracks[n] = first[n]
    bb = top.bbox()
    notes = [f"amp_classab whole in {len(rows)} rows (" + ", ".join(r.name for r in rows) +
             f", bottom to top), {len(straps)} metal4 straps between rows, packed tracks; "
             f"{bb.w:.1f} x {bb.h:.1f} um"]
    return BlockLayout(top, text, None, 0, notes)


def render_detail(gds, png, width: int = 900, height: int = 450):
    """PNG of the input pair's corner of the layout (M1/M2 and the tail mirror beside them, with the
    packed tracks and straps around), from a GDS of `olswapdac layout amp`."""
    c = build().cell
    bs = [d.bbox for d in c.devices if d.name in ("MM1", "MM2")]
    x1, y1 = min(b.x1 for b in bs) - 6.0, min(b.y1 for b in bs) - 12.0
    h = max(b.y2 for b in bs) + 12.0 - y1
    return render(gds, png, width, height, (x1, y1, x1 + 2 * h, y1 + h))


if __name__ == "__main__":
    # python -m olswapdac.blocks.amp.layout: docs/layout_amp_detail.png from build/layout/amp (run
    # `olswapdac layout amp` first); the stamp of the run first (docs/layout.md names the command)
    from olswapdac.tools import provenance
    print(provenance.stamp("python -m olswapdac.blocks.amp.layout"), flush=True)
    print(render_detail(build_dir("layout", "amp") / f"{CELL}.gds", repo_root() / "docs" / "layout_amp_detail.png"))
