"""`olswapdac layout <block> [--fault ...]`: a registered layout cell (flow/registry.py) built by its
block's generator, then KLayout DRC (the kit's full deck: the sign-off), Magic DRC beside it with each
of its boxes explained by a measurement with nets (tools/mim_spacing.py), KLayout LVS against the
block's CDL reference, the guard/dummy rule script on its common-centroid cell, Magic R+C extraction
and a PNG (the last two on fault-free runs).

Returns 0 when the KLayout DRC is clean, no TopMetal1 of another net lies within MIM.e of a MIM, every
Magic DRC box is explained, LVS matches, the rule script passes and the area is within the block's
datasheet row; 1 otherwise. Everything is written under build/layout/<cell>_<fault>/; the PNG of a
fault-free run of a whole block is copied to docs/layout_<block>.png (and _detail.png), its run's stamp
printed.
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


def faults(cell: str) -> tuple[str, ...]:
    """The planted layout faults a registered cell takes (its block's)."""
    return ("none", *registry.layout_cells()[cell][0].layout_faults)


@dataclass
class FlowResult:
    block: str
    fault: str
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
    def magic_unexplained(self) -> int:
        """Magic DRC boxes the measurement does not explain: those of any rule but MIM.e, and MIM.e
        boxes not on a connected strap (Magic's count is a gate only through this)."""
        return (self.magic_drc or 0) - int(self.mim.get("explained", 0))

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


def run(block: str, fault: str = "none", drc: bool = True, lvs: bool = True, rules: bool = True,
        png: bool | None = None, mp: int = 2, drc_tables: tuple[str, ...] = (),
        pex: bool | None = None) -> FlowResult:
    if fault not in faults(block):
        raise ValueError(f"fault {fault} does not apply to the {block} layout: it takes {', '.join(faults(block))}")
    t = {}
    t0 = time.time()
    b = registry.layout_builder(block)(fault)
    name = b.cell.name
    run_dir = build_dir("layout", f"{block}_{fault}")
    for k, sub in enumerate(b.subcells):
        sub.write(run_dir, magic_drc=False, clean=k == 0)
    w = b.cell.write(run_dir, clean=not b.subcells)
    t["magic"] = time.time() - t0
    gds = w["gds"]
    cdl = run_dir / f"{name}.cdl"
    cdl.write_text(b.cdl)

    drc_count, drc_rules, mim = -1, {}, {}
    if drc:
        t1 = time.time()
        d = kdecks.run_drc(gds, name, run_dir / "drc", mp=mp, tables=drc_tables)
        drc_count, drc_rules = d.count, d.by_rule
        t["drc"] = time.time() - t1
        t1 = time.time()
        mim = kdecks.run_mim_spacing(gds, name, w["magic_drc_boxes"], run_dir)
        t["mim"] = time.time() - t1
    lvs_match, lvs_summary, devices = False, "not run", []
    if lvs:
        t1 = time.time()
        lv = kdecks.run_lvs(gds, cdl, name, run_dir / "lvs")
        lvs_match, lvs_summary = lv.match, lv.summary
        devices = kdecks.extracted_devices(run_dir / "lvs")
        t["lvs"] = time.time() - t1
    rules_ok, rules_rep = None, {}
    if rules and b.quad_cell:
        t1 = time.time()
        rules_rep = kdecks.run_rules_check(gds, b.quad_cell, b.quad_active)
        rules_ok = bool(rules_rep.get("ok"))
        t["rules"] = time.time() - t1
    pex_rep = {}
    if pex if pex is not None else fault == "none":
        t1 = time.time()
        pex_rep = extract(name, run_dir)
        t["pex"] = time.time() - t1
    if png if png is not None else fault == "none":
        bb = b.cell.bbox()
        wpx = 1200
        hpx = int(min(900, max(160, wpx * bb.h / max(bb.w, 1e-9))))
        outs = [render(gds, run_dir / f"{name}.png", wpx, hpx)]
        if bb.w > 4 * bb.h:
            # a long row: also a detail of its left end, at the height of the cell
            d = 1.5 * bb.h
            outs.append(render(gds, run_dir / f"{name}_detail.png", 900, 450,
                               (bb.x1, bb.y1 - 0.25 * d, bb.x1 + 2 * d, bb.y2 + 0.25 * d)))
        if fault == "none" and block in registry.names():
            # a whole block's pictures (the command a block's layout runs by) go to docs/, where
            # docs/layout.md links them naming this command; a part's stay in its run folder. The stamp
            # first: a picture whose run git cannot name is not written into docs/.
            stamp = provenance.stamp(f"olswapdac layout {block}")
            for src, dst in zip(outs, (f"layout_{block}.png", f"layout_{block}_detail.png")):
                shutil.copy(src, repo_root() / "docs" / dst)
                print(f"docs/{dst}: {stamp}")
    return FlowResult(block, fault, name, run_dir, w["magic_drc"], drc_count, drc_rules, lvs_match, lvs_summary,
                      rules_ok, rules_rep, t, b.notes, devices, pex_rep,
                      b.cell.bbox().w * b.cell.bbox().h * 1e-6, _by_rule(w["magic_drc_rules"]), mim)


def _by_rule(msgs: dict) -> dict:
    out: dict = {}
    for msg, n in msgs.items():
        out[rule_of(msg)] = out.get(rule_of(msg), 0) + n
    return out


def magic_verdict(r: FlowResult) -> str:
    """Magic's DRC count explained by the measurement (Magic is not the sign-off: its MIM.e is an
    edge rule without nets, which takes a cap's own top-plate strap for unrelated metal6)."""
    if r.magic_drc is None:
        return "not run"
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
        ("fault", r.fault),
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
    fault = getattr(args, "fault", "none") or "none"
    r = run(args.block, fault)
    print(table(r))
    print()
    return 0 if r.ok else 1
