"""Hand sizing of the 4-way DEM divider stage, as code.

The templates take every size from here (`params()`), the layout flow reads the same numbers, and
`report()` writes the hand-analysis section with figures computed below (nothing typed by hand).
Lengths in um, currents in A, voltages in V.

Device characterisation constants (KIT_*) come from one DC sweep of the kit models
(sg13_hv_nmos 400u/40u, 125 uA, Vds 1.5 V); the mismatch coefficients are read from the kit's
*_mismatch libraries when PDK_ROOT is set, else the values below (same numbers, Dec 2026 kit).
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from olswapdac.flow import spec
from olswapdac.pdk import devices
from olswapdac.tools.files import build_dir
from olswapdac.tools.ngspice import lib_lines, print_values, run_deck

# ---- the block's targets: the datasheet (stage/spec.yaml) is the one place they are written --------
I_FS = spec.typ("stage", "full_scale")          # DAC full scale
I_IN = I_FS / 2               # MSB stage input 4I (the reference current = the MSB: A Monolithic 14-Bit
                              # D/A Converter, section Binary Weighted Current Network, Fig. 5)
N_EL = 4
I_EL = I_IN / N_EL            # 125 uA per element
F_CLK = spec.typ("stage", "clock")               # interchange clock: one phase per clock period
T_ROT = N_EL / F_CLK          # one rotation = 4 phases = 4 us -> ripple fundamental 250 kHz
VDD_MIN, VDD_NOM, VDD_MAX = (float(v) for v in spec.conditions("stage")["supply_V"])
# The voltage the amplifier's summing node holds the outputs at (the bench's load; amp.sizing.VREF, the
# interface test in tests/blocks/stage/test_stage_sizing.py keeps the two equal).
V_LOAD = float(spec.conditions("stage")["bench"]["load_V"])

# ---- kit characterisation (tt 27 C unless noted) ----------------------------------------------
KIT_GM_OVER_I = {"tt": 4.02, "ss85": 3.46, "ff-40": 4.71}   # 1/V at 125 uA, 400/40
KIT_KP_N = 120e-6            # A/V^2, hv nmos, strong inversion, L >= 1 um
KIT_VT_N_BODY = 1.05         # V, hv nmos threshold with ~1.2 V source-bulk (switches, cascodes), ss 85 C
# the switch charge estimate's channel charge per um^2 and volt of overdrive, the overlaps apart (KIT_COV):
# an estimate, below the oxide (pdk.devices.hv_cox(), 4.65 fF/um^2) and the amplifier's measured cgg/area
# (amp.sizing.COX, 3.0 fF/um^2 with overlaps, ~2.65 without)
KIT_COX = 2.3e-15            # F/um^2
KIT_COV = 0.35e-15           # F/um gate-drain overlap
# the sheet value the stage's rppd lengths are drawn with (rppd_l): R/sq of a 2 um wide 5-square rppd
# with its heads (1327 ohm, tt), not the kit's sheet (pdk.devices.RPPD_RSH, 260 ohm/sq), so the stage's
# 40 um wide resistors come out 2 % below their design values, all alike (no ratio moves)
RSH_RPPD = 265.0             # ohm/sq
# The mirror at its own bias (source at V_DEG, bulk at vss, 0.5 mA through 400/10, drains driven), one
# DC characterisation per condition (characterise_mirror() re-measures them; a test holds the two):
KIT_DI_L = {"tt": 4.32e-3, "ss85": 3.75e-3, "ff-40": 4.21e-3}    # 4 x 400/40 over 400/10 at equal Vgs, Vds, - 1
KIT_VGS_DEG = {"tt": 1.236, "ss85": 1.304, "ff-40": 1.173}        # V, 400/10 at 0.5 mA, source at V_DEG (body effect)
KIT_DI_VDS = {"tt": -1.04e-3, "ss85": -1.72e-3, "ff-40": -0.87e-3}  # 4 x 400/40 at V_D_EL against at the diode's Vds, - 1
KIT_R_REL = {"tt": 0.981, "ss85": 1.091, "ff-40": 0.874}          # rppd body resistance over its design value (RSH_RPPD)
V_D_EL = {"tt": 1.25, "ss85": 1.17, "ff-40": 1.29}   # V, element drains as the cascode bias holds them (bench v_d0)
CMIM = 1.506e-15             # F/um^2 of the filter's 25 um cells as simulated (64 cells -> 60.3 pF): the kit's
                             # area term (pdk.devices.CMIM_CAREA, 1.5 fF/um^2) and 0.4 % more

def rppd_rzspec() -> float:
    """The rppd end resistance coefficient (ohm*um, per end: rz = rzspec / w), the kit's."""
    return devices.RPPD_RZSPEC * 1e6


