"""Batch ngspice: write a deck into a run folder with the kit's OSDI models, run it, read wrdata output.

Samples and corners run as separate processes (one ngspice thread each): the toolchain notes saw
thread oversubscription slow a run a hundredfold.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from concurrent.futures import as_completed, ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olswapdac.pdk import check_corner, check_rc, models_dir, osdi_dir
from olswapdac.tools.errors import HUNG_TOOL_TIMEOUT, ToolError, require_tool
from olswapdac.tools.files import content_key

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
    sections a block's datasheet pairs with it: flow.spec.rc); mismatch adds the *_mismatch sections."""
    check_corner(corner)
    check_rc(res, cap)
    sfx = "_mismatch" if mismatch else ""
    m = models_dir()
    return "\n".join([
        f".lib '{m / 'cornerMOShv.lib'}' {corner}{sfx}",
        f".lib '{m / 'cornerRES.lib'}' {res}{sfx}",
        f".lib '{m / 'cornerCAP.lib'}' {cap}{sfx}",
    ]) + "\n"


# Every run is bounded by counts that ngspice 45 enforces itself, written into each deck by run_deck
# (a deck may not set them: this is the one place). Wall-clock time decides no run (HUNG_TOOL_TIMEOUT).
#   itl1  Newton iterations of the plain operating-point solve (ngspice's default, made explicit)
#   itl2  Newton iterations per DC-sweep point and per step of gmin or source stepping in an op. The
#         stepping is ngspice's dynamic one (gminsteps = srcsteps = 1, its default): it ends at its target
#         gmin or when its step factor falls below 1.00005, a finite count that no option sets; a fixed
#         ladder (gminsteps = n) would cap it at n steps but take another path to the amplifier's op
#   itl4  Newton iterations per transient time point; on a miss the step is cut by 8, and the step may not
#         fall below delmin = 1e-11 tmax (ngspice sets delmin from tmax; `.option delmin` is accepted and
#         ignored, measured on ngspice 45), so a time point costs at most 13 cuts, <= 14 * itl4 iterations
#   MAX_POINTS  output points of any one analysis (transient time points from tstart on, AC and noise
#         frequencies, DC steps): a `stop after` breakpoint; a run that reaches it is interrupted and fails.
#         The largest planned run is a stage transient, ~6.4k points per 2 rotation periods at tmax 20 ns
#         (tt 27 C); the bound leaves room for 40 periods at the 2 ns retry step. Time points before a
#         transient's tstart are not output and so not counted: only the amp fft bench has a tstart (its
#         settling period, 50 us at tmax 25 ns), bounded there by delmin and itl4 alone.
BOUND_OPTIONS = {"itl1": 100, "itl2": 50, "itl4": 10}
MAX_POINTS = 2_000_000

# Every warning ngspice (or a kit model through OSDI) prints in this project's runs, with why it is
# harmless. Any other line with "warning" fails the run that printed it. (regex, reason, a line it names)
ALLOWED_WARNINGS: tuple[tuple[str, str, str], ...] = (
    (r"^OSDI\(debug\) n\.[\w.]+\.nr1: WARNING: V\(i[12],c\) voltage is greater than specified by vmax$",
     "kit rppd (r3_cmc) during the first point of an amplifier DC sweep (swing, psrr_dc) at 3.6 V -40 C "
     "(mos_ff, mos_sf, mos_fs): ngspice solves a sweep's first point by a plain Newton solve from 0 V before "
     "any gmin stepping (the op's noopiter does not reach it), whose iterates pass vmax = 9.9e9 V (the r3_cmc "
     "default; the kit's card sets none) at the bias mirrors' source resistors; the solve then converges by "
     "gmin stepping and every swept point lies within the supply (tests/tools/test_ngspice_runs.py)",
     "OSDI(debug) n.xamp.xrsmb0.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax"),
)


