"""The stage bench's readings and verdicts fed directly, without a simulator: samples, waveforms, run folders
and extracted netlists written here, so that each gate can be put just past its edge on both sides and each
worst value is taken from unequal inputs in both orders.

- the datasheet rows: ratio error and ripple the largest magnitude over outputs and samples, the current
  transfer the sample of largest magnitude with its sign, each just inside and just past its limit; which
  rows rotation holds; the condition a set of samples carries; the summary's worst row naming its samples;
  the command's exit code;
- the waveform reading: one phase high in every clock period (none, two, a window without a clock period),
  the window's convergence figure over the outputs, the element drain's range, switch currents signed by
  sdint, a missing sdint or d0 never read as a number;
- the run: a stalled start retried once with the finer step, any other error or a second stall raised; a run
  folder reused only for the same deck, a finished run and the same kit; an unknown view refused;
- the extracted view: its netlist's name and pins, and the probe mapping refusing a netlist whose switches,
  cascode nodes, gates or slots are not as the schematic's;
- post-layout: open ends of the extraction, the worst figures, the verdict and exit code from the extracted
  view alone, the samples a previous run left; the sign-off building the layout before the extracted agreement;
- the hand analysis' verdicts at their limits (headroom, rotated budget, area), the 3-sigma ripple the larger
  output's, and a kit that states no mismatch coefficient refused.
"""
from __future__ import annotations

import argparse
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from olswapdac.blocks.stage import bench, block, postlayout, sizing
from olswapdac.flow import open_figures, spec
from olswapdac.model.measurement import OUTPUTS, StageMeasurement, ratio_errors
from olswapdac.tools.errors import ToolError
from olswapdac.tools.ngspice import bounded_deck

# 26 C is no datasheet temperature: no entry of docs/open_figures.yaml names it, so a miss here fails
CORNER, VDD, TEMP = "mos_tt", 3.3, 26.0
ERR_LIM = spec.limit("stage", "ratio_error_rotated")
RIP_LIM = spec.limit("stage", "ripple_msb")
TF_LIM = spec.limit("stage", "transfer_error")
UP = 1 + 1e-6        # just past a limit


@pytest.fixture(autouse=True)
def _own_build(tmp_path, monkeypatch):
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path / "build"))


def _m(sample, err, rip, tf, rotation=True, temp=TEMP, one_hot=True):
    m = StageMeasurement(CORNER, VDD, temp, 7, sample, rotation)
    m.ratio_error = dict(zip(OUTPUTS, err))
    m.ripple_pp = dict(zip(OUTPUTS, rip))
    m.transfer_error = tf
    m.phase_durations = [1e-6] * 4
    m.transition_durations = [-1e-9] * 4
    m.element_currents = [[125e-6] * 4] * 4
    m.resolution = 1e-9
    m.extra.update(wall_s=1.0, one_hot=one_hot, interchange=[] if rotation else None)
    return m


def _pair(err_a=-2.0e-5, rip_b=50e-9, tf_b=-8e-6):
    """Two samples: the largest |ratio error| in sample 0 (o1a, negative), the largest ripple and the
    transfer of largest magnitude (negative) in sample 1."""
    return [_m(0, (1e-6, err_a, 3e-6), (40e-9, 10e-9, 30e-9), 4e-6),
            _m(1, (2e-6, 1e-6, -1e-6), (20e-9, rip_b, 5e-9), tf_b)]


# ------------------------------------------------------------------------------------ the datasheet rows
@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_rows_are_the_worst_over_outputs_and_samples(order):
    cs = {c.rid: c for c in bench.checks(_pair()[::order])}
    assert (cs["ratio_error_rotated"].value, cs["ratio_error_rotated"].passed) == (2.0e-5, True)
    assert (cs["ripple_msb"].value, cs["ripple_msb"].passed) == (50e-9, True)
    assert (cs["transfer_error"].value, cs["transfer_error"].passed) == (-8e-6, True)


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
@pytest.mark.parametrize("rid,edge", [("ratio_error_rotated", dict(err_a=-ERR_LIM)),
                                      ("ripple_msb", dict(rip_b=RIP_LIM)),
                                      ("transfer_error", dict(tf_b=-TF_LIM))])
def test_each_row_at_its_limit_passes_and_just_past_it_fails(order, rid, edge):
    (k, v), = edge.items()
    at = {c.rid: c for c in bench.checks(_pair(**{k: v})[::order])}[rid]
    past = {c.rid: c for c in bench.checks(_pair(**{k: v * UP})[::order])}[rid]
    assert (abs(at.value), at.passed) == (abs(v), True)
    assert (abs(past.value), past.passed) == (abs(v) * UP, False)
    # the others stay the sample set's own
    assert all(c.passed for c in bench.checks(_pair()[::order]))


