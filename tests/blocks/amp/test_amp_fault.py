"""What the amplifier's planted faults are held against, without a fault: the design's own settling and
phase margin, its command's exit code, a bench command that offers no fault, and the Miller-capacitance
sweep (diagnostics/miller_cap_sweep.py) that shows where the settling row starts to catch a shrunk
Miller capacitor. The faults themselves are patches applied to a copy of the project
(tests/faults/amp/*.patch, tests/faults/test_amp_faults.py)."""
from __future__ import annotations

import pytest

from olswapdac.blocks.amp import bench, sizing
from olswapdac.cli import build_parser, main as cli
from olswapdac.flow import open_figures, spec


@pytest.mark.spice
def test_unfaulted_settles_and_its_phase_margin_is_held():
    """Without a fault: settling passes at typical; the phase margin passes or is a listed miss."""
    lg = {ch.rid: ch for ch in bench.measure(bench.TYPICAL, "loopgain", plot=False)}
    st = {ch.rid: ch for ch in bench.measure(bench.TYPICAL, "settle", plot=False)}
    assert st["settling"].status == "pass", st["settling"].line()
    open_figures.hold([lg["phase_margin"], st["settling"]])


@pytest.mark.spice
def test_cli_exit_code_of_the_design():
    """The design at typical: every miss of the loop gain is listed, exit 0 (a patched copy's exit codes:
    tests/faults/test_amp_faults.py)."""
    assert cli(["amp", "bench", "loopgain"]) == 0


def test_bench_offers_no_fault(capsys):
    """`olswapdac amp bench --help` offers no --fault, and the option is refused; the datasheet holds no
    faults section and the sizing no fault names."""
    with pytest.raises(SystemExit) as e:
        build_parser().parse_args(["amp", "bench", "--help"])
    assert e.value.code == 0
    out = capsys.readouterr().out
    assert "--corner" in out and "--fault" not in out, out
    with pytest.raises(SystemExit):
        build_parser().parse_args(["amp", "bench", "settle", "--fault", "comp_half"])
    assert "faults" not in spec.load("amp")
    assert not hasattr(sizing, "FAULTS") and not hasattr(sizing, "comp_scale")


def test_miller_variant_refuses_a_factor_out_of_range():
    """The sweep's design variants: k = 1 is the design itself, others a view of their own; a factor
    outside 0 < k <= 4 is refused."""
    from olswapdac.blocks.amp.diagnostics import miller_cap_sweep as compsweep
    assert compsweep.variant(bench.TYPICAL, 1.0) == bench.TYPICAL
    v = compsweep.variant(bench.TYPICAL, 0.5)
    assert v.model == "miller_x0.5" and v.view == "miller_x0.5" and v.tag != bench.TYPICAL.tag
    assert "amp_classab" in bench.dut_lines(v) and bench.dut_lines(v) != bench.dut_lines(bench.TYPICAL)
    for k in (0.0, -0.5, 4.5):
        with pytest.raises(ValueError):
            compsweep.variant(bench.TYPICAL, k)


def test_hand_bound_of_the_settling_row():
    """The standard two-pole figures: zeta 0.5 -> 51.8 deg, zeta 0.6 -> 59.2 deg; and the damping that
    just takes 1 us to 0.024 % at 50 MHz: ln(1/2.4e-4) / (1 us 2 pi 50 MHz) = 0.0265."""
    from olswapdac.blocks.amp.diagnostics import miller_cap_sweep as compsweep
    assert compsweep.pm_of_zeta(0.5) == pytest.approx(51.83, abs=0.05)
    assert compsweep.pm_of_zeta(0.6) == pytest.approx(59.19, abs=0.05)
    assert compsweep.zeta_max(50e6) == pytest.approx(0.02655, rel=1e-3)


@pytest.mark.spice
def test_settling_row_catches_the_miller_capacitor_only_near_the_stability_edge():
    """The sweep's two last points: at k = 0.15 (PM a few degrees, still above the hand bound) the loop
    rings for several hundred ns but settles inside 1 us; at k = 0.1 it oscillates and settling fails."""
    from olswapdac.blocks.amp.diagnostics import miller_cap_sweep as compsweep
    r15, r10 = compsweep.sweep(bench.TYPICAL, (0.15, 0.1))
    bound = compsweep.pm_of_zeta(compsweep.zeta_max(r15["gbw"]))
    assert bound < r15["pm"] < 15, r15
    assert 2 * 131e-9 < r15["settling"] < spec.limit("amp", "settling") and r15["st_ok"], r15
    assert r10["pm"] < bound and not r10["pm_ok"] and not r10["st_ok"], r10
    assert (r15["st_status"], r10["pm_status"], r10["st_status"]) == ("pass", "fail", "fail"), (r15, r10)
