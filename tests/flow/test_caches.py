"""Caches are keyed by the content that produced them (deck text as it runs, sizes, kit version): a changed
netlist, size or kit is computed again, the same input is reused. The simulator is replaced by counting
stand-ins; the decks are the real ones (the kit's .lib paths: spice-marked for the kit)."""
from __future__ import annotations

import os
from dataclasses import replace
from pathlib import Path

import pytest

from olswapdac import pdk
from olswapdac.blocks.amp import bench as ab, sizing as asz, verilog_a_model as vamodel
from olswapdac.blocks.stage import bench as sb, sizing as ssz
from olswapdac.model.measurement import OUTPUTS, StageMeasurement
from olswapdac.tools import files, ngspice as ng


@pytest.fixture
def build(tmp_path, monkeypatch):
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path))
    return tmp_path


def test_content_key_follows_text_and_kit(monkeypatch):
    monkeypatch.setattr(pdk, "kit_version", lambda: "kit-a")
    a = files.content_key("deck 1")
    assert a == files.content_key("deck 1") and a != files.content_key("deck 2")
    monkeypatch.setattr(pdk, "kit_version", lambda: "kit-b")
    assert files.content_key("deck 1") != a


@pytest.mark.spice
def test_kit_version_reads_the_kit():
    v = pdk.kit_version()
    assert v.startswith(pdk.KIT + "-") and len(v) == len(pdk.KIT) + 17


def _fake_filter_run(calls):
    def run(deck, rundir, name="deck", **kw):
        calls.append(deck)
        rundir.mkdir(parents=True, exist_ok=True)
        (rundir / f"{name}.log").write_text("")
        vals = []
        for o in OUTPUTS:
            vals += [f"v(s{o}) = 1.0", f"v(xf{o}.x) = 1.1", f"real(v(s{o})) = 1.0", f"imag(v(s{o})) = 0.1",
                     f"real(v(xf{o}.x)) = 0.5", f"imag(v(xf{o}.x)) = 0.05"]
        return ng.RunResult(rundir, "\n".join(vals), 0)
    return run


@pytest.mark.spice
def test_filter_cache_reused_for_the_same_deck_and_redone_after_a_sizing_change(build, monkeypatch):
    calls = []
    monkeypatch.setattr(sb, "run_deck", _fake_filter_run(calls))
    first = sb.filter_values("mos_tt", 27.0)
    assert sb.filter_values("mos_tt", 27.0) == first and len(calls) == 1
    monkeypatch.setattr(ssz, "RF", dict(ssz.RF, l=round(ssz.RF["l"] * 1.1, 2)))   # a resized ladder resistor
    sb.filter_values("mos_tt", 27.0)
    assert len(calls) == 2 and calls[1] != calls[0]
    monkeypatch.setattr(pdk, "kit_version", lambda: "another-kit")
    sb.filter_values("mos_tt", 27.0)
    assert len(calls) == 3


@pytest.mark.spice
def test_va_fit_cache_reused_for_the_same_circuit_and_redone_after_a_size_change(build, monkeypatch):
    calls = []
    names = list(vamodel.OP_NAMES)

    def op(c):
        calls.append(c)
        return dict.fromkeys(names, 1e-4)
    monkeypatch.setattr(vamodel, "_op_figures", op)
    monkeypatch.setattr(ab, "swing", lambda c: {"rt": 10e3})
    monkeypatch.setattr(ab, "loopgain", lambda c, plot=False: {"dc_db": 80.0})
    c = ab.TYPICAL
    first = vamodel.fit(c)
    assert vamodel.fit(c) == first and len(calls) == 1
    devs = asz.devices()
    bigger = [d if k else replace(d, w=d.w * 1.5) for k, d in enumerate(devs)]      # one device resized
    monkeypatch.setattr(asz, "devices", lambda c_c=None: bigger if c_c is None else devs)
    vamodel.fit(c)
    assert len(calls) == 2
    monkeypatch.setattr(asz, "C_C", asz.C_C * 0.9)               # a design value the fit reads from sizing
    vamodel.fit(c)
    assert len(calls) == 3


@pytest.mark.spice
@pytest.mark.needs("openvaf")
def test_osdi_compiled_once_per_source_text(build, tmp_path, monkeypatch):
    va = tmp_path / "amp.va"
    va.write_text(vamodel.VA.read_text())
    monkeypatch.setattr(vamodel, "VA", va)
    a = vamodel.compile_model()
    t = a.stat().st_mtime_ns
    assert vamodel.compile_model() == a and a.stat().st_mtime_ns == t
    va.write_text(va.read_text() + "\n// a changed model\n")
    os.utime(va, (0, 0))              # older than the compiled file: a time stamp would have kept it
    b = vamodel.compile_model()
    assert b != a and b.is_file()


@pytest.mark.spice
def test_stage_measurement_reused_only_from_the_deck_this_checkout_runs(build, monkeypatch):
    job = dict(corner="mos_tt", vdd=3.3, temp=27.0, seed=1, sample=0, mc=0, rotation=True,
               periods=2, reltol=sb.RELTOL)
    d = sb.job_dir(job)
    deck = sb.build_view_deck("mos_tt", 3.3, 27.0, None, True, 2, reltol=sb.RELTOL)[0]
    (d / "stage.cir").write_text(ng.bounded_deck(deck))
    (d / "out.dat").write_text("0 0\n")
    m = StageMeasurement(corner="mos_tt", vdd=3.3, temp=27.0, seed=1, sample=-1, rotation=True)
    m.extra.update(kit=pdk.kit_version(), retry=0)
    m.save(d / "measurement.json")
    assert sb.reusable(job).extra == m.extra
    monkeypatch.setattr(ssz, "RF", dict(ssz.RF, l=round(ssz.RF["l"] * 1.1, 2)))
    assert sb.reusable(job) is None
    monkeypatch.undo()
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(build))
    assert sb.reusable(job).extra == m.extra
    monkeypatch.setattr(pdk, "kit_version", lambda: "another-kit")
    monkeypatch.setattr(sb, "kit_version", lambda: "another-kit")
    assert sb.reusable(job) is None


