"""The divider model against closed forms (inputs in tests/cases/model_closed_forms.json)."""
import json
from pathlib import Path

import numpy as np
import pytest

from olswapdac.model.divider import Divider, from_measurement, filter_taus
from olswapdac.model.measurement import StageMeasurement
from olswapdac.model.ripple import first_order_steady

CASES = json.loads((Path(__file__).resolve().parents[1] / "cases" / "model_closed_forms.json").read_text())


def _four(c, eps=None):
    I = c["I"] * (1 + np.array(c["delta"]))
    e = np.zeros(4) if eps is None else np.array(eps)
    return Divider(np.repeat(I[:, None], 4, axis=1), 1e-6 * (1 + e))


def _equal_phases(div: Divider) -> Divider:
    """The same divider with every phase (and every transition) at their mean length, currents and
    transition term as they are: the model without its timing term, built by the test itself."""
    T = np.broadcast_to(div.T.mean(-1, keepdims=True), div.T.shape).copy()
    tr = np.broadcast_to(div.tr.mean(-1, keepdims=True), div.tr.shape).copy()
    return Divider(div.I, T, tr, div.Q, div.gap_mode, div.outputs, div.rotation, div.Q1, div.tail,
                   div.tail_edges, div.glitch, div.glitch_window)


@pytest.mark.parametrize("c", CASES["two_way"])
def test_two_way_paper_result(c):
    # A Monolithic 14-Bit D/A Converter, section Basic Divider Scheme, Fig. 2: I1,2 = I +- dI, intervals differ by dt: (I3 - I4)/I = dt/t * dI/I exactly
    I, dI, t, dt = c["I"], c["dI_rel"] * c["I"], c["t"], c["dt_rel"] * c["t"]
    el = np.array([[I + dI] * 2, [I - dI] * 2])
    avg = Divider(el, [t + dt / 2, t - dt / 2]).average()
    got = (avg["a"] - avg["b"]) / ((avg["a"] + avg["b"]) / 2)
    assert got == pytest.approx(c["dt_rel"] * c["dI_rel"], rel=1e-9, abs=1e-16)
    assert abs(got) > 0


