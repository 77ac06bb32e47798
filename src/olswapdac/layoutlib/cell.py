"""A layout cell as Python that writes Magic Tcl: kit device generators, paint, vias, labels/ports, GDS out.

The GDS is Magic's with EXTBlock drawn over every poly resistor (tools/extblock.py, which says why):
the one file that the layout commands hand over and that DRC, LVS and the rule script check.

Coordinates are microns (snapped to the 5 nm grid).  Devices are placed with
``magic::gencell sg13g2::<kind>`` and ``doports 0``; their terminal geometry is
learnt once per (kind, parameters) by a characterisation run of Magic, cached in
build/layout/devcache, so that routing can be computed in Python.
"""
from __future__ import annotations

import json
import re
from dataclasses import dataclass, field
from pathlib import Path

from olswapdac.tools.errors import ToolError
from olswapdac.tools.files import build_dir, content_key
from olswapdac.tools.klayout_decks import run_kit_script
from olswapdac.tools.magic import mag_scale, parse_drc_report, parse_mag, run_magic, script_end

GRID = 0.005


def snap(v: float) -> float:
    return round(round(v / GRID) * GRID, 4)


def fmt(v: float) -> str:
    return f"{snap(v):.3f}um"


@dataclass(frozen=True)
class Rect:
    layer: str
    x1: float
    y1: float
    x2: float
    y2: float

    def moved(self, dx: float, dy: float) -> "Rect":
        return Rect(self.layer, self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    @property
    def cx(self) -> float:
        return (self.x1 + self.x2) / 2

    @property
    def cy(self) -> float:
        return (self.y1 + self.y2) / 2

    @property
    def w(self) -> float:
        return self.x2 - self.x1

    @property
    def h(self) -> float:
        return self.y2 - self.y1


# Magic layers (incl. contact types) that carry each metal.
CONDUCTS = {
    "metal1": ("metal1", "via1", "hvndiffc", "hvpdiffc", "ndiffc", "pdiffc", "polycont", "psubdiffcont",
               "nsubdiffcont", "hvpsubdiffcont", "hvnsubdiffcont"),
    "metal2": ("metal2", "via1", "via2"),
    "metal3": ("metal3", "via2", "via3"),
    "metal5": ("metal5", "via4", "via5"),
    "metal6": ("metal6", "via5", "mimcapcontact"),
}


def _clusters(rects: list[Rect]) -> list[Rect]:
    """Bounding boxes of groups of touching rectangles."""
    groups: list[list[Rect]] = []
    for r in rects:
        hit = [g for g in groups if any(r.x1 <= q.x2 and q.x1 <= r.x2 and r.y1 <= q.y2 and q.y1 <= r.y2 for q in g)]
        merged = [r] + [q for g in hit for q in g]
        groups = [g for g in groups if g not in hit] + [merged]
    out = []
    for g in groups:
        out.append(Rect(g[0].layer, min(q.x1 for q in g), min(q.y1 for q in g), max(q.x2 for q in g),
                        max(q.y2 for q in g)))
    return out


@dataclass
class DeviceGeom:
    kind: str
    params: dict
    origin: tuple[float, float]           # device origin relative to the placement point
    bbox: Rect                            # relative to the device origin
    layers: dict[str, list[Rect]]         # paint, relative to the device origin
    terms: dict[str, Rect] = field(default_factory=dict)


def _param_str(params: dict) -> str:
    return " ".join(f"{k} {v}" for k, v in params.items())


def characterize(kind: str, params: dict) -> DeviceGeom:
    """Run the kit generator once and learn its geometry (cached per device, parameters and kit version)."""
    key = content_key(kind, _param_str(params))
    d = build_dir("layout", "devcache", f"{kind}_{key}")
    js = d / "geom.json"
    if not js.is_file():
        for f in d.glob("*.mag"):
            f.unlink()
        tcl = d / "char.tcl"
        tcl.write_text("\n".join([
            "load chartop", "box values 0um 0um 0um 0um",
            f"magic::gencell sg13g2::{kind} DUT {_param_str(params)}",
            "select top cell", "writeall force", *script_end(), ""]))
        run_magic(tcl, d)
        top, uses = parse_mag((d / "chartop.mag").read_text())
        if len(uses) != 1:
            raise ToolError(f"characterisation of {kind} {params} gave {len(uses)} instances")
        cell, _, tr = uses[0]
        toptext = (d / "chartop.mag").read_text()
        childtext = (d / f"{cell}.mag").read_text()
        child, _ = parse_mag(childtext)
        bb = re.search(r"use \S+ +DUT\s+timestamp \d+\s+transform [^\n]+\s+box (-?\d+) (-?\d+) (-?\d+) (-?\d+)",
                       toptext)
        js.write_text(json.dumps({"tr": tr, "child": child, "box": [int(v) for v in bb.groups()],
                                  "top_scale": mag_scale(toptext), "child_scale": mag_scale(childtext)}))
    data = json.loads(js.read_text())
    tr, ts, cs = data["tr"], data["top_scale"], data["child_scale"]
    layers = {k: [Rect(k, *(v * cs for v in r)) for r in rs] for k, rs in data["child"].items()}
    bbox = Rect("bbox", *(v * ts for v in data["box"]))
    g = DeviceGeom(kind, dict(params), (tr[2] * ts, tr[5] * ts), bbox, layers)
    g.terms = _terminals(g)
    return g


def _conductor(g: DeviceGeom, metal: str) -> list[Rect]:
    return [Rect(metal, r.x1, r.y1, r.x2, r.y2) for t in CONDUCTS[metal] for r in g.layers.get(t, [])]


def _terminals(g: DeviceGeom) -> dict[str, Rect]:
    t: dict[str, Rect] = {}
    if g.kind in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"):
        cl = _clusters(_conductor(g, "metal2"))
        pcs = g.layers.get("polycont", [])

        def on_poly(c: Rect) -> bool:
            return any(c.x1 < p.x2 and p.x1 < c.x2 and c.y1 < p.y2 and p.y1 < c.y2 for p in pcs)
        sd = sorted((c for c in cl if not on_poly(c)), key=lambda c: c.x1)
        gates = sorted((c for c in cl if on_poly(c)), key=lambda c: (-c.y1, c.x1))
        for i, c in enumerate(sd):
            t[f"sd{i}"] = c
        for i, c in enumerate(gates):
            t[f"g{i}"] = c
        # a guard ring (generator option guard 1): its metal1, the left side as the tap terminal
        m1 = _clusters(_conductor(g, "metal1"))
        if g.params.get("guard") and m1:
            ring = max(m1, key=lambda c: c.w * c.h)
            left = [r for r in g.layers.get("metal1", []) if abs(r.x1 - ring.x1) < 1e-6]
            if left:
                t["ring_left"] = Rect("metal1", ring.x1, ring.y1 + 0.3, max(r.x2 for r in left), ring.y2 - 0.3)
    elif g.kind == "rppd":
        cl = sorted(_clusters(_conductor(g, "metal2")), key=lambda c: -c.y1)
        for i, c in enumerate(cl):
            t[f"t{i}"] = c
    elif g.kind == "cap_cmim":
        for metal in ("metal5", "metal6"):
            cl = _clusters(_conductor(g, metal))
            if cl:
                t[metal] = max(cl, key=lambda c: c.w * c.h)
    return t


# ---------------------------------------------------------------- the cell model

@dataclass
class Placed:
    name: str
    geom: DeviceGeom
    x: float  # placement point (lower-left of the generator's box)
    y: float

    @property
    def ox(self) -> float:
        return self.x + self.geom.origin[0]

    @property
    def oy(self) -> float:
        return self.y + self.geom.origin[1]

    def term(self, name: str) -> Rect:
        return self.geom.terms[name].moved(self.ox, self.oy)

    @property
    def bbox(self) -> Rect:
        return self.geom.bbox.moved(self.ox, self.oy)

    def paint(self, layer: str) -> list[Rect]:
        return [r.moved(self.ox, self.oy) for r in self.geom.layers.get(layer, [])]


@dataclass
class Label:
    text: str
    layer: str
    rect: Rect
    port: bool = True


VIA_RULES = {  # cut layer: (lower metal, upper metal, enclosure below, enclosure above)
    "via1": ("metal1", "metal2", 0.05, 0.05),
    "via2": ("metal2", "metal3", 0.05, 0.05),
    "via3": ("metal3", "metal4", 0.05, 0.05),
    "via4": ("metal4", "metal5", 0.05, 0.05),
    "via5": ("metal5", "metal6", 0.1, 0.52),   # TopVia1: draw with size=0.62 (Magic's via5 minimum)
}


class Cell:
    def __init__(self, name: str):
        self.name = name
        self.devices: list[Placed] = []
        self.rects: list[Rect] = []
        self.labels: list[Label] = []
        self.erased: list[Rect] = []
        self.instances: list[tuple[str, str, float, float]] = []   # (cell, instance, dx, dy)
        self.sub_bboxes: list[Rect] = []                             # their boxes, placed
        self.tracks: dict[str, tuple[str, float, float, float]] = {}  # net -> (layer, y, x1, x2)

    def device(self, name: str, kind: str, x: float, y: float, **params) -> Placed:
        params.setdefault("doports", 0)
        g = characterize(kind, params)
        p = Placed(name, g, snap(x), snap(y))
        self.devices.append(p)
        return p

    def device_centered(self, name: str, kind: str, cx: float, cy: float, **params) -> Placed:
        """Place so that the generator's bounding box is centred on (cx, cy)."""
        params.setdefault("doports", 0)
        g = characterize(kind, params)
        x = cx - (g.bbox.cx + g.origin[0])
        y = cy - (g.bbox.cy + g.origin[1])
        return self.device(name, kind, x, y, **params)

    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> Rect:
        r = Rect(layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.rects.append(r)
        return r

    def erase(self, layer: str, x1: float, y1: float, x2: float, y2: float) -> None:
        self.erased.append(Rect(layer, snap(x1), snap(y1), snap(x2), snap(y2)))

    def via(self, cut: str, cx: float, cy: float, nx: int = 1, ny: int = 1, size: float = 0.2,
            pitch: float = 0.5) -> Rect:
        """An array of contact squares centred on (cx, cy) with metal enclosure on both layers.

        Magic's contact types generate the cut squares themselves; one paint box of the
        contact type covering all cuts is drawn, the metals grown by the enclosure."""
        lo, hi, elo, ehi = VIA_RULES[cut]
        w = size + (nx - 1) * pitch
        h = size + (ny - 1) * pitch
        x1, y1 = cx - w / 2, cy - h / 2
        self.rect(lo, x1 - elo, y1 - elo, x1 + w + elo, y1 + h + elo)
        self.rect(hi, x1 - ehi, y1 - ehi, x1 + w + ehi, y1 + h + ehi)
        return self.rect(cut, x1, y1, x1 + w, y1 + h)

    def wire(self, layer: str, pts: list[tuple[float, float]], width: float) -> None:
        """Manhattan path of rectangles through the points."""
        hw = width / 2
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            if xa != xb and ya != yb:
                raise ValueError("wire segments must be horizontal or vertical")
            self.rect(layer, min(xa, xb) - hw, min(ya, yb) - hw, max(xa, xb) + hw, max(ya, yb) + hw)

    def label(self, text: str, layer: str, rect: Rect | tuple, port: bool = True) -> None:
        if not isinstance(rect, Rect):
            rect = Rect(layer, *rect)
        self.labels.append(Label(text, layer, rect, port))

    def bbox(self) -> Rect:
        """Bounding box of devices and paint (um)."""
        bs = [d.bbox for d in self.devices] + self.rects + self.sub_bboxes
        return Rect("bbox", min(b.x1 for b in bs), min(b.y1 for b in bs), max(b.x2 for b in bs),
                    max(b.y2 for b in bs))

    # ------------------------------------------------------------ output
    def tcl(self, gds: Path, drc_report: Path | None = None, mag_dir: Path | None = None) -> str:
        out = [f"# written by olswapdac.layoutlib.cell for cell {self.name}", "snap internal",
               f"load {self.name}", "select top cell", "box values 0um 0um 0um 0um"]
        for d in self.devices:
            out.append(f"box values {fmt(d.x)} {fmt(d.y)} {fmt(d.x)} {fmt(d.y)}")
            out.append(f"magic::gencell sg13g2::{d.geom.kind} {d.name} {_param_str(d.geom.params)}")
        out.append(f"load {self.name}")
        if self.instances:
            # write this session's own device cells now: a later `writeall` would also rewrite the
            # subcells read from disk, and Magic writes them back at magscale 1 (lambda grid), which
            # moves odd half-lambda edges by 5 nm and opened contacts in the extraction (issue 7)
            out.append("writeall force")
        for cell, inst, dx, dy in self.instances:
            # subcells written before into the same folder; child origin at (dx, dy)
            out.append(f"getcell {cell} child 0 0 parent {fmt(dx)} {fmt(dy)}")
            out.append(f"identify {inst}")
        for r in self.rects:
            out.append(f"box values {fmt(r.x1)} {fmt(r.y1)} {fmt(r.x2)} {fmt(r.y2)}")
            out.append(f"paint {r.layer}")
        for r in self.erased:
            out.append(f"box values {fmt(r.x1)} {fmt(r.y1)} {fmt(r.x2)} {fmt(r.y2)}")
            out.append(f"erase {r.layer}")
        for i, lb in enumerate(self.labels):
            r = lb.rect
            out.append(f"box values {fmt(r.x1)} {fmt(r.y1)} {fmt(r.x2)} {fmt(r.y2)}")
            out.append(f"label {lb.text} c {lb.layer}")
            if lb.port:
                out.append(f"port make {i + 1}")
        out.append("select clear")
        out.append(f"save {self.name}")
        if not self.instances:
            out.append("writeall force")
        out.append(f"gds write {gds}")
        if drc_report is not None:
            out += ["drc style drc(full)", "select top cell", "expand", "drc check", "drc catchup",
                    # boxes (and the numbers in messages) in microns whatever the rcfile's units
                    "units microns",
                    "set n 0", "set why [drc listall why]",
                    "foreach {msg boxes} $why { incr n [llength $boxes] }",
                    f"set fh [open {drc_report} w]",
                    "puts $fh \"count $n\"",
                    "foreach {msg boxes} $why { puts $fh \"[llength $boxes] $msg\" }",
                    # each error box too, to be measured against the GDS (mim_spacing.py)
                    "foreach {msg boxes} $why { foreach b $boxes { puts $fh \"box [join $b] $msg\" } }",
                    "close $fh"]
        out += script_end()
        return "\n".join(out) + "\n"

    def write(self, run_dir: Path, magic_drc: bool = True, clean: bool = True) -> dict:
        """Write the Tcl, run Magic, return paths and the Magic DRC count.  clean=False keeps the
        .mag files already in run_dir (subcells written before)."""
        run_dir.mkdir(parents=True, exist_ok=True)
        if clean:
            for f in run_dir.glob("*.mag"):
                f.unlink()
        gds = run_dir / f"{self.name}.gds"
        rep = run_dir / f"{self.name}.magic_drc.txt"
        if rep.exists():
            rep.unlink()
        tcl = run_dir / f"{self.name}.tcl"
        tcl.write_text(self.tcl(gds, rep if magic_drc else None))
        run_magic(tcl, run_dir)
        if not gds.is_file():
            raise ToolError(f"magic wrote no GDS for {self.name}; see {run_dir}")
        eb = run_kit_script("extblock", str(gds), self.name)
        if not eb.get("ok"):
            raise ToolError(f"EXTBlock not drawn over every poly resistor of {gds}: " + "; ".join(eb.get("errors", [])))
        res = {"gds": gds, "tcl": tcl, "magic_drc": None, "magic_drc_rules": {}, "magic_drc_boxes": [],
               "extblock": eb}
        if magic_drc:
            if not rep.is_file():
                raise ToolError(f"magic wrote no DRC report for {self.name}; see {run_dir}")
            d = parse_drc_report(rep.read_text())
            res["magic_drc"], res["magic_drc_rules"], res["magic_drc_boxes"] = d["count"], d["rules"], d["boxes"]
        return res


@dataclass
class BlockLayout:
    """What a block builder returns: the Magic cell, its CDL reference, and rule-check targets."""
    cell: object
    cdl: str
    quad_cell: str | None = None      # cell holding the mirror quad (rule script), or None
    quad_active: int = 0
    notes: list[str] = field(default_factory=list)
    subcells: list = field(default_factory=list)   # Cells written first into the same folder
