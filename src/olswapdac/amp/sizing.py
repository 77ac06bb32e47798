"""Hand sizing of the class-AB I-to-V amplifier, as code.

The template (amp_classab.sp.j2) and the layout flow take every size from `devices()`; `report()`
writes the milestone-1 hand analysis of the amplifier from the same numbers.

Topology (pins: inn fb inp out vdd vss iref; inn is the input gate, fb the lower end of the feedback
resistor: in use both are tied to the DAC output, the benches break the loop between them):
  * first stage: PMOS input pair M1/M2 (tail M5 from vdd), NMOS mirror load M3/M4, output node X;
  * class-AB output: NMOS MN (gate X) and PMOS MP (gate Y); Y is held a "battery" above X by the
    floating class-AB pair MAN/MAP (Hogervorst/Monticelli), biased by the current sources MIP (vdd->Y)
    and MIN (X->vss); the gates of MAN/MAP sit on two translinear replica stacks (MRN+MRAN, MRP+MRAP),
    so the quiescent output current is set by the m ratios, not by the supply;
  * Miller compensation: CC1 (out->X) and CC2 (out->Y), each through a nulling rppd RZ1/RZ2;
  * I-to-V feedback: RF (rppd) from out to inn, with CF (cap_cmim) across it for phase;
  * bias: all currents mirrored from the reference current IREF (10 uA into pin iref, from the chip's
    bandgap/reference block; an ideal source only in the benches).
The input inn sees the DAC: C_DAC = 2 pF and R_DAC = 1 MOhm (estimate: the MSB stage's four switched
drain junctions and the output routing of the five stages, ~0.4 pF each; a cascoded current divider's
output resistance is >> 1 MOhm, 1 MOhm is the pessimistic round figure).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

K_B = 1.380649e-23
T0 = 300.15

# --- system figures ------------------------------------------------------------------------------
VDD = 3.3
I_FS = 1e-3            # DAC full scale, sunk from inn
V_LO, V_HI = 0.15, 3.15
C_DAC = 2e-12          # DAC output capacitance at inn (estimate, see module doc)
R_DAC = 1e6            # DAC output resistance at inn (estimate)
C_L, R_L = 20e-12, 2e3
VREF = 1.2             # reference at inp (from the chip's bandgap, fixed over supply) = summing-node voltage
                       # = output at zero current; 1 mA then spans 1.2..2.7 V (2.85 V with rppd +10 %)
I_REF = 10e-6          # reference current into pin iref

# --- kit figures (cornerRES/cornerCAP typical) ---------------------------------------------------
RSH_RPPD = 260.0       # ohm/sq
RZ_RPPD = 35e-6        # ohm*m head resistance per end (rzspec / w)
C_MIM = 1.5e-15        # F/um^2
KAPPA = 1.85


@dataclass
class Dev:
    name: str
    kind: str          # nmos | pmos | rppd | cmim
    nodes: tuple
    w: float           # m
    l: float           # m
    m: int = 1
    ng: int = 1

    @property
    def model(self) -> str:
        return {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos", "rppd": "rppd", "cmim": "cap_cmim"}[self.kind]

    @property
    def area_um2(self) -> float:
        return self.w * self.l * self.m * 1e12


def rppd_value(w: float, l: float) -> float:
    """Resistance of one straight rppd (b=0): sheet over (l, w+6 nm) plus two heads."""
    return RSH_RPPD * l / (w + 0.006e-6) + 2 * RZ_RPPD / w


def rppd_length(r: float, w: float) -> float:
    return (r - 2 * RZ_RPPD / w) * (w + 0.006e-6) / RSH_RPPD


def cmim_side(c: float) -> float:
    """Side of a square cap_cmim (m) for capacitance c (perimeter term ignored: 40 aF/um)."""
    return math.sqrt(c / C_MIM) * 1e-6


# --- design decisions ----------------------------------------------------------------------------
R_F = 1.5e3                         # 1 mA full scale -> 1.5 V (see report: why not 3 kOhm over 0.15..3.15 V)
C_F = 6e-12                         # phase-lead capacitor across RF (see report)
C_C = 3.6e-12                       # total Miller capacitance, split in two halves (X and Y)
R_Z = 2250.0                        # nulling resistor (each half): LHP zero near the output pole
I_TAIL = 300e-6
I_AB = 40e-6                        # floating class-AB branch (MIP, MIN)
I_UNIT = 20e-6                      # replica-stack current = MAN/MAP quiescent current
M_OUT = 32                          # output = M_OUT x replica unit (20 uA each by the translinear loop)
W_RF = 12e-6                        # wide: rppd 1/f noise falls with area
# drop on the source-degeneration resistors, one value per mirror family (a mirror's ratio holds only
# with equal drops): NMOS bias family 0.25 V and load 0.1 V (X swings down to ~0.55 V), PMOS bias 0.3 V
V_DEG = {"MB0": 0.25, "MB1": 0.25, "MIN": 0.25, "MBN": 0.25,
         "MB2": 0.3, "M5": 0.3, "MIP": 0.3, "MBP": 0.3,
         "M3": 0.1, "M4": 0.1}
M_REP = 3                           # replica stacks: M_REP units each (area for 1/f noise)
W_DEG = 1e-6
W_RZ = 2e-6

# unit devices
WN_B, LN_B = 8e-6, 4e-6             # NMOS bias unit, 10 uA
WP_B, LP_B = 24e-6, 4e-6            # PMOS bias unit, 10 uA
WN_O, LN_O = 10e-6, 0.45e-6         # NMOS output unit (20 uA in the replica)
WP_O, LP_O = 20e-6, 0.4e-6          # PMOS output unit
WN_A, LN_A = 20e-6, 2e-6            # floating NMOS (long: its 1/f noise moves the X-Y battery)
WP_A, LP_A = 40e-6, 2e-6            # floating PMOS
W_IN, L_IN, NG_IN = 400e-6, 1.5e-6, 20   # input pair (each side): area for 1/f noise
W_LD, L_LD, NG_LD = 80e-6, 4e-6, 4   # mirror load (degenerated)


def _degen(name, kind, d, g, rail, w, l, m, i_dev, ng=1):
    """A mirror device with an rppd source-degeneration resistor dropping V_DEG at its current i_dev:
    its current noise falls to ~4kT/R_s (thermal and 1/f of the transistor divided by 1+gm*R_s)."""
    r = V_DEG[name] / i_dev
    s = f"s{name.lower()}"
    return [Dev(name, kind, (d, g, s, rail if kind == "pmos" else "vss"), w, l, m, ng),
            Dev("RS" + name, "rppd", (rail, s, "vss") if kind == "pmos" else (s, "vss", "vss"),
                W_DEG, rppd_length(r, W_DEG))]


def devices(fault: str = "none") -> list[Dev]:
    """Every device of the amplifier subcircuit, in template order."""
    cc = C_C / 2 * (0.5 if fault == "comp_half" else 1.0)
    side_cc = cmim_side(cc)
    side_cf = cmim_side(C_F)
    u = 10e-6
    mb = int(round(I_TAIL / u))
    mab = int(round(I_AB / u))
    mu = int(round(M_REP * I_UNIT / u))
    d = []
    # bias from iref: every mirror unit carries 10 uA and is degenerated
    d += _degen("MB0", "nmos", "iref", "iref", "vss", WN_B, LN_B, 1, u)
    d += _degen("MB1", "nmos", "pb", "iref", "vss", WN_B, LN_B, 2, 2 * u)
    d += _degen("MB2", "pmos", "pb", "pb", "vdd", WP_B, LP_B, 2, 2 * u)
    d += _degen("M5", "pmos", "tail", "pb", "vdd", WP_B, LP_B, mb, I_TAIL)
    d += _degen("MIP", "pmos", "y", "pb", "vdd", WP_B, LP_B, mab, I_AB)
    d += _degen("MIN", "nmos", "x", "iref", "vss", WN_B, LN_B, mab, I_AB)
    # replica stacks (translinear loops) for the floating pair's gates
    d += _degen("MBP", "pmos", "vbn", "pb", "vdd", WP_B, LP_B, mu, M_REP * I_UNIT)
    d += [Dev("MRAN", "nmos", ("vbn", "vbn", "rn", "vss"), WN_A, LN_A, M_REP),
          Dev("MRN", "nmos", ("rn", "rn", "vss", "vss"), WN_O, LN_O, M_REP)]
    d += _degen("MBN", "nmos", "vbp", "iref", "vss", WN_B, LN_B, mu, M_REP * I_UNIT)
    d += [Dev("MRAP", "pmos", ("vbp", "vbp", "rp", "vdd"), WP_A, LP_A, M_REP),
          Dev("MRP", "pmos", ("rp", "rp", "vdd", "vdd"), WP_O, LP_O, M_REP)]
    # first stage: PMOS pair, degenerated NMOS mirror load
    d += [Dev("M1", "pmos", ("d1", "inn", "tail", "vdd"), W_IN, L_IN, 1, NG_IN),
          Dev("M2", "pmos", ("x", "inp", "tail", "vdd"), W_IN, L_IN, 1, NG_IN)]
    d += _degen("M3", "nmos", "d1", "d1", "vss", W_LD, L_LD, 1, I_TAIL / 2, NG_LD)
    d += _degen("M4", "nmos", "x", "d1", "vss", W_LD, L_LD, 1, I_TAIL / 2, NG_LD)
    d += [
        # floating class-AB control
        Dev("MAN", "nmos", ("y", "vbn", "x", "vss"), WN_A, LN_A, 1),
        Dev("MAP", "pmos", ("x", "vbp", "y", "vdd"), WP_A, LP_A, 1),
        # output pair
        Dev("MN", "nmos", ("out", "x", "vss", "vss"), WN_O, LN_O, M_OUT),
        Dev("MP", "pmos", ("out", "y", "vdd", "vdd"), WP_O, LP_O, M_OUT),
        # Miller compensation with nulling resistors
        Dev("RZ1", "rppd", ("out", "z1", "vss"), W_RZ, rppd_length(R_Z, W_RZ)),
        Dev("CC1", "cmim", ("z1", "x"), side_cc, side_cc),
        Dev("RZ2", "rppd", ("out", "z2", "vss"), W_RZ, rppd_length(R_Z, W_RZ)),
        Dev("CC2", "cmim", ("z2", "y"), side_cc, side_cc),
        # I-to-V feedback
        Dev("RF", "rppd", ("out", "fb", "vss"), W_RF, rppd_length(R_F, W_RF)),
        Dev("CF", "cmim", ("out", "fb"), side_cf, side_cf),
    ]
    return d


def area_mm2(devs=None) -> float:
    """Active area estimate: sum of device areas x 3 (routing, guard rings, spacing)."""
    devs = devs or devices()
    a = 0.0
    for d in devs:
        if d.kind == "rppd":
            a += (d.w + 1e-6) * (d.l + 2e-6) * 1e12
        else:
            a += d.area_um2
    return 3.0 * a * 1e-6


def iq_budget() -> dict:
    return {"iref": I_REF, "bias mirror MB1/MB2": 2 * 10e-6, "tail": I_TAIL, "class-AB branch": I_AB,
            "replica stacks": 2 * I_UNIT, "output pair": M_OUT * I_UNIT}


def template_params(fault: str = "none") -> dict:
    return {"devices": devices(fault)}
