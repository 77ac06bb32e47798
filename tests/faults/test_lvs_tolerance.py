"""The LVS setup's tolerance on device sizes, which the W/L damages (tests/faults/*/lvs_*_w.patch) must lie
past.

Read from the kit: its LVS rule decks set an explicit parameter tolerance (EqualDeviceParameters) only
in the inductor class (5 % on w, s, d) and the diode class (1 % on A, P); the MOS, rppd and cap_cmim
classes set none, so KLayout's NetlistComparer compares their primary parameters with its default.
Measured here, with the KLayout Python module of $PYTHON_EXE on device classes built as the kit's decks
build them (MOS4 W and L; the custom resistor's w, l, ps, b as primary parameters; the custom MIM's A, P
and m primary, w and l not): two netlists of one device differing in one parameter by a relative 1e-7
match, by 1e-5 they do not; so the default is a relative tolerance between the two, of the order of
1e-6, far below the one 5 nm grid step of each damage (6e-4 of the MOS's W of 8 um, 5e-3 of the rppd's W
of 1 um, 2e-4 of the cap unit's W of 25 um: A by 2e-4, P by 5e-5).
"""
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

pytestmark = [pytest.mark.needs("klayout", "kit", "PYTHON_EXE")]

DECKS = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "rule_decks"

SCRIPT = r'''
import json, sys
import klayout.db as db

def mos():
    return db.DeviceClassMOS4Transistor()

def res():
    c = db.DeviceClassResistor()
    c.clear_parameters()
    for n in ("w", "l", "ps", "b"):
        c.add_parameter(db.DeviceParameterDefinition(n))
    c.add_parameter(db.DeviceParameterDefinition("m", "multiplier", 1, True))
    return c

def mim():
    c = db.DeviceClassCapacitor()
    c.clear_parameters()
    c.add_parameter(db.DeviceParameterDefinition("w", "width", 0, False))
    c.add_parameter(db.DeviceParameterDefinition("l", "length", 0, False))
    c.add_parameter(db.DeviceParameterDefinition("A", "area", 0, True))
    c.add_parameter(db.DeviceParameterDefinition("P", "perimeter", 0, True))
    c.add_parameter(db.DeviceParameterDefinition("m", "multiplier", 1, True))
    return c

MAKE = {"mos": mos, "res": res, "mim": mim}

def netlist(kind, params):
    nl = db.Netlist()
    dc = MAKE[kind]()
    dc.name = kind
    nl.add(dc)
    c = db.Circuit()
    c.name = "top"
    nl.add(c)
    d = c.create_device(dc, "D1")
    for k, t in enumerate(dc.terminal_definitions()):
        n = c.create_net(f"n{k}")
        d.connect_terminal(t.id(), n)
        c.create_pin(f"n{k}")
        c.connect_pin(c.pin_by_name(f"n{k}").id(), n)
    for k, v in params.items():
        d.set_parameter(k, v)
    return nl

out = []
for kind, base, key, new in json.loads(sys.argv[1]):
    a, b = netlist(kind, base), netlist(kind, dict(base, **{key: new}))
    out.append(bool(db.NetlistComparer().compare(a, b)))
print(json.dumps(out))
'''

MOS = {"W": 8.0, "L": 1.0}
RES = {"w": 1.0, "l": 377.36, "ps": 0.0, "b": 0.0}
MIM = {"A": 25.0 * 25.0 * 16, "P": 4 * 25.0 * 16, "w": 25.0, "l": 25.0}


def _compare(cases):
    exe = os.environ.get("PYTHON_EXE")
    if not exe:
        pytest.fail("PYTHON_EXE is not set: the kit's KLayout Python is needed")
    p = subprocess.run([exe, "-c", SCRIPT, json.dumps(cases)], capture_output=True, text=True)
    assert p.returncode == 0, p.stderr[-2000:]
    got = json.loads(p.stdout.strip().splitlines()[-1])
    assert len(got) == len(cases)
    return got


def test_kit_lvs_sets_no_tolerance_for_mos_rppd_or_mim():
    """Every EqualDeviceParameters of the kit's LVS decks lies in the inductor or the diode class."""
    files = sorted(DECKS.glob("*.lvs"))
    assert files, f"no LVS rule decks under {DECKS}"
    hits = []
    for f in files:
        cls = None
        for ln in f.read_text(errors="replace").splitlines():
            m = re.match(r"\s*class\s+(\w+)", ln)
            if m:
                cls = m.group(1)
            if "EqualDeviceParameters" in ln or re.search(r"\btolerance\s*\(", ln):
                hits.append((f.name, cls))
    assert hits, "the decks' tolerance statements were not found: the reading is broken"
    assert {c for _, c in hits} == {"DeviceCustomInd", "EnDiode"}, hits


def test_default_comparer_tolerance_is_far_below_one_grid_step():
    """One parameter moved by a relative 1e-7 matches, by 1e-5 it does not, for each class; the damages'
    own steps do not match either."""
    cases = []
    for kind, base in (("mos", MOS), ("res", RES), ("mim", MIM)):
        for key in [k for k in base if not (kind == "mim" and k in ("w", "l")) and base[k] != 0.0]:
            cases += [(kind, base, key, base[key] * (1 + 1e-7)), (kind, base, key, base[key] * (1 + 1e-5))]
    got = _compare(cases)
    assert got == [True, False] * (len(cases) // 2), list(zip(cases, got))
    # the damages: MOS W 8 -> 8.005 um, rppd w 1 -> 1.005 um, cap unit W 25 -> 25.005 um (16 units)
    steps = [("mos", MOS, "W", 8.005), ("res", RES, "w", 1.005), ("mim", MIM, "A", 25.005 * 25.0 * 16),
             ("mim", MIM, "P", 2 * (25.005 + 25.0) * 16)]
    assert _compare(steps) == [False] * len(steps)
    # the same device compared with itself matches (the comparer is not failing everything)
    assert _compare([("mos", MOS, "W", 8.0), ("res", RES, "w", 1.0), ("mim", MIM, "A", MIM["A"])]) == [True] * 3
