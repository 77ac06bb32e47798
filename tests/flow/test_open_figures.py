"""The one open list (docs/open_figures.yaml): its schema, how a check is judged against it, the committed
list's agreement with the datasheets, no skipped or expected-to-fail test in tests/, tools that fail (not
skip) when missing,
and the sign-off's verdicts."""
from __future__ import annotations

import re
import shutil
import subprocess
import sys
from dataclasses import replace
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
  run: {command: "olswapdac sim stage --corner mos_ff --vdd 3.6 --temp -40 --mc 40 --seed 7", commit: "945cd1e"}
  limit: "<= 61 nA"
  why: a made-up entry for this test, long enough to say why
  issue: 17
- block: stage
  row: transfer_error
  condition: {corner: mos_tt, vdd: 3.3, temp: 27}
  measured: "+2e-3"
  run:
    - {command: "olswapdac sim stage --mc 8", commit: "945cd1e + local changes"}
    - {command: "make signoff", commit: "0123456789abcdef0123456789abcdef01234567"}
  limit: "|x| <= 1e-05"
  why: a made-up entry for this test, long enough to say why
  issue: 30
"""
FAULT = """
- block: amp
  row: settling
  condition: {corner: mos_tt, vdd: 3.3, temp: 27, fault: comp_half}
  measured: "67 ns: passes, the fault is not caught"
  run: {command: "python -m pytest tests/faults/test_amp_faults.py", commit: "945cd1e"}
  limit: "<= 1 us"
  why: a made-up entry for this test, long enough to say why
  issue: 29
"""
NOT_BUILT = """
- not_built: "a glitch-and-kickback bench"
  block: dac
  missing: all of it. No bench measures the glitch.
  why: a made-up entry for this test, long enough to say why
  issue: unfiled
"""
PART_BUILT = """
- not_built: "ends within 60 minutes"
  block: flow
  missing: a made-up part that is not built.
  built:
    - tests/flow/test_open_figures.py::test_render_names_each_kind
    - tests/flow/test_open_figures.py::test_signoff_verdict[0-sts0-PASS]
  why: a made-up entry for this test, long enough to say why
  issue: unfiled
"""
REACH = """
- block: amp
  row: swing_high
  condition: {corner: mos_ss, vdd: 3.0, temp: 85}
  measured: "2.78 V"
  run: {command: "olswapdac amp bench swing --corner mos_ss --vdd 3 --temp 85", commit: "945cd1e"}
  limit: ">= 3.15 V"
  out_of_reach: 3.15 V lies 0.15 V above the 3.0 V rail
  why: a made-up entry for this test, long enough to say why
  issue: 30
