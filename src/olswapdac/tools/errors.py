"""A missing tool or kit, named; a tool process run under the guard against a hung tool."""
from __future__ import annotations

import shutil
import subprocess
from pathlib import Path

# Wall-clock limit of any tool process: only a guard against a hung tool (a process waiting on input, a
# stalled file system), set far above any run's length; runs end by their own bounds (ngspice: counts,
# tools.ngspice), and a figure never depends on this limit.
HUNG_TOOL_TIMEOUT = 4 * 3600.0


class ToolError(RuntimeError):
    """A tool or the kit is missing, or a tool run failed or hung; the message names it (exit 3)."""


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolError(f"the tool '{name}' is not on PATH")
    return path


def run_tool(cmd: list[str], timeout: float = HUNG_TOOL_TIMEOUT, **kw) -> subprocess.CompletedProcess:
    """subprocess.run with the output captured as text; a run that does not end within timeout is a
    ToolError naming the command (a hung run gives no figure), never a traceback."""
    try:
        return subprocess.run(cmd, capture_output=True, text=True, timeout=timeout, **kw)
    except subprocess.TimeoutExpired as e:
        raise ToolError(f"{Path(cmd[0]).name} did not end within {timeout:g} s: {' '.join(map(str, cmd))}") from e
