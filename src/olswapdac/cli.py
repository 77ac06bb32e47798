"""The one command-line entry: olswapdac <command> ...

The project's own commands (spec, hand, inl, layout, signoff) and every command a block registers
(flow/registry.py: `sim stage`, `agree stage`, `amp bench` ...); each names the function that does its
work as "module:function".
"""
from __future__ import annotations

import argparse
import sys

from olswapdac.flow import cli_args, registry
from olswapdac.pdk import MOS_CORNERS
from olswapdac.tools.errors import ToolError

# help of the command groups that blocks' commands share
GROUPS = {"sim": "transistor-level simulation",
          "agree": "compare the behavioural model with the transistor view, sample by sample"}


def _project_commands(sub) -> None:
    sp = sub.add_parser("spec", help="print the datasheets: each row's limit, the specification's figure")
    sp.set_defaults(target="olswapdac.flow.spec_cmd:main")

    hp = sub.add_parser("hand", help="write docs/hand_analysis.md from the sizing code")
    hp.set_defaults(target="olswapdac.flow.hand:main")

    inl = sub.add_parser("inl", help="14-bit INL/DNL from stage weights in the behavioural loop")
    inl.add_argument("--stages", type=int, default=5, choices=range(1, 7), metavar="N")
    inl.add_argument("--passive", type=int, default=4, choices=range(1, 7), metavar="B")
    inl.add_argument("--dem", choices=("on", "off"), default="on")
    inl.add_argument("--mc", type=cli_args.nonneg_int, default=0)
    inl.add_argument("--seed", type=cli_args.nonneg_int, default=1)
    inl.add_argument("--weights", choices=("model", "schematic", "extracted"), default="model",
                     help="model: every stage from the sizing code; schematic|extracted: stage 1 from the stage "
                          "bench's samples in build/stage (element currents, timing, transfer), lower stages scaled")
    inl.add_argument("--corner", default="mos_tt", choices=MOS_CORNERS,
                     help="condition of the measured stage samples (schematic|extracted weights)")
    inl.add_argument("--vdd", type=cli_args.vdd, default=3.3)
    inl.add_argument("--temp", type=cli_args.temp, default=27.0)
    inl.add_argument("--stage-seed", type=cli_args.nonneg_int, default=None,
                     help="only the measured stage samples of this Monte Carlo seed")
    inl.add_argument("--stage-mc", type=cli_args.nonneg_int, default=None,
                     help="only the measured stage samples 0..N-1 (with --stage-seed: the samples one run made)")
    inl.set_defaults(target="olswapdac.model.inl:main")

    cells = [b.name for b in registry.blocks() if b.name in b.layout]
    faults = sorted({f for b in registry.blocks() for f in b.layout_faults})
    lay = sub.add_parser("layout", help="generate the layout (Magic Tcl), run DRC, LVS and extraction")
    lay.add_argument("block", choices=cells)
    lay.add_argument("--fault", choices=("none", *faults), default="none",
                     help="planted layout fault (tests only; each block takes its own)")
    lay.set_defaults(target="olswapdac.flow.layout:main")

    so = sub.add_parser("signoff", help="everything that exists: benches at typical and extremes, layout checks")
    so.add_argument("--short", action="store_true", help="short forms (as in CI)")
    so.set_defaults(target="olswapdac.flow.signoff:main")


def _block_commands(sub) -> None:
    groups: dict[tuple[str, ...], argparse._SubParsersAction] = {(): sub}
    for b in registry.blocks():
        for c in b.commands:
            for k in range(1, len(c.path)):
                if c.path[:k] not in groups:
                    g = groups[c.path[:k - 1]].add_parser(c.path[k - 1], help=GROUPS.get(c.path[k - 1],
                                                                                         f"{b.name} commands"))
                    groups[c.path[:k]] = g.add_subparsers(dest="what" if k == 1 else f"what{k}", required=True)
            p = groups[c.path[:-1]].add_parser(c.path[-1], help=c.help)
            if c.configure:
                c.configure(p)
            p.set_defaults(target=c.target, block=b.name)


def build_parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="olswapdac", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    _project_commands(sub)
    _block_commands(sub)
    return ap


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    fn = registry.get(args.block).resolve(args.target) if args.target.startswith(".") else \
        registry.resolve(args.target)
    try:
        return int(fn(args) or 0)
    except ToolError as e:
        print(f"olswapdac: {e}", file=sys.stderr)
        return 3
    except ValueError as e:
        print(f"olswapdac: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