def test_worst_signed_keeps_the_sign_of_the_largest_magnitude():
    for tfs, want in (((4e-6, -8e-6), -8e-6), ((-4e-6, 8e-6), 8e-6)):
        ms = [_m(i, (0, 0, 0), (0, 0, 0), t) for i, t in enumerate(tfs)]
        assert bench.worst_signed(ms, "transfer_error") == want
        assert bench.worst_signed(ms[::-1], "transfer_error") == want
    assert bench.worst(_pair()[0], "ratio_error") == 2.0e-5


def test_rotation_decides_which_rows_are_held():
    rot = bench.checks(_pair())
    assert [(c.rid, c.passed) for c in rot] == [("ratio_error_rotated", True), ("ripple_msb", True),
                                               ("transfer_error", True)]
    static = [_m(i, (1e-3, -2e-3, 5e-4), (1e-6, 1e-6, 1e-6), 3e-3, rotation=False) for i in range(2)]
    cs = bench.checks(static)
    assert [(c.rid, c.value, c.passed) for c in cs] == [("ratio_error_static", 2e-3, None),
                                                        ("transfer_error", 3e-3, None)]
    assert cs[0].cond["rotation"] == "off"


def test_condition_of_a_sample_set():
    ms = _pair()
    assert bench.cond_of(ms) == dict(corner=CORNER, vdd=VDD, temp=TEMP, view="schematic", mc=2, seed=7, rc="paired")
    nominal = [_m(-1, (0, 0, 0), (0, 0, 0), 0.0)]
    assert bench.cond_of(nominal)["mc"] == 0
    off = [_m(0, (0, 0, 0), (0, 0, 0), 0.0, rotation=False)]
    assert bench.cond_of(off)["rotation"] == "off" and "rotation" not in bench.cond_of(ms)
    ms[0].extra["stretch"] = 1.1
    assert bench.cond_of(ms)["stretch"] == 1.1


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_summary_worst_row_names_the_worst_samples(order):
    """Sample 11 has the largest |ratio error|, 12 the transfer of largest magnitude (negative, while 10's
    is the largest signed), 10 the largest ripple."""
    ms = [_m(10, (1e-6, 2e-6, 0), (90e-9, 0, 0), 2e-6), _m(11, (-7e-6, 0, 0), (10e-9, 0, 0), 1e-6),
          _m(12, (3e-6, 0, 0), (20e-9, 0, 0), -5e-6)][::order]
    worst = next(ln for ln in bench.summary(ms).splitlines() if ln.lstrip().startswith("worst"))
    assert worst.endswith("(error: sample 11, transfer: sample 12, ripple: sample 10)"), worst
    assert "7.00e-06" in worst and "-5.000e-06" in worst and "90.0" in worst, worst


@pytest.mark.parametrize("err,code", [(ERR_LIM, 0), (ERR_LIM * UP, 1)], ids=["at_limit", "just_past"])
def test_sim_stage_exit_code_follows_the_checks(monkeypatch, capsys, err, code):
    ms = [_m(0, (1e-6, err, 0), (10e-9, 0, 0), 1e-6), _m(1, (2e-6, 0, 0), (10e-9, 0, 0), 1e-6)]
    monkeypatch.setattr(bench, "run_samples", lambda *a, **k: ms)
    args = argparse.Namespace(rotation="on", corner=CORNER, vdd=VDD, temp=TEMP, mc=2, seed=7, periods=0, jobs=0,
                              view="schematic", stretch=None, res=None, cap=None, fresh=False)
    assert bench.main(args) == code
    out = capsys.readouterr().out
    assert re.search(rf"^{'PASS' if code == 0 else 'FAIL'} .*ratio", out, re.M), out


# --------------------------------------------------------------------------------- the waveform reading
I_EL = 125e-6


