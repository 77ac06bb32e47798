"""Post-layout view of the divider stage: the stage bench on the Magic R+C extraction of the layout.

Short form (CI): typical and the two extremes of the stage datasheet (stage/spec.yaml), mc 2 seed 7,
one rotation period, extracted view, held against the datasheet and the open list; at each condition the
model's agreement with those extracted samples and with one sample (sample 0) of each stretched set
(phase 1 lasting 1.02 and 1.1 clock periods), judged as `olswapdac agree stage --view extracted` judges
(agree.report). Every sample runs in one process pool. The schematic beside the extracted view at mc 4
is @slow (python -m olswapdac.blocks.stage.postlayout).
"""

import pytest

from olswapdac.blocks.stage import bench, block as stage_block, postlayout
from olswapdac.flow import open_figures, spec
from olswapdac.model import agree
from olswapdac.tools import spice
from olswapdac.tools.ngspice import parallel_map

pytestmark = [pytest.mark.spice, pytest.mark.layout]

CONDS = postlayout.conditions()          # typical, then the extremes
TYP = CONDS[0]
IDS = [c[0].replace("mos_", "") for c in CONDS]
SEED = stage_block.SEED
MC = stage_block.SHORT_MC_EXTRACTED      # nominal samples per condition (the sign-off's short form)
MC_STRETCHED = 1                         # samples of each stretched set per condition
PERIODS = 1
STRETCHES = [f"stretch {s:g}" for s in agree.STRETCHES]


def test_conditions_are_the_datasheets_typical_and_extremes():
    c = spec.conditions("stage")
    assert CONDS == [(d["corner"], float(d["vdd"]), float(d["temp"])) for d in (c["typical"], *c["extremes"])]
    assert len(CONDS) == 3 and len(set(CONDS)) == 3


def test_pin_order_checked_against_schematic():
    good = spice.subckt_pins(bench.stage_netlist(), "stage")
    assert good == ["iin", "o2", "o1a", "o1b", "clk", "rst", "vdd", "vss"]
    swapped = ".subckt stage iin o2 o1b o1a clk rst vdd vss\n.ends\n"
    assert spice.subckt_pins(swapped, "stage") != good
    with pytest.raises(ValueError):
        spice.subckt_pins("* nothing here\n", "stage")


def plan() -> tuple[list, list]:
    """The extracted jobs: the post-layout plan's nominal samples at every condition, and the first
    MC_STRETCHED of them again with phase 1 stretched; keys (condition, set)."""
    items, keys = postlayout.plan(MC, SEED, PERIODS, CONDS, ("extracted",), label="_citest")
    keys = [(cond, "nominal") for _, cond in keys]
    for job, (cond, _) in list(zip(items, keys)):
        if job["sample"] < MC_STRETCHED:
            for st, label in zip(agree.STRETCHES, STRETCHES):
                items.append({**job, "stretch": st})
                keys.append((cond, label))
    return items, keys


def test_plan_runs_every_set_at_every_condition():
    items, keys = plan()
    assert all(j["view"] == "extracted" and j["periods"] == PERIODS and j["seed"] == SEED for j in items)
    for cond in CONDS:
        mine = [j for j, k in zip(items, keys) if k[0] == cond]
        assert all((j["corner"], j["vdd"], j["temp"]) == cond for j in mine)
        assert sorted((j.get("stretch") or 1.0, j["sample"]) for j in mine) == sorted(
            [(1.0, i) for i in range(MC)] + [(s, i) for s in agree.STRETCHES for i in range(MC_STRETCHED)])
    assert len({str(bench.job_dir(j)) for j in items}) == len(items)      # one run folder per job


@pytest.fixture(scope="module")
def short():
    bench.extracted_stage()          # build the extraction once, before the workers start
    items, keys = plan()
    res = parallel_map(bench.run_one, items, workers=2, progress="post-layout stage, short form")
    out = {}
    for (cond, label), m in zip(keys, res):
        out.setdefault(cond, {}).setdefault(label, []).append(m)
    # read right after the runs: the connectivity of the netlist that was simulated
    return out, postlayout.dangling_nodes(bench.extracted_netlist().read_text())


def _nominal(short) -> dict:
    """{("extracted", cond): samples} as postlayout.measure returns them, for its verdicts."""
    return {("extracted", cond): sets["nominal"] for cond, sets in short[0].items()}


