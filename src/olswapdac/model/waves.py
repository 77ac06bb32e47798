"""The event-level quantities of one rotated-divider transient, read from its waveforms (one place for both
the stage bench, which records them in its StageMeasurement, and the agreement, which reads them back).

Everything is taken inside the averaging window [a, b] (whole rotation periods after settling):
  * phases: a phase belongs to the window if its centre (mid-supply rise..fall of its gate) does, so each
    phase counts once per period and nothing from before the window (e.g. the first phase after reset)
    leaks in;
  * T[p] = fall - rise of gate p; tr[p] = rise of gate p+1 - fall of gate p (< 0: overlap), averaged;
  * I[k, p]: element k's current (device ids) averaged over the quiet interior of each phase p, between
    the end of the transition window before it and the start of the one after it (quiet_interior). Not
    the phase's middle: the clock's falling edge lies there (0.5 us after the rise), and in the extracted
    view it reaches element 0 through the layout's wiring (a dip of 6e-5 for ~50 ns, absent in the
    schematic). Taken into a steady level, that once-per-phase charge was scaled with the phase's length
    by the timing term: the model missed 2.5e-8 of ratio error per 0.1 clock of stretch, the same on every
    sample (issue 23). In the transition window's tail the event is counted once, where it happens;
  * q_excess[p, s]: the charge slot s takes around the transition after phase p *beyond* what the steady
    levels and the overlap rule give (the model's event arithmetic), from the switch currents, averaged
    over the window's transitions. Window around each transition: [lo - Q_PRE, hi + Q_POST] with lo, hi
    the two gate crossings; the excess is local to the interchange (docs/agreement.md holds this window
    against a wider window on every nominal sample); with it its first moment over the fast
    part and its slow tail in bins (transition_excess);
  * closure: the ratio error of the slot charges carried by the switch currents (device ids) minus the
    ratio error at the outputs over the same window: what reaches the outputs that no device current
    carries (the transistor view's own bookkeeping, reported beside the comparison).
"""
from __future__ import annotations

import numpy as np

from olswapdac.model.measurement import N_EL, OUTPUTS, ratio_errors, slot_of

# at ff -40 C the element currents still settle 200..600 ns after an interchange: with the window ending at
# hi + 200 ns the model missed ~2e-9 of ratio error (21 % on a sample whose error is 1e-8)
Q_PRE, Q_POST = 100e-9, 600e-9
GLITCH_PRE, GLITCH_POST = 5e-9, 10e-9     # the fast part: gate edges and the handover
# the slow part after it, resolved in bins (edges after the transition's end, up to Q_POST)
TAIL_EDGES = np.array([10e-9, 20e-9, 35e-9, 50e-9, 75e-9, 100e-9, 150e-9, 200e-9, 300e-9, 450e-9, 600e-9])
# the fast part itself resolved in time: GLITCH_BINS equal bins over [lo - GLITCH_PRE, hi + GLITCH_POST] of each
# transition (the slot node's fast charge-in/charge-out that the output sees through the ladder's R1)
GLITCH_BINS = 150


def integ(t, y, a, b) -> float:
    """Integral of y over [a, b] (trapezoid on the simulator's points, interpolated ends)."""
    m = (t > a) & (t < b)
    tt = np.concatenate([[a], t[m], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[m], [np.interp(b, t, y)]])
    return float(np.sum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt)))


def cum_integ(t, y, edges) -> np.ndarray:
    """Integral of y from edges[0] to each of edges (trapezoid on the simulator's points and the edges,
    linear interpolation between points): integ over consecutive edges, in one pass."""
    lo, hi = edges[0], edges[-1]
    m = (t > lo) & (t < hi)
    tt = np.concatenate([edges, t[m]])
    order = np.argsort(tt, kind="stable")
    tt = tt[order]
    yy = np.interp(tt, t, y)
    c = np.concatenate([[0.0], np.cumsum(0.5 * (yy[1:] + yy[:-1]) * np.diff(tt))])
    pos = np.empty(len(order), int)
    pos[order] = np.arange(len(order))
    return c[pos[:len(edges)]]


def crossings(t, v, level, rising) -> np.ndarray:
    s = v - level
    idx = np.nonzero((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] >= 0) & (s[1:] < 0))[0]
    return t[idx] - s[idx] * (t[idx + 1] - t[idx]) / (s[idx + 1] - s[idx])


