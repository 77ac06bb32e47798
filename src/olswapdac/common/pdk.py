"""Where the kit and the EDA tools are, and a clear error when one is missing."""
from __future__ import annotations

import os
import shutil
from pathlib import Path

KIT = "ihp-sg13g2"
MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
RES_CORNERS = ("res_typ", "res_bcs", "res_wcs")
CAP_CORNERS = ("cap_typ", "cap_bcs", "cap_wcs")


class ToolError(RuntimeError):
    """A tool or the kit is missing; the message names it."""


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("PDK_ROOT is not set: it must point at the folder holding ihp-sg13g2")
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


def require_tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise ToolError(f"the tool '{name}' is not on PATH")
    return path


def check_corner(corner: str) -> str:
    if corner not in MOS_CORNERS:
        raise ValueError(f"unknown corner '{corner}': choose one of {', '.join(MOS_CORNERS)}")
    return corner


def repo_root() -> Path:
    return Path(__file__).resolve().parents[3]


def build_dir(*parts: str) -> Path:
    """Run output lives under build/ (ignored by git); OLSWAPDAC_BUILD moves it."""
    base = Path(os.environ.get("OLSWAPDAC_BUILD", repo_root() / "build"))
    d = base.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d
