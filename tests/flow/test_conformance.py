"""One test holds what the benches run against the datasheets (stage/spec.yaml, amp/spec.yaml).

For every command the sign-off runs (short and long form), each bench's generated deck is read back with
a parser written here, apart from the generators, and compared with the datasheet: the .lib sections
(MOS corner, the res_*/cap_* sections the datasheet pairs with it or a cross pair names, *_mismatch
exactly when Monte Carlo runs), supply, temperature, the clock the ring counter is driven with (period,
edge times, high time), the stage's input and load, the amplifier's load, DAC current and the
frequencies its benches read at, and the settling band. There is no SDC or timing derate in this
project (no synthesized logic): the bench clock stands in their place. A second test shows that a
one-character change of any of these in a deck is caught, and a third that no module keeps its own
copy of a limit.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import pytest
import yaml

from olswapdac import cli
from olswapdac.blocks.amp import bench as amp_bench
from olswapdac.blocks.stage import bench as stage_bench
from olswapdac.flow import signoff

SRC = Path(__file__).resolve().parents[2] / "src" / "olswapdac"


def datasheet(block: str) -> dict:
    """The datasheet read straight from its file (not through the code under test)."""
    return yaml.safe_load((SRC / "blocks" / block / "spec.yaml").read_text())


def typ(block: str, rid: str) -> float:
    return float(next(r for r in datasheet(block)["rows"] if r["id"] == rid)["typ"])


# ------------------------------------------------------------------------------ an independent deck reader
_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}


def number(tok: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)\w*", tok.strip().lower())
    if not m:
        raise ValueError(f"not a number: {tok!r}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def read_deck(text: str) -> dict:
    """The top-level facts of a deck: {'lib': {file: section}, 'temp', 'cards': {name: tokens}} (cards
    outside .subckt blocks and .control, continuation lines joined)."""
    lines, depth, ctl = [], 0, False
    for ln in text.splitlines():
        s = ln.strip()
        low = s.lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
            continue
        if low.startswith(".control"):
            ctl = True
        if low.startswith(".endc"):
            ctl = False
            continue
        if depth or ctl or not s or s.startswith("*"):
            continue
        if s.startswith("+") and lines:
            lines[-1] += " " + s[1:]
        else:
            lines.append(s)
    out = {"lib": {}, "temp": None, "cards": {}, "options": []}
    for s in lines:
        low = s.lower()
        m = re.match(r"\.lib\s+'([^']+)'\s+(\S+)$", s)
        if m:
            out["lib"][Path(m.group(1)).name] = m.group(2)
        elif low.startswith(".temp"):
            out["temp"] = number(s.split()[1])
        elif low.startswith(".option"):
            out["options"].append(low)
        elif s[0].lower() in "virclx" and not s.startswith("."):
            out["cards"][s.split()[0].lower()] = s
    return out


def pwl(card: str) -> list[tuple[float, float]]:
    m = re.search(r"PWL\(([^)]*)\)", card, re.I)
    v = [number(x) for x in m.group(1).split()]
    return list(zip(v[0::2], v[1::2]))


def dc_value(card: str) -> float:
    """A source's DC value: 'DC x', a bare value, or a PWL's final value."""
    if "pwl(" in card.lower():
        return pwl(card)[-1][1]
    tok = card.split()[3:]
    if tok and tok[0].lower() == "dc":
        tok = tok[1:]
    return number(tok[0])


def element(card: str) -> tuple[list[str], float]:
    t = card.split()
    return [t[1].lower(), t[2].lower()], number(t[3])


# ------------------------------------------------------------------------------ what the datasheet says
def expected_libs(block: str, corner: str, res: str | None, cap: str | None, mismatch: bool) -> dict:
    pair = datasheet(block)["conditions"]["rc_pairing"][corner]
    sfx = "_mismatch" if mismatch else ""
    return {"cornerMOShv.lib": corner + sfx, "cornerRES.lib": (res or pair["res"]) + sfx,
            "cornerCAP.lib": (cap or pair["cap"]) + sfx}


def check_common(d: dict, block: str, a, mismatch: bool) -> list[str]:
    bad = []
    want = expected_libs(block, a.corner, a.res, a.cap, mismatch)
    if d["lib"] != want:
        bad.append(f"libs {d['lib']} != {want}")
    if d["temp"] is None or d["temp"] != pytest.approx(a.temp, abs=1e-9):
        bad.append(f"temp {d['temp']} != {a.temp}")
    return bad


def check_stage_deck(text: str, a, mismatch: bool) -> list[str]:
    """A stage transient deck against stage/spec.yaml."""
    d = read_deck(text)
    bad = check_common(d, "stage", a, mismatch)
    c = d["cards"]
    b = datasheet("stage")["conditions"]["bench"]
    period = 1 / typ("stage", "clock")
    if dc_value(c["vdd"]) != pytest.approx(a.vdd, abs=1e-12):
        bad.append(f"supply {dc_value(c['vdd'])} != {a.vdd}")
    if dc_value(c["iin"]) != pytest.approx(typ("stage", "full_scale") / 2, rel=1e-12):
        bad.append(f"input {dc_value(c['iin'])} != full scale / 2")
    for o in ("vo2", "vo1a", "vo1b"):
        if dc_value(c[o]) != pytest.approx(float(b["load_V"]), abs=1e-12):
            bad.append(f"{o} holds {dc_value(c[o])} V, not the load {b['load_V']} V")
    if any("seed=" in o for o in d["options"]) != mismatch:
        bad.append("a seed exactly when Monte Carlo runs")
    pts = pwl(c["vclk"])
    if any(t1 <= t0 for (t0, _), (t1, _) in zip(pts, pts[1:])):
        bad.append("clock PWL time points not increasing")
    rise = [(t0, t1 - t0) for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 == 0 and v1 == pytest.approx(a.vdd)]
    fall = [(t0, t1 - t0) for (t0, v0), (t1, v1) in zip(pts, pts[1:]) if v0 == pytest.approx(a.vdd) and v1 == 0]
    edge = float(b["clock_edge_s"])
    if not rise or any(e != pytest.approx(edge, rel=1e-6) for _, e in rise + fall):
        bad.append(f"clock edges {sorted({e for _, e in rise + fall})} != {edge}")
    if a.rotation == "on" and (len(rise) < 8 or any(r1 - r0 != pytest.approx(period, rel=1e-9)
                                                    for (r0, _), (r1, _) in zip(rise, rise[1:]))):
        bad.append(f"clock period {[r1 - r0 for (r0, _), (r1, _) in zip(rise, rise[1:])]} != {period}")
    high = float(b["clock_high_fraction"]) * period
    if any(f0 - r0 != pytest.approx(high, rel=1e-9) for (r0, _), (f0, _) in zip(rise, fall)):
        bad.append(f"clock high time != {high}")
    return bad


def check_filter_deck(text: str, a) -> list[str]:
    d = read_deck(text)
    bad = check_common(d, "stage", a, False)
    if dc_value(d["cards"]["vout"]) != pytest.approx(float(datasheet("stage")["conditions"]["bench"]["load_V"])):
        bad.append("filter characterisation not at the load voltage")
    return bad


def check_amp_deck(name: str, text: str, a) -> list[str]:
    """An amplifier bench deck against amp/spec.yaml."""
    d = read_deck(text)
    bad = check_common(d, "amp", a, False)
    c = d["cards"]
    cond = datasheet("amp")["conditions"]
    rb = cond["bench"]
    fs = typ("stage", "full_scale")
    if dc_value(c["vdd"]) != pytest.approx(a.vdd, abs=1e-12):
        bad.append(f"supply {dc_value(c['vdd'])} != {a.vdd}")
    if dc_value(c["vmid"]) != pytest.approx(a.vdd / 2, abs=1e-12):
        bad.append("load return not at mid-supply")
    nodes, r = element(c["rl"])
    if nodes != ["out", "mid"] or r != pytest.approx(float(cond["load_ohm"]), rel=1e-12):
        bad.append(f"RL {nodes} {r} != out mid {cond['load_ohm']}")
    nodes, cl = element(c["cl"])
    if nodes != ["out", "0"] or cl != pytest.approx(float(cond["load_F"]), rel=1e-12):
        bad.append(f"CL {nodes} {cl} != out 0 {cond['load_F']}")
    idac = c["idac"]
    if name == "settle":
        m = re.search(r"PULSE\((\S+) (\S+)", idac)
        if (number(m.group(1)), number(m.group(2))) != (0.0, pytest.approx(fs)):
            bad.append(f"settling step {idac} is not 0 -> full scale")
    elif name == "fft":
        m = re.search(r"SIN\((\S+) (\S+) (\S+)\)", idac)
        off, amp, f = (number(x) for x in m.groups())
        if (off, amp) != (pytest.approx(fs / 2), pytest.approx(fs / 2)) or f != pytest.approx(float(rb["thd_f_Hz"])):
            bad.append(f"fft tone {idac} is not the full-scale sine at {rb['thd_f_Hz']} Hz")
    elif name.startswith(("tian", "openloop")):
        fr = [float(x) * fs for x in cond["loopgain_fs_fractions"]]
        if not any(dc_value(idac) == pytest.approx(i, abs=1e-15) for i in fr):
            bad.append(f"loop-gain DAC current {dc_value(idac)} not a point of {fr}")
    for bench, key in (("psrr", "psrr_f_Hz"), ("noise", "noise_f_Hz")):
        if name == bench:
            m = re.search(r"^(?:ac|noise .*?) dec \d+ (\S+) (\S+)$", text, re.M)
            lo, hi = number(m.group(1)), number(m.group(2))
            if not lo < float(rb[key]) < hi:
                bad.append(f"{bench} sweep {lo}..{hi} misses {rb[key]} Hz")
    return bad


# ------------------------------------------------------------------------------ the decks sign-off runs
def _commands():
    seen, out = set(), []
    for short in (True, False):
        for argv in signoff.plan(short):
            if tuple(argv) not in seen:
                seen.add(tuple(argv))
                out.append(argv)
    return out


COMMANDS = _commands()
_PARSER = cli.build_parser()


@pytest.fixture
def stub_extracted(monkeypatch):
    """The extracted view's deck without a layout: the bench's own path with a stand-in subcircuit (the
    lines compared here do not come from the stage netlist)."""
    monkeypatch.setattr(stage_bench, "extracted_stage", lambda: ".subckt stage a\n.ends\n")
    names, vecs = stage_bench.schematic_saves()
    monkeypatch.setattr(stage_bench, "extracted_probes", lambda text: (text, names, vecs, {}))


def decks_of(argv: list[str]) -> list[tuple[str, str, object, bool]]:
    """(kind, deck, parsed args, mismatch) of every deck one sign-off command runs."""
    a = _PARSER.parse_args(argv)
    if a.cmd in ("sim", "agree") and a.what == "stage":
        mc = a.mc > 0
        rot = getattr(a, "rotation", "on") == "on"
        a.rotation = "on" if rot else "off"
        seed = stage_bench.sample_seed(a.seed, 0) if mc else None
        deck = stage_bench.build_view_deck(a.corner, a.vdd, a.temp, seed, rot, 1, view=a.view,
                                           res=a.res, cap=a.cap)[0]
        return [("stage", deck, a, mc),
                ("filter", stage_bench.filter_deck(a.corner, a.temp, a.res, a.cap), a, False)]
    if a.cmd == "amp":
        c = amp_bench.Cond(a.corner, a.temp, a.vdd, res=a.res, cap=a.cap)
        return [("amp:" + n, d, a, False) for n, d in amp_bench.decks(c, a.bench).items()]
    return []


def check(kind: str, deck: str, a, mismatch: bool) -> list[str]:
    if kind == "stage":
        return check_stage_deck(deck, a, mismatch)
    if kind == "filter":
        return check_filter_deck(deck, a)
    return check_amp_deck(kind.split(":", 1)[1], deck, a)


@pytest.mark.parametrize("argv", COMMANDS, ids=[" ".join(c) for c in COMMANDS])
def test_every_signoff_deck_is_the_datasheets_condition(argv, stub_extracted):
    got = decks_of(argv)
    if argv[0] in ("sim", "agree", "amp"):
        assert got, "a bench command generates decks"
    for kind, deck, a, mc in got:
        bad = check(kind, deck, a, mc)
        assert not bad, f"{kind} deck of `olswapdac {' '.join(argv)}`: " + "; ".join(bad)


def test_signoff_covers_every_condition_the_datasheets_list():
    """Typical, the extremes, the skewed corners and the cross pairs of both datasheets are each run."""
    ran = {(a.cmd, a.corner, a.vdd, a.temp, a.res, a.cap) for a in map(_PARSER.parse_args, COMMANDS)
           if a.cmd in ("sim", "amp")}
    for block, cmd, keys in (("stage", "sim", ("typical", "extremes", "skewed", "ripple_cross")),
                             ("amp", "amp", ("typical", "extremes", "skewed", "loopgain_conditions",
                                             "loopgain_cross"))):
        c = datasheet(block)["conditions"]
        for k in keys:
            for d in (c[k] if isinstance(c[k], list) else [c[k]]):
                assert (cmd, d["corner"], float(d["vdd"]), float(d["temp"]), d.get("res"), d.get("cap")) in ran, \
                    (block, k, d)
    skew = {(d["corner"], float(d["vdd"]), float(d["temp"])) for d in datasheet("stage")["conditions"]["skewed"]}
    assert skew == {(k, v, t) for k in ("mos_sf", "mos_fs") for v, t in ((3.0, 85.0), (3.6, -40.0))}


def test_the_benches_read_where_the_datasheet_says():
    """The frequencies and the band the amplifier benches read their figures at, the clock and full scale
    of the behavioural model, from the datasheet."""
    from olswapdac.model import network
    rb = datasheet("amp")["conditions"]["bench"]
    assert amp_bench.SETTLE_TOL == float(rb["settle_band"])
    assert amp_bench.F_SIG == float(rb["thd_f_Hz"])
    assert amp_bench.F_PSRR == float(rb["psrr_f_Hz"])
    assert amp_bench.F_NOISE == float(rb["noise_f_Hz"])
    assert amp_bench.psrr.__defaults__[0] == amp_bench.F_PSRR
    assert amp_bench.noise.__defaults__[0] == amp_bench.F_NOISE
    assert network.T_CLK == pytest.approx(1 / typ("stage", "clock"))
    assert network.FULL_SCALE == typ("stage", "full_scale")
    # the limits modules hold figures with: the agreement's, the swing the amplifier's sizing designs for
    from olswapdac.blocks.amp import sizing as amp_sizing
    from olswapdac.model import agree
    rows = {(b, r["id"]): r for b in ("stage", "amp") for r in datasheet(b)["rows"]}
    assert agree.LIMIT == float(rows[("stage", "agreement")]["max"])
    assert (amp_sizing.V_LO, amp_sizing.V_HI) == (float(rows[("amp", "swing_low")]["max"]),
                                                  float(rows[("amp", "swing_high")]["min"]))
    assert (amp_sizing.R_L, amp_sizing.C_L) == (float(datasheet("amp")["conditions"]["load_ohm"]),
                                                float(datasheet("amp")["conditions"]["load_F"]))


# ------------------------------------------------------------------------------ the test can fail
def _one_char(text: str, pattern: str) -> str:
    """text with one character of the first match of pattern's group 1 changed (a digit moves by one, a
    letter becomes another)."""
    m = re.search(pattern, text, re.M)
    assert m, pattern
    s, i = m.group(1), m.start(1)
    k = next(j for j in range(len(s) - 1, -1, -1) if s[j].isalnum())
    ch = s[k]
    new = str((int(ch) + 1) % 10) if ch.isdigit() else ("b" if ch != "b" else "c")
    return text[:i + k] + new + text[i + k + 1:]


STAGE_EDITS = {
    "MOS section": r"cornerMOShv\.lib' (\S+)",
    "RES section": r"cornerRES\.lib' (\S+)",
    "CAP section": r"cornerCAP\.lib' (\S+)",
    "temperature": r"^\.temp (\S+)",
    "supply": r"^Vdd vdd 0 PWL\(0 0 \S+ (\S+)\)",
    "clock edge": r"^Vclk clk 0 PWL\(0 0 \S+ 0 (\S+)",
    "clock period": r"^Vclk clk 0 PWL\((?:\S+ ){12}(\S+)",
    "load": r"^Vo1a o1a 0 PWL\(0 0 \S+ (\S+)\)",
    "input": r"^Iin vdd iin PWL\(0 0 \S+ (\S+)\)",
}
AMP_EDITS = {
    "MOS section": r"cornerMOShv\.lib' (\S+)",
    "RES section": r"cornerRES\.lib' (\S+)",
    "CAP section": r"cornerCAP\.lib' (\S+)",
    "temperature": r"^\.temp (\S+)",
    "supply": r"^VDD vdd 0 DC (\S+)",
    "load R": r"^RL out mid (\S+)",
    "load C": r"^CL out 0 (\S+)",
    "tone": r"^IDAC fb 0 DC \S+ SIN\(\S+ \S+ (\S+)\)",
}


@pytest.mark.parametrize("what", list(STAGE_EDITS))
def test_a_one_character_change_of_a_stage_deck_is_caught(what):
    argv = ["sim", "stage", "--corner", "mos_ss", "--vdd", "3.0", "--temp", "85", "--mc", "4", "--seed", "7"]
    kind, deck, a, mc = decks_of(argv)[0]
    assert check(kind, deck, a, mc) == []
    edited = _one_char(deck, STAGE_EDITS[what])
    assert edited != deck
    assert check(kind, edited, a, mc), f"{what}: a one-character edit passed"


@pytest.mark.parametrize("what", list(AMP_EDITS))
def test_a_one_character_change_of_an_amp_deck_is_caught(what):
    argv = ["amp", "bench", "fft", "--corner", "mos_ff", "--vdd", "3.6", "--temp", "-40"]
    kind, deck, a, mc = decks_of(argv)[0]
    assert check(kind, deck, a, mc) == []
    edited = _one_char(deck, AMP_EDITS[what])
    assert check(kind, edited, a, mc), f"{what}: a one-character edit passed"


def test_a_changed_datasheet_condition_is_caught():
    """The other direction: a deck that the benches wrote for one datasheet, held against another whose
    pairing, supply or temperature differs, fails (a deck that names the right corner with the wrong
    R/C sections, or the mismatch sections without Monte Carlo)."""
    argv = ["sim", "stage", "--corner", "mos_ff", "--vdd", "3.6", "--temp", "-40", "--mc", "4", "--seed", "7"]
    kind, deck, a, mc = decks_of(argv)[0]
    assert check(kind, deck, a, not mc)
    a.res = "res_typ"
    assert check(kind, deck, a, mc)
    a.res, a.vdd = None, 3.3
    assert check(kind, deck, a, mc)


# ------------------------------------------------------------------------------ no copied limit
def _limits() -> dict[str, set[float]]:
    """{row id: its limits} over both datasheets."""
    out = {}
    for b in ("stage", "amp"):
        for r in datasheet(b)["rows"]:
            out.setdefault(r["id"], set()).update(float(r[k]) for k in ("min", "max") if r.get(k) is not None)
    return out


ALIASES = {"phase_margin": ("phase_margin", "pm"), "ratio_error_rotated": ("ratio_error",),
           "ripple_msb": ("ripple",)}
_ASSIGN = re.compile(r"^\s*([A-Z][A-Z0-9_]*)\s*=\s*([-+]?\d[\d.eE+-]*)\s*(?:#.*)?$")
_COMPARE = re.compile(r"(?:<=|>=|<|>)\s*([-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?)(?![\w.])")


def copied_limits(text: str, limits: dict[str, set[float]]) -> list[str]:
    """Lines that keep a limit's value as a constant named like a limit, or hold a row's figure (named by
    its id in the line) against a literal equal to that row's limit."""
    every = set().union(*limits.values())
    hits = []
    for n, ln in enumerate(text.splitlines(), 1):
        code = ln.split("#")[0]
        m = _ASSIGN.match(ln)
        if m and "LIMIT" in m.group(1) and float(m.group(2)) in every:
            hits.append(f"{n}: {ln.strip()}")
        for rid, vals in limits.items():
            names = ALIASES.get(rid, (rid,))
            if any(re.search(rf"\b{x}\b", code) for x in names) and \
                    any(float(x) in vals for x in _COMPARE.findall(code)):
                hits.append(f"{n}: {ln.strip()}")
    return hits


