"""What the transistor-level stage bench measures on one sample, and what the behavioural model is fed with.

One schema for both views, saved as JSON in the build folder (never in git). Element k is connected to
slot (k + p) mod 4 in phase p; the slots are combined into the outputs of OUTPUTS (2I, I, I).
Currents are positive into the element (the divider sinks them from its outputs).
"""
from __future__ import annotations

import json
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

N_EL = 4
OUTPUTS = {"o2": (0, 1), "o1a": (2,), "o1b": (3,)}   # 2I, I, I
SHARE = {"o2": 0.5, "o1a": 0.25, "o1b": 0.25}


def slot_of(element: int, phase: int) -> int:
    return (element + phase) % N_EL


@dataclass
class StageMeasurement:
    # conditions
    corner: str
    vdd: float
    temp: float
    seed: int
    sample: int
    rotation: bool
    # timing, averaged over the whole periods of the averaging window (from the ring counter's own outputs)
    t_clk: float = 1e-6
    phase_durations: list = field(default_factory=list)      # [4] s, phase p active (mid-supply crossings)
    transition_durations: list = field(default_factory=list)  # [4] s after phase p: >0 gap, <0 overlap
    # currents: element k's mean current while phase p is active (steady part) [4][4]
    element_currents: list = field(default_factory=list)
    # the transition term: excess charge into each slot around the transition after phase p, beyond the
    # steady levels and the overlap rule [4][4] (C), and its first moment about the transition's start
    # [4][4] (C s)
    transition_charge: list = field(default_factory=list)
    transition_moment: list = field(default_factory=list)
    # the ripple filter of each output as the bench characterised it (free-form, e.g. {"order": 1, "tau": {...}})
    filter: dict = field(default_factory=dict)
    # what the transient itself gave (the transistor view's answer)
    avg_out: dict = field(default_factory=dict)       # output -> A, averaged over whole periods
    ratio_error: dict = field(default_factory=dict)   # output -> I_out/(share*sum) - 1
    ripple_pp: dict = field(default_factory=dict)     # output -> A peak-to-peak after the filter, steady state
    resolution: float = float("nan")                  # convergence figure of the averaged ratio error
    # the stage's current transfer: input current (the bench's source) and sum(avg_out) / i_in - 1
    i_in: float = float("nan")
    transfer_error: float = float("nan")
    extra: dict = field(default_factory=dict)

    def save(self, path: Path) -> None:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(asdict(self), indent=1))

    @classmethod
    def load(cls, path: Path) -> "StageMeasurement":
        d = json.loads(Path(path).read_text())
        unknown = set(d) - {f.name for f in fields(cls)}
        if unknown:
            # a sample written by an older checkout (a field this one has not): never read as a sample of
            # this design
            raise ValueError(f"{path}: not a measurement of this checkout (unknown field(s) "
                             f"{', '.join(sorted(unknown))}); an older build folder: remove it (make clean)")
        return cls(**d)


def transfer_error(avg_out: dict, i_in: float) -> float:
    """Sum of the averaged outputs over the input current, - 1: the mirror's gain, which rotation does not touch."""
    return sum(avg_out.values()) / i_in - 1.0


def ratio_errors(avg_out: dict) -> dict:
    total = sum(avg_out.values())
    return {k: avg_out[k] / (SHARE[k] * total) - 1.0 for k in OUTPUTS}
