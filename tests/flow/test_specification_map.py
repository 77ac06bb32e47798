"""The map of the specification (tests/cases/specification_map.yaml): every item of the specification
(each command, table row, planted fault, part of the CI rule, Phase 2 item) is either built, naming the
tests that exercise it, or open, naming its entry on the open list (docs/open_figures.yaml).

Checked here, each as a list of problems that must be empty:
  (a) every item's words are the specification's (a verbatim fragment, whitespace collapsed);
  (b) every `built:` test exists: its file is there and defines the function (a parametrised id by its
      function name, a method by its class);
  (c) every `open:` is on the open list: a not_built entry with those words, or a miss `block.row`;
      every `misses:` is a miss on the list;
  (d) every NOT BUILT entry of the open list is named by an item (no orphan), in the specification's words;
  (e) the map covers the specification: each fragment of REQUIRED (typed from the specification: one per
      command, table row, planted fault, Phase 2 item and part of the CI rule) lies in some item, and
      every sentence of the specification holds an item or is in UNMAPPED with the reason.
The shown failures: a copy of the map without one entry fails (e), a `built:` that points nowhere fails
(b), an `open:` that points nowhere fails (c). A missing or garbled map or specification fails, never
passes. Two items are held here (no other test held them): where test inputs live, and that no built
layout, waveform or extraction file is committed.
"""
from __future__ import annotations

import ast
import re
import subprocess
from pathlib import Path

import pytest
import yaml

from olswapdac.flow import open_figures
from olswapdac.tools.files import repo_root

ROOT = repo_root()
SPECIFICATION = ROOT.parent / "shared" / "specification.md"
MAP = ROOT / "tests" / "cases" / "specification_map.yaml"
KINDS = ("command", "table row", "planted fault", "CI rule", "Phase 2", "scope/other")
FIELDS = {"item", "kind", "built", "open", "misses", "note"}

# One fragment per item the map must hold, typed from the specification (not read from the map).
REQUIRED = [
    # How it is used
    "olswapdac sim stage --corner mos_ss --mc 40 --seed 7",
    "olswapdac agree stage --view extracted",
    "feeds the element currents and phase timings of each MC sample into the numpy model",
    "olswapdac inl --stages 5 --passive 4 --dem off|on",
    "from extracted weights in the behavioural loop",
    "olswapdac amp bench loopgain|settle|fft|psrr|noise",
    "olswapdac layout stage|amp",
    "olswapdac signoff",
    # Behind these commands
    "Hand sizing as code for the degenerated mirror quad and the switches",
    "A 4-phase ring counter built from own 3.3 V logic",
    "per-bit on-chip RC ripple filters",
    "a two-stage Miller design with a class-AB output stage",
    "an rppd feedback resistor",
    "a Verilog-A model through OpenVAF",
    "an event-level numpy model of the divider",
    # the table
    "is confirmed or revised from hand analysis at the first milestone and then fixed",
    "Full scale: 1 mA",
    "Interchange clock: 1 MHz",
    "Averaged stage ratio error after rotation: ≤ 3e-5",
    "Without rotation the error is only reported",
    "MSB-stage ripple after filtering: ≤ 61 nA",
    "14-bit INL: ≤ ±1 LSB with rotation on",
    "Amplifier output swing: 0.15 to 3.15 V into 2 kΩ ∥ 20 pF",
    "GBW: ≥ 30 MHz",
    "Phase margin: ≥ 60°",
    "Full-scale settling to 0.024%: ≤ 1 µs",
    "THD at 20 kHz: ≤ -80 dB",
    "Noise: ≤ 20 nV/√Hz at 10 kHz",
    "PSRR at 1 kHz: ≥ 60 dB",
    "Quiescent current: ≤ 1.5 mA",
    "Area: stage ≤ 0.4 mm²",
    "amplifier ≤ 0.05 mm²",
    "differ by more than 20% on ratio error or ripple for any seed",
    # planted faults
    "Ring counter stuck, so there is no rotation",
    "One phase stretched 30% together with one mirror device widened",
    "A mis-sized device alone is corrected by rotation",
    "A filter capacitor shrunk",
    "The compensation capacitor halved",
    "The behavioural model made to drop its timing term",
    "an opened feedback resistor, a shorted pair of divider outputs and a spacing cut",
    "A layout rule script checks the guard ring and dummies",
    # the first release and Phase 2
    "The first release is one stage plus the amplifier",
    "Phase 2 simulates all five switched stages",
    "the passive 4-bit segment at transistor level on corner codes",
    "a glitch-and-kickback bench",
    "a deglitch-free step-response figure",
    # test inputs
    "Keep test inputs that the project writes itself in tests/cases/",
    # the CI rule
    "ngspice runs the short form of every test bench",
    "holds each measured figure against the specification table at typical and at least two extreme corners",
    "a short fixed-seed Monte Carlo where matching matters",
    "a limit may be revised once, at the first milestone and from hand analysis",
    "figure is printed beside it",
    "The central block is laid out whole",
    "zero errors on the kit's full DRC deck",
    "matches its schematic in LVS with pins and device sizes",
    "no property errors",
    "no black box of own cells",
    "meets its figures after parasitic extraction",
    "memories also pass a transistor-level write-and-read pattern test",
    "a key device mis-sized",
    "a net shorted or opened in the layout",
    "fails unless the specification, LVS and DRC checks catch them",
    "ends within 60 minutes",
    # out of scope, where a test holds it
    "committed GDS, waveforms or extraction files",
]

