"""`olswapdac layout <cell>`: a registered layout cell (flow/registry.py) built by its block's
generator, then every check: KLayout DRC (the kit's full deck: the sign-off), Magic DRC beside it with
each of its boxes explained by a measurement with nets (tools/mim_spacing.py), KLayout LVS against the
block's CDL reference, the guard/dummy rule script on its common-centroid cell and the area; then Magic
R+C extraction (of a layout whose LVS matches) and a PNG. The GDS is written once (Magic's, with EXTBlock
drawn over its poly resistors: layoutlib/cell.py) and is the file handed over: the KLayout DRC, MIM.e,
LVS, rule script and picture read that very file, never a copy; Magic's DRC and extraction read Magic's
own cells, from which it was written.

Returns 0 when the KLayout DRC is clean, no TopMetal1 of another net lies within MIM.e of a MIM, every
Magic DRC box is explained, LVS matches, the rule script passes and the area is within the block's
datasheet row; 1 otherwise. Everything is written under build/layout/<cell>/, with result.json (each
check's verdict and figures); the PNG of a whole block is copied to docs/layout_<block>.png (and
_detail.png), its run's stamp printed.
"""
from __future__ import annotations

import shutil
import time
from dataclasses import dataclass, field
from pathlib import Path

from olswapdac.flow import registry, spec
from olswapdac.tools import klayout_decks as kdecks, provenance
from olswapdac.tools.files import build_dir, repo_root
from olswapdac.tools.magic import extract, rule_of
from olswapdac.tools.mim_spacing import MIM_E
from olswapdac.tools.render import render


@dataclass
class FlowResult:
    block: str
    cell: str
    run_dir: Path
    magic_drc: int | None
    drc_count: int
    drc_rules: dict
    lvs_match: bool
    lvs_summary: str
    rules_ok: bool | None
    rules: dict
    seconds: dict
    notes: list[str]
    devices: list[str] = field(default_factory=list)   # device lines of the LVS-extracted netlist
    pex: dict = field(default_factory=dict)             # Magic R+C extraction (netlists and counts)
    area_mm2: float = 0.0                               # bounding box of the drawn cell
    magic_rules: dict = field(default_factory=dict)     # Magic DRC boxes per rule name
    mim: dict = field(default_factory=dict)             # mim_spacing.py (MIM.e with nets), if run

    @property
    def mim_ok(self) -> bool | None:
        """No TopMetal1 of another net within MIM.e of a MIM (None: not measured)."""
        return None if not self.mim else self.mim.get("other_net_near") == 0

    @property
    def magic_unexplained(self) -> int | None:
        """Magic DRC boxes the measurement does not explain: those of any rule but MIM.e, and MIM.e
        boxes not on a connected strap (Magic's count is a gate only through this)."""
        if self.magic_drc is None:
            return None         # Magic's DRC did not run: nothing is explained, never a pass
        return self.magic_drc - int(self.mim.get("explained", 0))

    @property
    def area_limit(self) -> dict | None:
        """The datasheet's area row of a whole block (stage, amp); parts have none."""
        try:
            return spec.row(self.block, "area")
        except (KeyError, ValueError, FileNotFoundError):
            return None

    @property
    def area_ok(self) -> bool | None:
        return None if self.area_limit is None else spec.passes(self.block, "area", self.area_mm2)

    @property
    def ok(self) -> bool:
        return (self.drc_count == 0 and self.mim_ok is not False and self.magic_unexplained == 0 and self.lvs_match
                and self.rules_ok is not False and self.area_ok is not False)


# The kit's run_drc.py with --mp=1 runs the whole deck in one KLayout process (its 'main' table and the
# maximal checks); --mp=2 splits it into one process per rule table, each reading the layout again. On
# the stage both report the same 862 rule categories; --mp=1 took 47 s of one core, --mp=2 89 s on two
# (run_drc.py on build/layout/stage/stage.gds at 3946cf0, one run each).
DRC_MP = 1


