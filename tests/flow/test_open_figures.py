"""The one open list (docs/open_figures.yaml): its schema, how a check is judged against it, the committed
list's agreement with the datasheets, no skipped or expected-to-fail test in tests/, tools that fail (not
skip) when missing,
and the sign-off's verdicts."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from olswapdac.blocks.stage import block as stage_block
from olswapdac.flow import open_figures as of, signoff, spec
from olswapdac.tools.files import repo_root

TESTS = Path(__file__).resolve().parents[1]

ENTRY = """
- block: stage
  row: ripple_msb
  condition: {corner: mos_ff, vdd: 3.6, temp: -40, mc: 40, seed: 7}
  measured: "130 nA"
  limit: "<= 122 nA"
  brief: "<= 61 nA"
  why: a made-up entry for this test
  issue: 17
- block: stage
  row: transfer_error
  condition: {corner: mos_tt, vdd: 3.3, temp: 27}
  measured: "+2e-3"
  limit: "|x| <= 1e-05"
  brief: "x"
  why: a made-up entry for this test
  issue: 15
"""


def _chk(rid, value, **cond):
    return spec.check("stage", rid, value, cond=cond)


def test_status_of_a_check_against_the_list():
    es = of.parse(ENTRY)
    ff = dict(corner="mos_ff", vdd=3.6, temp=-40.0, view="schematic", fault="none", seed=7)
    assert of.status(_chk("ripple_msb", 130e-9, mc=40, **ff), es) == "open"     # listed miss
    assert of.status(_chk("ripple_msb", 110e-9, mc=40, **ff), es) == "stale"    # listed, now passes
    assert of.status(_chk("ripple_msb", 130e-9, mc=8, **ff), es) == "fail"      # other mc: not listed
    assert of.status(_chk("ripple_msb", 110e-9, mc=8, **ff), es) == "pass"
    assert of.status(_chk("ratio_error_static", 1e-3, mc=8, **ff), es) == "report"
    tt = dict(corner="mos_tt", vdd=3.3, temp=27.0, seed=7)
    # an entry without mc/seed holds for every sample count and seed at its condition
    for mc in (0, 8, 40):
        assert of.status(_chk("transfer_error", 2e-3, mc=mc, **tt), es) == "open"
    assert of.status(_chk("transfer_error", 1e-6, mc=8, **tt), es) == "stale"
    # a planted fault or another view is never excused by an entry that does not name it
    assert of.status(_chk("transfer_error", 2e-3, mc=8, fault="stuck", **tt), es) == "fail"
    assert of.status(_chk("transfer_error", 2e-3, mc=8, view="extracted", **tt), es) == "fail"
    # a check that does not state a key the entry needs does not match it
    assert of.status(_chk("transfer_error", 2e-3, corner="mos_tt"), es) == "fail"


def test_hold_fails_on_unlisted_misses_and_on_listed_passes():
    es = of.parse(ENTRY)
    tt = dict(corner="mos_tt", vdd=3.3, temp=27.0, mc=8, seed=7)
    of.hold([_chk("transfer_error", 2e-3, **tt), _chk("ripple_msb", 60e-9, **tt)], es)
    with pytest.raises(AssertionError, match="STALE"):
        of.hold([_chk("transfer_error", 5e-6, **tt)], es)
    with pytest.raises(AssertionError, match="not on the open list"):
        of.hold([_chk("ripple_msb", 122.1e-9, **tt)], es)
    with pytest.raises(AssertionError, match="nothing was held"):
        of.hold([], es)


@pytest.mark.parametrize("bad,word", [
    ("- {block: stage, row: inl}", "missing"),
    (ENTRY.replace("  issue: 17", "  issue: 17\n  owner: me"), "unknown"),
    (ENTRY.replace("condition: {corner: mos_tt, vdd: 3.3, temp: 27}", "condition: {}"), "condition"),
    (ENTRY.replace("issue: 15", "issue: soon"), "issue number"),
    ("block: stage", "list"),
])
def test_malformed_lists_are_refused(bad, word):
    with pytest.raises(ValueError, match=word):
        of.parse(bad)


def test_committed_list_agrees_with_the_datasheets():
    """Every entry names a real row; its limit and brief are the datasheet's as `olswapdac spec` prints
    them; its condition uses the keys the benches give their checks."""
    keys = {"corner", "vdd", "temp", "view", "fault", "mc", "seed", "weights", "dem", "stage_mc", "stage_seed", "rc"}
    es = of.load()
    for e in es:
        r = spec.row(e.block, e.row)
        assert e.limit == spec.limit_text(r), (e.row, e.limit)
        assert e.brief == r["brief"], (e.row, e.brief)
        assert set(e.condition) <= keys, e.condition
        assert e.issue > 0 and len(e.why) > 40
    assert len(set((e.block, e.row, tuple(sorted(e.cond().items()))) for e in es)) == len(es), "duplicate entries"


def test_the_list_names_what_the_issue_asked_for():
    """Issue 12: the transfer error, the network INL with measured weights, the ripple against 122 nA,
    the PM over the output range and the swing with the DAC's own current stay visible until met."""
    rows = {(e.block, e.row) for e in of.load()}
    for need in [("stage", "transfer_error"), ("stage", "inl"), ("amp", "phase_margin"), ("amp", "swing_low"),
                 ("amp", "swing_high")]:
        assert need in rows, need


