"""The kit's KLayout sign-off decks run from Python: DRC (full deck, lyrdb parsed) and LVS
(log and lvsdb parsed: run_lvs.py exits 0 even when the netlists differ), both on the GDS they are
given, never on a copy; and the project's scripts that run under the kit's KLayout Python.
"""
from __future__ import annotations

import json
import os
import re
import shutil
import xml.etree.ElementTree as ET
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from olswapdac.pdk import kit_path
from olswapdac.tools.errors import HUNG_TOOL_TIMEOUT, ToolError, run_tool
from olswapdac.tools.magic import rule_of


def kit_python() -> str:
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).is_file():
        raise ToolError("PYTHON_EXE (the python with the klayout module, for the kit's run_drc.py/run_lvs.py) is not set")
    return exe


def _clean(d: Path) -> Path:
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


# ---------------------------------------------------------------- DRC

@dataclass
class DrcResult:
    count: int
    by_rule: dict[str, int]
    report: Path | None
    exit_code: int
    log: Path

    @property
    def clean(self) -> bool:
        return self.count == 0 and self.report is not None


def parse_lyrdb(path: Path) -> dict[str, int]:
    """Number of items per category in a KLayout report database; a file that is not one is a ToolError
    (the DRC did not report), never a count."""
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as e:
        raise ToolError(f"DRC report {path} is not a report database ({e})") from e
    cnt: Counter[str] = Counter()
    for item in root.iter("item"):
        cat = item.findtext("category") or "?"
        cnt[cat.strip().strip("'")] += 1
    return dict(cnt)


def run_drc(gds: Path, topcell: str, run_dir: Path, mp: int = 1, density: bool = False,
            timeout: float = HUNG_TOOL_TIMEOUT) -> DrcResult:
    """The kit's DRC, its full (maximal) deck: every rule table; mp: the deck split into that many
    processes (flow/layout.py's DRC_MP says why one)."""
    deck = kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    gds, run_dir = Path(gds).resolve(), _clean(Path(run_dir).resolve())
    # one KLayout thread: run_drc.py sets every deck's threads from --density_thr (default: every core).
    # With 8 threads KLayout 0.30.8 once crashed (signal 11 in a worker thread of the maximal deck, the
    # stage at 606f431 in a CI run); with one, the stage's full deck took 39 s against 47 s with 8 and
    # reported the same 862 rule categories (run_drc.py --mp=1 on that GDS, one run each).
    cmd = [kit_python(), str(deck), f"--path={gds}", f"--topcell={topcell}", f"--run_dir={run_dir}",
           f"--mp={mp}", "--density_thr=1"]
    if not density:
        cmd.append("--no_density")
    p = run_tool(cmd, timeout, cwd=run_dir)
    log = run_dir / "olswapdac_drc.log"
    log.write_text(" ".join(cmd) + "\n" + p.stdout + p.stderr)
    reps = sorted(run_dir.glob("*_full.lyrdb")) or sorted(run_dir.glob("*.lyrdb"))
    if not reps:
        return DrcResult(-1, {}, None, p.returncode, log)
    by_rule: Counter[str] = Counter()
    for r in reps:
        by_rule.update(parse_lyrdb(r))
    count = sum(by_rule.values())
    if (count == 0) != (p.returncode == 0):
        raise ToolError(f"DRC exit code {p.returncode} disagrees with {count} items in {reps}; see {log}")
    return DrcResult(count, dict(by_rule), reps[0], p.returncode, log)


# ---------------------------------------------------------------- LVS

@dataclass
class LvsResult:
    match: bool
    summary: str
    log: Path
    issues: list[str] = field(default_factory=list)


def parse_lvs_log(text: str) -> tuple[bool, str, list[str]]:
    issues = [ln.strip() for ln in text.splitlines()
              if re.search(r"(?i)error|mismatch|not match|black ?box|property", ln)
              and "Congratulations" not in ln]
    # a mismatch anywhere in the run (a sub-circuit, a second comparison) outweighs a match line
    if "Netlists don't match" in text:
        return False, "netlists do not match", issues
    if "Congratulations! Netlists match." in text:
        return True, "netlists match", issues
    return False, "no comparison result in the log", issues


