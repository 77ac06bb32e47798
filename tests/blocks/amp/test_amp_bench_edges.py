"""The amplifier benches' readings and verdicts fed directly, without a simulator: the waveform and data
files each bench reads are written here (the run and the file reader replaced by the test), so that each
reading follows in closed form and each gate can be put just past its edge on both sides.

- the loop gain: the crossing finder, the Tian reading of a known loop (GBW, phase margin, no gain
  margin without a -180 deg crossing), two Tian runs on different frequencies refused, and the rows as
  the lowest point of the output range in both orders (a NaN point is the worst);
- the settling bench's second readings (tail fit, slew estimate): the slower direction is the figure;
- THD from the fft bench (every harmonic 2..6 summed), PSRR, input-referred noise, the swing rows as the
  lower and higher of the two ends in both orders, the quiescent current's sign, and the output stage's
  1 % capability range;
- refusals: an extracted view whose pins are not the schematic's, an unknown view or bench;
- measure_many hands each item its own results; the command's exit code follows its checks;
- the post-layout report's verdicts and exit code from either view's checks;
- the Verilog-A model's compiler run refused on a non-zero exit or a missing output;
- the hand analysis' PSRR verdict at its limit.
"""
from __future__ import annotations

import argparse
import math
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from olswapdac.blocks.amp import bench, postlayout, sizing
from olswapdac import pdk
from olswapdac.blocks.amp import verilog_a_model as vamodel
from olswapdac.flow import spec
from olswapdac.tools.errors import ToolError
from olswapdac.tools.ngspice import WaveformError

# a condition no entry of docs/open_figures.yaml names (26 C is no datasheet temperature): a miss here fails
UNLISTED = bench.Cond("mos_tt", 26.0, 3.3)
GBW_LIM = spec.limit("amp", "gbw", "min")
PSRR_LIM = spec.limit("amp", "psrr", "min")


@pytest.fixture(autouse=True)
def _own_build(tmp_path, monkeypatch):
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path / "build"))


def _files(monkeypatch, data: dict):
    """The bench's run replaced by nothing and its reader by `data` ({file name: columns})."""
    monkeypatch.setattr(bench, "_run", lambda deck, c, name: Path("/nonexistent") / name)
    monkeypatch.setattr(bench, "read_run", lambda d, name, fname, names: {k: np.asarray(v) for k, v in
                                                                          data[fname].items()})


# ------------------------------------------------------------------------------------------- loop gain
def test_crossing_on_a_sample_exactly_at_the_level_is_found():
    x = np.array([1.0, 10.0, 100.0])
    assert bench._cross(x, np.array([2.0, 0.0, -2.0]), 0.0) == pytest.approx(10.0)
    # a flat stretch lying on the level is passed over to the sample where the curve leaves it
    assert bench._cross(x, np.array([0.0, 0.0, -1.0]), 0.0) == pytest.approx(10.0)


def test_no_crossing_reads_nan():
    x = np.array([1.0, 10.0, 100.0])
    r = bench._cross(x, np.array([2.0, 1.0, 0.5]), 0.0)
    assert r != r


def _tian_loop(f, fu=50e6, cg=1e-12, zy=100.0):
    """Both Tian runs of a loop with an integrator A = fu/(jf), a gate capacitance cg and a feedback-side
    resistance zy (the model double_injection solves): T = A Zg/(Zg + Zy)."""
    w = 2 * np.pi * f
    a = fu / (1j * f)
    zg = 1 / (1j * w * cg)
    vx1 = -1 / (1 + a + zy / zg)
    ix1 = vx1 / zg
    vx2 = zg / (1 + zg * (1 + a) / zy)
    ix2 = -(1 + a) * vx2 / zy
    return (vx1, ix1, vx2, ix2), a * zg / (zg + zy)


