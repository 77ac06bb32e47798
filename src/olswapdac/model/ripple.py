"""Periodic steady state of a first-order ripple filter driven by a piecewise-constant current with impulses.

The paper's Fig. 6 filters each bit current once (R1C1, R2C2): tau dy/dt = u - y, unity gain at DC.
Over a segment of constant input u and length d the exact solution is y(d) = u + (y(0) - u) exp(-d/tau);
an impulse of charge q at a segment start steps y by q/tau. Composing the segments gives an affine map
y_end = A y_0 + B over one period, whose fixed point is the steady state. A first-order response is
monotonic within a segment, so its extremes lie at the segment boundaries (before and after each impulse):
the peak-to-peak below is exact, not sampled.
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np


@dataclass
class Steady:
    times: np.ndarray    # (2m,) offsets in the period: before and after the impulse at each segment start
    values: np.ndarray   # (..., 2m) filtered current at those instants, A
    mean: np.ndarray     # (...,) average over the period (equals the unfiltered average: DC gain 1)

    @property
    def pp(self) -> np.ndarray:
        return self.values.max(-1) - self.values.min(-1)


def first_order_steady(d, u, q, tau) -> Steady:
    """d (..., m) segment lengths; u (..., m) input currents; q (..., m) impulse charges at segment starts."""
    d, u, q = (np.asarray(x, float) for x in (d, u, q))
    tau = np.asarray(tau, float)
    if np.any(tau <= 0):
        raise ValueError("filter time constant must be positive")
    tau_ = tau[..., None] if tau.ndim else tau
    a = np.exp(-d / tau_)
    b = a * q / tau_ + u * (1 - a)
    m = d.shape[-1]
    A = np.ones(d.shape[:-1])
    B = np.zeros(d.shape[:-1])
    for j in range(m):
        A, B = a[..., j] * A, a[..., j] * B + b[..., j]
    y = B / (1 - A)  # fixed point of one period
    vals = np.empty(d.shape[:-1] + (2 * m,))
    for j in range(m):
        vals[..., 2 * j] = y
        vals[..., 2 * j + 1] = y + q[..., j] / tau
        y = a[..., j] * y + b[..., j]
    t0 = np.concatenate([[0.0], np.cumsum(d.reshape(-1, m)[0])[:-1]])
    mean = ((d * u).sum(-1) + q.sum(-1)) / d.sum(-1)
    return Steady(np.repeat(t0, 2), vals, mean)

