"""The one open list: docs/open_figures.yaml, everything of the specification not yet built or met.

Two kinds of entry:

  a miss      a datasheet row whose measured figure misses its limit (the specification's figure) under
              a condition: block, row, condition (the keys the miss depends on: corner, vdd, temp,
              view, mc, seed, ...), measured (the figure seen), run (the command and the commit that
              produced it), limit, why, issue. `out_of_reach:` (the arithmetic) marks a row no design
              can meet under that condition; it is printed with its best figure and stays listed.
              An entry whose condition names a planted fault records a fault that its check does not
              catch: the check passing under that fault is the listed miss.
  not built   an item of the specification (a row, cell, bench, command, planted fault or rule) that is
              not built yet, or not all of it: not_built (the specification's words), block, missing
              (exactly what of the item is not built), why, issue; built (optional, only where part of
              the item is built: the pytest node ids that build that part). It has no figure and is
              printed NOT BUILT.

A check made by a bench or a test matches a miss entry when block and row agree and every key of the
entry's condition has the check's value; "fault", "view" and "rc" count as given ("none", "schematic",
"paired") when an entry leaves them out, so a planted fault is never excused by an entry that does not
name it.

  pass   the figure meets its limit and no entry matches
  open   it misses and an entry matches (allowed: the miss is on the list); under a listed planted
         fault: the check passes (the fault is not caught, and the list says so)
  fail   it misses and no entry matches
  stale  it passes but an entry matches, or a listed uncaught fault is now caught: take the entry off

    python -m olswapdac.flow.open_figures            # print the list (CI does so at the end of every run)
    python -m olswapdac.flow.open_figures --readme   # write README's "What is not built" from the list

README's "What is not built" is written from the NOT BUILT entries (readme_block) between two markers
and is not edited by hand; tests/flow/test_open_figures.py holds it equal to the list.
"""
from __future__ import annotations

import argparse
import math
import sys
import textwrap
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from olswapdac.tools.files import repo_root
from olswapdac.tools.provenance import is_commit_text

MISS_FIELDS = ("block", "row", "condition", "measured", "run", "limit", "why", "issue")
MISS_OPTIONAL = ("out_of_reach",)
NOT_BUILT_FIELDS = ("not_built", "block", "missing", "why", "issue")
NOT_BUILT_OPTIONAL = ("built",)
# the commands a run may name: the project's own
RUN_COMMANDS = ("olswapdac ", "python -m olswapdac", "python -m pytest ", "make ")
# what a condition means when it does not say: no planted fault, the schematic, the R/C sections the
# datasheet pairs with the MOS corner (a cross pair's checks carry rc "res_x/cap_y")
IMPLICIT = {"fault": "none", "view": "schematic", "rc": "paired"}


def path() -> Path:
    return repo_root() / "docs" / "open_figures.yaml"


def cond_text(cond: dict) -> str:
    """A condition dict as one line: 'mos_tt 3.3 V 27 C mc 8 seed 7 ...'."""
    parts = []
    for k, v in cond.items():
        if k == "corner":
            parts.append(str(v))
        elif k == "vdd":
            parts.append(f"{v:g} V")
        elif k == "temp":
            parts.append(f"{v:g} C")
        elif not (k == "fault" and v == "none") and not (k == "view" and v == "schematic") and \
                not (k == "rc" and v == "paired"):
            parts.append(f"{k} {v:g}" if isinstance(v, float) else f"{k} {v}")
    return " ".join(parts)


@dataclass(frozen=True)
class Run:
    command: str
    commit: str

    def text(self) -> str:
        return f"`{self.command}` at {self.commit}"


@dataclass(frozen=True)
class Entry:
    """A miss (row set) or an item not built yet (not_built set)."""
    block: str
    why: str
    issue: int | str
    row: str = ""
    condition: dict = field(default_factory=dict, hash=False)
    measured: str = ""
    runs: tuple = ()
    limit: str = ""
    out_of_reach: str = ""
    not_built: str = ""
    missing: str = ""
    built: tuple = ()

    @property
    def is_miss(self) -> bool:
        return not self.not_built

    @property
    def fault(self) -> str:
        return str(self.cond().get("fault", "none"))

    def cond(self) -> dict:
        return {**IMPLICIT, **self.condition}

    def tag(self) -> str:
        if self.not_built:
            return "NOT BUILT"
        if self.fault != "none":
            return "FAULT NOT CAUGHT"
        return "OUT OF REACH" if self.out_of_reach else "OPEN"

    def line(self) -> str:
        if self.not_built:
            return f"[{self.tag()}] {self.block}: {' '.join(self.not_built.split())}; issue {self.issue}"
        runs = "; ".join(r.text() for r in self.runs)
        return (f"[{self.tag()}] {self.block}.{self.row} [{cond_text(self.condition)}]: measured {self.measured}"
                f" ({runs}); limit {self.limit}; issue {self.issue}")


