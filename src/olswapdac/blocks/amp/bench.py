"""`olswapdac amp bench loopgain|settle|fft|psrr|noise|swing|all`: the amplifier's transistor benches.

Ideal elements (supply, reference, reference current, DAC current, load return, loop probes and the
ideal stand-in of the fft/noise floors) live only here in the bench decks, never inside the
amplifier subcircuit. The DAC is represented at the summing node by its current sink with the
estimated output capacitance and resistance (sizing.C_DAC, sizing.R_DAC).
Every figure is printed against its datasheet row (its limit, the specification's figure).
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable

import numpy as np

from olswapdac.blocks.amp import layout, sizing
from olswapdac.blocks.amp.block import BENCHES
from olswapdac.blocks.amp.netlist import subckt
from olswapdac.blocks.stage import bench as sb
from olswapdac.flow import extraction, open_figures, spec
from olswapdac.flow.extraction import EXTRACTED_OPTIONS
from olswapdac.tools import spice
from olswapdac.tools.errors import ToolError
from olswapdac.tools.files import build_dir
from olswapdac.tools.ngspice import WaveformError, lib_lines, parallel_map, read_run, run_deck

K_B = 1.380649e-23
_READ = spec.conditions("amp")["bench"]        # where the benches read their figures: the datasheet's
SETTLE_TOL = float(_READ["settle_band"])       # of the full-scale output step
F_SIG = float(_READ["thd_f_Hz"])               # fft bench tone
F_PSRR = float(_READ["psrr_f_Hz"])
F_NOISE = float(_READ["noise_f_Hz"])


@dataclass(frozen=True)
class Cond:
    corner: str = "mos_tt"
    temp: float = 27.0
    vdd: float = 3.3
    # transistor | va (Verilog-A model) | ideal (bench floor only) | extracted (layout R+C) | a view of
    # EXTRA_VIEWS (va; the Miller-capacitance sweep's design variants)
    model: str = "transistor"
    res: str | None = None         # a cross pair's R/C sections (None: the datasheet's pairing with the corner)
    cap: str | None = None

    @property
    def rc(self) -> str:
        """'paired', or a cross pair's 'res_x/cap_y'."""
        return spec.rc_tag("amp", self.corner, self.res, self.cap)

    @property
    def tag(self) -> str:
        t = f"{self.corner}_{self.vdd:g}V_{self.temp:g}C"
        if self.rc != "paired":
            t += "_" + self.rc.replace("/", "_")
        if self.model != "transistor":
            t += f"_{self.model}"
        return t

    def text(self) -> str:
        s = f"{self.corner} {self.vdd:g} V {self.temp:g} C" + (f" {self.rc}" if self.rc != "paired" else "")
        return s + (f" [{self.model}]" if self.model != "transistor" else "")

    @property
    def view(self) -> str:
        """The datasheet view of this model: schematic (transistor), extracted (layout R+C); the
        Verilog-A model, the bench's ideal stand-in and the views EXTRA_VIEWS adds are no datasheet
        view ("va", "ideal", ...): no open-list entry names them."""
        return {"transistor": "schematic", "extracted": "extracted"}.get(self.model, self.model)

    def cond(self) -> dict:
        """The condition as data, as every Check carries it (what docs/open_figures.yaml matches)."""
        return dict(corner=self.corner, vdd=self.vdd, temp=self.temp, view=self.view, rc=self.rc)


def _spec_cond(d: dict) -> Cond:
    return Cond(str(d["corner"]), float(d["temp"]), float(d["vdd"]), res=d.get("res"), cap=d.get("cap"))


# the datasheet's conditions (amp/spec.yaml): typical, the two extremes, the loop-gain conditions
TYPICAL = _spec_cond(spec.conditions("amp")["typical"])
EXTREMES = tuple(_spec_cond(d) for d in spec.conditions("amp")["extremes"])
LOOPGAIN_CONDS = tuple(_spec_cond(d) for d in spec.conditions("amp")["loopgain_conditions"])
SKEWED = tuple(_spec_cond(d) for d in spec.conditions("amp")["skewed"])
LOOPGAIN_CROSS = tuple(_spec_cond(d) for d in spec.conditions("amp")["loopgain_cross"])
# points of the output range for the loop gain: DAC current sunk from the summing node (A)
LOOP_CURRENTS = tuple(float(k) * sizing.I_FS for k in spec.conditions("amp")["loopgain_fs_fractions"])


def ma(i: float) -> str:
    return f"{i * 1e3:g} mA"


# Views of the amplifier beyond the bench's own (transistor, extracted, ideal): model name -> (the DUT
# lines of a Cond, the OSDI files its deck loads). The Verilog-A model adds "va" when imported
# (verilog_a_model.py): it fits its parameters with this bench's transistor view, so the bench does not
# import it. The Miller-capacitance sweep (diagnostics/miller_cap_sweep.py) adds one view per design
# variant it runs (the transistor circuit built with another Miller capacitance).
EXTRA_VIEWS: dict[str, tuple[Callable[["Cond"], str], Callable[[], tuple]]] = {}


def extracted_lines() -> str:
    """The amplifier's extracted subcircuit (amp_classab, pins checked against the schematic's) and the
    deck option it needs, for the benches' extracted view (Cond(model="extracted"))."""
    sch = subckt(cdl=True)
    net = extraction.extracted_netlist("amp", layout.build)
    text = net.read_text()
    if spice.subckt_pins(text, layout.CELL) != spice.subckt_pins(sch, layout.CELL):
        raise ToolError(f"extracted amp pins {spice.subckt_pins(text, layout.CELL)} differ from the schematic's ({net})")
    return EXTRACTED_OPTIONS + text


def dut_lines(c: Cond) -> str:
    """The amplifier between the bench nets inn fb inp out vdd 0 iref."""
    if c.model == "transistor":
        return subckt() + "XAMP inn fb inp out vdd 0 iref amp_classab\n"
    if c.model == "extracted":
        return extracted_lines() + "XAMP inn fb inp out vdd 0 iref amp_classab\n"
    if c.model in EXTRA_VIEWS:
        return EXTRA_VIEWS[c.model][0](c)
    if c.model == "ideal":
        # bench floor: ideal op-amp, ideal feedback resistor and capacitor (never part of the block)
        return (f"EAMP out 0 inp inn 1e7\nRFI out fb {sizing.R_F:g} noisy=0\nCFI out fb {sizing.C_F:g}\n"
                "RIREF iref 0 1k noisy=0\n")
    raise ValueError(c.model)


