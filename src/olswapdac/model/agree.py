"""olswapdac agree stage: the behavioural model against the transistor view, sample by sample.

For each Monte Carlo sample the model is fed what the transient gave as *inputs* (read back from the
bench's own waveform file inside its averaging window, model.waves): element currents per element and
phase (device currents mid-phase), the phase and transition timings of the ring counter's gate outputs at
mid-supply, and the excess transition charge per transition and slot (what the switch currents put into a
slot around an interchange beyond the steady levels and the overlap rule). The model is then the event
arithmetic of these measured currents, timings and transition charges: timing x currents, the overlap
rule, the charge impulses, and the 2-RC ladder for the ripple (the impulses become the interchange
glitch). Its averaged ratio errors and ripple are held against the ones the bench measured at the outputs
on the same window of the same transient.

What that tests: that these three measured event quantities, combined by the model's arithmetic, account
for the averaged output error and the filtered ripple (steady element currents, the gate-defined timing,
local transition charges, the ladder; nothing else reaching the outputs). What it does not test: that
the model can *predict* the transition charge; that charge is measured, not derived (see
docs/agreement.md for the measured charge against a physical estimate). Where the timing term dominates
(the stretched sets) the comparison is a test of the timing arithmetic proper.

Sets at each condition: nominal timing, and a documented swept phase stretch (phase 1 lasts STRETCHES
clock periods, the bench's stretch knob, mismatch only). A comparison whose measured figure lies within
ten floors of zero (spec.yaml agreement.compare: the larger of the figure's resolution and the closure)
is unresolved: it is reported, never counted as agreement. Reported beside each row, never counted: the
model without its transition term, and the closure (switch-current charges against the outputs: what
reaches the outputs that no device current carries).
"""
from __future__ import annotations

import math

import numpy as np

from olswapdac.blocks.stage import bench
from olswapdac.flow import open_figures, spec
from olswapdac.model import transient
from olswapdac.model.divider import Divider
from olswapdac.model.measurement import OUTPUTS, StageMeasurement
from olswapdac.model.ripple import first_order_steady, ladder_steady

_COMPARE = spec.row("stage", "agreement")["compare"]   # what is compared and its floor (spec.yaml, with the reason)
RESOLVED = float(_COMPARE["floor_factor"])   # a held figure exceeds this many times its floor
LIMIT = spec.limit("stage", "agreement")   # the specification's 20 %, read from spec.yaml
STRETCHES = (1.02, 1.1)   # the swept phase stretch of the agreement suite (phase 1, clock periods)


def within_limit(rel: float) -> bool:
    """A relative difference held against the agreement row: the one judge of agree and agree_report."""
    return bool(spec.passes("stage", "agreement", rel))


def agrees(ev: dict) -> bool:
    """An evaluation agrees when something was resolved and its worst comparison is within the limit."""
    return ev["n_res"] > 0 and within_limit(max(w["rel"] for w in ev["worst"].values()))


def model_inputs(m: StageMeasurement) -> dict:
    """From the transient when the sample has its waveform file; else the measurement's own fields
    (closed-form unit tests, which have no transient)."""
    if "rundir" in m.extra:
        return transient.inputs(m)
    n = len(m.phase_durations)
    return dict(T=np.array(m.phase_durations), tr=np.array(m.transition_durations or [0.0] * n),
                I=np.array(m.element_currents),
                q_excess=np.array(m.transition_charge) if m.transition_charge else None,
                q_moment=np.array(m.transition_moment) if m.transition_moment else None,
                closure=float("nan"), ripple_resolution=float(m.extra.get("ripple_resolution", 0.0)))


def ripple_pp(div: Divider, filt: dict) -> dict:
    """p-p of each output after its filter: the 2-RC ladder when the bench reports one (order 2)."""
    d, u, q = div.segments()
    uo, qo = div.to_outputs(u), div.to_outputs(q)
    out = {}
    for o in div.outputs:
        if int(filt.get("order", 1)) == 2:
            f = filt[o]
            out[o] = float(ladder_steady(d, uo[o], qo[o], f["r1"], f["r2"], f["c1"], f["c2"]).pp)
        else:
            tau = filt["tau"][o] if isinstance(filt["tau"], dict) else filt["tau"]
            out[o] = float(first_order_steady(d, uo[o], qo[o], tau).pp)
    return out


