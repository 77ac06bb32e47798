"""olswapdac inl: 14-bit INL/DNL of the binary weighted current network (A Monolithic 14-Bit D/A Converter,
section Binary Weighted Current Network, Fig. 5) over all 16384 codes, over Monte Carlo.

INL and DNL are in LSB of the measured transfer: endpoint (line through codes 0 and 16383) and best fit
(least squares over all codes). The figure held against the datasheet is the averaged (DC) endpoint INL,
as a static linearity measurement sees it (A Monolithic 14-Bit D/A Converter, section Measurements, Fig. 8); the INL at the worst instant of the
rotation (the filtered ripple included) is printed beside it.
"""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olswapdac.flow import open_figures, spec
from olswapdac.model import network as net
from olswapdac.model.divider import from_measurement
from olswapdac.model.measurement import StageMeasurement
from olswapdac.tools.files import build_dir

CODES = np.arange(2 ** net.N_BITS)
CHUNK = 64  # samples per block: 16384 x 64 doubles = 8 MB per array


def code_bits() -> np.ndarray:
    """(16384, 14) bit matrix, MSB first."""
    return ((CODES[:, None] >> np.arange(net.N_BITS - 1, -1, -1)) & 1).astype(float)


@dataclass
class Linearity:
    inl_max: np.ndarray      # (M,) max |INL| endpoint, LSB
    inl_bf_max: np.ndarray   # (M,) max |INL| best fit
    dnl_max: np.ndarray      # (M,) max |DNL|
    worst_code: np.ndarray   # (M,) code of the endpoint max |INL|
    worst_dnl_code: np.ndarray


def _one_block(out: np.ndarray):
    """out (..., 16384) transfer -> endpoint INL, best-fit INL, DNL in LSB."""
    n = out.shape[-1]
    lsb = (out[..., -1:] - out[..., :1]) / (n - 1)
    inl = (out - out[..., :1]) / lsb - CODES
    dnl = np.diff(out, axis=-1) / lsb - 1
    c = CODES - CODES.mean()
    slope = (out * c).sum(-1, keepdims=True) / (c * c).sum()
    fit = out.mean(-1, keepdims=True) + slope * c
    inl_bf = (out - fit) / slope
    return inl, inl_bf, dnl


def linearity(W: np.ndarray, keep: int | None = None):
    """W (M, 14) weights -> Linearity; with keep=i also the INL, best-fit INL and DNL curves of sample i."""
    B = code_bits()
    M = W.shape[0]
    r = {k: np.empty(M) for k in ("inl", "bf", "dnl", "wc", "wd")}
    curves = None
    for s in range(0, M, CHUNK):
        out = W[s:s + CHUNK] @ B.T
        inl, bf, dnl = _one_block(out)
        a = np.abs(inl)
        r["wc"][s:s + CHUNK] = a.argmax(-1)
        r["inl"][s:s + CHUNK] = a.max(-1)
        r["bf"][s:s + CHUNK] = np.abs(bf).max(-1)
        ad = np.abs(dnl)
        r["dnl"][s:s + CHUNK] = ad.max(-1)
        r["wd"][s:s + CHUNK] = ad.argmax(-1) + 1
        if keep is not None and s <= keep < s + CHUNK:
            curves = (inl[keep - s].copy(), bf[keep - s].copy(), dnl[keep - s].copy())
    lin = Linearity(r["inl"], r["bf"], r["dnl"], r["wc"].astype(int), r["wd"].astype(int))
    return lin, curves


def inl_at_instants(W_inst: np.ndarray) -> np.ndarray:
    """(M, K, 14) -> (M,) max |INL| endpoint over the K instants (ripple included)."""
    M, K, _ = W_inst.shape
    lin, _ = linearity(W_inst.reshape(M * K, -1))
    return lin.inl_max.reshape(M, K).max(-1)


def stage_measurements(view: str, cond: tuple | None = None, seed: int | None = None, mc: int | None = None) -> list:
    """The rotated, unstretched stage bench samples of one view (and condition: corner, vdd, temp; and Monte
    Carlo seed and count: samples 0..mc-1 of that seed) that this checkout's build/stage holds, one per
    Monte Carlo draw (the same spice seed run twice, e.g. with another number of periods, counts once), in
    a fixed order."""
    root = build_dir("stage")
    ms = [StageMeasurement.load(f) for f in sorted(root.glob("**/measurement.json"))]
    ms = [m for m in ms if m.rotation and m.element_currents
          and m.extra.get("view", "schematic") == view and m.extra.get("stretch", 1.0) == 1.0
          and (cond is None or (m.corner, m.vdd, m.temp) == tuple(cond))
          and (seed is None or m.seed == seed) and (mc is None or 0 <= m.sample < mc)]
    seen, out = set(), []
    for m in sorted(ms, key=lambda m: (m.corner, m.vdd, m.temp, m.seed, m.sample)):
        key = (m.corner, m.vdd, m.temp, m.extra.get("spice_seed"))
        if key not in seen:
            seen.add(key)
            out.append(m)
    if not out:
        where = ("" if cond is None else f" at {cond[0]} {cond[1]:g} V {cond[2]:g} C") + \
            ("" if seed is None else f" seed {seed}") + ("" if mc is None else f" samples 0..{mc - 1}")
        raise ValueError(f"no stage bench results for the {view} view{where} under {root}: "
                         "run olswapdac sim stage first")
    return out


