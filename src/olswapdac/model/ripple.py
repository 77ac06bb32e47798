"""Periodic steady state of a first-order ripple filter driven by a piecewise-constant current with impulses.

A Monolithic 14-Bit D/A Converter, section Filtering and Switching, Fig. 6, filters each bit current once (R1C1, R2C2): tau dy/dt = u - y, unity gain at DC.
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



def ladder_matrices(r1: float, r2: float, c1: float, c2: float):
    """States (v_slot, v_x) of the ladder slot -R1- x -R2- out (out held), C1 at slot, C2 at x; input a
    current into the slot node, output the current through R2 (unity gain at DC)."""
    A = np.array([[-1 / (r1 * c1), 1 / (r1 * c1)],
                  [1 / (r1 * c2), -(1 / r1 + 1 / r2) / c2]])
    B = np.array([1 / c1, 0.0])
    Cout = np.array([0.0, 1 / r2])
    return A, B, Cout


def _expm2(A, t):
    """exp(A t) of a 2x2 matrix with real distinct eigenvalues (the RC ladder), for an array of t."""
    lam, V = np.linalg.eig(A)
    lam, V = lam.real, V.real
    Vi = np.linalg.inv(V)
    t = np.asarray(t, float)
    e = np.exp(np.multiply.outer(t, lam))               # (..., 2)
    return np.einsum("ij,...j,jk->...ik", V, e, Vi)


def ladder_steady(d, u, q, r1, r2, c1, c2, points: int = 64) -> Steady:
    """Periodic steady state of the 2-RC ladder (one sample: d, u, q of shape (m,)).

    A second-order response can turn inside a segment, so each segment is sampled at `points` instants
    (geometric from its start, where the fast part lies) besides its ends."""
    d, u, q = (np.asarray(x, float) for x in (d, u, q))
    A, B, Cout = ladder_matrices(r1, r2, c1, c2)
    Ai = np.linalg.inv(A)
    m = d.shape[-1]
    P = np.eye(2)
    c = np.zeros(2)
    for j in range(m):                                   # x -> E (x + kick) + (I - E) xss
        E = _expm2(A, d[j])
        xss = -Ai @ B * u[j]
        kick = np.array([q[j] / c1, 0.0])
        P, c = E @ P, E @ (c + kick) + (np.eye(2) - E) @ xss
    x = np.linalg.solve(np.eye(2) - P, c)
    times, vals = [], []
    t0 = 0.0
    for j in range(m):
        x = x + np.array([q[j] / c1, 0.0])
        xss = -Ai @ B * u[j]
        if d[j] > 0:
            ts = np.concatenate([[0.0], d[j] * np.geomspace(1e-4, 1.0, points)])
            Es = _expm2(A, ts)
            xs = np.einsum("tij,j->ti", Es, x - xss) + xss
            times.append(t0 + ts)
            vals.append(xs @ Cout)
            x = xs[-1]
        t0 += d[j]
    mean = ((d * u).sum(-1) + q.sum(-1)) / d.sum(-1)
    return Steady(np.concatenate(times), np.concatenate(vals), mean)
