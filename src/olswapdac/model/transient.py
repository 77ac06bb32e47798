"""The model's inputs read back from one transistor-level transient (the stage bench's own wrdata file).

Everything here is taken inside the bench's averaging window [a, b] only (whole rotation periods after
settling), so the inputs and the compared answers (the bench's ratio_error and ripple_pp over the same
window) come from the same stretch of the same transient:
  * phase timings from the ring counter's gate outputs g0..g3 at mid-supply: T_p = fall - rise of g_p,
    transition after p = rise of g_(p+1) - fall of g_p (< 0: overlap), averaged over the window's periods;
  * element currents I[k, p]: the current of mirror element k, averaged over the middle half of each
    phase p in the window;
  * the transition charge each slot takes beyond what the steady currents give (a diagnostic, never
    fed to the model: feeding it would make the averaged answer an identity of integrals);
  * the ripple's own resolution: |p-p over the last rotation period - p-p over the one before|.
"""
from __future__ import annotations

from pathlib import Path

import numpy as np

from ..common.measurement import N_EL, OUTPUTS, StageMeasurement, slot_of


def _integ(t, y, a, b):
    m = (t > a) & (t < b)
    tt = np.concatenate([[a], t[m], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[m], [np.interp(b, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def _crossings(t, v, level, rising):
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def load_waves(m: StageMeasurement) -> dict:
    from ..common.ngspice import read_wrdata
    from ..stage import bench  # the bench's own vector names, in its write order
    names, _ = bench._saves()
    try:
        return read_wrdata(Path(m.extra["rundir"]) / "out.dat", names)
    except ValueError as e:
        # the extracted view writes other probes (combined in the bench); their names are not recorded
        raise RuntimeError(f"sample {m.sample}: the transient's vectors are not the schematic's ({e}); the "
                           "agreement needs the bench to record its wrdata names and probe combination "
                           "per sample") from e


def inputs(m: StageMeasurement, d: dict | None = None) -> dict:
    """{T, tr, I, q_excess, ripple_resolution, n_periods} from the transient of sample m."""
    d = load_waves(m) if d is None else d
    t = d["x"]
    a, b = m.extra["window"]
    t_rot = m.extra["t_rot"]
    lvl = m.vdd / 2
    rise = [_crossings(t, d[f"g{p}"], lvl, True) for p in range(4)]
    fall = [_crossings(t, d[f"g{p}"], lvl, False) for p in range(4)]
    T = [[] for _ in range(4)]
    tr = [[] for _ in range(4)]
    cur = [[[] for _ in range(4)] for _ in range(N_EL)]
    spans = [[] for _ in range(4)]   # (rise, fall) of each whole phase inside the window
    for p in range(4):
        for r0 in rise[p]:
            f = fall[p][fall[p] > r0]
            if not len(f):
                continue
            f0 = f[0]
            nr = rise[(p + 1) % 4][rise[(p + 1) % 4] > r0]
            # a phase belongs to the window if its centre does: every phase once per period
            c = 0.5 * (r0 + f0)
            if not (a <= c < b):
                continue
            T[p].append(f0 - r0)
            spans[p].append((r0, f0))
            if len(nr):
                tr[p].append(nr[0] - f0)
            t0, t1 = r0 + 0.25 * (f0 - r0), r0 + 0.75 * (f0 - r0)
            for k in range(N_EL):
                cur[k][p].append(_integ(t, d[f"el{k}"], t0, t1) / (t1 - t0))
    n_per = [len(x) for x in T]
    if min(n_per) < 1 or min(len(x) for x in tr) < 1:
        raise ValueError(f"sample {m.sample}: phases found in the window {n_per}: no rotation to compare")
    Tm = np.array([np.mean(x) for x in T])
    trm = np.array([np.mean(x) for x in tr])
    I = np.array([[np.mean(c) for c in row] for row in cur])
    # transition charge beyond the steady levels, per slot, around each transition (diagnostic)
    slot_i = [sum(d[f"sw{k}{p}"] for k in range(N_EL) for p in range(4) if slot_of(k, p) == s) for s in range(4)]
    steady = np.zeros((4, 4))
    for p in range(4):
        for k in range(N_EL):
            steady[p, slot_of(k, p)] += I[k, p]
    q = np.zeros((4, 4))
    cnt = np.zeros(4)
    for p in range(4):
        pn = (p + 1) % 4
        for (r0, f0) in spans[p]:
            nr = rise[pn][rise[pn] > r0]
            if not len(nr):
                continue
            lo, hi = min(f0, nr[0]), max(f0, nr[0])   # the transition interval
            w0, w1 = lo - 100e-9, hi + 200e-9
            if w1 > t[-1]:
                continue
            for s in range(4):
                model_q = steady[p, s] * (lo - w0) + steady[pn, s] * (w1 - hi)
                if nr[0] < f0:   # overlap: the model's half-and-half rule
                    model_q += 0.5 * (steady[p, s] + steady[pn, s]) * (hi - lo)
                q[p, s] += _integ(t, slot_i[s], w0, w1) - model_q
            cnt[p] += 1
    q = q / np.maximum(cnt, 1)[:, None]
    # ripple's own resolution: the p-p over the last period against the period before
    iout = {o: -d[f"i_{o}"] for o in OUTPUTS}
    last = (t >= b - t_rot) & (t <= b)
    prev = (t >= b - 2 * t_rot) & (t <= b - t_rot)
    rres = max(abs(float(np.ptp(iout[o][last]) - np.ptp(iout[o][prev]))) for o in OUTPUTS) if prev.any() else 0.0
    return dict(T=Tm, tr=trm, I=I, q_excess=q, ripple_resolution=rres, n_periods=min(n_per))
