"""A physical estimate of the transition charge, to hold against the measured one (model.waves).

At the interchange after phase p element k's current leaves switch (k, p) (gate g_p falling) for switch
(k, p+1) (gate g_p+1 rising). Both switches share their source (the cascode node c_k) and sit in triode
(a few tens of mV across, about a volt of overdrive), so the element current splits in proportion to their
overdrives g - V(c_k) - Vth, with each switch's own threshold from the kit model along the transient. The
old slot thus keeps the element current for

    Int x(t) dt,   x = ov_old / (ov_old + ov_new)

around the transition; the model's overlap rule gives it one half of the interval where both gates are
above mid-supply. The difference times the element current is the handover charge: a timing effect of the
switches' thresholds and the gate slopes that the mid-supply timings cannot see. It uses the gate
waveforms, the cascode nodes and the thresholds, never the switch currents, so it is a prediction, not a
re-reading of what it is compared with."""
from __future__ import annotations

import numpy as np

from olswapdac.model import waves
from olswapdac.model.measurement import N_EL, slot_of


def has_inputs(d: dict) -> bool:
    return "vth00" in d and "c0" in d


def handover_charge(d: dict, spans: list, I: np.ndarray, pre: float = waves.GLITCH_PRE,
                    post: float = waves.GLITCH_POST) -> np.ndarray:
    """q[p, s]: the handover charge of the transition after phase p into slot s (mean over the window)."""
    t = d["x"]
    q = np.zeros((4, 4))
    cnt = np.zeros(4)
    for p, pn, lo, hi, overlap in waves.transitions(spans):
        m0, m1 = lo - pre, hi + post
        sel = (t >= m0) & (t <= m1)
        tt = np.concatenate([[m0], t[sel], [m1]])
        for k in range(N_EL):
            def ov(name_g, sw):
                v = d[name_g] - d[f"c{k}"] - d[f"vth{sw}"]
                return np.interp(tt, t, np.clip(v, 0.0, None))
            o_old, o_new = ov(f"g{p}", f"{k}{p}"), ov(f"g{pn}", f"{k}{pn}")
            tot = o_old + o_new
            x = np.where(tot > 0, o_old / np.where(tot > 0, tot, 1.0), 0.5)
            kept = float(np.sum(0.5 * (x[1:] + x[:-1]) * np.diff(tt)))
            rule = (lo - m0) + (0.5 * (hi - lo) if overlap else 0.0)
            dq = I[k, p] * (kept - rule)
            q[p, slot_of(k, p)] += dq
            q[p, slot_of(k, pn)] -= dq
        cnt[p] += 1
    return q / np.maximum(cnt, 1)[:, None]
