"""Planted faults of the amplifier, as decided in amp/spec.yaml `faults:` (fault -> the checks that must
catch it, its conditions, the reason): comp_half (both Miller capacitors halved, the specification's fault)
must fail the phase margin (the worst over the output range) and settling at every loop-gain condition:
the phase margin catches it, settling does not, and each settling case stays in as a listed miss on the
open list; comp_open (both Miller branches removed) is a further case that settling catches. Both are CLI
choices (olswapdac amp bench <bench> --fault comp_half|comp_open)."""
from __future__ import annotations

import numpy as np
import pytest

from olswapdac.blocks.amp import bench, sizing
from olswapdac.cli import build_parser, main as cli
from olswapdac.flow import open_figures, spec

pytestmark = [pytest.mark.spice]

FAULTS = spec.load("amp")["faults"]
OPEN = bench.Cond(fault="comp_open")


def _bench_of(rid: str) -> str:
    """The bench that measures a datasheet row ('olswapdac amp bench settle' -> 'settle')."""
    return spec.row("amp", rid)["bench"].split()[-1]


def _cond(d: dict, fault: str = "none") -> bench.Cond:
    return bench.Cond(d["corner"], float(d["temp"]), float(d["vdd"]), fault=fault)


CASES = [(name, rid, _cond(d, name)) for name, f in FAULTS.items() for rid in f["checks"] for d in f["conditions"]]


@pytest.fixture(scope="module")
def fault_checks():
    """Every (fault, condition) of spec.yaml's faults, the bench of its named check, one parallel map."""
    items = list(dict.fromkeys((c, _bench_of(rid)) for _, rid, c in CASES))
    res = bench.measure_many(items, progress="amp faults")
    return {(c, ch.rid): ch for (c, _), checks in zip(items, res) for ch in checks}


def test_faults_are_decided_in_the_datasheet():
    """spec.yaml names, for every planted fault of the amplifier, its datasheet rows, its conditions and a
    reason; comp_half is held by the phase margin and settling at every loop-gain condition (the
    specification's fault), comp_open by settling; every fault is a CLI choice."""
    assert set(FAULTS) == set(sizing.FAULTS) - {"none"}
    ids = {r["id"] for r in spec.load("amp")["rows"]}
    for name, f in FAULTS.items():
        assert f["checks"] and set(f["checks"]) <= ids, (name, f["checks"])
        assert f["conditions"], name
        assert len(" ".join(f["reason"].split())) > 200, name
    assert FAULTS["comp_half"]["checks"] == ["phase_margin", "settling"]
    assert [_cond(d) for d in FAULTS["comp_half"]["conditions"]] == list(bench.LOOPGAIN_CONDS)
    assert FAULTS["comp_open"]["checks"] == ["settling"]
    for name in FAULTS:
        assert build_parser().parse_args(["amp", "bench", "all", "--fault", name]).fault == name


@pytest.mark.parametrize("fault,rid,cond", CASES, ids=[f"{n}-{r}-{c.tag}" for n, r, c in CASES])
def test_planted_fault_fails_its_check(fault_checks, fault, rid, cond):
    """Each listed fault fails each of its checks at each listed condition, and the open list never
    excuses a caught fault; a check that the fault does not fail must be a listed miss (an entry that
    names the fault, with its figure), which does not fail CI: comp_half's settling."""
    ch = fault_checks[(cond, rid)]
    print(ch.line())
    assert ch.cond["fault"] == fault, ch.cond
    if open_figures.fault_caught(ch):
        assert ch.passed is False and ch.status == "fail", ch.line()
    else:
        print(f"listed miss: {fault} is not caught by {rid} at {cond.tag}: "
              + "; ".join(e.measured for e in ch.open_entries()))
        assert ch.status == "open", ch.line()


def test_only_comp_half_settling_escapes():
    """The one listed escape is the specification's comp_half on settling; the phase margin and
    comp_open are caught (a listed escape on them would hide a broken check)."""
    esc = {(e.fault, e.row) for e in open_figures.misses() if e.fault != "none"}
    assert esc == {("comp_half", "settling")}, esc


