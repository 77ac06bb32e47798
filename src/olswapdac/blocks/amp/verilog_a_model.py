"""The amplifier's Verilog-A model: compile with OpenVAF into build/, fit its parameters to the transistor
circuit's own figures at one condition, and put it into a bench deck (bench.Cond(model="va")).

Parameters measured on the transistor circuit (same corner, supply, temperature):
  gm1, itail   gm of M1 and current of M5 at the operating point (no input current)
  gm2, ro      gm and gds of MN plus MP
  cx, cy       gate capacitance of MN, of MP (plus cdg of M2, taken equal to M1's)
  cgdn, cgdp   cdg of MN, MP (gate-drain capacitance from x, y to out)
  gman, gmap   gm of MAN, of MAP (the floating pair between x and y); iab: current of MIP
  gm3, cm      load mirror pole: gm of M3 over (1 + gm R_S), cgg of M3 and M4 plus cdg of M1
  cin, cgs     gate capacitance of M1 to ground (cgg - cgs) and to the tail node (cgs)
  ct           tail node: csb of M1 and M2 plus cjd of M5
  rf           incremental transimpedance of the swing bench (rppd corner included)
  r1           from the DC loop gain of the Tian bench: T0 = gm1 r1 gm2 (ro || RL || (rf + RDAC)) RDAC/(rf + RDAC),
               gm2 = gmp + gmn gmap/gman (y to out, x following y through the floating pair)
Design values (sizing): cc, rz, cf.
"""
from __future__ import annotations

import json
import os
import subprocess
from dataclasses import asdict, replace
from pathlib import Path

from olswapdac.blocks.amp import bench, sizing
from olswapdac.blocks.amp.bench import header, loopgain, one_thread, swing
from olswapdac.tools.errors import ToolError, require_tool
from olswapdac.tools.files import build_dir, content_key, write_atomic
from olswapdac.tools.ngspice import deck_key, read_run, run_deck

HERE = Path(__file__).resolve().parent
VA = HERE / "amp.va"


def compile_model() -> Path:
    """openvaf amp.va -o build/amp/va/amp_<key>.osdi, keyed by the source text and the compiler's version
    (a file's time stamp says nothing after a checkout or a copy); compiled once per key."""
    require_tool("openvaf")
    ver = subprocess.run(["openvaf", "--version"], capture_output=True, text=True).stdout.strip()
    key = content_key(ver, VA.read_text())
    out = build_dir("amp", "va") / f"amp_{key}.osdi"
    if out.is_file():
        return out
    tmp = out.with_suffix(f".{os.getpid()}.tmp")
    p = subprocess.run(["openvaf", str(VA), "-o", str(tmp)], capture_output=True, text=True)
    if p.returncode != 0 or not tmp.is_file():
        raise ToolError(f"openvaf failed on {VA}:\n{p.stdout}\n{p.stderr}")
    os.replace(tmp, out)       # parallel benches never load a half-written model
    return out


OP_NAMES = {"gm1": ("xm1", "nmos", "gm"), "itail": ("xm5", "nmos", "ids"), "gmn": ("xmn", "nmos", "gm"),
             "gmp": ("xmp", "pmos", "gm"), "gdsn": ("xmn", "nmos", "gds"), "gdsp": ("xmp", "pmos", "gds"),
             "cggn": ("xmn", "nmos", "cgg"), "cggp": ("xmp", "pmos", "cgg"), "cin": ("xm1", "nmos", "cgg"),
             "gman": ("xman", "nmos", "gm"), "gmap": ("xmap", "pmos", "gm"), "gm3": ("xm3", "pmos", "gm"),
             "cgg3": ("xm3", "pmos", "cgg"), "cdg1": ("xm1", "nmos", "cdg"), "cdgn": ("xmn", "nmos", "cdg"),
             "cdgp": ("xmp", "pmos", "cdg"), "cgs1": ("xm1", "nmos", "cgs"), "csb1": ("xm1", "nmos", "csb"),
             "cjd5": ("xm5", "nmos", "cjd"), "iab": ("xmip", "pmos", "ids")}


