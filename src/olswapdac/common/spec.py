"""Datasheets as data: load a block's spec.yaml, hold measured figures against it, print the table."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

import yaml

BLOCKS = ("stage", "amp")
_PKG = Path(__file__).resolve().parents[1]


def load(block: str) -> dict:
    if block not in BLOCKS:
        raise ValueError(f"unknown block '{block}': choose one of {', '.join(BLOCKS)}")
    return yaml.safe_load((_PKG / block / "spec.yaml").read_text())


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
    if unit in ("A", "V", "Hz", "s", "V/rtHz", "F", "Ohm") and x != 0:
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
    # the condition as data (corner, vdd, temp, view, mc, seed, fault, ...): what the open list matches
    cond: dict = field(default_factory=dict)

    @property
    def status(self) -> str:
        """pass | open (a miss on docs/open_figures.yaml) | fail (an unlisted miss) | stale (a listed
        figure that passes: take it off the list) | report."""
        from . import open_figures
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
                f"  limit {limit_text(r):>18s}  (brief {r['brief']})  {self.condition}{note}")

    def open_entries(self) -> list:
        from . import open_figures
        return open_figures.entries_for(self)


# every check made in this process, in order: the sign-off reads what each command held
LOG: list[Check] = []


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


def limit_passes(r: dict, value: float) -> bool | None:
    """The limit in force of row r applied to value (None for a report-only row); a NaN never passes."""
    if r.get("report_only"):
        return None
    v = abs(value) if r.get("abs") else value
    ok = v == v  # NaN fails
    if r.get("min") is not None:
        ok = ok and v >= r["min"]
    if r.get("max") is not None:
        ok = ok and v <= r["max"]
    return bool(ok)


def check(block: str, rid: str, value: float, condition: str = "", cond: dict | None = None) -> Check:
    """Hold one measured figure against its limit in force; a NaN never passes. cond: the condition
    as data (what docs/open_figures.yaml entries match); condition: free text printed beside it."""
    r = row(block, rid)
    cond = dict(cond or {})
    if not condition and cond:
        condition = cond_text(cond)
    c = Check(block, rid, value, limit_passes(r, value), condition, cond)
    LOG.append(c)
    return c


def table(blocks=BLOCKS) -> str:
    out = []
    for b in blocks:
        d = load(b)
        out.append(f"== {b}: {d['title']}")
        out.append(f"{'row':22s} {'parameter':62s} {'limit in force':>22s}   brief")
        for r in d["rows"]:
            line = f"{r['id']:22s} {r['parameter'][:62]:62s} {limit_text(r):>22s}   {r['brief']}"
            if r.get("revised"):
                line += "   [REVISED once from hand analysis: reason in spec.yaml, docs/hand_analysis.md]"
            elif r.get("reason"):
                line += "   [ADDED at milestone 2: reason in spec.yaml]"
            out.append(line)
        out.append("")
    return "\n".join(out)


def conditions(block: str) -> dict:
    """The conditions section of a block's datasheet (supplies, temperatures, corners and their R/C
    pairing, the benches' drive and load, the frequencies the benches read at)."""
    return load(block)["conditions"]


def rc(block: str, corner: str, res: str | None = None, cap: str | None = None) -> tuple[str, str]:
    """The res_*/cap_* sections a deck of `block` runs with at MOS corner `corner`: the datasheet's
    pairing (conditions.rc_pairing), or the named sections of a cross pair."""
    from .pdk import CAP_CORNERS, RES_CORNERS, check_corner
    pair = conditions(block)["rc_pairing"]
    if check_corner(corner) not in pair:
        raise ValueError(f"{block} datasheet pairs no R/C sections with corner '{corner}'")
    r, c = res or pair[corner]["res"], cap or pair[corner]["cap"]
    if r not in RES_CORNERS:
        raise ValueError(f"unknown resistor corner '{r}': choose one of {', '.join(RES_CORNERS)}")
    if c not in CAP_CORNERS:
        raise ValueError(f"unknown capacitor corner '{c}': choose one of {', '.join(CAP_CORNERS)}")
    return r, c


def rc_tag(block: str, corner: str, res: str | None = None, cap: str | None = None) -> str:
    """'paired' when the sections are the datasheet's pairing for the corner, else 'res_x/cap_y' (the
    key a cross pair's checks carry in their condition)."""
    r, c = rc(block, corner, res, cap)
    return "paired" if (r, c) == rc(block, corner) else f"{r}/{c}"


def limit(block: str, rid: str, side: str = "max") -> float:
    """A row's limit in force (side 'min' or 'max'): every module that holds a figure reads it here."""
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