# Sentences of the specification that no item maps, each with the reason (a fragment of the sentence).
UNMAPPED = {
    "Most DAC flows get dynamic element matching wrong twice":
        "the motivation; its two claims are the items that follow (the product form, the transient bench)",
    "And a DC sweep in ngspice cannot see rotation at all":
        "the motivation for the stage bench, a transient over whole rotation periods (the sim stage item)",
    "Only what lands in the project serves us":
        "a principle; the sentences after it are read one by one",
    "Copy the reference documents into shared/ by command, with a one-page index":
        "shared/ lies beside the project, outside its tree; the project keeps no copy of the references",
    "Where a package named here is not served":
        "every package the specification names is served by PyPI and used as named (README, Packages)",
    "Preferred language: Python":
        "the project is written in Python (the item on Python with Jinja2 templates holds the tools)",
}


def words(text) -> str:
    return " ".join(str(text).split())


# ------------------------------------------------------------------------------ loading (fails, never passes)
def spec_text(path: Path = SPECIFICATION) -> str:
    """The specification as one line (whitespace collapsed); a missing or empty file raises."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"the specification {path} is missing: the map cannot be checked")
    text = words(Path(path).read_text())
    if len(text) < 1000:
        raise ValueError(f"the specification {path} is too short to be the specification ({len(text)} chars)")
    return text


def load_map(path: Path = MAP) -> list[dict]:
    """The map's entries; a missing file, garbled YAML or a malformed entry raises naming it."""
    if not Path(path).is_file():
        raise FileNotFoundError(f"the map {path} is missing")
    return parse_map(Path(path).read_text())


def parse_map(text: str) -> list[dict]:
    data = yaml.safe_load(text)
    if not isinstance(data, list) or not data:
        raise ValueError("the map is a non-empty YAML list of items")
    for i, e in enumerate(data):
        if not isinstance(e, dict):
            raise ValueError(f"map entry {i} is not a mapping")
        name = f"map entry {i} ({words(e.get('item', '?'))[:50]})"
        extra = set(e) - FIELDS
        if extra:
            raise ValueError(f"{name}: unknown {', '.join(sorted(extra))}")
        if not isinstance(e.get("item"), str) or not words(e["item"]):
            raise ValueError(f"{name}: item must be the specification's words")
        if e.get("kind") not in KINDS:
            raise ValueError(f"{name}: kind {e.get('kind')!r} is not one of {', '.join(KINDS)}")
        if ("built" in e) == ("open" in e):
            raise ValueError(f"{name}: exactly one of built and open")
        if "built" in e and not (isinstance(e["built"], list) and e["built"]
                                 and all(isinstance(t, str) and t.strip() for t in e["built"])):
            raise ValueError(f"{name}: built is a non-empty list of pytest node ids")
        if "open" in e and not (isinstance(e["open"], str) and words(e["open"])):
            raise ValueError(f"{name}: open names an open-list entry")
        if "misses" in e and ("built" not in e or not isinstance(e["misses"], list) or not e["misses"]):
            raise ValueError(f"{name}: misses is a non-empty list beside built")
    return data


