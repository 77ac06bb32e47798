"""The one open list: docs/open_figures.yaml, every figure not yet met.

Each entry names a datasheet row and the condition under which it misses (a mapping: corner, vdd,
temp, view, mc, seed, ... as far as the miss depends on them), with the measured figure, the limit in
force, the brief's figure, why it misses and the issue it waits on. A check made by a bench or a test
matches an entry when block and row agree and every key of the entry's condition has the check's
value; "fault", "view" and "rc" count as given ("none", "schematic", "paired") when an entry leaves them out, so a
planted fault is never excused by the list.

  pass   the figure meets its limit and no entry matches
  open   it misses and an entry matches (allowed: the miss is on the list)
  fail   it misses and no entry matches
  stale  it passes but an entry matches: the entry must be taken off

    python -m olswapdac.flow.open_figures        # print the list (CI does so at the end of every run)
"""
from __future__ import annotations

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from olswapdac.tools.files import repo_root

FIELDS = ("block", "row", "condition", "measured", "limit", "brief", "why", "issue")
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
class Entry:
    block: str
    row: str
    condition: dict = field(hash=False)
    measured: str = ""
    limit: str = ""
    brief: str = ""
    why: str = ""
    issue: int = 0

    def cond(self) -> dict:
        return {**IMPLICIT, **self.condition}

    def line(self) -> str:
        return (f"{self.block}.{self.row} [{cond_text(self.condition)}]: measured {self.measured}; "
                f"limit {self.limit} (brief {self.brief}); issue {self.issue}")


def parse(text: str) -> list[Entry]:
    """Entries of an open-list text; a malformed entry raises ValueError naming it."""
    data = yaml.safe_load(text) or []
    if not isinstance(data, list):
        raise ValueError("the open list is a YAML list of entries")
    out = []
    for i, e in enumerate(data):
        if not isinstance(e, dict):
            raise ValueError(f"open list entry {i} is not a mapping")
        miss = [f for f in FIELDS if f not in e or e[f] in (None, "")]
        extra = set(e) - set(FIELDS)
        if miss or extra:
            raise ValueError(f"open list entry {i} ({e.get('block')}.{e.get('row')}): "
                             + (f"missing {', '.join(miss)}" if miss else "")
                             + (f" unknown {', '.join(sorted(extra))}" if extra else ""))
        if not isinstance(e["condition"], dict) or not e["condition"]:
            raise ValueError(f"open list entry {i}: condition must be a non-empty mapping")
        if not isinstance(e["issue"], int):
            raise ValueError(f"open list entry {i}: issue must be an issue number")
        out.append(Entry(**{k: e[k] for k in FIELDS}))
    return out


_CACHE: dict = {}


def load(p: Path | None = None) -> list[Entry]:
    p = Path(p or path())
    key = (str(p), p.stat().st_mtime_ns if p.is_file() else None)
    if key not in _CACHE:
        _CACHE.clear()
        _CACHE[key] = parse(p.read_text()) if p.is_file() else []
    return _CACHE[key]


def _same(a, b) -> bool:
    if isinstance(a, (int, float)) and isinstance(b, (int, float)) and not isinstance(a, bool):
        return math.isclose(float(a), float(b), rel_tol=1e-9, abs_tol=1e-12)
    return a == b


def matches(entry: Entry, block: str, rid: str, cond: dict) -> bool:
    if (entry.block, entry.row) != (block, rid):
        return False
    have = {**IMPLICIT, **cond}
    return all(k in have and _same(v, have[k]) for k, v in entry.cond().items())


def entries_for(check, entries: list[Entry] | None = None) -> list[Entry]:
    es = load() if entries is None else entries
    return [e for e in es if matches(e, check.block, check.rid, check.cond)]


def status(check, entries: list[Entry] | None = None) -> str:
    if check.passed is None:
        return "report"
    listed = bool(entries_for(check, entries))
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
    word = {"fail": "FAIL (not on the open list): ", "stale": "STALE (passes; take it off docs/open_figures.yaml): "}
    return [word[_status(c, entries)] + c.line() for c in failing(checks, entries)]


def hold(checks, entries: list[Entry] | None = None) -> None:
    """Assert that every check passes or is a listed miss, and that no listed figure passes."""
    checks = list(checks)
    assert checks, "nothing was held against the datasheet"
    for c in checks:
        print(c.line())
    bad = problems(checks, entries)
    assert not bad, "\n".join(bad)


def render(entries: list[Entry] | None = None) -> str:
    es = load() if entries is None else entries
    if not es:
        return "== open figures: none (the list is empty: releasable as far as the list goes)"
    L = [f"== open figures ({len(es)}, docs/open_figures.yaml): not releasable while the list holds a row"]
    for e in es:
        L.append("  - " + e.line())
        L.append("      why: " + " ".join(str(e.why).split()))
    return "\n".join(L)


def main() -> int:
    print(render())
    return 0


if __name__ == "__main__":
    sys.exit(main())
