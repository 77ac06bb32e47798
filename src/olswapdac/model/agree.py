"""olswapdac agree stage: the behavioural model against the transistor view, sample by sample.

Each StageMeasurement carries the inputs the model takes (element currents per phase, phase and
transition timings, transition charges, the filter) and, separately, what the transient itself gave
(ratio_error, ripple_pp). The model is fed the inputs only; its answer is held against the transient's.
A sample whose measured ratio error lies within ten resolutions of zero is unresolved: it is reported,
never counted as agreement (a model that says zero would otherwise "agree" with noise).
"""
from __future__ import annotations

import inspect
import sys

from ..common import spec
from ..common.measurement import StageMeasurement
from .divider import filter_taus, from_measurement

RESOLVED = 10.0      # measured |error| must exceed this many resolutions to be compared
NOT_BUILT = 4        # as cli.NOT_BUILT: sign-off lists it as not built, not as a pass


def bench_runner():
    try:
        from ..stage import bench  # noqa: PLC0415 - built by the stage teammate
    except ImportError:
        return None
    return getattr(bench, "run_samples", None)


def compare(m: StageMeasurement, drop_timing: bool = False) -> list[dict]:
    """Rows (quantity, output, measured, model, rel diff or None if unresolved) for one sample."""
    div = from_measurement(m)
    if drop_timing:
        div = div.drop_timing()
    rows = []
    model_err = div.ratio_errors()
    res = m.resolution if m.resolution == m.resolution else 0.0
    for o, meas in m.ratio_error.items():
        mod = float(model_err[o])
        ok = abs(meas) > RESOLVED * res and meas != 0
        rows.append(dict(q="ratio_error", out=o, meas=meas, model=mod,
                         rel=abs(mod - meas) / abs(meas) if ok else None))
    if m.ripple_pp:
        filt = div.filtered(filter_taus(m.filter))
        rres = float(m.extra.get("ripple_resolution", 0.0))
        for o, meas in m.ripple_pp.items():
            mod = float(filt[o].pp)
            ok = abs(meas) > RESOLVED * rres and meas != 0
            rows.append(dict(q="ripple_pp", out=o, meas=meas, model=mod,
                             rel=abs(mod - meas) / abs(meas) if ok else None))
    return rows


def report(ms: list[StageMeasurement], drop_timing: bool, condition: str) -> int:
    worst, n_res, n_unres = 0.0, 0, 0
    for m in ms:
        for r in compare(m, drop_timing):
            if r["rel"] is None:
                n_unres += 1
                tag = "unresolved"
            else:
                n_res += 1
                worst = max(worst, r["rel"])
                tag = f"{r['rel']:.1%}"
            print(f"  sample {m.sample:3d} {r['q']:11s} {r['out']:4s} transistor {r['meas']:+.4e}  "
                  f"model {r['model']:+.4e}  diff {tag}")
    print(f"  {n_res} comparison(s) resolved, {n_unres} unresolved (within {RESOLVED:g} resolutions of zero)")
    if n_res == 0:
        print("  FAIL: nothing resolved, so agreement is not shown")
        return 1
    c = spec.check("stage", "agreement", worst, condition + (", model without timing (fault)" if drop_timing else ""))
    print("  " + c.line())
    return 0 if c.passed else 1


def main(args) -> int:
    run_samples = bench_runner()
    if run_samples is None:
        print("olswapdac agree stage: needs the stage bench (olswapdac.stage.bench.run_samples)", file=sys.stderr)
        return NOT_BUILT
    kw = {}
    params = inspect.signature(run_samples).parameters
    for name in ("view", "jobs"):
        if name in params:
            kw[name] = getattr(args, name)
    if "view" not in kw and args.view != "schematic":
        raise ValueError(f"the stage bench takes no view: cannot run the {args.view} view")
    ms = run_samples(args.corner, args.vdd, args.temp, args.mc, args.seed, **kw)
    cond = f"{args.view}, {args.corner} {args.vdd:g} V {args.temp:g} C, {len(ms)} sample(s), seed {args.seed}"
    print(f"olswapdac agree stage: {cond}")
    return report(ms, bool(getattr(args, "drop_timing", False)), cond)
