"""The agreement check's logic, fed measurements whose 'transistor' answers are closed forms (not the model)."""
import argparse

import numpy as np
import pytest

from olswapdac.model import agree
from olswapdac.model.measurement import StageMeasurement

I, t, tau = 1.25e-4, 1e-6, 5e-6


def closed_form_sample(sample, x, eps, resolution=1e-8):
    """Element 0 off by x (the others by -x/3); phase durations t(1+eps).

    Ratio errors by the product form; o1a's ripple is a pulse of height 4xI/3 during phase 2 (element 0
    sits in slot 2 then) through one RC: pp = A (1-e^-a/tau)(1-e^-(P-a)/tau)/(1-e^-P/tau)."""
    d = np.array([x, -x / 3, -x / 3, -x / 3])
    e = np.array(eps)
    slot = [0.25 * sum(e[p] * d[(s - p) % 4] for p in range(4)) for s in range(4)]
    T = t * (1 + e)
    A, a, P = abs(4 * x * I / 3), T[2], T.sum()
    pp = A * (1 - np.exp(-a / tau)) * (1 - np.exp(-(P - a) / tau)) / (1 - np.exp(-P / tau))
    return StageMeasurement(
        corner="mos_tt", vdd=3.3, temp=27.0, seed=7, sample=sample, rotation=True,
        phase_durations=T.tolist(), transition_durations=[0.0] * 4,
        element_currents=np.repeat((I * (1 + d))[:, None], 4, 1).tolist(),
        filter={"order": 1, "tau": tau},
        ratio_error={"o2": (slot[0] + slot[1]) / 2, "o1a": slot[2], "o1b": slot[3]},
        ripple_pp={"o1a": float(pp)}, resolution=resolution,
        extra={"interchange": []})      # as the bench records a window that shows the planned rotation


SAMPLES = [closed_form_sample(0, 0.01, [0.02, -0.01, 0.0, -0.01]),
           closed_form_sample(1, -0.02, [-0.005, 0.01, 0.005, -0.01])]


def _args(**kw):
    a = dict(corner="mos_tt", vdd=3.3, temp=27.0, mc=2, seed=7, jobs=0, view="schematic")
    a.update(kw)
    return argparse.Namespace(**a)


def _fake(monkeypatch, samples):
    """The stage bench's samples replaced: these samples as the nominal set, no stretched sets."""
    def run_samples(corner, vdd, temp, mc, seed, stretch=None, **kw):
        return samples if stretch is None else []
    monkeypatch.setattr(agree.bench, "run_samples", run_samples)


def test_agrees_with_closed_forms(monkeypatch, capsys):
    _fake(monkeypatch, SAMPLES)
    assert agree.main(_args()) == 0
    out = capsys.readouterr().out
    assert "PASS" in out and "7 comparison(s) resolved" in out


def test_unresolved_is_not_agreement(monkeypatch, capsys):
    # equal phases: the true error is zero, so a coarse resolution leaves nothing to compare
    _fake(monkeypatch, [closed_form_sample(0, 0.01, [0, 0, 0, 0], resolution=1e-7)])
    rows = agree.compare(closed_form_sample(0, 0.01, [0, 0, 0, 0], resolution=1e-7))
    assert all(r["rel"] is None for r in rows if r["q"] == "ratio_error")
    assert agree.main(_args()) == 0  # the ripple is resolved and agrees
    assert "3 unresolved" in capsys.readouterr().out


def test_a_wrong_transistor_answer_fails(monkeypatch):
    bad = closed_form_sample(0, 0.01, [0.02, -0.01, 0.0, -0.01])
    bad.ratio_error = {k: 1.3 * v for k, v in bad.ratio_error.items()}
    _fake(monkeypatch, [bad])
    assert agree.main(_args()) == 1


@pytest.mark.parametrize("where", ["nominal", "stretched"])
def test_a_set_without_interchange_is_refused(monkeypatch, where):
    """A sample (nominal, or of a stretched set) whose window does not show the planned rotation: the
    agreement of figures after rotation is refused (stage bench.refuse_unrotated), naming the set."""
    bad = closed_form_sample(1, -0.02, [-0.005, 0.01, 0.005, -0.01])
    bad.extra["interchange"] = ["phase 1 (10.500..11.500 us): at its centre gates g0 high, not g1 alone"]

    def run_samples(corner, vdd, temp, mc, seed, stretch=None, **kw):
        if stretch is None:
            return [SAMPLES[0], bad] if where == "nominal" else SAMPLES
        return [bad] if where == "stretched" and stretch == agree.STRETCHES[-1] else []
    monkeypatch.setattr(agree.bench, "run_samples", run_samples)
    label = "nominal" if where == "nominal" else f"stretch {agree.STRETCHES[-1]:g}"
    with pytest.raises(ValueError, match=f"schematic {label}: no reading after rotation.*sample 1: phase 1"):
        agree.main(_args())