"""


def _chk(rid, value, **cond):
    return spec.check("stage", rid, value, cond=cond)


def test_status_of_a_check_against_the_list():
    es = of.parse(ENTRY)
    ff = dict(corner="mos_ff", vdd=3.6, temp=-40.0, view="schematic", fault="none", seed=7)
    assert of.status(_chk("ripple_msb", 61.01e-9, mc=40, **ff), es) == "open"     # listed miss
    assert of.status(_chk("ripple_msb", 60e-9, mc=40, **ff), es) == "stale"    # listed, now passes
    assert of.status(_chk("ripple_msb", 61.01e-9, mc=8, **ff), es) == "fail"      # other mc: not listed
    assert of.status(_chk("ripple_msb", 60e-9, mc=8, **ff), es) == "pass"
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
        of.hold([_chk("ripple_msb", 61.01e-9, **tt)], es)
    with pytest.raises(AssertionError, match="nothing was held"):
        of.hold([], es)


@pytest.mark.parametrize("bad,word", [
    ("- {block: stage, row: inl}", "missing"),
    (ENTRY.replace("  issue: 17", "  issue: 17\n  owner: me"), "unknown"),
    (ENTRY.replace("condition: {corner: mos_tt, vdd: 3.3, temp: 27}", "condition: {}"), "condition"),
    (ENTRY.replace("issue: 30", "issue: soon"), "issue number"),
    (ENTRY.replace("issue: 30", "issue: unfiled"), "issue number"),       # a measured miss waits on an issue
    (ENTRY.replace("issue: 30", "issue: 0"), "issue number"),
    (ENTRY.replace("issue: 30", "issue: true"), "issue number"),
    ("block: stage", "list"),
    ("- plain text", "not a mapping"),
    (ENTRY.replace('  run: {command: "olswapdac sim stage --corner mos_ff --vdd 3.6 --temp -40 --mc 40 --seed 7", '
                   'commit: "945cd1e"}\n', ""), "missing run"),
    (ENTRY.replace('commit: "945cd1e"}', 'commit: 945cd1}'), "commit"),          # six digits: no hash
    (ENTRY.replace('commit: "945cd1e"}', 'commit: 9451234}'), "quoted"),        # read as a number
    (ENTRY.replace('commit: "945cd1e"}', 'commit: "945cd1e (dirty)"}'), "commit"),
    (ENTRY.replace('commit: "945cd1e"}', 'commit: "945cd1e", date: today}'), "command and commit"),
    (ENTRY.replace('"olswapdac sim stage --corner mos_ff', '"ngspice -b --corner mos_ff'), "project's"),
    (ENTRY.replace("why: a made-up entry for this test, long enough to say why\n  issue: 17", "why: short\n  issue: 17"),
     "too little"),
    (NOT_BUILT.replace("  issue: unfiled", ""), "missing issue"),
    (NOT_BUILT.replace("  block: dac\n", ""), "missing block"),
    (NOT_BUILT.replace("  block: dac\n", "  block: dac\n  measured: x\n"), "unknown measured"),
    (NOT_BUILT.replace("  missing: all of it. No bench measures the glitch.\n", ""), "missing missing"),
    (NOT_BUILT.replace("  missing: all of it. No bench measures the glitch.\n", "  missing: ''\n"), "missing missing"),
    (PART_BUILT.replace("  built:\n    - tests/flow/test_open_figures.py::test_render_names_each_kind\n"
                        "    - tests/flow/test_open_figures.py::test_signoff_verdict[0-sts0-PASS]\n",
                        "  built: tests/flow/test_open_figures.py::test_render_names_each_kind\n"), "non-empty list"),
    (PART_BUILT.replace("  built:\n    - tests/flow/test_open_figures.py::test_render_names_each_kind\n"
                        "    - tests/flow/test_open_figures.py::test_signoff_verdict[0-sts0-PASS]\n",
                        "  built: []\n"), "non-empty list"),
    (PART_BUILT.replace("tests/flow/test_open_figures.py::test_render_names_each_kind",
                        "the render test"), "not a pytest node id"),
    (REACH.replace("  out_of_reach: 3.15 V lies 0.15 V above the 3.0 V rail\n", "  out_of_reach: ''\n  beyond: x\n"),
     "unknown beyond"),
])
def test_malformed_lists_are_refused(bad, word):
    with pytest.raises(ValueError, match=word):
        of.parse(bad)


def test_well_formed_entries_of_every_kind_are_read():
    es = of.parse(ENTRY + FAULT + NOT_BUILT + REACH)
    assert [e.tag() for e in es] == ["OPEN", "OPEN", "FAULT NOT CAUGHT", "NOT BUILT", "OUT OF REACH"]
    assert es[3].missing == "all of it. No bench measures the glitch." and es[3].built == ()
    part = of.parse(PART_BUILT)[0]
    assert part.tag() == "NOT BUILT" and part.missing == "a made-up part that is not built."
    assert part.built == ("tests/flow/test_open_figures.py::test_render_names_each_kind",
                          "tests/flow/test_open_figures.py::test_signoff_verdict[0-sts0-PASS]")
    assert es[1].runs[0].commit == "945cd1e + local changes" and len(es[1].runs) == 2
    assert of.misses(es) == [es[0], es[1], es[2], es[4]]
    assert of.parse("") == [] and of.parse("# nothing listed\n") == []


def test_a_missing_list_is_an_error_not_an_empty_one(tmp_path):
    with pytest.raises(FileNotFoundError):
        of.load(tmp_path / "open_figures.yaml")


def test_an_item_not_built_matches_no_check():
    es = of.parse(NOT_BUILT)
    c = spec.check("stage", "ripple_msb", 1e-6, cond=dict(corner="mos_tt", vdd=3.3, temp=27.0))
    assert of.status(c, es) == "fail"


def _amp(rid, value, **cond):
    return spec.check("amp", rid, value, cond=cond)


def test_a_listed_uncaught_fault():
    """An entry naming a planted fault records a check that the fault does not fail: the check passing is
    the listed miss (open); the check failing means the fault is caught now (stale); the same fault at
    another condition or on another row is not excused, and nothing without the fault is."""
    es = of.parse(FAULT)
    tt = dict(corner="mos_tt", vdd=3.3, temp=27.0)
    ok, bad = 67e-9, 1.01e-6
    assert of.status(_amp("settling", ok, fault="comp_half", **tt), es) == "open"
    assert of.status(_amp("settling", bad, fault="comp_half", **tt), es) == "stale"
    assert of.fault_caught(_amp("settling", ok, fault="comp_half", **tt), es) is False
    with pytest.raises(AssertionError, match="now caught"):
        of.fault_caught(_amp("settling", bad, fault="comp_half", **tt), es)
    # unlisted: caught is the only good outcome
    ss = dict(corner="mos_ss", vdd=3.0, temp=85.0)
    assert of.fault_caught(_amp("settling", bad, fault="comp_half", **ss), es) is True
    with pytest.raises(AssertionError, match="does not say so"):
        of.fault_caught(_amp("settling", ok, fault="comp_half", **ss), es)
    with pytest.raises(AssertionError, match="does not say so"):
        of.fault_caught(_amp("settling", ok, fault="comp_open", **tt), es)
    assert of.fault_caught(_amp("phase_margin", 40.0, fault="comp_half", **tt), es) is True
    with pytest.raises(AssertionError, match="not a planted fault"):
        of.fault_caught(_amp("settling", ok, **tt), es)
    # without the fault the entry excuses nothing
    assert of.status(_amp("settling", bad, **tt), es) == "fail"
    assert of.status(_amp("settling", ok, **tt), es) == "pass"


def test_render_names_each_kind():
    txt = of.render(of.parse(ENTRY + FAULT + NOT_BUILT + REACH))
    assert "5: 4 figures not met, 1 items not built" in txt and "not releasable" in txt
    for word in ("[OPEN]", "[FAULT NOT CAUGHT]", "[NOT BUILT]", "[OUT OF REACH]", "out of reach: 3.15 V lies",
                 "at 945cd1e + local changes", "issue unfiled", "missing: all of it. No bench measures the glitch."):
        assert word in txt, word
    assert "built (the rest)" not in txt
    assert "built (the rest): tests/flow/test_open_figures.py::test_render_names_each_kind, " \
           "tests/flow/test_open_figures.py::test_signoff_verdict[0-sts0-PASS]" in of.render(of.parse(PART_BUILT))
    assert "empty" in of.render([])


def test_committed_list_agrees_with_the_datasheets():
    """Every miss names a real row; its limit is the datasheet's as `olswapdac spec` prints it; its
    condition uses the keys the benches give their checks; each run names a commit of this history."""
    keys = {"corner", "vdd", "temp", "view", "fault", "mc", "seed", "weights", "dem", "stage_mc", "stage_seed", "rc"}
    es = of.load()
    shas = set()
    for e in of.misses(es):
        r = spec.row(e.block, e.row)
        assert e.limit == spec.limit_text(r), (e.row, e.limit)
        assert set(e.condition) <= keys, e.condition
        assert e.issue > 0
        shas |= {r.commit.split()[0] for r in e.runs}
    for s in sorted(shas):
        p = subprocess.run(["git", "-C", str(repo_root()), "cat-file", "-e", s + "^{commit}"], capture_output=True)
        assert p.returncode == 0, f"run commit {s} is not in this history"
    assert len(set((e.block, e.row, tuple(sorted(e.cond().items()))) for e in of.misses(es))) == len(of.misses(es)), \
        "duplicate entries"


def test_render_prints_every_entry():
    es = of.parse(ENTRY)
    txt = of.render(es)
    assert "not releasable" in txt and txt.count("  - ") == 2 and "issue 17" in txt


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
    and the ripple's cross pairs, seed 7; extracted: mc 2 at typical and the extremes); the long form runs the
    specification's mc 40 at typical and the extremes, 8 at the skewed corners and the cross pairs, the
    extracted view at 6 (typical) and 2 (extremes, 1 per stretched set), and each agreement's nominal set is
    the samples of the sim of its condition and view."""
    def table(form, value):
        return {(_opt(r, "--corner"), float(_opt(r, "--vdd")), float(_opt(r, "--temp")), _opt(r, "--res"),
                 _opt(r, "--cap"), _opt(r, "--rotation", "on"), _opt(r, "--view", "schematic")): value(r)
                for r in form if r[:2] == ["sim", "stage"]}
    runs = signoff.plan(short=True)
    sims = table(runs, lambda r: (_opt(r, "--mc"), _opt(r, "--seed")))
    c = spec.conditions("stage")
    key = lambda d, view="schematic": (d["corner"], float(d["vdd"]), float(d["temp"]), d.get("res"), d.get("cap"),
                                       "on", view)
    for d in [c["typical"], *c["extremes"]]:
        assert sims[key(d)] == ("8", "7"), d
        assert sims[key(d, "extracted")] == (str(stage_block.SHORT_MC_EXTRACTED), "7"), d
    for d in c["skewed"] + c["ripple_cross"]:
        assert sims[key(d)] == ("4", "7"), d
    assert len(sims) == 3 + 3 + len(c["skewed"] + c["ripple_cross"]) + 1      # and the rotation-off sim
    long = signoff.plan(short=False)
    lsims = table(long, lambda r: _opt(r, "--mc"))
    for d in [c["typical"], *c["extremes"]]:
        assert lsims[key(d)] == "40", d
    assert lsims[key(c["typical"], "extracted")] == str(stage_block.LONG_MC_EXTRACTED)
    for d in c["extremes"]:
        assert lsims[key(d, "extracted")] == str(stage_block.LONG_MC_EXTRACTED_EXTREMES), d
    for d in c["skewed"] + c["ripple_cross"]:
        assert lsims[key(d)] == str(stage_block.LONG_MC_MORE), d
    for form in (runs, long):
        sims_at = {(_opt(r, "--corner"), _opt(r, "--vdd"), _opt(r, "--temp"), _opt(r, "--view", "schematic")):
                   _opt(r, "--mc") for r in form
                   if r[:2] == ["sim", "stage"] and "--rotation" not in r and "--res" not in r}
        agrees = [r for r in form if r[:2] == ["agree", "stage"]]
        assert sorted((_opt(r, "--view"), _opt(r, "--corner")) for r in agrees) == sorted(
            (v, d["corner"]) for v in ("schematic", "extracted") for d in [c["typical"], *c["extremes"]])
        for r in agrees:             # the same nominal samples
            assert _opt(r, "--mc") == sims_at[(_opt(r, "--corner"), _opt(r, "--vdd"), _opt(r, "--temp"),
                                               _opt(r, "--view"))]
            if form is long and _opt(r, "--view") == "extracted" and _opt(r, "--corner") != c["typical"]["corner"]:
                assert _opt(r, "--stretched-mc") == str(stage_block.LONG_MC_EXTRACTED_EXTREMES_STRETCHED)
    assert any(r[0] == "inl" and "schematic" in r for r in runs)