# The amplifier's operating point starts in gmin stepping (noopiter): the plain Newton solve from all
# nodes at 0 V never converges on this circuit (it ran out of its itl1 iterations at every condition
# tried) and on its way drove the bias mirrors' source nodes past the rppd model's vmax (9.9e9 V: the
# r3_cmc default, the kit's card sets none), 78 OSDI warnings at mos_ff 3.6 V -40 C. ngspice's gmin
# stepping restarts from 0 V whatever the plain solve left, so the operating point is the same. A DC
# sweep's first point still starts with a plain solve (noopiter does not reach it): tools.ngspice's
# allow-list names that warning.
OP_OPTIONS = ".option noopiter\n"


def header(c: Cond, idac: str = "DC 0", vdd_ac: str = "", link: bool = True, reltol: float = 1e-4) -> str:
    """Supply, reference (mid-supply), DAC (current sink with its output C and R), load to mid-supply."""
    vmid = c.vdd / 2
    lib = lib_lines(c.corner, *spec.rc("amp", c.corner, c.res, c.cap)) if c.model != "ideal" else ""
    noisy = " noisy=0" if c.model == "ideal" else ""
    return f"""* olswapdac amp bench {c.text()}
{lib}.temp {c.temp:g}
.option reltol={reltol:g} abstol=1e-13 vntol=1e-7
{OP_OPTIONS}VDD vdd 0 DC {c.vdd:g} {vdd_ac}
IREF vdd iref DC {sizing.I_REF:g}
VREF inp 0 DC {sizing.VREF:g} AC 0
VMID mid 0 DC {vmid:g}
IDAC fb 0 {idac}
CDAC fb 0 {sizing.C_DAC:g}
RDAC fb 0 {sizing.R_DAC:g}{noisy}
RL out mid {sizing.R_L:g}{noisy}
CL out 0 {sizing.C_L:g}
{'VSUM fb inn DC 0' if link else ''}
{dut_lines(c)}"""


def one_thread(deck: str) -> str:
    """ngspice otherwise starts a second device-evaluation thread per run, which spins against the
    other runs of a parallel map (toolchain notes: oversubscription slowed runs a hundredfold)."""
    return deck.replace(".control\n", ".control\nset num_threads=1\n", 1)


def _run(deck: str, c: Cond, name: str) -> Path:
    d = build_dir("amp", name, c.tag)
    deck = one_thread(deck)
    extra = ()
    if c.model in EXTRA_VIEWS:
        extra = tuple(str(p) for p in EXTRA_VIEWS[c.model][1]())
    run_deck(deck, d, name, extra_osdi=extra)
    return d


def _cross(x, y, level, rising=False):
    """First x where y crosses level (log-x interpolation), NaN if never."""
    for i in range(1, len(y)):
        if (y[i - 1] - level) * (y[i] - level) <= 0 and y[i - 1] != y[i]:
            t = (level - y[i - 1]) / (y[i] - y[i - 1])
            return float(10 ** (math.log10(x[i - 1]) + t * (math.log10(x[i]) - math.log10(x[i - 1]))))
    return float("nan")


def loop_figures(f, T) -> dict:
    mag = 20 * np.log10(np.abs(T))
    ph = np.degrees(np.unwrap(np.angle(T)))
    ph -= 360 * round(ph[0] / 360)
    fu = _cross(f, mag, 0.0)
    pm = float(np.interp(math.log10(fu), np.log10(f), ph)) + 180 if fu == fu else float("nan")
    if fu != fu and np.all(np.isfinite(mag)):
        # no unity crossing in the sweep: GBW is the sweep's end as a bound (|T| < 1 throughout: at most
        # f[0], which fails its row; > 1 throughout: at least f[-1]); PM stays NaN, which the check refuses
        fu = float(f[0] if mag[0] < 0 else f[-1])
    f180 = _cross(f, ph, -180.0)
    gm = -float(np.interp(math.log10(f180), np.log10(f), mag)) if f180 == f180 else float("inf")
    return {"gbw": fu, "pm": pm, "gm": gm, "f180": f180, "dc_db": float(mag[0])}


# ---------------------------------------------------------------------------------------- loop gain
def double_injection(vx1, ix1, vx2, ix2):
    """Loop gain from the two injections of Tian's method, solved explicitly.

    Probe: VI from fb (+) to inn (-), II into inn. Model of the broken loop: the gate side is an
    impedance Zg (v_inn = Zg * i_g, i_g = i(VI) + II), the feedback side a source -A*v_inn behind Zy
    (v_fb = -A*v_inn - Zy*i(VI)). Run 1 (VI=1, II=0) and run 2 (VI=0, II=1) give Zg from run 1 and
    A, Zy from the two equations; the loop gain is T = A * Zg / (Zg + Zy). Exact for a linear loop,
    with no assumption on the impedance levels on either side of the break."""
    zg = vx1 / ix1
    # A*vx + Zy*ix = -(v_fb):  run 1 v_fb = vx1 + 1, run 2 v_fb = vx2
    det = vx1 * ix2 - vx2 * ix1
    a = (-(vx1 + 1) * ix2 + vx2 * ix1) / det
    zy = (-vx1 * vx2 + vx2 * (vx1 + 1)) / det
    return a * zg / (zg + zy)


