"""Every pass/fail gate of the project, just past its edge on each side it has (issue 13).

- every row of every spec.yaml (generated from the registered blocks: a new row is covered without editing
  this file, and a row of a limit kind this file does not know fails): the limit passes, a relative step
  of STEP past it fails; NaN, undeclared infinities and values outside the unit's physical range raise
  spec.InvalidFigure naming block and row;
- the open-list rule on every limited row: an unlisted miss fails, a listed miss is open, a listed
  figure that passes is stale;
- DRC count, LVS (a real run of the kit's LVS on the small test quad), area and the flow's gate,
  agreement, and the rule script's numeric edges on small synthetic GDS files.
"""
from __future__ import annotations

import json
import math
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest
import yaml

from olswapdac.blocks.amp import bench as amp_bench
from olswapdac.blocks.stage import bench as stage_bench
from olswapdac.flow import layout as flow, open_figures as of, registry, spec
from olswapdac.model import agree, inl
from olswapdac.model.measurement import OUTPUTS, StageMeasurement
from olswapdac.tools import klayout_decks as kdecks, rules_check
from olswapdac.tools.errors import ToolError

STEP = 1e-6          # "just past": this fraction of the limit (one ulp past a limit of 0)
ROWS = [(b, r) for b in registry.names() for r in spec.load(b)["rows"]]
IDS = [f"{b}.{r['id']}" for b, r in ROWS]
LIMITED = [(b, r) for b, r in ROWS if spec.limit_kind(r) in ("max", "min", "min_max", "abs_max")]


def past(x: float, up: bool) -> float:
    """x moved just past itself, up or down."""
    d = abs(x) * STEP if x else math.ulp(0.0)
    return x + d if up else x - d


def _passed(b, r, v):
    return spec.check(b, r["id"], v).passed


# ---------------------------------------------------------------- the datasheet rows' limits

def _max(b, r):
    assert _passed(b, r, r["max"]) is True
    assert _passed(b, r, past(r["max"], True)) is False
    assert _passed(b, r, past(r["max"], False)) is True


def _min(b, r):
    assert _passed(b, r, r["min"]) is True
    assert _passed(b, r, past(r["min"], False)) is False
    assert _passed(b, r, past(r["min"], True)) is True


def _min_max(b, r):
    _max(b, r)
    _min(b, r)


def _abs_max(b, r):
    m = r["max"]
    for s in (1, -1):
        assert _passed(b, r, s * m) is True, s
        assert _passed(b, r, s * past(m, True)) is False, s
        assert _passed(b, r, s * past(m, False)) is True, s


def _inside(b, r) -> float:
    """A physically valid reading of row r (inside its unit's range)."""
    rng = spec.valid_range(b, r)
    lo = rng.get("ge", rng.get("gt"))
    hi = rng.get("le", rng.get("lt"))
    if lo is not None and hi is not None:
        return (lo + hi) / 2
    return lo + 1.0 if lo is not None else (hi - 1.0 if hi is not None else 1.0)


def _report_only(b, r):
    c = spec.check(b, r["id"], _inside(b, r))
    assert c.passed is None and c.status == "report"


def _typ(b, r):
    """A design parameter (full scale, clock): its value is a valid reading, but it is no limit, so a
    figure cannot be held against it."""
    assert spec.validate(b, r, r["typ"]) == r["typ"]
    with pytest.raises(ValueError, match="design value"):
        spec.check(b, r["id"], r["typ"])


EDGES = {"max": _max, "min": _min, "min_max": _min_max, "abs_max": _abs_max, "report_only": _report_only,
         "typ": _typ}


def edges(b: str, r: dict) -> None:
    kind = spec.limit_kind(r)       # a key or a combination spec does not know raises here
    assert kind in EDGES, f"{b}.{r['id']}: limit kind {kind!r} has no edge test here"
    EDGES[kind](b, r)


@pytest.mark.parametrize("b,r", ROWS, ids=IDS)
def test_every_row_passes_at_its_limit_and_fails_just_past(b, r):
    edges(b, r)


def test_the_edge_test_knows_exactly_the_limit_kinds_of_spec():
    assert set(EDGES) == set(spec.LIMIT_KINDS)