def kit_mismatch() -> dict:
    """delvto/factuo (V*um, 1*um) of the hv MOS and rppd smm_rsh (% * um), read from the kit."""
    out = {f"{dev}_{p}": devices.kit_param("sg13g2_moshv_mismatch.lib", "", f"sg13g2_hv_{dev}_{p}_mm")
           for dev in ("nmos", "pmos") for p in ("delvto", "factuo")}
    out["rppd_smm_rsh"] = devices.kit_param("resistors_mod_mismatch.lib", ".subckt rppd", "smm_rsh")
    missing = [k for k, v in out.items() if v is None]
    if missing:
        raise ValueError(f"the kit's mismatch libraries do not state {missing}")
    return out


# ---- sizes ------------------------------------------------------------------------------------
def rppd_l(r_ohm: float, w_um: float) -> float:
    """Length of an unbent rppd of width w for resistance r (sheet only; contacts are ~ohms)."""
    return round(r_ohm / RSH_RPPD * w_um, 2)


V_DEG = 0.5                                # degeneration drop; buys (1+gmR) against MOS mismatch
R_DEG = V_DEG / I_EL                       # 4 kohm
EL = dict(w=400.0, l=40.0, ng=10)          # unit element, W/L = 10 like the characterised device
EL_R = dict(w=40.0, l=rppd_l(R_DEG, 40.0))  # degeneration resistor, big area for matching
REF = dict(w=400.0, l=10.0, ng=10)         # 4I diode: 4x W/L in 1/4 area (its mismatch is common)
REF_R = dict(w=40.0, l=rppd_l(R_DEG / 4, 40.0))
CAS = dict(w=100.0, l=1.0, ng=4)           # per-element cascode: isolates the element from its slot
SW = dict(w=5.0, l=0.45, ng=1)             # switch: NMOS, gate driven 0..VDD
I_BIAS = 10e-6                             # cascode bias branch
BIAS_CAS = dict(w=8.0, l=1.0, ng=1)        # replica of CAS at I_BIAS/I_EL density
BIAS_DIO = dict(w=2.0, l=4.0, ng=1)        # sets the element drain ~1.15 V
BIAS_R = dict(w=1.0, l=rppd_l(1.0 / I_BIAS, 1.0))   # ~1 V across at 3.3 V
V_FILT = 0.4                               # DC drop the ripple filter may take (headroom)
R_F1 = V_FILT / I_EL                       # 3.2 kohm for an I output; the 2I output takes two in parallel
RF = dict(w=10.0, l=rppd_l(R_F1 / 2, 10.0))  # the ladder has two halves R1 = R2 = R_F/2
CF_UNIT = dict(w=25.0, l=25.0)             # one cap_cmim cell
CF_M1 = 16                                 # per ladder capacitor of an I output (~15 pF); 2I output twice
LOGIC_N = dict(w=1.0, l=0.45)
LOGIC_P = dict(w=2.5, l=0.4)
DRV_N = dict(w=4.0, l=0.45)
DRV_P = dict(w=10.0, l=0.4)
SKEW_P = dict(w=1.0, l=1.0)                # weak pull-up: the switch gate falls late (make before break)
SKEW_N = dict(w=2.0, l=0.45)


def cf_value(m: int = CF_M1) -> float:
    return m * CF_UNIT["w"] * CF_UNIT["l"] * CMIM


@dataclass(frozen=True)
class SizeSet:
    """One divider stage's sizes: what the netlist and the layout generator draw. Stages 1..5 are
    size sets, not copies; name is the instance's cell name (its subcircuits are <name>_<part>)."""
    name: str
    el: dict
    el_r: dict
    ref: dict
    ref_r: dict
    cas: dict
    sw: dict
    bias_cas: dict
    bias_dio: dict
    bias_r: dict
    rf: dict
    cf_unit: dict
    cf_m1: int
    logic_n: dict
    logic_p: dict
    drv_n: dict
    drv_p: dict
    skew_p: dict
    skew_n: dict


def msb() -> SizeSet:
    """The MSB stage (4I = 0.5 mA): the sizes above (read when called, so that a test's change of one
    reaches the netlist and the decks)."""
    return SizeSet("stage", EL, EL_R, REF, REF_R, CAS, SW, BIAS_CAS, BIAS_DIO, BIAS_R, RF, CF_UNIT, CF_M1,
                   LOGIC_N, LOGIC_P, DRV_N, DRV_P, SKEW_P, SKEW_N)


