"""Batch ngspice: write a deck into a run folder with the kit's OSDI models, run it, read wrdata output.

Samples and corners run as separate processes (one ngspice thread each): the toolchain notes saw
thread oversubscription slow a run a hundredfold.
"""
from __future__ import annotations

import os
import re
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .pdk import CAP_CORNERS, RES_CORNERS, ToolError, check_corner, models_dir, osdi_dir, require_tool

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def spiceinit_text(extra_osdi: tuple[str, ...] = ()) -> str:
    lines = ["* written by olswapdac: absolute paths, so PDK in the environment does not matter"]
    lines += [f"osdi '{osdi_dir() / m}'" for m in OSDI_MODELS]
    lines += [f"osdi '{p}'" for p in extra_osdi]
    # one thread per ngspice: samples run as processes, and a second thread per run hung 2-core machines
    lines += ["set num_threads=1"]
    return "\n".join(lines) + "\n"


def lib_lines(corner: str, res: str, cap: str, mismatch: bool = False) -> str:
    """The .lib lines of a deck for one process condition (the MOS corner and the resistor and capacitor
    sections a block's datasheet pairs with it: common.spec.rc); mismatch adds the *_mismatch sections."""
    check_corner(corner)
    if res not in RES_CORNERS or cap not in CAP_CORNERS:
        raise ValueError(f"unknown R/C sections {res}/{cap}: choose from {RES_CORNERS} and {CAP_CORNERS}")
    sfx = "_mismatch" if mismatch else ""
    m = models_dir()
    return "\n".join([
        f".lib '{m / 'cornerMOShv.lib'}' {corner}{sfx}",
        f".lib '{m / 'cornerRES.lib'}' {res}{sfx}",
        f".lib '{m / 'cornerCAP.lib'}' {cap}{sfx}",
    ]) + "\n"


@dataclass
class RunResult:
    rundir: Path
    log: str
    returncode: int


def run_deck(deck: str, rundir: Path, name: str = "deck", timeout: float = 1800,
             extra_osdi: tuple[str, ...] = ()) -> RunResult:
    """Run one deck in batch mode in rundir. Raises on a simulator error, with the log's tail."""
    require_tool("ngspice")
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit_text(extra_osdi))
    cir = rundir / f"{name}.cir"
    cir.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", cir.name], cwd=rundir, capture_output=True, text=True,
                       timeout=timeout, env=env)
    log = p.stdout + p.stderr
    (rundir / f"{name}.log").write_text(log)
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation interrupted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if p.returncode != 0 or bad:
        tail = "\n".join(log.splitlines()[-25:])
        raise ToolError(f"ngspice failed in {rundir} (rc={p.returncode}):\n{tail}")
    return RunResult(rundir, log, p.returncode)


def read_wrdata(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file (pairs of x,y columns, one per vector) into a dict of arrays.

    names: the vector names in the order they were written; the first x column is returned as 'x'.
    """
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    out = {"x": data[:, 0]}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


def parallel_map(fn, items, workers: int | None = None, progress: str | None = None):
    """Run fn over items in separate processes; results in input order; a one-line progress display."""
    items = list(items)
    workers = workers or int(os.environ.get("OLSWAPDAC_JOBS", min(os.cpu_count() or 2, 8)))
    results = [None] * len(items)
    if workers <= 1 or len(items) <= 1:
        for i, it in enumerate(items):
            results[i] = fn(it)
            _progress(progress, i + 1, len(items))
        return results
    with ProcessPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(fn, it): i for i, it in enumerate(items)}
        done = 0
        from concurrent.futures import as_completed
        for f in as_completed(futs):
            results[futs[f]] = f.result()
            done += 1
            _progress(progress, done, len(items))
    return results


def _progress(label, done, total):
    if label:
        import sys
        end = "\n" if done == total else "\r"
        sys.stderr.write(f"{label}: {done}/{total}{end}")
        sys.stderr.flush()


def print_values(log: str) -> dict[str, float]:
    """The 'name = value' lines that ngspice's `print` writes to its log, names lower-case."""
    val = {}
    for ln in log.splitlines():
        tok = ln.split("=")
        if len(tok) == 2:
            try:
                val[tok[0].strip().lower()] = float(tok[1].split()[0].replace(",", ""))
            except (ValueError, IndexError):
                pass
    return val


_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(tok: str) -> float:
    """A SPICE number with its scale suffix (as Magic writes element values: 0.7281f, 269.341)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumk]?)", tok.lower())
    if not m:
        raise ValueError(f"SPICE value {tok!r} not understood")
    return float(m.group(1)) * _SCALE[m.group(2)]
