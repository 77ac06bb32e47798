"""Speed of the behavioural loop: 1000 Monte Carlo samples of the full 14-bit INL/DNL (not a timed test).

Run: .venv/bin/python benchmarks/bench_inl.py [--mc 1000] [--threads 2]
Prints samples/s and the peak memory (Python allocations via tracemalloc, process high-water via ru_maxrss).
"""
import argparse
import os
import sys

ap = argparse.ArgumentParser()
ap.add_argument("--mc", type=int, default=1000)
ap.add_argument("--threads", type=int, default=2, help="BLAS threads (the target is 2 cores)")
ap.add_argument("--dem", choices=("on", "off"), default="on")
a = ap.parse_args()
for v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[v] = str(a.threads)  # before numpy is imported

import resource  # noqa: E402
import time  # noqa: E402
import tracemalloc  # noqa: E402

import numpy as np  # noqa: E402

from olswapdac.model import inl, network as net  # noqa: E402

tracemalloc.start()
t0 = time.perf_counter()
nw = net.build(np.random.default_rng(1), a.mc, 5, 4, a.dem == "on")
t1 = time.perf_counter()
lin, _ = inl.linearity(nw.W)
t2 = time.perf_counter()
inst = inl.inl_at_instants(nw.W_inst) if a.dem == "on" else lin.inl_max
t3 = time.perf_counter()
_, peak = tracemalloc.get_traced_memory()
rss = resource.getrusage(resource.RUSAGE_SELF).ru_maxrss / 1024
total = t3 - t0
print(f"bench_inl: {a.mc} samples, DEM {a.dem}, {a.threads} BLAS thread(s), numpy {np.__version__}")
print(f"  weights (stage models, filters)   {t1 - t0:7.3f} s")
print(f"  INL/DNL averaged, 16384 codes     {t2 - t1:7.3f} s")
print(f"  INL at 4 instants (ripple)        {t3 - t2:7.3f} s")
print(f"  total {total:.3f} s -> {a.mc / total:.0f} samples/s; averaged only {a.mc / (t2 - t0):.0f} samples/s")
print(f"  peak memory: {peak / 2**20:.0f} MiB traced, {rss:.0f} MiB process high-water")
print(f"  check: max |INL| median {np.median(lin.inl_max):.4g} LSB, with ripple {np.median(inst):.4g} LSB")
print(f"  target < 10 s: {'met' if total < 10 else 'NOT met'}")
sys.exit(0)