# ------------------------------------------------------------------------------ the checks
def word_problems(items: list[dict], spec: str) -> list[str]:
    """(a) every item's words are a fragment of the specification."""
    return [f"not the specification's words: {words(e['item'])!r}" for e in items if words(e["item"]) not in spec]


def _defined(path: Path) -> dict[str, set[str]]:
    """Top-level functions of a test file ('' -> names) and each class's methods (class -> names)."""
    tree = ast.parse(path.read_text())
    out: dict[str, set[str]] = {"": set()}
    for n in tree.body:
        if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef)):
            out[""].add(n.name)
        elif isinstance(n, ast.ClassDef):
            out[n.name] = {m.name for m in n.body if isinstance(m, (ast.FunctionDef, ast.AsyncFunctionDef))}
    return out


def node_problem(node: str, root: Path = ROOT) -> str | None:
    """Why a pytest node id does not resolve, or None: 'tests/.../test_x.py::test_f[...]' or
    'tests/.../test_x.py::TestC::test_f'."""
    parts = node.split("::")
    if len(parts) not in (2, 3) or not parts[0].startswith("tests/") or not re.fullmatch(r"test_\w+\.py",
                                                                                          Path(parts[0]).name):
        return f"{node}: not a node id of a test file under tests/ (tests/.../test_x.py::test_name)"
    f = root / parts[0]
    if not f.is_file():
        return f"{node}: the file {parts[0]} no longer exists"
    fn = re.sub(r"\[.*\]$", "", parts[-1])
    if not fn.startswith("test"):
        return f"{node}: {fn} is not a test"
    try:
        defined = _defined(f)
    except SyntaxError as ex:
        return f"{node}: {parts[0]} does not parse ({ex})"
    scope = "" if len(parts) == 2 else parts[1]
    if scope and scope not in defined:
        return f"{node}: {parts[0]} defines no class {scope}"
    if fn not in defined.get(scope, set()):
        return f"{node}: {parts[0]} defines no test {fn}" + (f" in {scope}" if scope else "")
    return None


def node_problems(items: list[dict], root: Path = ROOT) -> list[str]:
    """(b) every built test exists."""
    out = []
    for e in items:
        for node in e.get("built", []):
            p = node_problem(node.strip(), root)
            if p:
                out.append(f"{words(e['item'])[:60]!r}: {p}")
    return out


def open_problems(items: list[dict], entries) -> list[str]:
    """(c) every open is on the list (a not_built with these words, or a miss block.row); every misses
    is a miss on the list."""
    not_built = {words(e.not_built) for e in entries if not e.is_miss}
    rows = {f"{e.block}.{e.row}" for e in entries if e.is_miss}
    out = []
    for e in items:
        if "open" in e:
            o = words(e["open"])
            if o not in not_built and o not in rows:
                out.append(f"{words(e['item'])[:60]!r}: open {o!r} is no entry of the open list "
                           f"(neither a not_built with these words nor a miss block.row)")
        for m in e.get("misses", []):
            if m not in rows:
                out.append(f"{words(e['item'])[:60]!r}: misses {m!r}, which is no miss on the open list")
    return out


def orphan_problems(items: list[dict], entries, spec: str) -> list[str]:
    """(d) every NOT BUILT entry of the list is named by an item, and is the specification's words."""
    named = {words(e["open"]) for e in items if "open" in e}
    out = []
    for e in entries:
        if e.is_miss:
            continue
        w = words(e.not_built)
        if w not in named:
            out.append(f"NOT BUILT {w!r} ({e.block}) is named by no item of the map")
        if w not in spec:
            out.append(f"NOT BUILT {w!r} ({e.block}) is not the specification's words")
    return out


