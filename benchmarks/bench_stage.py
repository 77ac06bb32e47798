"""Wall time of the stage bench: one Monte Carlo sample, and --mc 40 on 2 processes (the CI machine has 2 cores).

Usage: .venv/bin/python benchmarks/bench_stage.py [--mc 40] [--jobs 2] [--corner mos_ss]
Aim (issue 4): 40 samples in under 10 minutes on 2 cores.
"""
from __future__ import annotations

import argparse
import os
import time

from olswapdac.blocks.stage import bench


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--mc", type=int, default=40)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--corner", default="mos_ss")
    ap.add_argument("--seed", type=int, default=7)
    a = ap.parse_args()
    print(f"machine: {os.cpu_count()} cores; ngspice one thread per sample")
    t0 = time.time()
    one = bench.run_samples(a.corner, 3.3, 27.0, 1, a.seed, jobs=1, progress=False, reuse=False)
    t_one = time.time() - t0
    print(f"one sample ({a.corner}, default periods {bench.DEFAULT_PERIODS}): {t_one:.1f} s "
          f"(ngspice {one[0].extra['wall_s']:.1f} s)")
    t0 = time.time()
    ms = bench.run_samples(a.corner, 3.3, 27.0, a.mc, a.seed, jobs=a.jobs, reuse=False)   # timed: simulate every sample
    t_mc = time.time() - t0
    per = [m.extra["wall_s"] for m in ms]
    print(f"--mc {a.mc} on {a.jobs} processes: {t_mc:.1f} s ({t_mc / 60:.2f} min); per sample "
          f"{min(per):.1f}..{max(per):.1f} s; aim < 600 s: {'met' if t_mc < 600 else 'NOT met'}")
    print(bench.summary(ms))
    for c in bench.checks(ms, f"{a.corner} 3.3 V 27 C mc {a.mc} seed {a.seed}"):
        print(c.line())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