def test_sets_asked_of_the_bench(monkeypatch):
    """Nominal and each stretch, in both views, with the view, the R/C sections and --fresh passed on to
    the bench, and nothing else asked of it (the agreement simulates no planted fault)."""
    asked = []

    def run_samples(corner, vdd, temp, mc, seed, **kw):
        asked.append((mc, kw.get("stretch"), kw["view"], kw["reuse"], kw["res"]))
        assert set(kw) <= {"stretch", "view", "jobs", "reuse", "res", "cap"}, kw
        return []
    monkeypatch.setattr(agree.bench, "run_samples", run_samples)
    agree.run(_args(stretched_mc=1, fresh=True, res="res_bcs"))
    assert asked == [(2, None, "schematic", False, "res_bcs")] + \
        [(1, s, "schematic", False, "res_bcs") for s in agree.STRETCHES]
    asked.clear()
    agree.run(_args(view="extracted"))
    assert asked == [(2, None, "extracted", True, None)] + [(2, s, "extracted", True, None) for s in agree.STRETCHES]


def test_ladder_steady_against_an_ode_solver():
    """The closed-form ladder steady state against scipy's integrator over many periods."""
    from scipy.integrate import solve_ivp
    from olswapdac.model.ripple import ladder_matrices, ladder_steady
    r1, r2, c1, c2 = 1600.0, 1600.0, 1e-11, 2e-11
    d = np.array([3e-7, 1e-7, 2e-7, 1.5e-7])
    u = np.array([1e-4, 1.3e-4, 0.9e-4, 1.1e-4])
    st = ladder_steady(d, u, np.zeros(4), r1, r2, c1, c2)
    A, B, C = ladder_matrices(r1, r2, c1, c2)
    P, edges = d.sum(), np.concatenate([[0], np.cumsum(d)])
    f = lambda t, x: A @ x + B * u[np.searchsorted(edges, t % P, side="right") - 1]
    sol = solve_ivp(f, (0, 30 * P), [0.0, 0.0], max_step=2e-9, rtol=1e-9, atol=1e-12, dense_output=True)
    tt = np.linspace(29 * P, 30 * P, 20001)
    y = C @ sol.sol(tt)
    assert abs(st.pp - np.ptp(y)) < 1e-3 * np.ptp(y)
    assert abs(st.mean - np.trapezoid(y, tt) / P) < 1e-3 * st.mean


def test_ladder_with_fast_poles_passes_the_staircase():
    from olswapdac.model.ripple import ladder_steady
    u = np.array([1.0, 1.2, 0.9, 1.0]) * 1e-4
    st = ladder_steady(np.full(4, 1e-6), u, np.zeros(4), 1600, 1600, 1.5e-11, 1.5e-11)
    assert abs(st.pp - np.ptp(u)) < 1e-6 * np.ptp(u)


def test_slot_coupling_from_extracted_capacitors():
    """The extracted wiring C between each output's slot net and the probed nets, summed per pair (both
    card orders), vss left out, unprobed nets under _other."""
    from olswapdac.blocks.stage.bench import slot_coupling
    probes = {"n2": "a#", "n1a": "b#", "n1b": "c#", "c0": "k0#", "g1": "gg#", "d0": "d0"}
    cards = [["C1", "a#", "k0#", "2f"], ["C2", "k0#", "a#", "1.5f"], ["C3", "b#", "vss", "90f"],
             ["C4", "b#", "z#", "0.3f"], ["C5", "c#", "gg#", "1e-16"], ["R1", "a#", "k0#", "10"]]
    cp = slot_coupling(cards, probes)
    assert cp["o2"]["c0"] == pytest.approx(3.5e-15)
    assert cp["o1a"] == {"_other": pytest.approx(0.3e-15)}
    assert cp["o1b"]["g1"] == pytest.approx(1e-16)


def test_wiring_coupling_is_c_times_the_aggressors_slope():
    from olswapdac.model import waves
    t = np.linspace(0, 1e-6, 1001)
    d = {"x": t, "c0": 0.1 * t / 1e-6, "n1a": np.zeros_like(t),
         "couple": {"o2": {"c0": 4e-15, "_other": 1e-15}, "o1a": {"n2": 2e-15}}}
    ic = waves.wiring_coupling(d)
    assert set(ic) == {0}                         # o1a's aggressor n2 is not in the waveforms
    np.testing.assert_allclose(ic[0], -4e-15 * 0.1 / 1e-6)   # charge pushed in: the slot sinks less
    assert waves.wiring_coupling({"x": t}) == {}  # schematic: no wiring
