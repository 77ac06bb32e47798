"""How well the bench's charge bookkeeping holds at a switching event: one stage switch (sizing.SW)
between two ideal DC sources (drain at the slot's, source at the cascode node's typical voltage), its
gate pulsed 0..VDD once per rotation period. Over a whole period every terminal charge returns, so the
drain's source delivers exactly the channel current's charge; what the trapezoid integral of the
written currents shows beyond that (per period) is the mismatch between that integral and the
simulator's integration rule (gear-2 vs trapezoidal; first-order steps at the pulse's breakpoints).
docs/agreement.md prints it for both methods."""
from __future__ import annotations

from olswapdac.blocks.stage import sizing
from olswapdac.flow import spec
from olswapdac.model import waves
from olswapdac.tools.files import build_dir
from olswapdac.tools.ngspice import lib_lines, read_run, run_deck

V_D, V_S = 1.62, 1.54       # slot and cascode node of the stage at typical (V)
T_ROT = 4e-6


def gap_per_period(corner: str, vdd: float, temp: float, tmax: float, method: str = "gear maxord=2",
                   periods: int = 3) -> float:
    """Charge per period the drain source delivers minus the switch's channel (ids) charge, C."""
    sw = sizing.SW
    t_stop = (periods + 1) * T_ROT + 0.1e-6
    deck = "\n".join([
        f"* olswapdac switch charge check {corner} {vdd:g} V {temp:g} C tmax {tmax:g} {method}",
        lib_lines(corner, *spec.rc("stage", corner)), f".temp {temp}",
        f".option reltol=2e-4 abstol=1e-13 chgtol=1e-17 method={method}",
        f"Vd d 0 {V_D}", f"Vs s 0 {V_S}",
        f"Vg g 0 PULSE(0 {vdd} 100n 0.3n 0.3n 1u {T_ROT})",
        f"XM1 d g s 0 sg13_hv_nmos w={sw['w']}u l={sw['l']}u ng={sw.get('ng', 1)} m=1",
        ".control", "set num_threads=1", "save i(vd) @n.xm1.nsg13_hv_nmos[ids]",
        f"tran 1n {t_stop:g} 0 {tmax:g}", "wrdata sw.dat i(vd) @n.xm1.nsg13_hv_nmos[ids]", ".endc", ".end"]) + "\n"
    rd = build_dir("stage", "charge_bookkeeping", f"{corner}_{temp:g}C_{tmax:g}_{method.split()[0]}")
    run_deck(deck, rd, name="sw")
    d = read_run(rd, "sw", "sw.dat", ["id", "ids"])
    a, b = T_ROT + 0.05e-6, (periods + 1) * T_ROT + 0.05e-6
    return (-waves.integ(d["x"], d["id"], a, b) - waves.integ(d["x"], d["ids"], a, b)) / periods