def params(sizes: SizeSet | None = None) -> dict:
    """Everything the templates need, from a size set (default: the MSB stage's)."""
    s = sizes or msb()
    el = [dict(s.el) for _ in range(N_EL)]
    m1 = s.cf_m1
    cf_m = {"o2": (2 * m1, 2 * m1), "o1a": (m1, m1), "o1b": (m1, m1)}
    return dict(cell=s.name, el=el, el_r=s.el_r, ref=s.ref, ref_r=s.ref_r, cas=s.cas,
                sw=s.sw, bias_cas=s.bias_cas, bias_dio=s.bias_dio, bias_r=s.bias_r, rf=s.rf, cf_unit=s.cf_unit,
                cf_m=cf_m, logic_n=s.logic_n, logic_p=s.logic_p, drv_n=s.drv_n, drv_p=s.drv_p, skew_p=s.skew_p,
                skew_n=s.skew_n)


# ---- analysis ---------------------------------------------------------------------------------
def _mm_terms(corner: str = "tt", mos: dict = EL, res: dict = EL_R) -> dict:
    """Relative sigma of one degenerated device's current, by source (Pelgrom on the kit coefficients):
    the element by default; the reference diode with mos=REF, res=REF_R (same current density and the
    same I*R, so the same gm/I and gmR)."""
    k = kit_mismatch()
    a_mos = mos["w"] * mos["l"]
    a_r = res["w"] * res["l"]
    gm_i = KIT_GM_OVER_I[corner]
    gmr = gm_i * I_EL * R_DEG
    s_vt = k["nmos_delvto"] / math.sqrt(a_mos)
    s_beta = k["nmos_factuo"] / math.sqrt(a_mos)
    s_r = k["rppd_smm_rsh"] / 100 / math.sqrt(a_r)
    return dict(gmr=gmr, s_vt=s_vt, s_beta=s_beta, s_r=s_r,
                vt=gm_i * s_vt / (1 + gmr), beta=s_beta / (1 + gmr), r=s_r * gmr / (1 + gmr))


def _sigma(t: dict) -> float:
    return math.sqrt(t["vt"] ** 2 + t["beta"] ** 2 + t["r"] ** 2)


def element_sigma(corner: str = "tt") -> float:
    """Relative sigma of one element current (local mismatch), for the behavioural model."""
    return _sigma(_mm_terms(corner))


def transfer_error(corner: str = "tt") -> dict:
    """The stage's current transfer, sum of the outputs over the input - 1 (what rotation does not touch):
    the mirror's gain, reference diode 400/10 + R/4 against four elements 400/40 + R.

    Systematic, each term divided by (1 + gmR) where it acts on the device and times gmR/(1 + gmR)
    where it acts on the degeneration:
      L:   at equal Vgs and Vds four 400/40 carry KIT_DI_L more than one 400/10 (short/narrow-channel
           terms and the ratio of their effective lengths: W/L alone does not ratio them)
      Vds: the elements sit at V_D_EL - V_DEG, the diode at its Vgs (KIT_DI_VDS, characterised between the two)
      R:   each rppd end adds rzspec/w; R/4 has the same ends as R, so the reference's R is relatively
           larger by 2 rz (1/R_ref - 1/R_el): it takes less current, the elements more
    Random: the reference against the sum of the four elements, sqrt(sigma_ref^2 + sigma_el^2 / 4)."""
    r_deg = R_DEG * KIT_R_REL[corner]
    gmr = KIT_GM_OVER_I[corner] * I_EL * r_deg
    f_dev, f_res = 1 / (1 + gmr), gmr / (1 + gmr)
    t_l = KIT_DI_L[corner] * f_dev
    t_vds = KIT_DI_VDS[corner] * f_dev
    rz = 2 * rppd_rzspec() / EL_R["w"]            # both ends, ohm (REF_R has the same width)
    t_r = rz * (1 / (r_deg / N_EL) - 1 / r_deg) * f_res
    s_el = element_sigma(corner)
    s_ref = _sigma(_mm_terms(corner, REF, REF_R))
    return dict(l=t_l, vds=t_vds, r=t_r, systematic=t_l + t_vds + t_r, sigma=math.hypot(s_ref, s_el / 2),
                sigma_ref=s_ref, sigma_el=s_el, gmr=gmr)


COND_OF = {"tt": ("mos_tt", 27.0), "ss85": ("mos_ss", 85.0), "ff-40": ("mos_ff", -40.0)}


