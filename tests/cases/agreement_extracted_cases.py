"""Writes agreement_extracted_cases.json: the model's measured inputs of the three extracted samples that
missed the agreement at mc 40 (issue 23), from their run folders in build/stage (the extracted view at
tt 3.3 V 27 C, seed 7), each with its element currents taken two ways: over the quiet interior of each
phase (the model as mended) and over the middle half of each phase (as before), with the transition term
taken against each. tests/model/test_agree_cases.py holds the verdicts on them.

    .venv/bin/olswapdac agree stage --view extracted --mc 40 --seed 7     # or run those three samples
    .venv/bin/python tests/cases/agreement_extracted_cases.py
"""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from olswapdac.blocks.stage import bench
from olswapdac.model import transient, waves
from olswapdac.model.measurement import StageMeasurement

CASES = [("stretch 1.02", 1.02, 11), ("stretch 1.1", 1.1, 22), ("stretch 1.1", 1.1, 36)]
KEYS = ("T", "tr", "I", "q_fast", "q_moment", "tail", "tail_edges")


def _mid_half(d, spans, level):
    """The element currents' old window: the middle half of each phase."""
    return [[(r + 0.25 * (f - r), r + 0.75 * (f - r)) for r, f, _ in s] for s in spans]


def case(label: str, stretch: float, sample: int) -> dict:
    job = dict(corner="mos_tt", vdd=3.3, temp=27.0, seed=7, sample=sample, mc=40, rotation=True,
               periods=bench.DEFAULT_PERIODS, reltol=bench.RELTOL, view="extracted", stretch=stretch)
    m = StageMeasurement.load(bench.job_dir(job) / "measurement.json")
    d = transient.load_waves(m)
    out = dict(set=label, sample=sample, corner=m.corner, vdd=m.vdd, temp=m.temp, seed=m.seed, view="extracted",
               stretch=stretch, ratio_error=m.ratio_error, resolution=m.resolution, inputs={})
    quiet = waves.quiet_interior
    for name, fn in (("quiet_interior", quiet), ("mid_half", _mid_half)):
        waves.quiet_interior = fn
        try:
            x = waves.event_inputs(d, *m.extra["window"], m.vdd / 2, m.extra["t_rot"])
        finally:
            waves.quiet_interior = quiet
        out["inputs"][name] = {k: np.asarray(x[k]).tolist() for k in KEYS}
        out["closure"] = float(x["closure"])
        out["closure_by_output"] = {o: float(v) for o, v in x["closure_by_output"].items()}
    return out


def main() -> None:
    f = Path(__file__).with_name("agreement_extracted_cases.json")
    f.write_text(json.dumps([case(*c) for c in CASES], indent=1) + "\n")
    print(f"wrote {f}")


if __name__ == "__main__":
    main()
