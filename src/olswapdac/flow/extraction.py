"""A block's Magic R+C extraction for the post-layout benches, built from the block's own layout
builder into build/<name>/pex/ (never committed).

Kept while its key holds: the Magic Tcl that draws the cell and its subcells (every shape and device
parameter), the extraction script, the block's reference CDL and the kit version. So an edit of a
report, a bench or a diagnostic keeps the extraction, and an edit that moves one shape rebuilds it.
"""
from __future__ import annotations

import json
import os
import shutil
from pathlib import Path
from typing import Callable

from olswapdac.layoutlib.cell import BlockLayout
from olswapdac.tools import magic
from olswapdac.tools.errors import ToolError
from olswapdac.tools.files import build_dir, content_key

# floating nodes of an extraction (rppd bodies): a 1e14 ohm leak to ground, <1e-8 of any bench current
EXTRACTED_OPTIONS = ".option rshunt=1e14\n"


def layout_key(b: BlockLayout) -> str:
    """What decides the extraction of a built layout (the kit version is in content_key)."""
    cells = [*b.subcells, b.cell]
    return content_key(*(c.tcl(Path(f"{c.name}.gds")) for c in cells), magic.extract_script(b.cell.name), b.cdl)


def extract_layout(b: BlockLayout, run_dir: Path) -> dict:
    """Write a built layout's subcells and cell into run_dir (no Magic DRC) and extract it there
    (tools.magic.extract: C only and R+C netlists)."""
    for k, sub in enumerate(b.subcells):
        sub.write(run_dir, magic_drc=False, clean=k == 0)
    b.cell.write(run_dir, magic_drc=False, clean=not b.subcells)
    return magic.extract(b.cell.name, run_dir)


def extracted_netlist(name: str, build: Callable[[], BlockLayout], force: bool = False) -> Path:
    """build/<name>/pex/<cell>_pex_rc.spice of build(), rebuilt when its key changed or force."""
    d = build_dir(name, "pex")
    b = build()
    key = layout_key(b)
    stamp = d / f"{name}.key.json"
    st = json.loads(stamp.read_text()) if stamp.is_file() else {}
    net = d / st["netlist"] if st.get("netlist") else None
    if force or net is None or not net.is_file() or st.get("key") != key:
        # built in a private folder and moved into place: concurrent benches never read a partial file
        w = build_dir(name, "pex", f"work_{os.getpid()}")
        out = extract_layout(b, w)
        net = d / out["rc"].name
        os.replace(out["rc"], net)
        (w / "key.json").write_text(json.dumps({"key": key, "netlist": net.name}))
        os.replace(w / "key.json", stamp)
        shutil.rmtree(w, ignore_errors=True)
    if not net.is_file():
        raise ToolError(f"no extraction of {name} in {d}")
    return net