def _issue(i: int, e: dict):
    v = e.get("issue")
    if isinstance(v, bool) or not (isinstance(v, int) and v > 0 or v == "unfiled"):
        raise ValueError(f"open list entry {i}: issue must be an issue number (or 'unfiled' for an item "
                         f"not built that no issue holds yet), not {v!r}")
    return v


def _runs(i: int, e: dict) -> tuple:
    raw = e["run"]
    raw = raw if isinstance(raw, list) else [raw]
    out = []
    for r in raw:
        if not isinstance(r, dict) or set(r) != {"command", "commit"}:
            raise ValueError(f"open list entry {i}: run is a mapping (or a list of them) with command and commit")
        if not isinstance(r["commit"], str):
            raise ValueError(f"open list entry {i}: run commit {r['commit']!r} must be quoted text (a hash of "
                             f"digits alone reads as a number)")
        cmd, com = str(r["command"]).strip(), r["commit"].strip()
        if not cmd.startswith(RUN_COMMANDS):
            raise ValueError(f"open list entry {i}: run command {cmd!r} is not one of the project's "
                             f"({', '.join(c.strip() for c in RUN_COMMANDS)} ...)")
        if not is_commit_text(com):
            raise ValueError(f"open list entry {i}: run commit {com!r} is not a commit hash "
                             f"(optionally ' + local changes')")
        out.append(Run(cmd, com))
    if not out:
        raise ValueError(f"open list entry {i}: run names no run")
    return tuple(out)


def _built(i: int, e: dict) -> tuple:
    """The node ids that build part of an item not all built: a non-empty list of
    'tests/.../test_x.py::test_f[...]' (each must collect: tests/flow/test_open_figures.py)."""
    if "built" not in e:
        return ()
    raw = e["built"]
    if not (isinstance(raw, list) and raw and all(isinstance(t, str) and t.strip() for t in raw)):
        raise ValueError(f"open list entry {i}: built is a non-empty list of pytest node ids")
    ids = tuple(t.strip() for t in raw)
    for t in ids:
        if not (t.startswith("tests/") and ".py::test" in t):
            raise ValueError(f"open list entry {i}: built {t!r} is not a pytest node id "
                             f"(tests/.../test_x.py::test_name)")
    return ids


def _need(i: int, e: dict, fields, optional=()) -> None:
    miss = [f for f in fields if f not in e or e[f] in (None, "")]
    extra = set(e) - set(fields) - set(optional)
    if miss or extra:
        name = e.get("row") or e.get("not_built") or "?"
        raise ValueError(f"open list entry {i} ({e.get('block')}.{str(name)[:40]}): "
                         + (f"missing {', '.join(miss)}" if miss else "")
                         + (f" unknown {', '.join(sorted(extra))}" if extra else ""))
    if len(" ".join(str(e["why"]).split())) < 40:
        raise ValueError(f"open list entry {i}: why says too little (40 characters at least)")


def parse(text: str) -> list[Entry]:
    """Entries of an open-list text; a malformed entry raises ValueError naming it."""
    data = yaml.safe_load(text)
    if data is None:
        return []
    if not isinstance(data, list):
        raise ValueError("the open list is a YAML list of entries")
    out = []
    for i, e in enumerate(data):
        if not isinstance(e, dict):
            raise ValueError(f"open list entry {i} is not a mapping")
        if "not_built" in e:
            _need(i, e, NOT_BUILT_FIELDS, NOT_BUILT_OPTIONAL)
            out.append(Entry(block=str(e["block"]), why=str(e["why"]), issue=_issue(i, e),
                             not_built=str(e["not_built"]), missing=" ".join(str(e["missing"]).split()),
                             built=_built(i, e)))
            continue
        _need(i, e, MISS_FIELDS, MISS_OPTIONAL)
        if not isinstance(e["condition"], dict) or not e["condition"]:
            raise ValueError(f"open list entry {i}: condition must be a non-empty mapping")
        iss = _issue(i, e)
        if not isinstance(iss, int):
            raise ValueError(f"open list entry {i}: a measured miss waits on an issue number")
        out.append(Entry(block=str(e["block"]), row=str(e["row"]), condition=dict(e["condition"]),
                         measured=str(e["measured"]), runs=_runs(i, e), limit=str(e["limit"]),
                         why=str(e["why"]), issue=iss, out_of_reach=str(e.get("out_of_reach") or "")))
    return out