def _measured_transfer(m) -> float:
    e = getattr(m, "transfer_error", float("nan"))
    if e != e:
        raise ValueError(f"stage sample {m.corner} seed {m.seed} sample {m.sample} carries no transfer_error "
                         "(written before the bench measured it): rerun olswapdac sim stage")
    return float(e)


def measured_draws(view: str, M: int, stages: int, cond: tuple | None = None, measurements: list | None = None,
                   stage_seed: int | None = None, stage_mc: int | None = None):
    """Stage 1 from the transistor bench's StageMeasurements (element currents, timing, transition charges
    and the current transfer, each sample as measured); stages 2..stages scaled from them: element errors
    and the random part of the transfer by the area law (x2 per stage), the systematic part of the
    transfer (the samples' mean) kept, timing and transitions reused."""
    ms = measurements if measurements is not None else stage_measurements(view, cond, stage_seed, stage_mc)
    src = "given" if measurements is not None else str(build_dir("stage"))
    notes = [f"stage 1 measured: {len(ms)} {view} sample(s) ({src})"
             + (f", cycled over {M} Monte Carlo samples" if M > len(ms) else "")]
    pick = [ms[i % len(ms)] for i in range(M)]
    divs = [from_measurement(m) for m in pick]
    total = np.array([d.I[:, 0].sum() for d in divs])   # the stage's output total: the ratios only
    I = np.stack([d.I for d in divs]) / total[:, None, None]
    T = np.stack([d.T for d in divs])
    T = T / T.mean(-1, keepdims=True) * net.T_CLK
    tr = np.stack([d.tr for d in divs]) / np.stack([d.T for d in divs]).mean(-1, keepdims=True) * net.T_CLK
    Q = None
    if all(d.Q is not None for d in divs):
        Q = np.stack([d.Q for d in divs]) / total[:, None, None]
    e = np.array([_measured_transfer(m) for m in pick])          # the transfer, as each sample measured it
    e_all = np.array([_measured_transfer(m) for m in ms])
    e_sys = float(e_all.mean())
    notes.append(f"stage 1 transfer measured: mean {e_sys:+.3e}, spread {e_all.min():+.3e}..{e_all.max():+.3e} "
                 f"over {len(ms)} sample(s)")
    draws = [net.StageDraw(I, tr, Q, T, transfer=e)]
    dev = I * 4 - 1
    for j in range(1, stages):
        scale = 2.0 ** j  # sqrt of the 4x smaller area per stage
        draws.append(net.StageDraw((1 + dev * scale) / 4, tr, None if Q is None else Q, T,
                                   transfer=e_sys + (e - e_sys) * scale))
    if stages > 1:
        notes.append(f"stages 2..{stages} scaled, not simulated at transistor level: stage 1's element errors and "
                     "its transfer's random part scaled by the area law (x2 per stage), the transfer's systematic "
                     "part (stage 1's mean) kept, timing and transitions reused")
    return draws, notes


