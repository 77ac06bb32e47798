"""Every ngspice run is bounded by count and read in full (tools.ngspice): the bounds go into each deck
from one place, a bound reached fails the run, and so does any warning the allow-list does not name."""
from __future__ import annotations

import re

import numpy as np
import pytest

from olswapdac.blocks.amp import bench as ab
from olswapdac.tools import ngspice as ng
from olswapdac.tools.errors import ToolError

DECK = "* a title\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n"


def test_bounds_written_once_after_the_title_and_first_in_control():
    lines = ng.bounded_deck(DECK).splitlines()
    assert lines[0] == "* a title"
    assert lines[1] == ".option itl1=100 itl2=50 itl4=10"
    assert lines[lines.index(".control") + 1] == f"stop after {ng.MAX_POINTS}"
    assert sum(ln.startswith(".option itl") for ln in lines) == 1
    assert sum(ln.startswith("stop after") for ln in lines) == 1


@pytest.mark.parametrize("opt", [".option itl4=100", ".options gminsteps=5", ".OPTION reltol=1e-4 itl1=500",
                                 ".option srcsteps=3", ".option itl6=20"])
def test_a_deck_may_not_set_a_bound_itself(opt):
    with pytest.raises(ValueError, match="bound"):
        ng.bounded_deck(DECK.replace("V1 a 0 1\n", f"V1 a 0 1\n{opt}\n"))


def test_other_options_and_decks_without_control_are_told_apart():
    assert ".option reltol=1e-4 abstol=1e-13" in ng.bounded_deck(DECK.replace("V1", ".option reltol=1e-4 abstol=1e-13\nV1"))
    with pytest.raises(ValueError, match="control"):
        ng.bounded_deck("* t\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n")


def test_every_allowed_warning_has_a_reason_and_matches_its_example_only():
    for pat, reason, example in ng.ALLOWED_WARNINGS:
        assert len(reason) > 60, f"{pat}: the reason says where it comes from and why it is harmless"
        assert re.search(pat, example) and "warning" in example.lower()
        assert ng.unknown_warnings(example) == []
    # an entry names one warning, not warnings in general
    assert ng.unknown_warnings("Warning: something nobody has seen") == ["Warning: something nobody has seen"]


CLEAN = "Circuit: * a title\nNote: Simulation executed from .control section\nv(a) = 1.000000e+00\n"


def test_check_log_quotes_an_unknown_warning_and_passes_a_clean_log():
    ng.check_log(CLEAN, 0, "rundir")
    with pytest.raises(ToolError, match="WARNING: made-up model complaint"):
        ng.check_log("x = 1\nOSDI(debug) n.x1: WARNING: made-up model complaint\n", 0, "rundir")
    with pytest.raises(ToolError, match="bound"):
        ng.check_log("1 : condition met: stop  after 50\ntran simulation interrupted\n", 0, "rundir")
    with pytest.raises(ToolError):
        ng.check_log("Error: no such vector\n", 0, "rundir")


@pytest.mark.parametrize("rc", [1, 2, -9, -11])
def test_check_log_fails_a_non_zero_exit_with_a_clean_log(rc):
    """A clean log does not excuse an exit code: exit 1, 2 or killed by a signal (-9, -11) fails."""
    with pytest.raises(ToolError, match=f"exit {rc}"):
        ng.check_log(CLEAN, rc, "rundir")


@pytest.mark.parametrize("line", [
    'doAnalyses: TRAN:  Timestep too small; time = 8.98312e-22, timestep = 5.05893e-24: trouble with node "x"',
    "tran simulation(s) aborted",
    "tran simulation interrupted",
    "Error: incomplete or empty netlist",
    "ERROR: no such vector v(q)",
    "Fatal error: out of memory",
    "  Error on line 3 : r1 a 0 foo",
])
def test_check_log_fails_each_failure_line_with_exit_zero(line):
    """ngspice 45 exits 0 after a failed analysis in a .control block: each failure line alone, in a log
    that is clean otherwise and with exit code 0, fails the run and is quoted."""
    with pytest.raises(ToolError, match=re.escape(line.strip()[:30])):
        ng.check_log(CLEAN + line + "\n", 0, "rundir")
    assert ng.failed_lines(CLEAN + line + "\n") == [line]
    assert ng.failed_lines(CLEAN) == []


@pytest.mark.parametrize("body,match", [
    (f"printf '{CLEAN}'\nexit 1", "exit 1"),
    ("printf 'tran simulation(s) aborted\\n'\nexit 0", "aborted"),
    ("printf 'doAnalyses: TRAN:  Timestep too small; time = 1e-9\\n'\nexit 0", "Timestep too small"),
    ("kill -9 $$", "exit -9"),
])
def test_run_deck_fails_a_failing_simulator(tmp_path, tool_on_path, body, match):
    """run_deck through a stand-in ngspice that exits non-zero with a clean log, prints a failure line
    with exit 0, or is killed: each is a ToolError, never a result; the stand-in printing the clean log
    with exit 0 passes (the same path)."""
    tool_on_path("ngspice", f"printf '{CLEAN}'\nexit 0")
    assert ng.run_deck(DECK, tmp_path / "ok", "d").log == CLEAN
    tool_on_path("ngspice", body)
    with pytest.raises(ToolError, match=re.escape(match)):
        ng.run_deck(DECK, tmp_path / "bad", "d")


def test_run_deck_fails_a_hung_simulator(tmp_path, tool_on_path):
    """A simulator that does not end within the guard is a ToolError naming the hang (the guard set to
    1 s here against a stand-in that sleeps 30 s), not a Python traceback."""
    tool_on_path("ngspice", "exec sleep 30")
    with pytest.raises(ToolError, match="did not end within 1 s"):
        ng.run_deck(DECK, tmp_path / "hung", "d", timeout=1.0)


