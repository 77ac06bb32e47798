"""The model's gates and its judged or reported extremes, each fed planted figures just past its edge.

- agree.compare: a comparison is held only when the transistor's figure exceeds ten floors (ratio error
  and ripple, exactly ten floors is not held), its relative difference is taken against the transistor's
  figure, and an unmeasured (NaN) floor counts as zero, never as NaN;
- agree.evaluate / report / main: the worst comparison is the largest (unequal rows, both orders), each
  set's printed worst is its largest, one comparison past 20 % among passing ones fails the command, and
  nothing resolved fails it;
- agree_report: the report's worst, bare-worst, per-sample worst and closure columns are maxima (both
  orders), a condition that does not agree is FAIL and sets the exit code, the window check keeps only
  outputs above ten resolutions and its largest shift;
- inl: the row's figure is the worst sample's max |INL| (both orders), the INL with ripple is the worst
  instant, the command's printed worst sample, max, p99 and median and its yields (|x| <= 1 LSB, exactly
  1 LSB counts as met), and its exit code on a miss; measured_draws refuses a sample without a measured
  transfer, reports the transfer's spread min..max and keeps only the rotated, unstretched samples asked;
- network: the reported stage ripple is the larger of the two outputs' (both orders);
- divider, ripple: their refusals (an overlap longer than its phase with the others fine, tail edges, a
  tail longer than its phase, glitch window, gap mode, a non-positive filter time constant, a filter
  without tau) and a moment on a zero-length transition (no division by zero);
- waves: a crossing landing on a sample, repeated time points, a phase's window membership at both ends,
  the quiet interior's ends and its minimum just past each side, a phase without a next rise, a
  transition cut by the transient's end, a stopped ring counter (NaN), and the closure and ripple
  resolution as the largest over the outputs;
- transition: the handover estimate needs both its inputs and is nought on a symmetric overlap.
"""
from __future__ import annotations

import argparse
import re
import types
from pathlib import Path

import numpy as np
import pytest

from olswapdac.model import agree, agree_report, inl, network as net, waves
from olswapdac.model.divider import Divider, filter_taus
from olswapdac.model.measurement import StageMeasurement
from olswapdac.model.ripple import first_order_steady

CASES = Path(__file__).resolve().parents[1] / "cases"
I0, T0, TAU = 1.25e-4, 1e-6, 5e-6
CD = dict(corner="mos_tt", vdd=3.3, temp=27.0, view="schematic", mc=1, seed=99)   # on no open-list entry


def _m(sample=0, resolution=1e-8, **kw) -> StageMeasurement:
    """A closed-form sample (no transient): unequal elements, unequal phases (every output's error nonzero)."""
    d = np.array([0.01, -0.004, 0.002, -0.008])
    T = T0 * (1 + np.array([0.02, -0.015, 0.005, -0.01]))
    return StageMeasurement(corner="mos_tt", vdd=3.3, temp=27.0, seed=7, sample=sample, rotation=True,
                            phase_durations=T.tolist(), transition_durations=[0.0] * 4,
                            element_currents=np.repeat((I0 * (1 + d))[:, None], 4, 1).tolist(),
                            filter={"order": 1, "tau": TAU}, resolution=resolution, **kw)


def _model(m):
    div = agree.model_of(agree.model_inputs(m), True)
    return div.ratio_errors(), agree.ripple_pp(div, m.filter)


# ------------------------------------------------------------------ agree.compare: floors and the ratio

def test_relative_difference_is_taken_against_the_transistor_figure():
    """Transistor figures 1/0.82 of the model's: 18 % off the transistor's (passes), 22 % off the model's
    (would fail); every ratio and ripple row says 18 %."""
    m = _m()
    ratio, ripple = _model(m)
    m.ratio_error = {o: v / 0.82 for o, v in ratio.items()}
    m.ripple_pp = {o: v / 0.82 for o, v in ripple.items()}
    rows = agree.compare(m)
    assert sorted((r["q"], r["out"]) for r in rows) == sorted(
        [("ratio_error", o) for o in ratio] + [("ripple_pp", o) for o in ripple])
    for r in rows:
        assert r["rel"] == pytest.approx(0.18, rel=1e-9), r
        assert agree.within_limit(r["rel"])


@pytest.mark.parametrize("sign", [1, -1])
def test_a_ratio_figure_of_exactly_ten_floors_is_reported_not_held(sign):
    """Held when it exceeds ten floors: one ulp above is held; exactly ten and one ulp below are not."""
    m = _m(resolution=1e-8)
    edge = agree.RESOLVED * 1e-8
    for meas, held in ((np.nextafter(edge, 1.0), True), (edge, False), (np.nextafter(edge, 0.0), False)):
        m.ratio_error = {"o2": 5e-5, "o1a": sign * float(meas), "o1b": -5e-5}
        r = {x["out"]: x for x in agree.compare(m) if x["q"] == "ratio_error"}
        assert r["o1a"]["res"] == 1e-8
        assert (r["o1a"]["rel"] is not None) is held, (meas, held)
        assert r["o2"]["rel"] is not None and r["o1b"]["rel"] is not None


def test_a_ripple_figure_is_held_only_above_ten_ripple_resolutions():
    rres = 2e-9
    m = _m(extra={"ripple_resolution": rres})
    edge = agree.RESOLVED * rres
    for meas, held in ((edge * 1.001, True), (np.nextafter(edge, 1.0), True), (edge, False),
                       (edge * 0.999, False), (2 * rres, False)):
        m.ripple_pp = {"o1a": float(meas)}
        (r,) = [x for x in agree.compare(m) if x["q"] == "ripple_pp"]
        assert r["res"] == rres
        assert (r["rel"] is not None) is held, (meas, held)


