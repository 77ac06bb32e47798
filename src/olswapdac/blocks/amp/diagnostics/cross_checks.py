"""The amplifier's cross-checks that no datasheet bench prints, as markdown tables for docs/amp.md:

- slew: settling read three ways at typical and the extremes: the bench's last exit from the band, the
  exponential fit of the error envelope's tail (bench.settle_tail_fit), and the hand estimate from
  measured slew and a single pole (bench.slew_single_pole, GBW at zero DAC current);
- steps: the settling bench at its own step and tolerance and 10x finer and 100x tighter (0.05 ns,
  reltol 1e-6), with the design's Miller capacitance and with it halved (the Miller-capacitance sweep's
  design variant k = 0.5, miller_cap_sweep.variant),
  and the peak overshoot of each step;
- vamodel: the Verilog-A model (amp.va, parameters from the transistor circuit's operating point)
  against the transistor circuit: loop gain at zero DAC current and settling;
- system: the rotated divider stage's 2I output into the amplifier (bench.system).

    .venv/bin/python -m olswapdac.blocks.amp.diagnostics.cross_checks [--what slew,steps,vamodel,system]

Prints the stamp of its run (the command with its options and the commit, tools.provenance) and one table
per check; writes nothing into docs/.
"""
from __future__ import annotations

import argparse
import sys
from dataclasses import replace

import numpy as np

from olswapdac.blocks.amp import bench
from olswapdac.blocks.amp.diagnostics.miller_cap_sweep import variant
from olswapdac.tools import provenance

WHAT = ("slew", "steps", "vamodel", "system")


def _three():
    return (bench.TYPICAL,) + tuple(bench.EXTREMES)


def overshoot(res: dict) -> tuple[float, float]:
    """Peak overshoot of the rising and the falling step beyond the final value, in % of the step."""
    t, v, step = res["t"], res["v"], res["step"]
    out = []
    for sign, (ts, te, vf) in zip((1, -1), res["edges"]):
        m = (t >= ts) & (t <= te)
        out.append(float(max(0.0, np.max(sign * (v[m] - vf))) / step * 100))
    return out[0], out[1]


def slew() -> list[str]:
    L = ["| condition | settling rise / fall (bench) | tail fit rise / fall | tail time constant rise / fall | "
         "hand: slew + single pole | slew rate rise / fall | tau |", "|---|---|---|---|---|---|---|"]
    for c in _three():
        s = bench.settle(c, plot=False)
        x = bench.settle_tail_fit(s)
        h = bench.slew_single_pole(s, bench.loopgain(c, plot=False)["gbw"])
        L.append(f"| {c.text()} | {s['t_rise'] * 1e9:.1f} / {s['t_fall'] * 1e9:.1f} ns | "
                 f"{x['rise'] * 1e9:.1f} / {x['fall'] * 1e9:.1f} ns | {x['tau_rise'] * 1e9:.1f} / "
                 f"{x['tau_fall'] * 1e9:.1f} ns | {h['settling'] * 1e9:.0f} ns | {h['sr_rise'] / 1e6:.0f} / "
                 f"{h['sr_fall'] / 1e6:.0f} V/us | {h['tau'] * 1e9:.1f} ns |")
    return L


def steps() -> list[str]:
    conds = _three() + (bench.Cond("mos_sf"), bench.Cond("mos_fs"))
    L = ["| condition | Miller capacitance | settling rise / fall, 0.5 ns, reltol 1e-4 | "
         "0.05 ns, reltol 1e-6 | overshoot rise / fall |", "|---|---|---|---|---|"]
    for c in conds:
        for k in (1.0, 0.5):
            ck = variant(c, k)
            a = bench.settle(ck, plot=False)
            b = bench.settle(ck, plot=False, tstep=0.05e-9, reltol=1e-6)
            o = overshoot(a)
            cc = "C_C" if k == 1.0 else f"{k:g} C_C"
            L.append(f"| {c.text()} | {cc} | {a['t_rise'] * 1e9:.1f} / {a['t_fall'] * 1e9:.1f} ns | "
                     f"{b['t_rise'] * 1e9:.1f} / {b['t_fall'] * 1e9:.1f} ns | {o[0]:.2f} / {o[1]:.1f} % |")
    return L


def vamodel() -> list[str]:
    from olswapdac.blocks.amp import verilog_a_model  # noqa: F401  (registers the "va" view with the bench)
    L = ["| condition | GBW transistor / model | phase margin | settling 0.024 % |", "|---|---|---|---|"]
    for c in _three():
        va = replace(c, model="va")
        tl, vl = bench.loopgain(c, plot=False), bench.loopgain(va, plot=False)
        ts, vs = bench.settle(c, plot=False), bench.settle(va, plot=False)
        L.append(f"| {c.text()} | {tl['gbw'] / 1e6:.1f} / {vl['gbw'] / 1e6:.1f} MHz | {tl['pm']:.1f} / "
                 f"{vl['pm']:.1f} deg | {ts['settling'] * 1e9:.1f} / {vs['settling'] * 1e9:.1f} ns |")
    return L


def system() -> list[str]:
    L = ["| condition | periods averaged | I(o2) | RF chord (swing bench) | averaged out | "
         "(out - inn) vs abs(I) x RF | output ripple p-p |", "|---|---|---|---|---|---|---|"]
    for c, n in [(bench.TYPICAL, 2)] + [(c, 1) for c in _three()]:
        r = bench.system(c, periods=n)
        L.append(f"| {c.text()} | {n} | {r['i_o2'] * 1e6:.2f} uA | {r['rt']:.1f} Ohm | {r['out_avg']:.4f} V | "
                 f"{r['rel']:.1e} | {r['ripple_pp'] * 1e6:.1f} uV |")
    return L


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--what", default=",".join(WHAT), help="comma-separated, of " + ", ".join(WHAT))
    a = ap.parse_args(argv)
    what = a.what.split(",")
    bad = [w for w in what if w not in WHAT]
    if bad:
        ap.error(f"unknown check(s) {', '.join(bad)}; known: {', '.join(WHAT)}")
    # taken before the run: the code that runs is the tree's now; a tree git cannot name stops here
    print(provenance.stamp(f"python -m olswapdac.blocks.amp.diagnostics.cross_checks --what {','.join(what)}"),
          flush=True)
    fns = {"slew": slew, "steps": steps, "vamodel": vamodel, "system": system}
    for w in what:
        print(f"\n{w}:\n\n" + "\n".join(fns[w]()), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
