"""Core-seconds of `make signoff`'s plan per command, against the plan before issue 23, from one run.

One run measures what each kind of work costs here (CPU seconds of the process and its finished children):
one stage sample in the schematic view at typical and at each extreme, one extracted sample, one amplifier
`bench all` and `bench loopgain`, `layout stage` and `layout amp`, the INL. Each plan's commands are then
priced by what they simulate: a sim's samples; an agreement's sets, less the nominal samples a sim of the
same condition and view has just run (the plan now reuses them from their run folders; the old plan
simulated them again). Not a timed test: the figures are this machine's, the ratio is what to read.

    .venv/bin/python benchmarks/bench_signoff_plan.py [--cores 2]
"""
from __future__ import annotations

import argparse
import os
import shutil
import tempfile

from olswapdac import cli
from olswapdac.flow import cli_args, signoff, spec


def old_plan() -> list[list[str]]:
    """The long plan at 0c69eeb: mc 40 everywhere, the agreement simulating all its sets (nominal, stretch
    1.02 and 1.1, stretch_widen; extracted: the first three) again."""
    seed = ["--seed", "7"]
    runs = []
    for c in [spec.conditions("stage")["typical"], *spec.conditions("stage")["extremes"]]:
        runs.append(["sim", "stage", *cli_args.cond_args(c), "--mc", "40", *seed])
        runs.append(["agree", "stage", "--view", "schematic", *cli_args.cond_args(c), "--mc", "40", "--fresh", *seed])
    for c in spec.conditions("stage")["skewed"] + spec.conditions("stage")["ripple_cross"]:
        runs.append(["sim", "stage", *cli_args.cond_args(c), "--mc", "40", *seed])
    typ = spec.conditions("stage")["typical"]
    runs.append(["sim", "stage", "--rotation", "off", *cli_args.cond_args(typ), "--mc", "40", *seed])
    runs += [r for r in signoff.plan(short=False) if r[0] in ("inl", "amp", "layout")]
    runs.append(["agree", "stage", "--view", "extracted", "--mc", "40", "--fresh", *seed])
    return runs


def _opt(argv, k, default=None):
    return argv[argv.index(k) + 1] if k in argv else default


def measure(argv: list[str]) -> float:
    c0 = signoff.core_seconds()
    cli.main(argv)
    return signoff.core_seconds() - c0


def unit_costs() -> dict:
    """CPU seconds of one of each kind of work, measured here (fresh runs in a scratch build folder)."""
    u = {}
    for c in [spec.conditions("stage")["typical"], *spec.conditions("stage")["extremes"]]:
        u[("stage", c["corner"])] = measure(["sim", "stage", *cli_args.cond_args(c), "--mc", "1", "--seed", "99",
                                             "--fresh", "--jobs", "1"])
    typ = spec.conditions("stage")["typical"]
    u[("stage", "off")] = measure(["sim", "stage", "--rotation", "off", *cli_args.cond_args(typ), "--mc", "1",
                                   "--seed", "99", "--fresh", "--jobs", "1"])
    u[("layout", "stage")] = measure(["layout", "stage"])
    u[("layout", "amp")] = measure(["layout", "amp"])
    from olswapdac.blocks.stage import bench
    bench.extracted_stage()             # the extraction is built here, not priced as a sample
    bench.filter_values("mos_tt", 27.0)
    c0 = signoff.core_seconds()
    bench.run_samples("mos_tt", 3.3, 27.0, 1, 99, view="extracted", jobs=1, reuse=False, progress=False)
    u[("stage", "extracted")] = signoff.core_seconds() - c0
    u[("amp", "all")] = measure(["amp", "bench", "all", "--jobs", "1"])
    u[("amp", "loopgain")] = measure(["amp", "bench", "loopgain", "--jobs", "1"])
    return u


def _samples_of(r: list[str], n: int) -> tuple:
    """What a stage command's n nominal samples are: condition, R/C section, count, rotation and view."""
    return (_opt(r, "--corner", "mos_tt"), _opt(r, "--vdd", "3.3"), _opt(r, "--temp", "27"), _opt(r, "--res"), n,
            "--rotation" in r, _opt(r, "--view", "schematic"))


def price(plan: list[list[str]], u: dict, schematic_sets: int = 2) -> list[tuple[str, int, float]]:
    """(command, samples simulated, core-s) of each command of a plan; schematic_sets: the stretched sets of
    a schematic agreement (stretch 1.02 and 1.1; the old plan's agreement also simulated the planted
    stretch_widen set there, 3)."""
    ran, out = set(), []
    for r in plan:
        cmd = " ".join(r)
        if r[:2] == ["sim", "stage"]:
            n = max(int(_opt(r, "--mc", "0")), 1)
            ext = _opt(r, "--view") == "extracted"
            key = ("stage", "extracted") if ext else ("stage", "off") if "--rotation" in r else ("stage", _opt(r, "--corner"))
            cost = u.get(key, u[("stage", "mos_tt")])
            ran.add(_samples_of(r, n))
            out.append((cmd, n, n * cost))
        elif r[:2] == ["agree", "stage"]:
            mc = max(int(_opt(r, "--mc", "0")), 1)
            st = int(_opt(r, "--stretched-mc", str(mc)))
            ext = _opt(r, "--view") == "extracted"
            sets = 2 if ext else schematic_sets     # the stretched sets
            # the nominal set is the samples a sim of the same condition and view has just run (reused)
            nominal = 0 if ("--fresh" not in r and _samples_of(r, mc) in ran) else mc
            n = nominal + sets * st
            cost = u[("stage", "extracted")] if ext else u.get(("stage", _opt(r, "--corner", "mos_tt")),
                                                                 u[("stage", "mos_tt")])
            out.append((cmd, n, n * cost))
        elif r[:2] == ["amp", "bench"]:
            out.append((cmd, 0, u[("amp", r[2])]))
        elif r[0] == "layout":
            out.append((cmd, 0, u[("layout", r[1])]))
        else:
            out.append((cmd, 0, 0.0))        # the INL: numpy on samples already run
    return out


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--cores", type=int, default=2, help="cores to divide the core-seconds by")
    a = ap.parse_args()
    build = tempfile.mkdtemp(prefix="olswapdac_bench_")
    os.environ["OLSWAPDAC_BUILD"] = build      # fresh runs, the repository's build/ left alone
    try:
        u = unit_costs()
    finally:
        shutil.rmtree(build, ignore_errors=True)
    print("measured here (core-s): " + ", ".join(f"{' '.join(k)} {v:.1f}" for k, v in u.items()))
    new, old = price(signoff.plan(short=False), u), price(old_plan(), u, schematic_sets=3)
    print(f"\n{'new samples':>11s} {'new core-s':>10s} {'old samples':>11s} {'old core-s':>10s}  command (new plan)")
    old_by = {}
    for cmd, n, c in old:
        old_by.setdefault(cmd.replace(" --fresh", "").split(" --mc")[0], (n, c))
    for cmd, n, c in new:
        on, oc = old_by.get(cmd.split(" --mc")[0], (0, 0.0))
        print(f"{n:11d} {c:10.0f} {on:11d} {oc:10.0f}  olswapdac {cmd}")
    tn, to = sum(c for *_, c in new), sum(c for *_, c in old)
    print(f"\ntotal: new {tn:.0f} core-s ({tn / a.cores / 60:.0f} min on {a.cores} cores), old {to:.0f} core-s "
          f"({to / a.cores / 60:.0f} min on {a.cores} cores); new / old = {tn / to:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