def test_an_unmeasured_floor_counts_as_zero_not_nan():
    """A floor not measured (NaN) is left out of the largest: the other floor, or 0, never NaN (a NaN floor
    would leave every comparison unresolved)."""
    m = _m(resolution=float("nan"))
    assert agree.floor(m, {"closure": -3e-9}, "ratio_error") == 3e-9
    assert agree.floor(m, {"closure": float("nan")}, "ratio_error") == 0.0
    assert agree.floor(m, {}, "ripple_pp") == 0.0
    assert agree.floor(_m(resolution=1e-9), {"closure": float("nan")}, "ratio_error") == 1e-9


# ------------------------------------------------------------------ agree.evaluate / report / main

def _row(rel, q="ratio_error", out="o1a"):
    return dict(q=q, out=out, meas=1e-6, model=1e-6 * (1 + (rel or 0.0)), res=1e-9, rel=rel, diag=0.0,
                closure=0.0, phys=None)


def _planted(monkeypatch, rels: dict):
    """agree.compare replaced: sample n gives rows of the (quantity, rel) in rels[n]."""
    monkeypatch.setattr(agree, "compare", lambda m, x=None: [_row(rel, q) for q, rel in rels[m.sample]])


def _samples(order):
    return [types.SimpleNamespace(sample=i) for i in order]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_evaluate_keeps_the_largest_difference_per_quantity(monkeypatch, order):
    _planted(monkeypatch, {0: [("ratio_error", 0.05), ("ripple_pp", 0.21)],
                           1: [("ratio_error", 0.19), ("ripple_pp", 0.02), ("ratio_error", None)]})
    ev = agree.evaluate({"nominal": _samples(order)})
    assert (ev["worst"]["ratio_error"]["rel"], ev["worst"]["ratio_error"]["sample"]) == (0.19, 1)
    assert (ev["worst"]["ripple_pp"]["rel"], ev["worst"]["ripple_pp"]["sample"]) == (0.21, 0)
    assert (ev["n_res"], ev["n_unres"], ev["unresolved_samples"]) == (4, 1, {("nominal", 1)})
    assert agree.agrees(ev) is False      # the one ripple past 20 % among passing comparisons


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_report_prints_each_sets_largest_and_fails_on_one_miss(monkeypatch, capsys, order):
    _planted(monkeypatch, {0: [("ratio_error", 0.05)], 1: [("ratio_error", 0.201)], 2: [("ratio_error", 0.12)]})
    ev = agree.evaluate({"nominal": _samples(order), "stretch 1.1": _samples((0, 2))})
    assert agree.report(ev, "test", CD) == 1
    out = capsys.readouterr().out
    assert re.search(r"^\s+nominal ratio_error\s+worst 20\.1% over 3 comparison", out, re.M), out
    assert re.search(r"^\s+stretch 1\.1 ratio_error\s+worst 12\.0% over 2 comparison", out, re.M), out
    assert "worst ratio_error: 20.1% (nominal sample 1 o1a" in out and "FAIL" in out


def test_report_passes_when_every_comparison_is_within(monkeypatch, capsys):
    _planted(monkeypatch, {0: [("ratio_error", 0.05)], 1: [("ratio_error", 0.2)], 2: [("ripple_pp", 0.12)]})
    assert agree.report(agree.evaluate({"nominal": _samples((0, 1, 2))}), "test", CD) == 0
    assert "PASS" in capsys.readouterr().out


def test_nothing_resolved_fails_the_command(monkeypatch, capsys):
    """Every comparison below its floor: the command fails and says why (never a pass on nothing)."""
    m = _m(resolution=1.0, extra={"ripple_resolution": 1.0, "interchange": []})
    ratio, ripple = _model(m)
    m.ratio_error, m.ripple_pp = ratio, ripple
    monkeypatch.setattr(agree.bench, "run_samples",
                        lambda corner, vdd, temp, mc, seed, stretch=None, **kw: [m] if stretch is None else [])
    args = argparse.Namespace(corner="mos_tt", vdd=3.3, temp=27.0, mc=1, seed=99, jobs=0, view="schematic")
    assert agree.main(args) == 1
    out = capsys.readouterr().out
    assert "0 comparison(s) resolved, 6 unresolved" in out and "FAIL: nothing resolved" in out


# ------------------------------------------------------------------ agree_report

def _r(label, sample, q, out, rel, meas=1e-6, diag=0.0, closure=0.0, model=None):
    return dict(set=label, sample=sample, q=q, out=out, rel=rel, meas=meas, diag=diag, closure=closure,
                model=meas if model is None else model, res=1e-9, phys=None)


@pytest.mark.parametrize("rev", [False, True])
def test_report_worst_and_bare_worst_are_the_largest(rev):
    rows = [_r("nominal", 0, "ratio_error", "o2", 0.03, diag=0.5e-6),
            _r("nominal", 1, "ratio_error", "o2", 0.17, diag=0.9e-6),
            _r("nominal", 2, "ratio_error", "o2", None, diag=0.0),             # unresolved: left out
            _r("stretch 1.1", 0, "ratio_error", "o2", 0.4, diag=0.0)]          # another set
    ev = {"rows": rows[::-1] if rev else rows}
    assert agree_report._worst(ev, "nominal", "ratio_error") == 0.17
    assert agree_report._bare_worst(ev, "nominal", "ratio_error") == pytest.approx(0.5)
    assert agree_report._worst(ev, "nominal", "ripple_pp") is None


