"""The rows after rotation are read only from a window that shows the interchange the clock plans (issue 47,
case c-3): bench.interchange on waveforms written here, without a simulator, and the refusal of the rows
(bench.refuse_unrotated, through bench.checks and the command's exit code).

- a waveform that rotates as planned shows everything (unstretched and stretched, one and two periods);
- a counter that stops (phase 0 on throughout) and a waveform that holds its values from half-way in the
  window are each seen;
- one planned phase wrong while the others are right, for each term and each side: two gates or none high
  at its centre, one element's current through its switch or the element's current itself just under its
  share (at the share: seen), the gate's rise or fall just past PHASE_SLACK early or late (at the slack:
  seen), a phase missing, an extra pulse; the first, a middle and the last phase of the window each;
- a column missing, a waveform that does not span the window, a window holding no planned phase;
- one sample of three not rotating (each place), a sample never looked at, rotation on and off in one set:
  refused, naming the rows and the sample; `sim stage` exits 2 with no verdict line.
"""
from __future__ import annotations

import argparse
import re

import numpy as np
import pytest

from olswapdac import cli
from olswapdac.blocks.stage import bench, sizing
from olswapdac.flow import spec
from olswapdac.model.measurement import OUTPUTS, StageMeasurement

CORNER, VDD, TEMP = "mos_tt", 3.3, 26.0
I_EL = sizing.I_EL
DELAY = 4e-9            # the gates follow the clock edges by 3.5..4.2 ns in the kit (tt, ss, ff)
EPS = 0.5e-12           # half the width of an edge written here


@pytest.fixture(autouse=True)
def _own_build(tmp_path, monkeypatch):
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path / "build"))


def _rotation(pl, spans=None, share=None, element=None, hold_from=None):
    """Gates, element and switch currents of the rotation the plan gives: phase j's gate high from its start
    to its end, each DELAY late, written with exact edges (so a crossing lies on the edge). spans: {j: [(p,
    rise, fall), ...]} in place of planned phase j's own span (an empty list: no gate); share: {(j, k): x}
    element k's current through phase j's switch as a fraction (the rest through no switch); element:
    {j: x} every element's current in phase j as a fraction of I_EL; hold_from: every column from this time
    on holds its value there."""
    phases = bench.planned_phases(pl)
    spans = spans or {}
    gate = [[] for _ in range(4)]
    for j, (p, s, e) in enumerate(phases):
        for q, r, f in spans.get(j, [(p, s + DELAY, e + DELAY)]):
            gate[q].append((r, f))
    knots = {x for sp in gate for r, f in sp for x in (r - EPS, r + EPS, f - EPS, f + EPS)}
    t = np.array(sorted(knots | set(np.arange(0.0, pl.t_stop + 1e-9, 5e-9))))
    d = {"x": t}
    for p in range(4):
        on = np.zeros_like(t, dtype=bool)
        for r, f in gate[p]:
            on |= (t >= r) & (t < f)
        d[f"g{p}"] = np.where(on, VDD, 0.0)
    which = np.full(len(t), -1)             # the planned phase each time point lies in (by the gate's delay)
    for j, (p, s, e) in enumerate(phases):
        which[(t >= s + DELAY) & (t < e + DELAY)] = j
    lvl = np.array([(element or {}).get(j, 1.0) for j in which])
    for k in range(4):
        d[f"el{k}"] = I_EL * lvl
        for p in range(4):
            frac = np.array([(share or {}).get((j, k), 1.0) for j in which])
            d[f"sw{k}{p}"] = np.where(d[f"g{p}"] > VDD / 2, I_EL * lvl * frac, 0.0)
    if hold_from is not None:
        i = int(np.searchsorted(t, hold_from))
        assert i < len(t), "hold from inside the waveform"
        for n in d:
            if n != "x":
                d[n][i:] = d[n][i]
    return d


def _in_window(pl):
    """Indices j (into planned_phases) of the phases centred in the window, with (phase, start, end)."""
    return [(j, x) for j, x in enumerate(bench.planned_phases(pl))
            if pl.t_avg0 - 1e-12 <= 0.5 * (x[1] + x[2]) < pl.t_avg1 - 1e-12]


@pytest.mark.parametrize("periods", [1, 2])
@pytest.mark.parametrize("stretch", [None, 1.1, 0.8])
def test_a_rotation_as_planned_shows_everything(periods, stretch):
    pl = bench.plan(True, periods, stretch)
    assert len(_in_window(pl)) == 4 * periods
    assert bench.interchange(_rotation(pl), pl, VDD) == []


