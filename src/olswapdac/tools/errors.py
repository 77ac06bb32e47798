"""A missing tool or kit, named; the guard against a hung tool process."""
from __future__ import annotations

import shutil

# Wall-clock limit of any tool process: only a guard against a hung tool (a process waiting on input, a
# stalled file system), set far above any run's length; runs end by their own bounds (ngspice: counts,
# tools.ngspice), and a figure never depends on this limit.
HUNG_TOOL_TIMEOUT = 4 * 3600.0


class ToolError(RuntimeError):
    """A tool or the kit is missing; the message names it."""


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolError(f"the tool '{name}' is not on PATH")
    return path
