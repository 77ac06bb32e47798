"""Gate edges the other flow tests leave open (a mutation survey of flow/ and tools/klayout_decks.py).

Each test holds one gate just past its edge on each side, or a removed or garbled input that must fail:
- spec: a row's own open ends (lt, gt) and a row's own end replacing its unit's; row kinds that are
  refused (abs with a min, report_only with abs); a NaN held straight against a limit fails; every
  check and report is logged, in order (the sign-off reads the log); a side a row has no limit on raises;
- the open list: a run list that names no run, an empty field, the why's 40-character edge, a
  condition that is no mapping, a top level that is no list, a condition value one part in a million
  off, and a row of another block with the same id;
- the layout flow: a DRC that wrote no report, a failed rule script, unexplained Magic boxes, each
  failing the result, result.json and the exit code; the tools' verdicts carried through run();
- the sign-off: a command killed by a signal, a command whose exit code is not 0/1, an unlisted miss
  logged by a command that exits 0: each fails the sign-off's exit code;
- the KLayout readers: PYTHON_EXE naming no file, a DRC result without a report (every report's
  items counted and a garbled report: tests/flow/test_gates.py), the LVS verdict's exact phrase, a
  mismatch in a log file and an exit code other than 0, a Magic DRC that did not run, a verdict handed
  over as a figure, a kit script whose one JSON line is missing, garbled or disagrees with its exit
  code, and Magic's boxes of other rules kept out of the MIM.e measurement.
"""
from __future__ import annotations

import json
import math
import subprocess
import sys
import types
from pathlib import Path

import pytest
import yaml

from olswapdac.flow import layout as flow, open_figures as of, signoff, spec
from olswapdac.tools import klayout_decks as kdecks
from olswapdac.tools.errors import ToolError

WHY = "a made-up entry for this test, long enough to say why"
RUN = {"command": "olswapdac sim stage", "commit": "945cd1e"}


def _row(**kw) -> dict:
    return {"id": "x", "parameter": "made up", **kw}


# ---------------------------------------------------------------- spec: ranges, kinds, limits, log

@pytest.mark.parametrize("end,at,inside", [("lt", 1.0, math.nextafter(1.0, 0.0)),
                                           ("gt", 1.0, math.nextafter(1.0, 2.0))])
def test_a_rows_own_open_end_is_no_reading_and_just_inside_is(end, at, inside):
    r = _row(unit="", max=5.0, valid={end: at})
    with pytest.raises(spec.InvalidFigure, match=r"^stage\.x .*outside the physical range"):
        spec.validate("stage", r, at)
    assert spec.validate("stage", r, inside) == inside


def test_a_rows_own_low_end_replaces_the_units_low_end():
    """Hz reads > 0; a row declaring ge 0 takes the closed end instead (the unit's gt is dropped), so 0
    is a reading and the next value below is not."""
    r = _row(unit="Hz", max=5.0, valid={"ge": 0.0})
    assert spec.valid_range("stage", r) == {"ge": 0.0}
    assert spec.validate("stage", r, 0.0) == 0.0
    with pytest.raises(spec.InvalidFigure, match=r"^stage\.x "):
        spec.validate("stage", r, -math.ulp(0.0))


@pytest.mark.parametrize("bad,word", [
    (_row(unit="", min=0.1, max=1.0, abs=True), "abs needs a max and no min"),
    (_row(unit="", report_only=True, abs=True), "report_only with a limit"),
])
def test_a_row_of_a_refused_combination_raises(bad, word):
    with pytest.raises(ValueError, match=word):
        spec.limit_kind(bad)
    with pytest.raises(ValueError, match=word):
        spec.limit_passes(bad, 0.5)


@pytest.mark.parametrize("r", [_row(unit="", max=1.0), _row(unit="", min=0.0), _row(unit="", min=0.0, max=1.0),
                               _row(unit="", max=1.0, abs=True)], ids=["max", "min", "min_max", "abs_max"])
