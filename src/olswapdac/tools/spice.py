"""The one SPICE netlist reader: cards, subcircuits, their pins, X calls, flattening and values.

Reads what the project meets: the templates' SPICE and CDL and Magic's extracted netlists. A card is
one element line as a token list, its continuation lines ('+') joined; comment lines ('*') and
blank lines are dropped. Parameters (k=v tokens) stay in the cards; pins never hold them.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field

# terminals of an element by its first letter (the rest of a card is its model and parameters)
TERMINALS = {"m": 4, "r": 3, "c": 2}
_SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def cards(text: str) -> list[list[str]]:
    """Every card of a SPICE text as its tokens, continuation lines joined."""
    out: list[list[str]] = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            if out:
                out[-1] += s[1:].split()
            continue
        out.append(s.split())
    return out


@dataclass
class Subckt:
    name: str
    pins: list[str]                                        # parameters (k=v) dropped
    body: list[list[str]] = field(default_factory=list)   # its cards


def subckts(text: str) -> dict[str, Subckt]:
    """Every .subckt of a SPICE text by name, in file order."""
    out: dict[str, Subckt] = {}
    cur = None
    for c in cards(text):
        k = c[0].lower()
        if k == ".subckt":
            cur = out[c[1]] = Subckt(c[1], [t for t in c[2:] if "=" not in t])
        elif k.startswith(".ends"):
            cur = None
        elif cur is not None:
            cur.body.append(c)
    return out


def subckt_pins(text: str, name: str) -> list[str]:
    """Pin list of `.subckt name`; a ValueError names the subcircuit if the text has none."""
    s = subckts(text).get(name)
    if s is None:
        raise ValueError(f"no .subckt {name} in the netlist")
    return s.pins


def params(card: list[str]) -> dict[str, str]:
    """The k=v parameters of a card, keys lower-case."""
    return {k.lower(): v for k, v in (t.split("=", 1) for t in card if "=" in t)}


def xcall(card: list[str]) -> tuple[list[str], str]:
    """Nodes and subcircuit name of an X card (parameters dropped)."""
    toks = [t for t in card[1:] if "=" not in t]
    return toks[:-1], toks[-1]


def flatten(text: str, top: str, keep: tuple[str, ...] = ()) -> str:
    """SPICE of subcircuit top with every X call expanded (instance path joined by '_': element
    M1 of call X1 becomes MX1_1, its inner net n becomes X1_n); calls of the subcircuits in keep are
    dropped (laid out elsewhere)."""
    subs = subckts(text)

    def expand(name: str, prefix: str, netmap: dict) -> list[str]:
        out = []
        for f in subs[name].body:
            if f[0][0] in "Xx":
                nets, cell = xcall(f)
                if cell in keep:
                    continue
                inner = {p: netmap.get(n, prefix + n) for p, n in zip(subs[cell].pins, nets)}
                out += expand(cell, prefix + f[0] + "_", inner)
                continue
            kind = f[0][0]
            nterm = TERMINALS.get(kind.lower(), 2)
            nodes = [netmap.get(n, prefix + n) for n in f[1:1 + nterm]]
            out.append(" ".join([kind + prefix + f[0][1:]] + nodes + f[1 + nterm:]))
        return out

    pins = subs[top].pins
    body = expand(top, "", {p: p for p in pins})
    return "\n".join([f".subckt {top} " + " ".join(pins)] + body + [f".ends {top}", ""])


def value(tok: str) -> float:
    """A SPICE number with its scale suffix (as Magic writes element values: 0.7281f, 269.341)."""
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[afpnumkgt]?)", tok.lower())
    if not m:
        raise ValueError(f"SPICE value {tok!r} not understood")
    return float(m.group(1)) * _SCALE[m.group(2)]


def microns(tok: str) -> float:
    """A drawn size in um as the templates write it ('40u', '2.5U'); the digits as written, so that
    a size reaches the layout without a round trip through metres."""
    return float(tok[:-1]) if tok[-1:] in "uU" else value(tok) * 1e6


def net_of(node: str) -> str:
    """The net of an extracted node: Magic's R+C extraction splits a net into net.n<k> pieces."""
    return node.split(".n")[0] if re.search(r"\.n\d+$", node) else node
