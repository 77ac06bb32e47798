"""The 4-way rotated divider stage, registered: its commands, layout cells,
sign-off plan and hand-analysis section (flow/registry.py)."""
from __future__ import annotations

from olswapdac.flow import cli_args, spec
from olswapdac.flow.registry import Block, Command

SEED = 7          # the stage's Monte Carlo seed, as in CI (tests/blocks/stage/test_stage_bench.py)
# Monte Carlo samples of each set. The short form is CI's (the stage's tests read these), so the open
# list's conditions are the same in both; the long form is `make signoff`'s, chosen to fit 60 min on
# 2 cores (benchmarks/bench_signoff_plan.py prints what each command costs):
SHORT_MC = 8      # typical and the extremes
SHORT_MC_MORE = 4  # the skewed corners and the ripple's cross pairs (CI's 60 minutes on 2 cores)
SHORT_MC_STRETCHED = 2  # each stretched agreement set (CI's agreement test runs 2 as well)
SHORT_MC_EXTRACTED = 2  # each set of the extracted agreement
# the specification's mc 40 at typical and the extremes: the datasheet's Monte Carlo figures (ratio error, ripple,
# transfer), the worst of 40 samples; the schematic agreement's nominal set is these same 40 samples (reused
# from their run folders, not simulated again), so it compares every one of them
LONG_MC = 40
# the skewed corners and the ripple's cross pairs look for a corner that moves a figure's systematic part;
# the mismatch spread there is the extremes' (the same devices and mismatch sections), whose tail the 40
# samples above take. 8 samples put the mean within 0.35 sigma and show the spread.
LONG_MC_MORE = 8
# the stretched agreement sets test the timing arithmetic (timing x element currents): a term the model
# lacks there is the same on every sample (issue 23: 2.5e-8 per 0.1 clock of stretch on every extracted
# sample), and it shows wherever a slot's figure is small enough; 8 samples x 3 outputs x 3 conditions per
# set, beside the 120 nominal samples, at about 16 core-s each
LONG_MC_STRETCHED = 8
# the extracted view (sim, then the agreement on the same nominal samples and its stretched sets): at
# typical 6 samples per set (nominal, stretch 1.02, stretch 1.1) at about 100 core-s each (24 took 2490
# core-s, 35 % of the whole sign-off, in its first run); what the layout adds is coupling, the same on
# every sample (issue 23's clock-edge term moved every stretched sample alike), not mismatch.
# docs/agreement_extracted.md holds mc 40 nominal and 6 per stretched set at typical (all passed).
LONG_MC_EXTRACTED = 6
# at the two extremes: 2 nominal samples (the datasheet figures, worst of 2, and their agreement) and 1 of
# each stretched set (the timing term, the same on every sample), 8 samples. An extracted sample took about
# 100 core-s at ss 3.0 V 85 C and 145..185 at ff 3.6 V -40 C (2 periods, at ca1f621), about 1060 core-s for
# the 8: with benchmarks/bench_signoff_plan.py's measure of the rest (5803 core-s at c7935c9) the plan
# comes to about 57 min on 2 cores; 2 per stretched set would pass 60
LONG_MC_EXTRACTED_EXTREMES = 2
LONG_MC_EXTRACTED_EXTREMES_STRETCHED = 1

VIEWS = ("schematic", "extracted")
PARTS = ("switch_matrix", "bias", "ring_counter", "filter_o2", "filter_o1a", "filter_o1b")   # checked alone


def _sim(p) -> None:
    cli_args.conditions(p)
    p.add_argument("--rotation", choices=("on", "off"), default="on")
    p.add_argument("--periods", type=cli_args.nonneg_int, default=0, help="rotation periods to average (0: default)")
    p.add_argument("--view", choices=VIEWS, default="schematic",
                   help="stage netlist: schematic, or the layout's Magic R+C extraction (built if missing)")
    p.add_argument("--fresh", action="store_true",
                   help="simulate every sample again (default: a run folder holding the same deck and kit is reused)")
    p.add_argument("--stretch", type=float, default=None,
                   help="phase 1 lasts this many clock periods (a deliberate timing asymmetry; default 1)")