def test_a_nan_held_straight_against_a_limit_fails(r):
    assert spec.limit_passes(r, float("nan")) is False
    assert spec.limit_passes(r, 0.5) is True


def test_every_check_and_report_is_logged_in_order():
    n0 = len(spec.LOG)
    lim = spec.limit("stage", "inl")
    a = spec.check("stage", "inl", 0.5 * lim)
    b = spec.report("stage", "inl", 2.0 * lim)
    c = spec.check("stage", "inl", 2.0 * lim)
    assert spec.LOG[n0:] == [a, b, c]
    assert [x.passed for x in spec.LOG[n0:]] == [True, None, False]


def test_a_limit_the_row_does_not_have_raises():
    assert spec.limit("stage", "inl", "max") == spec.row("stage", "inl")["max"]
    with pytest.raises(KeyError, match="stage.inl has no min limit"):
        spec.limit("stage", "inl", "min")


# ---------------------------------------------------------------- the open list's schema and matching

def _miss(**kw) -> dict:
    e = dict(block="stage", row="ripple_msb", condition={"corner": "mos_ff", "vdd": 3.6, "temp": -40},
             measured="130 nA", run=RUN, limit="<= 61 nA", why=WHY, issue=17)
    e.update(kw)
    return e


def _parse(*entries) -> list:
    return of.parse(yaml.safe_dump(list(entries)))


@pytest.mark.parametrize("change,word", [
    (dict(run=[]), "run names no run"),
    (dict(measured=""), "missing measured"),
    (dict(limit=None), "missing limit"),
    (dict(condition="mos_ff"), "condition must be a non-empty mapping"),
    (dict(condition=["mos_ff", 3.6]), "condition must be a non-empty mapping"),
])
def test_a_miss_with_an_empty_or_misshapen_field_is_refused(change, word):
    assert len(_parse(_miss())) == 1
    with pytest.raises(ValueError, match=word):
        _parse(_miss(**change))


def test_why_needs_forty_characters_exactly():
    forty, thirty_nine = "x" * 36 + " y z", "x" * 35 + " y z"
    assert (len(forty), len(thirty_nine)) == (40, 39)
    assert _parse(_miss(why=forty))[0].why == forty
    with pytest.raises(ValueError, match="why says too little"):
        _parse(_miss(why=thirty_nine))
    # runs of spaces count as one (a reflowed why reads the same)
    with pytest.raises(ValueError, match="why says too little"):
        _parse(_miss(why="x" * 35 + " y    z"))


def test_a_list_that_is_a_mapping_is_refused_as_such():
    with pytest.raises(ValueError, match="the open list is a YAML list of entries"):
        of.parse(yaml.safe_dump(_miss()))


def _status(entries, block, rid, value, **cond):
    return of.status(spec.check(block, rid, value, cond=cond), entries)


def test_a_condition_value_one_part_in_a_million_off_is_another_condition():
    es = _parse(_miss())
    miss = 61.01e-9
    assert _status(es, "stage", "ripple_msb", miss, corner="mos_ff", vdd=3.6, temp=-40.0) == "open"
    assert _status(es, "stage", "ripple_msb", miss, corner="mos_ff", vdd=3.6 * (1 + 1e-6), temp=-40.0) == "fail"
    assert _status(es, "stage", "ripple_msb", miss, corner="mos_ff", vdd=3.6, temp=-40.0 * (1 + 1e-6)) == "fail"


def test_a_row_of_another_block_with_the_same_id_is_not_excused():
    """stage and amp both have an `area` row: an amp entry excuses no stage figure."""
    amp_lim, stage_lim = spec.row("amp", "area")["max"], spec.row("stage", "area")["max"]
    es = _parse(_miss(block="amp", row="area", condition={"view": "layout"}, limit=f"<= {amp_lim:g} mm2"))
    assert _status(es, "amp", "area", amp_lim * 1.01, view="layout") == "open"
    assert _status(es, "stage", "area", stage_lim * 1.01, view="layout") == "fail"
    assert _status(es, "stage", "area", stage_lim * 0.99, view="layout") == "pass"