@pytest.mark.parametrize("bad,word", [
    ({"id": "x", "unit": "", "max": 1.0, "tolerance": 0.1}, "unknown key"),
    ({"id": "x", "unit": ""}, "no limit"),
    ({"id": "x", "unit": "", "min": 1.0, "abs": True}, "abs needs"),
    ({"id": "x", "unit": "", "max": 1.0, "report_only": True}, "report_only with a limit"),
])
def test_a_row_of_unknown_kind_fails_the_edge_test(bad, word):
    with pytest.raises(ValueError, match=word):
        edges("stage", bad)


def test_a_kind_spec_adds_without_an_edge_test_fails(monkeypatch):
    monkeypatch.setattr(spec, "limit_kind", lambda r: "band")
    with pytest.raises(AssertionError, match="no edge test"):
        edges("stage", spec.row("stage", "inl"))


# ---------------------------------------------------------------- physically valid before limited

def _bad_values(b, r):
    """(label, value) pairs no bench can read for row r: NaN, undeclared infinities, just outside the
    unit's physical range, not a number."""
    rng = spec.valid_range(b, r)
    out = [("nan", float("nan")), ("-inf", -math.inf), ("text", "12 mA"), ("none", None)]
    if not rng.get("inf"):
        out.append(("+inf", math.inf))
    if "ge" in rng:
        out.append(("below", past(rng["ge"], False)))
    if "gt" in rng:
        out += [("at open low end", rng["gt"]), ("below", past(rng["gt"], False))]
    if "le" in rng:
        out.append(("above", past(rng["le"], True)))
    if "lt" in rng:
        out += [("at open high end", rng["lt"]), ("above", past(rng["lt"], True))]
    return out


INVALID = [(b, r, lab, v) for b, r in ROWS for lab, v in _bad_values(b, r)]


@pytest.mark.parametrize("b,r,label,v", INVALID, ids=[f"{b}.{r['id']}-{lab}" for b, r, lab, _ in INVALID])
def test_no_reading_raises_naming_the_row(b, r, label, v):
    with pytest.raises(spec.InvalidFigure, match=rf"^{b}\.{r['id']} "):
        spec.check(b, r["id"], v)
    with pytest.raises(spec.InvalidFigure, match=rf"^{b}\.{r['id']} "):
        spec.report(b, r["id"], v)


@pytest.mark.parametrize("b,r", ROWS, ids=IDS)
def test_the_ends_of_the_physical_range_are_readings(b, r):
    """The closed ends of the unit's range are valid (the limit alone decides), the open ends just inside."""
    rng = spec.valid_range(b, r)
    for k, up in (("ge", None), ("le", None), ("gt", True), ("lt", False)):
        if k in rng:
            v = rng[k] if up is None else past(rng[k], up)
            assert spec.validate(b, r, v) == v


@pytest.mark.parametrize("b,r", [(b, r) for b, r in ROWS if spec.valid_range(b, r).get("inf")],
                         ids=[i for (b, r), i in zip(ROWS, IDS) if spec.valid_range(b, r).get("inf")])
def test_a_declared_infinity_is_a_reading_that_fails(b, r):
    """Only a row that declares +inf (settling: never settles in the window) reads it, and it fails."""
    c = spec.check(b, r["id"], math.inf)
    assert c.passed is False and c.status == "fail"


def test_the_issues_impossible_values_are_refused():
    """The values issue 13 saw pass: each now raises, naming its row."""
    cases = [("amp", "iq", -1e-3), ("amp", "noise", -1e-9), ("stage", "ripple_msb", -1.0),
             ("amp", "swing_low", -5.0), ("amp", "swing_high", 3.7), ("amp", "settling", -math.inf),
             ("stage", "agreement", -0.5), ("amp", "gbw", math.inf), ("amp", "gbw", 0.0),
             ("amp", "phase_margin", 181.0), ("amp", "phase_margin", -181.0), ("amp", "thd", 1.0),
             ("stage", "area", 0.0), ("amp", "psrr", math.inf)]
    for b, rid, v in cases:
        with pytest.raises(spec.InvalidFigure, match=rf"{b}\.{rid}"):
            spec.check(b, rid, v)


def test_every_unit_has_a_physical_range_and_a_row_override_is_checked():
    for b, r in ROWS:
        spec.valid_range(b, r)
    with pytest.raises(ValueError, match="no physical range"):
        spec.valid_range("stage", {"id": "x", "unit": "furlong"})
    with pytest.raises(ValueError, match="unknown key"):
        spec.valid_range("stage", {"id": "x", "unit": "", "valid": {"above": 0}})
    # the rails come from the block's conditions
    assert spec.valid_range("amp", spec.row("amp", "swing_low"))["le"] == max(
        spec.load("amp")["conditions"]["supply_V"])