def loopgain(c: Cond, plot: bool = True, idac: float = 0.0) -> dict:
    """Loop broken at the summing node between the input gate (inn) and the feedback/DAC node (fb),
    with the DAC sinking idac from fb (out = VREF + idac RF: a point of the output range).
    Tian's method (two AC runs, voltage and current injection; DC point untouched) gives T; the
    open-loop AC (1 GH from fb to inn keeps the DC point, 1 F injects AC at the gate) cross-checks it."""
    at = "" if idac == 0 else f"_{idac * 1e3:g}mA"
    d = _run(deck_tian(c, idac), c, "loopgain" + at)
    r1 = read_run(d, "loopgain" + at, "tian1.txt", ["vr", "vi", "ir", "ii"])
    r2 = read_run(d, "loopgain" + at, "tian2.txt", ["vr", "vi", "ir", "ii"])
    if not np.array_equal(r1["x"], r2["x"]):
        raise WaveformError(f"{d}: the two Tian runs have different frequencies")
    f = r1["x"]
    vx1, ix1 = r1["vr"] + 1j * r1["vi"], r1["ir"] + 1j * r1["ii"]
    vx2, ix2 = r2["vr"] + 1j * r2["vi"], r2["ir"] + 1j * r2["ii"]
    T = double_injection(vx1, ix1, vx2, ix2)
    # the gate's own admittance (from run 1: Yg = ix1/vx1) at 1 MHz, as a capacitance put back on the
    # feedback side of the open-loop break, so that both methods load the feedback network alike
    k1 = int(np.argmin(np.abs(f - 1e6)))
    cg = float(np.imag(ix1[k1] / vx1[k1]) / (2 * np.pi * f[k1]))
    d2 = _run(deck_openloop(c, idac, cg), c, "openloop" + at)
    o = read_run(d2, "openloop" + at, "ol.txt", ["fr", "fi", "nr", "ni"])
    Tol = -(o["fr"] + 1j * o["fi"]) / (o["nr"] + 1j * o["ni"])
    res = loop_figures(f, T)
    olf = loop_figures(o["x"], Tol)
    res.update({"gbw_ol": olf["gbw"], "pm_ol": olf["pm"], "c_gate": cg, "idac": idac, "f": f, "T": T, "Tol": Tol})
    if plot:
        _plot_bode(c, f, T, o["x"], Tol, res, at)
    return res


def deck_tian(c: Cond, idac: float) -> str:
    """Tian's two AC runs (voltage, then current injection at the break), the DAC sinking idac."""
    return header(c, idac=f"DC {idac:g}", link=False) + f"""VI fb inn DC 0 AC 1
II 0 inn DC 0 AC 0
.control
ac dec 40 100 2g
wrdata tian1.txt real(v(inn)) imag(v(inn)) real(i(vi)) imag(i(vi))
alter @vi[acmag]=0
alter @ii[acmag]=1
ac dec 40 100 2g
wrdata tian2.txt real(v(inn)) imag(v(inn)) real(i(vi)) imag(i(vi))
.endc
.end
"""


def deck_openloop(c: Cond, idac: float, cg: float) -> str:
    """Open-loop AC: 1 GH from fb to inn keeps the DC point, 1 F injects at the gate; cg, the gate's
    capacitance from Tian's run 1, loads the feedback side."""
    return header(c, idac=f"DC {idac:g}", link=False) + f"""LBRK fb inn 1G
CGATE fb 0 {max(cg, 0.0):g}
CINJ inn src 1
VSRC src 0 DC 0 AC 1
.control
ac dec 40 100 2g
wrdata ol.txt real(v(fb)) imag(v(fb)) real(v(inn)) imag(v(inn))
.endc
.end
"""


def loop_worst(points: dict) -> dict:
    """The loop figures over the output range: {DAC current: loopgain result} -> the lowest GBW and
    the lowest phase margin, each with the current where it occurs (a NaN counts as the worst)."""
    def worst(key):
        return min(points, key=lambda i: (points[i][key] == points[i][key], points[i][key]))
    ig, ip = worst("gbw"), worst("pm")
    return {"gbw": points[ig]["gbw"], "gbw_at": ig, "pm": points[ip]["pm"], "pm_at": ip, "points": points}


def loopgain_range(c: Cond, plot: bool = False, currents=None) -> dict:
    """loopgain() at every point of the output range (LOOP_CURRENTS), and the worst of each figure."""
    return loop_worst({i: loopgain(c, plot, i) for i in (currents or LOOP_CURRENTS)})


def loop_checks(c: Cond, points: dict) -> list[spec.Check]:
    """The gbw and phase_margin rows from the loop gain at the points of the output range: each row
    is the worst point, printed with the current where it occurs and the other points beside it."""
    w = loop_worst(points)

    def others(key, scale, at):
        return ", ".join(f"{ma(i)}: {points[i][key] * scale:.1f}" for i in points if i != at)
    pg, pp = points[w["gbw_at"]], points[w["pm_at"]]
    gbw_txt = (f"{c.text()}: lowest at {ma(w['gbw_at'])} ({others('gbw', 1e-6, w['gbw_at'])} MHz;"
               f" open-loop AC there {pg['gbw_ol'] / 1e6:.1f} MHz)")
    pm_txt = (f"{c.text()}: lowest at {ma(w['pm_at'])} ({others('pm', 1, w['pm_at'])} deg;"
              f" open-loop AC there {pp['pm_ol']:.1f} deg; GM {pp['gm']:.1f} dB)")
    return [spec.check("amp", "gbw", w["gbw"], gbw_txt, cond=c.cond()),
            spec.check("amp", "phase_margin", w["pm"], pm_txt, cond=c.cond())]


def _plot_bode(c, f, T, fo, Tol, r, at=""):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    a1.semilogx(f, 20 * np.log10(abs(T)), label="Tian")
    a1.semilogx(fo, 20 * np.log10(abs(Tol)), "--", label="open-loop AC")
    a1.axhline(0, color="k", lw=0.5)
    a1.set_ylabel("|T| / dB")
    a1.legend()
    a1.set_title(f"loop gain {c.text()} {ma(r['idac'])}: GBW {r['gbw']/1e6:.1f} MHz, PM {r['pm']:.1f} deg")
    ph = np.degrees(np.unwrap(np.angle(T)))
    ph -= 360 * round(ph[0] / 360)
    pho = np.degrees(np.unwrap(np.angle(Tol)))
    pho -= 360 * round(pho[0] / 360)
    a2.semilogx(f, ph)
    a2.semilogx(fo, pho, "--")
    a2.axhline(-180, color="k", lw=0.5)
    a2.set_ylabel("phase / deg")
    a2.set_xlabel("f / Hz")
    fig.tight_layout()
    fig.savefig(build_dir("amp") / f"bode_{c.tag}{at}.png", dpi=80)
    plt.close(fig)


