"""The 14-bit binary-weighted current network (A Monolithic 14-Bit D/A Converter, section Binary Weighted Current Network, Fig. 5),
as bit weights over Monte Carlo.

How the bits add up to 14 (--stages 5 --passive 4):
  * MSB: the reference current itself, I_ref = FS/2 = 0.5 mA (2^13 LSB; not filtered, as in the original's network).
  * Stage 1 takes 4I = I_ref through the "accurate current mirror" (reference + current amplifier). We model
    that mirror as a 2-way rotated divider (Fig. 2) whose one half the amplifier servoes to I_ref and whose
    other half feeds stage 1: our reading of Fig. 5, whose drawing is not in the text copy we hold.
  * Each of the 5 switched stages divides its input 4I into 2I, I, I: 2I and one I are bits (2 bits per
    stage: 2^12 and 2^11 LSB for stage 1, ... 2^4 and 2^3 LSB for stage 5); the other I (output o1b) is
    the next stage's input. 5 stages give 10 bits.
  * The last I (8 LSB) feeds a passive divider of 4 elements sized 4:2:1:1: the 4, 2 and 1 are the three
    LSBs, the last 1 is the termination (dumped). '--passive B' means B elements, B-1 bits.
  1 + 2*5 + (4 - 1) = 14. Other counts are refused: the converter is 14 bits.

Mismatch ('model' weights): sigma/I of an MSB-stage element comes from stage.sizing.element_sigma();
smaller elements scale by the area law (sigma ~ 1/sqrt(area),
area ~ current at a fixed current density). The ripple filters' tau likewise from stage.sizing.tau_filter. One ring counter clocks all
stages, so all stages share one set of phase durations per sample (switch skew between stages ignored).
A stage's input is taken as its average: the ripple it receives from the stage above times its own
rotation is a product of two small terms (~1e-6 of the stage current, < 1/50 LSB) and is left out.

Current transfer: each stage's outputs sum to (1 + e) times its input (e: the mirror's gain error, which
rotation does not touch), and the next stage's input is the stage above's averaged pass-on output, so e
of stage 1 scales every lower bit against the MSB. 'model' weights draw e from the sizing code's
estimate (stage.sizing.transfer_error: systematic plus random, random scaled by the area law like the
elements); measured weights take each sample's measured transfer.
"""
from __future__ import annotations

from dataclasses import dataclass, field

import numpy as np

from olswapdac.blocks.stage import sizing
from olswapdac.flow import spec
from olswapdac.model.divider import Divider

N_BITS = 14
FULL_SCALE = sizing.I_FS     # A, the datasheet's full scale; the MSB is half of it
T_CLK = 1 / spec.typ("stage", "clock")          # s, one phase per clock (the interchange clock)
I_EL_MSB = FULL_SCALE / 2 / 4  # A, one element of the MSB stage (4I = 0.5 mA)
# relative sigma of one phase duration of the ring counter: dt/t ~ 0.1 % (A Monolithic 14-Bit D/A
# Converter, section Basic Divider Scheme)
SIGMA_PHASE = 1e-3
LSB = FULL_SCALE / 2 ** N_BITS


def sigma_el(current: float) -> float:
    """sigma(I)/I of one element carrying `current`: the MSB-stage figure scaled by the area law."""
    return sizing.element_sigma() * np.sqrt(I_EL_MSB / current)


def sigma_source() -> str:
    return f"stage.sizing.element_sigma() = {sigma_el(I_EL_MSB):.3g} at {I_EL_MSB * 1e6:.0f} uA, area law below"


def filter_tau() -> dict:
    """Ripple filter time constant per output (stage.sizing.tau_filter)."""
    return {"o2": float(sizing.tau_filter("o2")), "o1a": float(sizing.tau_filter("o1")),
            "o1b": float(sizing.tau_filter("o1"))}


def filter_source() -> str:
    return "stage.sizing.tau_filter: " + ", ".join(f"{o} {v * 1e6:.3g} us" for o, v in filter_tau().items())


def bit_count(stages: int, passive: int) -> int:
    return 1 + 2 * stages + (passive - 1)


def passive_sizes(passive: int) -> np.ndarray:
    """4:2:1:1 for 4 elements (binary, with a unit termination)."""
    return np.array([2.0 ** (passive - 2 - i) for i in range(passive - 1)] + [1.0])


@dataclass
class StageDraw:
    """What one switched stage is made of in one Monte Carlo population."""
    I: np.ndarray                  # (M, 4, 4) element currents for a 1 A input (scaled later)
    tr: np.ndarray | None = None   # (M, 4)
    Q: np.ndarray | None = None    # (M, 4, 4) per 1 A of input
    T: np.ndarray | None = None    # (M, 4) own timing (measured), else the shared ring counter
    transfer: np.ndarray | None = None  # (M,) sum of the outputs / input - 1 (the mirror's gain error)


