"""The foundation: every row of the specification's table is in the datasheets with the
specification's figure as its limit, the CLI refuses bad input cleanly."""
import subprocess
import sys

import pytest

from olswapdac import cli
from olswapdac.flow import registry, spec
from olswapdac.tools.files import repo_root

SPECIFICATION = repo_root().parent / "shared" / "specification.md"

# Every row of the specification's table: the words of the specification that state it (held against
# the specification's own text below), the datasheet row that carries it and its limit as a number (a
# limit never changes: it is the specification's figure).
SPEC_ROWS = {
    ("stage", "full_scale"): ("Full scale: 1 mA", "typ", 1e-3),
    ("stage", "clock"): ("Interchange clock: 1 MHz", "typ", 1e6),
    ("stage", "ratio_error_rotated"): ("Averaged stage ratio error after rotation: ≤ 3e-5", "max", 3e-5),
    ("stage", "ratio_error_static"): ("Without rotation the error is only reported", "report_only", True),
    ("stage", "ripple_msb"): ("MSB-stage ripple after filtering: ≤ 61 nA", "max", 61e-9),
    ("stage", "inl"): ("14-bit INL: ≤ ±1 LSB with rotation on", "max", 1.0),
    ("stage", "agreement"): ("differ by more than 20% on ratio error or ripple", "max", 0.20),
    ("stage", "area"): ("Area: stage ≤ 0.4 mm²", "max", 0.4),
    ("amp", "swing_low"): ("Amplifier output swing: 0.15 to 3.15 V", "max", 0.15),
    ("amp", "swing_high"): ("Amplifier output swing: 0.15 to 3.15 V", "min", 3.15),
    ("amp", "gbw"): ("GBW: ≥ 30 MHz", "min", 30e6),
    ("amp", "phase_margin"): ("Phase margin: ≥ 60°", "min", 60.0),
    ("amp", "settling"): ("Full-scale settling to 0.024%: ≤ 1 µs", "max", 1e-6),
    ("amp", "thd"): ("THD at 20 kHz: ≤ -80 dB", "max", -80.0),
    ("amp", "noise"): ("Noise: ≤ 20 nV/√Hz at 10 kHz", "max", 20e-9),
    ("amp", "psrr"): ("PSRR at 1 kHz: ≥ 60 dB", "min", 60.0),
    ("amp", "iq"): ("Quiescent current: ≤ 1.5 mA", "max", 1.5e-3),
    ("amp", "area"): ("amplifier ≤ 0.05 mm²", "max", 0.05),
}


def test_the_specification_states_each_figure():
    """Each row's words are the specification's own (read from it, not retyped into a test only)."""
    text = " ".join(SPECIFICATION.read_text().split())
    for key, (words, _, _) in SPEC_ROWS.items():
        assert words in text, (key, words)


@pytest.mark.parametrize("key,want", SPEC_ROWS.items(), ids=[f"{b}.{r}" for b, r in SPEC_ROWS])
def test_every_specification_row_present_with_its_figure(key, want):
    _, side, value = want
    r = spec.row(*key)
    assert r.get("bench"), "each row names the bench that measures it"
    assert r.get(side) == pytest.approx(value, rel=1e-12), (key, side, r.get(side))
    other = {"min", "max", "typ", "report_only"} - {side}
    assert all(r.get(k) is None for k in other), (key, "one limit, the specification's")
    spec.limit_kind(r)                      # a key that is no datasheet key (a revision, a second figure) fails
    assert "revised" not in spec.ROW_KEYS


def test_only_the_derived_rows_are_not_in_the_specification():
    """Every datasheet row is a row of the specification's table, or says that the project derived it."""
    for b in registry.names():
        for r in spec.load(b)["rows"]:
            if (b, r["id"]) not in SPEC_ROWS:
                assert r.get("reason", "").startswith("Derived by the project from"), (b, r["id"])


def test_conditions_cover_typical_and_two_extremes():
    for b in registry.names():
        c = spec.load(b)["conditions"]
        assert c["supply_V"] == [3.0, 3.3, 3.6] and c["temp_C"] == [-40, 27, 85]
        assert len(c["extremes"]) >= 2


def test_spec_table_prints_each_limit(capsys):
    assert cli.main(["spec"]) == 0
    out = capsys.readouterr().out
    for (b, rid) in SPEC_ROWS:
        section = out[out.index(f"== {b}:"):]
        line = next(ln for ln in section.splitlines() if ln.startswith(rid + " "))
        assert spec.limit_text(spec.row(b, rid)) in line, (b, rid, line)
    assert "61 nA" in next(ln for ln in out.splitlines() if ln.startswith("ripple_msb "))
    assert ">= 3.15 V" in next(ln for ln in out.splitlines() if ln.startswith("swing_high "))
    assert "revised" not in out.lower()
    tf = next(ln for ln in out.splitlines() if ln.startswith("transfer_error "))
    assert "[Derived by the project from the 14-bit INL row" in tf