@pytest.mark.parametrize("rev", [False, True])
def test_sample_rows_show_each_samples_largest(rev):
    rows = [_r("nominal", 3, "ratio_error", "o2", 0.02, closure=1e-9),
            _r("nominal", 3, "ratio_error", "o1a", 0.12, closure=-5e-9),
            _r("nominal", 3, "ratio_error", "o1b", None, closure=2e-9),
            _r("nominal", 3, "ripple_pp", "o2", 0.03),
            _r("nominal", 3, "ripple_pp", "o1a", 0.08)]
    lines = agree_report._sample_rows({"rows": rows[::-1] if rev else rows})
    assert len(lines) == 3
    assert "| 12.0% (1 unres.) | 5.0e-09 |" in lines[2], lines[2]
    assert lines[2].endswith("| 8.0% |"), lines[2]


def _fake_sets(labels=("nominal", "stretch 1.02", "stretch 1.1")):
    return {lab: [types.SimpleNamespace(sample=s, resolution=1e-9) for s in range(3)] for lab in labels}


def test_condition_verdict_is_the_agreement_of_its_worst(monkeypatch):
    """report's _condition: one comparison past 20 % among passing ones is a condition that does not agree."""
    a = argparse.Namespace(mc=3, seed=7, jobs=0, fresh=False, stretched_mc=None)
    sets = _fake_sets(("nominal",))
    monkeypatch.setattr(agree, "run", lambda ns: (sets, "cond"))
    for worst, ok in ((0.201, False), (0.2, True)):
        _planted(monkeypatch, {0: [("ratio_error", 0.05)], 1: [("ratio_error", worst)], 2: [("ripple_pp", 0.1)]})
        assert agree_report._condition(a, "mos_tt", 3.3, 27.0, "schematic")[2] is ok


def _planted_conditions(monkeypatch, bad: str, asked: list):
    """agree_report._condition replaced: each condition's rows; `bad` has one ratio comparison at 25 %."""
    def cond(a, corner, vdd, temp, view):
        asked.append(corner)
        worst = 0.25 if corner == bad else 0.12
        rows = [_r(lab, s, "ratio_error", "o2", rel, closure=clo)
                for lab in ("nominal", "stretch 1.02", "stretch 1.1")
                for s, rel, clo in ((0, 0.05, 1e-9), (1, worst, -4e-9), (2, None, 2e-9))]
        # below their floor: nominal's at exactly ten resolutions (not above them), the others' above
        rows[2]["meas"] = agree.RESOLVED * 1e-9
        rows += [_r(lab, 0, "ripple_pp", "o1a", 0.03) for lab in ("nominal", "stretch 1.02", "stretch 1.1")]
        ev = dict(rows=rows, worst={}, n_res=0, n_unres=0,
                  unresolved_samples={(lab, 2) for lab in ("nominal", "stretch 1.02", "stretch 1.1")})
        return _fake_sets(), ev, worst <= 0.2
    monkeypatch.setattr(agree_report, "_condition", cond)


def test_extracted_report_fails_with_one_condition_that_does_not_agree(monkeypatch, tmp_path):
    monkeypatch.setattr(agree_report, "DOCS", tmp_path)
    asked = []
    _planted_conditions(monkeypatch, "mos_ss", asked)
    a = argparse.Namespace(corners="", view="extracted")
    assert agree_report.extracted_report(a, "stamp") == 1
    assert asked == [c[0] for c in agree_report.CORNERS] and len(asked) == 3
    md = (tmp_path / "agreement_extracted.md").read_text()
    verdicts = dict(re.findall(r"^\| (mos_\w+) [^|]* \| (PASS|FAIL) \|$", md, re.M))
    assert verdicts == {"mos_tt": "PASS", "mos_ss": "FAIL", "mos_ff": "PASS"}, md
    assert re.search(r"^\| mos_ss [^|]*\| nominal \| 25\.0% \| 3\.0% \| 1 \|$", md, re.M), md
    asked.clear()
    _planted_conditions(monkeypatch, "mos_tt", asked)
    assert agree_report.extracted_report(argparse.Namespace(corners="mos_ff,mos_ss"), "stamp") == 0
    assert asked == ["mos_ss", "mos_ff"]


def test_agreement_report_fails_with_one_condition_that_does_not_agree(monkeypatch, tmp_path):
    """The schematic report (docs/agreement.md) on planted conditions: the verdict, the exit code, the worst
    and the closure maximum per set, the held worst and the closure-only count per condition, and the
    window check's and the physical estimate's figures as given."""
    from olswapdac.blocks.stage.diagnostics import charge_bookkeeping
    monkeypatch.setattr(agree_report, "DOCS", tmp_path)
    monkeypatch.setattr(agree_report.provenance, "stamp", lambda cmd: f"Made by `{cmd}`.")
    monkeypatch.setattr(charge_bookkeeping, "gap_per_period", lambda *a, **k: 1e-16)
    monkeypatch.setattr(agree_report, "_nominal_checks",
                        lambda sets: dict(window=0.0123, corr=[0.7, 0.95, 0.8], rms=[1.0], phys=[0.3, 0.6, 0.1]))
    asked = []
    _planted_conditions(monkeypatch, "mos_ff", asked)
    assert agree_report.main(["--mc", "3"]) == 1
    md = (tmp_path / "agreement.md").read_text()
    verdicts = dict(re.findall(r"^\| (mos_\w+) [^|]* \| (PASS|FAIL) \| \d+ \|$", md, re.M))
    assert verdicts == {"mos_tt": "PASS", "mos_ss": "PASS", "mos_ff": "FAIL"}, md
    # condition | set | ratio worst | bare | ripple worst | bare | unresolved | closure max
    assert re.search(r"^\| mos_ff [^|]*\| stretch 1\.1 \| 25\.0% \| 100\.0% \| 3\.0% \| 100\.0% \| 1 \| 4\.0e-09 \|$",
                     md, re.M), md
    assert re.search(r"mos_ff [^:]*: 6 ratio comparison\(s\) held, worst 25\.0%; 3 below their floor \(reported\), "
                     r"2 of them only because of the closure", md), md
    assert re.search(r"correlation with the measured switch-current charge 0\.70\.\.0\.95 .* worst 60%", md), md
    assert "by at most 1.23% of the measured one" in md
    _planted_conditions(monkeypatch, "none", [])
    assert agree_report.main(["--mc", "3"]) == 0