def lvsdb_summary(path: Path) -> list[str]:
    """Mismatch lines from the lvsdb cross-reference (nets/devices/pins not matched)."""
    out = []
    if not path.is_file():
        return out
    for ln in path.read_text(errors="replace").splitlines():
        s = ln.strip()
        if re.match(r"^(net|pin|device|circuit)\(", s) and re.search(r"\b(nomatch|mismatch|warning)\b", s):
            out.append(s[:200])
    return out


def run_lvs(gds: Path, cdl: Path, topcell: str, run_dir: Path, timeout: float = HUNG_TOOL_TIMEOUT) -> LvsResult:
    deck = kit_path("libs.tech", "klayout", "tech", "lvs", "run_lvs.py")
    gds, cdl, run_dir = Path(gds).resolve(), Path(cdl).resolve(), _clean(Path(run_dir).resolve())
    cmd = [kit_python(), str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={topcell}",
           f"--run_dir={run_dir}"]
    p = run_tool(cmd, timeout, cwd=run_dir)
    text = p.stdout + p.stderr
    for f in run_dir.glob("*.log"):
        text += "\n" + f.read_text(errors="replace")
    log = run_dir / "olswapdac_lvs.log"
    log.write_text(" ".join(cmd) + "\n" + text)
    match, summary, issues = parse_lvs_log(text)
    if p.returncode != 0:
        # the kit's run_lvs.py exits 0 on a comparison that does not match; any other exit is a run that
        # failed, whatever its log holds
        match, summary = False, f"run_lvs.py exit {p.returncode}: no verdict ({summary} in its log)"
    for db in run_dir.glob("*.lvsdb"):
        issues += lvsdb_summary(db)
    return LvsResult(match, summary, log, issues)


def extracted_devices(run_dir: Path) -> list[str]:
    """Device lines of the layout netlist KLayout extracted (for reporting sizes)."""
    out = []
    for f in sorted(run_dir.glob("*_extracted.cir")) + sorted(run_dir.glob("*.cir")):
        for ln in f.read_text(errors="replace").splitlines():
            if re.match(r"^[MRCmrc]", ln):
                out.append(ln.strip())
        if out:
            break
    return out


SRC = Path(__file__).resolve().parents[2]     # the folder holding the olswapdac package


def run_kit_script(module: str, *args: str) -> dict:
    """Run a kit script (olswapdac.tools.<module>) under $PYTHON_EXE, which has the klayout module:
    src on PYTHONPATH, -P so that nothing else joins sys.path; its one JSON line, which must agree
    with its exit code."""
    env = dict(os.environ, PYTHONPATH=str(SRC))
    p = run_tool([kit_python(), "-P", "-m", f"olswapdac.tools.{module}", *args], env=env)
    try:
        r = json.loads(p.stdout.strip().splitlines()[-1])
    except (IndexError, json.JSONDecodeError):
        r = {"ok": False, "errors": [f"{module} failed: {p.stderr[-400:]}"]}
    if bool(r.get("ok")) != (p.returncode == 0):
        r = {"ok": False, "errors": [f"{module} exit {p.returncode} disagrees with its report"]}
    return r


def run_rules_check(gds: Path, cell: str, n_active: int) -> dict:
    return run_kit_script("rules_check", str(gds), cell, str(n_active))


def run_mim_spacing(gds: Path, cell: str, boxes: list, run_dir: Path) -> dict:
    """MIM.e with nets, and which of Magic's MIM.e boxes (msg, x1, y1, x2, y2 in um) lie on a
    connected strap."""
    f = run_dir / f"{cell}.magic_mim_e_boxes.json"
    f.write_text(json.dumps([list(b[1:]) for b in boxes if rule_of(b[0]) == "MIM.e"]))
    return run_kit_script("mim_spacing", str(gds), cell, str(f))