def test_check_passes_and_fails_on_limits():
    assert spec.check("stage", "ratio_error_rotated", 2.9e-5).passed
    assert not spec.check("stage", "ratio_error_rotated", -3.1e-5).passed  # |x| counts
    assert not spec.check("amp", "gbw", 29e6).passed
    assert spec.check("amp", "gbw", 31e6).passed
    with pytest.raises(spec.InvalidFigure, match="amp.gbw"):     # no reading: refused, never a verdict
        spec.check("amp", "gbw", float("nan"))
    assert spec.check("stage", "ratio_error_static", 1e-3).passed is None


def _run(*argv, env=None):
    return subprocess.run([sys.executable, "-m", "olswapdac.cli", *argv], capture_output=True, text=True, env=env)


def test_unknown_corner_is_refused(tmp_path):
    p = _run("sim", "stage", "--corner", "mos_nokit")
    assert p.returncode == 2 and "invalid choice" in p.stderr and p.stdout == ""
    for opt in ("--res", "--cap"):
        p = _run("sim", "stage", opt, "res_nokit")
        assert p.returncode == 2 and "invalid choice" in p.stderr and p.stdout == ""


def test_unknown_corner_or_sections_refused_in_code():
    from olswapdac.tools import ngspice
    with pytest.raises(ValueError, match="mos_nokit"):
        spec.rc("stage", "mos_nokit")
    with pytest.raises(ValueError, match="res_nokit"):
        spec.rc("amp", "mos_tt", res="res_nokit")
    with pytest.raises(ValueError, match="cap_nokit"):
        ngspice.lib_lines("mos_tt", "res_typ", "cap_nokit")
    assert spec.rc("stage", "mos_ss") == ("res_wcs", "cap_wcs")
    assert spec.rc_tag("stage", "mos_ss", "res_bcs", "cap_bcs") == "res_bcs/cap_bcs"
    assert spec.rc_tag("stage", "mos_ff", "res_bcs") == "paired"


def test_negative_mc_is_refused():
    p = _run("sim", "stage", "--mc", "-3")
    assert p.returncode == 2 and "must be 0 or more" in p.stderr


def test_missing_pdk_is_named(tmp_path, monkeypatch):
    import os
    env = dict(os.environ, PDK_ROOT=str(tmp_path), OLSWAPDAC_BUILD=str(tmp_path / "build"))
    p = _run("sim", "stage", "--mc", "0", env=env)
    # either the stage is not built yet (exit 4) or it names the missing kit (exit 3); never a result
    assert p.returncode in (3, 4), p.stderr
    if p.returncode == 3:
        assert "ihp-sg13g2" in p.stderr or "PDK_ROOT" in p.stderr
        assert not any((tmp_path / "build").rglob("*.json")), "no partial results"


def test_unset_pdk_root_names_it(monkeypatch):
    from olswapdac import pdk
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(pdk.ToolError, match="PDK_ROOT"):
        pdk.pdk_root()


def test_hand_analysis_is_generated_by_the_sizing_code():
    """docs/hand_analysis.md holds the figures the sizing code computes now (none typed by hand), and
    names its run: the command and a commit of this history."""
    from olswapdac.flow import hand
    committed = (repo_root() / "docs" / "hand_analysis.md").read_text()
    body, stamp = hand.without_stamp(committed)
    assert body == hand.build(), "run `olswapdac hand` and commit docs/hand_analysis.md"
    sha = stamp.split("at commit ")[1].split()[0].rstrip(".")
    assert subprocess.run(["git", "-C", str(repo_root()), "cat-file", "-e", sha + "^{commit}"]).returncode == 0, sha


def test_hand_analysis_without_its_stamp_is_refused():
    from olswapdac.flow import hand
    text = hand.with_stamp("# Hand analysis\n\nbody\n")
    assert hand.without_stamp(text)[0] == "# Hand analysis\n\nbody\n"
    with pytest.raises(ValueError, match="stamp"):
        hand.without_stamp("# Hand analysis\n\nbody\n")


