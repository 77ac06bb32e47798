"""The one command-line entry: olswapdac <command> ...

Each command names the function that does its work as "module:function"; a command whose module
is not built yet exits non-zero with one line saying so, and never prints a result.
"""
from __future__ import annotations

import argparse
import importlib
import sys

from .common.pdk import CAP_CORNERS, MOS_CORNERS, RES_CORNERS, ToolError

NOT_BUILT = 4


def _nonneg_int(s: str) -> int:
    v = int(s)
    if v < 0:
        raise argparse.ArgumentTypeError(f"must be 0 or more, got {v}")
    return v


def _vdd(s: str) -> float:
    v = float(s)
    if not 2.5 <= v <= 4.0:
        raise argparse.ArgumentTypeError(f"supply {v} V is outside 2.5..4.0 V")
    return v


def _temp(s: str) -> float:
    v = float(s)
    if not -55 <= v <= 150:
        raise argparse.ArgumentTypeError(f"temperature {v} C is outside -55..150 C")
    return v


def _conditions(p: argparse.ArgumentParser, mc: bool = True) -> None:
    p.add_argument("--corner", default="mos_tt", choices=MOS_CORNERS,
                   help="MOS corner (the R/C sections follow it as the datasheet pairs them)")
    p.add_argument("--res", default=None, choices=RES_CORNERS, help="resistor section of a cross pair")
    p.add_argument("--cap", default=None, choices=CAP_CORNERS, help="capacitor section of a cross pair")
    p.add_argument("--temp", type=_temp, default=27.0, help="temperature in C")
    p.add_argument("--vdd", type=_vdd, default=3.3, help="supply in V")
    if mc:
        p.add_argument("--mc", type=_nonneg_int, default=0, help="Monte Carlo samples (0: nominal only)")
        p.add_argument("--seed", type=_nonneg_int, default=1, help="Monte Carlo seed")
    p.add_argument("--jobs", type=_nonneg_int, default=0, help="parallel processes (0: automatic)")


