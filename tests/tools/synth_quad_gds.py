"""A small synthetic GDS for the rule script's edges (tests/flow/test_gates.py): rows of thick-oxide NMOS
gates, the end devices of each row dummies (gate and both sides tied in Metal1), a p+ ring with
contacts and Metal1 around them. Run under $PYTHON_EXE (klayout.db):

    $PYTHON_EXE -P synth_quad_gds.py OUT.gds CELL '{"rows": [6], "contacts": {"left": 2, ...},
                                                    "shift": [row, device, dbu]}'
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
PITCH, ROW_DY = 4.0, 8.0          # um: device pitch (gates 3.5 um apart, > UNIT_GAP) and row spacing
CONT = 0.16


def _b(x1, y1, x2, y2) -> kdb.Box:
    return kdb.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def device(x0: float, y0: float, dummy: bool) -> dict:
    """Shapes of one one-finger device: Activ 2 x 3 um, gate 0.5 um long; a dummy has its gate and both
    sides contacted and tied in Metal1, an active device is left unconnected (three nets)."""
    s = {"Activ": [_b(x0, y0, x0 + 2.0, y0 + 3.0)], "GatPoly": [_b(x0 + 0.75, y0 - 0.4, x0 + 1.25, y0 + 3.4)]}
    if dummy:
        ym = y0 + 1.42
        s["GatPoly"].append(_b(x0 + 0.6, y0 + 3.4, x0 + 1.4, y0 + 3.9))
        s["Cont"] = [_b(x0 + 0.2, ym, x0 + 0.2 + CONT, ym + CONT), _b(x0 + 1.64, ym, x0 + 1.8, ym + CONT),
                     _b(x0 + 0.92, y0 + 3.57, x0 + 1.08, y0 + 3.73)]
        s["Metal1"] = [_b(x0 + 0.1, ym - 0.1, x0 + 0.46, y0 + 4.3), _b(x0 + 1.54, ym - 0.1, x0 + 1.9, y0 + 4.3),
                       _b(x0 + 0.1, y0 + 3.47, x0 + 1.9, y0 + 4.3)]
    return s


def build(out: str, cellname: str, p: dict) -> None:
    ly = kdb.Layout()
    ly.dbu = DBU
    top = ly.create_cell(cellname)
    li = {k: ly.layer(*v) for k, v in L.items()}
    shift = p.get("shift")
    rows = p["rows"]
    for r, n in enumerate(rows):
        for i in range(n):
            dx = shift[2] * DBU if shift and shift[0] == r and shift[1] == i else 0.0
            for layer, boxes in device(i * PITCH + dx, r * ROW_DY, i in (0, n - 1)).items():
                for b in boxes:
                    top.shapes(li[layer]).insert(b)
    x2, y2 = max(rows) * PITCH, (len(rows) - 1) * ROW_DY + 4.3
    top.shapes(li["ThickGateOx"]).insert(_b(-0.5, -1.0, x2 + 0.5, y2 + 0.5))
    hole = (-2.0, -3.0, x2 + 2.0, y2 + 2.0)
    outer = (hole[0] - 1.0, hole[1] - 1.0, hole[2] + 1.0, hole[3] + 1.0)
    ring = kdb.Region(_b(*outer)) - kdb.Region(_b(*hole))
    for layer in ("Activ", "pSD", "Metal1"):
        top.shapes(li[layer]).insert(ring)
    # contacts in the middle of each side (away from the corners, where two sides meet)
    cx, cy = (hole[0] + hole[2]) / 2, (hole[1] + hole[3]) / 2
    for side, n in p["contacts"].items():
        for k in range(n):
            o = (k - (n - 1) / 2) * 0.6
            x, y = {"left": (outer[0] + 0.42, cy + o), "right": (hole[2] + 0.42, cy + o),
                    "bottom": (cx + o, outer[1] + 0.42), "top": (cx + o, hole[3] + 0.42)}[side]
            top.shapes(li["Cont"]).insert(_b(x, y, x + CONT, y + CONT))
    ly.write(out)


if __name__ == "__main__":
    build(sys.argv[1], sys.argv[2], json.loads(sys.argv[3]))
