"""PNG of a layout with the kit's layer colours (sg13g2.lyp), through KLayout in batch."""
from __future__ import annotations

from pathlib import Path

from olswapdac.pdk import kit_path
from olswapdac.tools.errors import ToolError, require_tool, run_tool

_SCRIPT = """
import pya
v = pya.LayoutView()
v.load_layout(gds, True)
v.load_layer_props(lyp)
v.set_config("background-color", "#ffffff")
v.set_config("grid-visible", "false")
v.set_config("text-visible", "true")
v.max_hier()
if box:
    x1, y1, x2, y2 = (float(t) for t in box.split(","))
    v.zoom_box(pya.DBox(x1, y1, x2, y2))
else:
    v.zoom_fit()
v.save_image(png, int(width), int(height))
"""


def render(gds: Path, png: Path, width: int = 1000, height: int = 700,
           box: tuple[float, float, float, float] | None = None) -> Path:
    """Whole cell (zoom to fit), or the window box = (x1, y1, x2, y2) in um."""
    lyp = kit_path("libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not lyp.is_file():
        raise ToolError(f"the kit's layer properties are missing: {lyp}")
    png = Path(png).resolve()
    png.parent.mkdir(parents=True, exist_ok=True)
    script = Path(gds).resolve().with_suffix(".render.py")
    script.write_text(_SCRIPT)
    kl = require_tool("klayout")
    p = run_tool([kl, "-zz", "-rd", f"gds={Path(gds).resolve()}", "-rd", f"lyp={lyp}", "-rd", f"png={png}",
                  "-rd", f"width={width}", "-rd", f"height={height}",
                  "-rd", "box=" + (",".join(str(v) for v in box) if box else ""), "-r", str(script)])
    if p.returncode != 0 or not png.is_file():
        raise ToolError(f"klayout render failed: {p.stderr[-500:]}")
    return png