def test_tian_reading_of_a_known_loop():
    """GBW and phase margin of T = (fu/jf) / (1 + j 2 pi f Cg Zy) read by the bench's arithmetic: the
    unity crossing just below fu, 90 deg less the gate pole's lag; no -180 deg crossing: no gain margin."""
    f = np.logspace(2, np.log10(2e9), 300)
    (vx1, ix1, vx2, ix2), t = _tian_loop(f)
    np.testing.assert_allclose(bench.double_injection(vx1, ix1, vx2, ix2), t, rtol=1e-9)
    r = bench.loop_figures(f, t)
    fp = 1 / (2 * np.pi * 1e-12 * 100.0)
    fu = 50e6 / math.sqrt(1 + (50e6 / fp) ** 2)       # first order in the small pole's lag
    assert r["gbw"] == pytest.approx(fu, rel=2e-3)
    assert r["pm"] == pytest.approx(90 - math.degrees(math.atan(r["gbw"] / fp)), abs=0.05)
    assert math.isinf(r["gm"]) and r["gm"] > 0 and r["f180"] != r["f180"]


def _tian_files(f1, f2):
    """Tian run 1 on f1, run 2 on f2, the open-loop run (T itself) on f1."""
    (vx1, ix1, _, _), t = _tian_loop(f1)
    (_, _, vx2, ix2), _ = _tian_loop(f2)
    return {"tian1.txt": {"x": f1, "vr": vx1.real, "vi": vx1.imag, "ir": ix1.real, "ii": ix1.imag},
            "tian2.txt": {"x": f2, "vr": vx2.real, "vi": vx2.imag, "ir": ix2.real, "ii": ix2.imag},
            "ol.txt": {"x": f1, "fr": -t.real, "fi": -t.imag, "nr": np.ones_like(f1), "ni": np.zeros_like(f1)}}


def test_loopgain_refuses_tian_runs_on_different_frequencies(monkeypatch):
    f = np.logspace(2, np.log10(2e9), 300)
    _files(monkeypatch, _tian_files(f, f))
    r = bench.loopgain(bench.TYPICAL, plot=False)
    assert r["c_gate"] == pytest.approx(1e-12, rel=1e-9)
    assert r["gbw"] == pytest.approx(r["gbw_ol"], rel=1e-9) and 49e6 < r["gbw"] < 50e6
    g = f.copy()
    g[150] *= 1.001
    _files(monkeypatch, _tian_files(f, g))
    with pytest.raises(WaveformError, match="different frequencies"):
        bench.loopgain(bench.TYPICAL, plot=False)


def _pt(gbw, pm):
    return dict(gbw=gbw, pm=pm, gm=10.0, gbw_ol=gbw, pm_ol=pm, dc_db=80.0, idac=0.0)


@pytest.mark.parametrize("order", [(0.0, 0.5e-3, 1e-3), (1e-3, 0.5e-3, 0.0)], ids=["rising", "falling"])
def test_loop_rows_are_the_lowest_point_each_where_it_occurs(order):
    """GBW lowest at 0.5 mA, phase margin lowest at 1 mA (each row its own point), in both orders of the
    points; the checks carry those values and name their currents."""
    pts = {0.0: _pt(55e6, 70.0), 0.5e-3: _pt(41e6, 66.0), 1e-3: _pt(48e6, 61.0)}
    pts = {i: pts[i] for i in order}
    w = bench.loop_worst(pts)
    assert (w["gbw"], w["gbw_at"], w["pm"], w["pm_at"]) == (41e6, 0.5e-3, 61.0, 1e-3)
    gbw, pm = bench.loop_checks(UNLISTED, pts)
    assert (gbw.rid, gbw.value, gbw.passed) == ("gbw", 41e6, True)
    assert (pm.rid, pm.value, pm.passed) == ("phase_margin", 61.0, True)
    assert gbw.condition.startswith(f"{UNLISTED.text()}: lowest at 0.5 mA (")
    assert pm.condition.startswith(f"{UNLISTED.text()}: lowest at 1 mA (")