def test_a_fault_entry_and_a_plain_entry_never_match_the_same_check():
    """An entry without a fault means fault none, so it never matches a check with a fault, and the
    reverse: the matching entries of one check all carry its fault (so status() asking `any` of them
    for a fault is the same as asking `all`)."""
    es = _parse(_miss(condition={"corner": "mos_ff", "vdd": 3.6, "temp": -40}),
                _miss(condition={"corner": "mos_ff", "vdd": 3.6, "temp": -40, "fault": "stuck"}))
    with_fault = spec.check("stage", "ripple_msb", 60e-9, cond=dict(corner="mos_ff", vdd=3.6, temp=-40.0,
                                                                     fault="stuck"))
    plain = spec.check("stage", "ripple_msb", 61.01e-9, cond=dict(corner="mos_ff", vdd=3.6, temp=-40.0))
    assert [e.fault for e in of.entries_for(with_fault, es)] == ["stuck"]
    assert [e.fault for e in of.entries_for(plain, es)] == ["none"]
    assert of.status(with_fault, es) == "open" and of.status(plain, es) == "open"


# ---------------------------------------------------------------- the layout flow's result

def _flow(**kw) -> flow.FlowResult:
    r = flow.FlowResult("stage_quad", "c", Path("build"), 0, 0, {}, True, "netlists match", None, {}, {}, [])
    for k, v in kw.items():
        setattr(r, k, v)
    return r


def _line(r: flow.FlowResult, start: str) -> str:
    return next(ln for ln in flow.table(r).splitlines() if ln.startswith(start))


@pytest.mark.parametrize("case", ["drc not run", "rules fail", "magic unexplained"])
def test_each_check_that_fails_or_did_not_run_fails_the_result(case, tmp_path, monkeypatch):
    """One check failing (or the KLayout DRC having written no report: count -1) while the rest pass
    fails ok, result.json (that check False) and the command's exit code; all passing is ok and exit 0."""
    good = _flow(run_dir=tmp_path)
    assert good.ok and json.loads(flow.write_result(good).read_text())["ok"] is True
    bad = {"drc not run": _flow(drc_count=-1),
           "rules fail": _flow(rules_ok=False, rules={"ok": False, "errors": ["guard: 1 contacts on the left side"]}),
           "magic unexplained": _flow(magic_drc=2, magic_rules={"M3.b": 2})}[case]
    bad.run_dir = tmp_path
    v = json.loads(flow.write_result(bad).read_text())
    key = {"drc not run": "drc", "rules fail": "rules", "magic unexplained": "magic"}[case]
    assert v[key] is False and v["ok"] is False and bad.ok is False
    assert _line(bad, "result").endswith("FAIL")
    if case == "drc not run":
        assert _line(bad, "KLayout DRC").endswith("not run")
    if case == "rules fail":
        assert _line(bad, "guard ring").endswith("FAIL: guard: 1 contacts on the left side")
        assert _line(_flow(rules_ok=True), "guard ring").endswith("pass")
    for r, rc in ((good, 0), (bad, 1)):
        monkeypatch.setattr(flow, "run", lambda block, r=r: r)
        assert flow.main(types.SimpleNamespace(block="stage_quad")) == rc


class _Cell:
    name = "c"

    def write(self, run_dir, clean=True, magic_drc=True):
        return {"gds": run_dir / "c.gds", "magic_drc": 0, "magic_drc_rules": {}, "magic_drc_boxes": [],
                "extblock": {"ok": True, "polyres": 0}}

    def bbox(self):
        return types.SimpleNamespace(w=100.0, h=100.0)