def test_a_stretched_rotation_is_not_the_unstretched_plan():
    """Phase 1 lasting 1.3 clocks: against its own plan all is seen; against the unstretched plan the
    rotation has slipped 0.6 of a clock by the window, every edge past the slack."""
    st, flat = bench.plan(True, 1, 1.3), bench.plan(True, 1)
    d = _rotation(st)
    assert bench.interchange(d, st, VDD) == []
    got = bench.interchange(d, flat, VDD)
    assert "gate g1: no fall within 250 ns of 11.500 us (phase 1 planned 10.500..11.500 us)" in got, got
    assert "gate g1: rise at 11.104 us, which no planned phase has" in got, got
    assert "phase 1 (10.500..11.500 us): at its centre gates g0 high, not g1 alone" in got, got


def test_a_counter_that_stops_is_seen():
    """Phase 0 on from the first edge after reset to the end, the other gates low: case c-3's input A."""
    pl = bench.plan(True, 1)
    on = [(0, pl.t_first + DELAY, pl.t_stop + 1e-6)]
    d = _rotation(pl, spans={j: (on if j == 0 else []) for j in range(len(bench.planned_phases(pl)))})
    got = bench.interchange(d, pl, VDD)
    assert "phase 1 (10.500..11.500 us): at its centre gates g0 high, not g1 alone" in got, got
    assert "gate g0: no fall within 250 ns of 10.500 us (phase 0 planned 9.500..10.500 us)" in got, got
    assert "gate g3: no rise within 250 ns of 8.500 us (phase 3 planned 8.500..9.500 us)" in got, got
    assert not [x for x in got if x.startswith("phase 0 ")], "phase 0 is on at its own centre"


@pytest.mark.parametrize("at", [0.05, 0.5, 0.85], ids=["early", "middle", "late"])
def test_a_waveform_held_from_inside_the_window_is_seen(at):
    """Every column holds its value from a time inside the window on, before the last phase centred in the
    window has ended (its fall at 11.5 us): case c-3's input B. Held from after that fall, the half phase
    left to the window's end shows the next gate high and its switches on, as a steady phase does: nothing
    the rotation's check can tell (nor after the window)."""
    pl = bench.plan(True, 1)
    hold = pl.t_avg0 + at * (pl.t_avg1 - pl.t_avg0)
    got = bench.interchange(_rotation(pl, hold_from=hold), pl, VDD)
    assert got, f"held from {hold * 1e6:.3f} us"
    assert "gate g1: no fall within 250 ns of 11.500 us (phase 1 planned 10.500..11.500 us)" in got, got
    for after in (11.6e-6, pl.t_avg1 + 0.1 * bench.T_CLK):
        assert bench.interchange(_rotation(pl, hold_from=after), pl, VDD) == []