def _waves(pl, overlap_at=None, stopped=False, delta=4e-5):
    """Outputs 2I, I, I over the window, o1a (1 + delta) I in its last rotation period; the gates one-hot
    (phase p high in clock period p mod 4 after the first edge), two high in the clock period holding
    overlap_at, none if stopped; d0 swinging 1.2 +- 0.01 V."""
    t = np.arange(0, pl.t_stop + 1e-9, 2e-9)
    last = t > pl.t_avg1 - pl.t_rot
    d = {"x": t, "i_o2": np.full_like(t, -2 * I_EL), "i_o1a": np.where(last, -(1 + delta) * I_EL, -I_EL),
         "i_o1b": np.full_like(t, -I_EL), "n2": np.full_like(t, 2.0),
         "d0": 1.2 + 0.01 * np.sin(2 * np.pi * t / 0.7e-6)}
    k = np.floor((t - pl.t_first) / bench.T_CLK).astype(int)
    extra = None if overlap_at is None else (int(np.floor((overlap_at - pl.t_first) / bench.T_CLK)) + 1) % 4
    for p in range(4):
        on = (t >= pl.t_first) & (k % 4 == p) & (not stopped)
        if p == extra:          # the next phase's gate high too, around overlap_at only
            on |= np.abs(t - overlap_at) < 0.25 * bench.T_CLK
        d[f"g{p}"] = np.where(on, VDD, 0.0)
    for k in range(4):          # each element's current through the switch its phase's gate turns on
        d[f"el{k}"] = np.full_like(t, I_EL)
        for p in range(4):
            d[f"sw{k}{p}"] = np.where(d[f"g{p}"] > VDD / 2, I_EL, 0.0)
    return d


@pytest.fixture
def no_events(monkeypatch):
    """The transition arithmetic (model.waves.event_inputs, tested with the model) replaced by zeros."""
    z = np.zeros((4, 4))
    monkeypatch.setattr(bench.waves, "event_inputs", lambda d, a, b, level, t_rot: dict(
        T=np.full(4, 1e-6), tr=np.zeros(4), I=z, q_excess=z, q_moment=z, closure=0.0, ripple_resolution=0.0))


def test_analyse_reads_averages_convergence_and_drain_range(no_events):
    pl = bench.plan(True, 2)
    m = bench.analyse(_waves(pl), pl, VDD, StageMeasurement(CORNER, VDD, TEMP, 7, 0, True))
    whole = {"o2": 2 * I_EL, "o1a": (1 + 2e-5) * I_EL, "o1b": I_EL}
    last = {"o2": 2 * I_EL, "o1a": (1 + 4e-5) * I_EL, "o1b": I_EL}
    e, e2 = ratio_errors(whole), ratio_errors(last)
    for o in OUTPUTS:
        assert m.ratio_error[o] == pytest.approx(e[o], abs=1e-8)
    diffs = [abs(e2[o] - e[o]) for o in OUTPUTS]
    assert max(diffs) > 2 * min(diffs)
    assert m.resolution == pytest.approx(max(diffs), rel=2e-3)
    assert m.extra["one_hot"] is True
    assert m.extra["interchange"] == []       # the planned rotation, seen in the window
    assert m.extra["v_d0_min"] == pytest.approx(1.19, abs=1e-5)
    assert m.extra["v_d0_max"] == pytest.approx(1.21, abs=1e-5)
    assert m.ripple_pp["o2"] == 0.0 and m.ripple_pp["o1b"] == 0.0


def test_one_hot_needs_exactly_one_phase_in_every_clock_period(no_events):
    pl = bench.plan(True, 2)
    new = lambda: StageMeasurement(CORNER, VDD, TEMP, 7, 0, True)      # noqa: E731
    mid = next(e + 0.5 * bench.T_CLK for e in pl.edges if e + 0.5 * bench.T_CLK > pl.t_avg0 + 2e-6)
    assert bench.analyse(_waves(pl, overlap_at=mid), pl, VDD, new()).extra["one_hot"] is False
    assert bench.analyse(_waves(pl, stopped=True), pl, VDD, new()).extra["one_hot"] is False
    # the interchange is looked at too (tests/blocks/stage/test_interchange.py): two gates high at a phase's
    # centre, no gate high at all; and not at all without rotation
    assert any("gates g" in x for x in bench.analyse(_waves(pl, overlap_at=mid), pl, VDD, new()).extra["interchange"])
    assert any("no gate high" in x for x in bench.analyse(_waves(pl, stopped=True), pl, VDD, new()).extra["interchange"])
    off = StageMeasurement(CORNER, VDD, TEMP, 7, 0, False)
    assert bench.analyse(_waves(pl, stopped=True), pl, VDD, off).extra["interchange"] is None
    # a window holding no clock period shows no phase at all: not one-hot
    assert bench.analyse(_waves(pl), replace(pl, edges=[]), VDD, new()).extra["one_hot"] is False


def test_switch_current_is_signed_by_sdint_and_needs_it():
    d = {"sw00": np.array([1e-4, 2e-4, 3e-4]), "sd00": np.array([1.0, -1.0, 1.0])}
    np.testing.assert_array_equal(bench.signed_ids(d, "sw00", "sd00"), [1e-4, -2e-4, 3e-4])
    with pytest.raises(ToolError, match="no sd01 column"):
        bench.signed_ids({"sw01": np.ones(3)}, "sw01", "sd01")