LOG_PRINT = "Circuit: x\nv(g) = 1.234500e+00\ni(vd) = -1.000000e-04\nreal(v(s1)) = 2.0e-01\n"


def test_print_values_reads_the_names_asked():
    assert ng.print_values(LOG_PRINT, ["v(g)", "I(VD)", "real(v(s1))"]) == {"v(g)": 1.2345, "i(vd)": -1e-4,
                                                                          "real(v(s1))": 0.2}


@pytest.mark.parametrize("log,match", [
    (LOG_PRINT.replace("v(g) = 1.234500e+00\n", ""), "v\\(g\\) 0 times"),
    (LOG_PRINT + "v(g) = 1.3\n", "v\\(g\\) 2 times"),
    (LOG_PRINT.replace("1.234500e+00", "nan"), "not a finite number"),
    (LOG_PRINT.replace("1.234500e+00", "inf"), "not a finite number"),
    (LOG_PRINT.replace("1.234500e+00", "1.2.3"), "not a number"),
    (LOG_PRINT.replace("1.234500e+00", ""), "not a number"),
    ("", "0 times"),
])
def test_print_values_refuses_a_missing_twice_or_garbled_value(log, match):
    """A value the figure needs that the log does not print, prints twice, or prints as something other
    than a finite number is an error (exit 2), never a default or a skip."""
    with pytest.raises(ng.WaveformError, match=match):
        ng.print_values(log, ["v(g)", "i(vd)", "real(v(s1))"])


def test_amp_benches_start_the_operating_point_in_gmin_stepping():
    assert ab.OP_OPTIONS.strip() == ".option noopiter"
    assert ab.OP_OPTIONS in ab.header(ab.Cond("mos_tt", 27.0, 3.3, model="ideal"))


@pytest.mark.spice
def test_a_run_past_its_point_bound_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ng, "MAX_POINTS", 50)
    deck = "* bound\nV1 a 0 PULSE(0 1 0 1n 1n 5u 10u)\nR1 a b 1k\nC1 b 0 1n\n.control\ntran 1n 20u 0 20n\n.endc\n.end\n"
    with pytest.raises(ToolError, match="bound of 50 output points"):
        ng.run_deck(deck, tmp_path / "b", "b")
    monkeypatch.setattr(ng, "MAX_POINTS", 100000)
    ng.run_deck(deck, tmp_path / "ok", "ok")


@pytest.mark.spice
def test_a_warning_ngspice_prints_fails_the_run_and_is_quoted(tmp_path):
    """A PWL going back in time (what the stretched clock once wrote) is a warning on the allow-list of no one."""
    deck = "* pwl\nV1 a 0 PWL(0 0 2u 1 1u 0)\nR1 a 0 1k\n.control\ntran 10n 3u\n.endc\n.end\n"
    with pytest.raises(ToolError, match="non-increasing PWL time points"):
        ng.run_deck(deck, tmp_path / "w", "w")


@pytest.mark.spice
def test_amp_operating_point_at_ff_cold_prints_no_warning(tmp_path):
    """The corner and temperature where the plain Newton solve used to drive the rppd terminals past the
    model's vmax: the bench's operating point now runs without a warning (run_deck fails on any), and
    every rppd terminal of the final operating point lies within the supply."""
    c = ab.Cond("mos_ff", -40.0, 3.6)
    deck = ab.header(c) + ".control\nop\nprint all\n.endc\n.end\n"
    log = ng.run_deck(deck, tmp_path / "op", "op").log
    assert "vmax" not in log
    names = [m.group(1) for m in re.finditer(r"^(v\([a-z0-9_.]+\)|[a-z0-9_.]+) = ", log, re.M)
             if "#" not in m.group(1)]
    v = ng.print_values(log, names)
    assert len(v) > 20 and max(abs(x) for x in v.values()) <= c.vdd + 1e-6


@pytest.mark.spice
def test_dc_sweep_at_ff_cold_ends_inside_the_supply_whatever_its_first_solve_printed(tmp_path, monkeypatch):
    """The one allowed warning: a DC sweep's first point starts with a plain Newton solve (no noopiter
    there) whose iterates pass the rppd vmax; the sweep itself, every point, stays within the supply."""
    monkeypatch.setenv("OLSWAPDAC_BUILD", str(tmp_path))
    c = ab.Cond("mos_ff", -40.0, 3.6)
    r = ab.psrr_dc(c)
    log = (tmp_path / "amp" / "psrr_dc" / c.tag / "psrr_dc.log").read_text()
    warn = [ln for ln in log.splitlines() if "warning" in ln.lower()]
    assert warn and all(re.search(ng.ALLOWED_WARNINGS[0][0], ln) for ln in warn)
    v = ng.read_run(tmp_path / "amp" / "psrr_dc" / c.tag, "psrr_dc", "psrrdc.txt", ["out"])["out"]
    assert len(v) == 21 and np.all((v > 0) & (v < c.vdd + 0.05)) and r["psrr_dc"] > 0


@pytest.mark.spice
def test_a_transient_that_gives_up_fails_the_run(tmp_path):
    """A node driven to infinity (a capacitor charged by a current growing with the square of its
    voltage): ngspice cuts the step until it gives up, prints "Timestep too small" and aborts the
    transient; run_deck fails and quotes that line."""
    deck = ("* blow-up\nB1 x 0 I = -v(x)*v(x)*1e9\nC1 x 0 1p\n.ic v(x)=1\n"
            ".control\ntran 1p 10n uic\n.endc\n.end\n")
    with pytest.raises(ToolError, match="Timestep too small"):
        ng.run_deck(deck, tmp_path / "t", "t")