def _run(monkeypatch, tmp_path, drc=0, lvs=True, rules=None):
    """flow.run with stand-ins for the tools: the DRC's count, LVS's verdict and the rule script's
    report as given; what the result holds of each."""
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path))
    b = types.SimpleNamespace(cell=_Cell(), cdl="* ref\n", subcells=[], notes=[], quad_cell="q", quad_active=4)
    monkeypatch.setattr(flow.registry, "layout_builder", lambda block: (lambda: b))
    monkeypatch.setattr(kdecks, "run_drc", lambda *a, **k: kdecks.DrcResult(
        drc, {"X.a": drc} if drc > 0 else {}, None if drc < 0 else tmp_path / "r.lyrdb", 0, tmp_path / "log"))
    monkeypatch.setattr(kdecks, "run_mim_spacing", lambda *a: {"other_net_near": 0, "explained": 0, "ok": True})
    monkeypatch.setattr(kdecks, "run_lvs", lambda *a: kdecks.LvsResult(
        lvs, "netlists match" if lvs else "netlists do not match", tmp_path / "lvs.log"))
    monkeypatch.setattr(kdecks, "extracted_devices", lambda d: [])
    monkeypatch.setattr(kdecks, "run_rules_check", lambda *a: rules if rules is not None else {"ok": True, "errors": []})
    return flow.run("stage_quad", png=False, pex=False)


@pytest.mark.parametrize("case", ["clean", "drc no report", "drc one", "lvs mismatch", "rules fail",
                                  "rules report without ok"])
def test_run_carries_each_tools_verdict_into_the_result(case, monkeypatch, tmp_path):
    kw = {"clean": {}, "drc no report": dict(drc=-1), "drc one": dict(drc=1), "lvs mismatch": dict(lvs=False),
          "rules fail": dict(rules={"ok": False, "errors": ["row: uneven pitch"]}),
          "rules report without ok": dict(rules={"errors": []})}[case]
    r = _run(monkeypatch, tmp_path, **kw)
    v = json.loads((r.run_dir / "result.json").read_text())
    assert r.drc_count == kw.get("drc", 0) and v["drc"] is (kw.get("drc", 0) == 0)
    assert r.lvs_match is kw.get("lvs", True) and v["lvs"] is kw.get("lvs", True)
    assert r.rules_ok is (case not in ("rules fail", "rules report without ok")) and v["rules"] is r.rules_ok
    assert r.ok is (case == "clean") and v["ok"] is (case == "clean")


# ---------------------------------------------------------------- the sign-off's verdicts and exit code

@pytest.mark.parametrize("rc", [-11, -9, 2, 3])
def test_a_command_killed_or_exiting_past_one_fails(rc):
    assert signoff.verdict(rc, []) == f"FAIL (exit {rc})"


TT = dict(corner="mos_tt", vdd=3.3, temp=27.0)
SS = dict(corner="mos_ss", vdd=3.0, temp=85.0)


def _signoff(monkeypatch, commands: dict, entries) -> int:
    """signoff.main over stand-in commands: name -> (exit code, [(inl value, condition)] the stage.inl
    checks it logs), judged against the given open list."""
    monkeypatch.setattr(signoff, "plan", lambda short: [[name] for name in commands])
    monkeypatch.setattr(of, "load", lambda p=None: entries)

    def fake_main(argv):
        rc, checks = commands[argv[0]]
        for v, cond in checks:
            spec.check("stage", "inl", v, cond=cond)
        return rc
    monkeypatch.setattr(signoff.cli, "main", fake_main)
    return signoff.main(types.SimpleNamespace(short=True))