def test_extracted_fingers_combine_and_an_unprobed_d0_is_not_a_number():
    x = np.array([0.0, 1e-6])
    d = {"x": x}
    sign = {}
    for k in range(4):
        for p in range(4):
            for j, s in enumerate((1.0, -1.0)):
                n = f"sw{k}{p}_{j}"
                d[n] = np.array([1e-5 * (k + 1), 2e-5]) * (j + 1)
                d["sd" + n[2:]] = np.array([1.0, -1.0])
                sign[n] = s
    out = bench._combine_extracted(dict(d), {"sign": sign})
    # finger 0 (+1) minus finger 1 (-1 x twice the current): -1x the first, signed by sdint
    np.testing.assert_allclose(out["sw20"], [-3e-5, 2e-5])
    np.testing.assert_allclose(out["el2"], 4 * out["sw20"])
    assert np.all(np.isnan(out["d0"]))
    assert np.all(bench._combine_extracted(dict(d, d0=np.array([1.1, 1.2])), {"sign": sign})["d0"] == [1.1, 1.2])


@pytest.mark.parametrize("s,ok", [(0.5, True), (2.0, True), (0.5 * (1 - 1e-9), False), (2.0 * UP, False)])
def test_phase_stretch_range_edges(s, ok):
    if ok:
        assert bench.phase_stretch(s) == s
    else:
        with pytest.raises(ValueError, match="outside 0.5..2"):
            bench.phase_stretch(s)


# ----------------------------------------------------------------------------------------- the run
def _job(**kw):
    return dict(corner=CORNER, vdd=VDD, temp=27.0, seed=7, sample=0, mc=2, rotation=True, periods=1,
                reltol=bench.RELTOL, **kw)


@pytest.fixture
def fake_run(monkeypatch):
    """run_one with its deck, run, reader and analysis replaced: returns (errors to raise in turn, decks run)."""
    errors, ran = [], []
    pl = bench.plan(True, 1)

    def run_deck(deck, rundir, name="stage"):
        ran.append(deck)
        if errors:
            raise errors.pop(0)
    monkeypatch.setattr(bench, "build_view_deck", lambda *a, tmax=None, **k: (
        f"* deck tmax {tmax:g}\n.control\nrun\n.endc\n.end\n", ["i_o2"], pl, None))
    monkeypatch.setattr(bench, "run_deck", run_deck)
    monkeypatch.setattr(bench, "read_waves", lambda *a, **k: {})
    monkeypatch.setattr(bench, "analyse", lambda d, pl, vdd, m: m)
    monkeypatch.setattr(bench, "filter_values", lambda *a, **k: {})
    monkeypatch.setattr(bench, "kit_version", lambda: "kit-test")
    return errors, ran


def test_a_stalled_start_is_retried_once_with_the_finer_step(fake_run):
    errors, ran = fake_run
    errors.append(ToolError("ngspice: Timestep too small at t = 1e-9"))
    m = bench.run_one(_job(reuse=False))
    assert ran == [f"* deck tmax {t:g}\n.control\nrun\n.endc\n.end\n" for t in (bench.TMAX, bench.TMAX / 10)]
    assert m.extra["retry"] == 1


def test_no_stall_runs_once(fake_run):
    errors, ran = fake_run
    assert bench.run_one(_job(reuse=False)).extra["retry"] == 0 and len(ran) == 1


def test_another_error_is_raised_not_retried(fake_run):
    errors, ran = fake_run
    errors.append(ToolError("ngspice: singular matrix"))
    with pytest.raises(ToolError, match="singular matrix"):
        bench.run_one(_job(reuse=False))
    assert len(ran) == 1


def test_a_second_stall_is_raised(fake_run):
    errors, ran = fake_run
    errors += [ToolError("timestep too small"), ToolError("timestep too small (again)")]
    with pytest.raises(ToolError, match="again"):
        bench.run_one(_job(reuse=False))
    assert len(ran) == 2


DECK = "* a stage deck\n.control\nrun\n.endc\n.end\n"


def _finished(rundir: Path, deck=DECK, kit="kit-test", out=True, meas=None):
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "stage.cir").write_text(bounded_deck(deck))
    if out:
        (rundir / "out.dat").write_text("0 0\n")
    m = _m(0, (0, 0, 0), (0, 0, 0), 0.0)
    m.extra["kit"] = kit
    m.save(rundir / "measurement.json")
    if meas is not None:
        (rundir / "measurement.json").write_text(meas)


@pytest.mark.parametrize("case,reused", [
    ({}, True), (dict(deck=DECK.replace("run", "run ")), False), (dict(kit="another-kit"), False),
    (dict(out=False), False), (dict(meas="{ not json"), False), (dict(meas='{"unknown_field": 1}'), False)],
    ids=["same", "other_deck", "other_kit", "no_waveforms", "garbled_measurement", "older_measurement"])
