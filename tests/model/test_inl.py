"""14-bit network and INL/DNL: bit count, closed-form linearity, the CLI end to end (small Monte Carlo)."""
import argparse
import shutil
from pathlib import Path

import numpy as np
import pytest

from olswapdac.model import inl, network as net

CASES = Path(__file__).resolve().parents[1] / "cases"


def test_bit_count_is_fourteen():
    assert net.bit_count(5, 4) == 14
    assert list(net.passive_sizes(4)) == [4, 2, 1, 1]
    with pytest.raises(ValueError, match="14"):
        net.build(np.random.default_rng(0), 2, 5, 5, True)
    w = net.build(np.random.default_rng(0), 3, 5, 4, True)
    assert w.W.shape == (3, 14) and len(w.labels) == 14
    # every weight within a percent of its binary ideal, and the total near full scale
    np.testing.assert_allclose(w.W / net.ideal_weights(), 1, atol=0.2)
    # the lower half carries stage 1's transfer (sizing estimate ~+2e-3) and each stage's below it
    e = net.transfer_estimate()[0]
    assert w.W.sum(-1) == pytest.approx(net.FULL_SCALE - net.LSB, rel=1e-3 + e)
    assert np.all(w.W.sum(-1) > net.FULL_SCALE - net.LSB), "a positive transfer error makes full scale high"


def test_ideal_weights_zero_inl():
    lin, cur = inl.linearity(net.ideal_weights()[None], keep=0)
    assert lin.inl_max[0] < 1e-9 and lin.dnl_max[0] < 1e-9
    assert np.abs(cur[2]).max() < 1e-9


def test_msb_error_closed_form():
    # MSB too large by e LSB: endpoint LSB grows by e/(N-1); INL at 8192 = 8191 e/(N-1+e), DNL = e(N-2)/(N-1+e)
    e = 0.5
    W = net.ideal_weights().copy()
    W[0] += e * net.LSB
    lin, (i, bf, d) = inl.linearity(W[None], keep=0)
    n = 2 ** 14
    assert d[8191] == pytest.approx(e * (n - 2) / (n - 1) / (1 + e / (n - 1)), rel=1e-9)
    assert lin.worst_dnl_code[0] == 8192
    assert lin.inl_max[0] == pytest.approx(e * 8191 / (n - 1 + e), rel=1e-9)
    assert lin.inl_bf_max[0] < lin.inl_max[0] + 1e-12


def _dnl_by_hand(w):
    """|DNL| of one weight set, straight from its definition: the step of each code over the endpoint LSB."""
    out = np.array([sum(w[b] for b in range(14) if (c >> (13 - b)) & 1) for c in range(2 ** 14)])
    return np.abs(np.diff(out) / ((out[-1] - out[0]) / (2 ** 14 - 1)) - 1)


@pytest.mark.parametrize("order", ["msb first", "bit 4 first"])
def test_max_dnl_is_the_largest_of_each_sample_in_either_order(order):
    """Two samples whose largest and smallest |DNL| differ: one with the MSB 0.5 LSB high (largest |DNL|
    ~0.5 at code 8192), one with bit 4 (weight 512) 0.2 LSB low (|DNL| ~0.2 at each carry through it);
    in either order each sample's max |DNL| is the largest step of its own curve, at its code,
    and not its smallest; the best-fit max |INL| likewise."""
    a, b = net.ideal_weights().copy(), net.ideal_weights().copy()
    a[0] += 0.5 * net.LSB
    b[4] -= 0.2 * net.LSB
    W = np.stack([a, b] if order == "msb first" else [b, a])
    lin, _ = inl.linearity(W)
    for k in range(2):
        d = _dnl_by_hand(W[k])
        assert d.max() > 10 * np.median(d)                     # the curves have unequal extremes
        assert lin.dnl_max[k] == pytest.approx(d.max(), rel=1e-9)
        assert lin.worst_dnl_code[k] == d.argmax() + 1
        # best-fit INL by hand: the least-squares line through the transfer, in its own LSB
        out = W[k] @ inl.code_bits().T
        slope, icpt = np.polyfit(inl.CODES, out, 1)
        bf = np.abs((out - (icpt + slope * inl.CODES)) / slope)
        assert lin.inl_bf_max[k] == pytest.approx(bf.max(), rel=1e-6) and bf.max() > 1.1 * bf.min()
    big = 0 if order == "msb first" else 1
    assert lin.worst_dnl_code[big] == 8192
    assert lin.dnl_max[1 - big] == pytest.approx(0.2, rel=1e-3)
    assert lin.dnl_max[big] == pytest.approx(0.5 * (2 ** 14 - 2) / (2 ** 14 - 1 + 0.5), rel=1e-9)