def test_render_prints_every_entry():
    es = of.parse(ENTRY)
    txt = of.render(es)
    assert "not releasable" in txt and txt.count("  - ") == 2 and "issue 17" in txt
    assert "none" in of.render([])


def test_no_skipped_or_expected_failure_in_tests():
    words = ["x" + "fail", "skip" + "if", "import" + "orskip", "mark." + "skip", "pytest." + "skip("]
    for f in sorted(TESTS.rglob("*.py")):
        txt = f.read_text()
        for w in words:
            assert w not in txt, (f.name, w)


def test_ci_prints_the_list_whatever_the_outcome():
    ci = (repo_root() / ".ci" / "run").read_text()
    assert "set -e" not in ci.split("make test")[0] or "|| rc=$?" in ci
    assert re.search(r"open_figures", ci.split("make test")[1]), "the list is printed after the tests"


def test_a_missing_tool_fails_the_test_and_names_it(tmp_path):
    shutil.copy(TESTS / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_needs.py").write_text(
        "import pytest\n\n@pytest.mark.needs('nokit')\ndef test_x():\n    assert True\n")
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", str(tmp_path)],
                       capture_output=True, text=True, cwd=tmp_path)
    assert p.returncode == 1, p.stdout
    assert "nokit" in p.stdout and "error" in p.stdout.lower() and "skipped" not in p.stdout


def test_a_missing_kit_is_named(monkeypatch, tmp_path):
    from olswapdac.tools.toolcheck import missing
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    gone = missing(["kit"])
    assert gone and "ihp-sg13g2" in gone[0]


class _C:
    def __init__(self, status):
        self.status = status


@pytest.mark.parametrize("rc,sts,want", [
    (0, ["pass"], "PASS"), (0, ["pass", "open"], "OPEN"), (1, ["open"], "OPEN"), (1, ["pass", "fail"], "FAIL"),
    (0, ["stale"], "FAIL"), (1, ["pass"], "FAIL (exit 1)"), (3, [], "FAIL (exit 3)"), (4, [], "FAIL (exit 4)"),
    (0, [], "PASS"), (0, ["report"], "PASS"),
])
def test_signoff_verdict(rc, sts, want):
    assert signoff.verdict(rc, [_C(s) for s in sts]) == want


def _opt(argv, k, default=None):
    return argv[argv.index(k) + 1] if k in argv else default


def test_signoff_short_form_is_cis_monte_carlo():
    """The short form's stage sims are CI's (mc 8 at typical and the extremes, mc 4 at the skewed corners
    and the ripple's cross pairs, seed 7); the long form runs the brief's mc 40 at typical and the extremes,
    8 at the skewed corners and the cross pairs, and the agreement's nominal sets are the sims' samples."""
    runs = signoff.plan(short=True)
    sims = {(_opt(r, "--corner"), float(_opt(r, "--vdd")), float(_opt(r, "--temp")), _opt(r, "--res"),
             _opt(r, "--cap"), _opt(r, "--rotation", "on")): (_opt(r, "--mc"), _opt(r, "--seed"))
            for r in runs if r[:2] == ["sim", "stage"]}
    c = spec.conditions("stage")
    key = lambda d: (d["corner"], float(d["vdd"]), float(d["temp"]), d.get("res"), d.get("cap"), "on")
    for d in [c["typical"], *c["extremes"]]:
        assert sims[key(d)] == ("8", "7"), d
    for d in c["skewed"] + c["ripple_cross"]:
        assert sims[key(d)] == ("4", "7"), d
    long = signoff.plan(short=False)
    lsims = {(_opt(r, "--corner"), float(_opt(r, "--vdd")), float(_opt(r, "--temp")), _opt(r, "--res"),
              _opt(r, "--cap"), _opt(r, "--rotation", "on")): _opt(r, "--mc") for r in long if r[:2] == ["sim", "stage"]}
    for d in [c["typical"], *c["extremes"]]:
        assert lsims[key(d)] == "40", d
    for d in c["skewed"] + c["ripple_cross"]:
        assert lsims[key(d)] == str(stage_block.LONG_MC_MORE), d
    for form in (runs, long):
        sims_at = {(_opt(r, "--corner"), _opt(r, "--vdd"), _opt(r, "--temp")): _opt(r, "--mc")
                   for r in form if r[:2] == ["sim", "stage"] and "--rotation" not in r and "--res" not in r}
        for r in form:
            if r[:2] == ["agree", "stage"] and _opt(r, "--view") == "schematic":   # the same nominal samples
                assert _opt(r, "--mc") == sims_at[(_opt(r, "--corner"), _opt(r, "--vdd"), _opt(r, "--temp"))]
    assert any(r[0] == "inl" and "schematic" in r for r in runs)