def _sample(k: int, err: float, transfer: float = 1e-6) -> StageMeasurement:
    m = StageMeasurement("mos_tt", 3.3, 27.0, 7, k, True)
    m.ratio_error = {o: err for o in OUTPUTS}
    m.ripple_pp = {o: 50e-9 for o in OUTPUTS}
    m.transfer_error = transfer
    m.extra["interchange"] = []       # its window showed the planned interchange
    return m


@pytest.mark.parametrize("where", [0, 1])
def test_a_nan_sample_of_the_stage_bench_is_refused_wherever_it_sits(where):
    """max() kept or dropped a NaN by its place in the list; now any NaN sample raises, naming the row."""
    ms = [_sample(0, 1e-6), _sample(1, 2e-6)]
    ms[where].ratio_error["o1a"] = float("nan")
    with pytest.raises(spec.InvalidFigure, match=r"stage\.ratio_error_rotated .*NaN"):
        stage_bench.checks(ms)
    ms = [_sample(0, 1e-6), _sample(1, 2e-6)]
    ms[where].transfer_error = float("nan")
    with pytest.raises(spec.InvalidFigure, match=r"stage\.transfer_error .*NaN"):
        stage_bench.checks(ms)


def test_the_stage_bench_reports_rotation_off_through_the_validation():
    ms = [_sample(0, 1e-3, 2e-3)]
    for m in ms:
        m.rotation = False
    cs = {c.rid: c for c in stage_bench.checks(ms)}
    assert cs["ratio_error_static"].passed is None and cs["transfer_error"].passed is None
    ms[0].transfer_error = float("inf")
    with pytest.raises(spec.InvalidFigure, match="stage.transfer_error"):
        stage_bench.checks(ms)


def test_inl_dem_off_is_reported_and_validated():
    cond = dict(weights="model", dem="off", mc=1, seed=1)
    c = inl.checks(types.SimpleNamespace(inl_max=np.array([3.0, 5.0])), cond)
    assert c.passed is None and c.value == 5.0
    with pytest.raises(spec.InvalidFigure, match="stage.inl"):
        inl.checks(types.SimpleNamespace(inl_max=np.array([3.0, np.nan])), dict(cond, dem="on"))


def _loop(f, mag_db):
    return f, 10 ** (np.asarray(mag_db) / 20) * np.exp(-1j * np.radians(90.0 * np.ones_like(f)))


def test_a_loop_without_a_unity_crossing_reads_the_sweeps_end():
    """No 0 dB crossing in the sweep: GBW is the sweep's end as a bound (below unity throughout: f[0],
    which fails; above: f[-1]); the phase margin has no crossover and the check refuses it."""
    f = np.logspace(2, 9, 50)
    low = amp_bench.loop_figures(*_loop(f, np.full_like(f, -6.0)))
    assert low["gbw"] == f[0] and _passed("amp", spec.row("amp", "gbw"), low["gbw"]) is False
    assert low["pm"] != low["pm"]
    high = amp_bench.loop_figures(*_loop(f, np.full_like(f, 6.0)))
    assert high["gbw"] == f[-1]
    w = amp_bench.loop_worst({0.0: dict(gbw=50e6, pm=70.0), 1e-3: dict(gbw=f[0], pm=low["pm"])})
    assert w["pm_at"] == 1e-3
    with pytest.raises(spec.InvalidFigure, match="amp.phase_margin"):
        spec.check("amp", "phase_margin", w["pm"])
    # a loop gain with NaN in it has no reading at all
    nan = amp_bench.loop_figures(*_loop(f, np.where(f > 1e6, np.nan, 6.0)))
    with pytest.raises(spec.InvalidFigure, match="amp.gbw"):
        spec.check("amp", "gbw", nan["gbw"])


# ---------------------------------------------------------------- the open-list rule on every limited row

def _miss_and_edge(r) -> tuple[float, float]:
    """A value just past the limit (a miss) and the limit itself (a pass)."""
    if r.get("max") is not None:
        return past(r["max"], True), r["max"]
    return past(r["min"], False), r["min"]