def characterise_mirror(key: str = "tt") -> dict:
    """Re-measure KIT_DI_L, KIT_DI_VDS, KIT_VGS_DEG and KIT_R_REL on the kit at one condition (COND_OF):
    the 400/10 diode at I_IN with its source held at V_DEG (bulk at vss); four 400/40 at its gate voltage
    with their drains driven at the diode's voltage and at V_D_EL; one degeneration rppd R/4 at I_IN (ideal
    sources: a characterisation bench, not the stage)."""
    corner, temp = COND_OF[key]
    deck = f"""* olswapdac stage sizing: the mirror's systematic terms
{lib_lines(corner, *spec.rc('stage', corner))}.temp {temp:g}
Vs s 0 {V_DEG:g}
Iin 0 g DC {I_IN:g}
XMREF g g s 0 sg13_hv_nmos w={REF['w']}u l={REF['l']}u ng={REF['ng']}
Ed d 0 g 0 1
Vd dd d 0
XME dd g s 0 sg13_hv_nmos w={EL['w']}u l={EL['l']}u ng={EL['ng']} m={N_EL}
Vd2 d2 0 {V_D_EL[key]:g}
XME2 d2 g s 0 sg13_hv_nmos w={EL['w']}u l={EL['l']}u ng={EL['ng']} m={N_EL}
Ir 0 r DC {I_IN:g}
XRREF r 0 0 rppd w={REF_R['w']}u l={REF_R['l']}u b=0
.control
set num_threads=1
op
print v(g) v(r) i(vd) i(vd2)
.endc
.end
"""
    val = print_values(run_deck(deck, build_dir("stage", "mirrorchar", key), "mirror").log,
                       ["v(g)", "v(r)", "i(vd)", "i(vd2)"])
    i1, i2 = -val["i(vd)"], -val["i(vd2)"]          # into the drains of the four elements
    r_body = val["v(r)"] / I_IN - 2 * rppd_rzspec() / REF_R["w"]
    return dict(di_l=i1 / I_IN - 1, di_vds=i2 / i1 - 1, vgs_deg=val["v(g)"] - V_DEG,
                r_rel=r_body / (R_DEG / N_EL))


T_SKEW = 0.6e-9       # driver design: a gate rises ~0.6 ns before the other falls (make before break)
C_NODE_PER_UM = 1.25e-15   # F per um of device width at a drain/source (junction + overlap), hv devices


def ripple_distribution(n: int = 4000, seed: int = 1) -> dict:
    """Mismatch ripple p-p of each output over n Gaussian draws of the four element currents.

    The ladder's time constants (~24 ns) are far below a phase (1 us): the staircase passes whole,
    so the p-p is the range of the per-phase levels (o1: one element, o2: two adjacent elements).
    """
    rng = np.random.default_rng(seed)
    d = rng.normal(0, element_sigma() * I_EL, (n, N_EL))
    d -= d.mean(axis=1, keepdims=True)                   # the four share 4I
    lv1 = np.stack([d[:, (0 - p) % 4] for p in range(4)], 1)
    lv2 = np.stack([d[:, (0 - p) % 4] + d[:, (1 - p) % 4] for p in range(4)], 1)
    return {"o1": np.ptp(lv1, axis=1), "o2": np.ptp(lv2, axis=1)}


def ladder_taus() -> tuple[float, float]:
    """Ladder time constants R1*C1, R2*C2 of an I output (the 2I output: R/2 and 2C, the same)."""
    r = R_F1 / 2
    return r * cf_value(CF_M1), r * cf_value(CF_M1)


def tau_filter(out: str = "o1") -> float:
    """First-order equivalent of the ladder for the behavioural model: I_out/I_in =
    1/(1 + s(C1(R1+R2) + C2 R2) + s^2 R1 R2 C1 C2); the s term is its time constant (same for every output)."""
    r = R_F1 / 2
    c = cf_value(CF_M1)
    return c * 2 * r + c * r


def glitch_pp() -> dict:
    """Interchange glitch at the output: a charge dipole (switch turning on, another off, T_SKEW apart)
    into C1; what leaks through R1 during the skew reaches C2: peak = Q*T_SKEW/(tau1*tau2), p-p ~2x.
    The 2I output sees two such dipoles per interchange."""
    q = SW["w"] * SW["l"] * KIT_COX * (VDD_NOM - 1.7 - KIT_VT_N_BODY + 0.3) + SW["w"] * KIT_COV * VDD_NOM
    t1, t2 = ladder_taus()
    pk = q * T_SKEW / (t1 * t2)
    return dict(q=q, t1=t1, t2=t2, o1=2 * pk, o2=4 * pk)


