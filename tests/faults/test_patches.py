"""The planted faults' folder is the fixed list, each patch says what it is and still applies, and the
product holds no fault switch.

tests/faults/<block>/<name>.patch: every patch is run by exactly one test module of this folder (its
PATCHES), at every landing (CI's short form runs them all; nothing is chosen by a commit). A patch's
first lines say that it is a deliberate test bug, what it breaks and which check catches it. A patch
that no longer applies fails by its name.
"""
import io
import re
import subprocess
import sys
import tokenize
from pathlib import Path

import pytest

import faultcopy
import test_layout_faults
import test_stage_faults

ROOT = faultcopy.ROOT
MODULES = ["test_stage_faults", "test_layout_faults", "test_amp_faults", "test_model_faults"]


def _patches_run() -> dict:
    """patch name -> the module that runs it (each module's PATCHES)."""
    import importlib
    out = {}
    for m in MODULES:
        for p in importlib.import_module(m).PATCHES:
            assert p not in out, f"{p} is run by {out[p]} and {m}"
            out[p] = m
    return out


def test_folder_is_the_fixed_list():
    have = {faultcopy.name_of(p) for p in faultcopy.patches()}
    run = _patches_run()
    assert have, "no patch in tests/faults"
    assert have == set(run), (f"patches no test runs: {sorted(have - set(run))}; "
                              f"tests of missing patches: {sorted(set(run) - have)}")


@pytest.mark.parametrize("patch", faultcopy.patches(), ids=faultcopy.name_of)
def test_patch_says_what_it_is(patch):
    head = faultcopy.patch_header(patch)
    lines = head.splitlines()
    assert lines and all(ln.startswith("#") for ln in lines), "the header is comment lines only"
    assert lines[0].startswith("# deliberate test bug"), lines[0]
    for key in faultcopy.HEADER_KEYS:
        assert key in head, f"{faultcopy.name_of(patch)}: its header does not say '{key}'"
    # the patch's own comments in the code say it is a deliberate test bug as well
    added = [ln for ln in patch.read_text()[len(head):].splitlines() if ln.startswith("+") and not ln.startswith("+++")]
    assert any("deliberate test bug" in ln for ln in added), "no added line names the deliberate bug"


@pytest.mark.parametrize("patch", faultcopy.patches(), ids=faultcopy.name_of)
def test_patch_applies_to_the_project(patch, tmp_path):
    c = faultcopy.Copy(tmp_path / "copy", patch)
    assert c.folder.is_dir()


def test_a_patch_that_no_longer_applies_fails_by_its_name(tmp_path):
    src = faultcopy.patch_of("stage/stuck")
    bad = tmp_path / "stage" / "stuck.patch"
    bad.parent.mkdir()
    # the context line the patch anchors on, garbled: as if the template had moved on
    bad.write_text(src.read_text().replace(" Xc2 ckb ck vdd vss {{ cell }}_inv", " Xc2 ckb ck vdd vss {{ cell }}_buf"))
    assert bad.read_text() != src.read_text()
    with pytest.raises(faultcopy.PatchDoesNotApply, match="stage/stuck no longer applies"):
        faultcopy.Copy(tmp_path / "copy", bad)
    empty = tmp_path / "stage" / "empty.patch"
    empty.write_text("# deliberate test bug: nothing\n")
    with pytest.raises(ValueError, match="not a patch"):
        faultcopy.patch_header(empty)


def test_a_copy_that_gives_no_result_fails(tmp_path):
    """A refused argument or a crash in the copy is never a pass; nor a run of some other package."""
    c = faultcopy.Copy(tmp_path / "copy", None)
    with pytest.raises(faultcopy.CopyRunFailed, match="gave no result"):
        c.run(["sim", "stage", "--fault", "stuck"])
    r = c.run(["spec"])
    assert r.exit == 0 and r.checks == []
    with pytest.raises(AssertionError, match="0 check"):
        r.check("ratio_error_rotated")


# ---------------------------------------------------------------- no fault switch in the product

# a fault by name or by its old switches' names, or a patch named in code or text the product prints
_WORD = re.compile(r"(?<![Dd]e)fault|drop[_-]timing|stretch_widen|comp_(half|open|x)|\bstuck\b|filter_cap|"
                   r"no_guard|no_dummy|short_outputs|open_rf|tests/faults/", re.I)


def _switch(text: str) -> bool:
    return bool(_WORD.search(text))


def _code_tokens(path: Path):
    """(line, token) of a Python file's names and strings, docstrings and comments left out."""
    toks = list(tokenize.generate_tokens(io.StringIO(path.read_text()).readline))
    prev = tokenize.NEWLINE
    for t in toks:
        if t.type == tokenize.STRING and prev in (tokenize.NEWLINE, tokenize.INDENT, tokenize.DEDENT, tokenize.NL):
            prev = t.type
            continue            # a docstring (a string standing alone as a statement)
        if t.type in (tokenize.NAME, tokenize.STRING):
            yield t.start[0], t.string
        if t.type not in (tokenize.COMMENT, tokenize.NL):
            prev = t.type


