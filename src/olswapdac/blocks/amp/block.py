"""The rail-to-rail class-AB I-to-V amplifier, registered: its bench command, layout, sign-off plan and
hand-analysis section (flow/registry.py)."""
from __future__ import annotations

from olswapdac.flow import cli_args, spec
from olswapdac.flow.registry import Block, Command

BENCHES = ("loopgain", "settle", "fft", "psrr", "noise", "swing")


def _bench(p) -> None:
    p.add_argument("bench", choices=(*BENCHES, "all"))
    cli_args.conditions(p)


def plan(short: bool) -> list[list[str]]:
    """Every bench at typical, the extremes and the skewed corners; the loop gain at its cross pairs;
    the layout. The same in the short form (the benches take seconds)."""
    cond = spec.conditions("amp")
    runs = [["amp", "bench", "all", *cli_args.cond_args(c)]
            for c in [cond["typical"], *cond["extremes"], *cond["skewed"]]]
    runs += [["amp", "bench", "loopgain", *cli_args.cond_args(c)] for c in cond["loopgain_cross"]]
    runs.append(["layout", "amp"])
    return runs


BLOCK = Block(
    name="amp",
    order=20,
    commands=(Command(("amp", "bench"), "the amplifier's benches at one condition", ".bench:main", _bench),),
    layout={"amp": ".layout:build"},
    signoff=plan,
    hand=".sizing:report",
)