def phases(d: dict, a: float, b: float, level: float) -> list[list[tuple]]:
    """Per phase p, the (rise, fall, next rise) of gate p for each phase whose centre lies in [a, b)."""
    t = d["x"]
    rise = [crossings(t, d[f"g{p}"], level, True) for p in range(4)]
    fall = [crossings(t, d[f"g{p}"], level, False) for p in range(4)]
    out = [[] for _ in range(4)]
    for p in range(4):
        nxt = rise[(p + 1) % 4]
        for r0 in rise[p]:
            f = fall[p][fall[p] > r0]
            if not len(f) or not (a <= 0.5 * (r0 + f[0]) < b):
                continue
            nr = nxt[nxt > r0]
            out[p].append((r0, f[0], nr[0] if len(nr) else float("nan")))
    return out


MIN_QUIET = 100e-9     # the shortest quiet interior a phase may have (the nominal phase has ~300 ns)


def quiet_interior(d: dict, spans: list, level: float) -> list[list[tuple]]:
    """Per phase p, for each of its spans, (u0, u1): from the end of the transition window into the phase
    (hi + Q_POST, hi the later of gate p-1's fall and gate p's rise) to the start of the one after it
    (lo - Q_PRE, lo the earlier of gate p's fall and gate p+1's rise). Everything outside lies in some
    transition window, whose excess charge and tail the model carries once per transition."""
    t = d["x"]
    fall = [crossings(t, d[f"g{p}"], level, False) for p in range(4)]
    out = [[] for _ in range(4)]
    for p in range(4):
        prev = fall[(p - 1) % 4]
        for r, f, nr in spans[p]:
            pf = prev[np.abs(prev - r) < 0.5 * (f - r)]    # gate p-1's fall at this phase's start
            hi = max(r, float(pf[0])) if len(pf) else r
            lo = min(f, nr) if nr == nr else f
            u0, u1 = hi + Q_POST, lo - Q_PRE
            if u1 - u0 < MIN_QUIET:
                raise ValueError(f"phase {p} at {r:.4g} s has {max(u1 - u0, 0) * 1e9:.0f} ns between its "
                                 f"transition windows, less than {MIN_QUIET * 1e9:.0f} ns: no steady level")
            out[p].append((u0, u1))
    return out


def transitions(spans: list):
    """(p, p+1, lo, hi, overlap) of each whole transition after a window phase: lo, hi the two gates'
    mid-supply crossings (falling gate p, rising gate p+1), overlap when the rising one comes first."""
    for p in range(4):
        for (_, f0, nr) in spans[p]:
            if nr == nr:
                yield p, (p + 1) % 4, min(f0, nr), max(f0, nr), nr < f0


def slot_currents(d: dict) -> list[np.ndarray]:
    return [sum(d[f"sw{k}{p}"] for k in range(N_EL) for p in range(4) if slot_of(k, p) == s) for s in range(4)]


def steady_slots(I: np.ndarray) -> np.ndarray:
    """[p, s]: the steady current of slot s in phase p from the element currents I[k, p]."""
    st = np.zeros((4, 4))
    for p in range(4):
        for k in range(N_EL):
            st[p, slot_of(k, p)] += I[k, p]
    return st


def cgd(d: dict, k: int, p: int) -> np.ndarray:
    """Gate-to-drain capacitance of switch (k, p) along the transient: the kit model's intrinsic
    transcapacitance cdg plus its gate-drain overlap cgdol (both bias dependent)."""
    return d[f"cdg{k}{p}"] + d.get(f"cov{k}{p}", 0.0)


def _moment_window(lo, hi):
    return lo - GLITCH_PRE, hi + GLITCH_POST


def ddt(t: np.ndarray, y: np.ndarray) -> np.ndarray:
    """dy/dt on the transient's own points; repeated time points (ngspice writes some at breakpoints,
    more with a tight trtol) are skipped, else np.gradient divides by zero."""
    keep = np.concatenate([[True], np.diff(t) > 0])
    return np.interp(t, t[keep], np.gradient(y[keep], t[keep]))


SLOT_NET_OF = {"o2": 0, "o1a": 2, "o1b": 3}   # the slot that stands for each output's slot net