def run(block: str, png: bool = True, pex: bool = True, mp: int = DRC_MP) -> FlowResult:
    """Build a registered layout cell and run every check on it; png, pex: also the picture and the
    Magic R+C extraction (outputs, not checks)."""
    t = {}
    t0 = time.time()
    b = registry.layout_builder(block)()
    name = b.cell.name
    run_dir = build_dir("layout", block)
    for k, sub in enumerate(b.subcells):
        sub.write(run_dir, magic_drc=False, clean=k == 0)
    w = b.cell.write(run_dir, clean=not b.subcells)
    t["magic"] = time.time() - t0
    gds = w["gds"]
    cdl = run_dir / f"{name}.cdl"
    cdl.write_text(b.cdl)

    t1 = time.time()
    d = kdecks.run_drc(gds, name, run_dir / "drc", mp=mp)
    drc_count, drc_rules = d.count, d.by_rule
    t["drc"] = time.time() - t1
    t1 = time.time()
    mim = kdecks.run_mim_spacing(gds, name, w["magic_drc_boxes"], run_dir)
    t["mim"] = time.time() - t1
    t1 = time.time()
    lv = kdecks.run_lvs(gds, cdl, name, run_dir / "lvs")
    lvs_match, lvs_summary = lv.match, lv.summary
    devices = kdecks.extracted_devices(run_dir / "lvs")
    t["lvs"] = time.time() - t1
    rules_ok, rules_rep = None, {}
    if b.quad_cell:
        t1 = time.time()
        rules_rep = kdecks.run_rules_check(gds, b.quad_cell, b.quad_active)
        rules_ok = bool(rules_rep.get("ok"))
        t["rules"] = time.time() - t1
    pex_rep = {}
    notes = list(b.notes)
    eb = w["extblock"]
    notes.append(f"EXTBlock drawn into the written GDS over its {eb['polyres']} PolyRes shapes, none outside "
                 f"(tools/extblock.py); every KLayout check read that file")
    if pex and not lvs_match:
        # a layout that does not match its schematic has no extracted view worth simulating (and Magic's
        # extraction of a layout with two ports shorted crashed, exit -11)
        notes.append("Magic R+C extraction not run: LVS does not match")
    elif pex:
        t1 = time.time()
        pex_rep = extract(name, run_dir)
        t["pex"] = time.time() - t1
    if png:
        bb = b.cell.bbox()
        wpx = 1200
        hpx = int(min(900, max(160, wpx * bb.h / max(bb.w, 1e-9))))
        outs = [render(gds, run_dir / f"{name}.png", wpx, hpx)]
        if bb.w > 4 * bb.h:
            # a long row: also a detail of its left end, at the height of the cell
            d = 1.5 * bb.h
            outs.append(render(gds, run_dir / f"{name}_detail.png", 900, 450,
                               (bb.x1, bb.y1 - 0.25 * d, bb.x1 + 2 * d, bb.y2 + 0.25 * d)))
        if block in registry.names():
            # a whole block's pictures (the command a block's layout runs by) go to docs/, where
            # docs/layout.md links them naming this command; a part's stay in its run folder. The stamp
            # first: a picture whose run git cannot name is not written into docs/.
            stamp = provenance.stamp(f"olswapdac layout {block}")
            for src, dst in zip(outs, (f"layout_{block}.png", f"layout_{block}_detail.png")):
                shutil.copy(src, repo_root() / "docs" / dst)
                print(f"docs/{dst}: {stamp}")
    r = FlowResult(block, name, run_dir, w["magic_drc"], drc_count, drc_rules, lvs_match, lvs_summary,
                      rules_ok, rules_rep, t, notes, devices, pex_rep,
                   b.cell.bbox().w * b.cell.bbox().h * 1e-6, _by_rule(w["magic_drc_rules"]), mim)
    write_result(r)
    return r