def _op_deck(c) -> str:
    vecs = [f"@n.xamp.{d}.nsg13_hv_{k}[{p}]" for d, k, p in OP_NAMES.values()]
    return one_thread(header(replace(c, model="transistor")) + ".control\nop\nwrdata op.txt " + " ".join(vecs)
                      + "\n.endc\n.end\n")


def _op_figures(c) -> dict:
    d = build_dir("amp", "vafit", c.tag)
    run_deck(_op_deck(c), d, "op")
    row = read_run(d, "op", "op.txt", list(OP_NAMES))
    vals = [abs(float(row[k][0])) for k in OP_NAMES]
    return dict(zip(OP_NAMES, vals))


def fit_key(c) -> str:
    """The fit's cache key: its operating-point deck as it runs (every device size and bench value), the
    design values the fit takes from sizing, and the kit version."""
    tc = replace(c, model="transistor")
    design = repr((sizing.C_C, sizing.R_Z, sizing.C_F, sizing.R_L, sizing.R_DAC, sizing.V_DEG["M3"], sizing.I_TAIL))
    return deck_key(_op_deck(tc), extra=design)


def fit(c) -> dict:
    """Model parameters for condition c from the transistor circuit (cached in build/ under fit_key: a
    changed size, bench value or kit is fitted again)."""
    tc = replace(c, model="transistor")
    cache = build_dir("amp", "vafit", tc.tag) / f"params_{fit_key(tc)}.json"
    if cache.is_file():
        return json.loads(cache.read_text())
    op = _op_figures(tc)
    rt = swing(tc)["rt"]
    t0 = 10 ** (loopgain(tc, plot=False)["dc_db"] / 20)
    # stage 1 drives y; x follows at DC by gmap/gman (the floating pair): transconductance from y to out
    gm2 = op["gmp"] + op["gmn"] * op["gmap"] / op["gman"]
    ro = 1 / (op["gdsn"] + op["gdsp"])
    rl = 1 / (1 / ro + 1 / sizing.R_L + 1 / (rt + sizing.R_DAC))
    beta0 = sizing.R_DAC / (rt + sizing.R_DAC)
    p = {"gm1": op["gm1"], "itail": op["itail"], "r1": t0 / (op["gm1"] * gm2 * rl * beta0),
         "cx": op["cggn"], "cgdn": op["cdgn"], "cgdp": op["cdgp"], "cy": op["cggp"] + op["cdg1"],
         "gman": op["gman"], "gmap": op["gmap"], "iab": op["iab"], "cc": sizing.C_C, "rz": sizing.R_Z,
         "gmn": op["gmn"], "gmp": op["gmp"], "ro": ro,
         "gm3": op["gm3"] / (1 + op["gm3"] * sizing.V_DEG["M3"] / (sizing.I_TAIL / 2)),
         "cm": 2 * op["cgg3"] + op["cdg1"],
         "cin": max(op["cin"] - op["cgs1"], 0.0), "cgs": op["cgs1"], "ct": 2 * op["csb1"] + op["cjd5"], "rf": rt, "cf": sizing.C_F, "imax": 3e-3, "iq": 1e-3}
    write_atomic(cache, json.dumps({"cond": asdict(tc), **p}, indent=1))
    return {"cond": asdict(tc), **p}


def va_lines(c) -> str:
    p = {k: v for k, v in fit(c).items() if k != "cond"}
    params = " ".join(f"{k}={v:.6g}" for k, v in p.items())
    return f".model amp_va amp_classab_va {params}\nNAMP inn fb inp out vdd 0 iref amp_va\n"


bench.EXTRA_VIEWS["va"] = (va_lines, lambda: (compile_model(),))