def test_comp_half_lowers_the_phase_margin_at_every_loopgain_condition():
    """The fault moves the figure, not only the verdict: without it, the phase margin misses at some
    conditions too (listed), so compare the two. At code 0, where the unfaulted loop has
    its most margin, halving Cc costs 15.8..23.7 deg (seen); at every point it costs something."""
    res = bench.loop_points(list(bench.LOOPGAIN_CONDS) +
                            [bench.replace(c, fault="comp_half") for c in bench.LOOPGAIN_CONDS])
    for c in bench.LOOPGAIN_CONDS:
        h = bench.replace(c, fault="comp_half")
        drops = {i: res[(c, i)]["pm"] - res[(h, i)]["pm"] for i in bench.LOOP_CURRENTS}
        print(c.tag, ", ".join(f"{bench.ma(i)}: -{d:.1f} deg" for i, d in drops.items()))
        assert drops[0.0] > 10.0, (c.tag, drops)
        assert all(d > 0.5 for d in drops.values()), (c.tag, drops)


def test_unfaulted_settles_and_its_phase_margin_is_held():
    """Without a fault: settling passes at typical; the phase margin passes or is a listed miss."""
    lg = {ch.rid: ch for ch in bench.measure(bench.TYPICAL, "loopgain", plot=False)}
    st = {ch.rid: ch for ch in bench.measure(bench.TYPICAL, "settle", plot=False)}
    assert st["settling"].status == "pass", st["settling"].line()
    open_figures.hold([lg["phase_margin"], st["settling"]])


def test_cli_exit_code_follows_the_fault():
    """Unfaulted: every miss listed, exit 0; a planted fault fails its check, exit 1."""
    assert cli(["amp", "bench", "loopgain"]) == 0
    assert cli(["amp", "bench", "loopgain", "--fault", "comp_half"]) == 1
    assert cli(["amp", "bench", "settle", "--fault", "comp_open"]) == 1


def test_comp_open_fails_settling():
    """The settling row's own planted fault: without the Miller branches the loop has negative phase
    margin and oscillates; the output never enters the 0.024 % band (seen: rail-to-rail-scale
    ringing, 1.6 V peak-to-peak, at 1.6..2.2 us at typical)."""
    r = bench.settle(OPEN, plot=False)
    st = spec.check("amp", "settling", r["settling"], cond=OPEN.cond())
    assert st.passed is False and st.status == "fail", st.line()
    t, v = r["t"], r["v"]
    late = (t > 1.6e-6) & (t < 2.19e-6)
    assert np.ptp(v[late]) > 0.1, np.ptp(v[late])      # still oscillating 1.4 us after the step


def test_comp_open_fails_phase_margin():
    lg = {ch.rid: ch for ch in bench.measure(OPEN, "loopgain", plot=False)}
    assert lg["phase_margin"].passed is False, lg["phase_margin"].line()
    assert lg["phase_margin"].value < 0, lg["phase_margin"].line()


def test_unknown_fault_name_is_refused():
    with pytest.raises(ValueError):
        bench.subckt("comp_typo")


def test_hand_bound_of_the_settling_row():
    """The standard two-pole figures: zeta 0.5 -> 51.8 deg, zeta 0.6 -> 59.2 deg; and the damping that
    just takes 1 us to 0.024 % at 50 MHz: ln(1/2.4e-4) / (1 us 2 pi 50 MHz) = 0.0265."""
    from olswapdac.blocks.amp.diagnostics import miller_cap_sweep as compsweep
    assert compsweep.pm_of_zeta(0.5) == pytest.approx(51.83, abs=0.05)
    assert compsweep.pm_of_zeta(0.6) == pytest.approx(59.19, abs=0.05)
    assert compsweep.zeta_max(50e6) == pytest.approx(0.02655, rel=1e-3)


def test_settling_row_catches_the_miller_capacitor_only_near_the_stability_edge():
    """The sweep's two last points: at k = 0.15 (PM a few degrees, still above the hand bound) the loop
    rings for several hundred ns but settles inside 1 us; at k = 0.1 it oscillates and settling fails."""
    from olswapdac.blocks.amp.diagnostics import miller_cap_sweep as compsweep
    r15, r10 = compsweep.sweep(bench.TYPICAL, (0.15, 0.1))
    bound = compsweep.pm_of_zeta(compsweep.zeta_max(r15["gbw"]))
    assert bound < r15["pm"] < 15, r15
    assert 2 * 131e-9 < r15["settling"] < spec.limit("amp", "settling") and r15["st_ok"], r15
    assert r10["pm"] < bound and not r10["pm_ok"] and not r10["st_ok"], r10