def test_a_run_folder_is_reused_only_for_the_same_finished_deck_and_kit(monkeypatch, tmp_path, case, reused):
    monkeypatch.setattr(bench, "kit_version", lambda: "kit-test")
    _finished(tmp_path / "run", **case)
    assert bench.ran_before(tmp_path / "run", DECK) is reused


def test_reusable_only_when_the_folder_holds_this_deck(monkeypatch):
    monkeypatch.setattr(bench, "kit_version", lambda: "kit-test")
    deck = [DECK]
    monkeypatch.setattr(bench, "build_view_deck", lambda *a, **k: (deck[0], [], None, None))
    job = _job()
    assert bench.reusable(job) is None                       # nothing there yet
    _finished(bench.job_dir(job))
    assert bench.reusable(job).extra["kit"] == "kit-test"
    deck[0] = DECK.replace("run", "tran 1n 1u")
    assert bench.reusable(job) is None


def test_an_unknown_view_is_refused_before_anything_runs(monkeypatch):
    monkeypatch.setattr(bench, "filter_values", lambda *a, **k: {})
    monkeypatch.setattr(bench, "parallel_map", lambda *a, **k: [])
    assert bench.run_samples(CORNER, VDD, 27.0, 0, 7, view="schematic", progress=False) == []
    with pytest.raises(ValueError, match="unknown view 'layout'"):
        bench.run_samples(CORNER, VDD, 27.0, 0, 7, view="layout", progress=False)


# ------------------------------------------------------------------------------------ the extracted view
def test_extracted_netlist_must_be_the_rc_extraction(monkeypatch, tmp_path):
    for name, ok in (("stage_pex_rc.spice", True), ("stage_pex.spice", False)):
        monkeypatch.setattr(bench.extraction, "extracted_netlist", lambda block, build, force=False: tmp_path / name)
        if ok:
            assert bench.extracted_netlist() == tmp_path / name
        else:
            with pytest.raises(ToolError, match="expected stage_pex_rc.spice"):
                bench.extracted_netlist()


def test_extracted_stage_pins_must_be_the_schematics(monkeypatch, tmp_path):
    pins = ["iin", "o2", "o1a", "o1b", "clk", "rst", "vdd", "vss"]
    p = tmp_path / "stage_pex_rc.spice"
    monkeypatch.setattr(bench, "extracted_netlist", lambda force=False: p)
    p.write_text(f".subckt stage {' '.join(pins)}\nR1 o2 vss 1\n.ends\n")
    assert bench.extracted_stage().startswith(".subckt stage iin o2 o1a o1b")
    p.write_text(f".subckt stage {' '.join(pins[:2] + [pins[3], pins[2]] + pins[4:])}\nR1 o2 vss 1\n.ends\n")
    with pytest.raises(ToolError, match="differ from the schematic"):
        bench.extracted_stage()


def _pex(drop=(), slots=("n2", "n2", "n1a", "n1b"), shared_slot_of=None, split_gate=False):
    """An extracted stage in Magic's form: switch MS<k><p> (cell swcell, one finger) between slot (k+p) mod 4
    and the cascode node c<k>, gate g<p>; MS21 is drawn with its drain on the cascode node. Knobs: switches
    left out, the slot nets, an element whose four switches all reach slot 0's net, MS01 with a second
    finger on another gate net."""
    sw = []
    for k in range(4):
        for p in range(4):
            if (k, p) in drop:
                continue
            slot = slots[0] if k == shared_slot_of else slots[(k + p) % 4]
            if (k, p) == (2, 1):
                sw.append(f"XMXs_MS{k}{p} c{k} g{p} {slot} vss swcell")
            elif (k, p) == (0, 1) and split_gate:
                sw.append(f"XMXs_MS{k}{p} {slot} g{p} gx c{k} vss swcell2")
            else:
                sw.append(f"XMXs_MS{k}{p} {slot} g{p} c{k} vss swcell")
    nets = sorted(set(slots)) + ["c0", "c1", "c2", "c3", "g0", "g1", "g2", "g3", "d0", "vss"]
    return "\n".join([
        ".subckt swcell d g s b", "XM1 d g s b sg13_hv_nmos w=5u l=0.45u", ".ends",
        ".subckt swcell2 d g g2 s b", "XM1 d g s b sg13_hv_nmos w=2.5u l=0.45u",
        "XM2 d g2 s b sg13_hv_nmos w=2.5u l=0.45u", ".ends",
        f".subckt stage_sw {' '.join(nets)}", *sw, "C1 n2 c0 2f", "C2 n1a vss 9f", "C3 n1b zz 1f", ".ends",
        ".subckt stage iin o2 o1a o1b clk rst vdd vss", f"Xsw {' '.join(nets)} stage_sw", "R1 o2 n2 10", ".ends"]) + "\n"


