"""`olswapdac signoff`: every bench and layout check that exists, at typical and the datasheet's extremes.

A command whose block is not built yet is listed as such (sign-off is then INCOMPLETE); any failed
check makes the sign-off fail.
"""
from __future__ import annotations

import time

from . import cli
from .common import spec

NOT_BUILT = cli.NOT_BUILT


def _conditions(block: str):
    c = spec.load(block)["conditions"]
    yield c["typical"]
    yield from c["extremes"]


def plan(short: bool) -> list[list[str]]:
    mc = "3" if short else "40"
    runs = []
    for c in _conditions("stage"):
        cond = ["--corner", c["corner"], "--vdd", str(c["vdd"]), "--temp", str(c["temp"])]
        runs.append(["sim", "stage", *cond, "--mc", mc, "--seed", "7"])
        runs.append(["agree", "stage", "--view", "schematic", *cond, "--mc", mc, "--seed", "7"])
    runs.append(["sim", "stage", "--rotation", "off", "--mc", mc, "--seed", "7"])
    runs.append(["inl", "--stages", "5", "--passive", "4", "--dem", "on", "--mc", "200" if not short else "50",
                 "--seed", "1"])
    for c in _conditions("amp"):
        runs.append(["amp", "bench", "all", "--corner", c["corner"], "--vdd", str(c["vdd"]), "--temp", str(c["temp"])])
    runs.append(["layout", "stage"])
    runs.append(["layout", "amp"])
    runs.append(["agree", "stage", "--view", "extracted", "--mc", mc, "--seed", "7"])
    return runs


def main(args) -> int:
    summary = []
    for argv in plan(args.short):
        t0 = time.time()
        print(f"\n$ olswapdac {' '.join(argv)}", flush=True)
        rc = cli.main(argv)
        summary.append((rc, time.time() - t0, " ".join(argv)))
    print("\n== sign-off summary")
    for rc, dt, cmd in summary:
        verdict = {0: "PASS", NOT_BUILT: "NOT BUILT"}.get(rc, f"FAIL (exit {rc})")
        print(f"{verdict:14s} {dt:7.1f} s  olswapdac {cmd}")
    failed = [s for s in summary if s[0] not in (0, NOT_BUILT)]
    missing = [s for s in summary if s[0] == NOT_BUILT]
    if failed:
        print(f"SIGN-OFF FAILED: {len(failed)} command(s) failed")
        return 1
    if missing:
        print(f"SIGN-OFF INCOMPLETE: {len(missing)} command(s) not built yet; everything that exists passed")
        return 0
    print("SIGN-OFF PASSED")
    return 0
