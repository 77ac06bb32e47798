"""The behavioural model's planted fault of the specification, "the behavioural model made to drop its
timing term: the agreement check must fail", as a patch on a copy of the project
(tests/faults/model/drop_timing.patch; faultcopy.py): in the copy every Divider takes each phase and each
transition of its period at their mean length, currents and the transition term as given.

Caught by the stage agreement check (stage.agreement, 20 %) in both views:

    schematic  test_drop_timing_fails_the_short_agreement (spice): `olswapdac agree stage --mc 2
               --stretched-mc 2 --seed 7` from the copy, at typical (mos_tt 3.3 V 27 C; nominal, stretch
               1.02 and stretch 1.1, 2 samples each, simulated in the copy): the agreement check fails by
               its plain verdict, on each stretched set. The unpatched design passes the same command on
               the same samples (tests/model/test_agree_stage.py::test_the_short_command_agrees).
    extracted  test_drop_timing_fails_the_cases_and_closed_forms (no simulator): the agreement tests of
               tests/model/test_agree_cases.py on the committed extracted samples (tt 3.3 V 27 C, seed 7)
               and on their closed form, and the agreement command's closed-form test
               (tests/model/test_agree.py), run in the copy: they fail there; on an unpatched copy they pass.

The full form (--mc 20 --seed 7 at typical and the two extremes) is @slow:
test_drop_timing_fails_the_full_mc.
"""
import re

import pytest

import faultcopy
from olswapdac.flow import spec

PATCHES = ("model/drop_timing",)
PATCH = PATCHES[0]
LIMIT = spec.limit("stage", "agreement")   # the specification's 20 % (the patch leaves spec.yaml as it is)
TYP = ("mos_tt", 3.3, 27.0)
EXTREMES = [("mos_ss", 3.0, 85.0), ("mos_ff", 3.6, -40.0)]
SHORT = ["agree", "stage", "--mc", "2", "--stretched-mc", "2", "--seed", "7"]

# run in the copy: the agreement tests of the extracted cases and of the command's closed forms
CASE_FILES = ["tests/model/test_agree_cases.py", "tests/model/test_agree.py"]
AGREE_CASES = "tests/model/test_agree_cases.py::"
# the ones that hold the model against a transistor (or exact) answer where the phases differ in length:
# with the timing term dropped each must fail
MUST_FAIL = [AGREE_CASES + "test_verdict_of_the_mended_model[stretch 1.1-22-o1a]",
             AGREE_CASES + "test_verdict_of_the_mended_model[stretch 1.1-36-o1a]",
             AGREE_CASES + "test_quiet_interior_keeps_a_mid_phase_charge_out_of_the_steady_current[1.1]",
             AGREE_CASES + "test_quiet_interior_keeps_a_mid_phase_charge_out_of_the_steady_current[1.3]",
             "tests/model/test_agree.py::test_agrees_with_closed_forms"]

# run in the copy: the model's answer on each extracted case (every output's relative difference, None
# where unresolved), and what the patched model does to a divider's timing and transition term
FIGURES = r'''
import json, sys
import numpy as np
sys.path.insert(0, "tests/model")
import test_agree_cases as t
from olswapdac.model import agree
from olswapdac.model.divider import Divider
out = dict(package=agree.__file__, cases={})
for c in t.CASES:
    out["cases"][f"{c['set']} sample {c['sample']}"] = {o: r["rel"] for o, r in t._rows(c, "quiet_interior").items()}
T, Q = 1e-6 * np.array([1.02, 0.99, 1.0, 0.99]), np.full((4, 4), 1e-15)
d = Divider(np.full((4, 4), 1e-4), T, np.array([-1e-9, -2e-9, -1e-9, -2e-9]), Q, Q1=Q * 1e-9)
out["divider"] = dict(T=d.T.tolist(), tr=d.tr.tolist(), Q=bool(np.array_equal(d.Q, Q)),
                      Q1=bool(np.array_equal(d.Q1, Q * 1e-9)))
print(json.dumps(out))
'''


def _cases(copy: faultcopy.Copy) -> dict:
    return dict(tests=faultcopy.pytest_in(copy, CASE_FILES), figures=copy.python(FIGURES))


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """The extracted cases' agreement tests and figures, on a patched and an unpatched copy."""
    return faultcopy.run_all(tmp_path_factory.mktemp("model_cases"), {PATCH: _cases, "clean": _cases})


def _worst(rels: dict):
    held = [v for v in rels.values() if v is not None]
    return max(held) if held else None


def _pct(x):
    return "unresolved" if x is None else f"{x:.1%}"


