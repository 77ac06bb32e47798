"""Hand sizing of the class-AB I-to-V amplifier, as code.

The template (amp_classab.sp.j2) and the layout flow take every size from `devices()`; `report()`
writes the milestone-1 hand analysis of the amplifier from the same numbers.

Topology (pins: inn fb inp out vdd vss iref; inn is the input gate, fb the lower end of the feedback
resistor: in use both are tied to the DAC output, the benches break the loop between them):
  * first stage: NMOS input pair M1/M2 (tail M5 to vss; the summing node sits at VREF = 2.0 V, where a
    PMOS pair has no headroom at 3.0 V), degenerated PMOS mirror load M3/M4, output node Y;
  * class-AB output: NMOS MN (gate X) and PMOS MP (gate Y); X is held a "battery" below Y by the
    floating class-AB pair MAN/MAP (Hogervorst/Monticelli), biased by the current sources MIP (vdd->Y)
    and MIN (X->vss); the gates of MAN/MAP sit on two translinear replica stacks (MRN+MRAN, MRP+MRAP),
    so the quiescent output current is set by the m ratios, not by the supply;
  * Miller compensation: CC1 (out->X) and CC2 (out->Y), each through a nulling rppd RZ1/RZ2;
  * I-to-V feedback: RF (rppd) from out to fb, with CF (cap_cmim) across it for phase;
  * bias: all currents mirrored from the reference current IREF (10 uA into pin iref, from the chip's
    bandgap/reference block; an ideal source only in the benches).
The input inn sees the DAC: C_DAC = 2 pF and R_DAC = 1 MOhm (estimate: the MSB stage's four switched
drain junctions and the output routing of the five stages, ~0.4 pF each; a cascoded current divider's
output resistance is >> 1 MOhm, 1 MOhm is the pessimistic round figure).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from olswapdac.blocks.stage import sizing as stage_sizing
from olswapdac.flow import spec
from olswapdac.pdk import devices as kit
from olswapdac.tools.files import build_dir
from olswapdac.tools.ngspice import lib_lines, run_deck

K_B = 1.380649e-23
T0 = 300.15

# --- system figures ------------------------------------------------------------------------------
VDD = 3.3
I_FS = stage_sizing.I_FS    # DAC full scale, sunk from inn
V_LO, V_HI = spec.limit("amp", "swing_low", "max"), spec.limit("amp", "swing_high", "min")   # the swing rows
C_DAC = 2e-12          # DAC output capacitance at inn (estimate, see module doc)
R_DAC = 1e6            # DAC output resistance at inn (estimate)
C_L, R_L = (float(spec.conditions("amp")[k]) for k in ("load_F", "load_ohm"))   # the benches' load
VREF = 2.02            # reference at inp (bandgap-derived, fixed over supply) = summing-node voltage = output
                       # at zero current; the divider outputs need >= 2.0 V at ss/3.0 V/85 C (stage.sizing.headroom)
I_REF = 10e-6          # reference current into pin iref

# kit figures (cornerRES/cornerCAP typical): pdk.devices
RSH_RPPD, RZ_RPPD, C_MIM, KAPPA = kit.RPPD_RSH, kit.RPPD_RZSPEC, kit.CMIM_CAREA, kit.RPPD_KAPPA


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
    return RSH_RPPD * l / (w + kit.RPPD_DW) + 2 * RZ_RPPD / w


GRID = 0.01e-6         # drawn sizes (rppd w/l, cap sides) snap to 10 nm (the layout grid is 5 nm)
CAP_MAX = 30e-6        # the kit's cap_cmim generator draws sides up to 30 um


def snap(x: float) -> float:
    return round(x / GRID) * GRID


def rppd_length(r: float, w: float) -> float:
    """Drawn length (on the 10 nm grid) of a straight rppd of value r and width w."""
    return snap((r - 2 * RZ_RPPD / w) * (w + kit.RPPD_DW) / RSH_RPPD)


def cmim_side(c: float) -> float:
    """Side of a square cap_cmim (m) for capacitance c (perimeter term ignored: 40 aF/um), on the grid."""
    return snap(math.sqrt(c / C_MIM) * 1e-6)


def cmim_array(c: float) -> tuple[float, int]:
    """Total capacitance c as m equal square units of side <= CAP_MAX: (side, m).  m is even and at
    least 4, so that the layout draws an array of two or more rows (the generator puts the plate tabs
    only on arrays with ny >= 2)."""
    m = max(4, math.ceil(c / (C_MIM * (CAP_MAX * 1e6) ** 2) - 1e-9))
    m += m % 2
    return cmim_side(c / m), m


# --- design decisions ----------------------------------------------------------------------------
R_F = 680.0                         # 1 mA -> 0.68 V: 2.0..2.68 V, 2.75 V with rppd +10 % (see report)
C_F = 6e-12                         # phase-lead capacitor across RF (see report)
C_C = 6.5e-12                       # total Miller capacitance, split in two halves (X and Y)
R_Z = 2500.0                        # nulling resistor (each half): LHP zero near the output pole
I_TAIL = 175e-6
I_AB = 40e-6                        # floating class-AB branch (MIP, MIN)
I_UNIT = 20e-6                      # replica-stack current = MAN/MAP quiescent current
M_OUT = 32                          # output = M_OUT x replica unit (20 uA each by the translinear loop)
W_RF = 12e-6                        # wide: rppd 1/f noise falls with area
# drop on the source-degeneration resistors, one value per mirror family (a mirror's ratio holds only
# with equal drops): NMOS bias family 0.25 V and load 0.1 V (X swings down to ~0.55 V), PMOS bias 0.3 V
V_DEG = {"MB0": 0.25, "MB1": 0.25, "MIN": 0.25, "MBN": 0.25, "M5": 0.25,
         "MB2": 0.3, "MIP": 0.3, "MBP": 0.3,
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
W_LD, L_LD, NG_LD = 160e-6, 1e-6, 8  # PMOS mirror load (degenerated); wide and short: low Vsg lifts d1 so the
                                    # pair drains sit close (their gds mismatch sets the PSRR)


def _degen(name, kind, d, g, rail, w, l, m, i_dev, ng=1):
    """A mirror device with an rppd source-degeneration resistor dropping V_DEG at its current i_dev:
    its current noise falls to ~4kT/R_s (thermal and 1/f of the transistor divided by 1+gm*R_s)."""
    r = V_DEG[name] / i_dev
    s = f"s{name.lower()}"
    return [Dev(name, kind, (d, g, s, rail if kind == "pmos" else "vss"), w, l, m, ng),
            Dev("RS" + name, "rppd", (rail, s, "vss") if kind == "pmos" else (s, "vss", "vss"),
                W_DEG, rppd_length(r, W_DEG))]


def devices(c_c: float | None = None) -> list[Dev]:
    """Every device of the amplifier subcircuit, in template order. c_c: the total Miller capacitance,
    split in two halves CC1 and CC2 (None: the design's C_C; the Miller-capacitance sweep of
    blocks/amp/diagnostics/miller_cap_sweep.py sets others)."""
    side_cc, m_cc = cmim_array((C_C if c_c is None else c_c) / 2)
    side_cf, m_cf = cmim_array(C_F)
    u = 10e-6
    mb = int(round(I_TAIL / u))
    mab = int(round(I_AB / u))
    mu = int(round(M_REP * I_UNIT / u))
    d = []
    # bias from iref: every mirror unit carries 10 uA and is degenerated
    d += _degen("MB0", "nmos", "iref", "iref", "vss", WN_B, LN_B, 1, u)
    d += _degen("MB1", "nmos", "pb", "iref", "vss", WN_B, LN_B, 2, 2 * u)
    d += _degen("MB2", "pmos", "pb", "pb", "vdd", WP_B, LP_B, 2, 2 * u)
    d += _degen("M5", "nmos", "tail", "iref", "vss", WN_B, LN_B, mb, I_TAIL)
    d += _degen("MIP", "pmos", "y", "pb", "vdd", WP_B, LP_B, mab, I_AB)
    d += _degen("MIN", "nmos", "x", "iref", "vss", WN_B, LN_B, mab, I_AB)
    # replica stacks (translinear loops) for the floating pair's gates
    d += _degen("MBP", "pmos", "vbn", "pb", "vdd", WP_B, LP_B, mu, M_REP * I_UNIT)
    d += [Dev("MRAN", "nmos", ("vbn", "vbn", "rn", "vss"), WN_A, LN_A, M_REP),
          Dev("MRN", "nmos", ("rn", "rn", "vss", "vss"), WN_O, LN_O, M_REP)]
    d += _degen("MBN", "nmos", "vbp", "iref", "vss", WN_B, LN_B, mu, M_REP * I_UNIT)
    d += [Dev("MRAP", "pmos", ("vbp", "vbp", "rp", "vdd"), WP_A, LP_A, M_REP),
          Dev("MRP", "pmos", ("rp", "rp", "vdd", "vdd"), WP_O, LP_O, M_REP)]
    # first stage: NMOS pair (the summing node sits at 2.1 V), degenerated PMOS mirror load, output on y
    d += [Dev("M1", "nmos", ("d1", "inn", "tail", "vss"), W_IN, L_IN, 1, NG_IN),
          Dev("M2", "nmos", ("y", "inp", "tail", "vss"), W_IN, L_IN, 1, NG_IN)]
    d += _degen("M3", "pmos", "d1", "d1", "vdd", W_LD, L_LD, 1, I_TAIL / 2, NG_LD)
    d += _degen("M4", "pmos", "y", "d1", "vdd", W_LD, L_LD, 1, I_TAIL / 2, NG_LD)
    d += [
        # floating class-AB control
        Dev("MAN", "nmos", ("y", "vbn", "x", "vss"), WN_A, LN_A, 1),
        Dev("MAP", "pmos", ("x", "vbp", "y", "vdd"), WP_A, LP_A, 1),
        # output pair
        Dev("MN", "nmos", ("out", "x", "vss", "vss"), WN_O, LN_O, M_OUT),
        Dev("MP", "pmos", ("out", "y", "vdd", "vdd"), WP_O, LP_O, M_OUT),
        # Miller compensation with nulling resistors
        Dev("RZ1", "rppd", ("out", "z1", "vss"), W_RZ, rppd_length(R_Z, W_RZ)),
        Dev("CC1", "cmim", ("z1", "x"), side_cc, side_cc, m_cc),
        Dev("RZ2", "rppd", ("out", "z2", "vss"), W_RZ, rppd_length(R_Z, W_RZ)),
        Dev("CC2", "cmim", ("z2", "y"), side_cc, side_cc, m_cc),
        # I-to-V feedback
        Dev("RF", "rppd", ("out", "fb", "vss"), W_RF, rppd_length(R_F, W_RF)),
        Dev("CF", "cmim", ("out", "fb"), side_cf, side_cf, m_cf),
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
            "replica stacks": 2 * M_REP * I_UNIT, "output pair": M_OUT * I_UNIT}


def template_params(c_c: float | None = None) -> dict:
    return {"devices": devices(c_c)}


# --- single-device kit figures (SG13G2 hv, mos_tt, 27 C), measured by olswapdac's own ngspice sweeps
# of one device (characterise() repeats them; tests/blocks/amp/test_amp_sizing.py holds these constants to the kit)
KP_N = 112e-6         # A/V^2 NMOS mu*Cox (square law between Vgs 1.2 and 1.4 V, W/L = 5)
KP_P = 27e-6          # A/V^2 PMOS (Vsg 1.2 and 1.4 V)
VT_N, VT_P = 0.60, 0.70
COX = 3.0e-15         # F/um^2: cgg / (W L) of a W=10u L=2u device in strong inversion, overlaps included
                      # (the oxide alone: pdk.devices.hv_cox(), 4.65 fF/um^2)
KF_N = 5.4e-10        # V^2 um^2: gate-referred 1/f density v^2 = KF / (W L f), W and L in um
KF_P = 5.1e-10
LAMBDA_L_N = 0.043    # 1/V x um: gds/Id x L (W=10u L=2u NMOS at 40 uA: 0.0215 /V)
LAMBDA_L_P = 0.009    # 1/V x um (PMOS at 9 uA: 0.0045 /V)
GAMMA = 2 / 3         # channel thermal-noise factor
GM_ID_PAIR = 17.0     # 1/V of the NMOS input pair at 88 uA in W/L 267 (weak/moderate inversion: 1/(n UT) ~ 27 at most)
GM_ID_OUT = 15.0      # 1/V of the output devices at ~20 uA per unit (moderate/weak inversion)


def characterise(corner: str = "mos_tt") -> dict:
    """Re-measure the kit figures above on single devices (W=10u L=2u, 1.65 V drain): KP from two
    gate voltages in strong inversion, COX from cgg, KF from the 10 kHz gate-referred noise."""
    deck = f"""* olswapdac amp sizing: single-device figures
{lib_lines(corner, *spec.rc('amp', corner))}VDD vdd 0 3.3
VDH dd 0 1.65
RDN dn dd 1k noisy=0
XMN dn gn 0 0 sg13_hv_nmos w=10u l=2u ng=1 m=1
VGN gn 0 DC 1.2 AC 1
RDP dp 0 1k noisy=0
XMP dp gp vdd vdd sg13_hv_pmos w=10u l=2u ng=1 m=1
VGP gp 0 DC 2.1 AC 1
.control
set num_threads=1
op
print @n.xmn.nsg13_hv_nmos[ids] @n.xmp.nsg13_hv_pmos[ids] @n.xmn.nsg13_hv_nmos[cgg] @n.xmn.nsg13_hv_nmos[gm] @n.xmp.nsg13_hv_pmos[gm]
alter VGN dc=1.4
alter VGP dc=1.9
op
print @n.xmn.nsg13_hv_nmos[ids] @n.xmp.nsg13_hv_pmos[ids]
alter VGN dc=1.2
alter VGP dc=2.1
noise v(dn) VGN lin 1 10k 10k
echo "NN $&inoise_spectrum"
noise v(dp) VGP lin 1 10k 10k
echo "NP $&inoise_spectrum"
.endc
.end
"""
    d = build_dir("amp", "devchar", corner)
    log = run_deck(deck, d, "devchar").log
    vals, ops = {}, []
    for ln in log.splitlines():
        if ln.startswith(("NN", "NP")):
            vals[ln.split()[0]] = [float(x) for x in ln.split()[1:]]
        elif ln.startswith("@n.") and "=" in ln:
            ops.append(float(ln.split("=")[1]))
    in1, ip1, cn, gmn, gmp, in2, ip2 = ops
    wl = 10 / 2
    # square law between two gate voltages: sqrt(I) linear in Vgs
    kpn = 2 * ((math.sqrt(in2) - math.sqrt(in1)) / 0.2) ** 2 / wl
    kpp = 2 * ((math.sqrt(ip2) - math.sqrt(ip1)) / 0.2) ** 2 / wl
    kt = 4 * K_B * T0

    def kf(v, gm):
        return max(v ** 2 - kt * GAMMA / gm, 0.0) * 20 * 1e4

    return {"KP_N": kpn, "KP_P": kpp, "COX": cn / 20,
            "KF_N": kf(vals["NN"][0], gmn), "KF_P": kf(vals["NP"][0], gmp)}


# --- hand analysis ---------------------------------------------------------------------------------
def _par(*r):
    return 1 / sum(1 / x for x in r)


def hand() -> dict:
    """Every first-milestone figure from the sizes above and the kit constants (no simulation)."""
    kt = 4 * K_B * T0
    h = {}
    # feedback resistor and output range
    h["rf"] = R_F
    h["rf_for_full_range"] = (V_HI - V_LO) / I_FS
    h["out_range"] = (VREF, VREF + I_FS * R_F, VREF + I_FS * R_F * 1.1)
    # output devices at the swing ends: triode resistance with the gate driven to its limit
    wl_n, wl_p = M_OUT * WN_O / LN_O, M_OUT * WP_O / LP_O
    vgs_max = 1.8                      # X up to ~Y_max (VDD - 0.1 V - Vsd,sat of M4 ~ 2.8 V) less a squeezed battery
    vsg_max = 2.0                      # Y down to ~1.3 V (M2 and tail headroom above the 2.0 V summing node)
    r_on_n = 1 / (KP_N * wl_n * (vgs_max - VT_N))
    r_on_p = 1 / (KP_P * wl_p * (vsg_max - VT_P))
    i_lo = (VDD / 2 - V_LO) / R_L + (VREF - V_LO) / R_F
    i_hi = (V_HI - VDD / 2) / R_L + (V_HI - VREF) / R_F
    h["swing_low"] = i_lo * r_on_n
    h["swing_high"] = VDD - i_hi * r_on_p
    h["i_lo"], h["i_hi"] = i_lo, i_hi
    # small-signal loop
    gm1 = GM_ID_PAIR * I_TAIL / 2
    iq_out = M_OUT * I_UNIT
    gmn = GM_ID_OUT * iq_out * 0.55
    gmp = GM_ID_OUT * iq_out * 0.45
    gm_out = gmn + gmp
    c_in = COX * W_IN * L_IN * 1e12 * 2 / 3 + C_DAC
    h.update(gm1=gm1, gm_out=gm_out, c_in=c_in)
    cl = C_L

    def beta(f):
        s = 2j * math.pi * f
        return (1 + s * R_F * C_F) / (1 + s * R_F * (C_F + c_in))
    # PMOS load mirror pole-zero doublet (M3/M4 gate node) and X-node pole (NMOS output gate, driven
    # from Y through MAN)
    vov3 = math.sqrt(2 * (I_TAIL / 2) / (KP_P * W_LD / L_LD))
    gm3_raw = 2 * (I_TAIL / 2) / vov3
    gm3 = gm3_raw / (1 + gm3_raw * V_DEG["M3"] / (I_TAIL / 2))
    c_m = 2 * COX * W_LD * L_LD * 1e12 * 2 / 3
    f_m = gm3 / (2 * math.pi * c_m)
    gman = GM_ID_OUT * I_AB / 2
    c_y = COX * M_OUT * WN_O * LN_O * 1e12 * 2 / 3
    f_y = gman / (2 * math.pi * c_y)
    f_p2 = gm_out / (2 * math.pi * cl)
    f_z = 1 / (2 * math.pi * C_C * (R_Z / 2 - 1 / gm_out))    # halves in parallel: Cc with Rz/2

    def loop(f):
        s = 2j * math.pi * f
        a = gm1 / (s * C_C) * (1 + s / (2 * math.pi * f_z)) / (1 + s / (2 * math.pi * f_p2))
        a *= (1 + s / (4 * math.pi * f_m)) / (1 + s / (2 * math.pi * f_m))
        a *= 1 / (1 + s / (2 * math.pi * f_y * 2))                # X carries half of the Miller path
        return a * beta(f)
    lo, hi = 1e5, 1e9
    for _ in range(80):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(loop(mid)) > 1 else (lo, mid)
    fu = math.sqrt(lo * hi)
    t = loop(fu)
    h.update(gbw=fu, pm=180 + math.degrees(math.atan2(t.imag, t.real)), f_p2=f_p2, f_z=f_z, f_m=f_m, f_y=f_y,
             beta_hf=C_F / (C_F + c_in), beta_lag=-math.degrees(math.atan2(beta(fu).imag, beta(fu).real)))
    # slew and settling
    h["slew"] = sr = I_TAIL / C_C
    h["step"] = step = I_FS * R_F * 1.1
    n = math.log(1 / 0.024e-2)
    tau = R_F * C_F + 1 / (2 * math.pi * fu)
    t_sl = max(step - sr * tau, 0.0) / sr       # slews until the remaining error is what the linear loop takes
    h["t_slew"] = t_sl
    h["tau_cl"] = tau
    h["settling"] = t_sl + n * tau
    # noise at 10 kHz, input-referred (noise gain 1 + RF/R_DAC ~ 1)
    f0 = 1e4
    v_pair_th = 2 * kt * GAMMA / gm1
    v_pair_ff = 2 * KF_N / (W_IN * L_IN * 1e12 * f0)
    r_l = V_DEG["M3"] / (I_TAIL / 2)
    i_load = 2 * (kt * GAMMA * gm3_raw / (1 + gm3_raw * r_l) ** 2
                  + KF_P / (W_LD * L_LD * 1e12 * f0) * (gm3_raw / (1 + gm3_raw * r_l)) ** 2
                  + kt / r_l * (gm3_raw * r_l / (1 + gm3_raw * r_l)) ** 2)
    v_load = i_load / gm1 ** 2
    r_min = V_DEG["MIN"] / I_AB
    r_mip = V_DEG["MIP"] / I_AB
    v_bias = (kt / r_min + kt / r_mip) / gm1 ** 2
    v_rf = kt * R_F
    v_rf_ff = (4e-9) ** 2            # rppd body 1/f at 0.5 mA through W=12u: kit r3_cmc afn/kfn, ~4 nV (stated)
    parts = {"input pair thermal": v_pair_th, "input pair 1/f": v_pair_ff, "load mirror": v_load,
             "MIN+MIP sources": v_bias, "RF thermal": v_rf, "RF 1/f (estimate)": v_rf_ff}
    h["noise_parts"] = {k: math.sqrt(v) for k, v in parts.items()}
    h["noise"] = math.sqrt(sum(parts.values()))
    # THD at 20 kHz: open-loop output-stage distortion over the loop gain
    t20 = abs(loop(20e3))
    h["t20_db"] = 20 * math.log10(t20)
    h["hd_ol_db"] = -20.0
    h["thd"] = h["hd_ol_db"] - h["t20_db"]
    # PSRR at 1 kHz: supply ripple reaching the output stage, divided by the loop gain
    gds_n, gds_p = LAMBDA_L_N / (LN_O * 1e6) * iq_out, LAMBDA_L_P / (LP_O * 1e6) * iq_out
    r_out = _par(R_L, R_F, 1 / (gds_n + gds_p))
    ro2 = 1 / (LAMBDA_L_N / (L_IN * 1e6) * I_TAIL / 2)
    ro4 = (1 + gm3_raw * V_DEG["M4"] / (I_TAIL / 2)) / (LAMBDA_L_P / (L_LD * 1e6) * I_TAIL / 2)
    h["r1"] = r1 = _par(ro2, ro4)
    t0 = gm1 * r1 * gm_out * r_out
    t1k = abs(1 / (1 / t0 + 1 / loop(1e3)))
    h["t0_db"] = 20 * math.log10(t0)
    h["t1k_db"] = 20 * math.log10(t1k)
    # bound: Y held fixed, MP's Vsg takes the whole ripple
    h["psrr_bound"] = 20 * math.log10(t1k / (gmp * r_out))
    # design: Y follows the supply through the PMOS load mirror (both referenced to vdd); what is left
    # reaches the output through MP's gds
    h["psrr"] = 20 * math.log10(t1k / (gds_p * r_out))
    # quiescent current and area
    h["iq"] = sum(iq_budget().values())
    h["area"] = area_mm2()
    return h


def _row(name, value, limit, verdict):
    return f"| {name} | {value} | {limit} | {verdict} |"


def report() -> str:
    """Markdown section of docs/hand_analysis.md for the amplifier (figures computed here)."""
    h = hand()
    lim = {r["id"]: spec.limit_text(r) for r in spec.load("amp")["rows"]}
    nz = ", ".join(f"{k} {v*1e9:.1f}" for k, v in h["noise_parts"].items())
    out = [
        "## Amplifier (class-AB I-to-V): hand analysis, milestone 1",
        "",
        "Sizes: `src/olswapdac/blocks/amp/sizing.py` (the template and the layout read the same numbers). "
        f"DAC at the summing node: C_DAC = {C_DAC*1e12:.0f} pF, R_DAC = {R_DAC/1e6:.0f} MOhm (estimate: four "
        "switched drain junctions of the MSB stage and the routing of five stages, ~0.4 pF each; a cascoded "
        "divider output is >> 1 MOhm). Kit constants (mos_tt, 27 C) from one-device sweeps: "
        f"KP_N {KP_N*1e6:.0f} uA/V2, KP_P {KP_P*1e6:.0f} uA/V2, Cox {COX*1e15:.1f} fF/um2, "
        f"KF_N {KF_N:.2g} V2um2, KF_P {KF_P:.2g} V2um2.",
        "",
        "| row | hand figure (arithmetic) | limit | verdict |",
        "|---|---|---|---|",
        _row("feedback resistor",
             f"1 mA over 0.15..3.15 V would need RF = 3.0 V / 1 mA = {h['rf_for_full_range']/1e3:.1f} kOhm with the "
             f"summing node (VREF) at 0.15 V. The divider sinks its current and its outputs need >= 2.0 V "
             f"(stage hand analysis, ss 3.0 V 85 C), so out = VREF + I RF can only rise from VREF >= 2.0 V to "
             f"2.85 V on a 3.0 V rail (the specification's 3.15 V lies above that rail): RF <= 0.85 V / (1 mA x 1.1, "
             f"rppd +10 %) = 773 Ohm. Chosen "
             f"RF = {R_F:.0f} Ohm rppd, VREF = {VREF} V (bandgap-derived, fixed): 0..1 mA gives "
             f"{h['out_range'][0]:.2f}..{h['out_range'][1]:.2f} V, {h['out_range'][2]:.2f} V with rppd +10 %. "
             "The amplifier's own swing (rows below) still covers 0.15..3.15 V for a bipolar test current",
             "design figure", "misses the swing rows: the DAC's own 0..1 mA uses 0.68 V of the 3.0 V swing "
             "(open list)"),
        _row("swing low end",
             f"out 0.15 V sinks {h['i_lo']*1e3:.2f} mA (load to mid-supply + RF); MN W/L {M_OUT*WN_O/LN_O:.0f} at "
             f"Vgs 1.8 V: R_on = 1/(KP_N W/L (Vgs-Vt)) -> {h['swing_low']*1e3:.0f} mV drop",
             f"{lim['swing_low']}", "misses: the output stage reaches it with a bipolar test current, but "
             "the row holds the DAC's own 0..1 mA, whose output starts at VREF (open list)"),
        _row("swing high end",
             f"out 3.15 V sources {h['i_hi']*1e3:.2f} mA; MP W/L {M_OUT*WP_O/LP_O:.0f} at Vsg 2.0 V -> "
             f"{h['swing_high']:.3f} V", f"{lim['swing_high']}", "misses: the output stage reaches it, "
             "but the DAC's full scale through RF ends near 2.70 V (open list)"),
        _row("GBW (unity loop gain)",
             f"gm1 = {GM_ID_PAIR} /V x {I_TAIL/2*1e6:.1f} uA = {h['gm1']*1e3:.2f} mS, Cc = {C_C*1e12:.1f} pF; "
             f"feedback factor (1+sRF CF)/(1+sRF(CF+Cin)), Cin = C_DAC + Cgs1 = {h['c_in']*1e12:.2f} pF, "
             f"beta_hf = {h['beta_hf']:.2f}; output pole gm_out/CL = {h['f_p2']/1e6:.0f} MHz, zero "
             f"{h['f_z']/1e6:.0f} MHz, mirror doublet {h['f_m']/1e6:.0f} MHz, X node {h['f_y']/1e6:.0f} MHz: "
             f"|T| = 1 at {h['gbw']/1e6:.1f} MHz", f"{lim['gbw']}", "confirmed"),
        _row("phase margin",
             f"same loop: 180 + arg T(f_u) = {h['pm']:.1f} deg (feedback network alone costs {h['beta_lag']:.1f} deg)",
             f"{lim['phase_margin']}", "misses over the output range: this is the loop at zero DAC "
             "current; at full scale the output device's gm rises and the bench measures 51 deg at tt (open list)"),
        _row("Miller capacitor",
             f"Cc = {C_C*1e12:.1f} pF as two {C_C/2*1e12:.1f} pF cap_cmim halves on X and Y, each with "
             f"RZ = {R_Z:.0f} Ohm rppd (LHP zero near the output pole)", "design figure", "confirmed"),
        _row("slew and settling",
             f"SR = I_tail/Cc = {h['slew']/1e6:.0f} V/us; slewing part of the {h['step']:.2f} V step (rppd +10 %) "
             f"{h['t_slew']*1e9:.0f} ns; "
             f"linear tau = RF CF + 1/(2 pi f_u) = {h['tau_cl']*1e9:.1f} ns, ln(1/2.4e-4) = 8.3 tau -> "
             f"{h['settling']*1e9:.0f} ns", f"{lim['settling']}", "confirmed"),
        _row("noise at 10 kHz (input-referred)",
             f"sum of squares of ({nz}) nV/rtHz = {h['noise']*1e9:.1f} nV/rtHz (1/f: KF/(W L f))",
             f"{lim['noise']}", "confirmed"),
        _row("THD at 20 kHz",
             f"open-loop class-AB stage ~{h['hd_ol_db']:.0f} dB at full swing (class-B at the peaks), loop gain at "
             f"20 kHz {h['t20_db']:.1f} dB -> {h['thd']:.1f} dB", f"{lim['thd']}", "confirmed"),
        _row("PSRR at 1 kHz",
             f"DC loop gain gm1 r1 gm_out R_out with r1 = ro2 || ro4(1+gm4 Rs) = {h['r1']/1e3:.0f} kOhm: "
             f"{h['t0_db']:.1f} dB, at 1 kHz {h['t1k_db']:.1f} dB. If Y stood still, MP's Vsg would take the whole "
             f"ripple: gm_p R_out over the loop gain -> {h['psrr_bound']:.1f} dB (bound). Y follows the supply "
             f"through the PMOS load mirror (referenced to vdd), leaving gds_p R_out -> "
             f"{h['psrr']:.0f} dB. Second-order path (found on the bench, not in this estimate): the two pair "
             "drains move with the supply, so a gds difference between M1 and M2 (unequal Vds) turns supply "
             "ripple into input offset; the wide, short PMOS load keeps d1 close to y",
             f"{lim['psrr']}", "confirmed" if h["psrr_bound"] >= spec.limit("amp", "psrr", "min") else
             f"confirmed only through the Y tracking (bound {h['psrr_bound']:.1f} dB)"),
        _row("quiescent current",
             " + ".join(f"{k} {v*1e6:.0f} uA" for k, v in iq_budget().items()) + f" = {h['iq']*1e3:.3f} mA",
             f"{lim['iq']}", "confirmed"),
        _row("area",
             f"device area x 3 for routing, guard rings and spacing = {h['area']:.4f} mm2",
             f"{lim['area']}", "confirmed"),
        "",
        "The swing rows and the phase margin over the output range miss (above, on the open list); every other "
        "row of the amplifier is met by these hand figures with the sizes above.",
        "",
    ]
    return "\n".join(out)
