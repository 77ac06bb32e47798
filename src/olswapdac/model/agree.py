"""olswapdac agree stage: the behavioural model against the transistor view, sample by sample.

For each Monte Carlo sample the model is fed what the transient gave as *inputs* (read back from the
bench's own waveform file inside its averaging window, model.transient): element currents per element and
phase, and the phase and transition timings of the ring counter's gate outputs at mid-supply. It applies
its own rules (timing x currents, its overlap/gap rule, the ripple ladder) and its averaged ratio errors
and ripple are held against the ones the bench measured on the same window of the same transient.

Two sets of samples run at each condition:
  * nominal timing (fault "none");
  * deliberate timing asymmetry: the bench's "stretch_widen" (phase 1 lasts 1.3 clock periods, one
    mirror device 10 % wider), where the timing term dominates. It is the only asymmetry run_samples
    takes; a swept stretch needs a knob in the bench (not there yet).
A sample whose measured ratio error lies within ten resolutions (the bench's convergence figure) of zero is
unresolved: it is reported, never counted as agreement. The measured transition charge is reported as a
diagnostic ("+Q" column: model fed the measured excess charge too); it is never what passes or fails,
since feeding it makes the averaged answer close to an identity of integrals.
"""
from __future__ import annotations

import inspect
import sys

import numpy as np

from ..common import spec
from ..common.measurement import OUTPUTS, StageMeasurement
from .divider import Divider
from .ripple import first_order_steady, ladder_steady

RESOLVED = 10.0      # measured |error| must exceed this many resolutions to be compared
NOT_BUILT = 4        # as cli.NOT_BUILT: sign-off lists it as not built, not as a pass
LIMIT = 0.20         # the brief's 20 %
ASYM_FAULT = "stretch_widen"


def bench_runner():
    try:
        from ..stage import bench  # noqa: PLC0415 - built by the stage teammate
    except ImportError:
        return None
    return getattr(bench, "run_samples", None)


def model_inputs(m: StageMeasurement) -> dict:
    """From the transient when the sample has its waveform file; else the measurement's own fields
    (closed-form unit tests, which have no transient)."""
    if "rundir" in m.extra:
        from . import transient
        return transient.inputs(m)
    n = len(m.phase_durations)
    return dict(T=np.array(m.phase_durations), tr=np.array(m.transition_durations or [0.0] * n),
                I=np.array(m.element_currents), q_excess=None,
                ripple_resolution=float(m.extra.get("ripple_resolution", 0.0)))


def ripple_pp(div: Divider, filt: dict, first_order: bool = False) -> dict:
    """p-p of each output after its filter: the 2-RC ladder when the bench reports one (order 2)."""
    d, u, q = div.segments()
    uo, qo = div.to_outputs(u), div.to_outputs(q)
    out = {}
    for o in div.outputs:
        if int(filt.get("order", 1)) == 2:
            f = filt[o]
            if first_order:   # the ladder's first-order equivalent: the s-term of its denominator
                tau = f["c1"] * (f["r1"] + f["r2"]) + f["c2"] * f["r2"]
                out[o] = float(first_order_steady(d, uo[o], qo[o], tau).pp)
            else:
                out[o] = float(ladder_steady(d, uo[o], qo[o], f["r1"], f["r2"], f["c1"], f["c2"]).pp)
        else:
            tau = filt["tau"][o] if isinstance(filt["tau"], dict) else filt["tau"]
            out[o] = float(first_order_steady(d, uo[o], qo[o], tau).pp)
    return out


def compare(m: StageMeasurement, drop_timing: bool = False, x: dict | None = None) -> list[dict]:
    """Rows (q, out, meas, model, rel or None if unresolved, diagnostics) for one sample."""
    x = model_inputs(m) if x is None else x
    div = Divider(x["I"], x["T"], x["tr"], None, "lost", OUTPUTS, bool(m.rotation))
    if drop_timing:
        div = div.drop_timing()
    model_err = div.ratio_errors()
    with_q = None
    if x.get("q_excess") is not None and not drop_timing:
        dq = Divider(x["I"], x["T"], x["tr"], None, "lost", OUTPUTS, bool(m.rotation))
        d, u, q = dq.segments()
        # the excess charge of transition p as an impulse at its start
        q[..., 1::2, :] += x["q_excess"]
        charge = (d[..., None] * u).sum(-2) + q.sum(-2)
        avg = dq.to_outputs(charge / d.sum(-1)[..., None])
        tot = sum(avg.values())
        with_q = {o: avg[o] / (len(OUTPUTS[o]) / 4 * tot) - 1 for o in avg}
    res = m.resolution if m.resolution == m.resolution else 0.0
    rows = []
    for o, meas in m.ratio_error.items():
        mod = float(model_err[o])
        ok = abs(meas) > RESOLVED * res and meas != 0
        rows.append(dict(q="ratio_error", out=o, meas=meas, model=mod, res=res,
                         rel=abs(mod - meas) / abs(meas) if ok else None,
                         diag=None if with_q is None else float(with_q[o])))
    if m.ripple_pp:
        mod_r = ripple_pp(div, m.filter)
        fo = ripple_pp(div, m.filter, first_order=True) if int(m.filter.get("order", 1)) == 2 else None
        rres = float(x.get("ripple_resolution", 0.0))
        for o, meas in m.ripple_pp.items():
            ok = abs(meas) > RESOLVED * rres and meas != 0
            rows.append(dict(q="ripple_pp", out=o, meas=meas, model=mod_r[o], res=rres,
                             rel=abs(mod_r[o] - meas) / abs(meas) if ok else None,
                             diag=None if fo is None else fo[o]))
    return rows


