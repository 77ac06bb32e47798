"""Post-layout view of the divider stage: the bench on the schematic and on the Magic R+C extraction of
the layout, same seeds, typical and the two extremes of the stage datasheet, held against its limits.

    .venv/bin/python -m olswapdac.blocks.stage.postlayout --mc 4 --seed 7 [--periods 2] [--out docs/postlayout_stage.md]

Writes the generated report (numbers from this run only), opened by the stamp of its run (the command with
its options and the commit it ran on, tools.provenance), and returns 1 if any extracted figure misses.
"""
from __future__ import annotations

import argparse
import sys
import time
from collections import Counter
from pathlib import Path

import numpy as np

from olswapdac.blocks.stage import bench
from olswapdac.flow import open_figures, spec
from olswapdac.tools import provenance, spice
from olswapdac.tools.files import repo_root
from olswapdac.tools.ngspice import parallel_map

VIEWS = ("schematic", "extracted")


def conditions() -> list[tuple[str, float, float]]:
    return spec.typical_and_extremes("stage")


def dangling_nodes(text: str) -> dict:
    """Per subcircuit of the extracted netlist: internal nodes that touch one device terminal only
    (no parasitic R, no other device, not a pin). Capacitors do not count: they carry no DC."""
    out = {}
    for name, sub in spice.subckts(text).items():
        pins, cards = sub.pins, sub.body
        ux, ur = Counter(), Counter()
        for c in cards:
            if c[0][:1].upper() == "X":
                ux.update(set(spice.xcall(c)[0]))
            elif c[0][:1].upper() == "R":
                ur.update(set(c[1:3]))
        # body nodes of the kit device cells (a_..., w_..., inst/a_...) have no wire by design
        bad = sorted(n for n, k in ux.items() if k == 1 and not ur[n] and n not in pins and "/" not in n
                     and not n.startswith(("a_", "w_")) and name.startswith("stage"))
        if bad:
            out[name] = bad
    return out


def measure(mc: int, seed: int, periods: int, conds=None, views=VIEWS, jobs: int | None = None,
            label: str = "") -> dict:
    """{(view, cond): [StageMeasurement]} for every condition and view, one process pool."""
    conds = conds or conditions()
    if "extracted" in views:
        bench.extracted_stage()          # build the extraction once, before the workers start
    items, keys = plan(mc, seed, periods, conds, views, label)
    res = parallel_map(bench.run_one, items, workers=jobs, progress="post-layout stage")
    out = {}
    for k, m in zip(keys, res):
        out.setdefault(k, []).append(m)
    return out


def plan(mc: int, seed: int, periods: int, conds=None, views=VIEWS, label: str = "") -> tuple[list, list]:
    """The bench jobs of a post-layout run and their (view, condition) keys (label: own run folders)."""
    items, keys = [], []
    for v in views:
        for cond in conds or conditions():
            for i in range(max(mc, 1)):
                items.append(dict(corner=cond[0], vdd=cond[1], temp=cond[2], seed=seed, sample=i, mc=mc,
                                  rotation=True, periods=periods, reltol=bench.RELTOL, view=v, label=label))
                keys.append((v, cond))
    return items, keys


def collect(mc: int, seed: int, periods: int) -> tuple[dict, list]:
    """The measurements a previous run left in the jobs' folders, where that run's deck is the one this
    checkout would run (bench.reusable); the other jobs listed as missing."""
    out, missing = {}, []
    for job, k in zip(*plan(mc, seed, periods)):
        m = bench.reusable(job)
        if m is not None:
            out.setdefault(k, []).append(m)
        else:
            missing.append(f"{k[0]} {k[1][0]} {k[1][1]:g} V {k[1][2]:g} C sample {job['sample']}")
    return out, missing


MODULE = "python -m olswapdac.blocks.stage.postlayout"


def command(mc: int, seed: int, periods: int, collected: bool = False) -> str:
    """The command that writes the report with these options (every option that moves a figure; not --jobs
    or --out)."""
    return f"{MODULE} --mc {mc} --seed {seed} --periods {periods}" + (" --collect" if collected else "")


def figures(ms: list) -> dict:
    er = np.array([bench.worst(m, "ratio_error") for m in ms])
    rp = np.array([bench.worst(m, "ripple_pp") for m in ms])
    el = np.array([np.nanmean(m.element_currents) for m in ms])
    tf = np.array([m.transfer_error for m in ms])
    return {"err_worst": float(er.max()), "err_mean": float(er.mean()), "rip_worst": float(rp.max()),
            "tf_worst": float(bench.worst_signed(ms, "transfer_error")), "tf_mean": float(tf.mean()),
            "rip_mean": float(rp.mean()), "el_mean": float(el.mean()),
            "one_hot": all(m.extra.get("one_hot") for m in ms),
            "phase": float(np.nanmean([np.nanmean(m.phase_durations) for m in ms])),
            "wall": float(np.mean([m.extra["wall_s"] for m in ms]))}


def extracted_ok(res: dict) -> bool:
    """Some extracted figure was measured, every extracted figure passes or is a listed miss, and no listed
    figure passes (a run without the extracted view proves nothing: it fails)."""
    return open_figures.held(c for v, _, cs in checks(res) if v == "extracted" for c in cs)


def checks(res: dict) -> list:
    """The datasheet checks of every (view, condition)."""
    out = []
    for (v, cond), ms in res.items():
        c = f"{cond[0]} {cond[1]:g} V {cond[2]:g} C {v}"
        out.append((v, cond, bench.checks(ms, c)))
    return out


