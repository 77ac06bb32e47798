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


def test_check_log_quotes_an_unknown_warning_and_passes_a_clean_log():
    ng.check_log("Note: Simulation executed from .control section\n", 0, "rundir")
    with pytest.raises(ToolError, match="WARNING: made-up model complaint"):
        ng.check_log("x = 1\nOSDI(debug) n.x1: WARNING: made-up model complaint\n", 0, "rundir")
    with pytest.raises(ToolError, match="bound"):
        ng.check_log("1 : condition met: stop  after 50\ntran simulation interrupted\n", 0, "rundir")
    with pytest.raises(ToolError):
        ng.check_log("Error: no such vector\n", 0, "rundir")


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
    v = {k: x for k, x in ng.print_values(log).items() if re.fullmatch(r"(v\()?[a-z0-9_.]+\)?", k)
         and "#" not in k}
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
