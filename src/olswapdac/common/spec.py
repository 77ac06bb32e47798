"""Datasheets as data: load a block's spec.yaml, hold measured figures against it, print the table."""
from __future__ import annotations

from dataclasses import dataclass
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

    def line(self) -> str:
        r = row(self.block, self.rid)
        verdict = {True: "PASS", False: "FAIL", None: "report"}[self.passed]
        return (f"{verdict:6s} {r['parameter'][:55]:55s} {eng(self.value, r.get('unit', '')):>14s}"
                f"  limit {limit_text(r):>18s}  (brief {r['brief']})  {self.condition}")


def check(block: str, rid: str, value: float, condition: str = "") -> Check:
    """Hold one measured figure against its limit in force; a NaN never passes."""
    r = row(block, rid)
    if r.get("report_only"):
        return Check(block, rid, value, None, condition)
    v = abs(value) if r.get("abs") else value
    ok = v == v  # NaN fails
    if r.get("min") is not None:
        ok = ok and v >= r["min"]
    if r.get("max") is not None:
        ok = ok and v <= r["max"]
    return Check(block, rid, value, bool(ok), condition)


def table(blocks=BLOCKS) -> str:
    out = []
    for b in blocks:
        d = load(b)
        out.append(f"== {b}: {d['title']}")
        out.append(f"{'row':22s} {'parameter':62s} {'limit in force':>22s}   brief")
        for r in d["rows"]:
            line = f"{r['id']:22s} {r['parameter'][:62]:62s} {limit_text(r):>22s}   {r['brief']}"
            if r.get("revised"):
                line += "   [REVISED at milestone 1: see docs/hand_analysis.md]"
            out.append(line)
        out.append("")
    return "\n".join(out)