@pytest.mark.parametrize("b,r", LIMITED, ids=[f"{b}.{r['id']}" for b, r in LIMITED])
def test_open_list_rule_just_past_the_limit(b, r):
    listed = dict(corner="mos_ss", vdd=3.0, temp=85.0)
    entry = of.parse(yaml.safe_dump([dict(block=b, row=r["id"], condition=listed, measured="x",
                                          run=dict(command="olswapdac sim stage", commit="945cd1e"),
                                          limit=spec.limit_text(r), why="made up for this test, forty characters long",
                                          issue=13)]))
    other = dict(corner="mos_ff", vdd=3.6, temp=-40.0)
    miss, edge = _miss_and_edge(r)
    signs = (1, -1) if spec.limit_kind(r) == "abs_max" else (1,)
    for s in signs:
        assert of.status(spec.check(b, r["id"], s * miss, cond=other), entry) == "fail"
        assert of.status(spec.check(b, r["id"], s * miss, cond=listed), entry) == "open"
        assert of.status(spec.check(b, r["id"], s * edge, cond=listed), entry) == "stale"
        assert of.status(spec.check(b, r["id"], s * edge, cond=other), entry) == "pass"
        assert of.failing([spec.check(b, r["id"], s * miss, cond=listed)], entry) == []


def test_open_list_rule_covers_min_max_and_abs_rows():
    assert {spec.limit_kind(r) for _, r in LIMITED} >= {"min", "max", "abs_max"}


# ---------------------------------------------------------------- agreement

def test_agreement_limit_is_the_datasheets_and_judged_in_one_place():
    lim = spec.row("stage", "agreement")["max"]
    assert agree.LIMIT == lim
    assert agree.within_limit(0.199) and agree.within_limit(lim)
    assert not agree.within_limit(0.201) and not agree.within_limit(past(lim, True))
    with pytest.raises(spec.InvalidFigure, match="stage.agreement"):
        agree.within_limit(-0.5)
    for rel, ok in ((0.199, True), (0.201, False)):
        ev = {"n_res": 1, "worst": {"ratio_error": {"rel": rel}, "ripple_pp": {"rel": 0.01}}}
        assert agree.agrees(ev) is ok
    assert agree.agrees({"n_res": 0, "worst": {}}) is False


@pytest.mark.parametrize("rel,rc", [(0.199, 0), (0.201, 1)])
def test_agree_command_verdict_just_past_the_limit(rel, rc, capsys):
    row = dict(q="ratio_error", out="o2", meas=1e-5, model=1e-5 * (1 + rel), res=1e-9, rel=rel, diag=0.0,
               closure=0.0, phys=None, set="nominal", sample=0)
    ev = {"rows": [row], "worst": {"ratio_error": row}, "n_res": 1, "n_unres": 0, "unresolved_samples": set()}
    cd = dict(corner="mos_tt", vdd=3.3, temp=27.0, view="schematic", mc=1, seed=99)
    assert agree.report(ev, "test", cd) == rc
    assert ("FAIL" in capsys.readouterr().out) == bool(rc)


# ---------------------------------------------------------------- area and the flow's gate

def _flow(block: str, area: float, drc: int = 0, lvs: bool = True) -> flow.FlowResult:
    return flow.FlowResult(block, block, Path("build"), 0, drc, {"X.a": drc} if drc else {}, lvs,
                           "netlists match" if lvs else "netlists do not match", None, {}, {}, [], area_mm2=area)


def _result_line(r: flow.FlowResult) -> str:
    return next(ln for ln in flow.table(r).splitlines() if ln.startswith("result"))


@pytest.mark.parametrize("bad", ["none", "drc", "lvs", "area"])
def test_result_json_names_the_one_failing_check(bad, tmp_path):
    """The flow's result.json (what a damaged copy is judged by): one check failing while the rest pass
    shows as exactly that check False and the result not ok; all passing, ok."""
    lim = spec.row("stage", "area")["max"]
    r = _flow("stage", lim * (1.01 if bad == "area" else 0.99), drc=1 if bad == "drc" else 0, lvs=bad != "lvs")
    r.run_dir = tmp_path
    v = json.loads(flow.write_result(r).read_text())
    checks = {k: v[k] for k in ("drc", "lvs", "area")}
    assert checks == {k: k != bad for k in checks}
    assert v["ok"] is (bad == "none")
    assert v["rules"] is None and v["drc_count"] == (1 if bad == "drc" else 0)


