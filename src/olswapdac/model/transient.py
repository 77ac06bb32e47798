"""The model's inputs read back from one transistor-level transient (the stage bench's own wrdata file).

The quantities (phase timings at mid-supply of the ring counter's gates, element currents per phase,
excess transition charge per transition and slot, the device-current closure, the ripple's resolution) are
computed by model.waves.event_inputs, the same function the bench records them with, inside the bench's
averaging window, so inputs and compared answers come from the same stretch of the same transient.
"""
from __future__ import annotations

from pathlib import Path

from olswapdac.blocks.stage import bench
from olswapdac.model import transition, waves
from olswapdac.model.measurement import StageMeasurement


def load_waves(m: StageMeasurement) -> dict:
    names = m.extra.get("wrdata_names") or bench.schematic_saves()[0]
    try:
        return bench.read_waves(Path(m.extra["rundir"]), names, m.extra.get("pex_sign"), m.extra.get("pex_couple"))
    except ValueError as e:
        raise RuntimeError(f"sample {m.sample}: the transient's vectors are not the ones recorded ({e}); "
                           "run the bench again") from e


def inputs(m: StageMeasurement, d: dict | None = None) -> dict:
    """{T, tr, I, q_excess, q_moment, q_ids, q_gate, closure, ripple_resolution, n_periods} from the
    transient of sample m, and q_handover (model.transition) when the transient has its inputs."""
    d = load_waves(m) if d is None else d
    x = waves.event_inputs(d, *m.extra["window"], m.vdd / 2, m.extra["t_rot"])
    if x["n_periods"] < 1:
        raise ValueError(f"sample {m.sample}: no whole phase in the window: no rotation to compare")
    if transition.has_inputs(d):   # the physical estimate of the switch-current part of the transition term
        x["q_handover"] = transition.handover_charge(d, waves.phases(d, *m.extra["window"], m.vdd / 2), x["I"])
    return x