def _without_transfer(seed, M):
    ds = net.model_stage_draws(np.random.default_rng(seed), M, 5)
    for d in ds:
        d.transfer = np.zeros(M)
    return ds


def test_dem_beats_static_and_equal_phases_are_the_static_free_case():
    # element mismatch alone (every stage's transfer exact): rotation removes it
    on = net.build(np.random.default_rng(4), 20, 5, 4, True, _without_transfer(9, 20))
    off = net.build(np.random.default_rng(4), 20, 5, 4, False, _without_transfer(9, 20))
    lon, _ = inl.linearity(on.W)
    loff, _ = inl.linearity(off.W)
    assert np.median(loff.inl_max) > 5 * np.median(lon.inl_max)
    # with the sizing code's transfer (~+2e-3 per stage) rotation gains nothing: it does not touch the
    # mirror's gain, which then sets the INL (~8 LSB from stage 1 alone)
    ton, _ = inl.linearity(net.build(np.random.default_rng(4), 20, 5, 4, True).W)
    toff, _ = inl.linearity(net.build(np.random.default_rng(4), 20, 5, 4, False).W)
    assert np.median(ton.inl_max) > 8 and np.median(toff.inl_max) < 1.2 * np.median(ton.inl_max)
    # with every phase of equal length (no timing term) the rotated stages are exact: their bits are exact
    # fractions of the input, mismatch and all
    eq = net.model_stage_draws(np.random.default_rng(9), 5, 5)
    for d in eq:
        d.T = np.full((5, 4), net.T_CLK)
    nt = net.build(np.random.default_rng(4), 5, 5, 4, True, eq)
    np.testing.assert_allclose(nt.W[:, 1] / nt.W[:, 2], 2.0, rtol=1e-12)
    assert np.abs(on.W[:, 1] / on.W[:, 2] - 2).max() > 1e-9


def _ideal_draws(M, stages, transfer):
    """Exact elements (a quarter each), shared exact timing; stage j's transfer error transfer[j]."""
    I = np.full((M, 4, 4), 0.25)
    return [net.StageDraw(I, transfer=np.full(M, transfer[j])) for j in range(stages)]


def test_stage1_transfer_alone_hand_case():
    """Stage 1's outputs carry (1 + e) of its input, nothing else is off: every bit below the MSB is
    scaled by (1 + e) against it. Closed form with L = 8191 (1 + e) for the lower bits and the endpoint
    LSB' = (8192 + L) / 16383: DNL(8192) = (8192 - L) / LSB' - 1 (about -16.4 LSB for e = +2e-3) and the
    endpoint INL at 8191 = (L - 8191 LSB') / LSB' (about +8.2 LSB)."""
    e = 2e-3
    nw = net.build(np.random.default_rng(0), 2, 5, 4, True, _ideal_draws(2, 5, [e, 0, 0, 0, 0]), mismatch=False)
    lin, (i, bf, d) = inl.linearity(nw.W[:1], keep=0)
    L = 8191 * (1 + e)
    lsb = (8192 + L) / 16383
    assert d[8191] == pytest.approx((8192 - L) / lsb - 1, abs=1e-6)
    assert d[8191] == pytest.approx(-16.37, abs=0.01)
    assert i[8191] == pytest.approx((L - 8191 * lsb) / lsb, abs=1e-6)
    assert lin.inl_max[0] == pytest.approx(8.18, abs=0.01) and lin.worst_code[0] == 8191
    assert lin.worst_dnl_code[0] == 8192
    # the sign follows the transfer: a stage that hands on less gives a positive step at the carry
    nw2 = net.build(np.random.default_rng(0), 1, 5, 4, True, _ideal_draws(1, 5, [-e, 0, 0, 0, 0]), mismatch=False)
    _, (_, _, d2) = inl.linearity(nw2.W, keep=0)
    L2 = 8191 * (1 - e)
    assert d2[8191] == pytest.approx((8192 - L2) / ((8192 + L2) / 16383) - 1, abs=1e-6)
    assert d2[8191] == pytest.approx(16.40, abs=0.01)
    # exact stages with exact transfer: zero INL (nothing else in the network is off)
    nw0 = net.build(np.random.default_rng(0), 1, 5, 4, True, _ideal_draws(1, 5, [0] * 5), mismatch=False)
    assert inl.linearity(nw0.W)[0].inl_max[0] < 1e-9