@pytest.mark.parametrize("block", ["stage", "amp"])
def test_area_gate_just_past_the_limit(block):
    lim = spec.row(block, "area")["max"]
    at, over = _flow(block, lim), _flow(block, lim + 1e-6)       # + 1 um2
    assert at.area_ok is True and at.ok and _result_line(at).endswith("PASS")
    assert over.area_ok is False and not over.ok and _result_line(over).endswith("FAIL")
    area_line = next(ln for ln in flow.table(over).splitlines() if ln.startswith("area"))
    assert area_line.endswith("FAIL")
    assert _flow("stage_quad", 10.0).area_ok is None            # a part has no area row


@pytest.mark.parametrize("block", ["stage", "amp"])
def test_flow_gate_on_drc_count_and_lvs(block):
    lim = spec.row(block, "area")["max"]
    assert _flow(block, lim, drc=0).ok
    assert not _flow(block, lim, drc=1).ok and _result_line(_flow(block, lim, drc=1)).endswith("FAIL")
    assert not _flow(block, lim, lvs=False).ok


# ---------------------------------------------------------------- DRC count

def _drc(monkeypatch, tmp_path, reports: dict, rc: int):
    """run_drc around a stand-in deck that writes these report files (name -> [category, ...], or raw
    text) and exits rc."""
    def fake_run(cmd, cwd, **kw):
        for name, items in reports.items():
            text = items if isinstance(items, str) else "<report-database><items>" + "".join(
                f"<item><category>'{c}'</category></item>" for c in items) + "</items></report-database>"
            (Path(cwd) / name).write_text(text)
        return subprocess.CompletedProcess(cmd, rc, "", "")
    monkeypatch.setattr(kdecks, "kit_path", lambda *a: tmp_path / "run_drc.py")
    monkeypatch.setattr(kdecks, "kit_python", lambda: sys.executable)
    monkeypatch.setattr(subprocess, "run", fake_run)
    return kdecks.run_drc(tmp_path / "x.gds", "x", tmp_path / "drc")


def _fake_drc(monkeypatch, tmp_path, items: int, rc: int):
    """run_drc around a stand-in deck that writes a report of `items` items and exits rc."""
    return _drc(monkeypatch, tmp_path, {"x_full.lyrdb": ["M1.b"] * items}, rc)


def test_drc_count_one_fails_zero_passes(monkeypatch, tmp_path):
    assert _fake_drc(monkeypatch, tmp_path, 0, 0).clean
    one = _fake_drc(monkeypatch, tmp_path, 1, 1)
    assert one.count == 1 and not one.clean and one.by_rule == {"M1.b": 1}


@pytest.mark.parametrize("items,rc", [(1, 0), (0, 1)])
def test_drc_exit_code_disagreeing_with_the_count_raises(monkeypatch, tmp_path, items, rc):
    with pytest.raises(ToolError, match="disagrees"):
        _fake_drc(monkeypatch, tmp_path, items, rc)


def test_drc_counts_every_item_of_every_report(monkeypatch, tmp_path):
    d = _drc(monkeypatch, tmp_path, {"x_full.lyrdb": ["M1.b", "M1.b", "V1.a"]}, 1)
    assert d.count == 3 and d.by_rule == {"M1.b": 2, "V1.a": 1}
    # the deck split into one report per table (--mp 2): a clean first report, the items in the second
    d = _drc(monkeypatch, tmp_path, {"a_full.lyrdb": [], "b_full.lyrdb": ["Act.a"]}, 1)
    assert d.count == 1 and d.by_rule == {"Act.a": 1} and not d.clean
    # no *_full report: any report is read
    d = _drc(monkeypatch, tmp_path, {"x_main.lyrdb": ["Gat.a"]}, 1)
    assert d.count == 1 and d.report.name == "x_main.lyrdb"


@pytest.mark.parametrize("rc", [0, 1])
def test_a_garbled_drc_report_raises_whatever_the_exit_code(monkeypatch, tmp_path, rc):
    """A report cut short is a failed run (ToolError, exit 3), never a count."""
    with pytest.raises(ToolError, match="is not a report database"):
        _drc(monkeypatch, tmp_path, {"x_full.lyrdb": "<report-database><items><item><categ"}, rc)


def test_drc_without_a_report_is_not_clean(monkeypatch, tmp_path):
    monkeypatch.setattr(kdecks, "kit_path", lambda *a: tmp_path / "run_drc.py")
    monkeypatch.setattr(kdecks, "kit_python", lambda: sys.executable)
    monkeypatch.setattr(subprocess, "run", lambda cmd, **kw: subprocess.CompletedProcess(cmd, 0, "", ""))
    d = kdecks.run_drc(tmp_path / "x.gds", "x", tmp_path / "drc")
    assert d.count == -1 and not d.clean


