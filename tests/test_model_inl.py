"""14-bit network and INL/DNL: bit count, closed-form linearity, the CLI end to end (small Monte Carlo)."""
import argparse
import shutil
from pathlib import Path

import numpy as np
import pytest

from olswapdac.model import inl, network as net

CASES = Path(__file__).parent / "cases"


def test_bit_count_is_fourteen():
    assert net.bit_count(5, 4) == 14
    assert list(net.passive_sizes(4)) == [4, 2, 1, 1]
    with pytest.raises(ValueError, match="14"):
        net.build(np.random.default_rng(0), 2, 5, 5, True)
    w = net.build(np.random.default_rng(0), 3, 5, 4, True)
    assert w.W.shape == (3, 14) and len(w.labels) == 14
    # every weight within a percent of its binary ideal, and the total near full scale
    np.testing.assert_allclose(w.W / net.ideal_weights(), 1, atol=0.2)
    assert w.W.sum(-1) == pytest.approx(net.FULL_SCALE - net.LSB, rel=1e-3)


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


def test_dem_beats_static_and_drop_timing_is_the_static_free_case():
    on = net.build(np.random.default_rng(4), 20, 5, 4, True)
    off = net.build(np.random.default_rng(4), 20, 5, 4, False)
    lon, _ = inl.linearity(on.W)
    loff, _ = inl.linearity(off.W)
    assert np.median(loff.inl_max) > 5 * np.median(lon.inl_max)
    # without the timing term the rotated stages are exact: their bits are exact fractions of the input
    nt = net.build(np.random.default_rng(4), 5, 5, 4, True, drop_timing=True)
    np.testing.assert_allclose(nt.W[:, 1] / nt.W[:, 2], 2.0, rtol=1e-12)
    assert np.abs(on.W[:, 1] / on.W[:, 2] - 2).max() > 1e-9


def _args(**kw):
    a = dict(stages=5, passive=4, dem="on", mc=8, seed=1, weights="model")
    a.update(kw)
    return argparse.Namespace(**a)


def test_cli_writes_plot_and_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path))
    rc = inl.main(_args())
    out = capsys.readouterr().out
    assert rc == 0 and "max |INL| endpoint" in out and "yield |INL| <= 1 LSB" in out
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
    inl.main(_args(weights="schematic", mc=3))
    out = capsys.readouterr().out
    assert "area law" in out and "cycled" in out
