"""`olswapdac signoff`: every block's sign-off commands (flow/registry.py: each block's plan, in the
registry's order; the stage's holds the 14-bit INL from its samples), at typical and the datasheet's
extremes.

Each command's datasheet checks are read back (flow.spec.LOG) and judged against the open list
(docs/open_figures.yaml): a listed miss is OPEN, an unlisted miss or a listed figure that now passes
fails the sign-off, as does a command that fails for any other reason. The open list is printed at the
end; while it holds a row the design is not releasable.
"""
from __future__ import annotations

import resource
import time

from olswapdac import cli
from olswapdac.flow import open_figures, registry, spec


def plan(short: bool) -> list[list[str]]:
    """Every block's commands in the sign-off (short: CI's forms)."""
    return [argv for b in registry.blocks() if b.signoff for argv in b.signoff(short)]


def core_seconds() -> float:
    """CPU seconds of this process and of its finished children (ngspice, Magic, KLayout and the worker
    processes, whose own finished children roll up into them when they are reaped)."""
    me, ch = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return me.ru_utime + me.ru_stime + ch.ru_utime + ch.ru_stime


def verdict(rc: int, checks: list) -> str:
    """One command's verdict from its exit code and the datasheet checks it made."""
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
    print()
    print(open_figures.render())
    releasable = not open_figures.load()
    if failed:
        print(f"SIGN-OFF FAILED: {len(failed)} command(s) failed")
        return 1
    print("SIGN-OFF PASSED" + ("" if releasable else ": every miss is on the open list; not releasable while "
                                                     "it holds a row"))
    return 0