# ---------------------------------------------------------------- LVS

@pytest.mark.parametrize("text,ok", [
    ("x\nCongratulations! Netlists match.\n", True),
    ("ERROR : Netlists don't match\n", False),
    ("INFO | Errors | 0\n", False),
    ("", False),
    ("crashed\n", False),
    # both lines in one log (a mismatch and a later match): the mismatch decides
    ("ERROR : Netlists don't match\nCongratulations! Netlists match.\n", False),
])
def test_lvs_log_verdict(text, ok):
    verdict, summary, _ = kdecks.parse_lvs_log(text)
    assert verdict is ok
    if "don't match" in text:
        assert "not" in summary


@pytest.fixture(scope="module")
def quad_gds(tmp_path_factory, built_layout):
    """The stage's mirror quad as drawn, with its reference (the template's subcircuit)."""
    d = tmp_path_factory.mktemp("quad")
    b = built_layout("stage_mirror_quad")
    return b.cell.write(d, magic_drc=False)["gds"], b.cell.name, b.cdl, d


def _edit(cdl: str, dev: str, old: str, new: str) -> str:
    lines = cdl.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.startswith(dev + " "))
    assert old in lines[i], lines[i]
    lines[i] = lines[i].replace(old, new)
    return "\n".join(lines) + "\n"


@pytest.mark.layout
@pytest.mark.parametrize("case", ["as drawn", "one device 10 nm longer", "one drain on another net", "a pin renamed"])
def test_lvs_one_device_or_net_off_fails(quad_gds, case):
    """The kit's LVS on the stage's mirror quad: its own reference matches; one element's L two grid
    steps (10 nm) off, one element's drain on another output, or one pin renamed does not."""
    gds, cell, cdl, d = quad_gds
    ref = {"as drawn": cdl,
           "one device 10 nm longer": _edit(cdl, "MME0", "L=40.0u", "L=40.01u"),
           "one drain on another net": _edit(cdl, "MME0", "MME0 d0", "MME0 d1"),
           "a pin renamed": cdl.replace(" d0 ", " dz ")}[case]
    tag = case.replace(" ", "_")
    p = d / f"{tag}.cdl"
    p.write_text(ref)
    r = kdecks.run_lvs(gds, p, cell, d / f"lvs_{tag}")
    assert r.match is (case == "as drawn"), (r.summary, r.issues[-5:])


# ---------------------------------------------------------------- the rule script's numeric edges

SYNTH = Path(__file__).resolve().parents[1] / "tools" / "synth_quad_gds.py"
CELL = "synq"
TWO = {s: rules_check.MIN_GUARD_CONTACTS for s in ("left", "right", "bottom", "top")}


def _rules(tmp_path, name: str, n_active: int, **p) -> dict:
    gds = tmp_path / f"{name}.gds"
    if not gds.is_file():
        params = {"rows": [6], "contacts": TWO, **p}
        b = subprocess.run([kdecks.kit_python(), "-P", str(SYNTH), str(gds), CELL, json.dumps(params)],
                           capture_output=True, text=True, timeout=120)
        assert b.returncode == 0, b.stderr
    return kdecks.run_rules_check(gds, CELL, n_active)


def _fails_with(r: dict, text: str) -> None:
    assert r["ok"] is False and any(text in e for e in r["errors"]), r["errors"]


@pytest.mark.layout
def test_rules_active_count_exactly(tmp_path):
    """Six devices, the two ends dummies: n_active 4 passes, 3 and 5 fail."""
    r = _rules(tmp_path, "base", 4)
    assert r["ok"], r["errors"]
    assert r["dummy_flags"] == [[True, False, False, False, False, True]]
    for n in (3, 5):
        _fails_with(_rules(tmp_path, "base", n), f"{4} devices between the ends, {n} expected")


@pytest.mark.layout
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_rules_guard_contacts_per_side(tmp_path, side):
    n = rules_check.MIN_GUARD_CONTACTS
    at = _rules(tmp_path, "at", 4)
    assert at["ok"] and at["guard_contacts"][side] == n, at
    r = _rules(tmp_path, side, 4, contacts=dict(TWO, **{side: n - 1}))
    assert r["guard_contacts"][side] == n - 1
    _fails_with(r, f"guard: {n - 1} contacts on the {side} side")
    assert len(r["errors"]) == 1, r["errors"]