def sentences(raw: str) -> list[str]:
    """The specification's sentences: each line (a bullet without its dash), split after a full stop;
    the title and the short headings ending in ':' are left out."""
    out = []
    for ln in raw.splitlines():
        s = words(ln)
        if not s or s.startswith("#") or (s.endswith(":") and len(s) < 30):
            continue
        s = s[2:] if s.startswith("- ") else s
        out += [p for p in re.split(r"(?<=\.)\s+", s) if p]
    return out


def coverage_problems(items: list[dict], raw: str) -> list[str]:
    """(e) every REQUIRED fragment lies in an item; every sentence holds an item or is UNMAPPED."""
    its = [words(e["item"]) for e in items]
    out = [f"no item of the map holds {f!r}" for f in REQUIRED if not any(f in i for i in its)]
    for s in sentences(raw):
        if not any(i in s or s in i for i in its) and not any(u in s for u in UNMAPPED):
            out.append(f"a sentence of the specification with no item: {s[:100]!r}")
    return out


def all_problems(items: list[dict], entries, raw: str, root: Path = ROOT) -> list[str]:
    spec = words(raw)
    return (word_problems(items, spec) + node_problems(items, root) + open_problems(items, entries)
            + orphan_problems(items, entries, spec) + coverage_problems(items, raw))


# ------------------------------------------------------------------------------ the committed map
@pytest.fixture(scope="module")
def items():
    return load_map()


@pytest.fixture(scope="module")
def spec():
    return spec_text()


@pytest.fixture(scope="module")
def raw():
    spec_text()             # missing or empty: fails here
    return SPECIFICATION.read_text()


@pytest.fixture(scope="module")
def entries():
    return open_figures.load()


def test_items_are_the_specifications_words(items, spec):
    assert not word_problems(items, spec), "\n".join(word_problems(items, spec))


def test_every_built_test_exists(items):
    p = node_problems(items)
    assert not p, "\n".join(p)
    assert sum(len(e.get("built", [])) for e in items) >= len(items) // 2, "the map names almost no test"


def test_every_open_item_is_on_the_open_list(items, entries):
    p = open_problems(items, entries)
    assert not p, "\n".join(p)


def test_every_not_built_entry_is_named_by_an_item(items, entries, spec):
    assert any(not e.is_miss for e in entries), "the open list holds no NOT BUILT entry: read as not loaded"
    p = orphan_problems(items, entries, spec)
    assert not p, "\n".join(p)


def test_the_map_covers_the_specification(items, raw, spec):
    missing = [f for f in REQUIRED if f not in spec]
    assert not missing, f"REQUIRED fragments that are not the specification's words: {missing}"
    assert not [u for u in UNMAPPED if u not in spec], "UNMAPPED names a sentence the specification lacks"
    assert len(sentences(raw)) > 40, "the specification reads as too few sentences: the split is broken"
    p = coverage_problems(items, raw)
    assert not p, "\n".join(p)


def test_every_item_once_and_every_kind_used(items):
    its = [words(e["item"]) for e in items]
    assert len(its) == len(set(its)), "an item listed twice"
    assert {e["kind"] for e in items} == set(KINDS)


def test_the_map_by_kind(items):
    """The map's size by kind and how many items are built or open (printed; each kind holds items)."""
    by = {k: [0, 0] for k in KINDS}
    for e in items:
        by[e["kind"]][0 if "built" in e else 1] += 1
    for k, (b, o) in by.items():
        print(f"{k:14s} {b + o:3d} items: {b} built, {o} open")
    assert all(sum(v) for v in by.values())


# ------------------------------------------------------------------------------ the shown failures
def _copy(tmp_path, items: list[dict], name: str) -> Path:
    """A copy of the map written as YAML (read back through load_map, as the committed one is)."""
    p = tmp_path / name
    p.write_text(yaml.safe_dump(items, allow_unicode=True, sort_keys=False, width=200))
    return p


