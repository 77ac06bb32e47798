"""A small synthetic GDS for the rule script's edges (tests/flow/test_gates.py): rows of thick-oxide NMOS
gates, the end devices of each row dummies (gate and both sides tied in Metal1), the devices between them
elements (all gates on one Metal2 bus above the row, each element's drains and sources on a Metal2 track
of its own below it), a p+ ring with contacts and Metal1 around them. Run under $PYTHON_EXE (klayout.db):

    $PYTHON_EXE -P synth_quad_gds.py OUT.gds CELL PARAMS

PARAMS (JSON): "rows": devices per row, dummies included ([6]); "contacts": ring contacts per side;
"shift": [row, device, dbu] moves one device; "order": per row the element of each device between the
dummies (default mirror-symmetric: A B B A, A B C B A); "untied": [[row, 0 or -1]] draws that end device
as an element of its own with no wiring (three nets) in place of a dummy; "long": [[row, device]] draws
those devices' gates 0.6 um long in place of 0.5 um; "tied": [[row, device]] draws a device between the
ends as a dummy; "row_shift": [row, dbu] moves a whole row sideways; "m1_hole": a side one of whose ring
contacts has no Metal1 over it (the ring's Metal1 stays closed around the hole); "m1_gap" / "diff_gap": a side
whose ring Metal1 / ring diffusion (Activ and pSD) is cut through near its lower or left corner, away from
the contacts.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import klayout.db as kdb

# the layer numbers the rule script reads (the package from src: this runs under $PYTHON_EXE)
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "src"))
from olswapdac.tools import rules_check  # noqa: E402

L = rules_check.L

DBU = 0.001
PITCH, ROW_DY = 4.0, 14.0         # um: device pitch (gates 3.5 um apart, > UNIT_GAP) and row spacing
CONT, VIA = 0.16, 0.19
TRACK_P = 0.8                     # element tracks below a row


def _b(x1, y1, x2, y2) -> kdb.Box:
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def symmetric(n: int) -> list[str]:
    """n elements in mirror-symmetric order: A B B A, A B C B A."""
    half = [chr(ord("A") + k) for k in range(n // 2)]
    return half + ([chr(ord("A") + n // 2)] if n % 2 else []) + half[::-1]


def device(x0: float, y0: float, kind: str, tracks: dict | None = None, long: bool = False) -> dict:
    """Shapes of one one-finger device: Activ 2 x 3 um, gate 0.5 um long (0.6 um if long). kind 'dummy':
    gate and both sides contacted and tied in Metal1; 'free': no wiring (three nets); 'element': the source
    (left) and drain (right) down to their Metal2 tracks (tracks: {'s': y, 'd': y}), the gate up to the
    bus."""
    g = 0.3 if long else 0.25
    s = {"Activ": [_b(x0, y0, x0 + 2.0, y0 + 3.0)], "GatPoly": [_b(x0 + 1.0 - g, y0 - 0.4, x0 + 1.0 + g, y0 + 3.4)]}
    if kind == "dummy":
        ym = y0 + 1.42
        s["GatPoly"].append(_b(x0 + 0.6, y0 + 3.4, x0 + 1.4, y0 + 3.9))
        s["Cont"] = [_b(x0 + 0.2, ym, x0 + 0.2 + CONT, ym + CONT), _b(x0 + 1.64, ym, x0 + 1.8, ym + CONT),
                     _b(x0 + 0.92, y0 + 3.57, x0 + 1.08, y0 + 3.73)]
        s["Metal1"] = [_b(x0 + 0.1, ym - 0.1, x0 + 0.46, y0 + 4.3), _b(x0 + 1.54, ym - 0.1, x0 + 1.9, y0 + 4.3),
                       _b(x0 + 0.1, y0 + 3.47, x0 + 1.9, y0 + 4.3)]
    elif kind == "element":
        yc = y0 + 0.5
        s["GatPoly"].append(_b(x0 + 0.6, y0 + 3.4, x0 + 1.4, y0 + 3.9))
        s["Cont"] = [_b(x0 + 0.2, yc, x0 + 0.2 + CONT, yc + CONT), _b(x0 + 1.64, yc, x0 + 1.8, yc + CONT),
                     _b(x0 + 0.92, y0 + 3.57, x0 + 1.08, y0 + 3.73)]
        s["Metal1"] = [_b(x0 + 0.1, tracks["s"] - 0.2, x0 + 0.46, yc + 0.26),
                       _b(x0 + 1.54, tracks["d"] - 0.2, x0 + 1.9, yc + 0.26),
                       _b(x0 + 0.8, y0 + 3.47, x0 + 1.2, y0 + 4.7)]
        s["Via1"] = [_b(x0 + 0.185, tracks["s"] - VIA / 2, x0 + 0.375, tracks["s"] + VIA / 2),
                     _b(x0 + 1.625, tracks["d"] - VIA / 2, x0 + 1.815, tracks["d"] + VIA / 2),
                     _b(x0 + 0.905, y0 + 4.41, x0 + 1.095, y0 + 4.6)]
    return s


def build(out: str, cellname: str, p: dict) -> None:
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(cellname)
    li = {k: ly.layer(*v) for k, v in L.items()}
    shift = p.get("shift")
    rows = p["rows"]
    untied = {(r, e % rows[r]) for r, e in p.get("untied", [])}
    orders = p.get("order") or [symmetric(n - 2) for n in rows]
    lowest = 0.0
    for r, n in enumerate(rows):
        y0 = r * ROW_DY
        order = orders[r]
        assert len(order) == n - 2, (order, n)
        keys = sorted(set(order))
        tr = {k: {"s": y0 - 1.0 - TRACK_P * 2 * j, "d": y0 - 1.0 - TRACK_P * (2 * j + 1)} for j, k in enumerate(keys)}
        lowest = min([lowest] + [t["d"] for t in tr.values()])
        xs = {}
        for i in range(n):
            dx = shift[2] * DBU if shift and shift[0] == r and shift[1] == i else 0.0
            dx += p["row_shift"][1] * DBU if p.get("row_shift") and p["row_shift"][0] == r else 0.0
            x0 = i * PITCH + dx
            if (r, i) in untied:
                kind, key = "free", None
            elif [r, i] in p.get("tied", []):
                kind, key = "dummy", None
            elif i in (0, n - 1):
                kind, key = "dummy", None
            else:
                kind, key = "element", order[i - 1]
                xs.setdefault(key, []).append(x0)
            for layer, boxes in device(x0, y0, kind, tr.get(key), [r, i] in p.get("long", [])).items():
                for b in boxes:
                    top.shapes(li[layer]).insert(b)
        for k, x in xs.items():
            for t in ("s", "d"):
                top.shapes(li["Metal2"]).insert(_b(min(x), tr[k][t] - 0.2, max(x) + 2.0, tr[k][t] + 0.2))
        allx = [x for v in xs.values() for x in v]
        if allx:
            top.shapes(li["Metal2"]).insert(_b(min(allx) + 0.8, y0 + 4.3, max(allx) + 1.2, y0 + 4.7))
    x2, y2 = max(rows) * PITCH, (len(rows) - 1) * ROW_DY + 4.7
    top.shapes(li["ThickGateOx"]).insert(_b(-0.5, -1.0, x2 + 0.5, y2 + 0.5))
    hole = (-2.0, lowest - 1.0, x2 + 2.0, y2 + 2.0)
    outer = (hole[0] - 1.0, hole[1] - 1.0, hole[2] + 1.0, hole[3] + 1.0)
    # a cut through one side of the ring, 0.5 um from its lower (left, right) or left (bottom, top) corner
    cut = {"left": (outer[0] - 0.1, hole[1] + 0.5, hole[0] + 0.1, hole[1] + 0.9),
           "right": (hole[2] - 0.1, hole[1] + 0.5, outer[2] + 0.1, hole[1] + 0.9),
           "bottom": (hole[0] + 0.5, outer[1] - 0.1, hole[0] + 0.9, hole[1] + 0.1),
           "top": (hole[0] + 0.5, hole[3] - 0.1, hole[0] + 0.9, outer[3] + 0.1)}
    ring = kdb.Region(_b(*outer)) - kdb.Region(_b(*hole))
    for layer in ("Activ", "pSD", "Metal1"):
        gap = p.get("m1_gap") if layer == "Metal1" else p.get("diff_gap")
        top.shapes(li[layer]).insert(ring - kdb.Region(_b(*cut[gap])) if gap else ring)
    holes = kdb.Region()
    # contacts in the middle of each side (away from the corners, where two sides meet)
    cx, cy = (hole[0] + hole[2]) / 2, (hole[1] + hole[3]) / 2
    for side, n in p["contacts"].items():
        for k in range(n):
            o = (k - (n - 1) / 2) * 0.6
            x, y = {"left": (outer[0] + 0.42, cy + o), "right": (hole[2] + 0.42, cy + o),
                    "bottom": (cx + o, outer[1] + 0.42), "top": (cx + o, hole[3] + 0.42)}[side]
            top.shapes(li["Cont"]).insert(_b(x, y, x + CONT, y + CONT))
            if side == p.get("m1_hole") and k == 0:
                holes.insert(_b(x - 0.07, y - 0.07, x + CONT + 0.07, y + CONT + 0.07))
    if not holes.is_empty():
        m1 = kdb.Region(top.begin_shapes_rec(li["Metal1"])) - holes
        top.shapes(li["Metal1"]).clear()
        top.shapes(li["Metal1"]).insert(m1)
    ly.write(out)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2], json.loads(sys.argv[3]))
