"""Where the settling row starts to catch a shrunk Miller capacitor.

With the compensation capacitor halved the specification expects phase margin AND settling to fail.
Phase margin does; settling does not (the loop gets faster, and its ringing dies in tens of ns).
This sweep builds the amplifier with its total Miller capacitance set to k sizing.C_C (a design value
the sweep sets, sizing.devices(c_c); k = 0.5 halves it), at one condition, and measures
loop gain (GBW, PM) and full-scale settling with the same benches as the datasheet, so the report shows
the mechanism and the factor at which the settling row does fail, beside a hand bound: a pole pair that
rings for longer than 1 us to 0.024 % needs zeta*omega_n < ln(1/2.4e-4)/1 us = 8.3e6 /s, i.e. at the
measured crossover (>= 50 MHz) a damping below ~0.03, a phase margin of a few degrees.

`python -m olswapdac.blocks.amp.diagnostics.miller_cap_sweep` writes docs/amp_comp_sweep.md (generated, small),
opened by the stamp of its run (the command with its options and the commit, tools.provenance).
"""
from __future__ import annotations

import math

from olswapdac.blocks.amp import bench, sizing
from olswapdac.blocks.amp.diagnostics import command_at, read_condition
from olswapdac.blocks.amp.netlist import subckt
from olswapdac.flow import spec
from olswapdac.tools import provenance
from olswapdac.tools.files import repo_root

SCALES = (1.0, 0.5, 0.35, 0.25, 0.15, 0.1)
EPS = 0.024e-2


def command(c: bench.Cond) -> str:
    """The command that writes this output at condition c."""
    return command_at("olswapdac.blocks.amp.diagnostics.miller_cap_sweep", c)


def zeta_max(f_u: float, t_limit: float = 1e-6) -> float:
    """Largest damping of a complex pole pair near the crossover f_u whose envelope still takes longer
    than t_limit to fall to EPS (exp(-zeta omega_n t) = EPS, omega_n ~ 2 pi f_u)."""
    return math.log(1 / EPS) / (t_limit * 2 * math.pi * f_u)


def pm_of_zeta(z: float) -> float:
    """Phase margin of the standard two-pole loop with closed-loop damping z (degrees)."""
    r = math.sqrt(math.sqrt(1 + 4 * z ** 4) - 2 * z ** 2)
    return math.degrees(math.atan2(2 * z, r))


def variant(c: bench.Cond, k: float) -> bench.Cond:
    """Condition c with the amplifier built with k times the design's Miller capacitance: c itself for
    k = 1 (the design), else a bench view of its own, "miller_x<k>" (bench.EXTRA_VIEWS: its own run
    folders; no datasheet view, so no open-list entry names it)."""
    if not 0 < k <= 4:
        raise ValueError(f"Miller capacitance factor {k:g} outside 0 < k <= 4")
    if k == 1.0:
        return c
    name = f"miller_x{k:g}"
    c_c = k * sizing.C_C

    def dut(_c: bench.Cond) -> str:
        return subckt(c_c=c_c) + "XAMP inn fb inp out vdd 0 iref amp_classab\n"
    bench.EXTRA_VIEWS[name] = (dut, tuple)
    return bench.replace(c, model=name)


def sweep(c: bench.Cond, scales=SCALES) -> list[dict]:
    """Loop gain over the output range and settling at c for each factor k on the Miller capacitance.
    The design (k = 1) is held against the open list (its status: pass, open or fail); a variant is a
    design the datasheet does not hold, judged by its plain verdict against the limit."""
    rows = []
    for k in scales:
        ck = variant(c, k)
        lg = bench.loopgain_range(ck)
        st = bench.settle(ck, plot=False)
        pm = spec.check("amp", "phase_margin", lg["pm"], cond=ck.cond())
        sc = spec.check("amp", "settling", st["settling"], cond=ck.cond())

        def verdict(ch):
            return ch.status if k == 1.0 else ("pass" if ch.passed else "fail")
        rows.append(dict(k=k, c_c=k * sizing.C_C, gbw=lg["gbw"], pm=lg["pm"], pm_at=lg["pm_at"],
                         pm_points={i: p["pm"] for i, p in lg["points"].items()}, settling=st["settling"],
                         pm_ok=pm.passed, st_ok=sc.passed, pm_status=verdict(pm), st_status=verdict(sc)))
    return rows


def report(c: bench.Cond, rows: list[dict], stamp: str | None = None) -> str:
    """The report; stamp: the run's provenance line (default: taken now, for c's command)."""
    zmax = zeta_max(min(r["gbw"] for r in rows))
    out = [
        "# Amplifier: the Miller capacitor swept (generated)",
        "",
        stamp or provenance.stamp(command(c)),
        "",
        f"{c.text()}; both Miller capacitors scaled by k: the total Miller capacitance set to k C_C "
        f"(C_C = {sizing.C_C * 1e12:g} pF, the design; k = 0.5 halves it, as the specification's check "
        "does). Same loop-gain (Tian) and full-scale settling benches as the "
        "datasheet: GBW and PM are the lowest over the output range (DAC current "
        + ", ".join(bench.ma(i) for i in bench.LOOP_CURRENTS) + "), the PM's point named. Check: the design "
        "(k = 1) PASS, FAIL, or OPEN (a miss on docs/open_figures.yaml); every other k is no design the "
        "datasheet holds: the plain verdict against the limit, PASS or FAIL.",
        "",
        "| k | Miller capacitance pF | GBW MHz | PM deg (at) | PM at each point | PM check | settling ns | "
        "settling check |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        st = "never (oscillates)" if not math.isfinite(r["settling"]) else f"{r['settling'] * 1e9:.0f}"
        pts = " / ".join(f"{v:.1f}" for v in r["pm_points"].values())
        out.append(f"| {r['k']:g} | {r['c_c'] * 1e12:.3g} | {r['gbw'] / 1e6:.1f} | "
                   f"{r['pm']:.1f} ({bench.ma(r['pm_at'])}) | {pts} | {r['pm_status'].upper()} | {st} | "
                   f"{r['st_status'].upper()} |")
    out += [
        "",
        "Reading: GBW hardly moves with k (the crossover is set by the feedback network's high-frequency factor "
        "CF/(CF+Cin) and the output pole), so shrinking the Miller capacitor spends phase margin, not speed. "
        "In the design (k = 1) the phase margin is lowest at full scale (the output stage's gm, and with it the "
        "crossover, rises with the sourced current); with Cc shrunk the code-0 point falls fastest and becomes the "
        "worst. "
        f"Hand bound: to take longer than 1 us to 0.024 %, a ringing pole pair near the crossover needs a damping "
        f"below {zmax:.3f}, i.e. a phase margin below {pm_of_zeta(zmax):.1f} deg. Halving the capacitor leaves "
        "tens of degrees, so the settling row cannot catch the capacitor halved "
        "in a loop that meets the phase-margin and GBW rows; it catches the capacitor shrunk to near the stability "
        "edge, and the opened compensation. The phase-margin row catches the "
        "halved capacitor.",
        "",
    ]
    return "\n".join(out)


def main(argv=None) -> int:
    c = read_condition(__doc__.splitlines()[0], argv)
    # taken before the run: the code that runs is the tree's now; a tree git cannot name stops here
    stamp = provenance.stamp(command(c))
    text = report(c, sweep(c), stamp)
    out = repo_root() / "docs" / "amp_comp_sweep.md"
    out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