# ------------------------------------------------------------------------------------------- settle
SETTLE_T = (0.2e-6, 2.2e-6, 4.2e-6)     # step up, step down, end of the settling bench


def deck_settle(c: Cond, tstep: float = 0.5e-9, reltol: float = 1e-4) -> str:
    """Full-scale current step 0 -> I_FS at SETTLE_T[0] and back at SETTLE_T[1] (1 ns edges)."""
    t1, t2, tend = SETTLE_T
    return header(c, idac=f"PULSE(0 {sizing.I_FS:g} {t1:g} 1n 1n {t2 - t1 - 1e-9:g} 1)", reltol=reltol) + f"""
.control
tran {tstep:g} {tend:g} 0 {tstep:g}
linearize v(out)
wrdata settle.txt v(out)
.endc
.end
"""


def _window(t: np.ndarray, a: float, b: float, what: str, dt: float, closed: bool = True) -> np.ndarray:
    """The samples of [a, b] (of (a, b) if not closed); a WaveformError unless they reach both ends to
    within one sample step dt."""
    m = (t >= a) & (t <= b) if closed else (t > a) & (t < b)
    if not m.any():
        raise WaveformError(f"settling bench: no samples in {what} ({a * 1e6:g} .. {b * 1e6:g} us)")
    tw = t[m]
    if tw[0] > a + dt * (1 + 1e-6) or tw[-1] < b - dt * (1 + 1e-6):
        raise WaveformError(f"settling bench: {what} ({a * 1e6:g} .. {b * 1e6:g} us) holds samples only from"
                            f" {tw[0] * 1e6:g} to {tw[-1] * 1e6:g} us")
    return m


def _level(t, v, a, b, what, dt) -> float:
    x = float(np.mean(v[_window(t, a, b, what, dt, closed=False)]))
    if not math.isfinite(x):
        raise WaveformError(f"settling bench: {what} is not a number")
    return x


def settle_reading(t: np.ndarray, v: np.ndarray, dt: float) -> dict:
    """The settling bench's reading of its waveform (t, v sampled every dt): the levels before the rise,
    before the fall and at the end (means over 0.09 us windows), the band (SETTLE_TOL of the rising step),
    and for each step the time from its edge to the last sample outside the band around its final
    value (inf when that sample lies in the last 0.2 us of the step's window: never settled there).
    A step is read only if the waveform holds it: a WaveformError when the samples are not every dt, when a
    window has no samples or does not reach its ends, when a level, the band or a sample is not a number,
    when the step is of no size, or when no sample of a step's window lies outside its band (no step seen;
    an output that rings through the window reads inf, as it should)."""
    t1, t2, tend = SETTLE_T
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if not (len(t) == len(v) and np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise WaveformError("settling bench: the waveform holds values that are not numbers")
    if len(t) < 2 or np.max(np.abs(np.diff(t) - dt)) > 1e-4 * dt:
        raise WaveformError(f"settling bench: the waveform is not sampled every {dt:g} s"
                            " (rows missing or out of order)")
    v0 = _level(t, v, t1 - 0.1e-6, t1 - 0.01e-6, "the level before the rising step", dt)
    v1 = _level(t, v, t2 - 0.1e-6, t2 - 0.01e-6, "the level before the falling step", dt)
    v2 = _level(t, v, tend - 0.1e-6, tend + dt, "the level at the end", dt)
    step = abs(v1 - v0)
    tol = SETTLE_TOL * step
    if not (math.isfinite(tol) and step > 1e-9 * max(abs(v0), abs(v1), 1.0)):   # not above rounding
        raise WaveformError(f"settling bench: band {tol!r} V from a step of {step!r} V: no step to read")
    edges = ((t1, t2 - 0.1e-6, v1), (t2, tend - 0.1e-6, v2))
    times = []
    for (ts, te, vf), what in zip(edges, ("the rising step", "the falling step")):
        m = _window(t, ts, te, what, dt)
        tw, vw = t[m], v[m]
        out = np.nonzero(np.abs(vw - vf) > tol)[0]
        if not len(out):        # a step starts outside its band: a window wholly inside it holds no step
            raise WaveformError(f"settling bench: {what} is not in the waveform (every sample of its window"
                                f" within {tol * 1e3:.3g} mV of {vf:.4f} V)")
        last = tw[out[-1]]
        times.append(float("inf") if last > te - 0.2e-6 else float(last - ts))
    return {"settling": max(times), "t_rise": times[0], "t_fall": times[1], "step": step, "tol": tol,
            "t": t, "v": v, "edges": edges}


def settle(c: Cond, plot: bool = True, tstep: float = 0.5e-9, reltol: float = 1e-4) -> dict:
    """Full-scale current step 0 -> 1 mA at 0.2 us and back at 2.2 us (1 ns edges); settling time =
    last time the output is outside +-0.024 % of the full-scale output step around its final value.
    tstep (also the maximum internal step) and reltol are the defaults of the bench; the cross-checks
    (diagnostics/cross_checks.py steps) rerun it finer and tighter (docs/amp.md)."""
    t1, t2, tend = SETTLE_T
    name = "settle" if (tstep, reltol) == (0.5e-9, 1e-4) else f"settle_{tstep:g}_{reltol:g}"
    d = _run(deck_settle(c, tstep, reltol), c, name)
    r = read_run(d, name, "settle.txt", ["out"])
    res = settle_reading(r["x"], r["out"], tstep)
    t, v, v1, step = res["t"], res["v"], res["edges"][0][2], res["step"]
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 5))
        a1.plot(t * 1e6, v)
        a1.set_ylabel("out / V")
        a1.set_title(f"full-scale step {c.text()}: settling {res['settling']*1e9:.0f} ns")
        m = (t >= t1 - 0.05e-6) & (t <= t1 + 1.2e-6)
        a2.plot((t[m] - t1) * 1e9, (v[m] - v1) / step * 100)
        a2.axhline(SETTLE_TOL * 100, color="r", lw=0.5)
        a2.axhline(-SETTLE_TOL * 100, color="r", lw=0.5)
        a2.set_ylim(-0.2, 0.2)
        a2.set_xlabel("t after rising step / ns")
        a2.set_ylabel("error / % of step")
        fig.tight_layout()
        fig.savefig(build_dir("amp") / f"step_{c.tag}.png", dpi=80)
        plt.close(fig)
    return res