def build_parser() -> argparse.ArgumentParser:
    ap = argparse.ArgumentParser(prog="olswapdac", description=__doc__.splitlines()[0])
    sub = ap.add_subparsers(dest="cmd", required=True)

    sp = sub.add_parser("spec", help="print the specification tables (limit in force beside the brief's figure)")
    sp.set_defaults(target="olswapdac.common.spec_cmd:main")

    hp = sub.add_parser("hand", help="write docs/hand_analysis.md from the sizing code")
    hp.set_defaults(target="olswapdac.common.hand:main")

    sim = sub.add_parser("sim", help="transistor-level simulation")
    simsub = sim.add_subparsers(dest="what", required=True)
    st = simsub.add_parser("stage", help="one 4-way rotated divider stage, transient over whole rotation periods")
    _conditions(st)
    st.add_argument("--rotation", choices=("on", "off"), default="on")
    st.add_argument("--periods", type=_nonneg_int, default=0, help="rotation periods to average (0: default)")
    st.add_argument("--view", choices=("schematic", "extracted"), default="schematic",
                    help="stage netlist: schematic, or the layout's Magic R+C extraction (built if missing)")
    st.add_argument("--fresh", action="store_true",
                    help="simulate every sample again (default: a run folder holding the same deck and kit is reused)")
    st.add_argument("--fault", choices=("none", "stuck", "stretch_widen", "widen", "filter_cap"), default="none",
                    help="planted fault (tests only)")
    st.add_argument("--stretch", type=float, default=None,
                    help="phase 1 lasts this many clock periods (deliberate timing asymmetry; default 1, 1.3 with "
                         "--fault stretch_widen)")
    st.set_defaults(target="olswapdac.stage.bench:main")

    ag = sub.add_parser("agree", help="compare the behavioural model with the transistor view, sample by sample")
    agsub = ag.add_subparsers(dest="what", required=True)
    a = agsub.add_parser("stage")
    _conditions(a)
    a.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    a.add_argument("--drop-timing", action="store_true", help="planted fault: the model ignores phase timing")
    a.add_argument("--stretched-mc", type=_nonneg_int, default=None,
                   help="Monte Carlo samples of each stretched set (default: --mc; 0 as --mc 0: one run without mismatch)")
    a.add_argument("--fresh", action="store_true",
                   help="simulate every sample again (default: a run folder holding the same deck and kit is reused)")
    a.set_defaults(target="olswapdac.model.agree:main")

    inl = sub.add_parser("inl", help="14-bit INL/DNL from stage weights in the behavioural loop")
    inl.add_argument("--stages", type=int, default=5, choices=range(1, 7), metavar="N")
    inl.add_argument("--passive", type=int, default=4, choices=range(1, 7), metavar="B")
    inl.add_argument("--dem", choices=("on", "off"), default="on")
    inl.add_argument("--mc", type=_nonneg_int, default=0)
    inl.add_argument("--seed", type=_nonneg_int, default=1)
    inl.add_argument("--weights", choices=("model", "schematic", "extracted"), default="model",
                     help="model: every stage from the sizing code; schematic|extracted: stage 1 from the stage "
                          "bench's samples in build/stage (element currents, timing, transfer), lower stages scaled")
    inl.add_argument("--corner", default="mos_tt", choices=MOS_CORNERS,
                     help="condition of the measured stage samples (schematic|extracted weights)")
    inl.add_argument("--vdd", type=_vdd, default=3.3)
    inl.add_argument("--temp", type=_temp, default=27.0)
    inl.add_argument("--stage-seed", type=_nonneg_int, default=None,
                     help="only the measured stage samples of this Monte Carlo seed")
    inl.add_argument("--stage-mc", type=_nonneg_int, default=None,
                     help="only the measured stage samples 0..N-1 (with --stage-seed: the samples one run made)")
    inl.set_defaults(target="olswapdac.model.inl:main")

    amp = sub.add_parser("amp", help="amplifier benches")
    ampsub = amp.add_subparsers(dest="what", required=True)
    ab = ampsub.add_parser("bench")
    ab.add_argument("bench", choices=("loopgain", "settle", "fft", "psrr", "noise", "swing", "all"))
    _conditions(ab)
    ab.add_argument("--fault", choices=("none", "comp_half", "comp_open"), default="none", help="planted fault (tests only)")
    ab.set_defaults(target="olswapdac.amp.bench:main")

    lay = sub.add_parser("layout", help="generate the layout (Magic Tcl), run DRC, LVS and extraction")
    lay.add_argument("block", choices=("stage", "amp"))
    lay.add_argument("--fault", choices=("none", "open_rf", "short_outputs", "spacing", "no_guard", "no_dummy"),
                     default="none", help="planted layout fault (tests only)")
    lay.set_defaults(target="olswapdac.layout.flow:main")

    so = sub.add_parser("signoff", help="everything that exists: benches at typical and extremes, layout checks")
    so.add_argument("--short", action="store_true", help="short forms (as in CI)")
    so.set_defaults(target="olswapdac.signoff:main")
    return ap


def main(argv: list[str] | None = None) -> int:
    args = build_parser().parse_args(argv)
    modname, fn = args.target.split(":")
    try:
        mod = importlib.import_module(modname)
    except ModuleNotFoundError as e:
        if e.name and modname.startswith(e.name):
            label = " ".join(a for a in (args.cmd, getattr(args, "what", None)) if a)
            print(f"olswapdac {label}: not built yet", file=sys.stderr)
            return NOT_BUILT
        raise
    try:
        return int(getattr(mod, fn)(args) or 0)
    except ToolError as e:
        print(f"olswapdac: {e}", file=sys.stderr)
        return 3
    except ValueError as e:
        print(f"olswapdac: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
