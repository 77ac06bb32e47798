"""The wrdata reader holds a file against the analysis that wrote it (tools.ngspice.read_wrdata, wrdata_analysis,
read_run): a whole file passes; a file cut short at either end, with rows missing inside, with a value that is
not a number, garbled, empty or of the wrong shape fails with WaveformError, each just past its edge."""
from __future__ import annotations

import numpy as np
import pytest

from olswapdac.tools import ngspice as ng
from olswapdac.tools.ngspice import WaveformError, read_run, read_wrdata, wrdata_analysis


def _write(path, x, *ys):
    """A wrdata file as ngspice writes it: x, y pairs per vector, 9 significant digits."""
    cols = []
    for y in ys:
        cols += [x, y]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e")
    return path


def _tran(n=201, t1=1e-6):
    x = np.linspace(0.0, t1, n)
    return x, np.sin(2e6 * x), np.cos(2e6 * x)


def test_a_whole_file_is_read(tmp_path):
    x, a, b = _tran()
    d = read_wrdata(_write(tmp_path / "w.txt", x, a, b), ["a", "b"], span=(0.0, 1e-6), points=201, max_step=5e-9)
    assert np.allclose(d["x"], x) and np.allclose(d["a"], a, atol=1e-8) and np.allclose(d["b"], b, atol=1e-8)


@pytest.mark.parametrize("drop", ["last", "first"])
def test_a_file_short_of_either_end_fails(tmp_path, drop):
    x, a, _ = _tran()
    k = slice(0, -1) if drop == "last" else slice(1, None)
    p = _write(tmp_path / "w.txt", x[k], a[k])
    with pytest.raises(WaveformError, match="the data runs from"):
        read_wrdata(p, ["a"], span=(0.0, 1e-6))


@pytest.mark.parametrize("end", ["stop", "start"])
def test_the_span_edge_is_held_to_one_part_in_a_million(tmp_path, end):
    """Data ending (or starting) 0.5e-6 of the span inside passes (the digits wrdata writes); 2e-6 inside
    fails."""
    x, a, _ = _tran()
    for short, ok in ((0.5e-6, True), (2e-6, False)):
        y = x.copy()
        if end == "stop":
            y[-1] = 1e-6 * (1 - short)
        else:
            y[0] = 1e-6 * short
        p = _write(tmp_path / f"w{short}.txt", y, a)
        if ok:
            read_wrdata(p, ["a"], span=(0.0, 1e-6))
        else:
            with pytest.raises(WaveformError, match="the data runs from"):
                read_wrdata(p, ["a"], span=(0.0, 1e-6))


def test_a_sweep_that_runs_down_is_held_at_its_own_ends(tmp_path):
    x = np.linspace(1.0, -1.0, 21)
    p = _write(tmp_path / "dn.txt", x, x ** 2)
    read_wrdata(p, ["v"], span=(1.0, -1.0), points=21)
    with pytest.raises(WaveformError, match="goes back"):
        read_wrdata(p, ["v"], span=(-1.0, 1.0))
    with pytest.raises(WaveformError, match="the data runs from"):
        read_wrdata(_write(tmp_path / "dn2.txt", x[:-1], x[:-1]), ["v"], span=(1.0, -1.0))


@pytest.mark.parametrize("where", [0, 100, 200])
def test_a_value_that_is_not_a_number_fails(tmp_path, where):
    x, a, b = _tran()
    b = b.copy()
    b[where] = np.nan
    p = _write(tmp_path / "w.txt", x, a, b)
    with pytest.raises(WaveformError, match="not a number"):
        read_wrdata(p, ["a", "b"], span=(0.0, 1e-6))


def test_a_row_count_one_off_fails_each_way(tmp_path):
    x, a, _ = _tran()
    p = _write(tmp_path / "w.txt", x, a)
    read_wrdata(p, ["a"], span=(0.0, 1e-6), points=201)
    for n in (200, 202):
        with pytest.raises(WaveformError, match="rows, the analysis writes"):
            read_wrdata(p, ["a"], span=(0.0, 1e-6), points=n)