def ripple_3sigma() -> float:
    """The ripple this design holds at the 3-sigma point (99.87 %) of element mismatch, plus the glitch,
    rounded up to 10 nA."""
    rd = ripple_distribution()
    g = glitch_pp()
    v = max(float(np.quantile(rd["o1"], 0.9987)) + g["o1"], float(np.quantile(rd["o2"], 0.9987)) + g["o2"])
    return math.ceil(v / 10e-9) * 10e-9


def area_mm2() -> dict:
    a = {}
    a["mirror quad (4 elements: MOS + rppd)"] = N_EL * (EL["w"] * EL["l"] + EL_R["w"] * EL_R["l"])
    a["reference diode + rppd"] = REF["w"] * REF["l"] + REF_R["w"] * REF_R["l"]
    a["cascodes + switches"] = N_EL * CAS["w"] * CAS["l"] + 16 * SW["w"] * SW["l"]
    a["filter capacitors (%d cells)" % (8 * CF_M1)] = 8 * CF_M1 * CF_UNIT["w"] * CF_UNIT["l"]
    a["filter resistors + bias"] = 8 * RF["w"] * RF["l"] + BIAS_R["w"] * BIAS_R["l"]
    a["ring counter + drivers (~60 devices)"] = 60 * 10.0
    tot = sum(a.values())
    out = {k: v * 1e-6 for k, v in a.items()}
    out["active total"] = tot * 1e-6
    out["with 1.5x layout overhead (spacing, guard rings, dummies, routing)"] = 1.5 * tot * 1e-6
    return out


def headroom(corner: str = "ss85", vdd: float = VDD_MIN) -> list[tuple[str, float]]:
    """Voltage stack from ground to the output at the slow corner (V)."""
    vov_el = 2 / KIT_GM_OVER_I[corner]
    v_el_d_min = V_DEG + vov_el + 0.1
    vov_cas = math.sqrt(2 * I_EL / (KIT_KP_N * CAS["w"] / CAS["l"]))
    v_cas_d_min = v_el_d_min + vov_cas + 0.1
    r_on = 1 / (KIT_KP_N * SW["w"] / SW["l"] * (vdd - v_cas_d_min - KIT_VT_N_BODY))
    v_slot = v_cas_d_min + I_EL * r_on
    v_out_min = v_slot + V_FILT
    return [("degeneration drop I*R", V_DEG), ("element Vov (2/(gm/I))", vov_el),
            ("element drain minimum (+0.1 margin)", v_el_d_min), ("cascode Vov", vov_cas),
            ("cascode drain minimum (+0.1 margin)", v_cas_d_min), ("switch on-resistance (ohm)", r_on),
            ("slot node", v_slot), ("filter drop I*R_F", V_FILT), ("output minimum", v_out_min),
            ("output held at (V_LOAD)", V_LOAD), ("margin", V_LOAD - v_out_min),
            ("cascode gate ~ drain_min + Vt + Vov", v_el_d_min + KIT_VT_N_BODY + vov_cas),
            ("supply", vdd)]


def switch_errors(vdd: float = VDD_NOM) -> dict:
    """Channel charge and clock feedthrough per interchange, as a fraction of the element charge per phase."""
    v_s = 1.6
    q_ch = SW["w"] * SW["l"] * KIT_COX * (vdd - v_s - KIT_VT_N_BODY + 0.3)
    q_ft = SW["w"] * KIT_COV * vdd
    q_phase = I_EL / F_CLK
    # Make-before-break: each element always sees one on switch, so the element current is not
    # interrupted; the channel charge a switch takes at turn-on it returns at turn-off; what stays
    # is its split imbalance between slot and element side (~10 %) times the mismatch of the 16
    # switches (~5 %, W/L and Vt), and rotation spreads the rest over every slot.
    imbalance, sw_mm = 0.1, 0.05
    per = dict(q_channel=q_ch, q_feedthrough=q_ft, q_phase=q_phase,
               worst_no_cancel=q_ch / q_phase, residual=q_ch * imbalance * sw_mm / q_phase,
               feedthrough_dc=0.0)
    return per


