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
              not built yet: not_built (the specification's words), block, why, issue. It has no
              figure and is printed NOT BUILT.

A check made by a bench or a test matches a miss entry when block and row agree and every key of the
entry's condition has the check's value; "fault", "view" and "rc" count as given ("none", "schematic",
"paired") when an entry leaves them out, so a planted fault is never excused by an entry that does not
name it.

  pass   the figure meets its limit and no entry matches
  open   it misses and an entry matches (allowed: the miss is on the list); under a listed planted
         fault: the check passes (the fault is not caught, and the list says so)
  fail   it misses and no entry matches
  stale  it passes but an entry matches, or a listed uncaught fault is now caught: take the entry off

    python -m olswapdac.flow.open_figures        # print the list (CI does so at the end of every run)
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from olswapdac.tools.files import repo_root
from olswapdac.tools.provenance import is_commit_text

MISS_FIELDS = ("block", "row", "condition", "measured", "run", "limit", "why", "issue")
MISS_OPTIONAL = ("out_of_reach",)
NOT_BUILT_FIELDS = ("not_built", "block", "why", "issue")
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
            _need(i, e, NOT_BUILT_FIELDS)
            out.append(Entry(block=str(e["block"]), why=str(e["why"]), issue=_issue(i, e),
                             not_built=str(e["not_built"])))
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
        L.append("      why: " + " ".join(str(e.why).split()))
    return "\n".join(L)


def main() -> int:
    print(render())
    return 0


if __name__ == "__main__":
    sys.exit(main())
