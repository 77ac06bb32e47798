"""A block's Magic R+C extraction for the post-layout benches, built by the layout flow's own builder
and extract() into build/<block>/pex/ (never committed), rebuilt when the layout code, the block's
reference CDL or the kit changed (kept beside it with a hash of the code and the kit version), or when
force is set."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

from ..common.pdk import ToolError, build_dir, content_key

# floating nodes of an extraction (rppd bodies): a 1e14 ohm leak to ground, <1e-8 of any bench current
EXTRACTED_OPTIONS = ".option rshunt=1e14\n"


def subckt_pins(text: str, name: str = "stage") -> list[str]:
    """Pin list of `.subckt name` in a SPICE text (continuation lines joined)."""
    lines = text.splitlines()
    for i, ln in enumerate(lines):
        tok = ln.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1] == name:
            pins = tok[2:]
            for nx in lines[i + 1:]:
                if not nx.startswith("+"):
                    break
                pins += nx[1:].split()
            return [p for p in pins if "=" not in p]
    raise ToolError(f"no .subckt {name} in the netlist")


def extracted_netlist(block: str, ref_cdl: str, force: bool = False) -> Path:
    """build/<block>/pex/<cell>_pex_rc.spice of flow.BUILDERS[block]('none')."""
    from . import flow
    from .magic import extract
    d = build_dir(block, "pex")
    ref = d / f"{block}.ref.cdl"
    src = sorted(Path(flow.__file__).parent.glob("*.py"))
    key = "* layout code and kit " + content_key(*(f.read_text() for f in src)) + "\n"
    cdl = key + ref_cdl
    stamp = d / f"{block}.netlist_name"
    net = d / stamp.read_text().strip() if stamp.is_file() else None
    if force or net is None or not net.is_file() or not ref.is_file() or ref.read_text() != cdl:
        # built in a private folder and moved into place: concurrent benches never read a partial file
        w = build_dir(block, "pex", f"work_{os.getpid()}")
        b = flow.BUILDERS[block]("none")
        for k, sub in enumerate(b.subcells):
            sub.write(w, magic_drc=False, clean=k == 0)
        b.cell.write(w, magic_drc=False, clean=not b.subcells)
        out = extract(b.cell.name, w)
        net = d / out["rc"].name
        os.replace(out["rc"], net)
        (w / "name").write_text(net.name)
        os.replace(w / "name", stamp)
        (w / "ref.cdl").write_text(cdl)
        os.replace(w / "ref.cdl", ref)
        shutil.rmtree(w, ignore_errors=True)
    if not net.is_file():
        raise ToolError(f"no extraction of {block} in {d}")
    return net


def amp_extracted_lines(fault: str = "none") -> str:
    """The amplifier's extracted subcircuit (amp_classab, pins checked against the schematic's) and the
    deck option it needs, for the amp benches' extracted view (amp.bench.Cond(model="extracted"))."""
    if fault != "none":
        raise ValueError("the extracted view exists for the fault-free layout only")
    from ..amp.bench import subckt
    sch = subckt(cdl=True)
    net = extracted_netlist("amp", sch)
    text = net.read_text()
    if subckt_pins(text, "amp_classab") != subckt_pins(sch, "amp_classab"):
        raise ToolError(f"extracted amp pins {subckt_pins(text, 'amp_classab')} differ from the schematic's ({net})")
    return EXTRACTED_OPTIONS + text