@pytest.mark.layout
@pytest.mark.parametrize("dbu", [1, -1])
def test_rules_pitch_one_database_unit_off(tmp_path, dbu):
    """The pitches of a row may differ by PITCH_TOL_DBU: the last device moved by that passes, by one
    database unit more fails (one pitch changes); an inner device moved one unit more fails too."""
    tol = rules_check.PITCH_TOL_DBU
    last = 5
    assert _rules(tmp_path, f"last{dbu * tol}", 4, shift=[0, last, dbu * tol])["ok"]
    for dev in (last, 2):
        r = _rules(tmp_path, f"dev{dev}_{dbu}", 4, shift=[0, dev, dbu * (tol + 1)])
        _fails_with(r, "row: uneven pitch")
        assert len(r["errors"]) == 1, r["errors"]


@pytest.mark.layout
def test_rules_minimum_devices_per_row(tmp_path):
    n = rules_check.MIN_ROW_DEVICES
    assert _rules(tmp_path, "one_row_at", n - 2, rows=[n])["ok"]
    _fails_with(_rules(tmp_path, "one_row_short", n - 3, rows=[n - 1]), f"at least {n} needed")
    # two rows: each counted on its own
    assert _rules(tmp_path, "two_rows_at", 2 * (n - 2), rows=[n, n])["ok"]
    _fails_with(_rules(tmp_path, "two_rows_short", 2 * n - 5, rows=[n, n - 1]),
                f"row: a row of {n - 1} devices (at least {n})")


ORDER_ERR = "row: the devices' nets are not in mirror-symmetric order"


@pytest.mark.layout
@pytest.mark.parametrize("order,ok", [
    ("ABBA", True), ("ABAB", False), ("BAAB", True), ("AABB", False),
    ("ABCBA", True), ("ACBBA", False), ("ABCAB", False),
    ("ABCDDCBA", True), ("ABCDCDBA", False), ("BACDDCBA", False), ("ABCDDCAB", False),
])
def test_rules_common_centroid_order_of_one_row(tmp_path, order, ok):
    """The devices between the dummies, known by their nets (each element's drains and sources on a track
    of its own, all gates on one bus), must read the same from either end: a row in mirror-symmetric
    order passes, the same row with one unit out of place by one position (two neighbours swapped, at the
    centre, at an end, in between) fails with that error alone."""
    r = _rules(tmp_path, order, len(order), rows=[len(order) + 2], order=[list(order)])
    if ok:
        assert r["ok"], r["errors"]
        first: dict = {}
        assert r["net_order"] == [[first.setdefault(k, len(first)) for k in order]]
    else:
        _fails_with(r, ORDER_ERR)
        assert len(r["errors"]) == 1, r["errors"]


@pytest.mark.layout
@pytest.mark.parametrize("bad_row", [0, 1])
def test_rules_common_centroid_order_each_row(tmp_path, bad_row):
    """Two rows: both in order pass; one row out of order by one unit while the other is in order fails
    (each row in turn)."""
    good, bad = list("ABCCBA"), list("ABCBCA")
    assert _rules(tmp_path, "both", 12, rows=[8, 8], order=[good, good])["ok"]
    order = [bad if r == bad_row else good for r in (0, 1)]
    _fails_with(_rules(tmp_path, f"bad{bad_row}", 12, rows=[8, 8], order=order), ORDER_ERR)


@pytest.mark.layout
def test_rules_rows_in_different_orders_fail(tmp_path):
    """Two rows, each mirror-symmetric on its own but in orders of another pattern (A B C B A under
    A A B A A): the rows' orders differ."""
    r = _rules(tmp_path, "differ", 10, rows=[7, 7], order=[list("ABCBA"), list("AABAA")])
    _fails_with(r, "row: the rows' orders of elements differ")
    assert len(r["errors"]) == 1, r["errors"]


SIZES_ERR = "row: device sizes not mirror-symmetric about the row centre"
END_ERR = "dummies: an end device differs in size from its neighbour"


@pytest.mark.layout
@pytest.mark.parametrize("longer,errors", [([2, 3], []), ([2], [SIZES_ERR]), ([3], [SIZES_ERR]),
                                           ([1, 4], [END_ERR]), ([1], [SIZES_ERR, END_ERR]),
                                           ([4], [SIZES_ERR, END_ERR])])