def test_window_check_keeps_held_outputs_and_the_largest_shift(monkeypatch):
    """_nominal_checks on planted inputs: the model's ratio error with the wider window's charge moves each
    output by a planted shift; an output at or below ten resolutions is left out, the largest of the others
    (relative to the measured figure) is the figure, over the samples in either order."""
    shift = {"o2": 2e-8, "o1a": 9e-8, "o1b": 5e-7}            # b - a of each output, per sample below

    class FakeDivider:
        def __init__(self, I, T, tr, Q, *a, **k):
            self.Q = Q

        def ratio_errors(self):
            return {o: float(self.Q) * s for o, s in shift.items()}

    monkeypatch.setattr(agree_report, "Divider", FakeDivider)
    monkeypatch.setattr(agree_report.transient, "load_waves", lambda m: {})
    monkeypatch.setattr(agree_report.transient, "inputs",
                        lambda m, d: dict(I=None, T=None, tr=None, q_excess=np.float64(0.0)))
    monkeypatch.setattr(agree_report.waves, "phases", lambda d, a, b, level: [])
    monkeypatch.setattr(agree_report.waves, "transition_excess",
                        lambda d, spans, I, lo, hi: (np.float64(1.0), None, np.float64(0.0), None))
    res = 1e-8
    edge = agree.RESOLVED * res
    # sample 0: o2 shifted 2e-8 on 1e-6 (2 %), o1a 9e-8 on 1e-6 (9 %), o1b exactly ten resolutions (left out)
    # sample 1: o1a 9e-8 on 3e-6 (3 %), o1b below ten resolutions (left out), o2 2e-8 on 2e-6 (1 %)
    m0 = types.SimpleNamespace(resolution=res, vdd=3.3, extra={"window": (0.0, 1.0)},
                               ratio_error={"o2": 1e-6, "o1a": -1e-6, "o1b": edge})
    m1 = types.SimpleNamespace(resolution=res, vdd=3.3, extra={"window": (0.0, 1.0)},
                               ratio_error={"o2": 2e-6, "o1a": 3e-6, "o1b": -0.5 * edge})
    for ms in ([m0, m1], [m1, m0]):
        assert agree_report._nominal_checks({"nominal": ms})["window"] == pytest.approx(0.09)
    # with only sample 1 the largest held shift is o1a's 3 %
    assert agree_report._nominal_checks({"nominal": [m1]})["window"] == pytest.approx(0.03)


# ------------------------------------------------------------------ inl: the row, the instants, the command

COND_FAIL = dict(weights="schematic", dem="on", corner="mos_ff", vdd=3.6, temp=-40.0, mc=2, seed=1)  # unlisted


@pytest.mark.parametrize("vals", [[0.5, 1.5], [1.5, 0.5]])
def test_inl_row_holds_the_worst_sample(vals):
    c = inl.checks(types.SimpleNamespace(inl_max=np.array(vals)), COND_FAIL)
    assert c.value == 1.5 and c.passed is False
    c = inl.checks(types.SimpleNamespace(inl_max=np.array(vals) / 1.5), COND_FAIL)   # the worst at 1 LSB
    assert c.value == 1.0 and c.passed is True


@pytest.mark.parametrize("order", [(0.5, 3.0), (3.0, 0.5)])
def test_best_fit_inl_is_the_largest_deviation_from_the_least_squares_line(order):
    """Two samples, the MSB off by 0.5 and 3 LSB: each one's best-fit max |INL| against numpy's own line fit."""
    W = np.stack([_msb_off(e) for e in order])
    lin, _ = inl.linearity(W)
    for i, w in enumerate(W):
        out = inl.code_bits() @ w
        slope, icpt = np.polyfit(inl.CODES, out, 1)
        assert lin.inl_bf_max[i] == pytest.approx(np.abs((out - (slope * inl.CODES + icpt)) / slope).max(), rel=1e-6)
    assert lin.inl_bf_max[order.index(3.0)] > 5 * lin.inl_bf_max[order.index(0.5)]


def _msb_off(e):
    """Ideal weights with the MSB e LSB high: endpoint max |INL| = 8191 e / (16383 + e)."""
    w = net.ideal_weights().copy()
    w[0] += e * net.LSB
    return w


@pytest.mark.parametrize("order", [(0.5, 3.0), (3.0, 0.5)])
def test_inl_with_ripple_is_the_worst_instant(order):
    W = np.stack([np.stack([_msb_off(e) for e in order]), np.stack([_msb_off(0.2)] * 2)])   # (2, 2, 14)
    got = inl.inl_at_instants(W)
    np.testing.assert_allclose(got, [8191 * 3.0 / (16383 + 3.0), 8191 * 0.2 / (16383 + 0.2)], rtol=1e-9)