def test_drop_timing_fails_the_cases_and_closed_forms(cases):
    bad, clean = faultcopy.result(cases, PATCH), faultcopy.result(cases, "clean")
    print(f"\n{PATCH}: extracted cases (tt 3.3 V 27 C seed 7), worst ratio difference, patched vs unpatched:")
    for k, rels in bad["figures"]["cases"].items():
        print(f"  {k:22s} {_pct(_worst(rels)):>10s}  (unpatched {_pct(_worst(clean['figures']['cases'][k]))}); "
              + ", ".join(f"{o} {_pct(v)}" for o, v in rels.items()))
    print(f"{PATCH}: tests in the copy: " + ", ".join(f"{n.split('::')[1]} {v}" for n, v in bad["tests"].items()))
    # the patch drops the timing term only: equal phases and transitions, the transition term kept
    d = bad["figures"]["divider"]
    assert max(d["T"]) == min(d["T"]) and max(d["tr"]) == min(d["tr"]) and d["Q"] and d["Q1"], d
    assert max(clean["figures"]["divider"]["T"]) > min(clean["figures"]["divider"]["T"])
    # unpatched, every test of the files passes; patched, the agreement ones fail
    assert set(clean["tests"]) == set(bad["tests"]) and set(MUST_FAIL) <= set(bad["tests"]), sorted(bad["tests"])
    assert all(v == "passed" for v in clean["tests"].values()), clean["tests"]
    missed = [n for n in MUST_FAIL if bad["tests"][n] != "failed"]
    assert not missed, f"{PATCH} not caught by: {missed}"
    # and by figures: each 1.1 case misses the 20 % by far (the check's own verdict is the tests' above)
    for k in ("stretch 1.1 sample 22", "stretch 1.1 sample 36"):
        assert _worst(bad["figures"]["cases"][k]) > LIMIT >= _worst(clean["figures"]["cases"][k]), k


# ------------------------------------------------------------------ the schematic view, through the command

_SET = re.compile(r"^\s+(nominal|stretch [\d.]+)\s+(ratio_error|ripple_pp)\s+worst ([\d.]+)% over (\d+)", re.M)


def per_set(out: str) -> dict:
    """(set, quantity) -> worst relative difference, as `agree stage` prints them."""
    return {(m[1], m[2]): float(m[3]) / 100 for m in _SET.finditer(out)}


def _cond_args(cond) -> list:
    c, v, t = cond
    return ["--corner", c, "--vdd", f"{v:g}", "--temp", f"{t:g}"]


def _held(r: faultcopy.Result, cond, mc: int) -> dict:
    """The agreement check the command held, at the condition asked, with its worst figure printed."""
    c = r.check("agreement", "stage")
    d = c["cond"]
    assert (d["corner"], float(d["vdd"]), float(d["temp"]), d["view"], d["mc"], d["seed"]) == (*cond, "schematic", mc, 7), d
    print(f"\n{PATCH}: `olswapdac {' '.join(r.argv)}`: agreement {c['value']:.1%} ({c['status']}, exit {r.exit}); "
          + "; ".join(f"{s} {q} {v:.1%}" for (s, q), v in per_set(r.out).items()))
    for line in r.out.splitlines():
        if line.lstrip().startswith("worst "):
            print(line)
    return c


@pytest.fixture(scope="module")
def short(tmp_path_factory):
    plans = {PATCH: lambda c: c.run(SHORT, jobs=2)}
    return faultcopy.result(faultcopy.run_all(tmp_path_factory.mktemp("model_short"), plans), PATCH)


@pytest.mark.spice
def test_drop_timing_fails_the_short_agreement(short):
    c = _held(short, TYP, 2)
    assert c["passed"] is False, f"{PATCH} not caught: agreement {c['value']:.1%}"
    sets = per_set(short.out)
    assert [s for s, q in sets if q == "ratio_error"] == ["nominal", "stretch 1.02", "stretch 1.1"], sets
    # caught where the timing term matters: each stretched set misses the 20 % by itself
    for s in ("stretch 1.02", "stretch 1.1"):
        assert sets[(s, "ratio_error")] > LIMIT, (s, sets)


@pytest.fixture(scope="module")
def full_copy(tmp_path_factory):
    return faultcopy.Copy(tmp_path_factory.mktemp("model_full") / "copy", faultcopy.patch_of(PATCH))


@pytest.mark.spice
@pytest.mark.slow
@pytest.mark.parametrize("cond", [TYP] + EXTREMES, ids=["typ", "ss", "ff"])
def test_drop_timing_fails_the_full_mc(full_copy, cond):
    """The full form of tests/model/test_agree_stage.py::test_full_mc_agrees (--mc 20 --seed 7, which
    passes unpatched) from the patched copy: the agreement check fails."""
    r = full_copy.run(["agree", "stage", *_cond_args(cond), "--mc", "20", "--seed", "7"], jobs=3)
    c = _held(r, cond, 20)
    assert c["passed"] is False, f"{PATCH} not caught at {cond}: agreement {c['value']:.1%}"