@pytest.mark.parametrize("first", [True, False])
def test_a_nan_gbw_point_is_the_worst_and_refused(first):
    pts = {0.0: _pt(55e6, 70.0), 1e-3: _pt(float("nan"), 65.0)}
    if not first:
        pts = dict(reversed(list(pts.items())))
    w = bench.loop_worst(pts)
    assert w["gbw_at"] == 1e-3 and w["gbw"] != w["gbw"]
    with pytest.raises(spec.InvalidFigure, match="amp.gbw"):
        bench.loop_checks(UNLISTED, pts)


# ---------------------------------------------------------------------- settling: the second readings
DT = 0.5e-9
T1, T2, TEND = bench.SETTLE_T


def _steps(tau_r, tau_f, v0=1.65, v1=2.35):
    t = np.arange(round(TEND / DT) + 1) * DT
    v = np.full_like(t, v0)
    up = t >= T1
    v[up] = v1 - (v1 - v0) * np.exp(-(t[up] - T1) / tau_r)
    dn = t >= T2
    vt2 = v1 - (v1 - v0) * math.exp(-(T2 - T1) / tau_r)
    v[dn] = v0 + (vt2 - v0) * np.exp(-(t[dn] - T2) / tau_f)
    return t, v


@pytest.mark.parametrize("tau_r,tau_f", [(15e-9, 10e-9), (10e-9, 15e-9)])
def test_tail_fit_reads_each_step_and_the_slower_is_the_figure(tau_r, tau_f):
    """The exponential fit of the error envelope finds each step's time constant; its settling reading is
    tau ln(1/band) of the slower step, in both orders."""
    res = bench.settle_reading(*_steps(tau_r, tau_f), DT)
    fit = bench.settle_tail_fit(res)
    assert fit["tau_rise"] == pytest.approx(tau_r, rel=1e-3)
    assert fit["tau_fall"] == pytest.approx(tau_f, rel=1e-3)
    slow = max(tau_r, tau_f) * math.log(1 / bench.SETTLE_TOL)
    assert fit["settling"] == pytest.approx(slow, rel=1e-3)
    assert fit["settling"] == max(fit["rise"], fit["fall"]) > min(fit["rise"], fit["fall"]) + 30e-9


def test_tail_fit_with_fewer_than_five_points_reads_nan():
    """A step whose error falls from 4x to 1/4 of the band within four samples has no tail to fit: NaN,
    not a line through a few points; the other step is still read."""
    tau = 0.6e-9
    res = bench.settle_reading(*_steps(tau, 15e-9), DT)
    t, v, tol = res["t"], res["v"], res["tol"]
    ts, te, vf = res["edges"][0]
    m = (t >= ts) & (t <= te)
    env = np.maximum.accumulate(np.abs(v[m] - vf)[::-1])[::-1]
    n = int(np.count_nonzero(env > tol / 4)) - int(np.count_nonzero(env > 4 * tol))
    assert 2 <= n < 5, n
    fit = bench.settle_tail_fit(res)
    assert fit["rise"] != fit["rise"] and fit["tau_rise"] != fit["tau_rise"]
    assert fit["tau_fall"] == pytest.approx(15e-9, rel=1e-3)


def _ramps(sr_up, sr_dn, v0=1.65, v1=2.35):
    """Linear ramps (no settling tail) from v0 to v1 at sr_up after T1 and back at sr_dn after T2."""
    t = np.arange(round(TEND / DT) + 1) * DT
    v = np.where(t < T1, v0, np.minimum(v0 + sr_up * (t - T1), v1))
    v = np.where(t < T2, v, np.maximum(v1 - sr_dn * (t - T2), v0))
    step = v1 - v0
    return {"t": t, "v": v, "step": step, "edges": ((T1, T2 - 0.1e-6, v1), (T2, TEND - 0.1e-6, v0))}


