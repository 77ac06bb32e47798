"""A simulator output that ends before its analysis does is refused by every bench, never read: case c-2
(tests/fixtures/c-2/, kept as it was given) runs `olswapdac amp bench settle` through its stand-in ngspice,
which keeps the first 60 % of the lines of each data file; the same stand-in under every other amplifier
bench and under the stage's transient must give exit 2 (bad input) and no PASS line. Run folders under
this test's own tmp_path (OLSWAPDAC_BUILD)."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

pytestmark = [pytest.mark.spice]

CASE = Path(__file__).resolve().parents[2] / "fixtures" / "c-2"


def _cli() -> Path:
    cli = Path(sys.executable).parent / "olswapdac"
    assert cli.is_file(), f"no olswapdac beside {sys.executable}: the project is not installed in this environment"
    return cli


def _env(tmp_path: Path, stand_in: bool) -> dict:
    env = dict(os.environ, OLSWAPDAC=str(_cli()), OLSWAPDAC_BUILD=str(tmp_path / "build"), OLSWAPDAC_JOBS="1")
    if stand_in:
        assert (CASE / "bin" / "ngspice").is_file(), f"the case's stand-in is missing: {CASE / 'bin'}"
        env["PATH"] = f"{CASE / 'bin'}:{env['PATH']}"
    return env


def test_case_c2_the_settling_bench_refuses_a_cut_waveform(tmp_path):
    assert (CASE / "run.sh").is_file(), f"the case is missing: {CASE}"
    p = subprocess.run(["bash", str(CASE / "run.sh")], cwd=tmp_path, env=_env(tmp_path, False),
                       capture_output=True, text=True, timeout=900)
    assert p.returncode == 0, p.stdout + p.stderr
    assert "c-2: ok (the bench refused the cut waveform, exit 2)" in p.stdout, p.stdout
    assert (tmp_path / "build" / "amp" / "settle").is_dir(), "the case ran no settling bench here"


@pytest.mark.parametrize("argv,says", [
    (["amp", "bench", "loopgain"], "the file ends before the analysis did"),
    (["amp", "bench", "fft"], "1229 rows, the analysis writes 2049"),
    (["amp", "bench", "psrr"], "the file ends before the analysis did"),
    (["amp", "bench", "noise"], "the file ends before the analysis did"),
    (["amp", "bench", "swing"], "not a wrdata file the analysis wrote"),
    (["sim", "stage", "--periods", "1", "--jobs", "1"], "the file ends before the analysis did"),
])
def test_every_bench_refuses_a_cut_waveform(tmp_path, argv, says):
    p = subprocess.run([str(_cli()), *argv], cwd=tmp_path, env=_env(tmp_path, True),
                       capture_output=True, text=True, timeout=900)
    out = p.stdout + p.stderr
    assert p.returncode == 2, out
    assert not [ln for ln in out.splitlines() if ln.startswith("PASS")], out
    assert says in out, out


def test_the_settling_bench_passes_without_the_stand_in(tmp_path):
    """The contrast: the settling bench through the real ngspice (same environment, same run folders) reads
    both steps (exit 0; a finite rise and fall)."""
    p = subprocess.run([str(_cli()), "amp", "bench", "settle"], cwd=tmp_path, env=_env(tmp_path, False),
                       capture_output=True, text=True, timeout=900)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    line = next(ln for ln in out.splitlines() if "settling" in ln.lower() and "(rise" in ln)
    assert line.startswith("PASS") and "fall 0 ns" not in line and "nan" not in line, line
