"""Batch ngspice: write a deck into a run folder with the kit's OSDI models, run it, read wrdata output.

Samples and corners run as separate processes (one ngspice thread each): the toolchain notes saw
thread oversubscription slow a run a hundredfold.
"""
from __future__ import annotations

import os
import re
import sys
import warnings
from concurrent.futures import as_completed, ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olswapdac.pdk import check_corner, check_rc, models_dir, osdi_dir
from olswapdac.tools.errors import HUNG_TOOL_TIMEOUT, ToolError, require_tool, run_tool
from olswapdac.tools.files import content_key
from olswapdac.tools.spice import value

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
    p = run_tool(["ngspice", "-b", cir.name], timeout, cwd=rundir, env=env)
    log = p.stdout + p.stderr
    (rundir / f"{name}.log").write_text(log)
    check_log(log, p.returncode, rundir)
    return RunResult(rundir, log, p.returncode)


# Lines of an ngspice log that say a run failed, whatever its exit code: ngspice 45 in batch mode exits 0
# after an analysis of its .control block failed (a transient that gave up prints "Timestep too small"
# and "tran simulation(s) aborted" and goes on to the next command). A line starting with one of
# FAILED_STARTS, or holding one of FAILED_TEXT (lower case), fails the run.
FAILED_STARTS = ("error", "fatal")
FAILED_TEXT = ("timestep too small", "simulation interrupted", "simulation(s) aborted")


def failed_lines(log: str) -> list[str]:
    """The log's lines that say the run failed (FAILED_STARTS, FAILED_TEXT)."""
    return [ln for ln in log.splitlines()
            if ln.strip().lower().startswith(FAILED_STARTS) or any(t in ln.lower() for t in FAILED_TEXT)]


def check_log(log: str, returncode: int, rundir: Path) -> None:
    """Raise ToolError if a run failed (a non-zero exit code, clean log or not; a failure line), reached a
    count bound or printed an unknown warning."""
    low = log.lower()
    if "condition met: stop" in low:
        raise ToolError(f"ngspice reached the bound of {MAX_POINTS} output points of one analysis in {rundir}")
    bad = failed_lines(log)
    if returncode != 0 or bad:
        tail = "\n".join(log.splitlines()[-25:])
        raise ToolError(f"ngspice failed in {rundir} (exit {returncode}"
                        + (f"; {bad[0].strip()}" if bad else "") + f"):\n{tail}")
    unknown = unknown_warnings(log)
    if unknown:
        raise ToolError(f"ngspice printed a warning that tools.ngspice.ALLOWED_WARNINGS does not name, in {rundir}:\n"
                        + "\n".join(unknown[:5]))


class WaveformError(ValueError):
    """Simulator output that does not hold the analysis it was written for: a file without rows or with
    garbled columns, a value that is not a number, a sweep out of order, or data that does not cover the
    analysis from its start to its stop. An error (exit 2), never a reading."""


def read_wrdata(path: Path, names: list[str], *, span: tuple[float, float] | None, points: int | None = None,
                max_step: float | None = None, log: bool = False) -> dict[str, np.ndarray]:
    """Read an ngspice `wrdata` file (pairs of x,y columns, one per vector) into a dict of arrays.

    names: the vector names in the order they were written; the first x column is returned as 'x'.
    span: the analysis's sweep (transient start and stop time, AC or noise start and stop frequency, DC
    sweep ends) as the deck states it; the data must run from the first to the last (to 1e-6 of the span),
    or the file ends before the analysis did. None only for an operating point (one row, no sweep).
    points: the number of rows the analysis writes when it is fixed (a linearized transient, a DC sweep,
    an op). max_step: the largest step between rows the analysis takes (a transient's tmax, a DC sweep's
    step; with log, the largest ratio of successive frequencies of an AC or noise sweep).
    Raises WaveformError when the file does not hold the analysis: no rows, a column count that is not
    two per vector, an x column of one vector that differs from the first, a value that is not a number,
    a sweep that goes back, a row count other than `points`, a step past `max_step` (rows missing
    inside), data short of either end of `span`.
    """
    path = Path(path)
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")          # numpy warns (and returns nothing) on an empty file
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as e:
        raise WaveformError(f"{path}: not a wrdata file the analysis wrote ({e})") from e
    if data.shape[0] == 0:
        raise WaveformError(f"{path}: no rows")
    if data.shape[1] != 2 * len(names):
        raise WaveformError(f"{path}: {data.shape[1]} columns for {len(names)} vectors")
    bad = int(np.count_nonzero(~np.isfinite(data)))
    if bad:
        raise WaveformError(f"{path}: {bad} values are not a number")
    x = data[:, 0]
    for i in range(1, len(names)):
        if not np.array_equal(data[:, 2 * i], x):
            raise WaveformError(f"{path}: the sweep column of {names[i]} differs from that of {names[0]}")
    if points is not None and data.shape[0] != points:
        raise WaveformError(f"{path}: {data.shape[0]} rows, the analysis writes {points}")
    if span is None:
        if data.shape[0] != 1:
            raise WaveformError(f"{path}: {data.shape[0]} rows where an operating point writes one")
    else:
        a, b = float(span[0]), float(span[1])
        sense = 1.0 if b >= a else -1.0              # a DC sweep may run down
        back = np.diff(x) * sense < 0
        if np.any(back):
            raise WaveformError(f"{path}: the sweep goes back (row {int(np.argmax(back)) + 2})")
        tol = 1e-6 * abs(b - a)
        if not ((x[0] - a) * sense <= tol and (b - x[-1]) * sense <= tol):
            raise WaveformError(f"{path}: the data runs from {x[0]:g} to {x[-1]:g}; the analysis from {a:g} to"
                                f" {b:g} (the file ends before the analysis did, or starts after it)")
        if max_step is not None and len(x) > 1:
            steps = x[1:] / x[:-1] if log else np.abs(np.diff(x))
            k = int(np.argmax(steps))
            if steps[k] > max_step * (1 + 1e-4):      # wrdata writes 9 digits
                raise WaveformError(f"{path}: from {x[k]:g} to {x[k + 1]:g} in one row, the analysis steps at most"
                                    f" {'x' if log else ''}{max_step:g} (rows missing)")
    out = {"x": x}
    for i, n in enumerate(names):
        out[n] = data[:, 2 * i + 1]
    return out