def model_of(x: dict, rotation: bool = True) -> Divider:
    """The event model of one sample's measured inputs: with the transition term's fast part (charge and
    moment) and, when measured, its slow tail resolved in time."""
    if x.get("tail") is not None:
        return Divider(x["I"], x["T"], x["tr"], x["q_fast"], "lost", OUTPUTS, rotation, x["q_moment"],
                       x["tail"], x["tail_edges"], x.get("glitch"), x.get("glitch_window"))
    return Divider(x["I"], x["T"], x["tr"], x.get("q_excess"), "lost", OUTPUTS, rotation, x.get("q_moment"))


def floor(m: StageMeasurement, x: dict, q: str) -> float:
    """The floor of quantity q on one sample (spec.yaml agreement.compare): the largest of its named floors,
    the ratio error's resolution (the bench's convergence figure) and closure (the sample's worst output),
    the ripple's resolution; a floor not measured (NaN: no transient behind the sample) counts as 0."""
    have = {"resolution": m.resolution, "closure": abs(float(x.get("closure", float("nan")))),
            "ripple_resolution": float(x.get("ripple_resolution", float("nan")))}
    vals = [float(have[k]) for k in _COMPARE[f"{q}_floor"]]
    return max([v for v in vals if v == v] + [0.0])


def _numbers(m: StageMeasurement, q: str, o: str, meas, mod) -> None:
    """Refuse a comparison whose transistor or model figure is not a number (a NaN would pass or fail the
    worst pick by its place in the list)."""
    bad = [f"{k} {float(v)!r}" for k, v in (("transistor", meas), ("model", mod)) if not math.isfinite(float(v))]
    if bad:
        raise ValueError(f"{m.corner} {m.vdd:g} V {m.temp:g} C seed {m.seed} sample {m.sample}: {q} of {o}: "
                         f"{', '.join(bad)} is not a number; nothing is compared")


def compare(m: StageMeasurement, x: dict | None = None) -> list[dict]:
    """Rows (q, out, meas, model, rel or None if unresolved, diag = the model without its transition term,
    closure, phys = the ratio error with the physical handover estimate (model.transition) in place of the
    measured switch-current charge, when the transient has its inputs) for one sample."""
    x = model_inputs(m) if x is None else x
    div = model_of(x, bool(m.rotation))
    bare = div.without_transition_term()
    model_err, bare_err = div.ratio_errors(), bare.ratio_errors()
    phys_err = {}
    if x.get("q_handover") is not None:   # the physical estimate in place of the measured switch-current part
        ph = Divider(x["I"], x["T"], x["tr"], x["q_handover"] + x["q_gate"], "lost", OUTPUTS, bool(m.rotation))
        phys_err = ph.ratio_errors()
    res = floor(m, x, "ratio_error")
    clo = x.get("closure_by_output", {})
    rows = []
    for o, meas in m.ratio_error.items():
        mod = float(model_err[o])
        _numbers(m, "ratio error", o, meas, mod)
        ok = abs(meas) > RESOLVED * res and meas != 0
        rows.append(dict(q="ratio_error", out=o, meas=meas, model=mod, res=res,
                         rel=abs(mod - meas) / abs(meas) if ok else None,
                         diag=float(bare_err[o]), closure=clo.get(o, float("nan")),
                         phys=float(phys_err[o]) if phys_err else None))
    if m.ripple_pp:
        mod_r, bare_r = ripple_pp(div, m.filter), ripple_pp(bare, m.filter)
        rres = floor(m, x, "ripple_pp")
        for o, meas in m.ripple_pp.items():
            _numbers(m, "ripple", o, meas, mod_r[o])
            ok = abs(meas) > RESOLVED * rres and meas != 0
            rows.append(dict(q="ripple_pp", out=o, meas=meas, model=mod_r[o], res=rres,
                             rel=abs(mod_r[o] - meas) / abs(meas) if ok else None,
                             diag=bare_r[o], closure=float("nan"), phys=None))
    return rows