def bound_options() -> str:
    """The .option line of the iteration bounds (see BOUND_OPTIONS)."""
    return ".option " + " ".join(f"{k}={v}" for k, v in BOUND_OPTIONS.items()) + "\n"


_OWN_OPTION = re.compile(r"^\s*\.options?\b.*\b(" + "|".join(BOUND_OPTIONS) + r"|gminsteps|srcsteps|itl[3-6])\s*=",
                         re.I | re.M)


def bounded_deck(deck: str) -> str:
    """The deck with the count bounds: the .option line after the title, `stop after MAX_POINTS` first in
    its .control block. A deck without a .control block, or one setting a bound itself, is refused."""
    if _OWN_OPTION.search(deck):
        raise ValueError("a deck sets an iteration bound itself; the bounds live in tools.ngspice.BOUND_OPTIONS")
    lines = deck.splitlines(keepends=True)
    ctl = [i for i, ln in enumerate(lines) if ln.strip().lower() == ".control"]
    if not ctl:
        raise ValueError("a deck without a .control block: its analyses would run without the point bound")
    if ctl[0] == 0:
        raise ValueError("a deck starts with .control: the first line of a deck is its title")
    lines.insert(ctl[0] + 1, f"stop after {MAX_POINTS}\n")
    lines.insert(1, bound_options())
    return "".join(lines)


def deck_key(*decks: str, extra: str = "") -> str:
    """A cache key of decks as they run (bounds included), of further inputs (extra) and of the kit version."""
    return content_key(*(bounded_deck(d) for d in decks), extra)


def unknown_warnings(log: str) -> list[str]:
    """The log's warning lines that ALLOWED_WARNINGS does not name."""
    return [ln for ln in log.splitlines()
            if "warning" in ln.lower() and not any(re.search(p, ln) for p, _, _ in ALLOWED_WARNINGS)]


@dataclass
class RunResult:
    rundir: Path
    log: str
    returncode: int


def run_deck(deck: str, rundir: Path, name: str = "deck", timeout: float = HUNG_TOOL_TIMEOUT,
             extra_osdi: tuple[str, ...] = ()) -> RunResult:
    """Run one deck in batch mode in rundir, bounded by count (bounded_deck). Raises ToolError on a
    simulator error, on reaching a bound, and on any warning ALLOWED_WARNINGS does not name."""
    require_tool("ngspice")
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text(spiceinit_text(extra_osdi))
    cir = rundir / f"{name}.cir"
    cir.write_text(bounded_deck(deck))
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", cir.name], cwd=rundir, capture_output=True, text=True,
                       timeout=timeout, env=env)
    log = p.stdout + p.stderr
    (rundir / f"{name}.log").write_text(log)
    check_log(log, p.returncode, rundir)
    return RunResult(rundir, log, p.returncode)


def check_log(log: str, returncode: int, rundir: Path) -> None:
    """Raise ToolError if a run failed, reached a count bound or printed an unknown warning."""
    low = log.lower()
    if "condition met: stop" in low:
        raise ToolError(f"ngspice reached the bound of {MAX_POINTS} output points of one analysis in {rundir}")
    bad = [ln for ln in log.splitlines()
           if ln.lower().startswith(("error", "fatal")) or "simulation interrupted" in ln.lower()
           or "timestep too small" in ln.lower()]
    if returncode != 0 or bad:
        tail = "\n".join(log.splitlines()[-25:])
        raise ToolError(f"ngspice failed in {rundir} (rc={returncode}):\n{tail}")
    unknown = unknown_warnings(log)
    if unknown:
        raise ToolError(f"ngspice printed a warning that tools.ngspice.ALLOWED_WARNINGS does not name, in {rundir}:\n"
                        + "\n".join(unknown[:5]))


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
        for f in as_completed(futs):
            results[futs[f]] = f.result()
            done += 1
            _progress(progress, done, len(items))
    return results


def _progress(label, done, total):
    if label:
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
