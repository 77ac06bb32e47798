"""The sign-off plan's pricing (benchmarks/bench_signoff_plan.py) on made-up unit costs: what each command
simulates, the nominal agreement sets reused from the sims, and the old plan's count."""
import importlib.util
from pathlib import Path

import pytest

from olswapdac.blocks.stage import block as stage_block
from olswapdac.flow import signoff

_spec = importlib.util.spec_from_file_location("bench_signoff_plan",
                                               Path(__file__).resolve().parents[2] / "benchmarks" / "bench_signoff_plan.py")
bp = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bp)

U = {("stage", "mos_tt"): 1.0, ("stage", "mos_ss"): 1.0, ("stage", "mos_ff"): 1.0, ("stage", "off"): 1.0,
     ("stage", "extracted"): 10.0, ("layout", "stage"): 0.0, ("layout", "amp"): 0.0, ("amp", "all"): 0.0,
     ("amp", "loopgain"): 0.0}


def _by(plan, **kw):
    return {cmd: (n, c) for cmd, n, c in bp.price(plan, U, **kw)}


def test_new_plan_reuses_the_nominal_samples_and_counts_its_sets():
    new = _by(signoff.plan(short=False))
    ag = [(cmd, n) for cmd, (n, _) in new.items() if cmd.startswith("agree stage --view schematic")]
    assert len(ag) == 3 and all(n == 2 * stage_block.LONG_MC_STRETCHED for _, n in ag)      # stretch 1.02, 1.1
    # the extracted view at typical and both extremes: the sim's samples, then the agreement's stretched
    # sets only (its nominal set is the sim's, reused)
    x, xx = stage_block.LONG_MC_EXTRACTED, stage_block.LONG_MC_EXTRACTED_EXTREMES
    xs = stage_block.LONG_MC_EXTRACTED_EXTREMES_STRETCHED
    ext_sim = [(cmd.split("--corner ")[1].split()[0], n, c) for cmd, (n, c) in new.items()
               if cmd.startswith("sim stage --view extracted")]
    assert ext_sim == [("mos_tt", x, 10.0 * x), ("mos_ss", xx, 10.0 * xx), ("mos_ff", xx, 10.0 * xx)]
    ext_ag = [(cmd.split("--corner ")[1].split()[0], n, c) for cmd, (n, c) in new.items()
              if cmd.startswith("agree stage --view extracted")]
    assert ext_ag == [("mos_tt", 2 * x, 20.0 * x), ("mos_ss", 2 * xs, 20.0 * xs), ("mos_ff", 2 * xs, 20.0 * xs)]
    sims = [n for cmd, (n, _) in new.items() if cmd.startswith("sim stage") and "--view extracted" not in cmd]
    assert sorted(sims) == sorted([40] * 3 + [stage_block.LONG_MC_MORE] * 9)


def test_an_agreement_after_no_sim_of_its_view_simulates_its_nominal_set():
    """The reuse needs a sim of the same condition and view: an extracted agreement after only the
    schematic sim of its condition, or at another condition, simulates its nominal set too."""
    sim = ["sim", "stage", "--corner", "mos_ss", "--vdd", "3.0", "--temp", "85", "--mc", "2", "--seed", "7"]
    ag = ["agree", "stage", "--view", "extracted", "--corner", "mos_ss", "--vdd", "3.0", "--temp", "85",
          "--mc", "2", "--stretched-mc", "2", "--seed", "7"]
    assert _by([sim, ag])[" ".join(ag)] == (6, 60.0)
    assert _by([sim[:2] + ["--view", "extracted"] + sim[2:], ag])[" ".join(ag)] == (4, 40.0)
    other = [a if a != "85" else "84" for a in sim[:2] + ["--view", "extracted"] + sim[2:]]
    assert _by([other, ag])[" ".join(ag)] == (6, 60.0)


def test_old_plan_simulated_every_set_again():
    old = _by(bp.old_plan(), schematic_sets=3)     # stretch 1.02, 1.1 and the planted stretch_widen set
    ag = [n for cmd, (n, _) in old.items() if cmd.startswith("agree stage --view schematic")]
    assert ag == [160, 160, 160]
    assert [n for cmd, (n, _) in old.items() if "--view extracted" in cmd] == [120]
    tn = sum(c for _, c in _by(signoff.plan(short=False)).values())
    to = sum(c for _, c in old.values())
    assert to == pytest.approx(3 * 40 + 3 * 160 + 9 * 40 + 1200)
    assert tn == pytest.approx(3 * 40 + 3 * 2 * stage_block.LONG_MC_STRETCHED + 8 * stage_block.LONG_MC_MORE
                               + stage_block.LONG_MC_MORE + 3 * 10 * stage_block.LONG_MC_EXTRACTED
                               + 2 * 10 * (stage_block.LONG_MC_EXTRACTED_EXTREMES
                                           + 2 * stage_block.LONG_MC_EXTRACTED_EXTREMES_STRETCHED))