_CACHE: dict = {}


def load(p: Path | None = None) -> list[Entry]:
    """The committed list; a missing file is an error (an absent list is not an empty one)."""
    p = Path(p or path())
    if not p.is_file():
        raise FileNotFoundError(f"the open list {p} is missing")
    key = (str(p), p.stat().st_mtime_ns)
    if key not in _CACHE:
        _CACHE.clear()
        _CACHE[key] = parse(p.read_text())
    return _CACHE[key]


def misses(entries: list[Entry] | None = None) -> list[Entry]:
    return [e for e in (load() if entries is None else entries) if e.is_miss]


def _same(a, b) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        return math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-12)
    return a == b


def matches(entry: Entry, block: str, rid: str, cond: dict) -> bool:
    if not entry.is_miss or (entry.block, entry.row) != (block, rid):
        return False
    have = {**IMPLICIT, **cond}
    return all(k in have and _same(v, have[k]) for k, v in entry.cond().items())


def entries_for(check, entries: list[Entry] | None = None) -> list[Entry]:
    es = load() if entries is None else entries
    return [e for e in es if matches(e, check.block, check.rid, check.cond)]


def status(check, entries: list[Entry] | None = None) -> str:
    if check.passed is None:
        return "report"
    listed = entries_for(check, entries)
    if listed and any(e.fault != "none" for e in listed):
        # a listed planted fault that this check does not catch: passing is the listed miss
        return "open" if check.passed else "stale"
    if check.passed:
        return "stale" if listed else "pass"
    return "open" if listed else "fail"


FAILING = ("fail", "stale")


def _status(c, entries):
    """A check's status against the given list, or its own (the committed list) when none is given."""
    return c.status if entries is None else status(c, entries)


def failing(checks, entries: list[Entry] | None = None) -> list:
    """The checks that fail a run (a command's exit code, a test): unlisted misses and listed figures
    that now pass."""
    return [c for c in checks if _status(c, entries) in FAILING]


def problems(checks, entries: list[Entry] | None = None) -> list[str]:
    """failing() as lines."""
    word = {"fail": "FAIL (not on the open list): ", "stale": "STALE (take it off docs/open_figures.yaml): "}
    return [word[_status(c, entries)] + c.line() for c in failing(checks, entries)]


def held(checks, entries: list[Entry] | None = None) -> bool:
    """hold() as a verdict: some check was made, each passes or is a listed miss, and no listed figure
    passes (no check at all proves nothing: False)."""
    checks = list(checks)
    return bool(checks) and not failing(checks, entries)


def hold(checks, entries: list[Entry] | None = None) -> None:
    """Assert that every check passes or is a listed miss, and that no listed figure passes."""
    checks = list(checks)
    assert checks, "nothing was held against the datasheet"
    for c in checks:
        print(c.line())
    bad = problems(checks, entries)
    assert not bad, "\n".join(bad)


def fault_caught(check, entries: list[Entry] | None = None) -> bool:
    """Judge a planted fault's own check: True when the check fails and no entry excuses it; False
    when it passes and the list records that the fault escapes this check (a listed miss). A fault that
    escapes unlisted, or a listed escape that is now caught, raises AssertionError. The check must carry
    the fault in its condition."""
    f = (check.cond or {}).get("fault", "none")
    assert f != "none", f"{check.line()}: not a planted fault's check"
    st = status(check, entries)
    if check.passed is False and st == "fail":
        return True
    if check.passed and st == "open":
        return False
    if st == "stale":
        raise AssertionError(f"planted fault {f} is now caught by {check.rid}: take its entry off "
                             f"docs/open_figures.yaml: {check.line()}")
    raise AssertionError(f"planted fault {f} is not caught by {check.rid} and the open list does not say so: "
                         f"{check.line()}")


def render(entries: list[Entry] | None = None) -> str:
    es = load() if entries is None else entries
    if not es:
        return "== open list: empty (everything of the specification is built and met)"
    n_nb = sum(not e.is_miss for e in es)
    L = [f"== open list ({len(es)}: {len(es) - n_nb} figures not met, {n_nb} items not built; "
         f"docs/open_figures.yaml): not releasable while the list holds a row"]
    for e in es:
        L.append("  - " + e.line())
        if e.out_of_reach:
            L.append("      out of reach: " + " ".join(e.out_of_reach.split()))
        if e.not_built:
            L.append("      missing: " + e.missing)
            if e.built:
                L.append("      built (the rest): " + ", ".join(e.built))
        L.append("      why: " + " ".join(str(e.why).split()))
    return "\n".join(L)