def evaluate(sets: dict, drop_timing: bool) -> dict:
    """sets: label -> measurements. Per-sample rows and the worst figures."""
    out = dict(rows=[], worst={}, n_res=0, n_unres=0, unresolved_samples=set())
    for label, ms in sets.items():
        for m in ms:
            for r in compare(m, drop_timing):
                r.update(set=label, sample=m.sample)
                out["rows"].append(r)
                if r["rel"] is None:
                    out["n_unres"] += 1
                    out["unresolved_samples"].add((label, m.sample))
                else:
                    out["n_res"] += 1
                    w = out["worst"].get(r["q"])
                    if w is None or r["rel"] > w["rel"]:
                        out["worst"][r["q"]] = r
    return out


def _fmt(r):
    if r["q"] == "ratio_error":
        diag = "" if r["diag"] is None else f"  (+Q {r['diag']:+.3e})"
        return (f"{r['set']:>9s} {r['sample']:3d} {'ratio err':9s} {r['out']:4s} transistor {r['meas']:+.3e}  "
                f"model {r['model']:+.3e}  resol {r['res']:.1e}  "
                f"{'unresolved' if r['rel'] is None else format(r['rel'], '.1%'):>10s}{diag}")
    diag = "" if r["diag"] is None else f"  (1st order {r['diag'] * 1e9:.1f})"
    return (f"{r['set']:>9s} {r['sample']:3d} {'ripple nA':9s} {r['out']:4s} transistor {r['meas'] * 1e9:10.1f}  "
            f"model {r['model'] * 1e9:10.1f}  resol {r['res'] * 1e9:.1e}  "
            f"{'unresolved' if r['rel'] is None else format(r['rel'], '.1%'):>10s}{diag}")


def report(ev: dict, cond: str, drop_timing: bool) -> int:
    for r in ev["rows"]:
        print("  " + _fmt(r))
    print(f"  {ev['n_res']} comparison(s) resolved, {ev['n_unres']} unresolved (within {RESOLVED:g} "
          f"resolutions of zero), unresolved samples: {len(ev['unresolved_samples'])}")
    for q, w in ev["worst"].items():
        print(f"  worst {q}: {w['rel']:.1%} ({w['set']} sample {w['sample']} {w['out']}: "
              f"transistor {w['meas']:+.4e}, model {w['model']:+.4e})")
    for label in dict.fromkeys(r["set"] for r in ev["rows"]):
        for q in ("ratio_error", "ripple_pp"):
            rs = [r["rel"] for r in ev["rows"] if r["set"] == label and r["q"] == q and r["rel"] is not None]
            if rs:
                print(f"  {label:>9s} {q:11s} worst {max(rs):.1%} over {len(rs)} comparison(s)")
    if ev["n_res"] == 0:
        print("  FAIL: nothing resolved, so agreement is not shown")
        return 1
    worst = max(w["rel"] for w in ev["worst"].values())
    c = spec.check("stage", "agreement", worst, cond + (", model without timing (fault)" if drop_timing else ""))
    print("  " + c.line())
    return 0 if c.passed else 1


def run(args) -> tuple[dict, str] | int:
    run_samples = bench_runner()
    if run_samples is None:
        print("olswapdac agree stage: needs the stage bench (olswapdac.stage.bench.run_samples)", file=sys.stderr)
        return NOT_BUILT
    params = inspect.signature(run_samples).parameters
    kw = {}
    if args.view != "schematic" or "view" in params:
        if "view" not in params:
            print(f"olswapdac agree stage: the {args.view} view is not built (no netlist extracted from the "
                  "stage layout; the stage bench takes no view)", file=sys.stderr)
            return NOT_BUILT
        kw["view"] = args.view
    if "jobs" in params and getattr(args, "jobs", 0):
        kw["jobs"] = args.jobs
    try:
        sets = {"nominal": run_samples(args.corner, args.vdd, args.temp, args.mc, args.seed, **kw)}
    except FileNotFoundError as e:   # no layout to extract from yet
        print(f"olswapdac agree stage: the {args.view} view is not built ({e})", file=sys.stderr)
        return NOT_BUILT
    if "fault" in params and not getattr(args, "nominal_only", False):
        try:
            sets["stretched"] = run_samples(args.corner, args.vdd, args.temp, args.mc, args.seed,
                                            fault=ASYM_FAULT, **kw)
        except ValueError as e:      # e.g. the extracted view exists for the fault-free layout only
            print(f"olswapdac agree stage: no stretched set in the {args.view} view ({e})")
    n = sum(len(v) for v in sets.values())
    cond = (f"{args.view}, {args.corner} {args.vdd:g} V {args.temp:g} C, {n} sample(s) "
            f"({', '.join(f'{k} {len(v)}' for k, v in sets.items())}), seed {args.seed}")
    return sets, cond


def main(args) -> int:
    got = run(args)
    if isinstance(got, int):
        return got
    sets, cond = got
    drop = bool(getattr(args, "drop_timing", False))
    print(f"olswapdac agree stage: {cond}" + ("  [model without its timing term]" if drop else ""))
    return report(evaluate(sets, drop), cond, drop)