# ---------------------------------------------------------------------------------------------- fft
def deck_fft(c: Cond, cycles: int = 11, npts: int = 2048) -> str:
    """Full-scale sine current (0..I_FS) at F_SIG: one settling period, then `cycles` periods sampled
    with npts points."""
    per = 1 / F_SIG
    tstart = per
    tend = tstart + cycles * per
    fs = npts / (cycles * per)
    return header(c, idac=f"DC {sizing.I_FS/2:g} SIN({sizing.I_FS/2:g} {sizing.I_FS/2:g} {F_SIG:g})") + f"""
.control
tran {1/fs:g} {tend:g} {tstart:g} {per/2000:g}
linearize v(out)
wrdata fft.txt v(out)
.endc
.end
"""


def fft(c: Cond, plot: bool = True, cycles: int = 11, npts: int = 2048) -> dict:
    """Full-scale 20 kHz sine current (0..1 mA); one settling period, then `cycles` periods sampled
    coherently with npts points (cycles and npts coprime), Blackman-Harris window; THD from
    harmonics 2..6."""
    fs = npts / (cycles / F_SIG)
    d = _run(deck_fft(c, cycles, npts), c, "fft")
    r = read_run(d, "fft", "fft.txt", ["out"])
    v = r["out"][:npts]          # the reader holds the file to the npts + 1 rows of the linearized deck
    w = _blackman_harris(npts)
    s = np.fft.rfft((v - v.mean()) * w)
    p = np.abs(s) ** 2
    k0 = cycles
    band = 3

    def power(k):
        return float(p[max(k - band, 1):k + band + 1].sum())

    p1 = power(k0)
    harm = [power(h * k0) for h in range(2, 7) if h * k0 + band < len(p)]
    thd = 10 * math.log10(sum(harm) / p1)
    res = {"thd": thd, "harm_db": [10 * math.log10(x / p1) for x in harm], "spec": p / p1,
           "f": np.arange(len(p)) * fs / npts, "v": v, "cycles": cycles}
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, a = plt.subplots(figsize=(6, 3.5))
        a.plot(res["f"] / 1e3, 10 * np.log10(res["spec"] + 1e-30))
        a.set_xlim(0, 8 * F_SIG / 1e3)
        a.set_ylim(-160, 5)
        a.set_xlabel("f / kHz")
        a.set_ylabel("dBc")
        a.set_title(f"20 kHz full scale {c.text()}: THD {thd:.1f} dB")
        fig.tight_layout()
        fig.savefig(build_dir("amp") / f"spectrum_{c.tag}.png", dpi=80)
        plt.close(fig)
    return res


def _blackman_harris(n):
    k = np.arange(n)
    a = (0.35875, 0.48829, 0.14128, 0.01168)
    x = 2 * np.pi * k / n
    return a[0] - a[1] * np.cos(x) + a[2] * np.cos(2 * x) - a[3] * np.cos(3 * x)


# --------------------------------------------------------------------------------------------- psrr
def deck_psrr(c: Cond) -> str:
    """AC on the supply at mid-scale input current, 10 Hz .. 100 MHz."""
    return header(c, idac=f"DC {sizing.I_FS/2:g}", vdd_ac="AC 1") + """
.control
ac dec 20 10 100meg
wrdata psrr.txt real(v(out)) imag(v(out))
.endc
.end
"""


def psrr(c: Cond, f0: float = F_PSRR) -> dict:
    """Supply to output at mid-scale input current (0.5 mA): PSRR = -20 log |v(out)/v(vdd)| at f0."""
    d = _run(deck_psrr(c), c, "psrr")
    r = read_run(d, "psrr", "psrr.txt", ["re", "im"])
    h = np.abs(r["re"] + 1j * r["im"])
    g = float(np.interp(math.log10(f0), np.log10(r["x"]), h))
    return {"psrr": -20 * math.log10(g), "f": r["x"], "h": h}


def deck_psrr_dc(c: Cond, dv: float = 0.05) -> str:
    """DC sweep of the supply by +-dv around its value at mid-scale current."""
    return header(c, idac=f"DC {sizing.I_FS/2:g}") + f"""
.control
dc VDD {c.vdd - dv:g} {c.vdd + dv:g} {dv / 10:g}
wrdata psrrdc.txt v(out)
.endc
.end
"""


def psrr_dc(c: Cond, dv: float = 0.05) -> dict:
    """Second method for PSRR: DC sweep of the supply by +-dv around its value at mid-scale current;
    the chord slope d(out)/d(vdd) is the low-frequency supply gain (AC is flat to 1 kHz)."""
    d = _run(deck_psrr_dc(c, dv), c, "psrr_dc")
    r = read_run(d, "psrr_dc", "psrrdc.txt", ["out"])
    g = float((r["out"][-1] - r["out"][0]) / (r["x"][-1] - r["x"][0]))
    return {"psrr_dc": -20 * math.log10(abs(g)), "slope": g}


def thd_lsq(v: np.ndarray, cycles: int, nh: int = 6) -> float:
    """Second reading of THD from the fft bench's own samples: least-squares fit of DC and harmonics
    1..nh at their exact (coherent) frequencies, no window; THD from the fitted amplitudes 2..nh."""
    n = len(v)
    ph = 2 * np.pi * cycles * np.arange(n) / n
    cols = [np.ones(n)] + [f(h * ph) for h in range(1, nh + 1) for f in (np.cos, np.sin)]
    a = np.linalg.lstsq(np.column_stack(cols), v, rcond=None)[0]
    amp = np.hypot(a[1::2], a[2::2])
    return 10 * math.log10(float(np.sum(amp[1:] ** 2)) / float(amp[0] ** 2))


