"""Magic's runs are judged by their whole log (tools.magic.run_magic): a non-zero exit, a script that
stopped before its end mark (Magic stops a script at a Tcl error and still exits 0), a line that reports a
failed command, any warning and a hung run each fail the run; a clean log passes. Fed here to stand-ins
for Magic on PATH and, marked layout, to the real Magic with the kit's rcfile."""
from __future__ import annotations

import re
from pathlib import Path

import pytest

from olswapdac.layoutlib import cell as cellmod
from olswapdac.tools import magic
from olswapdac.tools.errors import ToolError

CLEAN = "Loading \"s.tcl\" from command line.\nNo errors found.\n" + magic.END_MARK + "\n"


@pytest.mark.parametrize("line", ["Warning:  There is nothing here to extract.", "warning: cell x has no ports",
                                  "Extract: WARNING something", "  Warning: indented"])
def test_warnings_in_finds_each_warning_line(line):
    assert magic.warnings_in(CLEAN) == []
    assert magic.warnings_in(CLEAN + line + "\n") == [line]
    assert magic.warnings_in(line + "\n" + CLEAN + line + "\n") == [line, line]


@pytest.mark.parametrize("line", ['Error parsing "s.tcl": invalid command name "nosuch"',
                                  "Unrecognized layer: nosuchlayer", "Unknown layer: nosuchlayer",
                                  "Cannot open /x.gds.gds, /x.gds.strm or /x.gds to read GDS-II stream input."])
def test_failed_lines_finds_each_failure_line(line):
    assert magic.failed_lines(CLEAN) == []
    assert magic.failed_lines(CLEAN + line + "\n") == [line]


def _script(tmp_path, body: str = "puts hello") -> Path:
    s = tmp_path / "s.tcl"
    s.write_text("\n".join([body, *magic.script_end(), ""]))
    return s


@pytest.fixture
def fake_magic(tmp_path, monkeypatch, tool_on_path):
    """fake_magic(body): a stand-in Magic on PATH, with an empty rcfile in place of the kit's."""
    rc = tmp_path / "magicrc"
    rc.write_text("")
    monkeypatch.setattr(magic, "rcfile", lambda: rc)
    return lambda body: tool_on_path("magic", body)


def _printf(text: str) -> str:
    return "printf '" + text.replace("\n", "\\n") + "'"


@pytest.mark.parametrize("log,rc,match", [
    (CLEAN, 1, "exit 1"),
    (CLEAN.replace(magic.END_MARK + "\n", ""), 0, "stopped before the end"),
    (CLEAN + "Warning:  There is nothing here to extract.\n", 0, "warning"),
    ('Error parsing "s.tcl": invalid command name "nosuch"\n' + CLEAN, 0, "reported a failure"),
    (CLEAN + "Unrecognized layer: nosuchlayer\n", 0, "Unrecognized layer"),
    ("", 0, "stopped before the end"),
])
def test_run_magic_fails_a_failing_run(tmp_path, fake_magic, log, rc, match):
    """A stand-in Magic that prints the clean log and exits 0 passes; the same with exit 1, without the
    end mark, with a warning, with a Tcl error or a failed command, or printing nothing fails."""
    fake_magic(_printf(CLEAN) + "\nexit 0")
    assert magic.run_magic(_script(tmp_path), tmp_path) == CLEAN
    fake_magic(_printf(log) + f"\nexit {rc}")
    with pytest.raises(ToolError, match=match):
        magic.run_magic(_script(tmp_path), tmp_path)


def test_run_magic_fails_a_hung_run_and_refuses_a_script_without_its_end(tmp_path, fake_magic):
    fake_magic("exec sleep 30")
    with pytest.raises(ToolError, match="did not end within 1 s"):
        magic.run_magic(_script(tmp_path), tmp_path, timeout=1.0)
    s = tmp_path / "noend.tcl"
    s.write_text("puts hello\nquit -noprompt\n")
    with pytest.raises(ValueError, match="script_end"):
        magic.run_magic(s, tmp_path)


def test_cell_write_fails_when_the_drc_report_is_missing(tmp_path, monkeypatch):
    """Cell.write with Magic's DRC asked for: a run that wrote the GDS but no DRC report raises (the
    count is never taken as 'not run'); with the report it reads the count."""
    def fake_magic(tcl, cwd, report=None):
        (cwd / "c.gds").write_bytes(b"")
        if report:
            (cwd / "c.magic_drc.txt").write_text(report)
        return ""
    monkeypatch.setattr(cellmod, "run_kit_script", lambda *a: {"ok": True, "polyres": 0})
    c = cellmod.Cell("c")
    c.rect("metal1", 0, 0, 1, 1)
    monkeypatch.setattr(cellmod, "run_magic", fake_magic)
    with pytest.raises(ToolError, match="no DRC report"):
        c.write(tmp_path, magic_drc=True)
    monkeypatch.setattr(cellmod, "run_magic", lambda t, d: fake_magic(t, d, "count 1\n1 x (M1.a)\nbox 0 0 1 1 x (M1.a)\n"))
    assert c.write(tmp_path, magic_drc=True)["magic_drc"] == 1


REAL = [("clean", "puts hello", None),
        ("a Tcl error stops the script", "puts before\nnosuchcommand_xyz 1 2\nputs after", "invalid command name"),
        ("a layer Magic does not know", "load t1\nbox values 0um 0um 1um 1um\npaint nosuchlayer",
         "Unrecognized layer"),
        ("a warning", "load t1\nextract all", "nothing here to extract"),
        ("a GDS that is not there", "gds read /nonexistent/x.gds", "Cannot open")]


@pytest.mark.layout
@pytest.mark.parametrize("case,body,match", REAL, ids=[r[0] for r in REAL])
def test_real_magic_failures_fail_the_run(tmp_path, case, body, match):
    """The real Magic (exit 0 in every case here): a clean script passes; a Tcl error, an unknown layer,
    a warning or a missing input fails the run and is quoted."""
    s = _script(tmp_path, body)
    if match is None:
        assert "hello" in magic.run_magic(s, tmp_path)
    else:
        with pytest.raises(ToolError, match=re.escape(match)):
            magic.run_magic(s, tmp_path)