# ---------------------------------------------------------------- README's "What is not built"
README = of.readme_path()


def _nb(entries):
    return [e for e in entries if not e.is_miss]


def test_readme_says_what_the_open_list_says():
    """README's "What is not built" is the list's NOT BUILT entries, each the specification's words and
    exactly what of it is not built (`missing`), with the tests that build the rest where part is built;
    nothing more or less (regenerate: python -m olswapdac.flow.open_figures --readme)."""
    text = README.read_text()
    es = of.load()
    assert _nb(es), "the open list holds no NOT BUILT entry: read as not loaded"
    assert of.readme_problems(text, es) == []
    section = of.readme_section(text)
    assert section.count("\n- **") == len(_nb(es))
    for e in _nb(es):
        assert " ".join(e.missing.split()) in " ".join(section.split()), e.not_built
    # the section sits under its heading and nowhere else
    assert text.index("## What is not built") < text.index(of.README_BEGIN) < text.index("\n## Tree")


def test_readme_check_fails_when_list_and_readme_drift():
    """The README check on the committed README against a changed list, and on a changed README against
    the committed list: one NOT BUILT entry dropped, one added, one's missing reworded, a built part added
    or taken off, two entries swapped, a line added to the README's section each fail it; a miss entry
    (not a NOT BUILT one) dropped, or a word changed outside the section, does not."""
    text = README.read_text()
    es = of.load()
    nb = _nb(es)
    i = es.index(nb[0])
    j = es.index(nb[-1])
    lvs = next(e for e in nb if e.built)
    k = es.index(lvs)
    changed = {
        "dropped": es[:i] + es[i + 1:],
        "added": es + of.parse(PART_BUILT),
        "missing reworded": es[:i] + [replace(nb[0], missing=nb[0].missing + " And one more part.")] + es[i + 1:],
        "built added": es[:i] + [replace(nb[0], built=("tests/flow/test_open_figures.py::test_render_names_each_kind",))]
        + es[i + 1:],
        "built taken off": es[:k] + [replace(lvs, built=lvs.built[:-1])] + es[k + 1:],
        "built emptied": es[:k] + [replace(lvs, built=())] + es[k + 1:],
        "swapped": es[:i] + [es[j]] + es[i + 1:j] + [es[i]] + es[j + 1:],
    }
    for name, other in changed.items():
        assert of.readme_problems(text, other), name
    assert of.readme_problems(text, changed["swapped"]) == [
        "README's not-built lines differ from the list's in order or in repeats"]
    added = of.readme_problems(text, changed["added"])
    assert any(x.startswith("the list says, README does not") and "a made-up part" in x for x in added), added
    dropped = of.readme_problems(text, changed["dropped"])
    assert any(x.startswith("README says, the list does not") for x in dropped), dropped
    # a README with one line more in its section, or a claim taken out of it
    extra = text.replace(of.README_END, "- **a bench that is built** (dac; issue 1). Not built: none.\n" + of.README_END)
    assert of.readme_problems(extra, es)
    first = next(x for x in of.readme_section(text).splitlines() if x.startswith("- **"))
    assert of.readme_problems(text.replace(first + "\n", ""), es)
    assert of.readme_problems(text.replace(first + "\n", first + "\n" + first + "\n"), es) == [
        "README's not-built lines differ from the list's in order or in repeats"]
    # neither a miss entry nor the prose around the section is the section's business
    m = next(e for e in es if e.is_miss)
    assert of.readme_problems(text, [e for e in es if e is not m]) == []
    assert of.readme_problems(text.replace("## Tree", "## The tree"), es) == []


