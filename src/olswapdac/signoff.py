"""`olswapdac signoff`: every bench and layout check that exists, at typical and the datasheet's extremes.

A command whose block is not built yet is listed as such (sign-off is then INCOMPLETE). Each command's
datasheet checks are read back (common.spec.LOG) and judged against the open list (docs/open_figures.yaml):
a listed miss is OPEN, an unlisted miss or a listed figure that now passes fails the sign-off, as does a
command that fails for any other reason. The open list is printed at the end; while it holds a row the
design is not releasable.
"""
from __future__ import annotations

import time

from . import cli
from .common import open_figures, spec

NOT_BUILT = cli.NOT_BUILT
SEED = 7          # the stage's Monte Carlo seed, as in CI (tests/test_stage_bench.py)
# Monte Carlo samples of the stage sims: the short form is CI's (tests/test_stage_bench.py reads these),
# so the open list's conditions are the same in both; the long form is `make signoff`'s
SHORT_MC = 8      # typical and the extremes
SHORT_MC_MORE = 4  # the skewed corners and the ripple's cross pairs (CI's 60 minutes on 2 cores)
LONG_MC = 40


def _conditions(block: str):
    """Typical and the datasheet's extremes."""
    c = spec.conditions(block)
    return [c["typical"], *c["extremes"]]


def _cond_args(c: dict) -> list[str]:
    """A datasheet condition as command-line options (a cross pair's R/C sections too)."""
    return ["--corner", c["corner"], "--vdd", str(c["vdd"]), "--temp", str(c["temp"])] + \
        [a for k in ("res", "cap") if c.get(k) for a in (f"--{k}", c[k])]


def plan(short: bool) -> list[list[str]]:
    mc = str(SHORT_MC if short else LONG_MC)
    mc_more = str(SHORT_MC_MORE if short else LONG_MC)
    runs = []
    for c in _conditions("stage"):
        runs.append(["sim", "stage", *_cond_args(c), "--mc", mc, "--seed", str(SEED)])
        runs.append(["agree", "stage", "--view", "schematic", *_cond_args(c), "--mc", mc, "--seed", str(SEED)])
    # the skewed corners at both extreme supply/temperature pairs, and the ripple's cross pairs
    for c in spec.conditions("stage")["skewed"] + spec.conditions("stage")["ripple_cross"]:
        runs.append(["sim", "stage", *_cond_args(c), "--mc", mc_more, "--seed", str(SEED)])
    typ = spec.conditions("stage")["typical"]
    runs.append(["sim", "stage", "--rotation", "off", *_cond_args(typ), "--mc", mc, "--seed", str(SEED)])
    # the 14-bit INL from the stage samples just run at typical (stage 1 measured, lower stages scaled)
    runs.append(["inl", "--stages", "5", "--passive", "4", "--dem", "on", "--weights", "schematic",
                 *_cond_args(typ), "--stage-seed", str(SEED), "--stage-mc", mc, "--mc", "50" if short else "200",
                 "--seed", "1"])
    for c in _conditions("amp") + spec.conditions("amp")["skewed"]:
        runs.append(["amp", "bench", "all", *_cond_args(c)])
    for c in spec.conditions("amp")["loopgain_cross"]:   # the loop's cross pairs
        runs.append(["amp", "bench", "loopgain", *_cond_args(c)])
    runs.append(["layout", "stage"])
    runs.append(["layout", "amp"])
    runs.append(["agree", "stage", "--view", "extracted", "--mc", mc, "--seed", str(SEED)])
    return runs


def verdict(rc: int, checks: list) -> str:
    """One command's verdict from its exit code and the datasheet checks it made."""
    if rc == NOT_BUILT:
        return "NOT BUILT"
    if open_figures.failing(checks):
        return "FAIL"
    st = {c.status for c in checks}
    if rc not in (0, 1):
        return f"FAIL (exit {rc})"
    if rc == 1 and "open" not in st:
        return "FAIL (exit 1)"
    return "OPEN" if "open" in st else "PASS"


def main(args) -> int:
    summary = []
    for argv in plan(args.short):
        t0 = time.time()
        print(f"\n$ olswapdac {' '.join(argv)}", flush=True)
        n0 = len(spec.LOG)
        rc = cli.main(argv)
        summary.append((verdict(rc, spec.LOG[n0:]), time.time() - t0, " ".join(argv)))
    print("\n== sign-off summary")
    for v, dt, cmd in summary:
        print(f"{v:14s} {dt:7.1f} s  olswapdac {cmd}")
    failed = [s for s in summary if s[0].startswith("FAIL")]
    missing = [s for s in summary if s[0] == "NOT BUILT"]
    print()
    print(open_figures.render())
    releasable = not open_figures.load()
    if failed:
        print(f"SIGN-OFF FAILED: {len(failed)} command(s) failed")
        return 1
    if missing:
        print(f"SIGN-OFF INCOMPLETE: {len(missing)} command(s) not built yet; everything that exists passed")
        return 0
    print("SIGN-OFF PASSED" + ("" if releasable else ": every miss is on the open list; not releasable while "
                                                     "it holds a row"))
    return 0