@pytest.mark.parametrize("sr_up,sr_dn", [(20e6, 10e6), (10e6, 20e6)])
def test_slew_estimate_takes_each_steepest_slope_and_the_slower_direction(sr_up, sr_dn):
    res = _ramps(sr_up, sr_dn)
    h = bench.slew_single_pole(res, 50e6)
    assert h["sr_rise"] == pytest.approx(sr_up, rel=1e-6)
    assert h["sr_fall"] == pytest.approx(sr_dn, rel=1e-6)
    tau = sizing.R_F * sizing.C_F + 1 / (2 * math.pi * 50e6)
    lin = math.log(1 / bench.SETTLE_TOL) * tau
    slow = min(sr_up, sr_dn)
    assert h["settling"] == pytest.approx(max(res["step"] - slow * tau, 0) / slow + lin, rel=1e-6)
    assert h["settling"] == max(h["rise"], h["fall"]) > min(h["rise"], h["fall"])


# ------------------------------------------------------------------------------ fft, psrr, noise
def _sine(harm: dict, cycles=11, npts=2048, amp=0.35):
    fs = npts / (cycles / bench.F_SIG)
    t = 1 / bench.F_SIG + np.arange(npts + 1) / fs
    v = 2.2 + amp * np.sin(2 * np.pi * bench.F_SIG * t)
    for h, a in harm.items():
        v = v + a * amp * np.sin(2 * np.pi * h * bench.F_SIG * t + 0.3 * h)
    return {"fft.txt": {"x": t, "out": v}}


@pytest.mark.parametrize("harm", [{2: 1e-4, 3: 1e-4}, {3: 1e-4, 6: 3e-5}, {2: 3e-5, 5: 1e-4}],
                         ids=["hd2+hd3", "hd3+hd6", "hd2+hd5"])
def test_thd_sums_every_harmonic_two_to_six(monkeypatch, harm):
    """Coherent tones read exactly: THD = 10 log(sum a_h^2) over the harmonics 2..6 each present, and the
    least-squares reading of the same samples agrees."""
    _files(monkeypatch, _sine(harm))
    r = bench.fft(bench.TYPICAL, plot=False)
    want = 10 * math.log10(sum(a ** 2 for a in harm.values()))
    assert r["thd"] == pytest.approx(want, abs=0.01)
    assert bench.thd_lsq(r["v"], r["cycles"]) == pytest.approx(want, abs=0.01)


def test_psrr_reads_the_supply_gain_at_its_frequency(monkeypatch):
    """|v(out)/v(vdd)| at 1 kHz (rising 20 dB/decade elsewhere) just under the gain the PSRR limit allows:
    PSRR just over the limit, passes; just over that gain, misses."""
    f = np.logspace(1, 8, 141)
    g_lim = 10 ** (-PSRR_LIM / 20)
    for g, ok in ((g_lim * (1 - 1e-9), True), (g_lim * (1 + 1e-6), False)):
        h = g * f / bench.F_PSRR
        _files(monkeypatch, {"psrr.txt": {"x": f, "re": h * 0.6, "im": -h * 0.8}})
        r = bench.psrr(UNLISTED)
        assert r["psrr"] == pytest.approx(-20 * math.log10(g), abs=1e-9)
        assert spec.check("amp", "psrr", r["psrr"]).passed is ok


def test_noise_row_is_the_input_referred_density(monkeypatch):
    f = np.logspace(1, 8, 141)
    _files(monkeypatch, {"noise.txt": {"x": f, "inn": 12e-9 * (1 + 1e3 / f), "on": 30e-9 * np.ones_like(f)}})
    r = bench.noise(bench.TYPICAL, plot=False)
    assert r["noise"] == pytest.approx(12e-9 * 1.1, rel=1e-9)
    assert r["out_noise"] == pytest.approx(30e-9, rel=1e-9)