def test_no_module_or_test_keeps_its_own_copy_of_a_limit():
    lim = _limits()
    assert copied_limits("RATIO_LIMIT = 3.0e-5\n", lim) and copied_limits('    assert h["area"] <= 0.05\n', lim)
    assert not copied_limits("    assert d.w <= 30e-6\n", lim)
    found = {}
    for p in sorted(SRC.rglob("*.py")) + sorted(Path(__file__).resolve().parents[1].rglob("test_*.py")):
        # the just-past-the-limit tests name edges; test_foundation holds each limit against the
        # specification's own text
        if p.name not in ("test_gates.py", "test_conformance.py", "test_foundation.py"):
            found[p.name] = copied_limits(p.read_text(), lim)
    found = {k: v for k, v in found.items() if v}
    assert not found, f"limits copied outside spec.yaml: {found}"


def test_the_extremes_are_the_datasheets_supply_and_temperature_ends():
    for b in ("stage", "amp"):
        c = datasheet(b)["conditions"]
        ends = {(min(c["supply_V"]), max(c["temp_C"])), (max(c["supply_V"]), min(c["temp_C"]))}
        assert {(float(d["vdd"]), float(d["temp"])) for d in c["extremes"]} == ends
        assert set(c["rc_pairing"]) == set(c["corners"])
        assert math.isclose(c["typical"]["vdd"], sorted(c["supply_V"])[1])
