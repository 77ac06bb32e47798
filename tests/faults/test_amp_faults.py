"""The amplifier's planted circuit faults, each a patch applied to a copy of the project
(tests/faults/amp/*.patch, faultcopy.py), run through the ordinary bench commands from the copy:

  comp_half  both Miller capacitors halved (the specification's fault: phase margin and settling must
             fail). The phase margin fails by its plain verdict at every loop-gain condition and falls
             below the design's own figure there; settling does not fail (the halved capacitor settles
             faster), and docs/open_figures.yaml lists each of those seven escapes.
  comp_open  both Miller branches removed (a further case): settling never enters its band at typical
             and the extremes, and the phase margin is negative.

A command in a copy judges its checks against the copy's open list as if the patched circuit were the
design (its checks carry no fault), so an entry for the design's own miss can excuse a faulted figure
there: a fault is caught by a check's plain verdict (`passed is False`), and settling under comp_half is
judged by open_figures.fault_caught with the fault named in its condition, as the open list names it.
"""
from __future__ import annotations

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import faultcopy
import numpy as np
import pytest

from olswapdac.blocks.amp import bench
from olswapdac.flow import open_figures, spec
from olswapdac.tools.ngspice import read_run

PATCHES = ("amp/comp_half", "amp/comp_open")
HALF_CONDS = bench.LOOPGAIN_CONDS                      # comp_half: phase margin and settling at each
OPEN_CONDS = (bench.TYPICAL, *bench.EXTREMES)          # comp_open: settling at each
JOBS = int(os.environ.get("OLSWAPDAC_JOBS", "2") or 2)


def _argv(bench_name: str, c: bench.Cond) -> list[str]:
    return ["amp", "bench", bench_name, "--corner", c.corner, "--vdd", f"{c.vdd:g}", "--temp", f"{c.temp:g}"]


def _runs(copy: faultcopy.Copy, plan: dict, workers: int) -> dict:
    """copy.run of every argv in plan ({key: argv}), `workers` at a time (one process each)."""
    with ThreadPoolExecutor(max_workers=max(1, workers)) as ex:
        return dict(zip(plan, ex.map(copy.run, plan.values())))


@pytest.fixture(scope="module")
def copies(tmp_path_factory):
    """Both patched copies at once (faultcopy.run_all), at most JOBS bench processes together: comp_half's
    fourteen runs JOBS - 1 at a time beside comp_open's four. comp_open also hands back its typical
    step's waveform from the copy's own run folder."""
    def half(copy):
        plan = {(c, b): _argv(b, c) for c in HALF_CONDS for b in ("loopgain", "settle")}
        return _runs(copy, plan, JOBS - 1)

    def opened(copy):
        plan = {(c, "settle"): _argv("settle", c) for c in OPEN_CONDS}
        plan[(bench.TYPICAL, "loopgain")] = _argv("loopgain", bench.TYPICAL)
        res = _runs(copy, plan, 1)
        wave = read_run(copy.build / "amp" / "settle" / bench.TYPICAL.tag, "settle", "settle.txt", ["out"])
        return res, wave
    return faultcopy.run_all(tmp_path_factory.mktemp("amp_faults"), {"amp/comp_half": half, "amp/comp_open": opened})


@pytest.fixture(scope="module")
def design_loop():
    """The design's own (unpatched) loop gain at every point of the output range of every loop-gain
    condition, in this process: {(Cond, DAC current): figures}."""
    return bench.loop_points(HALF_CONDS)


def _check(copies, name, c, b, rid) -> dict:
    runs = faultcopy.result(copies, name)
    runs = runs[0] if name == "amp/comp_open" else runs
    r = runs[(c, b)]
    ch = r.check(rid, "amp")
    assert ch["cond"] == c.cond(), (ch["cond"], c.cond())
    # the copy's exit code follows its own checks against its open list, as any command's
    assert r.exit == (1 if any(x["status"] in open_figures.FAILING for x in r.checks) else 0), r.out[-2000:]
    return ch


def _points(ch: dict) -> dict:
    """The phase margin at each point of the output range, from the check's printed condition:
    'lowest at 1 mA (0 mA: 49.7, 0.5 mA: 47.3 deg; ...' -> {0.0: 49.7, 0.0005: 47.3, 0.001: value}."""
    m = re.search(r"lowest at ([\d.]+) mA \(([^;]*) deg;", ch["condition"])
    assert m, ch["condition"]
    pts = {float(m.group(1)) * 1e-3: float(ch["value"])}
    pts.update({float(a) * 1e-3: float(v) for a, v in re.findall(r"([\d.]+) mA: (-?[\d.]+)", m.group(2))})
    assert sorted(pts) == pytest.approx(sorted(bench.LOOP_CURRENTS)), (pts, ch["condition"])
    return {i: pts[min(pts, key=lambda k: abs(k - i))] for i in bench.LOOP_CURRENTS}