def rout_error() -> dict:
    """Errors rotation does not remove: each element sees every slot, so a slot-voltage dependence is
    common to all elements in that slot. (1) element current vs slot voltage through R_out; (2) the
    element-side node (cascode drain + 4 switches) recharges from slot V_s-1 to V_s at every arrival:
    C_node * dV * f_clk into that slot."""
    k = kit_mismatch()
    s_rf = k["rppd_smm_rsh"] / 100 / math.sqrt(RF["w"] * RF["l"])
    s_vt_sw = k["nmos_delvto"] / math.sqrt(SW["w"] * SW["l"])
    r_on = 1 / (KIT_KP_N * SW["w"] / SW["l"] * (VDD_NOM - 1.7 - KIT_VT_N_BODY))
    dv_r = 3 * s_rf * V_FILT                       # slot voltages differ by R_F mismatch
    dv_on = 3 * (s_vt_sw / (VDD_NOM - 1.7 - KIT_VT_N_BODY)) * r_on * I_EL   # switch R_on mismatch
    dv = math.hypot(dv_r, dv_on)
    gds_el = 0.02 * I_EL           # ~2 %/V at L=40 (long channel)
    gm_cas = 2 * I_EL / math.sqrt(2 * I_EL / (KIT_KP_N * CAS["w"] / CAS["l"]))
    gds_cas = 0.15 * I_EL          # short cascode L=1u: ~15 %/V
    r_el = (1 + KIT_GM_OVER_I["tt"] * I_EL * R_DEG) / gds_el
    r_out = r_el * (gm_cas / gds_cas)
    c_node = C_NODE_PER_UM * (CAS["w"] + 4 * SW["w"])
    err_c = c_node * dv * F_CLK / I_EL
    return dict(dv=dv, dv_r=dv_r, dv_on=dv_on, r_on=r_on, r_out=r_out, err=dv / r_out / I_EL, s_rf=s_rf,
                c_node=c_node, err_c=err_c)


def timing_residual() -> dict:
    """Ratio error = (dt/t) x (dI/I): ring counter asymmetry times element mismatch."""
    # Each phase lasts T + d_fall - d_rise of its flip-flop and driver; the four paths are alike, the
    # difference comes from load (FF0 drives the NOR4 feedback) and device mismatch of the small logic.
    dt = 0.3e-9 + 0.3e-9
    s = element_sigma()
    return dict(dt=dt, dt_rel=dt * F_CLK, el=4 * s, err=dt * F_CLK * 4 * s * 0.75)