def test_sizing_figures_against_independent_closed_forms():
    import math
    from olswapdac.blocks.stage import sizing
    # Pelgrom: sigma(dVt) of one device = A_Vt / sqrt(W L), with the kit's delvto coefficient (7 mV*um, hv nmos)
    import re
    from olswapdac.pdk import models_dir
    lib = (models_dir() / "sg13g2_moshv_mismatch.lib").read_text()
    kit = float(re.search(r"sg13g2_hv_nmos_delvto_mm\s*=\s*([0-9.eE+-]+)", lib).group(1))
    assert sizing.kit_mismatch()["nmos_delvto"] == pytest.approx(kit)   # V*um
    assert sizing._mm_terms()["s_vt"] == pytest.approx(kit / math.sqrt(sizing.EL["w"] * sizing.EL["l"]))  # element W*L in um2
    # the ladder: both sections R/2*C, first-order equivalent = C(R1+R2) + C2 R2 = 3 r c
    t1, t2 = sizing.ladder_taus()
    assert sizing.tau_filter() == pytest.approx(2 * t1 + t2)
    # |H| of the 2-RC ladder at 250 kHz from its own polynomial, against a numerical two-port evaluation
    w = 2 * math.pi * 250e3
    r, c = sizing.R_F1 / 2, sizing.cf_value(sizing.CF_M1)
    s = 1j * w
    h_poly = 1 / (1 + s * (c * 2 * r + c * r) + s * s * r * r * c * c)
    # current into the ladder input, Norton: node voltages by nodal analysis with the output into a short
    import numpy as np
    Y = np.array([[s * c + 1 / r, -1 / r], [-1 / r, 1 / r + s * c + 1 / r]])
    v = np.linalg.solve(Y, np.array([1.0, 0.0]))
    h_nodal = (v[1] / r)
    assert abs(h_nodal) == pytest.approx(abs(h_poly), rel=1e-9)


@pytest.mark.parametrize("rid,ok,bad", [
    ("transfer_error", [1.0e-5, -1.0e-5, 0.0], [1.01e-5, -1.01e-5]),
    ("ripple_msb", [61e-9, 1e-15], [61.01e-9]),
])
def test_stage_limits_just_past_their_edges(rid, ok, bad):
    """The transfer's |x| <= 1e-5 on both signs and the ripple's 61 nA, the specification's figure; NaN
    and infinity are no readings (tests/flow/test_gates.py holds every row), nor is a ripple of 0 A (an
    output that did not move over a rotation period)."""
    for v in ok:
        assert spec.check("stage", rid, v).passed is True, v
    for v in bad:
        assert spec.check("stage", rid, v).passed is False, v
    for v in (float("nan"), float("inf")) + ((0.0, -1e-15) if rid == "ripple_msb" else ()):
        with pytest.raises(spec.InvalidFigure, match=f"stage.{rid}"):
            spec.check("stage", rid, v)


def test_swing_high_is_the_output_itself_at_every_supply():
    """3.15 V is held against the output as read, at 3.0 V too (where it lies above the rail): no
    reading is referred to another supply."""
    from olswapdac.blocks.amp import bench
    assert not hasattr(bench, "swing_high_referred")
    assert spec.check("amp", "swing_high", 3.15).passed is True
    assert spec.check("amp", "swing_high", 3.1499).passed is False
    assert spec.check("amp", "swing_high", 2.99, cond={"vdd": 3.0}).passed is False


def test_readme_tree_matches_the_folders():
    """Every path the README's tree names exists (a folder it lists is there)."""
    import re
    from olswapdac.tools.files import repo_root
    text = (repo_root() / "README.md").read_text()
    tree = text[text.index("## Tree"):]
    tree = tree[:tree.index("\n## ", 1)] if "\n## " in tree[1:] else tree
    rows = "\n".join(ln for ln in tree.splitlines() if ln.startswith("| `"))
    paths = re.findall(r"`([\w./-]+/?)`", rows)
    assert len(paths) >= 6, paths
    missing = [p for p in paths if not (repo_root() / p).exists()]
    assert not missing, f"README's tree names what is not there: {missing}"


def test_toolcheck_runs_before_the_venv_and_names_what_is_missing(tmp_path):
    """`make tools` (CI's first step) runs the check with the plain interpreter and src on the path: on a
    machine without the EDA tools it exits 3 naming each one, and a missing kit by its name."""
    import os
    from olswapdac.tools.files import repo_root
    env = dict(os.environ, PATH=str(tmp_path), PYTHONPATH=str(repo_root() / "src"), PDK_ROOT=str(tmp_path / "nokit"))
    p = subprocess.run([sys.executable, "-S", "-m", "olswapdac.tools.toolcheck"], capture_output=True, text=True,
                       env=env, cwd=tmp_path)
    assert p.returncode == 3, p.stderr
    for tool in ("ngspice", "magic", "klayout", "openvaf", "ihp-sg13g2"):
        assert tool in p.stderr, (tool, p.stderr)
    assert "PYTHONPATH=src" in (repo_root() / "Makefile").read_text().split("\ntools:")[1].split("\n\n")[0]