@pytest.mark.parametrize("col", ["inn", "on"])
@pytest.mark.parametrize("bad", [0.0, -1e-12])
def test_a_noise_spectrum_not_positive_is_no_reading(monkeypatch, col, bad):
    """A spectrum that is zero or negative at one frequency (a run where nothing was noisy there) is no
    reading (exit 2), whichever column; and a density of zero handed to the row is no reading of it
    either, while the smallest positive one is."""
    f = np.logspace(1, 8, 141)
    data = {"x": f, "inn": 12e-9 * np.ones_like(f), "on": 30e-9 * np.ones_like(f)}
    data[col] = data[col].copy()
    data[col][70] = bad
    _files(monkeypatch, {"noise.txt": data})
    with pytest.raises(WaveformError, match=f"{col} holds a density that is not positive"):
        bench.noise(bench.TYPICAL, plot=False)
    with pytest.raises(spec.InvalidFigure, match="amp.noise"):
        spec.check("amp", "noise", 0.0)
    assert spec.check("amp", "noise", 1e-15).passed is True


# ---------------------------------------------------------------------------------------- swing
def _bipolar(sign=1.0):
    """The +-5 mA sweep: transimpedance 500 Ohm within +-2 mA, 1.5 % lower to +-3 mA, 400 Ohm beyond."""
    n = np.arange(-500, 501)
    i = n * 1e-5
    mid = np.abs(n[:-1] + 0.5)
    slope = np.where(mid <= 200, 500.0, np.where(mid <= 300, 492.5, 400.0))
    v = np.concatenate([[0.0], np.cumsum(slope * 1e-5)])
    v = 2.0 + sign * (v - v[500])
    return {"x": i, "out": v, "vrf": sign * (v - 2.0)}


def _swing_files(code0, fs, iq_reading=-1.2e-3, sign=1.0):
    x = np.linspace(0, sizing.I_FS, 101)
    return {"iq.txt": {"i": np.array([iq_reading])},
            "dacrange.txt": {"x": x, "out": code0 + (fs - code0) * x / sizing.I_FS},
            "swing.txt": _bipolar(sign)}


@pytest.mark.parametrize("code0,fs", [(2.0, 2.68), (2.68, 2.0)], ids=["rising", "falling"])
def test_swing_rows_are_the_lower_and_the_higher_end(monkeypatch, code0, fs):
    _files(monkeypatch, _swing_files(code0, fs))
    r = bench.swing(UNLISTED)
    assert (r["swing_low"], r["swing_high"]) == (pytest.approx(2.0), pytest.approx(2.68))
    assert (r["v_code0"], r["v_fs"]) == (pytest.approx(code0), pytest.approx(fs))


def test_quiescent_current_keeps_the_sign_of_the_supply_current(monkeypatch):
    """i(VDD) = -1.2 mA (the supply sources it) reads 1.2 mA; a supply that sinks current reads negative,
    which the iq row refuses as no reading."""
    _files(monkeypatch, _swing_files(2.0, 2.68, iq_reading=-1.2e-3))
    assert bench.swing(UNLISTED)["iq"] == pytest.approx(1.2e-3)
    _files(monkeypatch, _swing_files(2.0, 2.68, iq_reading=1.2e-3))
    iq = bench.swing(UNLISTED)["iq"]
    assert iq == pytest.approx(-1.2e-3)
    with pytest.raises(spec.InvalidFigure, match="amp.iq"):
        spec.check("amp", "iq", iq)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["rising", "falling"])
def test_output_capability_is_the_range_within_one_percent(monkeypatch, sign):
    """The reported capability: where the incremental transimpedance stays within 1 % of its value at 0:
    +-2 mA (1.5 % off beyond, 0.75 % at the joint), 1.0 .. 3.0 V, low end below high end either way."""
    _files(monkeypatch, _swing_files(2.0, 2.68, sign=sign))
    r = bench.swing(UNLISTED)
    assert r["rt"] == pytest.approx(sign * 500.0)
    assert r["cap_i"] == (pytest.approx(-2e-3), pytest.approx(2e-3))
    assert (r["cap_low"], r["cap_high"]) == (pytest.approx(1.0), pytest.approx(3.0))


