"""Magic runs: the kit's rcfile, a Tcl script run headless (a warning fails it), .mag reading, the DRC
report a cell writes, and R+C extraction."""
from __future__ import annotations

import os
import re
import resource
import subprocess
from pathlib import Path

from olswapdac.pdk import KIT, kit_path
from olswapdac.tools.errors import HUNG_TOOL_TIMEOUT, ToolError, require_tool, run_tool


# ---------------------------------------------------------------- Magic runs

def rcfile() -> Path:
    return kit_path("libs.tech", "magic", f"{KIT}.magicrc")


# The last lines of every script run_magic runs (script_end): Magic stops a script at its first Tcl error
# ("Error parsing ...") and still exits 0, so a run counts only if its log holds the mark the script prints
# just before it quits.
END_MARK = "olswapdac: the script ran to its end"

# Magic's own commands report a bad argument on a line and go on (exit 0): a line starting with one of
# these fails the run, like a Tcl error and a warning.
FAILED_STARTS = ("error", "unrecognized layer", "unknown layer", "cannot open")


def script_end() -> list[str]:
    """The last lines of a script for run_magic: print END_MARK, then quit."""
    return [f'puts "{END_MARK}"', "quit -noprompt"]


def run_magic(script: Path, cwd: Path, timeout: float = HUNG_TOOL_TIMEOUT) -> str:
    """Run a Tcl script (ending in script_end()) in headless Magic with the kit's rcfile. Raises ToolError
    on a non-zero exit, a hung run, a log without END_MARK (the script stopped early), a failure line
    (FAILED_STARTS) or any warning."""
    exe = require_tool("magic")
    rc = rcfile()
    if not rc.is_file():
        raise ToolError(f"the kit's Magic rcfile is missing: {rc}")
    if Path(script).read_text().rstrip().splitlines()[-2:] != script_end():
        raise ValueError(f"{script} does not end in tools.magic.script_end(): its run could not be judged")
    env = dict(os.environ, PDK=KIT)
    logf = cwd / (script.stem + ".log")
    p = run_tool([exe, "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], timeout, cwd=cwd, env=env,
                 stdin=subprocess.DEVNULL, preexec_fn=_tcl8_file_limit)
    log = p.stdout + p.stderr
    logf.write_text(log)
    if p.returncode != 0:
        raise ToolError(f"magic failed on {script} (exit {p.returncode}); see {logf}")
    bad = failed_lines(log)
    if bad:
        raise ToolError(f"magic reported a failure on {script} (see {logf}):\n" + "\n".join(bad[:5]))
    warn = warnings_in(log)
    if warn:
        raise ToolError(f"magic printed a warning on {script} (see {logf}):\n" + "\n".join(warn[:5]))
    if END_MARK not in (ln.strip() for ln in log.splitlines()):
        raise ToolError(f"magic stopped before the end of {script} (no '{END_MARK}' in {logf})")
    return log


def warnings_in(log: str) -> list[str]:
    """Magic's warning lines: none is expected, so each fails the run that printed it."""
    return [ln for ln in log.splitlines() if "warning" in ln.lower()]


def failed_lines(log: str) -> list[str]:
    """Magic's lines that report a failed command (FAILED_STARTS)."""
    return [ln for ln in log.splitlines() if ln.strip().lower().startswith(FAILED_STARTS)]


def _tcl8_file_limit() -> None:
    """Magic (Tcl 8) warns when the open-file soft limit is above 1024 ('RLIMIT_NOFILE is above 1024 and
    Tcl_Version<9 this may cause runtime issues': Tcl 8's select() cannot watch descriptors past 1024);
    its runs open a few dozen files, so the soft limit is lowered to 1024 for the Magic process only."""
    soft, hard = resource.getrlimit(resource.RLIMIT_NOFILE)
    if soft == resource.RLIM_INFINITY or soft > 1024:
        resource.setrlimit(resource.RLIMIT_NOFILE, (1024, hard))


def mag_scale(text: str) -> float:
    """Microns per unit of a .mag file: lambda is 0.01 um in the kit, 'magscale a b' scales it."""
    m = re.search(r"^magscale (\d+) (\d+)", text, re.M)
    return 0.01 * (int(m.group(1)) / int(m.group(2)) if m else 1.0)


def parse_mag(text: str) -> tuple[dict[str, list[tuple[int, int, int, int]]], list[tuple[str, str, tuple[int, ...]]]]:
    """Paint rectangles per layer (file units) and the uses (cell, instance, transform)."""
    layers: dict[str, list[tuple[int, int, int, int]]] = {}
    uses = []
    cur = None
    use = None
    for line in text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            cur = m.group(1)
            continue
        f = line.split()
        if not f:
            continue
        if f[0] == "rect" and cur not in (None, "checkpaint", "properties", "labels"):
            layers.setdefault(cur, []).append(tuple(int(v) for v in f[1:5]))
        elif f[0] == "use":
            use = (f[1], f[2] if len(f) > 2 else "")
        elif f[0] == "transform" and use:
            uses.append((use[0], use[1], tuple(int(v) for v in f[1:7])))
            use = None
    return layers, uses


def parse_drc_report(text: str) -> dict:
    """The DRC report Cell.tcl writes: 'count N', then 'K message' per rule, then
    'box x1 y1 x2 y2 message' per error box (um)."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("count "):
        raise ToolError("Magic DRC report without its count line")
    out = {"count": int(lines[0].split()[1]), "rules": {}, "boxes": []}
    for ln in lines[1:]:
        f = ln.split(maxsplit=5)
        if f[0] == "box":
            out["boxes"].append((f[5], *(float(v) for v in f[1:5])))
        else:
            k, msg = ln.split(maxsplit=1)
            out["rules"][msg] = out["rules"].get(msg, 0) + int(k)
    if len(out["boxes"]) != out["count"] or sum(out["rules"].values()) != out["count"]:
        raise ToolError(f"Magic DRC report: count {out['count']}, {sum(out['rules'].values())} by rule, "
                        f"{len(out['boxes'])} boxes")
    return out


def rule_of(msg: str) -> str:
    """The rule name in a Magic DRC message: '... < 0.6um (MIM.e)' -> 'MIM.e'."""
    m = re.search(r"\(([^()]+)\)\s*$", msg)
    return m.group(1) if m else msg


def extract_script(cell: str) -> str:
    """The Magic Tcl of extract(): C only into <cell>_pex_c.spice, then R+C into <cell>_pex_rc.spice."""
    return "\n".join([
        f"load {cell}", "select top cell", "extract all",
        "ext2spice lvs", "ext2spice cthresh 0", f"ext2spice -o {cell}_pex_c.spice",
        "extresist tolerance 10", "extresist all",
        "ext2spice lvs", "ext2spice cthresh 0", "ext2spice extresist on", f"ext2spice -o {cell}_pex_rc.spice",
        *script_end(), ""])


def extract(cell: str, run_dir: Path) -> dict:
    """Parasitic extraction with Magic from the .mag files in run_dir: C only (ext2spice, all
    coupling caps) and R+C (extresist).  Netlists are X-calls of the kit subcircuits."""
    c_net = run_dir / f"{cell}_pex_c.spice"
    rc_net = run_dir / f"{cell}_pex_rc.spice"
    for f in (c_net, rc_net):
        if f.exists():
            f.unlink()
    tcl = run_dir / f"{cell}_pex.tcl"
    tcl.write_text(extract_script(cell))
    run_magic(tcl, run_dir)
    out = {}
    for key, f in (("c", c_net), ("rc", rc_net)):
        if not f.is_file():
            raise ToolError(f"magic extraction wrote no {f.name}; see {run_dir / (tcl.stem + '.log')}")
        text = f.read_text()
        out[key] = f
        out[f"{key}_devices"] = sum(1 for ln in text.splitlines() if ln[:1] in "Xx")
        out[f"{key}_caps"] = sum(1 for ln in text.splitlines() if ln[:1] in "Cc")
        out[f"{key}_res"] = sum(1 for ln in text.splitlines() if ln[:1] in "Rr")
    return out