def test_extracted_probes_map_the_schematic_nets():
    text, names, vecs, info = bench.extracted_probes(_pex())
    assert info["holder"] == "stage_sw"
    assert info["nets"] == {"g0": "g0", "g1": "g1", "g2": "g2", "g3": "g3", "n2": "n2", "n1a": "n1a", "n1b": "n1b",
                            "c0": "c0", "c1": "c1", "c2": "c2", "c3": "c3", "d0": "d0"}
    assert info["cascode"] == {k: f"c{k}" for k in range(4)}
    assert info["sign"]["sw21_0"] == -1.0 and info["sign"]["sw00_0"] == 1.0 and info["sign"]["sw33_0"] == 1.0
    assert info["couple"]["o2"] == {"c0": pytest.approx(2e-15), "_other": 0.0}
    assert info["couple"]["o1b"]["_other"] == pytest.approx(1e-15)
    assert info["couple"]["o1a"] == {"_other": 0.0}        # its capacitance to vss is no coupling
    assert "Vprobe_n2 olsw_probe_n2 n2 0" in text and len(names) == len(vecs)


@pytest.mark.parametrize("kw,says", [
    (dict(drop=[(3, 3)]), "found 15 of 16 switches"),
    (dict(shared_slot_of=3), "element 3's cascode net is ambiguous"),
    (dict(split_gate=True), "switch gates not single nets"),
    (dict(slots=("n2", "n2b", "n1a", "n1b")), "slot nets not as the schematic's"),
], ids=["switch_missing", "cascode_ambiguous", "gate_split", "slots_0_1_apart"])
def test_extracted_probes_refuse_a_netlist_unlike_the_schematic(kw, says):
    with pytest.raises(ToolError, match=re.escape(says)):
        bench.extracted_probes(_pex(**kw))


# -------------------------------------------------------------------------------------------- post-layout
def test_dangling_nodes_are_single_terminal_internal_nodes_of_stage_cells():
    text = "\n".join([
        ".subckt stage_top a b", "X1 n1 n2 a dev", "X2 n2 n3 b dev", "R1 n3 n4 1", "X3 n4 n5 w_9 a_1 x/y dev",
        "C1 n1 0 1f", ".ends", ".subckt other p", "X1 q p dev", ".ends"]) + "\n"
    assert postlayout.dangling_nodes(text) == {"stage_top": ["n1", "n5"]}


@pytest.mark.parametrize("order", [1, -1], ids=["in_order", "reversed"])
def test_postlayout_figures_are_the_worst_samples(order):
    ms = _pair()
    ms[1].extra["one_hot"] = False
    f = postlayout.figures(ms[::order])
    assert (f["err_worst"], f["rip_worst"], f["tf_worst"]) == (2.0e-5, 50e-9, -8e-6)
    assert f["one_hot"] is False
    assert postlayout.figures(_pair()[::order])["one_hot"] is True


def _res(sch_err=1e-6, ext_err=1e-6):
    cond = (CORNER, VDD, TEMP)
    out = {}
    for v, e in (("schematic", sch_err), ("extracted", ext_err)):
        ms = [_m(0, (e, 0, 0), (10e-9, 0, 0), 1e-6), _m(1, (1e-6, 0, 0), (10e-9, 0, 0), 1e-6)]
        for m in ms:
            m.extra["view"] = v
        out[(v, cond)] = ms
    return out


@pytest.mark.parametrize("sch,ext,ok", [(ERR_LIM, ERR_LIM, True), (ERR_LIM, ERR_LIM * UP, False),
                                        (ERR_LIM * UP, ERR_LIM, True)],
                         ids=["both_pass", "extracted_misses", "schematic_misses"])
def test_postlayout_verdict_and_exit_code_follow_the_extracted_view(monkeypatch, tmp_path, sch, ext, ok):
    net = tmp_path / "stage_pex_rc.spice"
    net.write_text(".subckt stage a b\nX1 a b dev\nR1 a b 1\nC1 a b 1f\n.ends\n")
    monkeypatch.setattr(postlayout.bench, "extracted_netlist", lambda force=False: net)
    monkeypatch.setattr(postlayout, "measure", lambda *a, **k: _res(sch, ext))
    monkeypatch.setattr(postlayout.provenance, "stamp", lambda command: "Made by a test.")
    assert postlayout.extracted_ok(_res(sch, ext)) is ok
    out = tmp_path / "postlayout_stage.md"
    assert postlayout.main(["--mc", "2", "--out", str(out)]) == (0 if ok else 1)
    assert f"Extracted view against the datasheet: **{'PASS' if ok else 'FAIL'}**" in out.read_text()


