"""Check at start that the EDA tools and the kit are on this machine; name what is missing."""
from __future__ import annotations

import os
import shutil
import sys

from olswapdac.pdk import KIT, kit_path
from olswapdac.tools.errors import ToolError

TOOLS = ("ngspice", "magic", "netgen", "klayout", "openvaf")
ALL = TOOLS + ("kit", "PYTHON_EXE")


def missing(needs=ALL) -> list[str]:
    """What of `needs` this machine lacks, one line each: tool names on PATH, "kit" (the SG13G2 kit
    under PDK_ROOT, with its DRC deck) and "PYTHON_EXE" (KLayout's Python for the kit's scripts)."""
    out = []
    for n in dict.fromkeys(needs):
        if n == "kit":
            try:
                kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
            except ToolError as e:
                out.append(str(e))
        elif n == "PYTHON_EXE":
            py = os.environ.get("PYTHON_EXE")
            if not py or not os.access(py, os.X_OK):
                out.append("PYTHON_EXE (KLayout's Python for the kit's run_drc.py/run_lvs.py) is not set or not executable")
        elif not shutil.which(n):
            out.append(f"the tool '{n}' is not on PATH")
    return out


def main() -> int:
    m = missing()
    if m:
        print("olswapdac: missing on this machine:\n  " + "\n  ".join(m), file=sys.stderr)
        return 3
    print("olswapdac: tools and kit found: " + ", ".join(TOOLS) + f", {KIT}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
