"""Device facts of the kit's models, each once. The numbers are the kit's (typical sections), and
tests/pdk/test_devices.py reads each back from the kit's model libraries (kit_param), so a kit that
says otherwise fails there, not in a figure."""
from __future__ import annotations

import re

from olswapdac.pdk import models_dir

# rppd (resistors_mod.lib .subckt rppd; cornerRES.lib res_typ)
RPPD_RSH = 260.0            # ohm/sq, rsh_rppd of res_typ (res_bcs 234, res_wcs 286)
RPPD_RZSPEC = 35e-6         # ohm*m: each end adds rzspec / w
RPPD_DW = 0.006e-6          # m: weff = w + dw
RPPD_KAPPA = 1.85           # bend factor of a folded resistor's corner squares
# cap_cmim (cornerCAP.lib cap_typ; capacitors_mod.lib cmim_core)
CMIM_CAREA = 1.5e-15        # F/um^2, cap_carea of cap_typ
# sg13_hv_nmos/pmos (sg13g2_moshv_parm.lib): oxide thickness; eps_ox / tox = 4.65 fF/um^2
HV_TOX = 7.4256e-9          # m, toxo
EPS_OX = 3.9 * 8.8541878128e-12

# (library, text the search starts at, parameter name, scale to the unit above) of each fact
SOURCES = {
    "RPPD_RSH": ("cornerRES.lib", ".LIB res_typ", "rsh_rppd", 1.0),
    "RPPD_RZSPEC": ("resistors_mod.lib", ".subckt rppd", "rzspec", 1.0),
    "RPPD_KAPPA": ("resistors_mod.lib", ".subckt rppd", "kappa", 1.0),
    "CMIM_CAREA": ("cornerCAP.lib", ".LIB cap_typ", "cap_carea", 1.0),
    "HV_TOX": ("sg13g2_moshv_parm.lib", "", "toxo", 1.0),
}


def hv_cox() -> float:
    """The hv devices' oxide capacitance, F/um^2."""
    return EPS_OX / HV_TOX * 1e-12


def kit_param(lib: str, start: str, name: str) -> float | None:
    """The first `name = value` of the kit's model library lib after the text start (None if absent);
    a quoted expression yields its leading number ('7.4256e-09*...' -> 7.4256e-09)."""
    txt = (models_dir() / lib).read_text()
    i = txt.find(start) if start else 0
    if i < 0:
        return None
    m = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*'?([0-9.eE+-]+)", txt[i:])
    return float(m.group(1)) if m else None


def from_kit() -> dict[str, float | None]:
    """Every fact of SOURCES as the installed kit states it."""
    return {k: (None if (v := kit_param(lib, start, name)) is None else v * scale)
            for k, (lib, start, name, scale) in SOURCES.items()}
