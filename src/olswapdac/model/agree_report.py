"""docs/agreement.md and docs/agreement_scatter.png: `python -m olswapdac.model.agree_report --mc 40 --stretched-mc 8 --seed 7`;
docs/agreement_extracted.md with `--view extracted` (the stage layout's extracted netlist).

Runs the agreement at typical and the two extreme corners (nominal timing and the swept phase stretch)
and writes the per-sample table (generated, not edited). Each report opens with the stamp of its run
(tools.provenance: the command with its options and the commit it ran on); the scatter plot's link names
the same command.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

import numpy as np

from olswapdac.blocks.stage import bench
from olswapdac.blocks.stage.diagnostics import charge_bookkeeping
from olswapdac.flow import spec
from olswapdac.model import agree, transient, waves
from olswapdac.model.divider import Divider
from olswapdac.model.measurement import OUTPUTS
from olswapdac.tools import provenance

CORNERS = spec.typical_and_extremes("stage")
DOCS = Path(__file__).resolve().parents[3] / "docs"
WIDE = (300e-9, 800e-9)   # the transition-charge window check


MODULE = "python -m olswapdac.model.agree_report"


def command(a) -> str:
    """The command that makes the report with a's options (every option that moves a figure; not --jobs)."""
    parts = [MODULE] + (["--view", a.view] if a.view != "schematic" else []) + ["--mc", str(a.mc)]
    if a.stretched_mc is not None:
        parts += ["--stretched-mc", str(a.stretched_mc)]
    parts += ["--seed", str(a.seed)]
    if a.view == "extracted" and a.corners:
        parts += ["--corners", a.corners]
    if a.fresh:
        parts.append("--fresh")
    return " ".join(parts)


def _pct(x):
    return "unres." if x is None else f"{x:.1%}"


def _worst(ev, label, q, key="rel"):
    rs = [r[key] for r in ev["rows"] if r["set"] == label and r["q"] == q and r[key] is not None]
    return max(rs) if rs else None


def _bare_worst(ev, label, q):
    """Worst disagreement of the model without its transition term (resolved rows only)."""
    rs = [abs(r["diag"] - r["meas"]) / abs(r["meas"]) for r in ev["rows"]
          if r["set"] == label and r["q"] == q and r["rel"] is not None]
    return max(rs) if rs else None


def _sample_rows(ev):
    by = {}
    for r in ev["rows"]:
        by.setdefault((r["set"], r["sample"]), []).append(r)
    out = ["| set | sample | ratio err transistor (o2 / o1a / o1b) | model | worst diff | closure | "
           "ripple nA transistor (o2 / o1a / o1b) | model | worst diff |", "|" + "---|" * 9]
    for (s, n), rs in by.items():
        e = [r for r in rs if r["q"] == "ratio_error"]
        p = [r for r in rs if r["q"] == "ripple_pp"]
        we = [r["rel"] for r in e if r["rel"] is not None]
        wp = [r["rel"] for r in p if r["rel"] is not None]
        j = lambda rs, k, f: " / ".join(format(r[k] * (1e9 if f == ".1f" else 1), f) for r in rs)
        un = len(e) - len(we)
        out.append(f"| {s} | {n} | {j(e, 'meas', '+.2e')} | {j(e, 'model', '+.2e')} | "
                   + (_pct(max(we)) if we else "unres.") + (f" ({un} unres.)" if un else "")
                   + f" | {max(abs(r['closure']) for r in e):.1e} | {j(p, 'meas', '.1f')} | {j(p, 'model', '.1f')} | "
                   + (_pct(max(wp)) if wp else "unres.") + " |")
    return out