def test_a_row_missing_inside_fails_on_the_largest_step(tmp_path):
    """Linear (a transient's tmax) and logarithmic (an AC sweep's ratio): one row taken out of the middle
    doubles one step; the step held at 1 + 0.5e-4 of its size passes, at 1 + 2e-4 fails."""
    x, a, _ = _tran()
    p = _write(tmp_path / "gap.txt", np.delete(x, 100), np.delete(a, 100))
    with pytest.raises(WaveformError, match="rows missing"):
        read_wrdata(p, ["a"], span=(0.0, 1e-6), max_step=5e-9)
    read_wrdata(p, ["a"], span=(0.0, 1e-6), max_step=10e-9)
    f = np.logspace(2, 4, 81)
    q = _write(tmp_path / "ac.txt", f, 1 / f)
    r = 10 ** (1 / 40)
    read_wrdata(q, ["h"], span=(100.0, 1e4), max_step=r, log=True)
    q2 = _write(tmp_path / "ac2.txt", np.delete(f, 40), np.delete(1 / f, 40))
    with pytest.raises(WaveformError, match="rows missing"):
        read_wrdata(q2, ["h"], span=(100.0, 1e4), max_step=r, log=True)
    for k, ok in ((1 + 0.5e-4, True), (1 + 2e-4, False)):   # one ratio k times the sweep's, the rest as it is
        g = f.copy()
        g[41:] *= k
        q3 = _write(tmp_path / f"r{k}.txt", g, 1 / g)
        if ok:
            read_wrdata(q3, ["h"], span=(100.0, 1e4), max_step=r, log=True)
        else:
            with pytest.raises(WaveformError, match="rows missing"):
                read_wrdata(q3, ["h"], span=(100.0, 1e4), max_step=r, log=True)
    for k, ok in ((1 + 0.5e-4, True), (1 + 2e-4, False)):
        y = x.copy()
        y[101:] += 5e-9 * (k - 1)       # one step k times tmax, the rest tmax (the end moves by 1 ps)
        p3 = _write(tmp_path / f"k{k}.txt", y, a)
        if ok:
            read_wrdata(p3, ["a"], span=(0.0, 1e-6), max_step=5e-9)
        else:
            with pytest.raises(WaveformError, match="rows missing"):
                read_wrdata(p3, ["a"], span=(0.0, 1e-6), max_step=5e-9)


def test_garbled_empty_or_misshapen_files_fail(tmp_path):
    x, a, b = _tran()
    good = _write(tmp_path / "g.txt", x, a, b)
    lines = good.read_text().splitlines()
    cases = {
        "garbled": "\n".join(lines[:50] + ["1.0e-07 oops 1.0e-07 2"] + lines[51:]) + "\n",
        "short row": "\n".join(lines[:50] + [" ".join(lines[50].split()[:3])] + lines[51:]) + "\n",
        "empty": "",
    }
    for name, text in cases.items():
        p = tmp_path / f"{name.replace(' ', '_')}.txt"
        p.write_text(text)
        with pytest.raises(WaveformError):
            read_wrdata(p, ["a", "b"], span=(0.0, 1e-6))
    with pytest.raises(WaveformError, match="columns for"):
        read_wrdata(good, ["a"], span=(0.0, 1e-6))
    with pytest.raises(WaveformError):
        read_wrdata(tmp_path / "absent.txt", ["a"], span=(0.0, 1e-6))
    other = np.column_stack([x, a, x * (1 + 1e-3), b])
    np.savetxt(tmp_path / "x2.txt", other, fmt="%.9e")
    with pytest.raises(WaveformError, match="sweep column"):
        read_wrdata(tmp_path / "x2.txt", ["a", "b"], span=(0.0, 1e-6))


def test_an_operating_point_is_one_row(tmp_path):
    p = _write(tmp_path / "op.txt", np.array([0.0]), np.array([1.5]))
    assert read_wrdata(p, ["v"], span=None, points=1)["v"][0] == pytest.approx(1.5)
    two = _write(tmp_path / "op2.txt", np.array([0.0, 0.0]), np.array([1.5, 1.5]))
    with pytest.raises(WaveformError):
        read_wrdata(two, ["v"], span=None)


