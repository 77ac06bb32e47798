"""The amplifier's plots in docs/: the loop gain's Bode plot at the phase-margin row's point of the output
range (amp_bode.png), the full-scale step (amp_step.png) and the 20 kHz spectrum (amp_spectrum.png), each
from the datasheet's own bench (amp.bench.loopgain, settle, fft: the plots they write into build/amp/) at
one condition, copied into docs/.

    .venv/bin/python -m olswapdac.blocks.amp.diagnostics.plots [--corner mos_tt --vdd 3.3 --temp 27]

Prints the stamp of its run (the command with its options and the commit, tools.provenance) and the figures
each plot shows; docs/amp.md names this command where it links the plots.
"""
from __future__ import annotations

import shutil
import sys

from olswapdac.blocks.amp import bench
from olswapdac.blocks.amp.diagnostics import command_at, read_condition
from olswapdac.tools import provenance
from olswapdac.tools.files import build_dir, repo_root

PLOTS = ("amp_bode.png", "amp_step.png", "amp_spectrum.png")


def command(c: bench.Cond) -> str:
    """The command that writes this output at condition c."""
    return command_at("olswapdac.blocks.amp.diagnostics.plots", c)


def make(c: bench.Cond) -> dict:
    """Run the three benches with their plots at c and copy the plots into docs/; the figures they show."""
    lg = bench.loopgain_range(c, plot=True)
    at = "" if lg["pm_at"] == 0 else f"_{lg['pm_at'] * 1e3:g}mA"
    st = bench.settle(c, plot=True)
    ff = bench.fft(c, plot=True)
    src = {"amp_bode.png": f"bode_{c.tag}{at}.png", "amp_step.png": f"step_{c.tag}.png",
           "amp_spectrum.png": f"spectrum_{c.tag}.png"}
    for dst, name in src.items():
        shutil.copy(build_dir("amp") / name, repo_root() / "docs" / dst)
    p = lg["points"][lg["pm_at"]]
    return {"amp_bode.png": f"loop gain at {bench.ma(lg['pm_at'])}: GBW {p['gbw'] / 1e6:.1f} MHz, "
                            f"PM {p['pm']:.1f} deg",
            "amp_step.png": f"settling to 0.024 % {st['settling'] * 1e9:.0f} ns",
            "amp_spectrum.png": f"THD {ff['thd']:.1f} dB"}


def main(argv=None) -> int:
    c = read_condition(__doc__.splitlines()[0], argv)
    # taken before the run: the code that runs is the tree's now; a tree git cannot name stops here
    print(provenance.stamp(command(c)), flush=True)
    for name, fig in make(c).items():
        print(f"docs/{name}: {c.text()}, {fig}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
