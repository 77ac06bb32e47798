"""Datasheets as data: load a block's spec.yaml, hold measured figures against it, print the table."""
from __future__ import annotations

import math
import operator
from dataclasses import dataclass, field

import yaml

from olswapdac.flow import open_figures, registry
from olswapdac.flow.open_figures import cond_text
from olswapdac.pdk import check_corner, check_rc



def load(block: str) -> dict:
    """A block's spec.yaml (the registry finds its folder; an unknown name is refused naming the known)."""
    return yaml.safe_load(registry.spec_path(block).read_text())


def row(block: str, rid: str) -> dict:
    for r in load(block)["rows"]:
        if r["id"] == rid:
            return r
    raise KeyError(f"{block} datasheet has no row '{rid}'")


def limit_text(r: dict) -> str:
    if r.get("report_only"):
        return "report only"
    u = r.get("unit", "")
    parts = []
    if r.get("min") is not None:
        parts.append(f">= {eng(r['min'], u)}")
    if r.get("max") is not None:
        parts.append(("|x| " if r.get("abs") else "") + f"<= {eng(r['max'], u)}")
    if not parts and r.get("typ") is not None:
        parts.append(f"= {eng(r['typ'], u)}")
    return ", ".join(parts)


_PREFIX = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, ""), (1e3, "k"), (1e6, "M"), (1e9, "G")]


def eng(x: float, unit: str = "") -> str:
    """A number with an SI prefix for the units that take one; plain otherwise."""
    if unit in ("A", "V", "Hz", "s", "V/rtHz", "F", "Ohm") and x != 0 and math.isfinite(x):
        ax = abs(x)
        for scale, p in reversed(_PREFIX):
            if ax >= scale * 0.9995:
                return f"{x / scale:.4g} {p}{unit}"
        return f"{x:.3g} {unit}"
    return f"{x:.4g}" + (f" {unit}" if unit else "")


@dataclass
class Check:
    block: str
    rid: str
    value: float
    passed: bool | None  # None: report-only row
    condition: str = ""
    # the condition as data (corner, vdd, temp, view, mc, seed, ...): what the open list matches
    cond: dict = field(default_factory=dict)

    @property
    def status(self) -> str:
        """pass | open (a miss on docs/open_figures.yaml) | fail (an unlisted miss) | stale (a listed
        figure that passes: take it off the list) | report."""
        return open_figures.status(self)

    def line(self) -> str:
        r = row(self.block, self.rid)
        st = self.status
        verdict = {"pass": "PASS", "fail": "FAIL", "report": "report", "open": "OPEN",
                   "stale": "STALE"}[st]
        note = ""
        if st == "open":
            note = "  [miss on the open list, issue " + ", ".join(str(e.issue) for e in self.open_entries()) + "]"
        elif st == "stale":
            note = "  [passes but is on the open list: take it off docs/open_figures.yaml]"
        return (f"{verdict:6s} {r['parameter'][:55]:55s} {eng(self.value, r.get('unit', '')):>14s}"
                f"  limit {limit_text(r):>18s}  {self.condition}{note}")

    def open_entries(self) -> list:
        return open_figures.entries_for(self)


# every check made in this process, in order: the sign-off reads what each command held
LOG: list[Check] = []


class InvalidFigure(ValueError):
    """A reading no bench can truly give (NaN, an infinity its row does not declare, a value outside the
    physical range of its unit): an error naming block and row, never a verdict."""


# The physical range of a reading by unit, the one place it is stated: each end inclusive (ge, le) or
# exclusive (gt, lt); "rails" is the highest supply of the block's conditions. A row's `valid:` mapping in
# spec.yaml replaces an end (same keys) and may declare +inf a reading (`inf: <what it means>`).
PHYSICAL = {
    "A": {"ge": 0.0},                    # magnitudes: ripple peak-to-peak, quiescent current
    "V": {"ge": 0.0, "le": "rails"},     # an output between the rails
    "s": {"ge": 0.0},
    "V/rtHz": {"ge": 0.0},
    "Hz": {"gt": 0.0},
    "deg": {"ge": -180.0, "le": 180.0},
    "mm2": {"gt": 0.0},
    "dB": {},                            # finite (PSRR may be negative; THD narrows it in its row)
    "LSB": {},
    "": {},                              # ratios and relative differences: finite
}
_LOW, _HIGH = ("ge", "gt"), ("le", "lt")
VALID_KEYS = _LOW + _HIGH + ("inf",)
_CMP = {"ge": (operator.ge, ">="), "gt": (operator.gt, ">"), "le": (operator.le, "<="), "lt": (operator.lt, "<")}


