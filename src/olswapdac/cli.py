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
    lay = sub.add_parser("layout", help="generate the layout (Magic Tcl), run DRC, LVS and extraction")
    lay.add_argument("block", choices=cells)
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
    ap.add_argument("--checks", metavar="FILE", default=None,
                    help="also write every datasheet check the command made (row, value, verdict, condition) "
                         "to FILE as JSON")
    sub = ap.add_subparsers(dest="cmd", required=True)
    _project_commands(sub)
    _block_commands(sub)
    return ap


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    fn = registry.get(args.block).resolve(args.target) if args.target.startswith(".") else \
        registry.resolve(args.target)
    try:
        rc = int(fn(args) or 0)
    except ToolError as e:
        print(f"olswapdac: {e}", file=sys.stderr)
        return 3
    except ValueError as e:
        print(f"olswapdac: {e}", file=sys.stderr)
        return 2
    if args.checks:
        write_checks(args.checks, rc)
    return rc


def write_checks(path: str, rc: int) -> None:
    """The checks this process made (flow/spec.py's LOG), each with its verdict as the command printed it
    and its condition as data, with the command's exit code and the package that made them."""
    import json
    from pathlib import Path

    import olswapdac
    from olswapdac.flow import spec
    rows = [dict(block=c.block, rid=c.rid, value=c.value, passed=c.passed, status=c.status,
                 condition=c.condition, cond=c.cond) for c in spec.LOG]
    Path(path).write_text(json.dumps(dict(exit=rc, package=str(Path(olswapdac.__file__).resolve().parent),
                                          checks=rows), indent=1, default=str))


if __name__ == "__main__":
    sys.exit(main())