def wiring_coupling(d: dict) -> dict:
    """{slot: current} the extracted wiring capacitance couples into each output's slot net, minus the sum
    of C dV/dt over the probed nets that move at an interchange (d["couple"]: {output: {probe: C}}, from
    stage.bench.slot_coupling; the node's own swing, mV against the aggressors' tens of mV to volts, is
    left out). Empty for the schematic, which has no wiring."""
    cp = d.get("couple") or {}
    t = d["x"]
    out = {}
    for o, cs in cp.items():
        terms = [(c, n) for n, c in cs.items() if not n.startswith("_") and n in d and c > 0]
        if terms:
            # an aggressor rising pushes charge into the slot net: the slot then draws that much less
            # (slot currents count what the slot sinks, as -cgd dVg/dt does for the gates)
            out[SLOT_NET_OF[o]] = -sum(c * ddt(t, d[n]) for c, n in terms)
    return out


def transition_excess(d: dict, spans: list, I: np.ndarray, pre: float = Q_PRE, post: float = Q_POST,
                      tail_out: np.ndarray | None = None, glitch_out: np.ndarray | None = None):
    """(q, q1, qg, qg1), each [p, s], averaged over the window's transitions after phase p:
    q: charge the switch currents (device ids) put into slot s around the transition beyond the steady
    levels and the model's overlap rule (half and half while both gates are above mid-supply; a gap
    carries nothing), over [lo - pre, hi + post]; q1: its first moment about lo (the transition's start)
    over the glitch window [lo - GLITCH_PRE, hi + GLITCH_POST];
    qg, qg1: charge and moment of the gate-to-drain coupling of the two switches that move on slot s,
    -cgd(t) dVg/dt with the kit model's own bias-dependent capacitances along the gate waveforms
    (zero when the transient has no cdg vectors), plus, in the extracted view, the wiring coupling of the
    slot net to the probed nets that move (wiring_coupling: extracted C times the probed dV/dt).
    tail_out (4, 4, len(TAIL_EDGES) - 1), when given, receives the slow part of q resolved in time: the
    mean excess current in each bin [hi + TAIL_EDGES[j], hi + TAIL_EDGES[j + 1]).
    glitch_out (4, 4, GLITCH_BINS), when given, receives the fast part resolved in time: the excess charge
    (switch currents and gate-to-drain coupling beyond the model's piecewise levels) in each of GLITCH_BINS
    equal bins over the glitch window [lo - GLITCH_PRE, hi + GLITCH_POST] (bin j of a transition of length
    hi - lo is centred at lo - GLITCH_PRE + (j + 1/2) (hi - lo + GLITCH_PRE + GLITCH_POST) / GLITCH_BINS)."""
    t = d["x"]
    slot_i = slot_currents(d)
    st = steady_slots(I)
    has_cdg = "cdg00" in d
    dg = {p: ddt(t, d[f"g{p}"]) for p in range(4)} if has_cdg else {}
    ic = wiring_coupling(d)
    out = np.zeros((4, 4, 4))
    tail = np.zeros((4, 4, len(TAIL_EDGES) - 1))
    glitch = np.zeros((4, 4, GLITCH_BINS))
    cnt = np.zeros(4)
    for p, pn, lo, hi, ov in transitions(spans):
        w0, w1 = lo - pre, hi + post
        if w1 > t[-1]:
            continue
        m0, m1 = _moment_window(lo, hi)
        for s in range(4):
            a, b = st[p, s], st[pn, s]
            mid = 0.5 * (a + b) if ov else 0.0
            mq = a * (lo - w0) + mid * (hi - lo) + b * (w1 - hi)
            out[0, p, s] += integ(t, slot_i[s], w0, w1) - mq
            # moment about lo over the glitch window, the model's piecewise levels subtracted exactly
            mm = -a * (lo - m0) ** 2 / 2 + mid * (hi - lo) ** 2 / 2 + b * ((m1 - lo) ** 2 - (hi - lo) ** 2) / 2
            out[1, p, s] += integ(t, (t - lo) * slot_i[s], m0, m1) - mm
            for j, (e0, e1) in enumerate(zip(TAIL_EDGES[:-1], TAIL_EDGES[1:])):
                tail[p, s, j] += integ(t, slot_i[s], hi + e0, hi + e1) / (e1 - e0) - b
            ig = 0.0
            if has_cdg:
                kl, ka = (s - p) % 4, (s - pn) % 4          # leaving (gate p), arriving (gate p+1)
                ig = -(cgd(d, kl, p) * dg[p] + cgd(d, ka, pn) * dg[pn])
            if s in ic:
                ig = ig + ic[s]
            if has_cdg or s in ic:
                out[2, p, s] += integ(t, ig, m0, m1)
                out[3, p, s] += integ(t, (t - lo) * ig, m0, m1)
            if glitch_out is not None:
                ge = np.linspace(m0, m1, GLITCH_BINS + 1)
                # the model's level over each bin: a before lo, mid on [lo, hi], b after hi
                lev = a * np.clip(np.minimum(ge[1:], lo) - ge[:-1], 0, None) \
                    + mid * np.clip(np.minimum(ge[1:], hi) - np.maximum(ge[:-1], lo), 0, None) \
                    + b * np.clip(ge[1:] - np.maximum(ge[:-1], hi), 0, None)
                glitch[p, s] += np.diff(cum_integ(t, slot_i[s] + ig, ge)) - lev
        cnt[p] += 1
    if not np.all(cnt > 0):
        # a phase whose handover the window never holds whole has no measured charge (not a charge of 0)
        raise ValueError(f"transitions after phase(s) {[int(p) for p in np.flatnonzero(cnt == 0)]} lie "
                         f"outside the window ({t[0]:.4g}..{t[-1]:.4g} s): their charge is not measured")
    out /= cnt[None, :, None]
    tail /= cnt[:, None, None]
    glitch /= cnt[:, None, None]
    # -cdg dVg/dt leaves out the other terminals' terms, so its net charge over a period need not vanish as
    # the real (conserved) terminal charge does: hold it to zero per slot over the period
    out[2] -= out[2].mean(0, keepdims=True)
    if tail_out is not None:
        tail_out[...] = tail
    if glitch_out is not None:
        glitch_out[...] = glitch
    return out[0], out[1], out[2], out[3]


