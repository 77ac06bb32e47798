"""Which parasitics of the extracted stage carry its ripple excess: the Magic R+C netlist of the stage
with chosen coupling capacitors moved to ground (each side keeps its total capacitance, only the
coupling between the two nets is removed), run through the unchanged stage bench on one sample, and
the table of coupling capacitance between the ripple-filter nets.

    .venv/bin/python -m olswapdac.blocks.stage.diagnostics.ripple_coupling [--corner mos_ff --vdd 3.6 --temp -40 --sample 3]
        [--variants base,filt,filtall]

Variants: base (the extraction as is), filt (coupling between two filter nets grounded), filtall
(every coupling of a filter net to a non-supply net grounded), casc (coupling of the switches'
common-source nodes to the filter nets grounded), allc (every coupling capacitor of the holder
grounded), noc (every parasitic capacitor of the holder removed), nocfilt (every parasitic capacitor
on a filter or common-source net removed), nocgate (every parasitic capacitor on a switch gate
line or gate-driver inner node removed); a+b applies both.  Filter nets: the slot nodes (n2, n1a, n1b), the
ladder nodes (the rppd segments of R1 and R2, x) and the outputs.  Diagnostic only (build/stage/,
never committed); prints markdown, opened by the stamp of its run (the command with its options and the
commit, tools.provenance) for a hand-written doc to quote.
"""
from __future__ import annotations

import argparse
import re
import sys
from collections import defaultdict

from olswapdac.blocks.stage import bench
from olswapdac.tools import provenance, spice
from olswapdac.tools.ngspice import parallel_map

HOLDER = "stage_rest"
SUPPLY = {"vss", "vdd", "0"}



def filter_nets(text: str) -> dict:
    """{net: role} of the ripple filters in the holder subcircuit, from the filter devices' names
    (XRXf<o>_RF<1|2>..., XCXf<o>_CF<1|2>) and the switches' slot side."""
    cards = spice.subckts(text)[HOLDER].body
    info = bench.extracted_probes(text)[3]
    out = {}
    for c in cards:
        name = c[0]
        m = re.match(r"XRXf(2|a|b)_RF(\d)", name)
        if m:
            nodes, _ = spice.xcall(c)
            for n in nodes:
                if n not in SUPPLY and "/" not in n:
                    out.setdefault(n, f"o{'2' if m.group(1) == '2' else '1' + m.group(1)} R{m.group(2)}")
    for o in ("o2", "o1a", "o1b"):
        out[o] = f"{o} out"
    out[info["nets"]["n2"]] = "n2 slot"
    for k, net in info["cascode"].items():
        out.setdefault(net, f"c{k} common source")
    return out


def coupling(text: str) -> list:
    """[(C, net a, net b)] of the holder subcircuit's coupling capacitors between non-supply nets."""
    acc = defaultdict(float)
    for c in spice.subckts(text)[HOLDER].body:
        if c[0][:1] in "Cc" and c[1] not in SUPPLY and c[2] not in SUPPLY:
            acc[tuple(sorted(c[1:3]))] += spice.value(c[3])
    return sorted(((v, a, b) for (a, b), v in acc.items()), key=lambda z: -z[0])


def gate_nets(text: str) -> set:
    """The switch gate lines g0..g3 and the gate drivers' inner nodes (the net an Xd<p>_PS/NS pair
    drives into the Xd<p>_PD/ND pair)."""
    info = bench.extracted_probes(text)[3]
    out = {info["nets"][f"g{p}"] for p in range(4)}
    cards = {c[0]: set(spice.xcall(c)[0]) - SUPPLY for c in spice.subckts(text)[HOLDER].body if c[0].startswith("XMXr_Xd")}
    for p in range(4):
        a = cards[f"XMXr_Xd{p}_NS"] & cards[f"XMXr_Xd{p}_ND"]
        out |= a
    return out


