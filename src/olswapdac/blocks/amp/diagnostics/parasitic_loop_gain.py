"""Which layout parasitics cost the amplifier its loop gain: the Magic extraction of the amp layout
split into views (C only, R+C, C only with the capacitance of chosen nets removed), each run through
the unchanged loop-gain bench at typical, and a table of the extracted capacitance per net.

    .venv/bin/python -m olswapdac.blocks.amp.diagnostics.parasitic_loop_gain [--strip inn,fb x,y ...]

Diagnostic only (build/amp/parasitic_loop_gain/, never committed); prints markdown, opened by the stamp of
its run (the command with its options and the commit, tools.provenance) for a hand-written doc to quote.
"""
from __future__ import annotations

import argparse
import shlex
import sys
from collections import defaultdict
from dataclasses import replace

from olswapdac.blocks.amp import bench, layout
from olswapdac.flow.extraction import EXTRACTED_OPTIONS, extract_layout
from olswapdac.tools import provenance, spice
from olswapdac.tools.files import build_dir
from olswapdac.tools.spice import net_of

SUB = "amp_classab"



def caps_per_net(text: str) -> dict:
    """{net: total extracted capacitance (F)} at the top of amp_classab: its own C lines plus the C lines
    inside the device cells, carried to the nets their ports connect to (a cap between two nets counts
    on both)."""
    subs = spice.subckts(text)
    tot: dict = defaultdict(float)

    def walk(name: str, netmap: dict):
        for f in subs[name].body:
            if f[0][:1] in "Cc":
                a, b = (netmap.get(n, None) for n in f[1:3])
                v = spice.value(f[3])
                for n in (a, b):
                    if n is not None:
                        tot[n] += v
            elif f[0][:1] in "Xx" and spice.xcall(f)[1] in subs:
                # the layout's own cells (a kit device's X line names the kit subcircuit: not in subs)
                nodes, cell = spice.xcall(f)
                walk(cell, {p: netmap.get(n) for p, n in zip(subs[cell].pins, nodes)})

    body = subs[SUB].body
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
    """{'c': text, 'rc': text} of a fresh extraction of the amp layout."""
    out = extract_layout(layout.build(), build_dir("amp", "parasitic_loop_gain"))
    return {"c": out["c"].read_text(), "rc": out["rc"].read_text()}


def loop(text: str | None, cond=None) -> dict:
    """GBW and PM of the loop-gain bench with the amplifier subcircuit text (None: schematic)."""
    c = cond or bench.TYPICAL
    if text is None:
        return bench.loopgain(c, plot=False)
    saved = bench.extracted_lines
    bench.extracted_lines = lambda: EXTRACTED_OPTIONS + text
    try:
        return bench.loopgain(replace(c, model="extracted"), plot=False)
    finally:
        bench.extracted_lines = saved


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--strip", nargs="*", default=["inn,fb", "x,y,z1,z2", "out", "d1,tail"],
                    help="comma-separated net groups whose top-level C lines are removed, one view each")
    ap.add_argument("--top", type=int, default=16, help="rows of the capacitance table")
    a = ap.parse_args(argv)
    print(provenance.stamp("python -m olswapdac.blocks.amp.diagnostics.parasitic_loop_gain --strip "
                           + shlex.join(a.strip) + f" --top {a.top}"), end="\n\n", flush=True)
    v = extract_views()
    if spice.subckt_pins(v["c"], SUB) != ["inn", "fb", "inp", "out", "vdd", "vss", "iref"]:
        raise SystemExit(f"extracted pin order {spice.subckt_pins(v['c'], SUB)} is not the template's")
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