def report() -> str:
    k = kit_mismatch()
    t = _mm_terms()
    s = element_sigma()
    L = ["## Divider stage (MSB, 4I = 0.5 mA): hand analysis", "",
         "Computed by `olswapdac.blocks.stage.sizing` (kit mismatch coefficients read from the model libraries: "
         f"hv nmos delvto {k['nmos_delvto']*1e3:.1f} mV*um, factuo {k['nmos_factuo']*100:.2f} %*um; "
         f"rppd smm_rsh {k['rppd_smm_rsh']:.2f} %*um). Element current I = {I_EL*1e6:.0f} uA, clock 1 MHz, "
         "rotation 4 us.", "",
         "| # | item | figures (computed) | verdict |", "|---|---|---|---|"]

    def row(i, item, fig, verdict):
        L.append(f"| {i} | {item} | {fig} | {verdict} |")

    am = area_mm2()
    row(1, "mirror quad: element %gu/%gu + rppd %gu x %gu (R = %.0f ohm, I*R = %.2f V)"
        % (EL["w"], EL["l"], EL_R["w"], EL_R["l"], R_DEG, V_DEG),
        "gmR = %.2f; sigma(I)/I terms: Vt %.2e (A_Vt/sqrt(WL) x gm/I / (1+gmR)), beta %.2e, R %.2e "
        "(x gmR/(1+gmR)) -> sigma(I)/I = %.2e (%.1f nA); area %.3f mm2"
        % (t["gmr"], t["vt"], t["beta"], t["r"], s, s * I_EL * 1e9, am["mirror quad (4 elements: MOS + rppd)"]),
        "confirmed: static ratio error ~%.1e (only reported); rotation removes it. At ss 85 C sigma = %.2e, "
        "at ff -40 C %.2e (gm/I higher: more ripple at the cold fast corner)"
        % (s * math.sqrt(0.75), element_sigma("ss85"), element_sigma("ff-40")))
    hr = headroom()
    hd = dict(hr)
    row(2, "headroom at 3.0 V, ss, 85 C, output held at %.2f V" % V_LOAD,
        "; ".join(f"{n} {v:.2f}" for n, v in hr),
        ("confirmed: margin %.2f V if the next stage/amplifier holds the outputs at >= %.2f V"
         % (hd["margin"], hd["output minimum"])) if hd["margin"] > 0 else "misses: no margin")
    ro = rout_error()
    se = switch_errors()
    row(3, "switch %gu/%gu NMOS under the per-element cascode, make-before-break"
        % (SW["w"], SW["l"]),
        "R_on %.0f ohm (ss, 3.0 V), drop %.0f mV, outside the element current; Q_ch %.1f fC, Q_ft %.1f fC vs "
        "%.0f pC per phase: %.1e if nothing cancelled; turn-on/turn-off cancel, residual (10 %% split x 5 %% "
        "switch mismatch) %.1e; feedthrough is capacitive (zero average)"
        % (hd["switch on-resistance (ohm)"], hd["switch on-resistance (ohm)"] * I_EL * 1e3,
           se["q_channel"] * 1e15, se["q_feedthrough"] * 1e15, se["q_phase"] * 1e12, se["worst_no_cancel"],
           se["residual"]),
        "confirmed: %.1e << 3e-5" % se["residual"])
    row(4, "slot-voltage dependence (rotation does NOT remove it)",
        "slot voltages differ by dV = %.2f mV (3 sigma: R_F mismatch %.2f mV, switch R_on mismatch %.2f mV); "
        "(a) R_out of element + cascode %.2g ohm -> dV/(R_out I) = %.1e; (b) element-side node %.0f fF "
        "recharged at each arrival: C dV f / I = %.1e"
        % (ro["dv"] * 1e3, ro["dv_r"] * 1e3, ro["dv_on"] * 1e3, ro["r_out"], ro["err"], ro["c_node"] * 1e15,
           ro["err_c"]),
        "confirmed: %.1e < 3e-5; the 2I output gets R_F/2 so all slots sit at the same nominal voltage; "
        "(b) dominates the rotated error" % (ro["err"] + ro["err_c"]))
    tr = timing_residual()
    row(5, "ring-counter timing asymmetry x element mismatch",
        "dt %.2f ns of 1 us (%.1e) x (4 sigma element %.1e) x 3/4 = %.1e"
        % (tr["dt"] * 1e9, tr["dt_rel"], tr["el"], tr["err"]),
        "confirmed: %.1e << 3e-5 (A Monolithic 14-Bit D/A Converter, section Basic Divider Scheme: 1 %% x 0.1 %% = 1e-5)" % tr["err"])
    budget = se["residual"] + ro["err"] + ro["err_c"] + tr["err"]
    row(6, "rotated ratio error, sum of 3..5 (worst case, linear)", "%.1e" % budget,
        "confirmed: limit %g kept" % spec.limit("stage", "ratio_error_rotated") if budget < spec.limit(
            "stage", "ratio_error_rotated") else "misses: budget exceeded")
    rd = ripple_distribution()
    g = glitch_pp()
    t1, t2 = ladder_taus()
    w = 2 * math.pi / T_ROT
    row(7, "ripple from element mismatch (staircase, fundamental 250 kHz)",
        "worst-output p-p (o2 = two adjacent elements) median %.0f nA, 99 %% %.0f nA, 99.87 %% %.0f nA"
        % (np.median(np.maximum(rd["o1"], rd["o2"])) * 1e9,
           np.quantile(np.maximum(rd["o1"], rd["o2"]), 0.99) * 1e9,
           np.quantile(np.maximum(rd["o1"], rd["o2"]), 0.9987) * 1e9),
        "confirmed as the dominant ripple: set by matching (row 1); the filter cannot reach 250 kHz on chip (row 9)")
    row(8, "ripple filter: ladder slot-R1-x-R2-out, R1 = R2 = %.1f kohm, C1 = C2 = %.1f pF per I output "
        "(2I: R/2, 2C); DC drop %.1f V" % (R_F1 / 2e3, cf_value() * 1e12, V_FILT),
        "tau1 = tau2 = %.0f ns; |H(250 kHz)| = %.3f; interchange dipole Q = %.1f fC, skew %.1f ns -> glitch "
        "p-p %.0f nA (o1), %.0f nA (o2); without the ladder (one RC, same C) %.0f nA"
        % (t1 * 1e9, 1 / math.hypot(1, w * (t1 + t2)), g["q"] * 1e15, T_SKEW * 1e9, g["o1"] * 1e9,
           g["o2"] * 1e9, 2 * g["q"] / (R_F1 * 2 * cf_value()) * 1e9),
        "confirmed: at 1 MHz the filter's job is the interchange glitch")
    rip_lim = spec.limit("stage", "ripple_msb")
    need = float(np.quantile(np.maximum(rd["o1"], rd["o2"]), 0.9987)) / rip_lim
    tau_n = math.sqrt(max(need ** 2 - 1, 0)) / w
    c_n = tau_n / R_F1
    row(9, "first-order RC that would hold %.0f nA at 99.87 %%" % (rip_lim * 1e9),
        "attenuation %.2f at 250 kHz -> tau %.2f us -> C %.0f pF per I output at 3.2 kohm (%.0f pF for the "
        "stage), %.2f mm2 at 1.5 fF/um2; a larger R costs I*R of headroom (0.4 V already); a current-mode pole "
        "gm/C at the cascode source needs C = gm/(2 pi f) ~ %.0f nF; matching instead: sigma x %.2f needs "
        "mirror area x %.1f = %.2f mm2"
        % (need, tau_n * 1e6, c_n * 1e12, 4 * c_n * 1e12, 4 * c_n / CMIM * 1e-6, 1.6e-3 / (2 * math.pi * 25e3) * 1e9,
           1 / need, need ** 2, need ** 2 * am["mirror quad (4 elements: MOS + rppd)"]),
        "misses: neither fits 0.4 mm2 with the rest of the stage, so this design has the ladder of row 8 only")
    r3 = ripple_3sigma()
    row(10, "MSB ripple against the limit of %.0f nA" % (rip_lim * 1e9),
        "3-sigma (99.87 %%) mismatch p-p + glitch p-p, rounded up to 10 nA = %.0f nA: %.1f x the limit; the "
        "filter would need %.2f of attenuation at 250 kHz, the ladder gives %.3f"
        % (r3 * 1e9, r3 / rip_lim, rip_lim / r3, 1 / math.hypot(1, w * (t1 + t2))),
        "misses by %.0f nA: a 250 kHz ripple is not filtered by this design's ladder (rows 7-9); every "
        "measured miss is on docs/open_figures.yaml until a filter that filters the mismatch ripple is built"
        % ((r3 - rip_lim) * 1e9))
    big = "with 1.5x layout overhead (spacing, guard rings, dummies, routing)"
    row(11, "area", "; ".join(f"{k2} {v:.3f} mm2" for k2, v in am.items()),
        ("confirmed: %.3f mm2 <= %g mm2" % (am[big], spec.limit("stage", "area"))) if am[big] <= spec.limit(
            "stage", "area") else "misses: exceeds %g mm2" % spec.limit("stage", "area"))
    te = transfer_error()
    tel = spec.limit("stage", "transfer_error")
    row(12, "stage current transfer (milestone 2): sum of outputs / input - 1, the mirror's gain",
        "tt: systematic %+.2e = L (4 x 400/40 vs 400/10 at equal bias: %+.2e of device current / (1+gmR)) %+.2e, "
        "Vds (element drains at %.2f V, diode Vds %.2f V: %+.2e of device current) %+.2e, rppd ends (2 x %.2f ohm "
        "on R/4 and on R) %+.2e; random (reference vs the sum of four) sigma %.1e; step at the major carry e x "
        "8192 = %.0f LSB; ss 3.0 V 85 C %+.2e, ff 3.6 V -40 C %+.2e"
        % (te["systematic"], KIT_DI_L["tt"], te["l"], V_D_EL["tt"], KIT_VGS_DEG["tt"], KIT_DI_VDS["tt"],
           te["vds"], rppd_rzspec() / EL_R["w"], te["r"], te["sigma"], te["systematic"] * 8192,
           transfer_error("ss85")["systematic"], transfer_error("ff-40")["systematic"]),
        "misses: a row derived by the project from the INL row, limit abs(e) <= %.0e (0.1 LSB at the carry); "
        "this mirror misses it %.0fx (open list); rotation does not touch it" % (tel, abs(te["systematic"]) / tel))
    L += ["", "The hard point is the ripple. The original filtered with external capacitors at a 2.5 kHz interchange "
          "(A Monolithic 14-Bit D/A Converter, section Filtering and Switching). "
          "At 1 MHz the fundamental is 250 kHz and no on-chip first-order filter reaches it (row 9): the area "
          "goes into the mirror quad, whose matching sets the 250 kHz ripple, and a two-capacitor ladder "
          "(no more area than one capacitor) removes the interchange glitch. The ratio error after rotation is "
          "dominated by what rotation cannot remove: slot voltage differences seen by the element-side node "
          "(row 4)."]
    return "\n".join(L) + "\n"
