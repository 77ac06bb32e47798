"""Post-layout view of the amplifier: its loop-gain, settling and fft benches (amp.bench, unchanged
but for the view) on the schematic and on the Magic R+C extraction of the layout, held against the
datasheet and the open list (docs/open_figures.yaml; an extracted miss is listed with view: extracted).
The loop gain (gbw, phase_margin: the worst over the output range, DAC current 0, 0.5, 1 mA) at every
loop-gain condition of amp/spec.yaml; settling and THD at typical and the two extremes.

    .venv/bin/python -m olswapdac.blocks.amp.postlayout [--jobs 3] [--out docs/postlayout_amp.md]

Writes the generated report (numbers from this run only), opened by the stamp of its run (the command and
the commit it ran on, tools.provenance); exits 1 if any figure of either view fails (a miss not on the open
list) or is stale (listed but passing).
"""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import replace
from pathlib import Path

from olswapdac.blocks.amp import bench
from olswapdac.flow import open_figures, spec
from olswapdac.tools import provenance
from olswapdac.tools.files import repo_root

VIEWS = {"schematic": "transistor", "extracted": "extracted"}
BENCHES = ("loopgain", "settle", "fft")
ROWS = ("gbw", "phase_margin", "settling", "thd")
# the command that writes the report (its only options, --jobs and --out, move no figure)
COMMAND = "python -m olswapdac.blocks.amp.postlayout"


def conditions():
    return (bench.TYPICAL,) + tuple(bench.EXTREMES)


def loop_conditions():
    return tuple(bench.LOOPGAIN_CONDS)


def measure(conds=None, views=tuple(VIEWS), jobs: int | None = None, loop_conds=None,
            points: dict | None = None) -> dict:
    """{(view, cond): {row id: Check}}: the loop gain over the output range at every loop-gain
    condition (loop_conds; default: amp/spec.yaml's, or conds when conds is given), settling and THD at
    conds (default typical and the extremes), each on every view. points, if given, receives the loop
    figures at each point of the output range: {(view, cond, DAC current): figures}."""
    if "extracted" in views:
        bench.extracted_lines()        # build the extraction once, before the workers start
    if loop_conds is None:
        loop_conds = conds if conds is not None else loop_conditions()
    conds = conds or conditions()
    lconds = [replace(c, model=VIEWS[v]) for v in views for c in loop_conds]
    pts = bench.loop_points(lconds, jobs=jobs)
    items = [(replace(c, model=VIEWS[v]), w) for v in views for c in conds for w in BENCHES if w != "loopgain"]
    res = bench.measure_many(items, jobs=jobs, progress="post-layout amp")
    out: dict = {}

    def key(c):
        return next(k for k, m in VIEWS.items() if m == c.model), replace(c, model="transistor")
    for c in lconds:
        cp = {i: pts[(c, i)] for i in bench.LOOP_CURRENTS}
        if points is not None:
            points.update({(*key(c), i): f for i, f in cp.items()})
        for ch in bench.loop_checks(c, cp):
            out.setdefault(key(c), {})[ch.rid] = ch
    for (c, _), checks in zip(items, res):
        for ch in checks:
            out.setdefault(key(c), {})[ch.rid] = ch
    return out


def failures(res: dict) -> list:
    """Checks of either view that fail the run: a miss not on the open list, or a listed figure that passes."""
    return open_figures.failing(ch for chk in res.values() for ch in chk.values())


def extracted_ok(res: dict) -> bool:
    """Some extracted figure was measured, each passes or is a listed miss, and no listed one passes (a
    run without the extracted view proves nothing: it fails)."""
    return open_figures.held(ch for (v, _), chk in res.items() if v == "extracted" for ch in chk.values())