@pytest.mark.parametrize("damage,word", [
    (lambda t: t.replace(of.README_BEGIN, ""), "0 and 1 times"),
    (lambda t: t.replace(of.README_END, ""), "1 and 0 times"),
    (lambda t: t.replace(of.README_BEGIN, "").replace(of.README_END, ""), "0 and 0 times"),
    (lambda t: t + "\n" + of.README_BEGIN + "\n", "2 and 1 times"),
    (lambda t: t.replace(of.README_BEGIN, "@@").replace(of.README_END, of.README_BEGIN).replace("@@", of.README_END),
     "before its begin"),
])
def test_readme_without_its_markers_cannot_be_checked(damage, word):
    """A README whose section cannot be found is no pass: the check raises."""
    with pytest.raises(ValueError, match=word):
        of.readme_problems(damage(README.read_text()), of.load())


def test_write_readme_writes_only_the_section(tmp_path):
    """--readme rewrites the section from the list and leaves the rest of the README as it was; a README
    that is missing is an error."""
    p = tmp_path / "README.md"
    text = README.read_text()
    head, tail = text.split(of.README_BEGIN)[0], text.split(of.README_END)[1]
    p.write_text(head + of.README_BEGIN + "\nstale words\n" + of.README_END + tail)
    es = of.load()
    assert of.readme_problems(p.read_text(), es)
    assert of.write_readme(p, es) is True
    assert p.read_text() == text and of.readme_problems(p.read_text(), es) == []
    assert of.write_readme(p, es) is False
    one = [e for e in es if e.is_miss] + of.parse(NOT_BUILT)
    assert of.write_readme(p, one) is True
    section = of.readme_section(p.read_text())
    assert "1 item of the specification is not built" in section and "a glitch-and-kickback bench" in section
    assert "Nothing: the open list holds no NOT BUILT entry." in of.readme_block([e for e in es if e.is_miss])
    with pytest.raises(FileNotFoundError):
        of.write_readme(tmp_path / "none.md", es)