# ---------------------------------------------------------------- README's "What is not built"
README_BEGIN = ("<!-- written from the open list's NOT BUILT entries by `python -m olswapdac.flow.open_figures "
                "--readme`; edit docs/open_figures.yaml, not this -->")
README_END = "<!-- end of the open list's NOT BUILT entries -->"
WIDTH = 110


def _grouped(nodes) -> str:
    """Node ids with one file and function written once: `f.py::test_x` [a, b]."""
    groups: dict[str, list[str]] = {}
    for t in nodes:
        base, _, param = t.partition("[")
        groups.setdefault(base, []).append(param[:-1] if param else "")
    out = []
    for base, params in groups.items():
        ps = [x for x in params if x]
        out.append(f"`{base}`" + (f" [{', '.join(ps)}]" if ps else "")
                   + (" and unparametrised" if ps and "" in params else ""))
    return "; ".join(out)


def readme_block(entries: list[Entry] | None = None) -> str:
    """README's list of what is not built: one item per NOT BUILT entry, the specification's words and
    exactly what of the item is not built (its `missing`), and where part is built, the tests that build
    it. Nothing else is said there, so the README says what the list says."""
    es = [e for e in (load() if entries is None else entries) if not e.is_miss]
    L = [README_BEGIN]
    if not es:
        L.append("Nothing: the open list holds no NOT BUILT entry.")
    else:
        L += textwrap.wrap(
            f"{len(es)} item{'s' if len(es) != 1 else ''} of the specification {'are' if len(es) != 1 else 'is'} "
            f"not built, or not all built. Each item below is a NOT BUILT entry of the open list: the "
            f"specification's words, then what of it is not built and, where part is built, the tests that "
            f"build that part (`python -m olswapdac.flow.open_figures` prints each with why).", WIDTH)
        L.append("")
        for e in es:
            line = f"- **{' '.join(e.not_built.split())}** ({e.block}; issue {e.issue}). Not built: {e.missing}"
            if e.built:
                line += " Built: " + _grouped(e.built) + "."
            L += textwrap.wrap(line, WIDTH, subsequent_indent="  ", break_on_hyphens=False)
    L.append(README_END)
    return "\n".join(L)


def readme_section(text: str) -> str:
    """The text from README_BEGIN to README_END (both included); a README without them, with either
    twice or with the end first cannot be checked and raises ValueError."""
    nb, ne = text.count(README_BEGIN), text.count(README_END)
    if nb != 1 or ne != 1:
        raise ValueError(f"README holds the not-built markers {nb} and {ne} times (once each wanted)")
    i, j = text.index(README_BEGIN), text.index(README_END)
    if j < i:
        raise ValueError("README's not-built end marker comes before its begin marker")
    return text[i:j + len(README_END)]


def readme_problems(text: str, entries: list[Entry] | None = None) -> list[str]:
    """How README's not-built section differs from the open list (empty when it says what the list
    says): each line that only one of them holds."""
    have = readme_section(text).splitlines()
    want = readme_block(entries).splitlines()
    if have == want:
        return []
    out = [f"README says, the list does not: {x}" for x in have if x not in want]
    out += [f"the list says, README does not: {x}" for x in want if x not in have]
    return out or ["README's not-built lines differ from the list's in order or in repeats"]


def readme_path() -> Path:
    return repo_root() / "README.md"


def write_readme(p: Path | None = None, entries: list[Entry] | None = None) -> bool:
    """Write README's not-built section from the list; True when it changed."""
    p = Path(p or readme_path())
    text = p.read_text()
    old = readme_section(text)
    new = readme_block(entries)
    if old == new:
        return False
    p.write_text(text.replace(old, new))
    return True


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python -m olswapdac.flow.open_figures",
                                 description="Print the open list; --readme writes README's not-built "
                                             "section from it.")
    ap.add_argument("--readme", action="store_true", help="write README's \"What is not built\" from the list")
    a = ap.parse_args(argv)
    if a.readme:
        print("README.md: " + ("written" if write_readme() else "already says what the list says"))
        return 0
    print(render())
    return 0


if __name__ == "__main__":
    sys.exit(main())