def _nominal_checks(sets) -> dict:
    """Over the nominal samples: (1) the largest change of the model ratio error when the transition charge
    is taken over the wider WIDE window instead of the bench's window, relative to the measured error;
    (2) the physical handover estimate (model.transition) against the measured switch-current charge:
    correlation and rms ratio per sample, and the worst disagreement of the ratio errors it gives."""
    out = dict(window=0.0, corr=[], rms=[], phys=[])
    for m in sets["nominal"]:
        d = transient.load_waves(m)
        x = transient.inputs(m, d)
        spans = waves.phases(d, *m.extra["window"], m.vdd / 2)
        q, _, qg, _ = waves.transition_excess(d, spans, x["I"], *WIDE)
        a = Divider(x["I"], x["T"], x["tr"], x["q_excess"], "lost", OUTPUTS).ratio_errors()
        b = Divider(x["I"], x["T"], x["tr"], q + qg, "lost", OUTPUTS).ratio_errors()
        for o in OUTPUTS:
            if abs(m.ratio_error[o]) > agree.RESOLVED * m.resolution:
                out["window"] = max(out["window"], abs(float(a[o] - b[o])) / abs(m.ratio_error[o]))
        if x.get("q_handover") is not None:
            qi, qh = x["q_ids"].ravel(), x["q_handover"].ravel()
            out["corr"].append(float(np.corrcoef(qi, qh)[0, 1]))
            out["rms"].append(float(np.sqrt((qh ** 2).mean() / (qi ** 2).mean())))
            out["phys"] += [abs(r["phys"] - r["meas"]) / abs(r["meas"]) for r in agree.compare(m, x=x)
                            if r["q"] == "ratio_error" and r["rel"] is not None]
    return out


def bench_tmax() -> float:
    return bench.TMAX


def m_res(sets: dict, r: dict) -> float:
    """The resolution (the bench's convergence figure) of the sample a comparison row belongs to."""
    return next(m.resolution for m in sets[r["set"]] if m.sample == r["sample"])


def _corners(a):
    """The report's conditions: all three, or those named by --corners."""
    return [c for c in CORNERS if not a.corners or c[0] in a.corners.split(",")]


def _condition(a, corner: str, vdd: float, temp: float, view: str):
    """The agreement sets of one condition, their evaluation, and whether every resolved comparison is
    within the limit."""
    ns = argparse.Namespace(corner=corner, vdd=vdd, temp=temp, mc=a.mc, seed=a.seed, jobs=a.jobs,
                            view=view, fresh=a.fresh, stretched_mc=a.stretched_mc)
    sets = agree.run(ns)[0]
    ev = agree.evaluate(sets)
    return sets, ev, agree.agrees(ev)


def extracted_report(a, stamp: str) -> int:
    """docs/agreement_extracted.md: the same comparison on the netlist extracted from the stage layout;
    stamp: the run's provenance line, taken before it ran."""
    labels = ["nominal"] + [f"stretch {s:g}" for s in agree.STRETCHES]
    md = ["# Agreement: behavioural model vs the extracted stage layout (generated)", "",
          stamp, "", "The same comparison as `olswapdac agree stage --view extracted` (Magic R+C extraction of the stage layout in "
          "place of the schematic, docs/postlayout_stage.md). The model takes the same measured inputs as in "
          "docs/agreement.md; in the extracted view the switch currents and gate capacitances are summed over "
          "each switch's extracted fingers (signed by side and by PSP's sdint) and the slot nets' wiring "
          "coupling to the probed nets that move (extracted C times their measured dV/dt) joins the transition "
          "term. Limit: 20 % on every comparison held, i.e. whose transistor figure exceeds ten floors (the "
          "larger of its resolution and the closure; spec.yaml agreement.compare). The element currents are averaged over each phase's quiet interior "
          "(model.waves.quiet_interior): here the clock's falling edge, mid-phase, reaches element 0 through the "
          "layout's wiring, and the transition window's tail carries that charge once per phase.",
          "", "| condition | set | ratio err worst | ripple worst | unresolved comparisons |", "|---|---|---|---|---|"]
    verdicts, body, rc = [], [], 0
    for corner, vdd, temp in _corners(a):
        sets, ev, ok = _condition(a, corner, vdd, temp, "extracted")
        rc |= not ok
        name = f"{corner} {vdd:g} V {temp:g} C"
        for lab in labels:
            if lab not in sets:
                continue
            n_un = sum(1 for r in ev["rows"] if r["set"] == lab and r["rel"] is None)
            md.append(f"| {name} | {lab} | {_pct(_worst(ev, lab, 'ratio_error'))} | "
                      f"{_pct(_worst(ev, lab, 'ripple_pp'))} | {n_un} |")
        verdicts.append(f"| {name} | {'PASS' if ok else 'FAIL'} |")
        body += ["", f"## {name}", ""] + _sample_rows(ev)
    md += ["", "| condition | verdict (all sets) |", "|---|---|"]
    md += verdicts + body
    (DOCS / "agreement_extracted.md").write_text("\n".join(md) + "\n")
    print("\n".join(md[:20]))
    return rc