def valid_range(block: str, r: dict) -> dict:
    """The physical range of row r's readings: its unit's, with the row's own `valid:` ends in place."""
    u = r.get("unit", "")
    if u not in PHYSICAL:
        raise ValueError(f"{block}.{r['id']}: unit {u!r} has no physical range in spec.PHYSICAL")
    own = r.get("valid") or {}
    bad = set(own) - set(VALID_KEYS)
    if bad:
        raise ValueError(f"{block}.{r['id']}: valid: has unknown key(s) {', '.join(sorted(bad))}")
    rng = dict(PHYSICAL[u])
    for side in (_LOW, _HIGH):
        if any(k in own for k in side):
            for k in side:
                rng.pop(k, None)
    rng.update(own)
    for k in _CMP:
        if rng.get(k) == "rails":
            rng[k] = float(max(conditions(block)["supply_V"]))
    return rng


def _range_text(rng: dict) -> str:
    return " and ".join(f"{_CMP[k][1]} {rng[k]:g}" for k in _CMP if k in rng) or "finite"


def validate(block: str, r: dict, value) -> float:
    """value as a float if it is a reading of row r; InvalidFigure naming the row otherwise."""
    where = f"{block}.{r['id']} ({r.get('parameter', '')})"
    if isinstance(value, bool):     # float(True) is 1.0: a verdict handed over as a figure is no reading
        raise InvalidFigure(f"{where}: {value!r} is not a number")
    try:
        v = float(value)
    except (TypeError, ValueError):
        raise InvalidFigure(f"{where}: {value!r} is not a number") from None
    rng = valid_range(block, r)
    if math.isnan(v):
        raise InvalidFigure(f"{where}: NaN is not a reading (the bench measured nothing)")
    if math.isinf(v):
        if v > 0 and rng.get("inf"):
            return v          # a declared reading (e.g. never settles): the limit judges it
        raise InvalidFigure(f"{where}: {v} is not a reading of this row")
    for k, (ok, _) in _CMP.items():
        if k in rng and not ok(v, rng[k]):
            raise InvalidFigure(f"{where}: {v:g} {r.get('unit', '')} lies outside the physical range "
                                f"({_range_text(rng)}) of this row's readings")
    return v


# the limit kinds a row may have, and every key a row may carry
LIMIT_KINDS = ("max", "min", "min_max", "abs_max", "report_only", "typ")
ROW_KEYS = {"id", "parameter", "unit", "conditions", "bench", "reason", "valid",
            "typ", "min", "max", "abs", "report_only", "compare"}


def limit_kind(r: dict) -> str:
    """One of LIMIT_KINDS; ValueError for a row with a key or a combination of limits not known here."""
    bad = set(r) - ROW_KEYS
    if bad:
        raise ValueError(f"row {r.get('id')}: unknown key(s) {', '.join(sorted(bad))}")
    has = {k: r.get(k) is not None for k in ("min", "max")}
    if r.get("report_only"):
        if any(has.values()) or r.get("abs"):
            raise ValueError(f"row {r['id']}: report_only with a limit")
        return "report_only"
    if r.get("abs"):
        if has["max"] and not has["min"]:
            return "abs_max"
        raise ValueError(f"row {r['id']}: abs needs a max and no min")
    if has["min"] and has["max"]:
        return "min_max"
    if has["min"] or has["max"]:
        return "min" if has["min"] else "max"
    if r.get("typ") is not None:
        return "typ"
    raise ValueError(f"row {r['id']}: no limit (min/max), report_only or typ")


def limit_passes(r: dict, value: float) -> bool | None:
    """The limit of row r (the specification's figure) applied to value (None for a report-only row); a NaN never passes.
    A design value (typ only) has no limit: ValueError."""
    kind = limit_kind(r)
    if kind == "report_only":
        return None
    if kind == "typ":
        raise ValueError(f"row {r['id']} is a design value (typ {r['typ']:g}): no limit to hold a reading against")
    v = abs(value) if kind == "abs_max" else value
    ok = v == v  # NaN fails
    if r.get("min") is not None:
        ok = ok and v >= r["min"]
    if r.get("max") is not None:
        ok = ok and v <= r["max"]
    return bool(ok)