def _planted_inl(monkeypatch, tmp_path, inl_max, dnl_max, inl_inst):
    """inl.run, linearity and inl_at_instants replaced by planted figures (M samples)."""
    M = len(inl_max)
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path))
    nw = net.Network(np.zeros((M, 14)), np.zeros((M, 4, 14)), np.full((M, 5), 1e-9), notes=[])
    monkeypatch.setattr(inl, "run", lambda *a, **k: nw)
    lin = inl.Linearity(np.array(inl_max, float), np.array(inl_max, float) / 2, np.array(dnl_max, float),
                        np.arange(M) + 100, np.arange(M) + 200)

    def linearity(W, keep=None):
        if keep is None:
            return lin, None
        return lin, (np.zeros(16384), np.zeros(16384), np.zeros(16383))
    monkeypatch.setattr(inl, "linearity", linearity)
    monkeypatch.setattr(inl, "inl_at_instants", lambda W_inst: np.array(inl_inst, float))


def _inl_args(**kw):
    a = dict(stages=5, passive=4, dem="on", mc=3, seed=1, weights="schematic", corner="mos_ff", vdd=3.6,
             temp=-40.0)
    a.update(kw)
    return argparse.Namespace(**a)


@pytest.mark.parametrize("rev", [False, True])
def test_inl_command_reports_the_worst_sample_and_its_yields(monkeypatch, tmp_path, capsys, rev):
    """Planted per-sample figures: max |INL| 0.25, 2.0 and exactly 1.0 LSB (1 LSB meets |x| <= 1 LSB), in
    both orders; the printed worst sample, median/p99/max, the yields and the row's verdict (fail: exit 1)."""
    o = (lambda x: x[::-1]) if rev else (lambda x: x)
    _planted_inl(monkeypatch, tmp_path, o([0.25, 2.0, 1.0]), o([0.5, 1.0, np.nextafter(1.0, 2.0)]),
                 o([0.75, 2.5, 1.0 + 1e-9]))
    assert inl.main(_inl_args()) == 1
    out = capsys.readouterr().out
    w = 1                                                       # the 2.0 LSB sample's index
    code = 101
    assert f"worst sample {w}: INL 2 LSB at code {code}," in out, out
    p99 = np.percentile([0.25, 2.0, 1.0], 99)
    assert f"max |INL| endpoint  (LSB): 1 median, {p99:.4g} p99, 2 max" in out, out
    assert f"(LSB): 1 median, {np.percentile([0.75, 2.5, 1.0 + 1e-9], 99):.4g} p99, 2.5 max" in out, out
    assert "yield |INL| <= 1 LSB: 66.7%  (|DNL| <= 1 LSB: 66.7%; INL with ripple: 33.3%)" in out, out
    assert re.search(r"^\s+FAIL\s+14-bit INL .*\s2 LSB", out, re.M), out


def test_inl_command_exit_code_follows_the_row(monkeypatch, tmp_path, capsys):
    for worst, rc in ((np.nextafter(1.0, 2.0), 1), (1.0, 0)):
        _planted_inl(monkeypatch, tmp_path, [0.5, worst], [0.1, 0.2], [0.6, 0.9])
        assert inl.main(_inl_args(mc=2)) == rc
        assert ("FAIL" in capsys.readouterr().out) == bool(rc)


# ------------------------------------------------------------------ inl: the measured stage samples

def _stage(sample=0, transfer=-1e-3, **kw) -> StageMeasurement:
    m = StageMeasurement.load(CASES / "model_stage_measurement.json")
    m.sample, m.transfer_error = sample, transfer
    for k, v in kw.items():
        setattr(m, k, v)
    return m


def test_measured_draws_refuse_a_sample_without_its_transfer():
    with pytest.raises(ValueError, match="carries no transfer_error"):
        inl.measured_draws("schematic", 2, 5, measurements=[_stage(0), _stage(1, float("nan"))])


@pytest.mark.parametrize("rev", [False, True])
def test_measured_draws_report_the_transfer_spread_low_to_high(rev):
    ms = [_stage(0, -2e-3), _stage(1, 1e-3)]
    _, notes = inl.measured_draws("schematic", 2, 5, measurements=ms[::-1] if rev else ms)
    assert "mean -5.000e-04, spread -2.000e-03..+1.000e-03 over 2 sample(s)" in notes[1], notes
    assert "cycled" not in notes[0]
    _, notes = inl.measured_draws("schematic", 3, 5, measurements=ms)
    assert "cycled over 3 Monte Carlo samples" in notes[0]


def test_measured_draws_drop_the_charge_when_one_sample_lacks_it():
    draws, _ = inl.measured_draws("schematic", 2, 5, measurements=[_stage(0), _stage(1, transition_charge=[])])
    assert draws[0].Q is None
    draws, _ = inl.measured_draws("schematic", 2, 5, measurements=[_stage(0), _stage(1)])
    assert draws[0].Q is not None and draws[0].Q.shape == (2, 4, 4)


def test_stage_measurements_take_rotated_unstretched_samples_of_the_range_once(monkeypatch, tmp_path):
    """Only rotated, unstretched samples 0..mc-1, one per spice seed: a static sample, a stretched one,
    sample mc and a second run of the same spice seed are each left out."""
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path))
    plant = {"a": _stage(0, extra={"spice_seed": 10}), "b": _stage(1, extra={"spice_seed": 11}),
             "c": _stage(0, rotation=False, extra={"spice_seed": 12}),
             "d": _stage(0, extra={"spice_seed": 13, "stretch": 1.1}),
             "e": _stage(2, extra={"spice_seed": 14}),
             "f": _stage(1, extra={"spice_seed": 11, "periods": 12})}
    for name, m in plant.items():
        m.seed = 7
        m.save(tmp_path / "stage" / name / "measurement.json")
    got = inl.stage_measurements("schematic", ("mos_tt", 3.3, 27.0), 7, 2)
    assert [(m.sample, m.extra["spice_seed"]) for m in got] == [(0, 10), (1, 11)]
    assert [m.sample for m in inl.stage_measurements("schematic", None, 7, 3)] == [0, 1, 2]