# the three conditions of CI's extracted short form, moved off the open list's conditions by 1 C (so every
# figure is held against its limit alone), and the datasheet's own three (where the open list acts)
UNLISTED3 = [(CORNER, VDD, TEMP), ("mos_ss", 3.0, 84.0), ("mos_ff", 3.6, -39.0)]
LISTED3 = postlayout.conditions()
ROW_PLANTS = [("ratio_error", ERR_LIM), ("ratio_error", -ERR_LIM), ("ripple", RIP_LIM), ("transfer", TF_LIM),
              ("transfer", -TF_LIM)]


def _three(conds, err=1e-6, rip=10e-9, tf=1e-6, bad=None, row=None, value=None, both=False):
    """{("extracted", cond): two samples} at each condition; condition `bad` carries `value` in `row`
    of its sample 1 (both: of both samples; the other figures as given)."""
    out = {}
    for k, (c, v, t) in enumerate(conds):
        e, r, f = err, rip, tf
        if k == bad:
            e, r, f = (value if row == "ratio_error" else e, value if row == "ripple" else r,
                       value if row == "transfer" else f)
        first = (e, r, f) if both else (err, rip, tf)
        ms = [_m(0, (first[0], 0, 0), (first[1], 0, 0), first[2], temp=t), _m(1, (e, 0, 0), (r, 0, 0), f, temp=t)]
        for m in ms:
            m.corner, m.vdd = c, v
            m.extra["view"] = "extracted"
        out[("extracted", (c, v, t))] = ms
    return out


@pytest.mark.parametrize("bad", [0, 1, 2], ids=["typ", "ss", "ff"])
@pytest.mark.parametrize("row,lim", ROW_PLANTS, ids=["err_pos", "err_neg", "ripple", "transfer_pos", "transfer_neg"])
def test_extracted_verdict_fails_on_one_condition_just_past_a_limit(bad, row, lim):
    """CI's extracted short form over three conditions (tests/blocks/stage/test_stage_postlayout.py): one
    condition's one figure just past its limit, on either side, fails the verdict while the other two
    conditions pass; at the limit it passes."""
    assert postlayout.extracted_ok(_three(UNLISTED3, bad=bad, row=row, value=lim))
    res = _three(UNLISTED3, bad=bad, row=row, value=lim * UP)
    assert not postlayout.extracted_ok(res)
    failing = open_figures.failing(c for _, _, cs in postlayout.checks(res) for c in cs)
    assert [(c.cond["corner"], c.cond["temp"]) for c in failing] == [(UNLISTED3[bad][0], UNLISTED3[bad][2])]


def test_extracted_verdict_fails_without_the_extracted_view():
    """A removed input: no run at all, or the schematic view alone (all passing), is not a pass."""
    assert not postlayout.extracted_ok({})
    sch = {("schematic", c): ms for (_, c), ms in _three(UNLISTED3).items()}
    for ms in sch.values():
        for m in ms:
            m.extra["view"] = "schematic"
    assert not postlayout.extracted_ok(sch)
    assert postlayout.extracted_ok({**sch, **_three(UNLISTED3)})


@pytest.mark.parametrize("bad", [0, 1, 2], ids=["typ", "ss", "ff"])
def test_extracted_verdict_fails_on_one_listed_condition_that_now_passes(bad):
    """The other term: at the datasheet's conditions the extracted ripple and transfer misses are on the
    open list; one condition whose ripple now passes (at its limit) is stale and fails the verdict."""
    base = dict(rip=RIP_LIM * 1.5, tf=TF_LIM * 200)
    assert postlayout.extracted_ok(_three(LISTED3, **base))
    res = _three(LISTED3, **base, bad=bad, row="ripple", value=RIP_LIM, both=True)
    assert not postlayout.extracted_ok(res)
    stale = open_figures.failing(c for _, _, cs in postlayout.checks(res) for c in cs)
    assert [(c.rid, c.cond["corner"]) for c in stale] == [("ripple_msb", LISTED3[bad][0])]


def test_collect_lists_what_a_previous_run_did_not_leave(monkeypatch):
    def reusable(job):
        return None if job["sample"] == 1 else _m(0, (0, 0, 0), (0, 0, 0), 0.0, temp=job["temp"])
    monkeypatch.setattr(postlayout.bench, "reusable", reusable)
    out, missing = postlayout.collect(2, 7, 1)
    conds = postlayout.conditions()
    assert set(out) == {(v, c) for v in postlayout.VIEWS for c in conds}
    assert all(len(ms) == 1 and ms[0] is not None for ms in out.values())
    assert len(missing) == len(out) and all(x.endswith("sample 1") for x in missing)
    assert f"extracted {conds[0][0]} {conds[0][1]:g} V {conds[0][2]:g} C sample 1" in missing