def passes(block: str, rid: str, value: float) -> bool | None:
    """A reading of a row validated and held against its limit, without logging a Check."""
    r = row(block, rid)
    return limit_passes(r, validate(block, r, value))


def check(block: str, rid: str, value: float, condition: str = "", cond: dict | None = None) -> Check:
    """Hold one measured figure against its limit; a value that is no reading (NaN, an
    undeclared infinity, outside its unit's physical range) raises InvalidFigure. cond: the condition
    as data (what docs/open_figures.yaml entries match); condition: free text printed beside it."""
    return _logged(block, rid, value, condition, cond, held=True)


def report(block: str, rid: str, value: float, condition: str = "", cond: dict | None = None) -> Check:
    """A figure validated like any reading but only reported (a report-only row, or a limited row under a
    condition the datasheet only reports, such as rotation off)."""
    return _logged(block, rid, value, condition, cond, held=False)


def _logged(block, rid, value, condition, cond, held: bool) -> Check:
    r = row(block, rid)
    v = validate(block, r, value)
    cond = dict(cond or {})
    if not condition and cond:
        condition = cond_text(cond)
    c = Check(block, rid, v, limit_passes(r, v) if held else None, condition, cond)
    LOG.append(c)
    return c


def table(blocks=None) -> str:
    """The datasheets of the given blocks (default: every registered block, in the registry's order):
    each row's limit, which is the specification's figure; a row the project derived says so."""
    out = []
    for b in blocks or registry.names():
        d = load(b)
        out.append(f"== {b}: {d['title']}")
        out.append(f"{'row':22s} {'parameter':62s} {'limit':>22s}")
        for r in d["rows"]:
            line = f"{r['id']:22s} {r['parameter'][:62]:62s} {limit_text(r):>22s}"
            if r.get("reason"):     # a derived row: the first sentence of its reason (the rest in spec.yaml)
                line += "   [" + " ".join(r["reason"].split()).split(". ")[0].rstrip(".") + "]"
            out.append(line)
        out.append("")
    return "\n".join(out)


def conditions(block: str) -> dict:
    """The conditions section of a block's datasheet (supplies, temperatures, corners and their R/C
    pairing, the benches' drive and load, the frequencies the benches read at)."""
    return load(block)["conditions"]


def typical_and_extremes(block: str) -> list[tuple[str, float, float]]:
    """(corner, vdd, temp) of the block's typical condition and its extremes, in that order."""
    c = conditions(block)
    return [(d["corner"], float(d["vdd"]), float(d["temp"])) for d in (c["typical"], *c["extremes"])]


def rc(block: str, corner: str, res: str | None = None, cap: str | None = None) -> tuple[str, str]:
    """The res_*/cap_* sections a deck of `block` runs with at MOS corner `corner`: the datasheet's
    pairing (conditions.rc_pairing), or the named sections of a cross pair."""
    pair = conditions(block)["rc_pairing"]
    if check_corner(corner) not in pair:
        raise ValueError(f"{block} datasheet pairs no R/C sections with corner '{corner}'")
    return check_rc(res or pair[corner]["res"], cap or pair[corner]["cap"])


def rc_tag(block: str, corner: str, res: str | None = None, cap: str | None = None) -> str:
    """'paired' when the sections are the datasheet's pairing for the corner, else 'res_x/cap_y' (the
    key a cross pair's checks carry in their condition)."""
    r, c = rc(block, corner, res, cap)
    return "paired" if (r, c) == rc(block, corner) else f"{r}/{c}"


def limit(block: str, rid: str, side: str = "max") -> float:
    """A row's limit (side 'min' or 'max'): every module that holds a figure reads it here."""
    r = row(block, rid)
    if r.get(side) is None:
        raise KeyError(f"{block}.{rid} has no {side} limit")
    return float(r[side])


def typ(block: str, rid: str) -> float:
    """A design-parameter row's value (full scale, clock)."""
    r = row(block, rid)
    if r.get("typ") is None:
        raise KeyError(f"{block}.{rid} has no typ value")
    return float(r["typ"])
