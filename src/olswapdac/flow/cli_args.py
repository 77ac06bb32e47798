"""Command-line options that the project's commands and the blocks' commands share."""
from __future__ import annotations

import argparse

from olswapdac.pdk import CAP_CORNERS, MOS_CORNERS, RES_CORNERS


def nonneg_int(s: str) -> int:
    v = int(s)
    if v < 0:
        raise argparse.ArgumentTypeError(f"must be 0 or more, got {v}")
    return v


def vdd(s: str) -> float:
    v = float(s)
    if not 2.5 <= v <= 4.0:
        raise argparse.ArgumentTypeError(f"supply {v} V is outside 2.5..4.0 V")
    return v


def temp(s: str) -> float:
    v = float(s)
    if not -55 <= v <= 150:
        raise argparse.ArgumentTypeError(f"temperature {v} C is outside -55..150 C")
    return v


def conditions(p: argparse.ArgumentParser, mc: bool = True) -> None:
    """--corner, --res, --cap, --temp, --vdd [, --mc, --seed] and --jobs."""
    p.add_argument("--corner", default="mos_tt", choices=MOS_CORNERS,
                   help="MOS corner (the R/C sections follow it as the datasheet pairs them)")
    p.add_argument("--res", default=None, choices=RES_CORNERS, help="resistor section of a cross pair")
    p.add_argument("--cap", default=None, choices=CAP_CORNERS, help="capacitor section of a cross pair")
    p.add_argument("--temp", type=temp, default=27.0, help="temperature in C")
    p.add_argument("--vdd", type=vdd, default=3.3, help="supply in V")
    if mc:
        p.add_argument("--mc", type=nonneg_int, default=0, help="Monte Carlo samples (0: nominal only)")
        p.add_argument("--seed", type=nonneg_int, default=1, help="Monte Carlo seed")
    p.add_argument("--jobs", type=nonneg_int, default=0, help="parallel processes (0: automatic)")


def cond_args(c: dict) -> list[str]:
    """A datasheet condition as command-line options (a cross pair's R/C sections too)."""
    return ["--corner", c["corner"], "--vdd", str(c["vdd"]), "--temp", str(c["temp"])] + \
        [a for k in ("res", "cap") if c.get(k) for a in (f"--{k}", c[k])]