def report(res: dict, seconds: float, info: str = "", points: dict | None = None, stamp: str | None = None) -> str:
    """The report; stamp: the run's provenance line (default: taken now)."""
    L = ["# Post-layout amplifier: schematic beside extracted", "",
         stamp or provenance.stamp(COMMAND), "",
         "The benches of `olswapdac amp bench loopgain|settle|fft` with the amplifier subcircuit taken from the "
         "schematic template or from the Magic R+C extraction of the layout; generated, do not edit by hand.", ""]
    if info:
        L += [info, ""]
    L += ["GBW and phase margin are the worst over the output range (DAC current "
          + ", ".join(bench.ma(i) for i in bench.LOOP_CURRENTS) + " sunk from the summing node), at every "
          "loop-gain condition of amp/spec.yaml; settling and THD at typical and the two extremes. Verdicts "
          "against the open list (docs/open_figures.yaml): PASS, OPEN (a listed miss), FAIL (an unlisted "
          "miss), STALE (listed but passing).", ""]
    heads = [spec.row("amp", r) for r in ROWS]
    L += ["| condition | view | " + " | ".join(f"{h['parameter']} ({spec.limit_text(h)})" for h in heads) + " |",
          "|---|---|" + "---|" * len(ROWS)]
    for (view, c), chk in sorted(res.items(), key=lambda kv: kv[0][0] != "schematic"):
        cells = []
        for r in ROWS:
            ch = chk.get(r)
            cells.append("-" if ch is None else
                         f"{spec.eng(ch.value, spec.row('amp', r).get('unit', ''))} {ch.status.upper()}")
        L.append(f"| {c.text()} | {view} | " + " | ".join(cells) + " |")
    if points:
        L += ["", "Loop gain at each point of the output range (GBW MHz / PM deg):", "",
              "| condition | view | " + " | ".join(bench.ma(i) for i in bench.LOOP_CURRENTS) + " |",
              "|---|---|" + "---|" * len(bench.LOOP_CURRENTS)]
        for (view, c) in sorted({(v, c) for v, c, _ in points}, key=lambda vc: (vc[0] != "schematic",
                                                                                 list(res).index(vc))):
            L.append(f"| {c.text()} | {view} | " + " | ".join(
                f"{points[(view, c, i)]['gbw'] / 1e6:.1f} / {points[(view, c, i)]['pm']:.1f}"
                for i in bench.LOOP_CURRENTS) + " |")
    bad = failures(res)
    ext = [ch for (v, _), chk in res.items() if v == "extracted" for ch in chk.values()]
    n_open = sum(ch.status == "open" for ch in ext)
    verdict = ("FAIL (no extracted figure measured)" if not ext else "FAIL" if not extracted_ok(res) else
               f"PASS with {n_open} listed miss{'es' if n_open != 1 else ''} (OPEN)" if n_open else "PASS")
    L += ["", f"Extracted view against the datasheet and the open list: **{verdict}**. "
          f"Run {'fails' if bad else 'passes'} ({len(bad)} figure(s) of either view failing or stale). "
          f"Run time {seconds:.0f} s."]
    return "\n".join(L) + "\n"


def extraction_info() -> str:
    t = bench.extracted_lines()
    n = {k: sum(1 for ln in t.splitlines() if ln[:1] == k) for k in "XRC"}
    return (f"Extracted view: Magic `extract all` + `extresist` of the amplifier layout (`olswapdac layout amp`), "
            f"{n['X']} X lines (the device cells and the kit devices in them, simulated with the kit models), "
            f"{n['R']} R, {n['C']} C; "
            f"deck option `{t.splitlines()[0].strip()}` (floating rppd body nodes).")


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--out", default=str(repo_root() / "docs" / "postlayout_amp.md"))
    a = ap.parse_args(argv)
    # taken before the run: the code that runs is the tree's now; a tree git cannot name stops here
    stamp = provenance.stamp(COMMAND)
    t0 = time.time()
    points: dict = {}
    res = measure(jobs=a.jobs, points=points)
    txt = report(res, time.time() - t0, extraction_info(), points, stamp)
    Path(a.out).write_text(txt)
    print(txt)
    for chk in res.values():
        for ch in chk.values():
            print(ch.line())
    return 1 if failures(res) or not extracted_ok(res) else 0


if __name__ == "__main__":
    sys.exit(main())