def event_inputs(d: dict, a: float, b: float, level: float, t_rot: float) -> dict:
    """{T, tr, I, q_excess, closure, ripple_resolution, n_periods} of the window [a, b]; T etc. are NaN when
    no phase turns in the window (ring counter stopped)."""
    t = d["x"]
    spans = phases(d, a, b, level)
    n_per = [len(s) for s in spans]
    nan4 = np.full(4, np.nan)
    if min(n_per) < 1:
        return dict(T=nan4, tr=nan4, I=np.full((N_EL, 4), np.nan), q_excess=np.full((4, 4), np.nan),
                    q_moment=np.full((4, 4), np.nan),
                    closure=float("nan"), ripple_resolution=float("nan"), n_periods=0)
    T = np.array([np.mean([f - r for r, f, _ in s]) for s in spans])
    tr = np.array([np.nanmean([nr - f for _, f, nr in s]) for s in spans])
    quiet = quiet_interior(d, spans, level)
    I = np.zeros((N_EL, 4))
    for p in range(4):
        for k in range(N_EL):
            I[k, p] = np.mean([integ(t, d[f"el{k}"], u0, u1) / (u1 - u0) for u0, u1 in quiet[p]])
    tail = np.zeros((4, 4, len(TAIL_EDGES) - 1))
    glitch = np.zeros((4, 4, GLITCH_BINS))
    q, q1, qg, qg1 = transition_excess(d, spans, I, tail_out=tail, glitch_out=glitch)
    slot_i = slot_currents(d)
    sa = [integ(t, slot_i[s], a, b) for s in range(4)]
    by_ids = ratio_errors({o: sum(sa[s] for s in sl) for o, sl in OUTPUTS.items()})
    at_out = ratio_errors({o: -integ(t, d[f"i_{o}"], a, b) for o in OUTPUTS})
    closure = max(abs(by_ids[o] - at_out[o]) for o in OUTPUTS)
    # the ripple's own resolution: the p-p over the last period against the period before
    last = (t >= b - t_rot) & (t <= b)
    prev = (t >= b - 2 * t_rot) & (t <= b - t_rot)
    rres = max(abs(float(np.ptp(d[f"i_{o}"][last]) - np.ptp(d[f"i_{o}"][prev]))) for o in OUTPUTS) \
        if prev.any() else 0.0
    q_tail = (tail * np.diff(TAIL_EDGES)).sum(-1)
    return dict(T=T, tr=tr, I=I, q_excess=q + qg, q_moment=q1 + qg1, q_ids=q, q_gate=qg,
                q_fast=q + qg - q_tail, tail=tail, tail_edges=TAIL_EDGES, glitch=glitch,
                glitch_window=(GLITCH_PRE, GLITCH_POST), closure=closure, closure_by_output={o: by_ids[o] - at_out[o] for o in OUTPUTS},
                ripple_resolution=rres, n_periods=min(n_per))
