"""docs/agreement.md and docs/agreement_scatter.png: `python -m olswapdac.model.agree_report --mc 20 --seed 7`.

Runs the agreement at typical and the two extreme corners (nominal timing and the stretched set), with the
model whole and with its timing term dropped, and writes the per-sample table (generated, not edited)."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from . import agree

CORNERS = [("mos_tt", 3.3, 27.0), ("mos_ss", 3.0, 85.0), ("mos_ff", 3.6, -40.0)]
DOCS = Path(__file__).resolve().parents[3] / "docs"


def _table(ev):
    lines = ["| set | sample | output | ratio err transistor | model | resolution | diff | +Q (diag.) | "
             "ripple transistor nA | model nA | diff |", "|" + "---|" * 11]
    by = {}
    for r in ev["rows"]:
        by.setdefault((r["set"], r["sample"], r["out"]), {})[r["q"]] = r
    f = lambda x: "unresolved" if x is None else f"{x:.1%}"
    for (s, n, o), d in by.items():
        e, p = d["ratio_error"], d.get("ripple_pp")
        lines.append(f"| {s} | {n} | {o} | {e['meas']:+.3e} | {e['model']:+.3e} | {e['res']:.1e} | {f(e['rel'])} | "
                     + ("" if e["diag"] is None else f"{e['diag']:+.3e}") + " | "
                     + (f"{p['meas'] * 1e9:.1f} | {p['model'] * 1e9:.1f} | {f(p['rel'])} |" if p else " | | |"))
    return lines


def _worst(ev, label, q):
    rs = [r["rel"] for r in ev["rows"] if r["set"] == label and r["q"] == q and r["rel"] is not None]
    return f"{max(rs):.1%}" if rs else "n/a"


def _glitch() -> str:
    from ..stage import sizing
    g = sizing.glitch_pp()
    return f"o1 {g['o1'] * 1e9:.1f} nA, o2 {g['o2'] * 1e9:.1f} nA"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--mc", type=int, default=20)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--jobs", type=int, default=0)
    a = ap.parse_args(argv)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    md = ["# Agreement: behavioural model vs transistor schematic (generated)", "",
          f"`python -m olswapdac.model.agree_report --mc {a.mc} --seed {a.seed}`; "
          "the same comparison as `olswapdac agree stage --view schematic`. Model inputs (element currents per "
          "phase, gate timings at mid-supply incl. overlaps) are read from each sample's transient inside the "
          "bench's averaging window; the compared figures are the bench's own on that window. Sets: *nominal* "
          "timing, and *stretched* (the bench's `stretch_widen`: phase 1 is 1.3 clock periods, one mirror device "
          "10 % wider; a fixed, not swept, stretch: the bench has no stretch knob). Ripple model: the 2-RC ladder "
          "from the bench's filter values. `+Q`: diagnostic only, the model also fed the measured excess "
          "transition charge (not counted). Limit: 20 % on any resolved comparison.", "",
          "| condition | nominal ratio err worst | nominal ripple worst | stretched ratio err worst | "
          "stretched ripple worst | unresolved samples | verdict | drop-timing: stretched ratio err worst | "
          "drop-timing verdict |", "|" + "---|" * 9]
    body, pts, rc_all, notes = [], [], 0, []
    for corner, vdd, temp in CORNERS:
        ns = argparse.Namespace(corner=corner, vdd=vdd, temp=temp, mc=a.mc, seed=a.seed, jobs=a.jobs,
                                view="schematic", drop_timing=False)
        got = agree.run(ns)
        if isinstance(got, int):
            return got
        sets, cond = got
        ev, evd = agree.evaluate(sets, False), agree.evaluate(sets, True)
        ok = lambda e: e["n_res"] > 0 and max(w["rel"] for w in e["worst"].values()) <= agree.LIMIT
        rc_all |= not ok(ev)
        name = f"{corner} {vdd:g} V {temp:g} C"
        md.append(f"| {name} | {_worst(ev, 'nominal', 'ratio_error')} | {_worst(ev, 'nominal', 'ripple_pp')} | "
                  f"{_worst(ev, 'stretched', 'ratio_error')} | {_worst(ev, 'stretched', 'ripple_pp')} | "
                  f"{len(ev['unresolved_samples'])} | {'PASS' if ok(ev) else 'FAIL'} | "
                  f"{_worst(evd, 'stretched', 'ratio_error')} | {'PASS' if ok(evd) else 'FAIL'} |")
        nq = [abs(r["diag"] - r["meas"]) / abs(r["meas"]) for r in ev["rows"]
              if r["q"] == "ratio_error" and r["set"] == "nominal" and r["rel"] is not None and r["diag"] is not None]
        fo = [abs(r["diag"] - r["model"]) / r["model"] for r in ev["rows"]
              if r["q"] == "ripple_pp" and r["diag"] is not None and r["model"] > 0]
        gap = {o: [r["meas"] - r["model"] for r in ev["rows"] if r["q"] == "ripple_pp" and r["set"] == "nominal"
                   and r["out"] == o] for o in ("o2", "o1a", "o1b")}
        notes.append(f"- {name}: nominal ratio error with the measured excess transition charge fed in (+Q) "
                     f"within {max(nq):.1%} of the transistor figure (worst of {len(nq)}); ripple, transistor "
                     "minus model, mean "
                     + ", ".join(f"{o} {np.mean(v) * 1e9:.1f} nA" for o, v in gap.items() if v)
                     + f"; ladder vs its first-order equivalent: worst {max(fo):.2%} apart" if nq and fo else
                     f"- {name}: no resolved nominal comparison")
        body += ["", f"## {name}", ""] + _table(ev)
        pts += [(corner, r["set"], r["meas"], r["model"]) for r in ev["rows"] if r["q"] == "ratio_error"]
    md += ["", "A drop-timing verdict of FAIL is the planted fault being caught. An unresolved sample has a "
           "comparison within 10 resolutions of zero (ratio error: the bench's convergence figure; ripple: "
           "the p-p change from the previous rotation period).", "", "Diagnostics (computed, not counted):"] \
        + notes + ["", f"Hand estimate of the interchange glitch at the output (stage.sizing.glitch_pp): "
                   f"{_glitch()}."] + body
    DOCS.mkdir(exist_ok=True)
    (DOCS / "agreement.md").write_text("\n".join(md) + "\n")
    fig, axs = plt.subplots(1, 2, figsize=(10, 4.5))
    for ax, label in zip(axs, ("nominal", "stretched")):
        for corner, mk in zip([c[0] for c in CORNERS], "os^"):
            xs = [p[2] for p in pts if p[0] == corner and p[1] == label]
            ys = [p[3] for p in pts if p[0] == corner and p[1] == label]
            ax.scatter(xs, ys, marker=mk, s=14, label=corner)
        lim = max([abs(p[2]) for p in pts if p[1] == label] + [abs(p[3]) for p in pts if p[1] == label] + [1e-12])
        ax.plot([-lim, lim], [-lim, lim], "k-", lw=0.6)
        ax.set_title(f"{label} timing")
        ax.set_xlabel("transistor ratio error")
        ax.set_ylabel("model ratio error")
        ax.legend(fontsize=7)
    fig.suptitle(f"model vs transistor ratio error, schematic view, mc {a.mc} seed {a.seed}")
    fig.tight_layout()
    fig.savefig(DOCS / "agreement_scatter.png", dpi=110)
    print((DOCS / "agreement.md").read_text()[:3000])
    return rc_all


if __name__ == "__main__":
    sys.exit(main())