def test_grouped_node_ids():
    """Node ids of one test function are written once with their parameters; others as they are."""
    g = of._grouped(["tests/a/test_x.py::test_f[a]", "tests/a/test_x.py::test_g", "tests/a/test_x.py::test_f[b]",
                     "tests/a/test_x.py::test_f"])
    assert g == "`tests/a/test_x.py::test_f` [a, b] and unparametrised; `tests/a/test_x.py::test_g`"


def _uncollected(nodes) -> list[str]:
    """The node ids that pytest does not collect from their files (a collection that fails raises)."""
    files = sorted({n.split("::")[0] for n in nodes})
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider", *files],
                       cwd=repo_root(), capture_output=True, text=True)
    assert p.returncode == 0, f"collecting {files} failed (exit {p.returncode}):\n{p.stdout[-2000:]}{p.stderr[-2000:]}"
    got = set(p.stdout.split())
    assert got, "the collection listed nothing"
    return [n for n in nodes if n not in got]


def test_built_parts_of_not_built_items_are_tests_that_exist():
    """Where part of an item is built, the entry names the tests that build it; each is collected by
    pytest under that exact id (a parametrised id with its parameter)."""
    nodes = [t for e in of.load() if not e.is_miss for t in e.built]
    assert nodes, "no NOT BUILT entry names a built part: the LVS entry's damages should"
    assert _uncollected(nodes) == []
    assert _uncollected(list(of.parse(PART_BUILT)[0].built)) == []