def plot(curves, lin_all: Linearity | None, title: str, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    inl, bf, dnl = curves
    nrow = 3 if lin_all is not None and len(lin_all.inl_max) > 1 else 2
    fig, ax = plt.subplots(nrow, 1, figsize=(7, 2.3 * nrow), constrained_layout=True)
    ax[0].plot(CODES, inl, ",", label="endpoint")
    ax[0].plot(CODES, bf, ",", alpha=0.5, label="best fit")
    ax[0].set_ylabel("INL (LSB)")
    ax[0].legend(loc="upper right", fontsize=7, markerscale=20)
    ax[0].set_title(title, fontsize=9)
    ax[1].plot(CODES[1:], dnl, ",", color="C2")
    ax[1].set_ylabel("DNL (LSB)")
    ax[1].set_xlabel("code")
    if nrow == 3:
        ax[2].hist(lin_all.inl_max, bins=40, color="C3")
        ax[2].axvline(1.0, color="k", ls="--", lw=0.8)
        ax[2].set_xlabel("max |INL| endpoint (LSB) over Monte Carlo")
        ax[2].set_ylabel("samples")
    fig.savefig(path, dpi=90)
    plt.close(fig)


def run(stages=5, passive=4, dem=True, mc=0, seed=1, weights="model", cond=None, measurements=None,
        stage_seed=None, stage_mc=None):
    """The network over mc samples. weights 'model': every stage from the sizing code (element sigma,
    transfer estimate); 'schematic'/'extracted': stage 1 from measured samples (`measurements`, or the
    bench's results in build/stage at `cond` = (corner, vdd, temp)), the lower stages scaled."""
    M = max(mc, 1)
    rng = np.random.default_rng(seed)
    if weights == "model":
        e_sys, e_sig = net.transfer_estimate()
        draws, notes = None, [f"stages 1..{stages} from the sizing code (none measured): elements by the area law, "
                              f"transfer {e_sys:+.3e} systematic, sigma {e_sig:.2e} at stage 1 (x2 per stage)"]
    else:
        draws, notes = measured_draws(weights, M, stages, cond, measurements, stage_seed, stage_mc)
    nw = net.build(rng, M, stages, passive, dem, draws)
    nw.notes[:0] = notes
    return nw


def checks(lin: "Linearity", cond: dict) -> "spec.Check":
    """The datasheet's INL row: the worst sample's endpoint max |INL| (DEM on; DEM off is reported)."""
    v = float(lin.inl_max.max())
    if cond.get("dem") == "off":
        return spec.report("stage", "inl", v, open_figures.cond_text(cond) + " (DEM off: static INL, reported only)", cond)
    return spec.check("stage", "inl", v, cond=cond)


def main(args) -> int:
    dem = args.dem == "on"
    cond_m = None if args.weights == "model" else (args.corner, float(args.vdd), float(args.temp))
    st_seed, st_mc = getattr(args, "stage_seed", None), getattr(args, "stage_mc", None)
    nw = run(args.stages, args.passive, dem, args.mc, args.seed, args.weights, cond=cond_m, stage_seed=st_seed,
             stage_mc=st_mc)
    M = nw.W.shape[0]
    lin, _ = linearity(nw.W)
    worst = int(lin.inl_max.argmax())
    _, curves = linearity(nw.W[worst:worst + 1], keep=0)
    inl_inst = inl_at_instants(nw.W_inst) if dem else lin.inl_max
    tag = f"dem_{args.dem}"
    print(f"olswapdac inl: {net.N_BITS} bits = MSB + {args.stages} stages x 2 + {args.passive - 1} passive "
          f"({args.passive} elements, one terminates); DEM {args.dem}; weights {args.weights}; "
          f"{'one mismatch draw' if args.mc == 0 else f'{M} Monte Carlo samples'}, seed {args.seed}")
    print(f"  element sigma: {net.sigma_source()}; phase sigma {net.SIGMA_PHASE:.2%}; "
          f"filter tau {net.filter_source()}")
    for n in nw.notes:
        print("  note:", n)
    q = lambda x: f"{np.median(x):.4g} median, {np.percentile(x, 99):.4g} p99, {x.max():.4g} max"  # noqa: E731
    print(f"  max |INL| endpoint  (LSB): {q(lin.inl_max)}")
    print(f"  max |INL| best fit  (LSB): {q(lin.inl_bf_max)}")
    print(f"  max |DNL|           (LSB): {q(lin.dnl_max)}")
    print(f"  worst sample {worst}: INL {lin.inl_max[worst]:.4g} LSB at code {lin.worst_code[worst]}, "
          f"DNL {lin.dnl_max[worst]:.4g} LSB at code {lin.worst_dnl_code[worst]}")
    if dem:
        print(f"  max |INL| at the worst instant of the rotation, ripple included (LSB): {q(inl_inst)}")
        print(f"  stage ripple after the filter, worst output, MSB stage: {q(nw.ripple_pp[:, 0] * 1e9)} nA")
    y_inl = float((lin.inl_max <= 1.0).mean())
    y_dnl = float((lin.dnl_max <= 1.0).mean())
    print(f"  yield |INL| <= 1 LSB: {y_inl:.1%}  (|DNL| <= 1 LSB: {y_dnl:.1%}; "
          f"INL with ripple: {float((inl_inst <= 1.0).mean()):.1%})")
    out = build_dir("inl") / f"inl_{tag}_{args.weights}.png"
    plot(curves, lin, f"{net.N_BITS}-bit INL/DNL, DEM {args.dem}, {args.weights} weights, worst of {M} "
         f"(seed {args.seed})", out)
    print(f"  plot: {out}")
    cond = dict(weights=args.weights, dem=args.dem, mc=M, seed=args.seed)
    if cond_m is not None:
        cond.update(corner=cond_m[0], vdd=cond_m[1], temp=cond_m[2])
        cond.update({k: v for k, v in (("stage_seed", st_seed), ("stage_mc", st_mc)) if v is not None})
    c = checks(lin, cond)
    print("  " + c.line())
    if args.weights == "model":
        print("  note: 'model' weights hold no transistor data; the datasheet row is met only with measured weights")
    return 1 if open_figures.failing([c]) else 0
