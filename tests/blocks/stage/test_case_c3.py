"""Case c-3 (tests/fixtures/c-3/, kept as it was given): `olswapdac sim stage` at typical, nominal, one
rotation period, on a stage whose elements are never interchanged must not pass the rows after rotation.
Input A: a copy of the project whose switch-gate drivers take fixed inputs (phase 0 on throughout); input B:
the project through a stand-in ngspice that holds every value column of the data file from its middle line
on. Each must exit non-zero, with no traceback and no PASS for the ratio error after rotation or the ripple.
Here both are refused (exit 2) by the bench's reading of the interchange (bench.interchange,
bench.refuse_unrotated); the run folders are the case's own temporary ones."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

pytestmark = [pytest.mark.spice]

ROOT = Path(__file__).resolve().parents[3]
CASE = ROOT / "tests" / "fixtures" / "c-3"
REFUSAL = ("olswapdac: stage ratio_error_rotated, ripple_msb, transfer_error at mos_tt 3.3 V 27 C mc 0 seed 1: "
           "no reading after rotation, the elements were not interchanged as the clock plans in the averaging "
           "window (sample -1: ")


def test_case_c3_a_stage_that_does_not_rotate_passes_no_row_after_rotation():
    assert (CASE / "run.sh").is_file() and (CASE / "bin" / "ngspice").is_file(), f"the case is missing: {CASE}"
    env = dict(os.environ, OLSWAPDAC_PYTHON=sys.executable, OLSWAPDAC_JOBS="1")
    p = subprocess.run(["bash", str(CASE / "run.sh")], cwd=ROOT, env=env, capture_output=True, text=True,
                       timeout=1500)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    assert "c-3 A: ok (no interchange, no pass; exit 2)" in out, out
    assert "c-3 B: ok (no interchange, no pass; exit 2)" in out, out
    assert out.rstrip().endswith("c-3: ok"), out
    # both refused by the reading of the interchange, not by some other refusal
    assert out.count(REFUSAL) == 2, out
    assert "phase 1 (10.500..11.500 us): at its centre gates g0 high, not g1 alone" in out, out