# the open list's own vocabulary: an entry whose condition names a planted fault records a fault that its
# check does not catch (flow/open_figures.py reads such entries; nothing selects a fault there)
ALLOWED = {"src/olswapdac/flow/open_figures.py"}


def offending_lines(root: Path = ROOT) -> list[str]:
    out = []
    for p in sorted((root / "src").rglob("*")):
        rel = p.relative_to(root).as_posix()
        if not p.is_file() or rel in ALLOWED or "__pycache__" in rel:
            continue
        if p.suffix == ".py":
            out += [f"{rel}:{n}: {s}" for n, s in _code_tokens(p) if _switch(s)]
        elif p.suffix in (".j2", ".yaml", ".tcl", ".sp", ".va"):
            for n, ln in enumerate(p.read_text().splitlines(), 1):
                body = ln.split("#", 1)[0] if p.suffix == ".yaml" else ln
                if body.lstrip().startswith(("*", "//", "{#")):
                    continue
                if _switch(body):
                    out.append(f"{rel}:{n}: {ln.strip()}")
    return out


def test_no_fault_switch_in_src():
    bad = offending_lines()
    assert not bad, "a fault switch in the product:\n" + "\n".join(bad)


def test_the_reader_finds_a_planted_switch(tmp_path):
    """The grep above on a planted tree: a fault option, parameter and template branch, and a patch named
    in a string the product prints, are found; a comment and a docstring naming a patch, and the word
    'default', are not."""
    pkg = tmp_path / "src" / "olswapdac"
    pkg.mkdir(parents=True)
    (pkg / "a.py").write_text('"""Names tests/faults/stage/stuck.patch."""\n# the stuck patch: a comment\n'
                              'def f(x, default=1):\n    return "see tests/faults/amp/comp_half.patch"\n')
    (pkg / "b.py").write_text('def g(fault="none"):\n    return fault\n')
    (pkg / "c.py").write_text('ap.add_argument("--drop-timing")\n')
    (pkg / "t.sp.j2").write_text('* planted fault, a comment\n{% if stuck %}\nXn0 q1\n{% endif %}\n'
                                 'R1 a b {{ comp_half }}\n')
    got = offending_lines(tmp_path)
    assert [g.split(":")[:2] for g in got] == [["src/olswapdac/a.py", "4"],
                                               ["src/olswapdac/b.py", "1"], ["src/olswapdac/b.py", "2"],
                                               ["src/olswapdac/c.py", "1"], ["src/olswapdac/t.sp.j2", "2"],
                                               ["src/olswapdac/t.sp.j2", "5"]], got


@pytest.mark.parametrize("argv", [["layout", "--help"], ["sim", "stage", "--help"], ["agree", "stage", "--help"],
                                  ["amp", "bench", "--help"]])
def test_no_fault_option_in_the_commands(argv):
    p = subprocess.run([sys.executable, "-m", "olswapdac", *argv], capture_output=True, text=True, cwd=ROOT)
    assert p.returncode == 0, p.stderr
    assert "usage" in p.stdout
    assert not _switch(p.stdout), p.stdout


def test_a_copys_figures_come_from_the_copy(tmp_path):
    """Copy.python: a figure the copy's own package made is taken; one naming another package, a run
    that fails and an output that is not JSON are refused."""
    c = faultcopy.Copy(tmp_path / "copy", None)
    ok = c.python("import json, olswapdac; print(json.dumps(dict(package=olswapdac.__file__, x=1)))")
    assert ok["x"] == 1
    with pytest.raises(faultcopy.CopyRunFailed, match="not the copy"):
        c.python("import json, pytest; print(json.dumps(dict(package=pytest.__file__)))")
    with pytest.raises(faultcopy.CopyRunFailed, match="no result"):
        c.python("raise SystemExit(1)")
    with pytest.raises(ValueError):
        c.python("print('figures: none')")


def test_checks_file_holds_each_verdict(tmp_path, monkeypatch):
    """`olswapdac --checks FILE`: every check the command made, each with its own plain verdict, in the
    order made (a passing and a failing check, both orders), with the exit code and the package."""
    import json
    from olswapdac import cli
    from olswapdac.flow import spec
    lim = spec.row("stage", "ratio_error_rotated")["max"]
    good = spec.Check("stage", "ratio_error_rotated", lim * 0.99, True, "a", {"corner": "mos_tt"})
    bad = spec.Check("stage", "ratio_error_rotated", lim * 1.01, False, "b", {"corner": "mos_tt"})
    for order in ([good, bad], [bad, good]):
        monkeypatch.setattr(spec, "LOG", list(order))
        f = tmp_path / "checks.json"
        cli.write_checks(str(f), 1)
        got = json.loads(f.read_text())
        assert got["exit"] == 1 and got["package"].endswith("olswapdac")
        assert [(c["value"], c["passed"]) for c in got["checks"]] == [(c.value, c.passed) for c in order]
    monkeypatch.setattr(spec, "LOG", [])
    cli.write_checks(str(f), 0)
    assert json.loads(f.read_text())["checks"] == []