# ------------------------------------------------------------------------------------------ hand analysis
def _row(rep: str, i: int) -> str:
    return next(ln for ln in rep.splitlines() if ln.startswith(f"| {i} |"))


@pytest.mark.parametrize("margin,verdict", [(0.0, "misses: no margin"), (1e-6, "confirmed: margin 0.00 V")])
def test_headroom_verdict_at_zero_margin(monkeypatch, margin, verdict):
    real = sizing.headroom
    monkeypatch.setattr(sizing, "headroom", lambda *a, **k: [(n, margin if n == "margin" else v) for n, v in real()])
    assert verdict in _row(sizing.report(), 2).split("|")[-2]


@pytest.mark.parametrize("budget,verdict", [(ERR_LIM, "misses: budget exceeded"),
                                            (ERR_LIM * (1 - 1e-6), f"confirmed: limit {ERR_LIM:g} kept")])
def test_rotated_budget_verdict_at_its_limit(monkeypatch, budget, verdict):
    """Rows 3..5 summed (row 6) against the rotated limit: strictly below is kept, at the limit it is not."""
    se, ro, tr = sizing.switch_errors, sizing.rout_error, sizing.timing_residual
    monkeypatch.setattr(sizing, "switch_errors", lambda *a, **k: {**se(*a, **k), "residual": budget})
    monkeypatch.setattr(sizing, "rout_error", lambda *a, **k: {**ro(*a, **k), "err": 0.0, "err_c": 0.0})
    monkeypatch.setattr(sizing, "timing_residual", lambda *a, **k: {**tr(*a, **k), "err": 0.0})
    assert _row(sizing.report(), 6).split("|")[-2].strip() == verdict


AREA_LIM = spec.limit("stage", "area")


@pytest.mark.parametrize("area,verdict", [(AREA_LIM, f"confirmed: {AREA_LIM:.3f} mm2 <= {AREA_LIM:g} mm2"),
                                          (AREA_LIM * UP, f"misses: exceeds {AREA_LIM:g} mm2")])
def test_area_verdict_at_its_limit(monkeypatch, area, verdict):
    big = "with 1.5x layout overhead (spacing, guard rings, dummies, routing)"
    real = sizing.area_mm2
    monkeypatch.setattr(sizing, "area_mm2", lambda: {**real(), big: area})
    assert _row(sizing.report(), 11).split("|")[-2].strip() == verdict


@pytest.mark.parametrize("o1,o2", [(103e-9, 55e-9), (55e-9, 103e-9)], ids=["o1_larger", "o2_larger"])
def test_three_sigma_ripple_is_the_larger_outputs(monkeypatch, o1, o2):
    """Both outputs' 99.87 % point plus its glitch; the larger of the two, rounded up to 10 nA; and the
    filter row's attenuation need from the larger output sample by sample."""
    monkeypatch.setattr(sizing, "ripple_distribution", lambda n=4000, seed=1: {"o1": np.full(100, o1),
                                                                             "o2": np.full(100, o2)})
    real = sizing.glitch_pp
    monkeypatch.setattr(sizing, "glitch_pp", lambda: {**real(), "o1": 0.0, "o2": 0.0})
    assert sizing.ripple_3sigma() == pytest.approx(110e-9)
    assert f"attenuation {103e-9 / RIP_LIM:.2f} at 250 kHz" in _row(sizing.report(), 9)


def test_a_kit_without_a_mismatch_coefficient_is_refused(monkeypatch):
    real = sizing.devices.kit_param
    monkeypatch.setattr(sizing.devices, "kit_param",
                        lambda lib, section, name: None if name == "smm_rsh" else real(lib, section, name))
    with pytest.raises(ValueError, match="rppd_smm_rsh"):
        sizing.kit_mismatch()
    monkeypatch.setattr(sizing.devices, "kit_param", real)
    assert set(sizing.kit_mismatch()) == {"nmos_delvto", "nmos_factuo", "pmos_delvto", "pmos_factuo", "rppd_smm_rsh"}


@pytest.mark.parametrize("short", [True, False], ids=["short", "long"])
def test_signoff_builds_the_layout_before_the_extracted_agreement(short):
    """The extracted agreement reads the layout's extraction: the sign-off plan builds the layout first."""
    runs = block.plan(short)
    ext = next(i for i, r in enumerate(runs) if r[:2] == ["agree", "stage"] and "extracted" in r)
    assert ["layout", "stage"] in runs[:ext]
