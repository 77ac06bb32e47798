"""Check at start that the EDA tools and the kit are on this machine; name what is missing."""
from __future__ import annotations

import os
import shutil
import sys

from .pdk import ToolError, kit_path

TOOLS = ("ngspice", "magic", "netgen", "klayout", "openvaf")


def missing() -> list[str]:
    out = [t for t in TOOLS if not shutil.which(t)]
    try:
        kit_path("libs.tech", "klayout", "tech", "drc", "run_drc.py")
    except ToolError as e:
        out.append(str(e))
    py = os.environ.get("PYTHON_EXE")
    if not py or not os.access(py, os.X_OK):
        out.append("PYTHON_EXE (KLayout's Python for the kit's run_drc.py/run_lvs.py) is not set or not executable")
    return out


def main() -> int:
    m = missing()
    if m:
        print("olswapdac: missing on this machine:\n  " + "\n  ".join(m), file=sys.stderr)
        return 3
    print("olswapdac: tools and kit found: " + ", ".join(TOOLS) + ", ihp-sg13g2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