# ------------------------------------------------------------------ network: the reported stage ripple

def _ripple_draw(d):
    I = np.repeat((0.25 * (1 + np.array(d)))[None, :, None], 4, axis=2)     # (1, 4, 4), static over phases
    T = np.array([[1.03, 0.99, 0.99, 0.99]]) * net.T_CLK
    return [net.StageDraw(I, T=T, transfer=np.zeros(1))] + \
        [net.StageDraw(np.full((1, 4, 4), 0.25), transfer=np.zeros(1)) for _ in range(4)]


@pytest.mark.parametrize("d", [(0.02, 0.02, -0.02, -0.02), (0.02, -0.02, 0.02, -0.02)])
def test_network_stage_ripple_is_the_larger_output(d):
    """Stage 1's reported ripple is the larger of its o2 and o1a p-p after the filter (planted so that o2
    is the larger in one case and o1a in the other)."""
    nw = net.build(np.random.default_rng(0), 1, 5, 4, True, _ripple_draw(d), mismatch=False)
    div = Divider(_ripple_draw(d)[0].I[0] * net.FULL_SCALE / 2, _ripple_draw(d)[0].T[0])
    f = div.filtered(net.filter_tau())
    pp = {o: float(f[o].pp) for o in ("o2", "o1a")}
    assert abs(pp["o2"] - pp["o1a"]) > 0.1 * max(pp.values()), pp
    assert nw.ripple_pp[0, 0] == pytest.approx(max(pp.values()), rel=1e-9), pp


# ------------------------------------------------------------------ divider and ripple: their refusals

def _div_el():
    return np.repeat((1e-4 * (1 + np.array([0.01, -0.004, 0.002, -0.008])))[:, None], 4, axis=1)


def test_an_overlap_longer_than_one_phase_is_refused_when_the_others_are_fine():
    T = np.full(4, 1e-6)
    ov = np.array([1e-9, 1e-9, 1.2e-6, 1e-9])            # transition 2 longer than phases 2 and 3
    with pytest.raises(ValueError, match="overlap is longer than the phase"):
        Divider(_div_el(), T, -ov).slot_average()
    # shorter than the phase by 2 ns: phases 2 and 3 each keep 8 ns alone, accepted
    fit = np.array([1e-9, 1e-9, 0.99e-6, 1e-9])
    assert np.all(np.isfinite(Divider(_div_el(), T, -fit).slot_average()))


def test_a_tail_needs_one_more_edge_than_its_bins():
    T, tr = np.full(4, 1e-6), np.full(4, -0.5e-9)
    tail = np.zeros((4, 4, 2))
    for edges in (np.array([10e-9, 20e-9]), np.array([10e-9, 20e-9, 30e-9, 40e-9])):
        with pytest.raises(ValueError, match="one more than its bins"):
            Divider(_div_el(), T, tr, np.zeros((4, 4)), tail=tail, tail_edges=edges)
    Divider(_div_el(), T, tr, np.zeros((4, 4)), tail=tail, tail_edges=np.array([10e-9, 20e-9, 30e-9]))


def test_a_tail_longer_than_one_phase_is_refused():
    T, tr = np.array([1e-6, 1e-6, 0.3e-6, 1e-6]), np.full(4, -0.5e-9)
    tail = np.zeros((4, 4, 1))
    with pytest.raises(ValueError, match="tail is longer than the phase"):
        Divider(_div_el(), T, tr, np.zeros((4, 4)), tail=tail, tail_edges=np.array([10e-9, 400e-9])).segments()
    Divider(_div_el(), T, tr, np.zeros((4, 4)), tail=tail, tail_edges=np.array([10e-9, 250e-9])).segments()


def test_a_resolved_glitch_needs_its_window_and_the_gap_mode_is_one_of_two():
    T, tr = np.full(4, 1e-6), np.full(4, -0.5e-9)
    with pytest.raises(ValueError, match="needs its window"):
        Divider(_div_el(), T, tr, np.zeros((4, 4)), glitch=np.zeros((4, 4, 3)))
    with pytest.raises(ValueError, match="gap_mode must be 'lost' or 'hold'"):
        Divider(_div_el(), T, tr, gap_mode="keep")


def test_a_moment_on_a_zero_length_transition_lands_at_its_start():
    """Q1 on a transition of length 0: no second impulse (nothing divided by zero), all of Q at the start."""
    T, tr = np.full(4, 1e-6), np.array([0.0, -1e-9, 0.0, -1e-9])
    Q, Q1 = np.full((4, 4), 2e-15), np.full((4, 4), 1e-24)
    d, u, q = Divider(_div_el(), T, tr, Q, Q1=Q1).segments()
    assert np.all(np.isfinite(q))
    np.testing.assert_allclose(q[1], Q[0])                      # transition 0 (length 0): Q whole at its start
    np.testing.assert_allclose(q[5], Q[2])
    np.testing.assert_allclose(q[3], Q[1] - Q1[1] / 1e-9)       # transition 1 (1 ns): Q - Q1/d at its start


@pytest.mark.parametrize("tau", [0.0, -1e-6, np.array([5e-6, 0.0])])
def test_a_filter_time_constant_must_be_positive(tau):
    with pytest.raises(ValueError, match="time constant must be positive"):
        first_order_steady(np.full((2, 2), 1e-6), np.full((2, 2), 1e-4), np.zeros((2, 2)), tau)