def test_a_copy_without_one_entry_fails_coverage(tmp_path, items, entries, raw):
    """Each item that holds a REQUIRED fragment, removed from a copy of the map, fails (e) naming it; an
    item that names a NOT BUILT entry, removed, fails (d) too."""
    assert not all_problems(load_map(_copy(tmp_path, items, "whole.yaml")), entries, raw), "the whole copy passes"
    holders = [k for k, e in enumerate(items) if any(f in words(e["item"]) for f in REQUIRED)]
    assert len(holders) >= len(REQUIRED) - 2
    for k in holders:
        copy = load_map(_copy(tmp_path, items[:k] + items[k + 1:], f"without_{k}.yaml"))
        p = coverage_problems(copy, raw)
        gone = [f for f in REQUIRED if f in words(items[k]["item"])]
        assert any(repr(f) in x for f in gone for x in p), (items[k]["item"], p)
        if "open" in items[k]:
            assert orphan_problems(copy, entries, words(raw)), items[k]["item"]
    print(f"{len(holders)} copies, each without one entry: each fails")


def test_a_built_line_that_points_nowhere_fails(tmp_path, items):
    """A built test renamed away, or its file gone, fails (b) naming the line; so does a node id that is
    not a test of a test file."""
    k = next(k for k, e in enumerate(items) if "built" in e)
    real = items[k]["built"][0]
    f = real.split("::")[0]
    for bad, word in ((f"{f}::test_that_was_never_written", "defines no test"),
                      ("tests/flow/test_gone_away.py::test_x", "no longer exists"),
                      (f"{f}::TestNoSuchClass::test_x", "defines no class"),
                      (f"{f}::_helper", "not a test"),
                      ("src/olswapdac/cli.py::main", "not a node id")):
        copy = [dict(e) for e in items]
        copy[k] = dict(items[k], built=[bad] + items[k]["built"][1:])
        p = node_problems(load_map(_copy(tmp_path, copy, "bad_built.yaml")))
        assert len(p) == 1 and word in p[0] and bad in p[0], (bad, p)
    assert node_problem(real) is None
    assert node_problem(real + "[a-b]") is None, "a parametrised id resolves by its function"


def test_an_open_line_that_points_nowhere_fails(tmp_path, items, entries):
    """An open item whose words are on no entry, or a miss block.row that is not listed, fails (c)."""
    k = next(k for k, e in enumerate(items) if "open" in e)
    for bad in ("a bench that nobody listed", "stage.no_such_row", "amp.settling_typo"):
        copy = [dict(e) for e in items]
        copy[k] = dict(items[k], open=bad)
        p = open_problems(load_map(_copy(tmp_path, copy, "bad_open.yaml")), entries)
        assert len(p) == 1 and bad in p[0], (bad, p)
    j = next(k for k, e in enumerate(items) if "misses" in e)
    copy = [dict(e) for e in items]
    copy[j] = dict(items[j], misses=["amp.no_such_row"])
    assert open_problems(copy, entries) == [f"{words(items[j]['item'])[:60]!r}: misses 'amp.no_such_row', "
                                            f"which is no miss on the open list"]


def test_a_miss_row_is_a_valid_open_and_an_orphan_not_built_fails(items, entries, spec):
    """open: block.row of a listed miss resolves; a NOT BUILT entry that no item names fails (d), and so
    does one whose words are not the specification's."""
    miss = next(e for e in entries if e.is_miss)
    copy = [dict(e) for e in items] + [{"item": "Full scale: 1 mA", "kind": "table row",
                                        "open": f"{miss.block}.{miss.row}"}]
    assert not open_problems(copy, entries)
    extra = open_figures.parse('- not_built: "a bench the map does not know"\n  block: dac\n'
                               '  missing: all of it\n'
                               '  why: a made-up entry for this test, long enough to say why\n  issue: unfiled\n')
    p = orphan_problems(items, list(entries) + extra, spec)
    assert len(p) == 2 and all("a bench the map does not know" in x for x in p), p