def report(res: dict, mc: int, seed: int, periods: int, seconds: float, missing=(), collected=False,
           stamp: str | None = None) -> str:
    """The report; stamp: the run's provenance line (default: taken now, for the command these options give)."""
    conds = list(dict.fromkeys(c for _, c in res))
    net = bench.extracted_netlist()
    text = net.read_text()
    nR = sum(1 for ln in text.splitlines() if ln[:1] in "Rr")
    nC = sum(1 for ln in text.splitlines() if ln[:1] in "Cc")
    nX = sum(1 for ln in text.splitlines() if ln[:1] in "Xx")
    dang = dangling_nodes(text)
    r_err, r_rip = spec.row("stage", "ratio_error_rotated"), spec.row("stage", "ripple_msb")
    r_tf = spec.row("stage", "transfer_error")
    stamp = stamp or provenance.stamp(command(mc, seed, periods, collected))
    L = ["# Post-layout stage: schematic beside extracted", "",
         stamp, "",
         ("Read from the bench's measurement.json files of that run's samples" if collected
          else f"Run time {seconds:.0f} s") + "; generated, do not edit by hand.", "",
         *([f"Not finished when the report was written (left out): {'; '.join(missing)}.", ""] if missing else []),
         f"Extracted view: Magic R+C extraction of the whole stage layout (the layout flow's builder and "
         f"`extract`), {nX} X-calls, {nR} R, {nC} C, kit devices simulated with the kit models and the "
         f"same `*_mismatch` sections (per-instance draws), deck option `{bench.EXTRACTED_OPTIONS.strip()}`. "
         f"Same seeds in both views (sample seed = seed*1000 + sample + 1); each view's devices draw their "
         f"own mismatch, so the samples are not device-for-device the same draw.", "",
         f"Limits (the datasheet, blocks/stage/spec.yaml): ratio error |x| <= {r_err['max']:.3g}; ripple <= "
         f"{spec.eng(r_rip['max'], 'A')}; current transfer |x| <= {r_tf['max']:.3g}"
         + (" (derived by the project, the reason in spec.yaml)" if r_tf.get("reason") else "")
         + ". OPEN: a miss on docs/open_figures.yaml.", "",
         "| condition | view | worst \\|ratio err\\| | mean | check | worst ripple | mean | check | "
         "worst transfer | mean | check | mean element I | one-hot | sim s/sample |",
         "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    verdict = {"pass": "PASS", "fail": "FAIL", "open": "OPEN", "stale": "STALE", "report": "report"}
    chk = {(v, c): cs for v, c, cs in checks(res)}
    for cond in conds:
        for v in VIEWS:
            if (v, cond) not in res:
                continue
            f = figures(res[(v, cond)])
            cs = {c.rid: c for c in chk[(v, cond)]}
            L.append(f"| {cond[0]} {cond[1]:g} V {cond[2]:g} C | {v} | {f['err_worst']:.3g} | {f['err_mean']:.3g} | "
                     f"{verdict[cs['ratio_error_rotated'].status]} | {spec.eng(f['rip_worst'], 'A')} | "
                     f"{spec.eng(f['rip_mean'], 'A')} | {verdict[cs['ripple_msb'].status]} | "
                     f"{f['tf_worst']:+.3g} | {f['tf_mean']:+.3g} | {verdict[cs['transfer_error'].status]} | "
                     f"{spec.eng(f['el_mean'], 'A')} | {'yes' if f['one_hot'] else 'NO'} | {f['wall']:.0f} |")
    ext_ok = extracted_ok(res)
    n_open = sum(c.status == "open" for v, _, cs in checks(res) for c in cs)
    L += ["", f"Extracted view against the datasheet: **{'PASS' if ext_ok else 'FAIL'}**"
          + (f" ({n_open} figure(s) miss and are on the open list, docs/open_figures.yaml)." if n_open else "."), ""]
    if dang:
        L += ["Connectivity of the extraction: internal nodes that reach one device terminal only "
              "(no wire, no second device; an open end):", ""]
        for name, nodes in dang.items():
            L.append(f"- `{name}`: {len(nodes)}: " + ", ".join(f"`{n}`" for n in nodes[:12])
                     + (" ..." if len(nodes) > 12 else ""))
        L += ["", "An open end in the current path (for example the bottom of a degeneration chain of the "
              "mirror quad) leaves that branch without DC current in the extracted view; the element "
              "currents above show it. The layout flow's KLayout LVS of the stage is reported to match; if it "
              "does on this layout, Magic and KLayout see these connections differently. Either way it is a "
              "layout-flow matter, not a simulator one: the bench does not patch the extracted netlist."]
    else:
        L += ["Connectivity of the extraction: no internal node reaches only one device terminal."]
    L += ["", "Where the extracted ripple comes from (parasitic variants of the netlist, hand-written): "
          "docs/postlayout_stage_diagnosis.md."]
    return "\n".join(L) + "\n"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--mc", type=int, default=4)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--periods", type=int, default=bench.DEFAULT_PERIODS)
    ap.add_argument("--jobs", type=int, default=0)
    ap.add_argument("--collect", action="store_true",
                    help="report the measurements a previous run left in build/stage instead of running")
    ap.add_argument("--out", default=str(repo_root() / "docs" / "postlayout_stage.md"))
    a = ap.parse_args(argv)
    # taken before the run: the code that runs is the tree's now; a tree git cannot name stops here
    stamp = provenance.stamp(command(a.mc, a.seed, a.periods, a.collect))
    t0 = time.time()
    missing = []
    if a.collect:
        res, missing = collect(a.mc, a.seed, a.periods)
    else:
        res = measure(a.mc, a.seed, a.periods, jobs=a.jobs or None)
    txt = report(res, a.mc, a.seed, a.periods, time.time() - t0, missing, a.collect, stamp)
    Path(a.out).write_text(txt)
    print(txt)
    return 0 if extracted_ok(res) else 1


if __name__ == "__main__":
    sys.exit(main())