def test_a_filter_without_tau_is_refused():
    with pytest.raises(ValueError, match="has no 'tau'"):
        filter_taus({"order": 1})
    with pytest.raises(ValueError, match="first-order ripple filters only"):
        filter_taus({"order": 2, "tau": 1e-6})
    assert filter_taus({"tau": 1e-6}) == 1e-6


# ------------------------------------------------------------------ waves: the window readers

EDGE, OV = 2e-9, 1e-9


def _waves(periods=3, extra_o1a=None):
    """Ideal gates of 1 us phases with 1 ns overlaps, constant element currents split between the
    conducting switches, the outputs the slots' sum (extra_o1a(t), when given, added to o1a's output)."""
    starts = np.arange(4 * periods) * T0
    t = np.unique(np.concatenate([np.linspace(0, starts[-1] + T0, 120001),
                                  *[[s - OV, s - OV + EDGE] for s in starts]]))
    t = t[t >= 0]
    I = I0 * (1 + np.array([1e-3, -2e-3, 0.5e-3, 0.5e-3]))
    d = {"x": t}
    gate = np.zeros((4, len(t)))
    for j, s in enumerate(starts):
        g = np.clip((t - s) / EDGE + 0.5, 0, 1) * np.clip((s + T0 + OV - t) / EDGE + 0.5, 0, 1)
        gate[j % 4] = np.maximum(gate[j % 4], g)
    for p in range(4):
        d[f"g{p}"] = 3.3 * gate[p]
    on = gate / np.maximum(gate.sum(0), 1e-30)
    for k in range(4):
        d[f"el{k}"] = np.full_like(t, I[k])
        for p in range(4):
            d[f"sw{k}{p}"] = I[k] * on[p]
    slots = waves.slot_currents(d)
    for o, sl in (("o2", (0, 1)), ("o1a", (2,)), ("o1b", (3,))):
        d[f"i_{o}"] = -sum(slots[s] for s in sl)
    if extra_o1a is not None:
        d["i_o1a"] = d["i_o1a"] + extra_o1a(t)
    a = 4 * T0 + 0.3 * T0
    return d, a, a + 4 * T0


def test_a_crossing_that_lands_on_a_sample_is_found_once():
    t = np.arange(6.0)
    v = np.array([0.0, 1.0, 2.0, 1.0, 0.0, 0.0])
    np.testing.assert_allclose(waves.crossings(t, v, 1.0, True), [1.0])
    np.testing.assert_allclose(waves.crossings(t, v, 1.0, False), [3.0])


def test_ddt_skips_repeated_time_points():
    t = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    y = 2.0 * t
    np.testing.assert_allclose(waves.ddt(t, y), 2.0)


def test_a_phase_belongs_to_the_window_its_centre_lies_in():
    """[a, b): a phase whose centre is exactly a is in, exactly b is out."""
    d, a, b = _waves()
    every = waves.phases(d, 0.0, 1.0, 1.65)
    r, f, _ = every[2][1]
    c = 0.5 * (r + f)
    assert [s[0] for s in waves.phases(d, c, c + 4 * T0, 1.65)[2]] == [r]
    assert waves.phases(d, c - 4 * T0, c, 1.65)[2] == [every[2][0]]


def test_quiet_interior_starts_after_the_later_gate_and_ends_before_the_earlier():
    d, a, b = _waves()
    spans = waves.phases(d, a, b, 1.65)
    q = waves.quiet_interior(d, spans, 1.65)
    for p in range(4):
        (r, f, nr), = spans[p]
        pf = waves.crossings(d["x"], d[f"g{(p - 1) % 4}"], 1.65, False)
        pf = pf[np.argmin(np.abs(pf - r))]
        assert pf > r and nr < f                     # overlaps: the previous gate falls after this one rises
        assert q[p][0] == pytest.approx((pf + waves.Q_POST, nr - waves.Q_PRE), abs=1e-15)


def test_quiet_interior_of_just_under_its_minimum_is_refused():
    d, a, b = _waves()
    spans = waves.phases(d, a, b, 1.65)
    (r, f, nr), = spans[1]
    pf = waves.crossings(d["x"], d["g0"], 1.65, False)
    u0 = pf[np.argmin(np.abs(pf - r))] + waves.Q_POST
    for quiet, ok in ((waves.MIN_QUIET * 1.01, True), (waves.MIN_QUIET * 0.99, False)):
        end = u0 + quiet + waves.Q_PRE
        sp = [list(s) for s in spans]
        sp[1] = [(r, end, end)]
        if ok:
            assert waves.quiet_interior(d, sp, 1.65)[1][0][1] - u0 == pytest.approx(quiet)
        else:
            with pytest.raises(ValueError, match="between its transition windows"):
                waves.quiet_interior(d, sp, 1.65)


def test_a_phase_without_a_next_rise_makes_no_transition():
    spans = [[(0.0, 1.0, 0.99)], [(1.0, 2.0, float("nan"))], [], []]
    assert list(waves.transitions(spans)) == [(0, 1, 0.99, 1.0, True)]


def test_a_transition_cut_by_the_transients_end_is_not_counted():
    """Two periods of phases; the data cut 0.5 ns into the second period's last transition (after phase 3):
    that transition is left out and the first period's one stands alone, so the excess is that of whole
    transitions (nought for these ideal waveforms), not a mean with the cut one's."""
    d, _, _ = _waves()
    spans = waves.phases(d, 0.9 * T0, 8.9 * T0, 1.65)     # phases 1..8
    assert [len(s) for s in spans] == [2, 2, 2, 2]
    (_, f3, nr3) = spans[3][1]
    cut = min(f3, nr3) + 0.5e-9
    dc = {k: (v[d["x"] <= cut] if isinstance(v, np.ndarray) else v) for k, v in d.items()}
    I = np.array([[I0 * (1 + e)] * 4 for e in (1e-3, -2e-3, 0.5e-3, 0.5e-3)])
    q, _, _, _ = waves.transition_excess(dc, spans, I)
    assert np.abs(q).max() < 1e-18, q