@pytest.mark.parametrize("case,want", [
    ("all pass", 0), ("listed miss exits 1", 0), ("exit 3", 1), ("killed", 1), ("exit 1 no open", 1),
    ("unlisted miss exits 0", 1), ("listed figure passes", 1),
])
def test_signoff_exit_code_from_each_commands_verdict(monkeypatch, capsys, case, want):
    """A passing command beside the one of the case: the sign-off exits 1 exactly when the case's
    command fails (a listed miss at mos_ss is OPEN, not a failure)."""
    lim = spec.limit("stage", "inl")
    listed = _parse(_miss(row="inl", condition={"corner": "mos_ss", "vdd": 3.0, "temp": 85},
                          limit=spec.limit_text(spec.row("stage", "inl"))))
    cmds = {"ok": (0, [(0.5 * lim, TT)])}
    cmds.update({"all pass": {}, "listed miss exits 1": {"miss": (1, [(1.5 * lim, SS)])},
                 "exit 3": {"crash": (3, [])}, "killed": {"crash": (-11, [(0.5 * lim, TT)])},
                 "exit 1 no open": {"bad": (1, [])},
                 "unlisted miss exits 0": {"bad": (0, [(1.5 * lim, TT)])},
                 "listed figure passes": {"stale": (0, [(0.9 * lim, SS)])}}[case])
    entries = listed if case in ("listed miss exits 1", "listed figure passes") else []
    assert _signoff(monkeypatch, cmds, entries) == want
    out = capsys.readouterr().out
    assert ("SIGN-OFF FAILED: 1 command(s) failed" in out) is bool(want)
    assert ("SIGN-OFF PASSED" in out) is not bool(want)


# ---------------------------------------------------------------- KLayout: PYTHON_EXE, DRC reports

@pytest.mark.parametrize("value", [None, "", "missing"])
def test_kit_python_that_is_no_file_is_refused(monkeypatch, tmp_path, value):
    if value is None:
        monkeypatch.delenv("PYTHON_EXE", raising=False)
    else:
        monkeypatch.setenv("PYTHON_EXE", str(tmp_path / value) if value else "")
    with pytest.raises(ToolError, match="PYTHON_EXE"):
        kdecks.kit_python()
    monkeypatch.setenv("PYTHON_EXE", sys.executable)
    assert kdecks.kit_python() == sys.executable


def test_a_drc_result_without_a_report_is_never_clean(tmp_path):
    assert kdecks.DrcResult(0, {}, tmp_path / "x.lyrdb", 0, tmp_path / "log").clean is True
    assert kdecks.DrcResult(0, {}, None, 0, tmp_path / "log").clean is False
    assert kdecks.DrcResult(-1, {}, None, 1, tmp_path / "log").clean is False


# ---------------------------------------------------------------- KLayout: the LVS verdict

@pytest.mark.parametrize("text,ok", [
    ("Congratulations! Netlists match.\n", True),
    ("Netlists match.\n", False),                    # not the kit's line
    ("Congratulations! Netlists\n", False),          # the log cut short
    ("Comparison mode: PASS (netlists match).\n", False),
])
def test_lvs_match_needs_the_kits_exact_line(text, ok):
    assert kdecks.parse_lvs_log(text)[0] is ok


@pytest.mark.parametrize("rc", [0, 1, 2, -11])
def test_lvs_exit_code_other_than_zero_is_no_match_whatever_the_log(monkeypatch, tmp_path, rc):
    """The kit's run_lvs.py exits 0 after a comparison, matched or not; a run that exits otherwise failed,
    and its log's match line (written before a later crash) is no verdict."""
    monkeypatch.setattr(kdecks, "kit_path", lambda *a: tmp_path / "run_lvs.py")
    monkeypatch.setattr(kdecks, "kit_python", lambda: sys.executable)
    monkeypatch.setattr(subprocess, "run", lambda cmd, cwd, **kw: subprocess.CompletedProcess(
        cmd, rc, "Congratulations! Netlists match.\n", ""))
    r = kdecks.run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", "x", tmp_path / "lvs")
    assert r.match is (rc == 0)
    assert r.summary == ("netlists match" if rc == 0 else f"run_lvs.py exit {rc}: no verdict (netlists match in its log)")