def test_rules_device_sizes_mirror_symmetric(tmp_path, longer, errors):
    """Device sizes about the row centre (devices 1..4 between the dummies 0 and 5): the two middle
    devices both drawn longer pass, one of them alone fails; the two devices next to the dummies both
    longer are symmetric but differ from their dummies; one of them alone fails both checks."""
    r = _rules(tmp_path, "long" + "_".join(map(str, longer)), 4, long=[[0, i] for i in longer])
    assert r["ok"] is (not errors) and r["errors"] == errors, r["errors"]


@pytest.mark.layout
@pytest.mark.parametrize("row,end", [(0, 0), (0, -1), (1, 0), (1, -1)])
def test_rules_dummy_missing_at_one_end(tmp_path, row, end):
    """Two rows, every end a dummy: passes. One end device (each end of each row in turn) drawn as an
    unwired device in place of its dummy while the other three ends stay dummies: fails with that error
    alone."""
    assert _rules(tmp_path, "all", 8, rows=[6, 6])["ok"]
    r = _rules(tmp_path, f"u{row}{end}", 8, rows=[6, 6], untied=[[row, end]])
    _fails_with(r, "dummies: a row does not end in a dummy at both ends")
    assert len(r["errors"]) == 1, r["errors"]
    assert r["dummy_flags"][row][end] is False and sum(f.count(True) for f in r["dummy_flags"]) == 3


@pytest.mark.layout
def test_rules_dummy_inside_a_row(tmp_path):
    """A B C B A between the dummies with the centre device C drawn as a dummy (the order stays
    mirror-symmetric): fails with that error alone."""
    assert _rules(tmp_path, "abcba", 5, rows=[7])["ok"]
    r = _rules(tmp_path, "tied", 5, rows=[7], tied=[[0, 3]])
    _fails_with(r, "dummies: a device inside the row is a dummy")
    assert len(r["errors"]) == 1, r["errors"]
    assert r["dummy_flags"] == [[True, False, False, True, False, False, True]]


@pytest.mark.layout
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_rules_guard_ring_metal1_open_on_one_side(tmp_path, side):
    """The ring's Metal1 cut through on one side (away from the contacts) while its diffusion stays
    whole fails with that error alone; the diffusion cut while the Metal1 stays whole fails as no ring."""
    r = _rules(tmp_path, f"m1{side}", 4, m1_gap=side)
    _fails_with(r, "guard: no closed Metal1 ring over the p+ ring")
    assert len(r["errors"]) == 1, r["errors"]
    r = _rules(tmp_path, f"diff{side}", 4, diff_gap=side)
    _fails_with(r, "guard: no p+ ring encloses the quad's devices")
    assert len(r["errors"]) == 1, r["errors"]


@pytest.mark.layout
def test_rules_rows_alike_and_aligned(tmp_path):
    """Two rows: every device of the upper row drawn longer (each row symmetric on its own) fails as rows
    that differ; the upper row moved sideways by one database unit fails as rows not aligned; each alone."""
    r = _rules(tmp_path, "longrow", 8, rows=[6, 6], long=[[1, i] for i in range(6)])
    assert r["errors"] == ["row: the rows differ"], r["errors"]
    for dbu in (1, -1):
        r = _rules(tmp_path, f"shift{dbu}", 8, rows=[6, 6], row_shift=[1, dbu])
        assert r["errors"] == ["row: the rows are not aligned"], r["errors"]


@pytest.mark.layout
@pytest.mark.parametrize("side", ["left", "right", "bottom", "top"])
def test_rules_guard_contact_without_metal1(tmp_path, side):
    """One ring contact (each side in turn) without Metal1 over it, the ring's Metal1 closed around it:
    fails with that error alone."""
    r = _rules(tmp_path, f"hole{side}", 4, m1_hole=side)
    assert r["errors"] == ["guard: ring contacts not covered by Metal1"], r["errors"]


@pytest.mark.layout
@pytest.mark.parametrize("case", ["missing file", "not a GDS", "no such cell"])
def test_rules_unreadable_input_fails(tmp_path, case):
    """The rule script on a file that is not there, is not a GDS, or lacks the cell: a failure, never
    a pass."""
    gds = tmp_path / "x.gds"
    if case == "not a GDS":
        gds.write_text("this is not a layout\n")
    elif case == "no such cell":
        gds = tmp_path / "base.gds"
        assert _rules(tmp_path, "base", 4)["ok"]
    r = kdecks.run_rules_check(gds, "nocell" if case == "no such cell" else CELL, 4)
    assert r["ok"] is False and r["errors"], r
