"""`olswapdac signoff`: every bench and layout check that exists, at typical and the datasheet's extremes.

A command whose block is not built yet is listed as such (sign-off is then INCOMPLETE). Each command's
datasheet checks are read back (common.spec.LOG) and judged against the open list (docs/open_figures.yaml):
a listed miss is OPEN, an unlisted miss or a listed figure that now passes fails the sign-off, as does a
command that fails for any other reason. The open list is printed at the end; while it holds a row the
design is not releasable.
"""
from __future__ import annotations

import resource
import time

from . import cli
from .common import open_figures, spec

NOT_BUILT = cli.NOT_BUILT
SEED = 7          # the stage's Monte Carlo seed, as in CI (tests/test_stage_bench.py)
# Monte Carlo samples of each set. The short form is CI's (tests/test_stage_bench.py reads these), so the
# open list's conditions are the same in both; the long form is `make signoff`'s, chosen to fit 60 min on
# 2 cores (benchmarks/bench_signoff_plan.py prints what each command costs):
SHORT_MC = 8      # typical and the extremes
SHORT_MC_MORE = 4  # the skewed corners and the ripple's cross pairs (CI's 60 minutes on 2 cores)
SHORT_MC_STRETCHED = 2  # each stretched agreement set (CI's test_agree_stage runs 2 as well)
SHORT_MC_EXTRACTED = 2  # each set of the extracted agreement
# the brief's mc 40 at typical and the extremes: the datasheet's Monte Carlo figures (ratio error, ripple,
# transfer), the worst of 40 samples; the schematic agreement's nominal set is these same 40 samples (reused
# from their run folders, not simulated again), so it compares every one of them
LONG_MC = 40
# the skewed corners and the ripple's cross pairs look for a corner that moves a figure's systematic part;
# the mismatch spread there is the extremes' (the same devices and mismatch sections), whose tail the 40
# samples above take. 8 samples put the mean within 0.35 sigma and show the spread.
LONG_MC_MORE = 8
# the stretched agreement sets test the timing arithmetic (timing x element currents): a term the model
# lacks there is the same on every sample (issue 23: 2.5e-8 per 0.1 clock of stretch on every extracted
# sample), and it shows wherever a slot's figure is small enough; 8 samples x 3 outputs x 3 conditions per
# set, beside the 120 nominal samples, at about 16 core-s each
LONG_MC_STRETCHED = 8
# the extracted agreement (typical): 6 samples per set (nominal, stretch 1.02, stretch 1.1) at about 100
# core-s each (24 took 2490 core-s, 35 % of the whole sign-off, in its first run); what the layout adds is
# coupling, the same on every sample (issue 23's clock-edge term moved every stretched sample alike), not
# mismatch. The mc 40 run (120 samples, all passed) is docs/agreement_extracted.md's.
LONG_MC_EXTRACTED = 6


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
    mc_more = str(SHORT_MC_MORE if short else LONG_MC_MORE)
    mc_st = str(SHORT_MC_STRETCHED if short else LONG_MC_STRETCHED)
    mc_ext = str(SHORT_MC_EXTRACTED if short else LONG_MC_EXTRACTED)
    seed = ["--seed", str(SEED)]
    runs = []
    for c in _conditions("stage"):
        runs.append(["sim", "stage", *_cond_args(c), "--mc", mc, *seed])
        # the nominal set is the sim's samples just run (same decks: reused); the stretched sets are new
        runs.append(["agree", "stage", "--view", "schematic", *_cond_args(c), "--mc", mc, "--stretched-mc", mc_st,
                     *seed])
    # the skewed corners at both extreme supply/temperature pairs, and the ripple's cross pairs
    for c in spec.conditions("stage")["skewed"] + spec.conditions("stage")["ripple_cross"]:
        runs.append(["sim", "stage", *_cond_args(c), "--mc", mc_more, *seed])
    typ = spec.conditions("stage")["typical"]
    # rotation off: its ratio error and transfer are reported, not held
    runs.append(["sim", "stage", "--rotation", "off", *_cond_args(typ), "--mc", mc_more, *seed])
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
    runs.append(["agree", "stage", "--view", "extracted", "--mc", mc_ext, "--stretched-mc", mc_ext, *seed])
    return runs


def core_seconds() -> float:
    """CPU seconds of this process and of its finished children (ngspice, Magic, KLayout and the worker
    processes, whose own finished children roll up into them when they are reaped)."""
    me, ch = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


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
    t_all, c_all = time.time(), core_seconds()
    for argv in plan(args.short):
        t0, c0 = time.time(), core_seconds()
        print(f"\n$ olswapdac {' '.join(argv)}", flush=True)
        n0 = len(spec.LOG)
        rc = cli.main(argv)
        summary.append((verdict(rc, spec.LOG[n0:]), time.time() - t0, core_seconds() - c0, " ".join(argv)))
    print("\n== sign-off summary (wall s, core-s: CPU of this process and its finished children)")
    for v, dt, cs, cmd in summary:
        print(f"{v:14s} {dt:7.1f} s {cs:8.1f} core-s  olswapdac {cmd}")
    print(f"{'total':14s} {time.time() - t_all:7.1f} s {core_seconds() - c_all:8.1f} core-s")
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