@pytest.mark.parametrize("c", CASES["four_way"])
def test_four_way_product_form(c):
    d, e = np.array(c["delta"]), np.array(c["eps"])
    want = [0.25 * sum(e[p] * d[(s - p) % 4] for p in range(4)) for s in range(4)]
    got = _four(c, e).slot_errors()
    np.testing.assert_allclose(got, want, rtol=1e-9, atol=1e-15)
    r = _four(c, e).ratio_errors()
    assert r["o2"] == pytest.approx((want[0] + want[1]) / 2, rel=1e-9, abs=1e-15)
    assert r["o1b"] == pytest.approx(want[3], rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("c", CASES["mis_sized"])
def test_mis_sized_element_alone_is_corrected(c):
    r = _four(c).ratio_errors()
    assert max(abs(v) for v in r.values()) < 1e-14
    # ... but not once one phase is stretched (the specification's planted fault), which a model without
    # its timing term (every phase of equal length) cannot see
    stretched = _four(c, [0.3, -0.1, -0.1, -0.1])
    assert max(abs(v) for v in stretched.ratio_errors().values()) > 1e-4
    assert max(abs(v) for v in _equal_phases(stretched).ratio_errors().values()) < 1e-14


@pytest.mark.parametrize("c", CASES["four_way"])
def test_no_rotation_gives_static_error(c):
    d = np.array(c["delta"])
    r = _four(c, c["eps"]).static().ratio_errors()
    assert r["o2"] == pytest.approx((d[0] + d[1]) / 2, rel=1e-9, abs=1e-15)
    assert r["o1a"] == pytest.approx(d[2], rel=1e-9, abs=1e-15)
    assert r["o1b"] == pytest.approx(d[3], rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("c", CASES["square_wave"])
def test_square_wave_ripple_first_order(c):
    A, P, tau = c["amplitude"], c["period"], c["tau"]
    want = A * np.tanh(P / (4 * tau))  # analytic peak-to-peak of a 50 % square wave through one RC
    st = first_order_steady([P / 2, P / 2], [A, 0.0], [0.0, 0.0], tau)
    assert st.pp == pytest.approx(want, rel=1e-12)
    assert st.mean == pytest.approx(A / 2, rel=1e-12)
    # the same wave from a 2-way divider with one dead element
    f = Divider([[A, A], [0.0, 0.0]], [P / 2, P / 2]).filtered(tau)
    assert f["a"].pp == pytest.approx(want, rel=1e-12)


def test_impulse_step_and_lost_gap():
    tau, I, t, g = 1e-6, 1e-4, 1e-6, 1e-8
    el = np.full((4, 4), I)
    T = np.full(4, t)
    # a gap loses I*g per element per transition when the current goes nowhere, keeps it when held
    lost = Divider(el, T, np.full(4, g)).slot_average()
    held = Divider(el, T, np.full(4, g), gap_mode="hold").slot_average()
    period = 4 * (t + g)
    np.testing.assert_allclose(lost, I * 4 * t / period, rtol=1e-12)
    np.testing.assert_allclose(held, I, rtol=1e-12)
    # overlap splits, so charge is conserved and equal elements stay equal
    np.testing.assert_allclose(Divider(el, T, np.full(4, -g)).slot_average(), I, rtol=1e-12)
    # one impulse q on a constant current steps the filter by q/tau
    st = first_order_steady([t, t], [I, I], [1e-12, 0.0], tau)
    assert st.pp == pytest.approx(1e-12 / tau, rel=1e-9)


def test_gap_in_one_phase_only():
    # a lost gap is dead time for every element alike: no ratio error; a held gap dumps each element's
    # charge into its next slot, exactly as if the next phase were longer by the gap
    d = np.array([0.01, -0.004, 0.002, -0.008])
    el = np.repeat((1e-4 * (1 + d))[:, None], 4, axis=1)
    g = np.array([5e-9, 0, 0, 0])
    lost = Divider(el, np.full(4, 1e-6), g).slot_average()
    np.testing.assert_allclose(lost / lost.sum(), 0.25, rtol=1e-13)
    held = Divider(el, np.full(4, 1e-6), g, gap_mode="hold").slot_average()
    longer = Divider(el, 1e-6 + np.roll(g, 1), np.zeros(4)).slot_average()
    np.testing.assert_allclose(held, longer, rtol=1e-12)
    assert np.ptp(held / held.sum()) > 1e-6


def test_from_measurement_case():
    m = StageMeasurement.load(Path(__file__).resolve().parents[1] / "cases" / "model_stage_measurement.json")
    div = from_measurement(m)
    avg = div.average()
    assert sum(avg.values()) == pytest.approx(sum(np.array(m.element_currents).mean(1)), rel=1e-2)
    f = div.filtered(filter_taus(m.filter))
    assert 0 < f["o1a"].pp < f["o1a"].values.mean()
    with pytest.raises(ValueError):
        filter_taus({"order": 2, "tau": 1e-6})


def test_overlap_is_half_a_phase_each_side():
    # with constant element currents an overlap ov_p (inside phases p and p+1) splits each element half and
    # half: the same averages as no overlap with T_p - ov_(p-1)/2 - ov_p/2, over the same period
    d = np.array([0.01, -0.004, 0.002, -0.008])
    el = np.repeat((1e-4 * (1 + d))[:, None], 4, axis=1)
    T = 1e-6 * np.array([1.0, 1.001, 0.999, 1.0])
    ov = np.array([3e-9, 1e-9, 0.0, 7e-9])
    a = Divider(el, T, -ov).slot_average()
    b = Divider(el, T - ov / 2 - np.roll(ov, 1) / 2).slot_average()
    np.testing.assert_allclose(a, b, rtol=1e-12)
    with pytest.raises(ValueError, match="overlap"):
        Divider(el, T, np.full(4, -0.6e-6)).slot_average()


# -- the transition term: excess charge per transition and slot, with its first moment ------------------

def _el(d=(0.01, -0.004, 0.002, -0.008)):
    return np.repeat((1e-4 * (1 + np.array(d)))[:, None], 4, axis=1)


def test_transition_charge_adds_to_the_slot_it_lands_in():
    """A charge q into slot 2 at every transition after phase 1: slot 2 gains q per period, exactly."""
    el, T, tr = _el(), np.full(4, 1e-6), np.full(4, -0.5e-9)
    base = Divider(el, T, tr).slot_average()
    Q = np.zeros((4, 4))
    Q[1, 2] = 2e-15
    got = Divider(el, T, tr, Q).slot_average()
    period = T.sum() + tr.sum()
    np.testing.assert_allclose(got - base, [0, 0, 2e-15 / period, 0], rtol=1e-9, atol=1e-22)


def test_a_dipole_moves_no_charge_but_makes_ripple():
    """Zero net charge with a first moment (a dipole): averages unchanged, ripple larger; the two impulses
    keep charge and moment (Q - Q1/d at the start, Q1/d at the end of a transition of length d)."""
    el, T, tr = _el(), np.full(4, 1e-6), np.full(4, -0.6e-9)
    Q1 = np.full((4, 4), 5e-24)                        # 5 fC x 1 ns, every transition, every slot
    bare, dip = Divider(el, T, tr), Divider(el, T, tr, np.zeros((4, 4)), Q1=Q1)
    np.testing.assert_allclose(dip.slot_average(), bare.slot_average(), rtol=1e-13)
    d, u, q = dip.segments()
    np.testing.assert_allclose(q[1::2], -Q1 / 0.6e-9)            # at each transition's start
    np.testing.assert_allclose(np.roll(q[0::2], -1, axis=0), Q1 / 0.6e-9)   # at the next phase's start
    starts = np.concatenate([[0.0], np.cumsum(d)])
    for p in range(4):   # segment 2p+1 is transition p, 2p+2 the next phase; moment about the transition's start
        nxt = (2 * p + 2) % 8
        got = q[nxt] * (starts[2 * p + 2] - starts[2 * p + 1])
        np.testing.assert_allclose(got, Q1[p], rtol=1e-9)
        np.testing.assert_allclose(q[2 * p + 1] + q[nxt], 0.0, atol=1e-30)
    assert pp(dip, "o1a") > pp(bare, "o1a") + 1e-9


def test_dipole_through_the_ladder_against_an_ode_solver():
    """The impulse pair against a real short current dipole (+I for 0.5 ns, -I for 0.5 ns) integrated by
    scipy: a ladder much slower than the glitch sees its charge and moment only."""
    from scipy.integrate import solve_ivp
    from olswapdac.model.ripple import ladder_matrices, ladder_steady
    r1, r2, c1, c2 = 1600.0, 1600.0, 1.5e-11, 1.5e-11
    P, w, i0 = 1e-6, 0.5e-9, 20e-6                     # one glitch per period
    # charge i0 w then -i0 w, 0.5 ns apart: moment about the start = -i0 w^2
    d = np.array([w, P - w])
    st = ladder_steady(d, np.zeros(2), np.array([i0 * w, -i0 * w]), r1, r2, c1, c2)   # same charge, same moment
    A, B, C = ladder_matrices(r1, r2, c1, c2)
    x, ys = np.zeros(2), []
    for n in range(8):                                   # piece by piece: constant input within each
        for t0, t1, i in ((0, w, i0), (w, 2 * w, -i0), (2 * w, P, 0.0)):
            sol = solve_ivp(lambda t, x: A @ x + B * i, (t0, t1), x, rtol=1e-10, atol=1e-16, dense_output=True)
            x = sol.y[:, -1]
            if n == 7:
                ys.append(C @ sol.sol(np.linspace(t0, t1, 2001)))
    y = np.concatenate(ys)
    assert st.pp == pytest.approx(np.ptp(y), rel=0.05)


LADDER = dict(r1=1600.0, r2=1600.0, c1=1.5e-11, c2=1.5e-11)


def pp(div, out="o2"):
    """Steady-state p-p of one output after a 1.6 kOhm / 15 pF 2-RC ladder."""
    from olswapdac.model.ripple import ladder_steady
    d, u, q = div.segments()
    return ladder_steady(d, div.to_outputs(u)[out], div.to_outputs(q)[out], **LADDER).pp


def test_transition_tail_adds_its_charge_and_a_short_tail_acts_as_an_impulse():
    el, T, tr = _el((1e-5, -1e-5, 0.0, 0.0)), np.full(4, 1e-6), np.full(4, -0.5e-9)
    edges = np.array([10e-9, 10.1e-9])
    tail = np.zeros((4, 4, 1))
    tail[2, 1, 0] = 20e-6                               # 2 fC into slot 1 just after transition 2
    Q = np.zeros((4, 4))
    Q[2, 1] = 20e-6 * 0.1e-9
    with_tail = Divider(el, T, tr, np.zeros((4, 4)), tail=tail, tail_edges=edges)
    with_q = Divider(el, T, tr, Q)
    np.testing.assert_allclose(with_tail.slot_average(), with_q.slot_average(), rtol=1e-12)
    assert pp(with_tail) == pytest.approx(pp(with_q), rel=0.02)
    assert pp(with_tail) > 2 * pp(Divider(el, T, tr))
    with pytest.raises(ValueError):
        Divider(el, T, tr, tail=tail)


def test_resolved_glitch_keeps_the_charge_and_its_shape_reaches_the_ripple():
    """The fast part resolved in time: the averages see only its charge; the ladder sees its shape. A
    charge-in/charge-out pair 1.5 ns apart (net zero) against the same pair collapsed into one bin (zero)."""
    el, T, tr = _el((1e-5, -1e-5, 0.0, 0.0)), np.full(4, 1e-6), np.full(4, -0.5e-9)
    win, ng = (5e-9, 10e-9), 31                          # bins of 0.5 ns over [lo - 5 ns, hi + 10 ns]
    g = np.zeros((4, 4, ng))
    g[2, 1, 10], g[2, 1, 13] = 20e-15, -20e-15          # +20 fC at lo + 0.25 ns, -20 fC 1.5 ns later
    Q = np.zeros((4, 4))
    Q[2, 1] = 3e-15                                      # 3 fC of the fast part outside the bins
    res = Divider(el, T, tr, Q, glitch=g, glitch_window=win)
    flat = Divider(el, T, tr, Q)
    np.testing.assert_allclose(res.slot_average(), flat.slot_average(), rtol=1e-12)
    # equal elements, no charge outside the bins: no staircase, so the p-p is the pair's alone; it moves the
    # slot node by 20 fC / C1 for 1.5 ns: the output takes 20 fC x 1.5 ns / (R1 C1 C2 R2); collapsed, nothing
    eq = _el((0.0, 0.0, 0.0, 0.0))
    z = np.zeros((4, 4))
    kick = 20e-15 * 1.5e-9 / (1600 * 1.5e-11 * 1.5e-11 * 1600)
    assert pp(Divider(eq, T, tr, z, glitch=g, glitch_window=win)) == pytest.approx(kick, rel=0.1)
    g1 = np.zeros_like(g)
    g1[2, 1, 11] = g[2, 1].sum()
    assert pp(Divider(eq, T, tr, z, glitch=g1, glitch_window=win)) < 1e-3 * kick
    assert res.without_transition_term().glitch is None
    with pytest.raises(ValueError):
        Divider(el, T, tr, glitch=g, glitch_window=win)