@dataclass
class Network:
    """Bit weights over a population: W (M, 14) averaged, W_inst (M, K, 14) at K instants of the period."""
    W: np.ndarray
    W_inst: np.ndarray
    ripple_pp: np.ndarray          # (M, stages) worst output ripple after the filter, A
    labels: list = field(default_factory=list)
    notes: list = field(default_factory=list)


def ideal_weights() -> np.ndarray:
    return LSB * 2.0 ** np.arange(N_BITS - 1, -1, -1)


def transfer_estimate() -> tuple[float, float]:
    """(systematic, sigma) of the MSB stage's current transfer from the sizing code."""
    t = sizing.transfer_error()
    return float(t["systematic"]), float(t["sigma"])


def model_stage_draws(rng, M: int, stages: int) -> list[StageDraw]:
    """Element errors drawn from sigma(I): static over phases (the mismatch of a sized device); the
    transfer from the sizing code's estimate, its random part scaled by the area law like the elements."""
    out = []
    i_in = FULL_SCALE / 2
    e_sys, e_sig = transfer_estimate()
    for j in range(stages):
        d = 1 + sigma_el(i_in / 4) * rng.standard_normal((M, 4))
        d /= d.mean(-1, keepdims=True)          # the four share the stage's output exactly
        e = e_sys + e_sig * 2.0 ** j * rng.standard_normal(M)
        out.append(StageDraw(np.repeat(d[:, :, None] / 4, 4, axis=2), transfer=e))
        i_in /= 4
    return out


def build(rng, M: int, stages: int, passive: int, dem: bool, draws: list[StageDraw] | None = None,
          mismatch: bool = True) -> Network:
    """Weights of the whole network for M samples; `draws` replaces the model's stage mismatch.
    mismatch=False: no random draw outside `draws` (reference mirror, passive divider and phase timing
    exact): the hand cases of the tests."""
    if bit_count(stages, passive) != N_BITS:
        raise ValueError(f"--stages {stages} --passive {passive} gives {bit_count(stages, passive)} bits: "
                         f"the network is 1 (MSB) + 2 per stage + (passive - 1) = {N_BITS}")
    notes = []
    if draws is None:
        draws = model_stage_draws(rng, M, stages)
    k = 1.0 if mismatch else 0.0
    T = T_CLK * (1 + k * SIGMA_PHASE * rng.standard_normal((M, 4)))
    tau = filter_tau()
    i_ref = FULL_SCALE / 2
    # reference mirror: 2-way divider at 2 x I_ref; half a servoed to I_ref, half b feeds stage 1
    d2 = 1 + k * sigma_el(i_ref) * rng.standard_normal((M, 2))
    d2 /= d2.mean(-1, keepdims=True)
    mirror = Divider(np.repeat(d2[:, :, None], 2, axis=2), np.stack([T[:, :2].sum(-1), T[:, 2:].sum(-1)], -1))
    if not dem:
        mirror = mirror.static()
    a = mirror.average()
    i_in = i_ref * a["b"] / a["a"]            # (M,)
    cols, inst, rip, labels = [np.full(M, i_ref)], [np.full((M, 4), i_ref)], [], ["MSB (I_ref)"]
    for j, dr in enumerate(draws):
        Ts = dr.T if dr.T is not None else T
        # the stage's outputs carry (1 + e) of its input: the mirror's gain (rotation does not touch it)
        gain = i_in * (1.0 + (0.0 if dr.transfer is None else dr.transfer))
        div = Divider(dr.I * gain[:, None, None], Ts, dr.tr,
                      None if dr.Q is None else dr.Q * gain[:, None, None])
        if not dem:
            div = div.static()
        avg = div.average()
        f = div.filtered(tau) if dem else None
        for o in ("o2", "o1a"):
            cols.append(avg[o])
            # phase starts, before any impulse: where a first-order output has its extremes
            inst.append(f[o].values[:, 0::4] if dem else np.repeat(avg[o][:, None], 4, axis=1))
            labels.append(f"stage {j + 1} {'2I' if o == 'o2' else 'I'}")
        rip.append(np.maximum(f["o2"].pp, f["o1a"].pp) if dem else np.zeros(M))
        i_in = avg["o1b"]
    sizes = passive_sizes(passive)
    base = sigma_el(i_in.mean() / sizes.sum())
    dp = sizes * (1 + k * base / np.sqrt(sizes) * rng.standard_normal((M, passive)))
    dp /= dp.sum(-1, keepdims=True)
    for i in range(passive - 1):
        cols.append(i_in * dp[:, i])
        inst.append(np.repeat(cols[-1][:, None], 4, axis=1))
        labels.append(f"passive {sizes[i]:g}")
    if not dem:
        notes.append("DEM off: every element keeps its static mismatch")
    return Network(np.stack(cols, -1), np.stack(inst, -1), np.stack(rip, -1), labels, notes)