@pytest.mark.parametrize("cond", CONDS, ids=IDS)
def test_extracted_figures_measured(short, cond):
    ms = short[0][cond]["nominal"]
    assert len(ms) == MC
    for m in ms:
        assert (m.corner, m.vdd, m.temp) == cond
        assert m.extra["view"] == "extracted"
        assert m.extra["pex_netlist"].endswith("stage_pex_rc.spice")
        assert all(v == v for v in m.ratio_error.values()) and all(v > 0 for v in m.ripple_pp.values())
        assert set(m.extra["pex_probes"]) >= {"g0", "g1", "g2", "g3", "n2"}
    assert ms[0].ratio_error != ms[1].ratio_error, "mismatch Monte Carlo acts on the extracted devices"
    for label in STRETCHES:
        st = short[0][cond][label]
        assert len(st) == MC_STRETCHED and all(m.extra["view"] == "extracted" for m in st)


def test_extraction_has_no_open_ends(short):
    # the 9 open rppd ends of issue 7 (device cells rewritten at magscale 1) must not come back
    assert not short[1], f"Magic extraction has open ends {short[1]}"


@pytest.mark.parametrize("cond", CONDS, ids=IDS)
def test_extracted_held_against_limits(short, cond):
    ms = short[0][cond]["nominal"]
    cs = bench.checks(ms)
    assert {c.rid for c in cs} == {"ratio_error_rotated", "ripple_msb", "transfer_error"}
    assert all(c.cond["view"] == "extracted" and (c.cond["corner"], c.cond["vdd"], c.cond["temp"]) == cond
               for c in cs)
    open_figures.hold(cs)


def test_extracted_verdict_over_the_three_conditions(short):
    """The post-layout report's verdict (postlayout.extracted_ok) on the three conditions at once: the same
    as each condition's hold above (its cases with one condition past a limit:
    tests/blocks/stage/test_stage_bench_edges.py)."""
    res = _nominal(short)
    assert {c for _, c in res} == set(CONDS)
    assert postlayout.extracted_ok(res)


@pytest.mark.slow
def test_three_conditions_schematic_and_extracted(tmp_path):
    res = postlayout.measure(mc=4, seed=SEED, periods=1, label="_citest")
    txt = postlayout.report(res, 4, SEED, 1, 0.0)
    (tmp_path / "postlayout_stage.md").write_text(txt)
    print(txt)
    held = [c for v, cond, cs in postlayout.checks(res) for c in cs]
    assert len([c for c in held if c.cond["view"] == "extracted"]) == 9
    assert not postlayout.dangling_nodes(bench.extracted_netlist().read_text())
    open_figures.hold(held)


@pytest.mark.parametrize("cond", CONDS, ids=IDS)
def test_extracted_agrees_with_the_model(short, cond):
    """Issue 6 on the layout, short form, at typical and both extremes: each extracted sample's ratio
    errors and ripple against the model fed with that transient's inputs (finger currents and gate
    capacitances summed per switch, the slot nets' wiring coupling from the extracted C) within the
    specification's 20 %, nominal and stretched sets, by the verdict of `olswapdac agree stage --view
    extracted` (agree.report: the worst resolved comparison of all sets, held against the row)."""
    sets = short[0][cond]
    assert list(sets) == ["nominal", *STRETCHES]
    ev = agree.evaluate(sets)
    for m in sets["nominal"]:
        assert m.extra["pex_couple"]["o2"]["c0"] > 0      # the wiring coupling was read from the netlist
        rel = [r["rel"] for r in ev["rows"] if r["set"] == "nominal" and r["sample"] == m.sample
               and r["rel"] is not None]
        assert len(rel) == 6, "every nominal comparison is resolved"
    for label in STRETCHES:
        assert any(r["rel"] is not None for r in ev["rows"] if r["set"] == label), f"nothing resolved in {label}"
    c, v, t = cond
    cd = dict(corner=c, vdd=v, temp=t, view="extracted", mc=MC, seed=SEED, rc=spec.rc_tag("stage", c))
    n = len(spec.LOG)
    text = (f"extracted, {c} {v:g} V {t:g} C, nominal {MC} and {MC_STRETCHED} per stretched set, seed {SEED}, "
            f"{PERIODS} period")
    assert agree.report(ev, text, cd) == 0
    got = [x for x in spec.LOG[n:] if (x.block, x.rid) == ("stage", "agreement")]
    assert len(got) == 1 and got[0].passed is True
    assert (got[0].cond["view"], got[0].cond["corner"], got[0].cond["vdd"], got[0].cond["temp"]) == ("extracted", c, v, t)