# ----------------------------------------------------------------------------------- refusals
def test_extracted_view_refuses_pins_unlike_the_schematics(monkeypatch, tmp_path):
    pins = bench.subckt(cdl=True).split(f".subckt {bench.layout.CELL} ")[1].split("\n")[0].split()
    body = "C1 inn 0 1f\n.ends\n"

    def net(order):
        p = tmp_path / "amp_pex.spice"
        p.write_text(f".subckt {bench.layout.CELL} {' '.join(order)}\n{body}")
        return p
    monkeypatch.setattr(bench.extraction, "extracted_netlist", lambda block, build: net(pins))
    assert bench.extracted_lines().endswith(body)
    swapped = [pins[1], pins[0], *pins[2:]]
    monkeypatch.setattr(bench.extraction, "extracted_netlist", lambda block, build: net(swapped))
    with pytest.raises(ToolError, match="differ from the schematic"):
        bench.extracted_lines()


def test_an_unknown_view_or_bench_is_refused():
    with pytest.raises(ValueError, match="schematic_typo"):
        bench.dut_lines(bench.Cond(model="schematic_typo"))
    with pytest.raises(ValueError, match="settling"):
        bench.measure(UNLISTED, "settling", plot=False)


# ---------------------------------------------------------------------------- measure_many, main
def test_measure_many_hands_each_item_its_own_results(monkeypatch):
    """A loop-gain item takes its three points of the output range, the next item the next result."""
    a, b = bench.TYPICAL, bench.EXTREMES[0]
    gbw = {a.tag: 45e6, b.tag: 38e6}

    def job(j):
        c, which, idac, plot = j
        if which == "loopgain":
            return _pt(gbw[c.tag] + idac * 1e9, 65.0 + idac * 1e3)
        return ["settle", c.tag]
    monkeypatch.setattr(bench, "_job", job)
    monkeypatch.setattr(bench, "parallel_map", lambda fn, items, workers=None, progress=None: [fn(x) for x in items])
    out = bench.measure_many([(a, "loopgain"), (b, "settle"), (b, "loopgain")])
    assert len(out) == 3
    assert [(c.rid, c.value, c.cond) for c in out[0]] == [("gbw", 45e6, a.cond()), ("phase_margin", 65.0, a.cond())]
    assert out[1] == ["settle", b.tag]
    assert [(c.rid, c.value, c.cond) for c in out[2]] == [("gbw", 38e6, b.cond()), ("phase_margin", 65.0, b.cond())]


@pytest.mark.parametrize("gbw,code", [(GBW_LIM, 0), (GBW_LIM * (1 - 1e-6), 1)], ids=["at_limit", "just_below"])
def test_bench_command_exit_code_follows_its_checks(monkeypatch, capsys, gbw, code):
    seen = []

    def measure(c, which, plot=True, notes=None):
        seen.append((c, which))
        return [spec.check("amp", "gbw", gbw, cond=c.cond())]
    monkeypatch.setattr(bench, "measure", measure)
    args = argparse.Namespace(corner="mos_tt", temp=26.0, vdd=3.3, bench="loopgain", mc=0, seed=1, jobs=0,
                              res=None, cap=None)
    assert bench.main(args) == code
    assert seen == [(UNLISTED, "loopgain")]
    assert capsys.readouterr().out.startswith("PASS" if code == 0 else "FAIL")


# --------------------------------------------------------------------------------------- post-layout
def _views(sch_gbw=45e6, ext_gbw=45e6):
    res = {}
    for view, g in (("schematic", sch_gbw), ("extracted", ext_gbw)):
        cd = {**UNLISTED.cond(), "view": view}
        res[(view, UNLISTED)] = {"gbw": spec.check("amp", "gbw", g, cond=cd),
                                 "phase_margin": spec.check("amp", "phase_margin", 65.0, cond=cd),
                                 "settling": spec.check("amp", "settling", 200e-9, cond=cd),
                                 "thd": spec.check("amp", "thd", -95.0, cond=cd)}
    return res


BELOW = GBW_LIM * (1 - 1e-6)


