"""Which layout parasitics cost the amplifier its loop gain: the Magic extraction of the amp layout
split into views (C only, R+C, C only with the capacitance of chosen nets removed), each run through
the unchanged loop-gain bench at typical, and a table of the extracted capacitance per net.

    .venv/bin/python -m olswapdac.layout.pexdiag_amp [--strip inn,fb x,y ...]

Diagnostic only (build/amp/pexdiag/, never committed); prints markdown.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from ..common.ngspice import spice_value
from ..common.pdk import build_dir

SUB = "amp_classab"



def _subckts(text: str) -> dict:
    subs, cur = {}, None
    for ln in text.splitlines():
        f = ln.split()
        if not f:
            continue
        if f[0].lower() == ".subckt":
            cur = f[1]
            subs[cur] = (f[2:], [])
        elif f[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur][1].append(f)
    return subs


def net_of(node: str) -> str:
    """Top-level net of an extracted node: R+C splits a net into net.n<k> pieces."""
    return node.split(".n")[0] if re.search(r"\.n\d+$", node) else node


def caps_per_net(text: str) -> dict:
    """{net: total extracted capacitance (F)} at the top of amp_classab: its own C lines plus the C lines
    inside the device cells, carried to the nets their ports connect to (a cap between two nets counts
    on both)."""
    subs = _subckts(text)
    tot: dict = defaultdict(float)

    def walk(name: str, netmap: dict):
        pins, body = subs[name]
        for f in body:
            if f[0][:1] in "Cc":
                a, b = (netmap.get(n, None) for n in f[1:3])
                v = spice_value(f[3])
                for n in (a, b):
                    if n is not None:
                        tot[n] += v
            elif f[0][:1] in "Xx" and f[-1] in subs:
                # X<name> nodes... subckt  (kit device lines end with parameters: not in subs)
                inner = subs[f[-1]][0]
                walk(f[-1], {p: netmap.get(n) for p, n in zip(inner, f[1:1 + len(inner)])})

    top_pins, body = subs[SUB]
    nets = {n for f in body for n in f[1:] if "=" not in n}
    walk(SUB, {n: net_of(n) for n in nets} | {"sub": "vss"})
    return dict(tot)


def strip_caps(text: str, nets: set[str]) -> str:
    """The netlist with every top-level C line touching one of nets removed (C only view); "*" in nets removes all of them, "**" every C line, also those inside the device cells."""
    out, cur = [], None
    for ln in text.splitlines():
        f = ln.split()
        if f and f[0].lower() == ".subckt":
            cur = f[1]
        if f and f[0][:1] in "Cc" and "**" in nets:
            continue
        if cur == SUB and f and f[0][:1] in "Cc" and ("*" in nets or {net_of(f[1]), net_of(f[2])} & nets):
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


def extract_views() -> dict:
    """{'c': text, 'rc': text} of a fresh extraction of the fault-free amp layout."""
    from . import flow
    from .magic import extract
    w = build_dir("amp", "pexdiag")
    b = flow.BUILDERS["amp"]("none")
    for k, sub in enumerate(b.subcells):
        sub.write(w, magic_drc=False, clean=k == 0)
    b.cell.write(w, magic_drc=False, clean=not b.subcells)
    out = extract(b.cell.name, w)
    return {"c": out["c"].read_text(), "rc": out["rc"].read_text()}


def loop(text: str | None, cond=None) -> dict:
    """GBW and PM of the loop-gain bench with the amplifier subcircuit text (None: schematic)."""
    from dataclasses import replace
    from ..amp import bench
    from . import pex
    c = cond or bench.TYPICAL
    if text is None:
        return bench.loopgain(c, plot=False)
    saved = pex.amp_extracted_lines
    pex.amp_extracted_lines = lambda fault="none": pex.EXTRACTED_OPTIONS + text
    try:
        return bench.loopgain(replace(c, model="extracted"), plot=False)
    finally:
        pex.amp_extracted_lines = saved


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--strip", nargs="*", default=["inn,fb", "x,y,z1,z2", "out", "d1,tail"],
                    help="comma-separated net groups whose top-level C lines are removed, one view each")
    ap.add_argument("--top", type=int, default=16, help="rows of the capacitance table")
    a = ap.parse_args(argv)
    v = extract_views()
    from .pex import subckt_pins
    if subckt_pins(v["c"], SUB) != ["inn", "fb", "inp", "out", "vdd", "vss", "iref"]:
        raise SystemExit(f"extracted pin order {subckt_pins(v['c'], SUB)} is not the template's")
    cn = caps_per_net(v["c"])
    print("| net | extracted C (C-only view) |\n|---|---|")
    for n, c in sorted(cn.items(), key=lambda kv: -kv[1])[:a.top]:
        print(f"| {n} | {c*1e15:.0f} fF |")
    print("\n| view | GBW | PM |\n|---|---|---|")
    rows = [("schematic", None), ("C only", v["c"]), ("R+C", v["rc"])]
    rows += [(f"C only without C on {g}", strip_caps(v["c"], set(g.split(",")))) for g in a.strip]
    for name, t in rows:
        r = loop(t)
        print(f"| {name} | {r['gbw']/1e6:.2f} MHz | {r['pm']:.1f} deg |", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