def test_transfer_passes_down_the_chain():
    """Stage 2's input is stage 1's pass-on output: a stage-2 transfer error alone scales the bits below
    stage 2's I bit against everything above (its carry at code 2048 of the lower 13 bits)."""
    e = 4e-3
    nw = net.build(np.random.default_rng(0), 1, 5, 4, True, _ideal_draws(1, 5, [0, e, 0, 0, 0]), mismatch=False)
    W = nw.W[0] / net.ideal_weights()
    np.testing.assert_allclose(W[:3], 1, atol=1e-12)        # MSB, stage 1's 2I and I
    np.testing.assert_allclose(W[3:], 1 + e, rtol=1e-12)     # everything from stage 2 on


def test_model_weights_take_the_sizing_transfer():
    from olswapdac.blocks.stage import sizing
    t = sizing.transfer_error()
    assert net.transfer_estimate() == pytest.approx((t["systematic"], t["sigma"]))
    ds = net.model_stage_draws(np.random.default_rng(3), 4000, 2)
    assert ds[0].transfer.mean() == pytest.approx(t["systematic"], abs=4 * t["sigma"] / 4000 ** 0.5)
    assert ds[0].transfer.std() == pytest.approx(t["sigma"], rel=0.05)
    assert ds[1].transfer.std() == pytest.approx(2 * t["sigma"], rel=0.05)   # area law: 4x less current


def _args(**kw):
    a = dict(stages=5, passive=4, dem="on", mc=8, seed=1, weights="model", corner="mos_tt", vdd=3.3, temp=27.0)
    a.update(kw)
    return argparse.Namespace(**a)


def test_cli_writes_plot_and_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path))
    rc = inl.main(_args())
    out = capsys.readouterr().out
    assert "max |INL| endpoint" in out and "yield |INL| <= 1 LSB" in out and "none measured" in out
    # the sizing code's transfer (~+2e-3) alone puts stage 1's carry ~8 LSB off: the row misses; the miss
    # is on the open list (weights model), so the command reports OPEN and does not fail
    assert rc == 0 and "OPEN" in out and "issue 30" in out
    assert (tmp_path / "inl" / "inl_dem_on_model.png").stat().st_size > 10_000
    assert inl.main(_args(dem="off")) == 0
    assert "static INL" in capsys.readouterr().out


def test_measured_weights(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path))
    with pytest.raises(ValueError, match="no stage bench results"):
        inl.main(_args(weights="schematic"))
    d = tmp_path / "stage" / "run0"
    d.mkdir(parents=True, exist_ok=True)
    shutil.copy(CASES / "model_stage_measurement.json", d / "measurement.json")
    with pytest.raises(ValueError, match="extracted"):
        inl.main(_args(weights="extracted"))
    with pytest.raises(ValueError, match="no stage bench results"):
        inl.main(_args(weights="schematic", corner="mos_ss"))    # the samples are at tt 3.3 V 27 C
    with pytest.raises(ValueError, match="seed 7"):
        inl.main(_args(weights="schematic", stage_seed=7, stage_mc=8))   # the hand-made sample has seed 0
    inl.main(_args(weights="schematic", mc=3))
    out = capsys.readouterr().out
    assert "area law" in out and "cycled" in out and "stage 1 measured" in out and "stages 2..5 scaled" in out
    assert "transfer measured: mean -1.689e-03" in out