def settle_tail_fit(res: dict) -> dict:
    """Second reading of settling from the same waveform: in each direction, take the error's
    envelope (largest |error| from each time on), fit an exponential to it (log linear in t) from the
    last time it is above 4x the band to the last time it is above 1/4 of the band, and read where
    the fitted exponential crosses the band. Returns the readings and the fitted time constants."""
    t, v, tol = res["t"], res["v"], res["tol"]
    out = {}
    for key, (ts, te, vf) in zip(("rise", "fall"), res["edges"]):
        m = (t >= ts) & (t <= te)
        tt = t[m] - ts
        env = np.maximum.accumulate(np.abs(v[m] - vf)[::-1])[::-1]
        k0 = int(np.count_nonzero(env > 4 * tol))
        k1 = int(np.count_nonzero(env > tol / 4))
        if k1 - k0 < 5:
            out[key], out["tau_" + key] = float("nan"), float("nan")
            continue
        slope, icpt = np.polyfit(tt[k0:k1], np.log(env[k0:k1]), 1)
        out[key] = float((math.log(tol) - icpt) / slope)
        out["tau_" + key] = float(-1 / slope)
    out["settling"] = max(out["rise"], out["fall"])
    return out


def slew_single_pole(res: dict, gbw: float) -> dict:
    """Hand estimate from measured quantities (docs/amp.md slew and settling row): slew rate as the
    waveform's steepest slope in each direction; linear settling single-pole with
    tau = RF CF + 1/(2 pi GBW) over ln(1/0.024 %) time constants; the slewing part is the step less
    the linear range SR tau, at SR."""
    t, v, step = res["t"], res["v"], res["step"]
    dvdt = np.gradient(v, t)
    tau = sizing.R_F * sizing.C_F + 1 / (2 * math.pi * gbw)
    lin = math.log(1 / SETTLE_TOL) * tau
    o = {"tau": tau}
    for key, (ts, _te, _vf) in zip(("rise", "fall"), res["edges"]):
        m = (t >= ts) & (t <= ts + 0.3e-6)
        sr = float(np.max(np.abs(dvdt[m])))
        o["sr_" + key] = sr
        o[key] = max(step - sr * tau, 0.0) / sr + lin
    o["settling"] = max(o["rise"], o["fall"])
    return o


# -------------------------------------------------------------------------------------------- noise
def deck_noise(c: Cond) -> str:
    """Noise analysis at mid-scale current, output v(out), input VREF, 10 Hz .. 100 MHz."""
    return header(c, idac=f"DC {sizing.I_FS/2:g}") + """
.control
noise v(out) VREF dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""


def noise(c: Cond, f0: float = F_NOISE, plot: bool = True) -> dict:
    """Output noise at `out` and input-referred noise (referred to the reference input inp, i.e. the
    amplifier's equivalent input voltage noise including RF and the DAC's R) at f0, mid-scale current."""
    d = _run(deck_noise(c), c, "noise")
    r = read_run(d, "noise", "noise.txt", ["on", "inn"])
    for k in ("on", "inn"):
        if not np.all(r[k] > 0):
            raise WaveformError(f"{d / 'noise.txt'}: {k} holds a density that is not positive "
                                f"(least {r[k].min():.3g} V/rtHz): no noise reading")
    lf = np.log10(r["x"])
    vin = float(10 ** np.interp(math.log10(f0), lf, np.log10(r["inn"])))
    von = float(10 ** np.interp(math.log10(f0), lf, np.log10(r["on"])))
    res = {"noise": vin, "out_noise": von, "f": r["x"], "in": r["inn"], "on": r["on"]}
    if plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, a = plt.subplots(figsize=(6, 3.5))
        a.loglog(r["x"], r["inn"] * 1e9, label="input-referred")
        a.loglog(r["x"], r["on"] * 1e9, label="output")
        a.axvline(f0, color="k", lw=0.5)
        a.set_xlabel("f / Hz")
        a.set_ylabel("nV/rtHz")
        a.legend()
        a.set_title(f"noise {c.text()}: {vin*1e9:.1f} nV/rtHz at 10 kHz (in)")
        fig.tight_layout()
        fig.savefig(build_dir("amp") / f"noise_{c.tag}.png", dpi=80)
        plt.close(fig)
    return res


def noise_selfcheck(temp: float = 27.0, r: float = 10e3) -> dict:
    """The noise bench's arithmetic against 4kTR: an ideal resistor, same wrdata/readback path."""
    deck = f"""* noise bench check
.temp {temp:g}
V1 a 0 DC 0 AC 1
R1 a n {r:g}
R2 n 0 1e15 noisy=0
.control
noise v(n) V1 dec 5 1k 100k
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
"""
    d = build_dir("amp", "noise_check", f"{temp:g}C")
    run_deck(one_thread(deck), d, "noise")
    x = read_run(d, "noise", "noise.txt", ["on", "inn"])
    sim = float(np.median(x["on"]))
    ana = math.sqrt(4 * K_B * (temp + 273.15) * r)
    return {"sim": sim, "analytic": ana, "rel": sim / ana - 1}


# -------------------------------------------------------------------------------------------- swing
def deck_swing(c: Cond) -> str:
    """Operating point (Iq), DC sweep of the DAC current 0..I_FS, bipolar sweep +-5 mA."""
    return header(c) + f"""
.control
op
print i(VDD)
wrdata iq.txt i(VDD)
dc IDAC 0 {sizing.I_FS:g} {sizing.I_FS / 100:g}
wrdata dacrange.txt v(out)
dc IDAC -5m 5m 10u
wrdata swing.txt v(out) v(out)-v(inn)
.endc
.end
"""


def swing(c: Cond) -> dict:
    """Output range with the DAC's own current: DC sweep of the DAC current sunk from the summing node
    over 0..I_FS (code 0 to full scale, the direction the divider sinks; out = VREF + I RF rises) into
    2 kOhm to mid-supply || 20 pF; the swing rows are the outputs at code 0 and at full scale.
    Besides (report only, the output stage's capability, not the rows): a bipolar sweep over +-5 mA,
    the output range where the incremental transimpedance stays within 1 % of its value at zero
    current. And the quiescent supply current (no DAC current)."""
    d = _run(deck_swing(c), c, "swing")
    iq = -float(read_run(d, "swing", "iq.txt", ["i"])["i"][0])
    dr = read_run(d, "swing", "dacrange.txt", ["out"])
    v_code0 = float(np.interp(0.0, dr["x"], dr["out"]))
    v_fs = float(np.interp(sizing.I_FS, dr["x"], dr["out"]))
    r = read_run(d, "swing", "swing.txt", ["out", "vrf"])
    i, v = r["x"], r["out"]
    g = np.gradient(v, i)
    g0 = float(np.interp(0.0, i, g))
    ok = np.abs(g / g0 - 1) <= 0.01
    k0 = int(np.argmin(np.abs(i)))
    lo = hi = k0
    while lo > 0 and ok[lo - 1]:
        lo -= 1
    while hi < len(i) - 1 and ok[hi + 1]:
        hi += 1
    return {"swing_low": min(v_code0, v_fs), "swing_high": max(v_code0, v_fs), "v_code0": v_code0, "v_fs": v_fs,
            "iq": iq, "rt": g0, "cap_low": float(min(v[lo], v[hi])), "cap_high": float(max(v[lo], v[hi])),
            "cap_i": (float(i[lo]), float(i[hi])), "i_dac": dr["x"], "v_dac": dr["out"],
            "i": i, "v": v, "vrf": r["vrf"]}