DECK = """* title
V1 a 0 DC 1
.control
op
wrdata op.txt v(a)
tran 0.5n 4.2u 0 0.5n
linearize v(a)
wrdata lin.txt v(a)
tran 1n 12.2u 0 20n
wrdata tr.txt v(a)
tran 1n 600u 50u
wrdata tr2.txt v(a)
ac dec 40 100 2g
wrdata ac.txt v(a)
noise v(a) V1 oct 5 1k 100k
setplot noise1
wrdata noise.txt onoise_spectrum
dc V1 0 1m 10u
wrdata dc.txt v(a)
ac lin 11 1k 2k
wrdata lin_ac.txt v(a)
.endc
.end
"""


def test_each_analysis_form_gives_what_its_file_must_hold():
    w = {f: wrdata_analysis(DECK, f) for f in ("op.txt", "lin.txt", "tr.txt", "tr2.txt", "ac.txt", "noise.txt",
                                               "dc.txt", "lin_ac.txt")}
    assert w["op.txt"] == {"span": None, "points": 1}
    assert w["lin.txt"] == {"span": (0.0, pytest.approx(4.2e-6)), "points": 8401}
    assert w["tr.txt"] == {"span": (0.0, pytest.approx(12.2e-6)), "max_step": pytest.approx(20e-9)}
    assert w["tr2.txt"] == {"span": (pytest.approx(50e-6), pytest.approx(600e-6)), "max_step": None}
    assert w["ac.txt"] == {"span": (100.0, 2e9), "max_step": pytest.approx(10 ** (1 / 40)), "log": True}
    assert w["noise.txt"] == {"span": (1e3, pytest.approx(1e5)), "max_step": pytest.approx(2 ** (1 / 5)), "log": True}
    assert w["dc.txt"] == {"span": (0.0, pytest.approx(1e-3)), "points": 101}
    assert w["lin_ac.txt"] == {"span": (1e3, 2e3), "max_step": pytest.approx(100.0)}


@pytest.mark.parametrize("deck,msg", [
    (DECK, "writes no wrdata file"),
    ("* t\n.control\nwrdata x.txt v(a)\n.endc\n", "no analysis"),
    ("* t\ntran 1n 1u\n.control\nwrdata x.txt v(a)\n.endc\n", "no analysis"),
    ("* t\n.control\ndc V1 0 1 0.1 V2 0 1 0.5\nwrdata x.txt v(a)\n.endc\n", "not a form"),
    ("* t\n.control\ntran 1n\nwrdata x.txt v(a)\n.endc\n", "not a form"),
    ("* t\n.control\nac dec 40 100 2x\nwrdata x.txt v(a)\n.endc\n", "not a form"),
])
def test_a_deck_the_reader_cannot_hold_a_file_against_fails(deck, msg):
    with pytest.raises(ValueError, match=msg):
        wrdata_analysis(deck, "x.txt")


def test_read_run_holds_the_file_against_the_deck_in_the_run_folder(tmp_path):
    """read_run takes span, rows and step from <name>.cir; a file cut by one row, and a run folder without
    its deck, fail."""
    x = np.arange(8401) * 0.5e-9
    (tmp_path / "b.cir").write_text(DECK.replace("lin.txt", "b.txt"))
    _write(tmp_path / "b.txt", x, np.tanh(x * 1e6))
    assert len(read_run(tmp_path, "b", "b.txt", ["v"])["v"]) == 8401
    _write(tmp_path / "b.txt", x[:-1], np.tanh(x[:-1] * 1e6))
    with pytest.raises(WaveformError, match="8400 rows"):
        read_run(tmp_path, "b", "b.txt", ["v"])
    with pytest.raises(WaveformError, match="no deck"):
        read_run(tmp_path, "absent", "b.txt", ["v"])


def test_the_stage_reader_refuses_a_transient_short_of_its_stop(tmp_path):
    """The stage bench's out.dat (read_waves, through read_run on stage.cir): the last row taken away fails."""
    from olswapdac.blocks.stage import bench as sb
    deck = "* stage\n.control\ntran 1n 1u 0 20n\nwrdata out.dat v(a)\n.endc\n.end\n"
    (tmp_path / "stage.cir").write_text(deck)
    x = np.linspace(0, 1e-6, 51)
    _write(tmp_path / "out.dat", x[:-1], x[:-1])
    with pytest.raises(WaveformError, match="the data runs from"):
        sb.read_waves(tmp_path, ["a"])
    assert ng.WaveformError.__mro__[1] is ValueError      # the CLI's bad-input exit (2), as the case asks