@pytest.mark.spice
@pytest.mark.parametrize("cond", HALF_CONDS, ids=[c.tag for c in HALF_CONDS])
def test_comp_half_fails_the_phase_margin(copies, design_loop, cond):
    """comp_half fails the phase-margin row by its plain verdict at each loop-gain condition, below the
    design's own figure there (the design misses too at some conditions: listed). At code 0, where the
    design has its most margin, halving Cc costs more than 10 deg; at every point it costs something."""
    ch = _check(copies, "amp/comp_half", cond, "loopgain", "phase_margin")
    design = bench.loop_worst({i: design_loop[(cond, i)] for i in bench.LOOP_CURRENTS})["pm"]
    run = faultcopy.result(copies, "amp/comp_half")[(cond, "loopgain")]
    print(f"comp_half phase margin {cond.text()}: {ch['value']:.2f} deg ({ch['status']} in the copy, exit "
          f"{run.exit}), design {design:.2f} deg")
    assert ch["passed"] is False, ch
    assert ch["value"] < design, (ch["value"], design)
    drops = {i: design_loop[(cond, i)]["pm"] - p for i, p in _points(ch).items()}
    print("  cost " + ", ".join(f"{bench.ma(i)}: {d:.1f} deg" for i, d in drops.items()))
    assert drops[0.0] > 10.0, drops
    assert all(d > 0.5 for d in drops.values()), drops


@pytest.mark.spice
@pytest.mark.parametrize("cond", HALF_CONDS, ids=[c.tag for c in HALF_CONDS])
def test_comp_half_settling_is_a_listed_escape(copies, cond):
    """Settling under comp_half, judged as the open list names the fault (fault: comp_half added to the
    copy's condition): a listed escape stays one (the check passes, the entry holds it), an escape the
    list does not name or a listed escape that is now caught fails here (open_figures.fault_caught)."""
    d = _check(copies, "amp/comp_half", cond, "settle", "settling")
    ch = spec.Check(d["block"], d["rid"], d["value"], d["passed"], d["condition"], {**d["cond"], "fault": "comp_half"})
    caught = open_figures.fault_caught(ch)
    print(f"comp_half settling {cond.text()}: {d['value'] * 1e9:.1f} ns, "
          + ("caught" if caught else "listed escape: " + "; ".join(e.measured for e in ch.open_entries())))
    assert caught or d["passed"] is True


def test_only_comp_half_settling_escapes():
    """The one listed escape of a planted fault is the specification's comp_half on settling, at each
    loop-gain condition (the patch's conditions); the phase margin and comp_open are caught (a listed
    escape on them would hide a broken check)."""
    esc = [e for e in open_figures.misses() if e.fault != "none"]
    assert {(e.fault, e.row) for e in esc} == {("comp_half", "settling")}, esc
    where = {(e.cond()["corner"], float(e.cond()["vdd"]), float(e.cond()["temp"])) for e in esc}
    assert where == {(c.corner, c.vdd, c.temp) for c in HALF_CONDS}, where


@pytest.mark.spice
@pytest.mark.parametrize("cond", OPEN_CONDS, ids=[c.tag for c in OPEN_CONDS])
def test_comp_open_fails_settling(copies, cond):
    """The settling row catches the opened compensation: the output never enters the 0.024 % band (the
    bench's infinite reading), unlisted, so the command exits 1."""
    d = _check(copies, "amp/comp_open", cond, "settle", "settling")
    print(f"comp_open settling {cond.text()}: {d['value']} s ({d['status']}, exit "
          f"{faultcopy.result(copies, 'amp/comp_open')[0][(cond, 'settle')].exit})")
    assert d["passed"] is False and d["status"] == "fail", d
    assert math.isinf(d["value"]), d
    assert faultcopy.result(copies, "amp/comp_open")[0][(cond, "settle")].exit == 1


@pytest.mark.spice
def test_comp_open_oscillates_and_fails_the_phase_margin(copies):
    """Without the Miller branches the loop has a negative phase margin and still rings 1.4 us after the
    step at typical (seen: rail-to-rail-scale ringing, 1.6 V peak-to-peak, at 1.6..2.2 us)."""
    d = _check(copies, "amp/comp_open", bench.TYPICAL, "loopgain", "phase_margin")
    print(f"comp_open phase margin {bench.TYPICAL.text()}: {d['value']:.1f} deg ({d['status']} in the copy)")
    assert d["passed"] is False and d["value"] < 0, d
    w = faultcopy.result(copies, "amp/comp_open")[1]
    late = (w["x"] > 1.6e-6) & (w["x"] < 2.19e-6)
    print(f"  output peak-to-peak 1.6..2.19 us after the step: {np.ptp(w['out'][late]):.3f} V")
    assert np.ptp(w["out"][late]) > 0.1, np.ptp(w["out"][late])