def swing_capability_line(c: Cond, r: dict) -> str:
    return (f"report output-stage capability (bipolar +-5 mA sweep, not a datasheet row; {c.text()}): "
            f"incremental transimpedance within 1 % of {r['rt']:.1f} Ohm from {r['cap_low']:.3f} V to "
            f"{r['cap_high']:.3f} V (input {r['cap_i'][0] * 1e3:+.2f} .. {r['cap_i'][1] * 1e3:+.2f} mA)")


# ------------------------------------------------------------------------------------ offset (MC)
def _offset_one(args) -> float:
    seed, c = args
    deck = subckt() + f"""* offset sample seed {seed}
{lib_lines(c.corner, *spec.rc("amp", c.corner, c.res, c.cap), mismatch=True)}.temp {c.temp:g}
.option seed={seed}
{OP_OPTIONS}VDD vdd 0 DC {c.vdd:g}
IREF vdd iref DC {sizing.I_REF:g}
VREF inp 0 DC {sizing.VREF:g}
VMID mid 0 DC {c.vdd/2:g}
RL out mid {sizing.R_L:g}
VSUM fb inn DC 0
XAMP inn fb inp out vdd 0 iref amp_classab
.control
op
wrdata off.txt v(inn)-v(inp)
.endc
.end
"""
    d = build_dir("amp", "offset", f"{c.tag}_s{seed}")
    run_deck(one_thread(deck), d, "offset")
    return float(read_run(d, "offset", "off.txt", ["off"])["off"][0])


def offset_mc(c: Cond, n: int = 8, seed: int = 1, jobs: int | None = None) -> dict:
    offs = parallel_map(_offset_one, [(seed * 1000 + k, c) for k in range(n)], workers=jobs)
    a = np.array(offs)
    return {"offsets": offs, "mean": float(a.mean()), "sigma": float(a.std(ddof=1)) if n > 1 else 0.0}


# ------------------------------------------------------------------------------------------ checks
def decks(c: Cond, which: str) -> dict[str, str]:
    """The decks measure(c, which) runs, by name (what tests/flow/test_conformance.py holds against the
    datasheet); the open-loop deck's gate capacitance, measured by the Tian run, stands at 0 here."""
    if which == "all":
        return {k: v for b in BENCHES for k, v in decks(c, b).items()}
    if which == "loopgain":
        return {f"{n}_{i * 1e3:g}mA": f(c, i) for i in LOOP_CURRENTS
                for n, f in (("tian", deck_tian), ("openloop", lambda c_, i_: deck_openloop(c_, i_, 0.0)))}
    if which == "psrr":
        return {"psrr": deck_psrr(c), "psrr_dc": deck_psrr_dc(c)}
    one = {"settle": deck_settle, "fft": deck_fft, "noise": deck_noise, "swing": deck_swing}
    return {which: one[which](c)}


def measure(c: Cond, which: str, plot: bool = True, notes: list | None = None) -> list[spec.Check]:
    """Run one bench at one condition and hold its figures against the datasheet; every Check carries
    c.cond(). notes, if given, collects the bench's report-only lines."""
    cond = c.text()
    k = c.cond()
    if which == "loopgain":
        return loop_checks(c, {i: loopgain(c, plot, i) for i in LOOP_CURRENTS})
    if which == "settle":
        r = settle(c, plot)
        x = settle_tail_fit(r)
        return [spec.check("amp", "settling", r["settling"],
                           cond + f" (rise {r['t_rise']*1e9:.0f} ns, fall {r['t_fall']*1e9:.0f} ns;"
                           f" tail-fit reading {x['rise']*1e9:.0f} / {x['fall']*1e9:.0f} ns)", cond=k)]
    if which == "fft":
        r = fft(c, plot)
        return [spec.check("amp", "thd", r["thd"], cond + f" (least-squares harmonic fit, no window:"
                           f" {thd_lsq(r['v'], r['cycles']):.1f} dB)", cond=k)]
    if which == "psrr":
        return [spec.check("amp", "psrr", psrr(c)["psrr"], cond + f" at {F_PSRR:g} Hz (DC sweep of the supply:"
                           f" {psrr_dc(c)['psrr_dc']:.2f} dB)", cond=k)]
    if which == "noise":
        r = noise(c, plot=plot)
        return [spec.check("amp", "noise", r["noise"], cond + f" (output {r['out_noise']*1e9:.1f} nV/rtHz)",
                           cond=k)]
    if which == "swing":
        r = swing(c)
        if notes is not None:
            notes.append(swing_capability_line(c, r))
        ends = f"code 0 {r['v_code0']:.3f} V, full scale {ma(sizing.I_FS)} {r['v_fs']:.3f} V"
        return [spec.check("amp", "swing_low", r["swing_low"], f"{cond} (DAC current 0..{ma(sizing.I_FS)}: {ends})",
                           cond=k),
                spec.check("amp", "swing_high", r["swing_high"], f"{cond} (DAC current 0..{ma(sizing.I_FS)}: {ends})",
                           cond=k),
                spec.check("amp", "iq", r["iq"], cond + " (no DAC current; incl. 10 uA reference current)", cond=k)]
    raise ValueError(which)


def _job(job):
    """One worker job of measure_many: a loop-gain point (figures only) or a whole bench (its Checks)."""
    c, which, idac, plot = job
    if which == "loopgain":
        r = loopgain(c, plot, idac)
        return {key: r[key] for key in ("gbw", "pm", "gm", "gbw_ol", "pm_ol", "dc_db", "idac")}
    return measure(c, which, plot)