def evaluate(sets: dict) -> dict:
    """sets: label -> measurements. Per-sample rows and the worst figures."""
    out = dict(rows=[], worst={}, n_res=0, n_unres=0, unresolved_samples=set())
    for label, ms in sets.items():
        for m in ms:
            for r in compare(m):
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
        diag = f"  (no transition term {r['diag']:+.3e}, closure {r['closure']:+.1e})"
        return (f"{r['set']:>9s} {r['sample']:3d} {'ratio err':9s} {r['out']:4s} transistor {r['meas']:+.3e}  "
                f"model {r['model']:+.3e}  floor {r['res']:.1e}  "
                f"{'unresolved' if r['rel'] is None else format(r['rel'], '.1%'):>10s}{diag}")
    diag = f"  (no transition term {r['diag'] * 1e9:.1f})"
    return (f"{r['set']:>9s} {r['sample']:3d} {'ripple nA':9s} {r['out']:4s} transistor {r['meas'] * 1e9:10.1f}  "
            f"model {r['model'] * 1e9:10.1f}  floor {r['res'] * 1e9:.1e}  "
            f"{'unresolved' if r['rel'] is None else format(r['rel'], '.1%'):>10s}{diag}")


def report(ev: dict, cond: str, cond_data: dict | None = None) -> int:
    for r in ev["rows"]:
        print("  " + _fmt(r))
    print(f"  {ev['n_res']} comparison(s) resolved, {ev['n_unres']} unresolved (within {RESOLVED:g} "
          f"floors of zero: resolution, closure), unresolved samples: {len(ev['unresolved_samples'])}")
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
    c = spec.check("stage", "agreement", worst, cond, dict(cond_data or {}))
    print("  " + c.line())
    return 1 if open_figures.failing([c]) else 0


def run(args, stretches: tuple[float, ...] = STRETCHES) -> tuple[dict, str]:
    """The agreement sets of one condition: the nominal samples and each stretch of stretches ; args as `olswapdac agree stage` parses them."""
    kw = dict(view=args.view, jobs=getattr(args, "jobs", 0) or None,
              # --fresh: simulate every sample again, even where its run folder holds the same deck
              reuse=not getattr(args, "fresh", False),
              res=getattr(args, "res", None), cap=getattr(args, "cap", None))     # a cross pair's R/C sections
    sets = {"nominal": bench.run_samples(args.corner, args.vdd, args.temp, args.mc, args.seed, **kw)}
    asym = [(f"stretch {st:g}", dict(stretch=st)) for st in stretches]
    # the stretched sets test the timing arithmetic: their own sample count (the stage's LONG_MC_STRETCHED)
    mc_st = args.mc if getattr(args, "stretched_mc", None) is None else args.stretched_mc
    for label, akw in asym:
        sets[label] = bench.run_samples(args.corner, args.vdd, args.temp, mc_st, args.seed, **akw, **kw)
    for label, ms in sets.items():     # both views' figures are after rotation: only from windows that show it
        bench.refuse_unrotated(ms, f"{args.corner} {args.vdd:g} V {args.temp:g} C {args.view} {label}")
    n = sum(len(v) for v in sets.values())
    cond = (f"{args.view}, {args.corner} {args.vdd:g} V {args.temp:g} C, {n} sample(s) "
            f"({', '.join(f'{k} {len(v)}' for k, v in sets.items())}), seed {args.seed}")
    return sets, cond


def main(args) -> int:
    sets, cond = run(args)
    print(f"olswapdac agree stage: {cond}")
    cd = dict(corner=args.corner, vdd=float(args.vdd), temp=float(args.temp), view=args.view, mc=args.mc,
              seed=args.seed, rc=spec.rc_tag("stage", args.corner, getattr(args, "res", None),
                                             getattr(args, "cap", None)))
    return report(evaluate(sets), cond, cd)