_ANALYSIS = re.compile(r"^(op|tran|ac|dc|noise)\b(.*)$", re.I)
_LOG = {"dec": 10.0, "oct": 2.0}


def _freq_sweep(kind: str, n: float, f1: float, f2: float) -> dict:
    if kind in _LOG:
        return {"span": (f1, f2), "max_step": _LOG[kind] ** (1 / n), "log": True}
    return {"span": (f1, f2), "max_step": abs(f2 - f1) / max(n - 1, 1)}


def wrdata_analysis(deck: str, filename: str) -> dict:
    """What read_wrdata holds the deck's `wrdata <filename>` against: the last analysis line before it in
    the deck's .control block (read_wrdata's span, points, max_step, log).
      op                                   -> one row, no sweep
      tran tstep tstop [tstart [tmax]]     -> tstart (or 0) .. tstop; with a `linearize` after it, the
                                              rows it writes (tstop - tstart) / tstep + 1; else tmax if given
      ac dec|oct|lin n f1 f2               -> f1 .. f2, n points per decade | octave | in all
      noise out src dec|oct|lin n f1 f2    -> the same
      dc src v1 v2 step                    -> v1 .. v2, (v2 - v1) / step + 1 rows
    Raises ValueError when the deck writes no such file, when no analysis precedes it in the .control
    block, or when the analysis line is not one of these forms (a nested DC sweep, a missing value)."""
    lines = [ln.strip() for ln in deck.splitlines()]
    try:
        k = next(i for i, ln in enumerate(lines) if re.match(rf"wrdata\s+{re.escape(filename)}(\s|$)", ln, re.I))
    except StopIteration:
        raise ValueError(f"the deck writes no wrdata file {filename}") from None
    linear = False
    for ln in reversed(lines[:k]):
        if ln.lower() == ".control":
            break
        if re.match(r"linearize\b", ln, re.I):
            linear = True
        m = _ANALYSIS.match(ln)
        if not m:
            continue
        kind, tok = m.group(1).lower(), m.group(2).split()
        try:
            if kind == "op" and not tok:
                return {"span": None, "points": 1}
            if kind == "tran" and 2 <= len(tok) <= 4:
                step, stop = value(tok[0]), value(tok[1])
                start = value(tok[2]) if len(tok) > 2 else 0.0
                if linear:
                    return {"span": (start, stop), "points": round((stop - start) / step) + 1}
                return {"span": (start, stop), "max_step": value(tok[3]) if len(tok) > 3 else None}
            if kind == "ac" and len(tok) == 4 and tok[0].lower() in ("dec", "oct", "lin"):
                return _freq_sweep(tok[0].lower(), value(tok[1]), value(tok[2]), value(tok[3]))
            if kind == "noise" and len(tok) == 6 and tok[2].lower() in ("dec", "oct", "lin"):
                return _freq_sweep(tok[2].lower(), value(tok[3]), value(tok[4]), value(tok[5]))
            if kind == "dc" and len(tok) == 4:
                v1, v2, dv = value(tok[1]), value(tok[2]), value(tok[3])
                return {"span": (v1, v2), "points": round(abs(v2 - v1) / abs(dv)) + 1}
        except (ValueError, ZeroDivisionError):
            pass
        raise ValueError(f"the analysis line {ln!r} before wrdata {filename}: not a form wrdata_analysis reads")
    raise ValueError(f"no analysis before wrdata {filename} in the deck's .control block")


def read_run(rundir: Path, name: str, filename: str, names: list[str]) -> dict[str, np.ndarray]:
    """A wrdata file of a run_deck run, held against the deck the run folder holds (<name>.cir, as it ran):
    read_wrdata with what that analysis writes (wrdata_analysis)."""
    rundir = Path(rundir)
    cir = rundir / f"{name}.cir"
    if not cir.is_file():
        raise WaveformError(f"{cir}: no deck in the run folder to hold {filename} against")
    return read_wrdata(rundir / filename, names, **wrdata_analysis(cir.read_text(), filename))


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


def print_values(log: str, names: list[str]) -> dict[str, float]:
    """The values that ngspice's `print` wrote to its log as 'name = value' lines, for exactly the names
    asked (lower case). Raises WaveformError when a name is not printed, printed twice, or its value is
    not a finite number: a figure is never read from a partial or garbled log."""
    want = [n.lower() for n in names]
    found: dict[str, list[str]] = {n: [] for n in want}
    for ln in log.splitlines():
        tok = ln.split("=")
        if len(tok) == 2 and tok[0].strip().lower() in found:
            found[tok[0].strip().lower()].append(tok[1].strip())
    val = {}
    for n, texts in found.items():
        if len(texts) != 1:
            raise WaveformError(f"ngspice's log prints {n} {len(texts)} times, once expected")
        try:
            v = float(texts[0].split()[0].replace(",", ""))
        except (ValueError, IndexError) as e:
            raise WaveformError(f"ngspice's log prints {n} = {texts[0]!r}: not a number") from e
        if not np.isfinite(v):
            raise WaveformError(f"ngspice's log prints {n} = {texts[0]!r}: not a finite number")
        val[n] = v
    return val
