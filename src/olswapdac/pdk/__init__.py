"""The kit: where it is, its corners and its version (each kit fact once)."""
from __future__ import annotations

import functools
import hashlib
import os
from pathlib import Path

from olswapdac.tools.errors import ToolError

KIT = "ihp-sg13g2"
MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
CAP_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError(f"PDK_ROOT is not set: it must point at the folder holding {KIT}")
    kit = Path(root) / KIT
    if not (kit / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib").is_file():
        raise ToolError(f"the kit {KIT} is missing under PDK_ROOT={root}")
    return Path(root)


def kit_path(*parts: str) -> Path:
    return pdk_root() / KIT / Path(*parts)


def models_dir() -> Path:
    return kit_path("libs.tech", "ngspice", "models")


def osdi_dir() -> Path:
    return kit_path("libs.tech", "ngspice", "osdi")


# the kit's parts whose content decides a simulation or a layout: its versions.txt names no kit release,
# so the version is the content itself
KIT_VERSION_PARTS = (("libs.tech", "ngspice", "models"), ("libs.tech", "ngspice", "osdi"), ("libs.tech", "magic"))


@functools.lru_cache(maxsize=None)
def kit_version() -> str:
    """The kit as cache keys see it: its name and a hash of its ngspice models, OSDI models and Magic
    tech (file names and contents). Any edit of the kit gives a new version, so no cached result made
    with another kit is reused."""
    h = hashlib.sha256()
    for part in KIT_VERSION_PARTS:
        d = kit_path(*part)
        for f in sorted(x for x in d.rglob("*") if x.is_file()):
            h.update(str(f.relative_to(d)).encode() + b"\0" + f.read_bytes() + b"\0")
    return f"{KIT}-{h.hexdigest()[:16]}"


def check_corner(corner: str) -> str:
    if corner not in MOS_CORNERS:
        raise ValueError(f"unknown corner '{corner}': choose one of {', '.join(MOS_CORNERS)}")
    return corner


def check_rc(res: str, cap: str) -> tuple[str, str]:
    """The resistor and capacitor sections of cornerRES.lib/cornerCAP.lib, refused by name if unknown."""
    if res not in RES_CORNERS:
        raise ValueError(f"unknown resistor corner '{res}': choose one of {', '.join(RES_CORNERS)}")
    if cap not in CAP_CORNERS:
        raise ValueError(f"unknown capacitor corner '{cap}': choose one of {', '.join(CAP_CORNERS)}")
    return res, cap