def test_extraction_kept_while_its_layout_holds(build, monkeypatch):
    """The extraction is rebuilt when the Magic Tcl of the cell or a subcell, the reference CDL or the
    kit changes, and kept otherwise (an edit of a report, a bench or a diagnostic leaves the Tcl alone)."""
    from olswapdac.flow import extraction
    from olswapdac.layoutlib.cell import BlockLayout
    from olswapdac.tools import magic
    built = []

    class Cell:
        def __init__(self, name, paint="metal1 0 0 1 1"):
            self.name, self.paint = name, paint

        def tcl(self, gds, *a):
            return f"load {self.name}\npaint {self.paint}\ngds write {gds}\n"

        def write(self, w, magic_drc=False, clean=True):
            Path(w).mkdir(parents=True, exist_ok=True)

    def extract(cell, w):
        built.append(cell)
        f = Path(w) / f"{cell}_pex_rc.spice"
        f.write_text(f".subckt {cell} a\n.ends\n")
        return {"rc": f}
    monkeypatch.setattr(magic, "extract", extract)
    monkeypatch.setattr(pdk, "kit_version", lambda: "kit-a")
    layout = {"top": "metal1 0 0 1 1", "sub": "metal2 0 0 1 1", "cdl": "* ref\n"}

    def build_blk():
        return BlockLayout(Cell("blk", layout["top"]), layout["cdl"], subcells=[Cell("blk_sub", layout["sub"])])

    def n_after(**change):
        layout.update(change)
        net = extraction.extracted_netlist("blk", build_blk)
        assert net.read_text().startswith(".subckt blk ")
        return len(built)
    assert n_after() == 1 and n_after() == 1
    assert n_after(top="metal1 0 0 1 1.005") == 2          # one shape of the cell moved by 5 nm
    assert n_after(sub="metal2 0 0 2 1") == 3              # one shape of a subcell
    assert n_after(cdl="* ref changed\n") == 4
    assert n_after() == 4
    monkeypatch.setattr(pdk, "kit_version", lambda: "kit-b")
    assert n_after() == 5
    assert len(extraction.extracted_netlist("blk", build_blk, force=True).name) and len(built) == 6


@pytest.mark.spice
def test_stage_run_reused_by_content_and_analysed_again(build, monkeypatch):
    """A sample whose run folder holds a finished run of the same deck with the same kit is not simulated
    again (sim stage and agree share their nominal samples so), but analysed again by this checkout; a
    changed size, another kit, an interrupted run or reuse=False simulate it again."""
    runs, analysed = [], []

    def run_deck(deck, rundir, name="deck", **kw):
        runs.append(rundir)
        rundir.mkdir(parents=True, exist_ok=True)
        (rundir / f"{name}.cir").write_text(ng.bounded_deck(deck))
        (rundir / "out.dat").write_text("0 0\n")
        return ng.RunResult(rundir, "", 0)

    def analyse(d, pl, vdd, m):
        analysed.append(m.sample)
        return m
    monkeypatch.setattr(sb, "run_deck", run_deck)
    monkeypatch.setattr(sb, "read_waves", lambda *a, **k: {})
    monkeypatch.setattr(sb, "analyse", analyse)
    monkeypatch.setattr(sb, "filter_values", lambda *a, **k: {})
    job = dict(corner="mos_tt", vdd=3.3, temp=27.0, seed=7, sample=3, mc=40, rotation=True,
               periods=2, reltol=sb.RELTOL)
    a = sb.run_one(job)
    assert len(runs) == 1 and not a.extra["reused"]
    b = sb.run_one(job)
    assert len(runs) == 1 and b.extra["reused"] and len(analysed) == 2
    assert b.extra["wall_s"] == a.extra["wall_s"]          # the simulation's own time is kept
    sb.run_one(dict(job, reuse=False))
    assert len(runs) == 2
    (sb.job_dir(job) / "measurement.json").unlink()          # as after an interrupted run
    sb.run_one(job)
    assert len(runs) == 3
    rf = ssz.RF
    monkeypatch.setattr(ssz, "RF", dict(rf, l=round(rf["l"] * 1.1, 2)))
    sb.run_one(job)
    assert len(runs) == 4
    monkeypatch.setattr(ssz, "RF", rf)
    sb.run_one(job)
    sb.run_one(job)
    assert len(runs) == 5        # the size back: simulated once more, then reused
    monkeypatch.setattr(sb, "kit_version", lambda: "another-kit")
    sb.run_one(job)
    assert len(runs) == 6


def test_a_measurement_of_an_older_checkout_is_refused(tmp_path):
    """A stage sample written before the planted faults became patches (its "fault" field) is never read
    as a sample of this design: load names the file and the field; the same file without it loads."""
    import json
    from pathlib import Path
    src = Path(__file__).resolve().parents[1] / "cases" / "model_stage_measurement.json"
    d = json.loads(src.read_text())
    old = tmp_path / "old.json"
    old.write_text(json.dumps(dict(d, fault="widen")))
    with pytest.raises(ValueError, match=r"old\.json.*fault"):
        StageMeasurement.load(old)
    assert StageMeasurement.load(src).corner == d["corner"]