def _agree(p) -> None:
    cli_args.conditions(p)
    p.add_argument("--view", choices=VIEWS, default="schematic")
    p.add_argument("--stretched-mc", type=cli_args.nonneg_int, default=None,
                   help="Monte Carlo samples of each stretched set (default: --mc; 0 as --mc 0: one run without mismatch)")
    p.add_argument("--fresh", action="store_true",
                   help="simulate every sample again (default: a run folder holding the same deck and kit is reused)")


def plan(short: bool) -> list[list[str]]:
    """The stage's commands in the sign-off, each count with its reason above."""
    mc = str(SHORT_MC if short else LONG_MC)
    mc_more = str(SHORT_MC_MORE if short else LONG_MC_MORE)
    mc_st = str(SHORT_MC_STRETCHED if short else LONG_MC_STRETCHED)
    mc_ext = str(SHORT_MC_EXTRACTED if short else LONG_MC_EXTRACTED)
    mc_ext_x = str(SHORT_MC_EXTRACTED if short else LONG_MC_EXTRACTED_EXTREMES)
    mc_ext_xs = str(SHORT_MC_EXTRACTED if short else LONG_MC_EXTRACTED_EXTREMES_STRETCHED)
    seed = ["--seed", str(SEED)]
    cond = spec.conditions("stage")
    runs = []
    for c in [cond["typical"], *cond["extremes"]]:
        runs.append(["sim", "stage", *cli_args.cond_args(c), "--mc", mc, *seed])
        # the nominal set is the sim's samples just run (same decks: reused); the stretched sets are new
        runs.append(["agree", "stage", "--view", "schematic", *cli_args.cond_args(c), "--mc", mc,
                     "--stretched-mc", mc_st, *seed])
    # the skewed corners at both extreme supply/temperature pairs, and the ripple's cross pairs
    for c in cond["skewed"] + cond["ripple_cross"]:
        runs.append(["sim", "stage", *cli_args.cond_args(c), "--mc", mc_more, *seed])
    typ = cond["typical"]
    # rotation off: its ratio error and transfer are reported, not held
    runs.append(["sim", "stage", "--rotation", "off", *cli_args.cond_args(typ), "--mc", mc_more, *seed])
    # the 14-bit INL from the stage samples just run at typical (stage 1 measured, lower stages scaled)
    runs.append(["inl", "--stages", "5", "--passive", "4", "--dem", "on", "--weights", "schematic",
                 *cli_args.cond_args(typ), "--stage-seed", str(SEED), "--stage-mc", mc, "--mc", "50" if short else "200",
                 "--seed", "1"])
    runs.append(["layout", "stage"])
    # the layout's extraction at typical and the extremes: its datasheet figures, then the agreement on
    # the same nominal samples (reused) and its stretched sets
    for c, n, ns in [(cond["typical"], mc_ext, mc_ext)] + [(x, mc_ext_x, mc_ext_xs) for x in cond["extremes"]]:
        runs.append(["sim", "stage", "--view", "extracted", *cli_args.cond_args(c), "--mc", n, *seed])
        runs.append(["agree", "stage", "--view", "extracted", *cli_args.cond_args(c), "--mc", n,
                     "--stretched-mc", ns, *seed])
    return runs


BLOCK = Block(
    name="stage",
    order=10,
    commands=(
        Command(("sim", "stage"), "one 4-way rotated divider stage, transient over whole rotation periods",
                ".bench:main", _sim),
        Command(("agree", "stage"), "compare the behavioural model with the transistor view, sample by sample",
                "olswapdac.model.agree:main", _agree),
    ),
    layout={"stage": ".layout:build", "stage_mirror_quad": ".layout:build_mirror_quad",
            **{f"stage_{p}": (".layout:build_part", {"part": p}) for p in PARTS}},
    signoff=plan,
    hand=".sizing:report",
)