def loop_points(conds, jobs: int | None = None) -> dict:
    """The loop gain at every point of the output range of every condition, in parallel processes:
    {(Cond, DAC current): figures (gbw, pm, gm, gbw_ol, pm_ol, dc_db)}."""
    sub = [(c, "loopgain", i, False) for c in conds for i in LOOP_CURRENTS]
    res = parallel_map(_job, sub, workers=jobs)
    return {(c, i): r for (c, _, i, _), r in zip(sub, res)}


def measure_many(items, jobs: int | None = None, plot=None, progress: str | None = None) -> list[list[spec.Check]]:
    """measure() over (Cond, bench) items in parallel processes (at most `jobs`), the loop-gain bench
    split into its points of the output range; the loop rows are held in this process from the
    points. plot: a predicate on the Cond (default: no plots)."""
    items = list(items)
    sub = []
    for c, w in items:
        p = bool(plot and plot(c))
        if w == "loopgain":
            sub += [(c, w, i, p) for i in LOOP_CURRENTS]
        else:
            sub.append((c, w, None, p))
    res = parallel_map(_job, sub, workers=jobs, progress=progress)
    out, k = [], 0
    for c, w in items:
        if w == "loopgain":
            out.append(loop_checks(c, dict(zip(LOOP_CURRENTS, res[k:k + len(LOOP_CURRENTS)]))))
            k += len(LOOP_CURRENTS)
        else:
            out.append(res[k])
            k += 1
    return out


def main(args) -> int:
    """One condition, one bench or all; every check's line (PASS/OPEN/FAIL/STALE against the open
    list); exit 1 if a miss is not on docs/open_figures.yaml or a listed figure passes."""
    c = Cond(args.corner, float(args.temp), float(args.vdd),
             res=getattr(args, "res", None), cap=getattr(args, "cap", None))
    spec.rc("amp", c.corner, c.res, c.cap)      # unknown R/C sections fail here
    which = BENCHES if args.bench == "all" else (args.bench,)
    checks = []
    for b in which:
        if b == "noise":
            sc = noise_selfcheck(c.temp)
            print(f"noise bench check: ideal 10 kOhm {sc['sim']*1e9:.3f} nV/rtHz, 4kTR {sc['analytic']*1e9:.3f}"
                  f" nV/rtHz ({sc['rel']*100:+.3f} %)")
        if b == "fft":
            fl = fft(replace(c, model="ideal"), plot=False)
            print(f"fft bench floor (ideal op-amp stand-in in the bench): THD {fl['thd']:.1f} dB")
        notes: list[str] = []
        for ch in measure(c, b, notes=notes):
            checks.append(ch)
            print(ch.line(), flush=True)
        for n in notes:
            print(n, flush=True)
    if getattr(args, "mc", 0):
        r = offset_mc(c, args.mc, args.seed, args.jobs or None)
        print(f"report offset MC ({args.mc} samples, seed {args.seed}, {c.text()}): mean {r['mean']*1e3:.3f} mV,"
              f" sigma {r['sigma']*1e3:.3f} mV")
    return 1 if open_figures.failing(checks) else 0


# ------------------------------------------------------------------------------ system (stage -> amp)
def system(c: Cond, periods: int = 2) -> dict:
    """The rotated divider stage (olswapdac.blocks.stage, nominal, rotation on) with its 2I
    output (o2) into this amplifier's summing node; o1a and o1b are held at VREF by the bench. Over
    whole rotation periods: the averaged output current of o2 (through a 0 V ammeter) against the
    averaged (out - inn)/RF of the amplifier, RF as the swing bench's chord at that current, and the
    output ripple.
    The stage itself is the DAC here: no C_DAC/R_DAC estimate at the summing node."""
    deck, names, pl = sb.build_deck(c.corner, c.vdd, c.temp, seed=None, rotation=True, periods=periods)
    t_ramp = 0.2 * sb.T_CLK
    deck = re.sub(r"^Vo2 o2 0 PWL\(.*\)$", "Vo2 o2 fb 0", deck, flags=re.M)
    deck = re.sub(r"^(Vo1[ab] o1[ab] 0 PWL\(0 0 \S+) \S+\)$", rf"\1 {sizing.VREF:g})", deck, flags=re.M)
    amp = (subckt() + f"""* --- amplifier bench parts (ideal sources only here) ---
IREF vdd iref PWL(0 0 {t_ramp:g} {sizing.I_REF:g})
VREF inp 0 PWL(0 0 {t_ramp:g} {sizing.VREF:g})
VMID mid 0 PWL(0 0 {t_ramp:g} {c.vdd / 2:g})
RL out mid {sizing.R_L:g}
CL out 0 {sizing.C_L:g}
VSUM fb inn 0
XAMP inn fb inp out vdd 0 iref amp_classab
""")
    deck = deck.replace(".control\n", amp + ".control\n", 1)
    deck = re.sub(r"^((?:wrdata \S+|save) .*)$", r"\1 v(out) v(inn)", deck, flags=re.M)
    d = build_dir("amp", "system", c.tag)
    run_deck(deck, d, "system")
    r = read_run(d, "system", "out.dat", names + ["out", "inn"])
    t = r["x"]
    m = (t >= pl.t_avg0) & (t <= pl.t_avg1)

    def avg(y):
        return float(np.trapezoid(y[m], t[m]) / (t[m][-1] - t[m][0]))
    i_o2 = avg(r["i_o2"])
    sw = swing(c)
    # RF as a chord at this current (rppd is not perfectly linear): the swing sweep's (out - inn) at I
    # less its value at 0 (the 1 MOhm DAC estimate's current), over I
    rt = float((np.interp(abs(i_o2), sw["i"], sw["vrf"]) - np.interp(0.0, sw["i"], sw["vrf"])) / abs(i_o2))
    v = avg(r["out"] - r["inn"])
    return {"i_o2": i_o2, "v_rf": v, "rt": rt, "rel": v / (abs(i_o2) * rt) - 1 if i_o2 else float("nan"),
            "ripple_pp": float(np.ptp(r["out"][m])), "out_avg": avg(r["out"])}