@pytest.mark.parametrize("sch,ext,verdict,run,n", [
    (GBW_LIM, GBW_LIM, "PASS", "passes", 0),
    (GBW_LIM, BELOW, "FAIL", "fails", 1),
    (BELOW, GBW_LIM, "PASS", "fails", 1),
], ids=["both_pass", "extracted_misses", "schematic_misses"])
def test_postlayout_report_verdicts_follow_either_views_checks(sch, ext, verdict, run, n):
    res = _views(sch, ext)
    bad = postlayout.failures(res)
    assert len(bad) == n and all(c.value == BELOW for c in bad)
    txt = postlayout.report(res, 1.0, stamp="Made by a test.")
    assert f"Extracted view against the datasheet and the open list: **{verdict}**." in txt
    assert f"Run {run} ({n} figure(s) of either view failing or stale)" in txt


# CI's extracted short form over three conditions (tests/blocks/amp/test_amp_postlayout.py): moved off
# the open list's conditions by 1 C (every figure held against its limit alone), and the datasheet's own
UNLISTED3 = [UNLISTED, bench.Cond("mos_ss", 84.0, 3.0), bench.Cond("mos_ff", -39.0, 3.6)]
LISTED3 = list(postlayout.conditions())
PASSING = {"gbw": 45e6, "phase_margin": 65.0, "settling": 200e-9, "thd": -95.0}
AMP_LIMITS = {r: spec.limit("amp", r, "min" if r in ("gbw", "phase_margin") else "max") for r in PASSING}


def _three_views(conds, bad=None, row=None, value=None, base=None):
    """{("extracted", cond): {row: Check}} at each condition; condition `bad` has `value` in `row`."""
    res = {}
    for k, c in enumerate(conds):
        vals = dict(base or PASSING)
        if k == bad:
            vals[row] = value
        cd = {**c.cond(), "view": "extracted"}
        res[("extracted", c)] = {r: spec.check("amp", r, v, cond=cd) for r, v in vals.items()}
    return res


@pytest.mark.parametrize("bad", [0, 1, 2], ids=["typ", "ss", "ff"])
@pytest.mark.parametrize("row", list(PASSING))
def test_postlayout_fails_on_one_condition_just_past_a_limit(bad, row):
    """One condition's one figure just past its limit (below a min, above a max) fails while the two
    other conditions pass; at the limit it passes."""
    lim = AMP_LIMITS[row]
    step = abs(lim) * 1e-6
    past = lim - step if row in ("gbw", "phase_margin") else lim + step
    assert not postlayout.failures(_three_views(UNLISTED3, bad, row, lim))
    assert postlayout.extracted_ok(_three_views(UNLISTED3, bad, row, lim))
    assert not postlayout.extracted_ok(_three_views(UNLISTED3, bad, row, past))
    bad_checks = postlayout.failures(_three_views(UNLISTED3, bad, row, past))
    assert [(c.rid, c.cond["corner"], c.cond["temp"]) for c in bad_checks] == \
        [(row, UNLISTED3[bad].corner, UNLISTED3[bad].temp)]


def test_postlayout_fails_without_the_extracted_view(monkeypatch, tmp_path):
    """A removed input: no run, or the schematic view alone (all passing), fails the verdict, the report
    and the command's exit code."""
    sch = {k: v for k, v in _views().items() if k[0] == "schematic"}
    assert not postlayout.failures(sch)
    for res in ({}, sch):
        assert not postlayout.extracted_ok(res)
        assert "**FAIL (no extracted figure measured)**" in postlayout.report(res, 1.0, stamp="Made by a test.")
    monkeypatch.setattr(postlayout, "measure", lambda jobs=None, points=None: sch)
    monkeypatch.setattr(postlayout, "extraction_info", lambda: "")
    monkeypatch.setattr(postlayout.provenance, "stamp", lambda command: "Made by a test.")
    assert postlayout.main(["--out", str(tmp_path / "postlayout_amp.md")]) == 1
    assert postlayout.extracted_ok(_views())