def main(argv=None) -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--mc", type=int, default=20)
    ap.add_argument("--seed", type=int, default=7)
    ap.add_argument("--jobs", type=int, default=0)
    ap.add_argument("--stretched-mc", type=int, default=None, help="samples of each stretched set (default --mc)")
    ap.add_argument("--corners", default="", help="extracted view: only these corners, comma-separated (default all)")
    ap.add_argument("--fresh", action="store_true",
                    help="simulate every sample again (default: a run folder holding the same deck and kit is reused)")
    ap.add_argument("--view", choices=("schematic", "extracted"), default="schematic")
    a = ap.parse_args(argv)
    # the run's stamp is taken before it runs: the code that runs is the tree's now, and a tree git cannot
    # name stops here, before any simulation
    stamp = provenance.stamp(command(a))
    if a.view == "extracted":
        return extracted_report(a, stamp)
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    labels = ["nominal"] + [f"stretch {s:g}" for s in agree.STRETCHES]
    md = ["# Agreement: behavioural model vs transistor schematic (generated)", "",
          stamp, "",
          "The same comparison as `olswapdac agree stage --view schematic`. Limit: 20 % on every resolved "
          "comparison.", "",
          f"![model vs transistor ratio error, every sample](agreement_scatter.png) Made by `{command(a)}` with "
          "this report (each sample's ratio errors, transistor against model; nominal timing left, stretched "
          "sets right).", "",
          "**What the model is.** The event arithmetic of quantities measured on each sample's own transient "
          "inside the bench's averaging window (model.waves): element currents per phase (device currents, "
          "quiet interior of each phase, between its transition windows), phase and transition timings (the ring counter's gates at "
          "mid-supply), and a transition term per transition and slot: its charge (what the switch currents "
          "put into the slot beyond the steady levels and the overlap rule, plus the switches' gate-to-drain "
          "coupling -(cdg + cgdol) dVg/dt with the kit model's own capacitances along the measured gate "
          "waveforms). For the ripple the fast part is resolved in time (150 equal bins over [lo - 5 ns, hi + 10 ns] "
          "of each transition, impulses at the bin centres; the rest of it at the transition's start) and the slower "
          "part that follows it (up to 600 ns) in bins of measured excess current. Ratio errors "
          "follow from timing x currents + charges (the bins change no average); the ripple from the 2-RC ladder "
          "driven by the staircase and that time-resolved glitch. (With the glitch as a two-impulse dipole, the "
          "earlier model, the ladder saw only its charge and first moment and missed the slot node's fast "
          "charge-in/charge-out that reaches the output through R1: at ss the model ran up to 21.5 % low.)", "",
          "**What the ratio-error comparison tests, and what not.** At nominal timing the transistor's "
          "residual (~1e-6) is set by the transition charge, which is *measured*, not predicted: there the "
          "comparison checks that steady currents, gate timings and local transition charges account for the "
          "averaged output (nothing else reaching the outputs, the charge local to the interchange); it does "
          "not check a prediction of that charge. The swept stretch (phase 1 lasts 1.02 and 1.1 clock "
          "periods, mismatch only) adds a known timing term of about the size of the transition residual, "
          "so both are tested together. The ripple comparison does test a physical part: the gate-to-drain "
          "coupling is derived from the kit's capacitances, not fitted to the output.", "",
          "Columns: *bare* = the model without its transition term (the model before this term existed); "
          "*closure* = ratio error of the slot charges carried by the switch currents minus the one at the "
          "outputs (what reaches the outputs that no device current carries; it bounds any model fed with "
          "device currents; reported, never counted); unresolved = within 10 floors of zero "
          "(ratio: the larger of the bench's convergence figure and the closure; ripple: p-p change from the "
          "previous period).", "",
          "| condition | set | ratio err worst | bare | ripple worst | bare | unresolved comparisons | "
          "closure max |", "|" + "---|" * 8]
    body, pts, rc_all, verdicts, notes, closure_notes, phys_notes = [], [], 0, [], [], [], []
    for corner, vdd, temp in CORNERS:
        sets, ev, ok_ev = _condition(a, corner, vdd, temp, "schematic")
        rc_all |= not ok_ev
        name = f"{corner} {vdd:g} V {temp:g} C"
        for lab in labels:
            n_un = sum(1 for r in ev["rows"] if r["set"] == lab and r["rel"] is None)
            clo = max((abs(r["closure"]) for r in ev["rows"] if r["set"] == lab and r["q"] == "ratio_error"),
                      default=float("nan"))
            md.append(f"| {name} | {lab} | {_pct(_worst(ev, lab, 'ratio_error'))} | "
                      f"{_pct(_bare_worst(ev, lab, 'ratio_error'))} | {_pct(_worst(ev, lab, 'ripple_pp'))} | "
                      f"{_pct(_bare_worst(ev, lab, 'ripple_pp'))} | {n_un} | {clo:.1e} |")
        verdicts.append(f"| {name} | {'PASS' if ok_ev else 'FAIL'} | {len(ev['unresolved_samples'])} |")
        held = [r for r in ev["rows"] if r["q"] == "ratio_error" and r["rel"] is not None]
        below = [r for r in ev["rows"] if r["q"] == "ratio_error" and r["rel"] is None]
        by_clo = [r for r in below if abs(r["meas"]) > agree.RESOLVED * m_res(sets, r)]
        closure_notes.append(f"- {name}: {len(held)} ratio comparison(s) held, worst {_pct(max((r['rel'] for r in held), default=None))}; "
                             f"{len(below)} below their floor (reported), {len(by_clo)} of them only because of the "
                             f"closure (above ten resolutions)")
        nc = _nominal_checks(sets)
        if nc["corr"]:
            phys_notes.append(f"- {name}: correlation with the measured switch-current charge {min(nc['corr']):.2f}.."
                              f"{max(nc['corr']):.2f} over the samples, rms size {np.median(nc['rms']):.2f} of it "
                              f"(median); nominal ratio errors from it in place of the measured charge: worst "
                              f"{max(nc['phys']):.0%}, median {np.median(nc['phys']):.0%} off the transistor's")
        notes.append(f"- {name}: transition charge over [lo - {WIDE[0] * 1e9:.0f} ns, hi + {WIDE[1] * 1e9:.0f} ns] instead of the bench's "
                     f"[lo - {waves.Q_PRE * 1e9:.0f} ns, hi + {waves.Q_POST * 1e9:.0f} ns] moves the "
                     f"nominal model ratio error by at most {nc['window']:.2%} of the measured one")
        body += ["", f"## {name}", ""] + _sample_rows(ev)
        pts += [(corner, r["set"], r["meas"], r["model"]) for r in ev["rows"] if r["q"] == "ratio_error"]
    md += ["", "| condition | verdict (all sets) | unresolved samples |", "|---|---|---|"] + verdicts
    gaps = [(m_, charge_bookkeeping.gap_per_period("mos_ff", 3.6, -40.0, 20e-9, method=m_)) for m_ in ("gear maxord=2", "trap")]
    md += ["", "**Findings.** (1) The measured excess transition charge is local to the interchange: the window "
           "check below. (2) Column *closure*: over whole periods the outputs receive the charge the switch "
           "currents carry to within the figures shown. Two bench defects had hidden this, both found by "
           "tracing the closure (up to ~1e-7 of ratio error at ff, ~3e-8 at ss) in time: it stood still "
           "mid-phase and jumped at the interchanges, and it did not move with the max step (20, 2, 0.2 ns) "
           "or reltol (1e-5). (a) The kit's PSP reports `ids` in its internal frame: when a switch conducts "
           "backwards (Vds < 0, opvar sdint = -1; at each interchange the leaving switch carries a few uA "
           "slot -> cascode node -> arriving switch for a few ns) `ids` is the magnitude, so that current "
           "was counted the wrong way, ~1.6 fC per period per output at ff. The bench now saves sdint and "
           "signs each switch current (stage.bench.signed_ids). (b) The bench integrates the written "
           "currents by the trapezoid rule; that telescopes to the capacitor charges only under the "
           "trapezoidal method, not gear-2: with gear the outputs and the switch currents still disagreed "
           "by up to 7e-9 of ratio error at ss (and the transistor figure itself moved by that much with "
           "the step), with trap 6e-10. The stage bench now runs trapezoidal. The same effect on one "
           "switch between ideal sources, gate pulsed once per period (stage.diagnostics.charge_bookkeeping, mos_ff 3.6 V "
           "-40 C, max step 20 ns; the pulse's breakpoints force first-order steps at the edges, so trap "
           "is not exact there): "
           + ", ".join(f"{g * 1e15:+.2f} fC per period with {m_.split()[0]}" for m_, g in gaps)
           + f". The bench runs at max step {bench_tmax() * 1e9:g} ns. A comparison is held above ten "
           "floors, the larger of the figure's resolution (the bench's convergence figure) and the closure "
           "(spec.yaml, agreement.compare, with the reason):"] + closure_notes
    md += ["", "**Physical check of the transition charge** (model.transition, not used by the verdict): the "
           "element current splits between the leaving and the arriving switch in proportion to their "
           "overdrives (gate minus cascode node minus the kit's threshold of each switch, along the transient; "
           "no switch current used). It gives the handover part of the measured switch-current charge, "
           "nominal set:"] + phys_notes
    md += ["", "Window check (computed):"] + notes + body
    DOCS.mkdir(exist_ok=True)
    (DOCS / "agreement.md").write_text("\n".join(md) + "\n")
    fig, axs = plt.subplots(1, 2, figsize=(10, 4.5))
    for ax, group in zip(axs, (("nominal",), tuple(labels[1:]))):
        for corner, mk in zip([c[0] for c in CORNERS], "os^"):
            xs = [p[2] for p in pts if p[0] == corner and p[1] in group]
            ys = [p[3] for p in pts if p[0] == corner and p[1] in group]
            ax.scatter(xs, ys, marker=mk, s=14, label=corner)
        lim = max([abs(p[2]) for p in pts if p[1] in group] + [1e-12])
        ax.plot([-lim, lim], [-lim, lim], "k-", lw=0.6)
        ax.set_xscale("symlog", linthresh=1e-7)
        ax.set_yscale("symlog", linthresh=1e-7)
        ax.set_title("nominal timing" if group == ("nominal",) else
                     "stretched (" + ", ".join(f"{s:g}" for s in agree.STRETCHES) + ")")
        ax.set_xlabel("transistor ratio error")
        ax.set_ylabel("model ratio error")
        ax.legend(fontsize=7)
    fig.suptitle(f"model vs transistor ratio error, schematic view, mc {a.mc} seed {a.seed}")
    fig.tight_layout()
    fig.savefig(DOCS / "agreement_scatter.png", dpi=110)
    print("\n".join(md[:40]))
    return rc_all


if __name__ == "__main__":
    sys.exit(main())
