"""The amplifier's diagnostics and doc generators. The ones that run at one condition share how they read it
from the command line and how they name the command in their stamp."""
from __future__ import annotations

import argparse

from olswapdac.blocks.amp import bench


def read_condition(description: str, argv=None) -> bench.Cond:
    """--corner, --vdd, --temp (default typical) as a bench condition."""
    ap = argparse.ArgumentParser(description=description)
    ap.add_argument("--corner", default="mos_tt")
    ap.add_argument("--vdd", type=float, default=3.3)
    ap.add_argument("--temp", type=float, default=27.0)
    a = ap.parse_args(argv)
    return bench.Cond(a.corner, a.temp, a.vdd)


def command_at(module: str, c: bench.Cond) -> str:
    """The command that runs `module` at condition c, as its stamp names it."""
    return f"python -m {module} --corner {c.corner} --vdd {c.vdd:g} --temp {c.temp:g}"