def test_a_stopped_ring_counter_gives_nan_inputs():
    d, a, b = _waves()
    d["g2"] = np.zeros_like(d["x"])                           # gate 2 never turns on
    x = waves.event_inputs(d, a, b, 1.65, 4 * T0)
    assert x["n_periods"] == 0 and np.all(np.isnan(x["T"])) and np.all(np.isnan(x["I"]))
    assert x["closure"] != x["closure"]


@pytest.mark.parametrize("extra", ["closure", "ripple"])
def test_closure_and_ripple_resolution_are_the_worst_output(extra):
    """o1a's output is given a charge the switch currents do not carry (closure) or a ripple growing from
    one period to the next (ripple resolution): the figure is o1a's, the largest over the outputs."""
    if extra == "closure":
        f = lambda t: np.full_like(t, 1e-9)                                         # noqa: E731
    else:
        f = lambda t: 1e-9 * (t / T0) * np.sin(2 * np.pi * t / (0.37 * T0))          # noqa: E731
    d, a, b = _waves(extra_o1a=f)
    x = waves.event_inputs(d, a, b, 1.65, 4 * T0)
    clo = {o: abs(v) for o, v in x["closure_by_output"].items()}
    if extra == "closure":
        assert clo["o1a"] > 2 * max(clo["o2"], clo["o1b"]) and x["closure"] == clo["o1a"]
    t = d["x"]
    last, prev = (t >= b - 4 * T0) & (t <= b), (t >= b - 8 * T0) & (t <= b - 4 * T0)
    per = {o: abs(np.ptp(d[f"i_{o}"][last]) - np.ptp(d[f"i_{o}"][prev])) for o in ("o2", "o1a", "o1b")}
    assert x["ripple_resolution"] == max(per.values())
    if extra == "ripple":
        assert per["o1a"] > 10 * max(per["o2"], per["o1b"]) and x["ripple_resolution"] == per["o1a"]


# ------------------------------------------------------------------ transition: the physical estimate

def test_handover_estimate_needs_both_its_inputs_and_is_zero_on_a_symmetric_overlap():
    """Mirror-symmetric gate edges, equal thresholds: the old slot keeps half of the overlap, exactly the
    model's rule, so the handover charge is nought (the rule without its half overlap would give
    I x overlap / 2, 6e-14 C here)."""
    from olswapdac.model import transition
    d, a, b = _waves()
    assert not transition.has_inputs(dict(d, vth00=0.5)) and not transition.has_inputs(dict(d, c0=0.0))
    for k in range(4):
        d[f"c{k}"] = np.zeros_like(d["x"])
        for p in range(4):
            d[f"vth{k}{p}"] = np.full_like(d["x"], 0.5)
    assert transition.has_inputs(d)
    I = np.array([[I0 * (1 + e)] * 4 for e in (1e-3, -2e-3, 0.5e-3, 0.5e-3)])
    q = transition.handover_charge(d, waves.phases(d, a, b, 1.65), I)
    assert np.abs(q).max() < 1e-3 * I0 * OV / 2, q


# ---------------------------------------------------------------- what is not a number is refused

@pytest.mark.parametrize("q", ["ratio_error", "ripple_pp"])
@pytest.mark.parametrize("where", ["first", "second"])
def test_a_transistor_figure_that_is_not_a_number_is_refused_in_either_order(q, where):
    """Two samples, one with a NaN transistor figure (ratio error or ripple of o1a): the agreement
    raises naming it, whichever sample comes first; it is never counted unresolved nor dropped from the
    worst pick. Both samples finite: no error."""
    good, bad = _m(sample=0), _m(sample=1)
    for m in (good, bad):
        m.ratio_error, m.ripple_pp = _model(m)
    assert agree.evaluate({"nominal": [good, bad]})["n_res"] > 0
    setattr(bad, q, dict(getattr(bad, q), o1a=float("nan")))
    ms = [good, bad] if where == "second" else [bad, good]
    with pytest.raises(ValueError, match=r"sample 1: .*o1a: transistor nan is not a number"):
        agree.evaluate({"nominal": ms})


def test_a_model_figure_that_is_not_a_number_is_refused():
    """An element current that is NaN makes every model figure NaN: refused, not compared."""
    m = _m()
    m.ratio_error, m.ripple_pp = _model(m)
    x = agree.model_inputs(m)
    x["I"] = x["I"].copy()
    x["I"][0, 0] = np.nan
    with pytest.raises(ValueError, match="model nan is not a number"):
        agree.compare(m, x=x)


def test_a_transition_the_window_cuts_is_no_charge_of_zero():
    """One period whose data end 0.5 ns into the handover after phase 3: that handover is not measured,
    and its charge is refused (it read 0 before); the whole period reads every phase."""
    d, a, b = _waves()
    spans = waves.phases(d, a, b, 1.65)
    I = np.array([[I0 * (1 + e)] * 4 for e in (1e-3, -2e-3, 0.5e-3, 0.5e-3)])
    q = waves.transition_excess(d, spans, I)[0]
    assert np.all(np.abs(q).sum(-1) > 0)
    (_, f3, nr3), = spans[3]
    cut = min(f3, nr3) + 0.5e-9
    dc = {k: (v[d["x"] <= cut] if isinstance(v, np.ndarray) else v) for k, v in d.items()}
    with pytest.raises(ValueError, match=r"transitions after phase\(s\) \[3\] lie outside the window"):
        waves.transition_excess(dc, spans, I)