def test_a_built_part_that_is_not_collected_fails():
    """A parameter that no test has, a function the file lacks and a file that is gone each fail."""
    bad = ["tests/flow/test_open_figures.py::test_signoff_verdict[0-sts0-True]",
           "tests/flow/test_open_figures.py::test_no_such_test"]
    assert _uncollected(bad + ["tests/flow/test_open_figures.py::test_grouped_node_ids"]) == bad
    with pytest.raises(AssertionError, match="collecting"):
        _uncollected(["tests/flow/test_no_such_file.py::test_x"])


def test_held_is_holds_verdict():
    """held(): no check is no pass; one unlisted miss among passes fails; a listed figure that passes
    fails; listed misses beside passes hold (the post-layout verdicts of both blocks use it)."""
    es = of.parse(ENTRY)
    ff = dict(corner="mos_ff", vdd=3.6, temp=-40.0, mc=40, seed=7)
    tt = dict(corner="mos_tt", vdd=3.3, temp=27.0)
    ok, miss_tt = _chk("ripple_msb", 60e-9, **tt), _chk("ripple_msb", 61.01e-9, **tt)
    assert of.held([], es) is False and of.held(iter(()), es) is False
    assert of.held([ok, _chk("ripple_msb", 61.01e-9, **ff)], es) is True
    assert of.held([ok, miss_tt, ok], es) is False and of.held([miss_tt, ok], es) is False
    assert of.held([ok, _chk("ripple_msb", 60e-9, **ff)], es) is False
    assert of.held((c for c in [ok]), es) is True          # a generator is read once, whole