def test_a_flow_whose_magic_drc_did_not_run_fails(tmp_path):
    """Magic's DRC count None (not run) explains nothing: the result fails, whatever else passes."""
    r = _flow(magic_drc=None)
    assert r.magic_unexplained is None and r.ok is False
    assert _line(r, "Magic DRC").endswith("not run: FAIL") and _line(r, "result").endswith("FAIL")
    assert _flow(magic_drc=0).ok


@pytest.mark.parametrize("value", [True, False])
def test_a_verdict_handed_over_as_a_figure_is_no_reading(value):
    with pytest.raises(spec.InvalidFigure, match="is not a number"):
        spec.check("stage", "inl", value)


def test_lvs_mismatch_in_a_log_file_outweighs_a_match_on_stdout(monkeypatch, tmp_path):
    def fake_run(cmd, cwd, **kw):
        (Path(cwd) / "deck.log").write_text("ERROR : Netlists don't match\n")
        return subprocess.CompletedProcess(cmd, 0, "Congratulations! Netlists match.\n", "")
    monkeypatch.setattr(kdecks, "kit_path", lambda *a: tmp_path / "run_lvs.py")
    monkeypatch.setattr(kdecks, "kit_python", lambda: sys.executable)
    monkeypatch.setattr(subprocess, "run", fake_run)
    r = kdecks.run_lvs(tmp_path / "x.gds", tmp_path / "x.cdl", "x", tmp_path / "lvs")
    assert r.match is False and r.summary == "netlists do not match"


# ---------------------------------------------------------------- KLayout: the kit scripts' one JSON line

@pytest.mark.parametrize("stdout,rc,ok,error", [
    ('{"ok": true, "n": 1}\n', 0, True, None),
    ('loading layout\n{"ok": true, "n": 1}\n', 0, True, None),      # the JSON line is the last
    ('{"ok": false, "errors": ["row: uneven pitch"]}\n', 1, False, "row: uneven pitch"),
    ('{"ok": true}\n', 1, False, "exit 1 disagrees with its report"),
    ('{"ok": false, "errors": ["x"]}\n', 0, False, "exit 0 disagrees with its report"),
    ("", 0, False, "exit 0 disagrees with its report"),            # no report is a failure, whatever the exit
    ("Traceback (most recent call last)\n", 0, False, "exit 0 disagrees with its report"),
    ("", 1, False, "rules_check failed: boom"),
    ('{"ok": tr', 1, False, "rules_check failed: boom"),
])
def test_kit_script_report_must_be_one_json_line_agreeing_with_the_exit_code(monkeypatch, stdout, rc, ok, error):
    monkeypatch.setattr(kdecks, "kit_python", lambda: sys.executable)
    monkeypatch.setattr(subprocess, "run", lambda cmd, **kw: subprocess.CompletedProcess(cmd, rc, stdout, "boom"))
    r = kdecks.run_kit_script("rules_check", "x.gds", "q", "4")
    assert r["ok"] is ok
    if error:
        assert any(error in e for e in r["errors"]), r
    else:
        assert r["n"] == 1


def test_only_magics_mim_e_boxes_go_to_the_measurement(monkeypatch, tmp_path):
    """A Magic box of another rule is never handed to the MIM.e measurement (where it could be taken
    for a strap's box and explained away)."""
    seen = {}
    monkeypatch.setattr(kdecks, "run_kit_script", lambda module, *a: seen.setdefault("call", (module, *a)) and {})
    boxes = [("MiM cap spacing to unrelated metal6 < 0.6um (MIM.e)", 1.0, 2.0, 3.0, 4.0),
             ("Metal3 spacing < 0.21 (M3.b)", 5.0, 6.0, 7.0, 8.0)]
    kdecks.run_mim_spacing(tmp_path / "c.gds", "c", boxes, tmp_path)
    module, gds, cell, f = seen["call"]
    assert (module, cell) == ("mim_spacing", "c")
    assert json.loads(Path(f).read_text()) == [[1.0, 2.0, 3.0, 4.0]]