def variant(text: str, which: str) -> str:
    """The netlist with the selected capacitors changed; '+' joins variants (applied in turn)."""
    if "+" in which:
        for w in which.split("+"):
            text = variant(text, w)
        return text
    if which == "base":
        return text
    if which in ("vssr", "allr"):
        # the extracted wiring resistance of vss (or of every net) shorted: is the filters' ground return the path?
        out = []
        for ln in text.splitlines():
            f = ln.split()
            if f and f[0][:1] in "Rr" and len(f) >= 4 and (which == "allr" or (f[1].startswith("vss") and f[2].startswith("vss"))):
                ln = f"{f[0]} {f[1]} {f[2]} 1m"
            out.append(ln)
        return "\n".join(out) + "\n"
    fn = filter_nets(text)
    gates = gate_nets(text)
    casc = {n for n, r in fn.items() if "common source" in r}
    filt = {n for n in fn if n not in casc}

    def sel(a, b):
        if a in SUPPLY or b in SUPPLY or a == b:
            return False
        if which == "filt":
            return a in filt and b in filt
        if which == "filtall":
            return a in filt or b in filt
        if which == "casc":
            return (a in casc and b in filt) or (b in casc and a in filt)
        if which == "allc":
            return True
        raise ValueError(which)

    def drop(a, b):
        if which == "noc":
            return True
        if which == "nocfilt":
            return a in fn or b in fn
        if which == "nocgate":
            return a in gates or b in gates
        return False

    out, cur = [], None
    for ln in text.splitlines():
        f = ln.split()
        if f[:1] == [".subckt"]:
            cur = f[1]
        if cur == HOLDER and f and f[0][:1] in "Cc" and len(f) >= 4 and which in ("noc", "nocfilt", "nocgate"):
            if drop(f[1], f[2]):
                continue
        elif cur == HOLDER and f and f[0][:1] in "Cc" and len(f) >= 4 and sel(f[1], f[2]):
            out += [f"{f[0]}_ga {f[1]} vss {f[3]}", f"{f[0]}_gb {f[2]} vss {f[3]}"]
            continue
        out.append(ln)
    return "\n".join(out) + "\n"


_VARIANT = "base"
_orig_stage = bench.extracted_stage


def _stage() -> str:
    return variant(_orig_stage(), _VARIANT)


def _run(job: dict):
    global _VARIANT
    _VARIANT = job.pop("variant")
    bench.extracted_stage = _stage
    return bench.run_one(job)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corner", default="mos_ff")
    ap.add_argument("--vdd", type=float, default=3.6)
    ap.add_argument("--temp", type=float, default=-40.0)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--sample", type=int, default=3)
    ap.add_argument("--variants", default="base,filt,filtall")
    ap.add_argument("--jobs", type=int, default=3)
    a = ap.parse_args(argv)
    print(provenance.stamp(f"python -m olswapdac.blocks.stage.diagnostics.ripple_coupling --corner {a.corner} "
                           f"--vdd {a.vdd:g} --temp {a.temp:g} --seed {a.seed} --sample {a.sample} "
                           f"--variants {a.variants}"), end="\n\n", flush=True)
    text = _orig_stage()
    fn = filter_nets(text)
    print("| coupling C | net | role | net | role |\n|---|---|---|---|---|")
    for v, x, y in coupling(text):
        if (x in fn or y in fn) and v >= 2e-15:
            print(f"| {v * 1e15:.1f} fF | `{x}` | {fn.get(x, '-')} | `{y}` | {fn.get(y, '-')} |")
    vs = a.variants.split(",")
    jobs = [dict(corner=a.corner, vdd=a.vdd, temp=a.temp, seed=a.seed, sample=a.sample, mc=4, rotation=True,
                 periods=1, reltol=bench.RELTOL, view="extracted", label=f"_diag{v}", variant=v)
            for v in vs]
    res = parallel_map(_run, jobs, workers=a.jobs, progress="stage ripple_coupling")
    print(f"\n{a.corner} {a.vdd:g} V {a.temp:g} C sample {a.sample}, extracted view variants:\n")
    print("| variant | ripple o2 | o1a | o1b | overlap ns (4 edges) |\n|---|---|---|---|---|")
    for v, m in zip(vs, res):
        r = m.ripple_pp
        print(f"| {v} | {r['o2'] * 1e9:.1f} nA | {r['o1a'] * 1e9:.1f} nA | {r['o1b'] * 1e9:.1f} nA | "
              + " ".join(f"{-x * 1e9:.2f}" for x in m.transition_durations) + " |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