def _one(pl, where):
    """The planned phase (j, (p, s, e)) first, in the middle of, or last in the window."""
    w = _in_window(pl)
    return w[{"first": 0, "middle": len(w) // 2, "last": -1}[where]]


def _names(got, pl, j):
    """Whether every finding names planned phase j (its times) and no other."""
    p, s, e = bench.planned_phases(pl)[j]
    tag = f"{s * 1e6:.3f}..{e * 1e6:.3f} us"
    return bool(got) and all(tag in x for x in got)


def _us(x):
    return f"{x * 1e6:.3f}"


WHERE = ["first", "middle", "last"]


@pytest.mark.parametrize("where", WHERE)
def test_two_gates_or_none_at_one_phase_centre(where):
    pl = bench.plan(True, 2)
    j, (p, s, e) = _one(pl, where)
    c = 0.5 * (s + e)
    other = (p + 2) % 4
    two = _rotation(pl, spans={j: [(p, s + DELAY, e + DELAY), (other, c - 0.1e-6, c + 0.1e-6)]})
    got = bench.interchange(two, pl, VDD)
    assert f"phase {p} ({s * 1e6:.3f}..{e * 1e6:.3f} us): at its centre gates g{min(p, other)}, " \
           f"g{max(p, other)} high, not g{p} alone" in got, got
    assert f"gate g{other}: rise at {_us(c - 0.1e-6)} us, which no planned phase has" in got, got
    assert f"gate g{other}: fall at {_us(c + 0.1e-6)} us, which no planned phase has" in got, got
    assert len(got) == 3, got
    none = bench.interchange(_rotation(pl, spans={j: []}), pl, VDD)
    assert none == [f"phase {p} ({_us(s)}..{_us(e)} us): at its centre no gate high, not g{p} alone",
                    f"gate g{p}: no rise within 250 ns of {_us(s)} us (phase {p} planned {_us(s)}..{_us(e)} us)",
                    f"gate g{p}: no fall within 250 ns of {_us(e)} us (phase {p} planned {_us(s)}..{_us(e)} us)"]


@pytest.mark.parametrize("where", WHERE)
def test_one_switch_just_under_its_share(where):
    pl = bench.plan(True, 2)
    j, (p, s, e) = _one(pl, where)
    at = bench.interchange(_rotation(pl, share={(j, 2): bench.SWITCH_SHARE}), pl, VDD)
    past = bench.interchange(_rotation(pl, share={(j, 2): bench.SWITCH_SHARE * (1 - 1e-6)}), pl, VDD)
    assert at == []
    assert len(past) == 1 and _names(past, pl, j) and f"element 2's phase-{p} switch carries 90%" in past[0], past


@pytest.mark.parametrize("where", WHERE)
def test_one_phase_whose_elements_carry_just_under_their_share(where):
    pl = bench.plan(True, 2)
    j, (p, s, e) = _one(pl, where)
    at = bench.interchange(_rotation(pl, element={j: bench.ELEMENT_SHARE}), pl, VDD)
    past = bench.interchange(_rotation(pl, element={j: bench.ELEMENT_SHARE * (1 - 1e-6)}), pl, VDD)
    assert at == []
    assert len(past) == 4 and _names(past, pl, j), past
    assert all("carries 62.5 uA at its centre, not its 125 uA" in x for x in past), past
    # a current of the wrong sign is no share either
    neg = bench.interchange(_rotation(pl, element={j: -1.0}), pl, VDD)
    assert len(neg) == 4 and _names(neg, pl, j), neg


@pytest.mark.parametrize("where", WHERE)
@pytest.mark.parametrize("edge,sign", [("rise", -1), ("rise", 1), ("fall", -1), ("fall", 1)],
                         ids=["rise_early", "rise_late", "fall_early", "fall_late"])
def test_one_gate_edge_just_past_the_slack(where, edge, sign):
    pl = bench.plan(True, 2)
    j, (p, s, e) = _one(pl, where)
    slack = bench.PHASE_SLACK * (e - s)

    def moved(by):
        r, f = (s + by, e) if edge == "rise" else (s, e + by)
        return bench.interchange(_rotation(pl, spans={j: [(p, r, f)]}), pl, VDD)

    assert moved(sign * slack * (1 - 1e-3)) == []
    past = moved(sign * slack * (1 + 1e-3))
    x = s if edge == "rise" else e
    assert past[0] == f"gate g{p}: no {edge} within 250 ns of {_us(x)} us (phase {p} planned {_us(s)}..{_us(e)} us)", past
    # the moved edge itself, where it lies inside the span the check reads
    assert past[1:] in ([], [f"gate g{p}: {edge} at {_us(x + sign * slack * (1 + 1e-3))} us, which no planned phase "
                             f"has"]), past


def test_a_bounce_at_a_planned_edge_is_two_crossings():
    """A gate that rises, falls and rises again within the slack of its planned rise."""
    pl = bench.plan(True, 1)
    j, (p, s, e) = _one(pl, "middle")
    got = bench.interchange(_rotation(pl, spans={j: [(p, s + DELAY, s + 20e-9), (p, s + 40e-9, e + DELAY)]}), pl, VDD)
    assert got == [f"gate g{p}: 2 rises within 250 ns of {_us(s)} us (phase {p} planned {_us(s)}..{_us(e)} us)",
                   f"gate g{p}: fall at {_us(s + 20e-9)} us, which no planned phase has"], got


def test_a_phase_of_the_right_length_late_by_more_than_the_slack():
    """A counter one whole phase late keeps every length: the edges against the clock's are what show it."""
    pl = bench.plan(True, 1)
    ph = bench.planned_phases(pl)
    late = {j: [(p, s + 0.3 * bench.T_CLK, e + 0.3 * bench.T_CLK)] for j, (p, s, e) in enumerate(ph)}
    got = bench.interchange(_rotation(pl, spans=late), pl, VDD)
    assert {x[:7] for x in got if " no " in x} == {"gate g0", "gate g1", "gate g2", "gate g3"}, got


@pytest.mark.parametrize("col", ["g2", "el1", "sw30"])
def test_a_column_missing_is_not_seen(col):
    pl = bench.plan(True, 1)
    d = _rotation(pl)
    del d[col]
    assert bench.interchange(d, pl, VDD) == [f"the waveform has no {col}: the interchange cannot be seen"]


def test_a_waveform_short_of_the_window_or_a_window_without_a_phase():
    pl = bench.plan(True, 1)
    d = _rotation(pl)
    keep = d["x"] < pl.t_avg1 - 0.3e-6
    short = {n: v[keep] for n, v in d.items()}
    got = bench.interchange(short, pl, VDD)
    assert len(got) == 1 and got[0].startswith("the waveform spans 0.000.."), got
    from dataclasses import replace
    assert bench.interchange(d, replace(pl, edges=pl.edges[:3]), VDD) == [
        "the window 8.000..12.000 us holds no planned phase"]


# ------------------------------------------------------------------------------------------- the refusal
def _m(sample, seen, rotation=True):
    m = StageMeasurement(CORNER, VDD, TEMP, 7, sample, rotation)
    m.ratio_error = dict(zip(OUTPUTS, (1e-6, -2e-6, 1e-6)))
    m.ripple_pp = dict(zip(OUTPUTS, (20e-9, 10e-9, 10e-9)))
    m.transfer_error = 1e-6
    m.extra["interchange"] = seen
    return m


FOUND = ["phase 1 (10.500..11.500 us): at its centre gates g0 high, not g1 alone"]


@pytest.mark.parametrize("bad", [0, 1, 2])
def test_one_sample_of_three_without_interchange_refuses_the_rows(bad):
    ms = [_m(i, FOUND if i == bad else []) for i in range(3)]
    with pytest.raises(spec.InvalidFigure) as e:
        bench.checks(ms)
    msg = str(e.value)
    assert msg.startswith("stage ratio_error_rotated, ripple_msb, transfer_error at mos_tt 3.3 V 26 C mc 3 seed 7: "
                          "no reading after rotation"), msg
    assert f"sample {bad}: {FOUND[0]}" in msg and msg.count("sample ") == 1, msg
    assert [c.rid for c in bench.checks([_m(i, []) for i in range(3)])] == list(bench.ROTATED_ROWS)


@pytest.mark.parametrize("record", [None, "absent", "yes"])
def test_a_sample_whose_window_was_not_looked_at_is_refused(record):
    ms = [_m(0, []), _m(1, [])]
    if record == "absent":
        del ms[1].extra["interchange"]
    else:
        ms[1].extra["interchange"] = record
    with pytest.raises(spec.InvalidFigure, match="sample 1: its window was not looked at for the interchange"):
        bench.checks(ms)


def test_many_findings_are_counted_not_all_printed():
    ms = [_m(0, [f"finding {i}" for i in range(7)])]
    with pytest.raises(spec.InvalidFigure, match=re.escape("sample 0: finding 0; finding 1; finding 2; and 4 more")):
        bench.checks(ms)


def test_rotation_off_is_not_asked_and_a_mixed_set_is_refused():
    off = [_m(0, None, rotation=False), _m(1, None, rotation=False)]
    assert [c.rid for c in bench.checks(off)] == ["ratio_error_static", "transfer_error"]
    for mixed in ([_m(0, []), _m(1, None, rotation=False)], [_m(0, None, rotation=False), _m(1, [])]):
        with pytest.raises(ValueError, match="rotation on and off in one set"):
            bench.checks(mixed)


@pytest.mark.parametrize("bad", [0, 1])
def test_sim_stage_exits_2_without_a_verdict(monkeypatch, capsys, bad):
    ms = [_m(i, FOUND if i == bad else []) for i in range(2)]
    monkeypatch.setattr(bench, "run_samples", lambda *a, **k: ms)
    rc = cli.main(["sim", "stage", "--corner", CORNER, "--vdd", str(VDD), "--temp", str(TEMP), "--mc", "2",
                   "--seed", "7"])
    out, err = capsys.readouterr()
    assert rc == 2, out + err
    assert not [ln for ln in out.splitlines() if ln.startswith(("PASS", "FAIL", "OPEN", "STALE"))], out
    assert "no reading after rotation" in err and f"sample {bad}:" in err, err
    # the same set, rotated as planned: verdicts and exit 0
    for m in ms:
        m.extra["interchange"] = []
    assert cli.main(["sim", "stage", "--corner", CORNER, "--vdd", str(VDD), "--temp", str(TEMP), "--mc", "2",
                     "--seed", "7"]) == 0
    assert re.search(r"^PASS .*ratio error after rotation", capsys.readouterr().out, re.M)


def test_the_args_namespace_path_refuses_as_well(monkeypatch):
    """bench.main called directly (as the sign-off does) raises the refusal, never returns a verdict."""
    monkeypatch.setattr(bench, "run_samples", lambda *a, **k: [_m(0, FOUND)])
    args = argparse.Namespace(rotation="on", corner=CORNER, vdd=VDD, temp=TEMP, mc=1, seed=7, periods=0, jobs=0,
                              view="schematic", stretch=None, res=None, cap=None, fresh=False)
    with pytest.raises(spec.InvalidFigure, match="no reading after rotation"):
        bench.main(args)
