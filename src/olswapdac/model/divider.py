"""Event-level model of one rotated n-way current divider (A Monolithic 14-Bit D/A Converter, sections Basic Divider Scheme, Fig. 2
for n=2, and Improved Divider Scheme, Figs. 3/4 for n=4).

Closed form per phase, never time-stepping. One rotation period is the sequence of segments
    phase 0, transition 0, phase 1, transition 1, ..., phase n-1, transition n-1
where element k feeds slot (k + p) mod n during phase p (model.measurement.slot_of). Timings follow the
StageMeasurement convention: a phase duration T_p is its gate's time active (mid-supply crossings), so an
overlap lies inside both neighbouring phases: phase p alone conducts for T_p - ov_(p-1) - ov_p, and the
period is sum(T) + sum(tr) with tr signed (gap > 0, overlap < 0).

In a transition after phase p:
  * overlap (duration < 0): both switches conduct; element k's current splits half to its old slot
    (at its phase-p value) and half to its new slot (at its phase-(p+1) value);
  * non-overlap gap (duration > 0): gap_mode "lost" drops the element current (it goes nowhere useful),
    gap_mode "hold" stores it on the element's drain and dumps it into the new slot as the next
    phase starts (an impulse);
  * the transition term: an excess charge Q[p][s] per transition and slot (measured on the transistor
    bench: what the slot takes around the interchange beyond the steady levels and the two rules above;
    switch handover and channel/drain-node charge redistribution, gate-to-drain coupling), with its
    first moment Q1[p][s] about the transition's start (C s), lands as two impulses, at the transition's
    start and end, that keep both (Q - Q1/d and Q1/d for a transition of length d; all at the start if
    d = 0), on top of the rules. A filter much slower than the glitch sees its charge and moment (a
    dipole) only. A slow part that follows the transition (tail, optional: excess current in bins after
    the transition's end) is resolved in time instead. Through the ripple filter it is the interchange
    glitch.

Every array may carry leading batch dimensions (Monte Carlo samples), so a whole population of stages is
computed at once: I (..., n, n) element currents [element k, phase p]; T (..., n) phase durations;
tr (..., n) transition durations; Q (..., n, n) excess transition charges [phase p, slot s] or None.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from olswapdac.model.measurement import OUTPUTS, StageMeasurement
from olswapdac.model.ripple import first_order_steady

# the 2-way divider of A Monolithic 14-Bit D/A Converter, section Basic Divider Scheme, Fig. 2: two slots, one output each
OUTPUTS_2WAY = {"a": (0,), "b": (1,)}


def slot_map(n: int) -> np.ndarray:
    """M[k, p, s] = 1 when element k feeds slot s in phase p."""
    k, p, s = np.ogrid[:n, :n, :n]
    return ((k + p) % n == s).astype(float)


@dataclass
class Divider:
    I: np.ndarray                 # (..., n, n) element current [k, p], A
    T: np.ndarray                 # (..., n) phase durations, s
    tr: np.ndarray | None = None  # (..., n) transition after phase p: >0 gap, <0 overlap, s
    Q: np.ndarray | None = None   # (..., n, n) excess transition charge [p, s], C (the transition term)
    gap_mode: str = "lost"
    outputs: dict | None = None   # name -> slots; default the 4-way (2I, I, I) map
    rotation: bool = True
    Q1: np.ndarray | None = None  # (..., n, n) first moment of the transition term about its start [p, s], C s
    tail: np.ndarray | None = None  # (..., n, n, nb) its slow part: excess current in bins after transition p, A
    tail_edges: np.ndarray | None = None  # (nb + 1,) bin edges after the transition's end, s
    glitch: np.ndarray | None = None  # (n, n, ng) the fast part resolved in time: charge per bin [p, s, j], C
    glitch_window: tuple | None = None  # (pre, post): the ng equal bins cover [start - pre, end + post], s

    def __post_init__(self):
        self.I = np.asarray(self.I, float)
        self.T = np.asarray(self.T, float)
        self.n = self.I.shape[-1]
        self.tr = np.zeros_like(self.T) if self.tr is None else np.asarray(self.tr, float)
        if self.Q is not None:
            self.Q = np.asarray(self.Q, float)
        if self.Q1 is not None:
            self.Q1 = np.asarray(self.Q1, float)
        if self.tail is not None:
            self.tail = np.asarray(self.tail, float)
            if self.tail_edges is None or len(self.tail_edges) != self.tail.shape[-1] + 1:
                raise ValueError("a transition tail needs its bin edges (one more than its bins)")
        if self.glitch is not None:
            self.glitch = np.asarray(self.glitch, float)
            if self.glitch_window is None:
                raise ValueError("a resolved glitch needs its window (pre, post)")
            if self.Q is None:
                raise ValueError("a resolved glitch is part of the transition term: give Q too")
        if self.outputs is None:
            self.outputs = OUTPUTS if self.n == 4 else OUTPUTS_2WAY if self.n == 2 else {
                f"s{s}": (s,) for s in range(self.n)}
        if self.gap_mode not in ("lost", "hold"):
            raise ValueError(f"gap_mode must be 'lost' or 'hold', not '{self.gap_mode}'")

    def static(self) -> "Divider":
        """No rotation: phase 0 held for ever (no interchange, no transition term)."""
        I0 = np.repeat(self.I[..., :, :1], self.n, axis=-1)
        return Divider(I0, self.T, np.zeros_like(self.tr), None, self.gap_mode, self.outputs, False)

    # -- the waveform as segments ------------------------------------------------------------------
    def without_transition_term(self) -> "Divider":
        """The same divider without its transition term (the event model before it had one)."""
        return Divider(self.I, self.T, self.tr, None, self.gap_mode, self.outputs, self.rotation)

    def segments(self):
        """(d, u, q): durations (..., 2n), slot currents (..., 2n, n) and impulses at segment start (..., 2n, n)."""
        n, I = self.n, self.I
        M = slot_map(n)
        if not self.rotation:  # element k stays on slot k
            M = np.broadcast_to(M[:, :1, :], M.shape)
        In = np.roll(I, -1, axis=-1)           # element current in phase p+1
        Mn = np.roll(M, -1, axis=1)            # slot in phase p+1
        steady = np.einsum("...kp,kps->...ps", I, M)
        ntr = np.einsum("...kp,kps->...ps", In, Mn)
        dtr = np.abs(self.tr)
        ov = np.clip(-self.tr, 0, None)
        alone = self.T - ov - np.roll(ov, 1, axis=-1)   # overlaps eat into both neighbouring phases
        if np.any(alone < 0):
            raise ValueError("an overlap is longer than the phase it lies in")
        q_next = np.zeros_like(steady)         # impulse at the start of phase p+1 (indexed by p)
        is_ov = (self.tr < 0)[..., None]
        u_tr = np.where(is_ov, 0.5 * (steady + ntr), 0.0)
        if self.gap_mode == "hold":
            q_next = np.where(is_ov, 0.0, np.einsum("...kp,kps->...ps", I, Mn) * self.tr[..., None])
        # the transition term: excess charge as impulses at the start and the end of transition p
        q_tr = np.zeros_like(steady) if self.Q is None else np.broadcast_to(self.Q, steady.shape)
        resolve = self.glitch is not None and self.T.ndim == 1
        if resolve:      # the binned part of the fast charge lands in time below; the rest at the start
            q_tr = q_tr - self.glitch.sum(-1)
        elif self.Q1 is not None:
            spread = (dtr > 0)[..., None]
            q_end = np.where(spread, self.Q1 / np.where(spread, dtr[..., None], 1.0), 0.0)
            q_tr, q_next = q_tr - q_end, q_next + q_end
        shape = self.T.shape[:-1] + (2 * n,)
        d = np.empty(shape)
        d[..., 0::2], d[..., 1::2] = alone, dtr
        u = np.empty(shape + (n,))
        u[..., 0::2, :], u[..., 1::2, :] = steady, u_tr
        q = np.zeros(shape + (n,))
        q[..., 1::2, :] = q_tr
        q[..., 0::2, :] = np.roll(q_next, 1, axis=-2)  # the dump after transition p lands at phase p+1
        tr_idx = 2 * np.arange(n) + 1                      # the transition segments
        if self.tail is not None:
            d, u, q = self._with_tail(d, u, q, steady)
            tr_idx = (3 + self.tail.shape[-1]) * np.arange(n) + 1
        if not resolve:
            return d, u, q
        return self._with_glitch(d, u, q, tr_idx, dtr)

    def _with_glitch(self, d, u, q, tr_idx, dtr):
        """The fast part resolved in time (one sample): the ng bin charges of transition p as impulses at
        their bin centres, over [start - pre, end + post] of the transition (segments split there)."""
        pre, post = self.glitch_window
        ng = self.glitch.shape[-1]
        starts = np.concatenate([[0.0], np.cumsum(d)[:-1]])
        period = d.sum()
        times, charges = [], []
        for p in range(self.n):
            w = (dtr[p] + pre + post) / ng
            times.append((starts[tr_idx[p]] - pre + (np.arange(ng) + 0.5) * w) % period)
            charges.append(self.glitch[p].T)                # (ng, n)
        times, charges = np.concatenate(times), np.concatenate(charges)
        nd, nu, nq = [], [], []
        for j in range(len(d)):
            s0, s1 = starts[j], starts[j] + d[j]
            at = (times >= s0) & (times < s1) if d[j] > 0 else np.zeros(len(times), bool)
            cuts = np.unique(times[at])
            q0 = q[j] + charges[at & (times == s0)].sum(0)
            edges = np.concatenate([[s0], cuts[cuts > s0], [s1]])
            for i in range(len(edges) - 1):
                nd.append(edges[i + 1] - edges[i])
                nu.append(u[j])
                nq.append(q0 if i == 0 else charges[at & (times == edges[i])].sum(0))
        return np.array(nd), np.array(nu), np.array(nq)

    def _with_tail(self, d, u, q, steady):
        """The slow part of the transition term resolved in time: after transition p, phase p+1 starts with
        a lead of tail_edges[0] at its steady level, then bins [tail_edges[j], tail_edges[j+1]) carrying
        steady + tail[p, :, j]; the rest of the phase follows. Segments per period: phase rest, transition,
        lead, bins (the same period, the same averages plus the tail's charge)."""
        n, e = self.n, np.asarray(self.tail_edges, float)
        w = np.diff(e)
        span = e[-1]
        if np.any(d[..., 0::2] < span):
            raise ValueError("a transition tail is longer than the phase it lies in")
        st_next = np.roll(steady, -1, axis=-2)            # steady level of phase p+1, indexed by p
        ds, us, qs = [], [], []
        z = np.zeros_like(q[..., 0, :])
        for p in range(n):
            ds += [d[..., 2 * p] - span, d[..., 2 * p + 1], np.full(d.shape[:-1], e[0])]
            us += [u[..., 2 * p, :], u[..., 2 * p + 1, :], st_next[..., p, :]]
            qs += [z, q[..., 2 * p + 1, :], q[..., (2 * p + 2) % (2 * n), :]]
            for j in range(len(w)):
                ds.append(np.full(d.shape[:-1], w[j]))
                us.append(st_next[..., p, :] + self.tail[..., p, :, j])
                qs.append(z)
        return np.stack(ds, -1), np.stack(us, -2), np.stack(qs, -2)

    def to_outputs(self, x: np.ndarray) -> dict:
        """Sum slot quantities (last axis) into the outputs."""
        return {o: x[..., list(sl)].sum(-1) for o, sl in self.outputs.items()}

    # -- averages over whole periods -----------------------------------------------------------------
    def slot_average(self) -> np.ndarray:
        d, u, q = self.segments()
        charge = (d[..., None] * u).sum(-2) + q.sum(-2)
        return charge / d.sum(-1)[..., None]

    def average(self) -> dict:
        return self.to_outputs(self.slot_average())

    def ratio_errors(self) -> dict:
        """Each output against its ideal share of the total of the outputs: I_o/(share*sum) - 1."""
        avg = self.average()
        total = sum(avg.values())
        share = {o: len(sl) / self.n for o, sl in self.outputs.items()}
        return {o: avg[o] / (share[o] * total) - 1.0 for o in avg}

    def slot_errors(self) -> np.ndarray:
        """Each slot against 1/n of the total: the quantity of the product form."""
        a = self.slot_average()
        return a / (a.sum(-1, keepdims=True) / self.n) - 1.0

    # -- after the ripple filters --------------------------------------------------------------------
    def filtered(self, tau) -> dict:
        """{output: ripple.Steady} after each output's first-order filter (tau: scalar or {output: tau})."""
        d, u, q = self.segments()
        uo, qo = self.to_outputs(u), self.to_outputs(q)
        return {o: first_order_steady(d, uo[o], qo[o], tau[o] if isinstance(tau, dict) else tau)
                for o in self.outputs}


def from_measurement(m: StageMeasurement, gap_mode: str = "lost", use_charge: bool = True) -> Divider:
    """The model fed with what the transistor bench measured on one sample (rotation as measured): element
    currents, phase and transition timings and (use_charge) the excess transition charges."""
    n = len(m.phase_durations)
    tr = m.transition_durations or [0.0] * n
    Q = m.transition_charge if (use_charge and m.transition_charge) else None
    Q1 = m.transition_moment if (use_charge and m.transition_moment) else None
    return Divider(np.array(m.element_currents), np.array(m.phase_durations), np.array(tr),
                   None if Q is None else np.array(Q), gap_mode, OUTPUTS, bool(m.rotation),
                   None if Q1 is None else np.array(Q1))


def filter_taus(filt: dict) -> dict | float:
    """The filter of a measurement as the model takes it: first order only (A Monolithic 14-Bit D/A Converter, section Filtering and Switching, Fig. 6: one RC)."""
    order = int(filt.get("order", 1))
    if order != 1:
        raise ValueError(f"the model has first-order ripple filters only; the bench reports order {order}")
    if "tau" not in filt:
        raise ValueError("the measurement's filter has no 'tau'")
    return filt["tau"]