@pytest.mark.parametrize("bad", [0, 2], ids=["typ", "ff"])
def test_postlayout_fails_on_one_listed_condition_that_now_passes(bad):
    """The other term: the extracted phase margin is a listed miss at typical and ff 3.6 V -40 C; one of
    them now passing (at its limit) is stale and fails, the rest as listed."""
    pm = AMP_LIMITS["phase_margin"]
    base = {**PASSING, "phase_margin": pm - 5.0}
    res = _three_views(LISTED3, base=base)
    res[("extracted", LISTED3[1])]["phase_margin"] = spec.check(
        "amp", "phase_margin", pm + 5.0, cond={**LISTED3[1].cond(), "view": "extracted"})   # ss: not listed
    assert not postlayout.failures(res)
    res[("extracted", LISTED3[bad])]["phase_margin"] = spec.check(
        "amp", "phase_margin", pm, cond={**LISTED3[bad].cond(), "view": "extracted"})
    assert [(c.rid, c.cond["corner"]) for c in postlayout.failures(res)] == [("phase_margin", LISTED3[bad].corner)]


@pytest.mark.parametrize("sch,ext,code", [(GBW_LIM, GBW_LIM, 0), (GBW_LIM, BELOW, 1), (BELOW, GBW_LIM, 1)],
                         ids=["both_pass", "extracted_misses", "schematic_misses"])
def test_postlayout_command_exit_code(monkeypatch, tmp_path, capsys, sch, ext, code):
    monkeypatch.setattr(postlayout, "measure", lambda jobs=None, points=None: _views(sch, ext))
    monkeypatch.setattr(postlayout, "extraction_info", lambda: "")
    monkeypatch.setattr(postlayout.provenance, "stamp", lambda command: "Made by a test.")
    out = tmp_path / "postlayout_amp.md"
    assert postlayout.main(["--out", str(out)]) == code
    assert out.read_text().startswith("# Post-layout amplifier")


# ---------------------------------------------------------------------------------- Verilog-A model
@pytest.mark.parametrize("rc,writes,ok", [(0, True, True), (1, True, False), (0, False, False)],
                         ids=["clean", "nonzero_exit_with_output", "no_output"])
def test_model_compile_refuses_a_failed_compiler_run(monkeypatch, rc, writes, ok):
    """openvaf's exit code and its output file are both held: a non-zero exit is a failure even when a file
    was written, a zero exit without the file too; neither leaves a model behind."""
    monkeypatch.setattr(vamodel, "require_tool", lambda name: "/bin/" + name)
    monkeypatch.setattr(pdk, "kit_version", lambda: "kit-test")

    def run(argv, capture_output=True, text=True):
        if argv[1] == "--version":
            return subprocess.CompletedProcess(argv, 0, f"openvaf test {rc}{writes}", "")
        if writes:
            Path(argv[-1]).write_text("osdi")
        return subprocess.CompletedProcess(argv, rc, "", "error: made up by the test")
    monkeypatch.setattr(vamodel.subprocess, "run", run)
    if ok:
        p = vamodel.compile_model()
        assert p.is_file() and p.suffix == ".osdi"
    else:
        with pytest.raises(ToolError, match="openvaf failed"):
            vamodel.compile_model()
        assert not list((Path(bench.build_dir("amp", "va"))).glob("*.osdi"))


# ------------------------------------------------------------------------------------ hand analysis
@pytest.mark.parametrize("delta,verdict", [(0.0, "confirmed"), (-1e-6, "confirmed only through the Y tracking")])
def test_hand_psrr_verdict_at_its_limit(monkeypatch, delta, verdict):
    """The PSRR row is confirmed outright when the bound (Y held still) meets the limit, at the limit
    itself; just below it, only through the Y tracking."""
    real = sizing.hand
    monkeypatch.setattr(sizing, "hand", lambda: {**real(), "psrr_bound": PSRR_LIM + delta})
    row = next(ln for ln in sizing.report().splitlines() if ln.startswith("| PSRR at 1 kHz |"))
    assert re.search(r"\| ([^|]*) \|$", row).group(1).startswith(verdict)
    if delta == 0.0:
        assert row.endswith("| confirmed |"), row