def test_a_map_or_specification_that_cannot_be_read_fails(tmp_path):
    """A check that cannot run fails: a missing map or specification, garbled YAML, an entry of the wrong
    shape all raise; a word that is not the specification's fails (a)."""
    with pytest.raises(FileNotFoundError):
        load_map(tmp_path / "none.yaml")
    with pytest.raises(FileNotFoundError):
        spec_text(tmp_path / "specification.md")
    (tmp_path / "short.md").write_text("# nothing\n")
    with pytest.raises(ValueError, match="too short"):
        spec_text(tmp_path / "short.md")
    good = '- item: "Full scale: 1 mA"\n  kind: table row\n  built: [tests/flow/test_foundation.py::test_x]\n'
    assert parse_map(good)[0]["kind"] == "table row"
    for bad, word in (("- item: [unclosed\n", None), ("", "non-empty"), ("item: x\n", "non-empty"),
                      ("- just text\n", "not a mapping"),
                      (good.replace("table row", "row"), "kind"),
                      (good + "  open: x\n", "exactly one"),
                      (good.replace("  built: [tests/flow/test_foundation.py::test_x]\n", ""), "exactly one"),
                      (good.replace("[tests/flow/test_foundation.py::test_x]", "[]"), "built"),
                      (good + "  misses: []\n", "misses"),
                      (good + "  where: x\n", "unknown")):
        with pytest.raises((ValueError, yaml.YAMLError), match=word):
            parse_map(bad)
    assert word_problems(parse_map(good.replace("1 mA", "2 mA")), spec_text()) != []


# ------------------------------------------------------------------------------ items held here
# what a test input is (data a test reads) and the folders the specification puts them in
INPUT_SUFFIXES = {".json", ".yaml", ".yml", ".csv", ".txt", ".cdl", ".sp", ".spice", ".cir", ".gds", ".oas",
                  ".raw", ".dat", ".npz", ".npy", ".mag", ".lef", ".def", ".va", ".lib"}
INPUT_FOLDERS = ("tests/cases/", "tests/fixtures/")


def misplaced_inputs(paths: list[str]) -> list[str]:
    return [p for p in paths if Path(p).suffix.lower() in INPUT_SUFFIXES and not p.startswith(INPUT_FOLDERS)]


def _git_files(*patterns: str) -> list[str]:
    p = subprocess.run(["git", "-C", str(ROOT), "ls-files", "--", *patterns], capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 0, f"git ls-files failed, the check cannot run: {p.stderr.strip()}"
    return p.stdout.splitlines()


def test_test_inputs_live_in_cases_or_fixtures():
    """Every data file under tests/ (committed or not) lies in tests/cases/ (the project's own) or
    tests/fixtures/ (taken from elsewhere); a planted one elsewhere is found."""
    files = [p.relative_to(ROOT).as_posix() for p in (ROOT / "tests").rglob("*")
             if p.is_file() and "__pycache__" not in p.parts]
    assert "tests/cases/specification_map.yaml" in files, "the walk found not even this map"
    bad = misplaced_inputs(files)
    assert not bad, f"test inputs outside {INPUT_FOLDERS}: {bad}"
    assert misplaced_inputs(["tests/model/cases.json", "tests/cases/a.json", "tests/fixtures/b.gds",
                             "tests/model/test_x.py"]) == ["tests/model/cases.json"]


BUILT_OUTPUT = ("*.gds", "*.gds2", "*.oas", "*.raw", "*.ext", "*.spef", "*.dspf", "*.lvsdb", "*.lyrdb", "*.mag",
                "*.spice", "*.cir", "*.osdi", "build/*")


def test_no_built_output_is_committed():
    """Out of scope: committed GDS, waveforms or extraction files; git holds none (build/ is never
    committed)."""
    assert "README.md" in _git_files("README.md"), "git lists no README.md: the check cannot run"
    held = _git_files(*BUILT_OUTPUT)
    assert not held, f"committed layout, waveform or extraction files: {held}"