def verdicts(r: FlowResult) -> dict:
    """Each check's verdict and figures, as data: drc (the kit's full deck), mim (TopMetal1 of other nets
    within MIM.e), magic (every Magic box explained), lvs, rules (guard ring and dummies; None where the
    cell has no common-centroid quad), area (None where the cell has no datasheet row), and ok."""
    return dict(cell=r.cell, drc=r.drc_count == 0, drc_count=r.drc_count, drc_rules=r.drc_rules,
                mim=r.mim_ok, magic=r.magic_unexplained == 0, magic_unexplained=r.magic_unexplained,
                lvs=r.lvs_match, lvs_summary=r.lvs_summary, rules=r.rules_ok,
                rules_errors=list(r.rules.get("errors", [])), area=r.area_ok, area_mm2=r.area_mm2,
                devices=r.devices, ok=r.ok)


def write_result(r: FlowResult) -> Path:
    import json
    p = r.run_dir / "result.json"
    p.write_text(json.dumps(verdicts(r), indent=1))
    return p


def _by_rule(msgs: dict) -> dict:
    out: dict = {}
    for msg, n in msgs.items():
        out[rule_of(msg)] = out.get(rule_of(msg), 0) + n
    return out


def magic_verdict(r: FlowResult) -> str:
    """Magic's DRC count explained by the measurement (Magic is not the sign-off: its MIM.e is an
    edge rule without nets, which takes a cap's own top-plate strap for unrelated metal6)."""
    if r.magic_drc is None:
        return "not run: FAIL"
    n, u = r.magic_drc, r.magic_unexplained
    rules = ", ".join(f"{k} {v}" for k, v in sorted(r.magic_rules.items()))
    if n == 0:
        return "0 boxes"
    if not r.mim:
        return f"{n} boxes ({rules}), not measured (runs with the KLayout DRC)"
    if u == 0:
        return (f"{n} boxes, all MIM.e on the caps' own top-plate straps ({r.mim['explained']} of {n} measured "
                f"on connected TopMetal1); not sign-off (edge rule without nets)")
    where = "; ".join(f"{b[:4]} {b[4]}" for b in r.mim.get("unexplained_at", [])[:3])
    return (f"{n} boxes ({rules}), {u} NOT explained (only MIM.e boxes on a connected strap are): FAIL"
            + (f"; e.g. {where}" if where else ""))


def table(r: FlowResult) -> str:
    rows = [
        ("cell", r.cell),
        ("KLayout DRC (kit deck, sign-off; full, no density)", "clean" if r.drc_count == 0 else
         ("not run" if r.drc_count < 0 else f"{r.drc_count} errors {r.drc_rules}")),
        (f"TopMetal1 of other nets within {MIM_E:g} um of MIM", "not run" if not r.mim else
         ("FAIL: " + "; ".join(r.mim["errors"]) if "other_net_near" not in r.mim else
          f"{r.mim['other_net_near']} ({r.mim['mims']} MIMs, {r.mim['top_plate_nets']} top-plate nets)"
          + ("" if r.mim_ok else f": FAIL (MIM.e; at {r.mim['other_net_near_at'][:3]})"))),
        ("Magic DRC drc(full)", magic_verdict(r)),
        ("KLayout LVS", r.lvs_summary),
        ("guard ring / dummies", "not applicable" if r.rules_ok is None else
         ("pass" if r.rules_ok else "FAIL: " + "; ".join(r.rules.get("errors", [])))),
        ("Magic extraction (R+C)", "not run" if not r.pex else
         f"{r.pex['rc_devices']} X-calls, {r.pex['rc_res']} R, {r.pex['rc_caps']} C -> {r.pex['rc'].name}"),
        ("area (bounding box)", f"{r.area_mm2:.3f} mm2" + ("" if r.area_limit is None else
         f" (limit <= {r.area_limit['max']:g} mm2): "
         + ("pass" if r.area_ok else "FAIL"))),
        ("runtime", ", ".join(f"{k} {v:.0f} s" for k, v in r.seconds.items())),
        ("outputs", str(r.run_dir)),
        ("result", "PASS" if r.ok else "FAIL"),
    ]
    wd = max(len(a) for a, _ in rows)
    lines = [f"{a:<{wd}}  {b}" for a, b in rows]
    lines += [f"note: {n}" for n in r.notes]
    return "\n".join(lines)


def main(args) -> int:
    r = run(args.block)
    print(table(r))
    print()
    return 0 if r.ok else 1
