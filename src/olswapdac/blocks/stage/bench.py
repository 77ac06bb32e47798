"""`olswapdac sim stage`: transient of one rotated divider stage, averaged over whole rotation periods.

One ngspice process per Monte Carlo sample (one thread each). Averages come from integrating the
wrdata currents here (trapezoid over the simulator's own points, exact window ends), not from .meas.
"""
from __future__ import annotations

import json
import math
import os
import shutil
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from olswapdac.blocks.stage import layout, sizing
from olswapdac.blocks.stage.netlist import TPL, stage_netlist
from olswapdac.flow import extraction, open_figures, spec
from olswapdac.flow.extraction import EXTRACTED_OPTIONS
from olswapdac.model import waves
from olswapdac.model.measurement import N_EL, OUTPUTS, StageMeasurement, ratio_errors, transfer_error
from olswapdac.pdk import check_corner, kit_version
from olswapdac.tools import spice
from olswapdac.tools.errors import ToolError
from olswapdac.tools.files import build_dir, write_atomic
from olswapdac.tools.ngspice import (bounded_deck, deck_key, lib_lines, parallel_map, print_values, read_run,
                                      run_deck)
from olswapdac.tools.templates import render

_BENCH = spec.conditions("stage")["bench"]
T_CLK = 1.0 / sizing.F_CLK
T_EDGE = float(_BENCH["clock_edge_s"])          # clock rise/fall
HIGH_FRACTION = float(_BENCH["clock_high_fraction"])   # of the clock period
N_RESET_CLK = 1          # clock edges while reset is held
SETTLE_CLK = 6           # clock periods discarded before averaging: the ladders settle in ~0.1 us, but at ss 85 C
                         # an output's ripple p-p still moved by up to 5 nA (20 %) from the first rotation period to the next
DEFAULT_PERIODS = 2
RELTOL = 2e-4           # the convergence test holds it against 1e-4
TMAX = float(os.environ.get("OLSWAPDAC_STAGE_TMAX", "20e-9"))   # max step mid-phase; edges step themselves
# trapezoidal: the bench integrates the written currents by the trapezoid rule, which telescopes to
# the capacitor charges exactly only under the trapezoidal method (gear-2 currents do not: with gear
# the outputs and the switch currents disagreed by up to 7e-9 of ratio error at ss 85 C, 6e-10 with trap)
METHOD = os.environ.get("OLSWAPDAC_STAGE_METHOD", "trap")


VIEWS = ("schematic", "extracted")


def extracted_netlist(force: bool = False) -> Path:
    """The stage's Magic R+C extraction (kit devices as X-calls), built by the layout flow into
    build/stage/pex/ (never committed); see flow.extraction."""
    net = extraction.extracted_netlist("stage", layout.build, force)
    if net.name != "stage_pex_rc.spice":
        raise ToolError(f"layout flow extracted to {net}, expected stage_pex_rc.spice")
    return net


def extracted_stage() -> str:
    """The extracted stage subcircuit text for the bench, pins checked against the schematic's."""
    net = extracted_netlist()
    text = net.read_text()
    sch, ext = spice.subckt_pins(stage_netlist(), "stage"), spice.subckt_pins(text, "stage")
    if sch != ext:
        raise ToolError(f"extracted stage pins {ext} differ from the schematic's {sch} ({net})")
    return text


def extracted_probes(text: str) -> tuple[str, list[str], list[str], dict]:
    """Probe the extracted stage where the schematic bench probes the stage's internal nets.

    Magic keeps the schematic's device names (XMXs_MS<k><p> for switch MS<k><p>) but not its
    internal net names, so the nets come from the switches' connections: g<p> = gate of MS0<p>,
    n2 = the slot-0 net (drain side of MS00), c<k> = the net all four switches of element k share.
    Zero-volt probe sources are added inside the subcircuit holding the switches; their currents
    are not used, only the node voltages.  Element currents are the sums of the element's switch
    currents (the cascode carries the element current; the bench takes them mid-phase), signed so
    that current flows slot -> element as in the schematic.
    Returns (text with probes, names, vectors, {"sign": {...}, "holder": ...})."""
    subs = spice.subckts(text)
    top_cards = subs["stage"].body
    holder = inst = None
    for c in top_cards:
        if c[0][:1].lower() == "x":
            nodes, sub = spice.xcall(c)
            if sub in subs and any(k[0].upper().startswith("XMXS_MS") for k in subs[sub].body):
                holder, inst = sub, c[0]
    if holder is None:
        raise ToolError("extracted stage: no subcircuit holds the switches XMXs_MS<k><p>")
    sw = {}
    for c in subs[holder].body:
        if c[0].upper().startswith("XMXS_MS") and len(c[0]) == 9:
            nodes, cell = spice.xcall(c)
            pins, body = subs[cell].pins, subs[cell].body
            dev = [b for b in body if b[0][:1].upper() == "X" and "sg13_hv_nmos" in b]
            if not dev:
                raise ToolError(f"extracted switch {c[0]}: no sg13_hv_nmos inside {cell}")
            m = dict(zip(pins, nodes))
            sw[(int(c[0][7]), int(c[0][8]))] = [(b[0], m[b[1]], m[b[2]], m[b[3]]) for b in dev]
    if len(sw) != 16:
        raise ToolError(f"extracted stage: found {len(sw)} of 16 switches")
    ck = {}
    for k in range(4):
        sets = [{x for f in sw[(k, p)] for x in (f[1], f[3])} for p in range(4)]
        common = set.intersection(*sets)
        if len(common) != 1:
            raise ToolError(f"extracted stage: element {k}'s cascode net is ambiguous {common}")
        ck[k] = common.pop()
    gates = {p: {f[2] for f in sw[(0, p)]} for p in range(4)}
    if any(len(g) != 1 for g in gates.values()):
        raise ToolError(f"extracted stage: switch gates not single nets {gates}")
    slots = [{f[1] if f[3] == ck[0] else f[3] for f in sw[(0, s)]} for s in range(4)]
    if any(len(x) != 1 for x in slots) or len({next(iter(x)) for x in slots[:2]}) != 1:
        raise ToolError(f"extracted stage: slot nets not as the schematic's (slots 0+1 one net) {slots}")
    d0 = "d0" if "d0" in subs[holder].pins else None
    probes = {**{f"g{p}": gates[p].pop() for p in range(4)}, "n2": slots[0].pop(), "n1a": slots[2].pop(),
              "n1b": slots[3].pop(), **{f"c{k}": ck[k] for k in range(4)}}
    if d0:
        probes["d0"] = d0
    couple = slot_coupling(subs[holder].body, probes)
    lines = [f"Vprobe_{n} olsw_probe_{n} {net} 0" for n, net in probes.items()]
    out, cur = [], None
    for ln in text.splitlines():
        tok = ln.split()
        if tok[:2] == [".subckt", holder]:
            cur = holder
        if cur == holder and tok[:1] and tok[0].lower().startswith(".ends"):
            out += ["* olswapdac bench probes (voltages only)"] + lines
            cur = None
        out.append(ln)
    pre = f"xstage.{inst.lower()}"
    names, vecs, sign = [], [], {}
    for o in OUTPUTS:
        names.append(f"i_{o}"); vecs.append(f"i(v{o})")
    for p in range(4):
        names.append(f"g{p}"); vecs.append(f"v({pre}.olsw_probe_g{p})")
    for k in range(4):
        for p in range(4):
            for j, (x, d, g, s) in enumerate(sw[(k, p)]):
                names.append(f"sw{k}{p}_{j}"); vecs.append(f"@n.{pre}.xmxs_ms{k}{p}.{x.lower()}.nsg13_hv_nmos[ids]")
                names.append(f"sd{k}{p}_{j}"); vecs.append(f"@n.{pre}.xmxs_ms{k}{p}.{x.lower()}.nsg13_hv_nmos[sdint]")
                sign[f"sw{k}{p}_{j}"] = -1.0 if d == ck[k] else 1.0
                # the finger's gate capacitance to its slot-side terminal (its source when Magic put the drain
                # on the cascode node): the transition term's gate-to-drain coupling, as in the schematic
                side = "s" if d == ck[k] else "d"
                names.append(f"cdg{k}{p}_{j}"); vecs.append(f"@n.{pre}.xmxs_ms{k}{p}.{x.lower()}.nsg13_hv_nmos[c{side}g]")
                names.append(f"cov{k}{p}_{j}"); vecs.append(f"@n.{pre}.xmxs_ms{k}{p}.{x.lower()}.nsg13_hv_nmos[cg{side}ol]")
    for n in ("n2", "d0", "n1a", "n1b", "c0", "c1", "c2", "c3"):
        if n in probes:
            names.append(n); vecs.append(f"v({pre}.olsw_probe_{n})")
    return "\n".join(out) + "\n", names, vecs, {"sign": sign, "holder": holder, "nets": probes, "cascode": ck,
                                                 "couple": couple}


SLOT_OF_OUTPUT = {"o2": "n2", "o1a": "n1a", "o1b": "n1b"}


def slot_coupling(cards: list, probes: dict) -> dict:
    """The extracted wiring capacitance between each output's slot net and the probed nets that move at
    an interchange (switch gates, cascode nodes c0..c3, the other slots), F, from the C cards of the
    subcircuit holding the switches: {output: {probe: C}}, plus under "_other" the slot net's coupling to
    every other net but vss (not modelled: its voltage is not probed). The schematic has no such wiring."""
    net_of = {v: k for k, v in probes.items() if k != "d0"}
    out = {o: {} for o in SLOT_OF_OUTPUT}
    other = {o: 0.0 for o in SLOT_OF_OUTPUT}
    slot_net = {probes[n]: o for o, n in SLOT_OF_OUTPUT.items()}
    for c in cards:
        if c[0][:1].upper() != "C" or len(c) < 4:
            continue
        a, b, val = c[1], c[2], spice.value(c[3])
        for x, y in ((a, b), (b, a)):
            if x in slot_net and y != x:
                o = slot_net[x]
                if y in net_of:
                    out[o][net_of[y]] = out[o].get(net_of[y], 0.0) + val
                elif y not in ("vss", "0"):
                    other[o] += val
    for o in out:
        out[o]["_other"] = other[o]
    return out


def signed_ids(d: dict, name: str, sd: str) -> np.ndarray:
    """A switch's channel current from its drain (as instantiated) to its source.  The kit's PSP
    reports ids in its internal frame, where drain and source are interchanged when Vds < 0
    (opvar sdint = -1): ids is then the magnitude of a current that flows source -> drain.  At an
    interchange the leaving switch conducts backwards for a few ns (slot -> cascode node -> the
    arriving switch); unsigned, that was ~1.6 fC per period per output counted the wrong way
    (the 'closure' of the agreement)."""
    if sd not in d:          # a waveform file written before sdint was saved
        raise ToolError(f"{name}: no {sd} column (sdint) in the waveform file; rerun the bench")
    return d[name] * np.where(d[sd] < 0, -1.0, 1.0)


def read_waves(rundir: Path, names: list[str], sign: dict | None = None, couple: dict | None = None) -> dict:
    """A run's out.dat by its column names; switch currents signed by their sdint; the extracted
    view's switch fingers combined (sign given) and its slot nets' wiring coupling attached (couple)."""
    d = read_run(Path(rundir), "stage", "out.dat", names)
    if sign is not None:
        d = _combine_extracted(d, {"sign": sign})
        d["couple"] = couple or {}
        return d
    for k in range(N_EL):
        for p in range(4):
            d[f"sw{k}{p}"] = signed_ids(d, f"sw{k}{p}", f"sd{k}{p}")
    return d


def _combine_extracted(d: dict, info: dict) -> dict:
    """Signed finger sums -> sw<k><p>; el<k> = sum over phases of sw<k><p>."""
    for k in range(4):
        for p in range(4):
            fs = [n for n in info["sign"] if n.startswith(f"sw{k}{p}_")]
            d[f"sw{k}{p}"] = sum(info["sign"][n] * signed_ids(d, n, "sd" + n[2:]) for n in fs)
            if all(f"cdg{n[2:]}" in d for n in fs):    # runs before the fingers' capacitances were saved lack them
                d[f"cdg{k}{p}"] = sum(d[f"cdg{n[2:]}"] for n in fs)
                d[f"cov{k}{p}"] = sum(d[f"cov{n[2:]}"] for n in fs)
        d[f"el{k}"] = sum(d[f"sw{k}{p}"] for p in range(4))
    d.setdefault("d0", np.full_like(d["x"], np.nan))
    return d


@dataclass
class Plan:
    edges: list              # rising clock edges; the counter advances on each
    t_first: float           # first edge after reset: phase 0 becomes active
    t_avg0: float
    t_avg1: float
    t_stop: float
    t_rot: float
    stretch: float = 1.0     # phase 1 lasts stretch clock periods


def phase_stretch(stretch: float | None = None) -> float:
    """How many clock periods phase 1 lasts: the knob when given, else 1."""
    if stretch is not None:
        if not 0.5 <= stretch <= 2.0:
            raise ValueError(f"phase stretch {stretch} outside 0.5..2 clock periods")
        return float(stretch)
    return 1.0


def plan(rotation: bool, periods: int, stretch: float | None = None) -> Plan:
    per4 = [T_CLK] * 4
    st = phase_stretch(stretch)
    per4[1] = T_CLK * st                   # a stretched phase 1 (the agreement's stretched sets)
    t_rot = sum(per4)
    t_first = (N_RESET_CLK + 0.5) * T_CLK
    t_avg0 = t_first + (SETTLE_CLK + 0.5) * T_CLK   # window ends fall mid-phase (quiet)
    t_avg1 = t_avg0 + periods * t_rot
    t_stop = t_avg1 + 0.2 * T_CLK
    # the data run past the handover after the window's last phase by its whole charge window
    # (model.waves.Q_POST) and 50 ns (the handover itself lasts a few ns), as they do unstretched, where
    # that phase ends half a clock before t_avg1. A phase belongs to the window by its centre, so with
    # phase 1 stretched the last one can end later (0.1 clock later at stretch 1.1, 0.4 at 1.3); the
    # handover after it was then cut off and its charge left unmeasured.
    # the end of the last phase whose centre lies before t_avg1 (a centre on t_avg1 lies after it: the
    # gates follow the clock edges with a delay)
    last_end, j = t_first, 0
    while last_end + 0.5 * per4[j % 4] < t_avg1 - 1e-12:
        last_end += per4[j % 4]
        j += 1
    need = last_end + waves.Q_POST + 50e-9
    if need > t_stop + 1e-12:
        t_stop = need
    edges = [(j + 0.5) * T_CLK for j in range(N_RESET_CLK + 1)]
    j = 0
    while edges[-1] < t_stop:
        edges.append(edges[-1] + per4[j % 4])
        j += 1
    return Plan(edges, t_first, t_avg0, t_avg1, t_stop, t_rot, st)


def clock_pwl(pl: Plan, vdd: float, run: bool) -> str:
    """Rising edge at each planned edge, high for half a clock (half the period when a phase is shortened
    below one clock, so that the fall comes before the next rise); stops (low) after t_first if not run."""
    pts = [(0.0, 0.0)]
    for k, e in enumerate(pl.edges):
        if not run and e > pl.t_first + 1e-9:
            break
        # high for the clock's high fraction of its period, or of a phase shortened below one clock
        high = HIGH_FRACTION * min(T_CLK, pl.edges[k + 1] - e if k + 1 < len(pl.edges) else T_CLK)
        pts += [(e, 0.0), (e + T_EDGE, vdd), (e + high, vdd), (e + high + T_EDGE, 0.0)]
    # the closing point after the last edge's fall: with phase 1 stretched the last planned edge can fall
    # later than t_stop + 1 us (ngspice then warned of non-increasing PWL time points)
    end = pl.t_stop + 1e-6
    pts.append((end if end > pts[-1][0] else pts[-1][0] + 1e-6, 0.0))
    return " ".join(f"{a:.12g} {b:.6g}" for a, b in pts)


def schematic_saves() -> tuple[list[str], list[str]]:
    """(names, vectors) the schematic bench writes, in its wrdata order."""
    names, vecs = [], []
    for o in OUTPUTS:
        names.append(f"i_{o}"); vecs.append(f"i(v{o})")
    for p in range(4):
        names.append(f"g{p}"); vecs.append(f"v(xstage.g{p})")
    for k in range(N_EL):
        names.append(f"el{k}"); vecs.append(f"@n.xstage.xq.xme{k}.nsg13_hv_nmos[ids]")
    for k in range(N_EL):
        for p in range(4):
            names.append(f"sw{k}{p}"); vecs.append(f"@n.xstage.xs.xms{k}{p}.nsg13_hv_nmos[ids]")
            names.append(f"sd{k}{p}"); vecs.append(f"@n.xstage.xs.xms{k}{p}.nsg13_hv_nmos[sdint]")
    names.append("n2"); vecs.append("v(xstage.n2)")
    names.append("d0"); vecs.append("v(xstage.d0)")
    # the switches' gate-to-drain transcapacitance (kit model, bias dependent): the interchange glitch
    for k in range(N_EL):
        for p in range(4):
            names.append(f"cdg{k}{p}"); vecs.append(f"@n.xstage.xs.xms{k}{p}.nsg13_hv_nmos[cdg]")
            names.append(f"cov{k}{p}"); vecs.append(f"@n.xstage.xs.xms{k}{p}.nsg13_hv_nmos[cgdol]")
    # the switches' thresholds and the cascode nodes (their common source): the physical handover estimate
    for k in range(N_EL):
        for p in range(4):
            names.append(f"vth{k}{p}"); vecs.append(f"@n.xstage.xs.xms{k}{p}.nsg13_hv_nmos[vth]")
    for k in range(N_EL):
        names.append(f"c{k}"); vecs.append(f"v(xstage.xs.c{k})")
    return names, vecs


def build_deck(corner, vdd, temp, seed, rotation, periods, reltol=RELTOL, datafile="out.dat", tmax=None,
               stretch=None, res=None, cap=None):
    """The schematic deck, the wrdata names and the plan."""
    deck, names, pl, _ = build_view_deck(corner, vdd, temp, seed, rotation, periods, reltol, datafile, tmax,
                                         stretch=stretch, res=res, cap=cap)
    return deck, names, pl


def build_view_deck(corner, vdd, temp, seed, rotation, periods, reltol=RELTOL, datafile="out.dat", tmax=None,
                    view="schematic", stretch=None, res=None, cap=None):
    """The deck, the wrdata names and the plan; view 'extracted' puts the Magic R+C netlist of the
    layout in place of the stage subcircuit (info for combining its probes in extra). res, cap: the
    R/C sections of a cross pair (default: the datasheet's pairing with the corner)."""
    pl = plan(rotation, periods, stretch)
    run = rotation
    info = None
    if view == "schematic":
        names, vecs = schematic_saves()
        stage = stage_netlist()
    elif view == "extracted":
        stage, names, vecs, info = extracted_probes(extracted_stage())
        stage += EXTRACTED_OPTIONS
    else:
        raise ValueError(f"unknown view {view!r}: choose one of {', '.join(VIEWS)}")
    deck = render(TPL, "bench.sp.j2", title=f"{corner} {vdd} V {temp} C seed {seed} rot {rotation}",
                  libs=lib_lines(corner, *spec.rc("stage", corner, res, cap), mismatch=seed is not None),
                  temp=temp, seed=seed, reltol=reltol,
                  stage=stage, vdd=vdd, iin=sizing.I_IN, clk_pwl=clock_pwl(pl, vdd, run),
                  t_rst=N_RESET_CLK * T_CLK + 0.25 * T_CLK, t_ramp=0.2 * T_CLK, v_load=sizing.V_LOAD, saves=vecs, method=METHOD,
                  tstep=1e-9, tstop=pl.t_stop, tmax=tmax or TMAX, datafile=datafile)
    return deck, names, pl, info


# What the window must show before the rows after rotation are read from it (interchange, refuse_unrotated):
PHASE_SLACK = 0.25      # of a planned phase: how far its gate's rise and fall may lie from the clock edges that
                        # plan them (the gates follow the edges by 3.5..4.2 ns at the three datasheet conditions,
                        # and a phase lasts its planned length within 1 ns; a timing asymmetry of the circuit up
                        # to a quarter phase is a figure the rows measure, beyond it the counter is not following
                        # the clock)
SWITCH_SHARE = 0.9      # of an element's current that the active phase's switch carries mid-phase (1.0000 seen)
ELEMENT_SHARE = 0.5     # of sizing.I_EL that each element carries mid-phase (125 uA seen at the three conditions)
ROTATED_ROWS = ("ratio_error_rotated", "ripple_msb", "transfer_error")


def planned_phases(pl: Plan) -> list[tuple[int, float, float]]:
    """(phase, start, end) of every phase the clock plans after reset: phase 0 from the first edge after
    reset (t_first), then phase j % 4 from each following edge to the next."""
    e = pl.edges[N_RESET_CLK:]
    return [(j % 4, e[j], e[j + 1]) for j in range(len(e) - 1)]


def interchange(d: dict, pl: Plan, vdd: float) -> list[str]:
    """What of the rotation the clock plans the averaging window [t_avg0, t_avg1) does not show; empty when it
    shows all of it. For every planned phase whose centre lies in the window: at its centre its own gate
    alone is high, and each element carries its current (at least ELEMENT_SHARE of I_EL, in its sense)
    through that phase's switch (at least SWITCH_SHARE of it): the elements are interchanged among the
    slots as planned. Each gate rises and falls once within PHASE_SLACK of every clock edge that plans one of
    its edges from the first of these phases' start to the last one's end, and nowhere else from there to
    the window's end: the window holds whole rotation periods of this circuit. A column the check needs that
    the waveform lacks is named as not seen."""
    need = ["x"] + [f"g{p}" for p in range(4)] + [f"el{k}" for k in range(N_EL)] + \
        [f"sw{k}{p}" for k in range(N_EL) for p in range(4)]
    lack = [n for n in need if n not in d]
    if lack:
        return [f"the waveform has no {', '.join(lack)}: the interchange cannot be seen"]
    t, a, b, level = d["x"], pl.t_avg0, pl.t_avg1, vdd / 2
    at = lambda name, tm: float(np.interp(tm, t, d[name]))      # noqa: E731
    us = lambda x: f"{x * 1e6:.3f}"                             # noqa: E731
    planned = planned_phases(pl)
    # by centre, as model.waves.phases takes the gates' phases: a planned centre on t_avg0 belongs to the window
    # and one on t_avg1 does not (the window's ends lie on planned centres; the gates follow the edges with a delay)
    plan_in = [(p, s, e) for p, s, e in planned if a - 1e-12 <= 0.5 * (s + e) < b - 1e-12]
    if not plan_in:
        return [f"the window {us(a)}..{us(b)} us holds no planned phase"]
    if t[0] > a or t[-1] < b:
        return [f"the waveform spans {us(t[0])}..{us(t[-1])} us, not the window {us(a)}..{us(b)} us"]
    out = []
    for p, s, e in plan_in:
        c = 0.5 * (s + e)
        where = f"phase {p} ({us(s)}..{us(e)} us)"
        high = [q for q in range(4) if at(f"g{q}", c) > level]
        if high != [p]:
            out.append(f"{where}: at its centre {'gates ' + ', '.join(f'g{q}' for q in high) if high else 'no gate'}"
                       f" high, not g{p} alone")
            continue          # its switches follow their gates: the gates are the finding
        for k in range(N_EL):
            el, sw = at(f"el{k}", c), at(f"sw{k}{p}", c)
            if not el >= ELEMENT_SHARE * sizing.I_EL:
                out.append(f"{where}: element {k} carries {el * 1e6:.3g} uA at its centre, not its "
                           f"{sizing.I_EL * 1e6:.0f} uA")
            elif not sw / el >= SWITCH_SHARE:
                out.append(f"{where}: element {k}'s phase-{p} switch carries {sw / el:.0%} of its current at "
                           f"its centre")
    # the gates' edges: every planned edge from the first of these phases' start to the last one's end is
    # matched by one crossing of its kind within the slack of its phase; a crossing near no planned edge,
    # from the first edge's slack on to the window's end (or the last edge's slack, if later), is one the
    # plan does not have
    lo, hi = plan_in[0][1], plan_in[-1][2]
    span = (lo - PHASE_SLACK * (plan_in[0][2] - lo), max(b, hi + PHASE_SLACK * (hi - plan_in[-1][1])))
    for q in range(4):
        seen = {kind: waves.crossings(t, d[f"g{q}"], level, kind == "rise") for kind in ("rise", "fall")}
        used = {kind: set() for kind in seen}
        for s, e in [(s, e) for g, s, e in planned if g == q]:
            for kind, x in (("rise", s), ("fall", e)):
                slack = PHASE_SLACK * (e - s)
                near = np.nonzero(np.abs(seen[kind] - x) <= slack)[0]
                used[kind].update(int(i) for i in near)
                if lo - 1e-12 <= x <= hi + 1e-12 and len(near) != 1:
                    out.append(f"gate g{q}: {len(near) if len(near) else 'no'} {kind}{'s' if len(near) > 1 else ''}"
                               f" within {slack * 1e9:.0f} ns of {us(x)} us (phase {q} planned {us(s)}..{us(e)} us)")
        for kind, xs in seen.items():
            extra = [x for i, x in enumerate(xs) if i not in used[kind] and span[0] <= x <= span[1]]
            if extra:
                out.append(f"gate g{q}: {kind} at {', '.join(us(x) for x in extra)} us, which no planned phase has")
    return out


def refuse_unrotated(ms: list[StageMeasurement], cond: str = "") -> None:
    """Refuse (spec.InvalidFigure, naming the rows after rotation) a set of rotated samples any of whose
    windows does not show the planned interchange (interchange); a measurement that holds no such record
    was never looked at and is refused as well. Samples without rotation are not asked."""
    bad = []
    for m in ms:
        if not m.rotation:
            continue
        seen = m.extra.get("interchange")
        if not isinstance(seen, list):
            bad.append(f"sample {m.sample}: its window was not looked at for the interchange")
        elif seen:
            bad.append(f"sample {m.sample}: " + "; ".join(seen[:3])
                       + (f"; and {len(seen) - 3} more" if len(seen) > 3 else ""))
    if bad:
        raise spec.InvalidFigure(
            f"stage {', '.join(ROTATED_ROWS)}{' at ' + cond if cond else ''}: no reading after rotation, the "
            f"elements were not interchanged as the clock plans in the averaging window ({' | '.join(bad)})")


def analyse(d: dict, pl: Plan, vdd: float, m: StageMeasurement) -> StageMeasurement:
    t = d["x"]
    a, b = pl.t_avg0, pl.t_avg1
    # the interchange the rows after rotation are defined on, as this window shows it (refuse_unrotated)
    m.extra["interchange"] = interchange(d, pl, vdd) if m.rotation else None
    win = b - a
    iout = {o: -d[f"i_{o}"] for o in OUTPUTS}          # the stage sinks: current into its output pins
    avg = {o: waves.integ(t, iout[o], a, b) / win for o in OUTPUTS}
    m.avg_out = avg
    m.ratio_error = ratio_errors(avg)
    m.i_in = sizing.I_IN             # the bench's input source (ideal, DC over the window)
    m.transfer_error = transfer_error(avg, m.i_in)
    # convergence of the window: the same figure over the last rotation period alone
    if (b - a) >= 2 * pl.t_rot - 1e-12:
        avg_last = {o: waves.integ(t, iout[o], b - pl.t_rot, b) / pl.t_rot for o in OUTPUTS}
        e2 = ratio_errors(avg_last)
        m.resolution = max(abs(e2[o] - m.ratio_error[o]) for o in OUTPUTS)
    # ripple: steady state, the last whole rotation period
    mk = (t >= b - pl.t_rot) & (t <= b)
    m.ripple_pp = {o: float(np.ptp(iout[o][mk])) for o in OUTPUTS}
    # phase timings, element currents and the excess transition charges: model.waves (the agreement
    # reads the same function back from this transient)
    x = waves.event_inputs(d, a, b, vdd / 2, pl.t_rot)
    m.phase_durations, m.transition_durations = x["T"].tolist(), x["tr"].tolist()
    m.element_currents = x["I"].tolist()
    m.transition_charge = x["q_excess"].tolist()
    m.transition_moment = x["q_moment"].tolist()
    # exactly one phase high in the middle of every clock period of the window (one-hot after reset)
    mids = [e + 0.5 * T_CLK for e in pl.edges if a <= e + 0.5 * T_CLK <= b]
    highs = [sum(float(np.interp(tm, t, d[f"g{p}"])) > vdd / 2 for p in range(4)) for tm in mids]
    m.extra["one_hot"] = bool(highs) and all(h == 1 for h in highs)
    m.t_clk = T_CLK
    m.extra.update(window=[a, b], t_rot=pl.t_rot, transition_window=[-waves.Q_PRE, waves.Q_POST],
                   closure=x["closure"], ripple_resolution=x["ripple_resolution"], stretch=pl.stretch,
                   v_n2_mean=float(np.mean(d["n2"][mk])), v_d0_min=float(np.min(d["d0"][mk])),
                   v_d0_max=float(np.max(d["d0"][mk])))
    return m


def _filter_info() -> dict:
    """Nominal ladder values of each output (slot -R1- x -R2- out, C1 at slot, C2 at x)."""
    cm = sizing.params()["cf_m"]
    out = {"order": 2, "source": "sizing (nominal)", "topology": "slot-R1-x-R2-out, C1 slot, C2 x"}
    for o in ("o2", "o1a", "o1b"):
        r = sizing.R_F1 / 2 / (2 if o == "o2" else 1)
        c1, c2 = sizing.cf_value(cm[o][0]), sizing.cf_value(cm[o][1])
        out[o] = {"r1": r, "r2": r, "c1": c1, "c2": c2, "tau1": r * c1, "tau2": r * c2}
    return out


FILTER_F = 1e6     # AC frequency of the filter characterisation


def filter_deck(corner: str, temp: float, res: str | None = None,
                cap: str | None = None) -> str:
    """The filter characterisation's deck: the stage's filter subcircuits, the output at V_LOAD, each slot
    sinking its output's DC current and 1 A AC; op and one AC point printed. res, cap: a cross pair's
    R/C sections (default: the datasheet's pairing)."""
    lines = [f"* olswapdac stage filter characterisation {corner} {temp:g} C",
             lib_lines(corner, *spec.rc("stage", corner, res, cap)), f".temp {temp}", stage_netlist(),
             f"Vout out 0 {sizing.V_LOAD}"]
    for o in OUTPUTS:
        i = sizing.I_EL * len(OUTPUTS[o])
        lines += [f"Xf{o} s{o} out 0 stage_filter_{o}", f"I{o} s{o} 0 DC {i} AC 1"]
    probes = " ".join(f"v(s{o}) v(xf{o}.x)" for o in OUTPUTS)
    acp = " ".join(f"real(v(s{o})) imag(v(s{o})) real(v(xf{o}.x)) imag(v(xf{o}.x))" for o in OUTPUTS)
    lines += [".control", "op", f"print {probes}", f"ac lin 1 {FILTER_F} {FILTER_F}", f"print {acp}", ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def filter_values(corner: str, temp: float, res: str | None = None,
                  cap: str | None = None) -> dict:
    """The ladder of each output as the kit gives it at this condition (corner, its R/C sections,
    temperature; no mismatch), from filter_deck: R1, R2 from the DC drops; C1, C2 from the node
    equations of the AC sink. Cached in build/stage/filter/ (a few kB, never committed) under the hash of
    the exact deck and the kit version, so a changed filter or kit is characterised again."""
    rc = spec.rc_tag("stage", corner, res, cap)
    rcf = rc.replace("/", "_")
    deck = filter_deck(corner, temp, res, cap)
    f = build_dir("stage", "filter") / f"{corner}_{temp:g}C_{rcf}_{deck_key(deck)}.json"
    if f.is_file():
        return json.loads(f.read_text())
    rd = build_dir("stage", "filter", f"run_{corner}_{temp:g}C_{rcf}_{os.getpid()}")
    probes = [f"v({n})" for o in OUTPUTS for n in (f"s{o}", f"xf{o}.x")]
    val = print_values(run_deck(deck, rd, name="filter").log,
                       probes + [f"{part}({p})" for p in probes for part in ("real", "imag")])
    out = {"order": 2, "source": f"kit at {corner} {temp:g} C {rc} (filter characterisation, no mismatch)",
           "topology": "slot-R1-x-R2-out, C1 slot, C2 x", "nominal": _filter_info()}
    w = 2 * math.pi * FILTER_F
    for o in OUTPUTS:
        i = sizing.I_EL * len(OUTPUTS[o])
        vs, vx = val[f"v(s{o})"], val[f"v(xf{o}.x)"]
        r1, r2 = (vx - vs) / i, (sizing.V_LOAD - vx) / i
        Vs = complex(val[f"real(v(s{o}))"], val[f"imag(v(s{o}))"])
        Vx = complex(val[f"real(v(xf{o}.x))"], val[f"imag(v(xf{o}.x))"])
        c1 = (-(1 + (Vs - Vx) / r1) / (1j * w * Vs)).real     # 1 A leaves the slot node
        c2 = (((Vs - Vx) / r1 - Vx / r2) / (1j * w * Vx)).real
        out[o] = {"r1": r1, "r2": r2, "c1": c1, "c2": c2, "tau1": r1 * c1, "tau2": r2 * c2}
    write_atomic(f, json.dumps(out, indent=1))
    os.replace(rd / "filter.log", f.with_suffix(".log"))     # the run's log stays beside its result
    shutil.rmtree(rd, ignore_errors=True)
    return out


def sample_seed(seed: int, sample: int) -> int:
    return seed * 1000 + sample + 1


def job_dir(job: dict) -> Path:
    """The run folder of one bench job (its measurement.json lands there)."""
    corner, vdd, temp, seed, sample, mc = (job[k] for k in ("corner", "vdd", "temp", "seed", "sample", "mc"))
    view = job.get("view", "schematic")
    tag = (f"{corner}_{vdd:g}V_{temp:g}C_rot{'on' if job['rotation'] else 'off'}"
           f"_s{seed}_{sample if mc > 0 else 'nom'}_p{job['periods']}_rt{job['reltol']:g}{job.get('label', '')}"
           + ("" if view == "schematic" else f"_{view}")
           + ("" if job.get("stretch") is None else f"_st{job['stretch']:g}")
           + ("" if _rc(job) == "paired" else "_" + _rc(job).replace("/", "_")))
    return build_dir("stage", tag)


def _rc(job: dict) -> str:
    """'paired', or the cross pair's 'res_x/cap_y' of a job."""
    return spec.rc_tag("stage", job["corner"], job.get("res"), job.get("cap"))


def run_one(job: dict) -> StageMeasurement:
    corner, vdd, temp, seed, sample = job["corner"], job["vdd"], job["temp"], job["seed"], job["sample"]
    mc = job["mc"]
    view = job.get("view", "schematic")
    sp_seed = sample_seed(seed, sample) if mc > 0 else None
    rundir = job_dir(job)
    t0 = time.time()
    decks = [build_view_deck(corner, vdd, temp, sp_seed, job["rotation"], job["periods"],
                             reltol=job["reltol"], tmax=tmax, view=view, stretch=job.get("stretch"),
                             res=job.get("res"), cap=job.get("cap")) for tmax in (TMAX, TMAX / 10)]
    # the same deck (netlist, condition, seed, sample, bench; the retry's finer step too) with the same kit
    done = [k for k, dk in enumerate(decks) if job.get("reuse", True) and ran_before(rundir, dk[0])]
    reused = bool(done)
    retry = done[0] if done else 0
    for deck, names, pl, info in decks[retry:]:
        if reused:
            break
        try:
            (rundir / "measurement.json").unlink(missing_ok=True)   # an interrupted run is never taken as finished
            run_deck(deck, rundir, name="stage")
            break
        except ToolError as e:
            # the integrator occasionally stalls at start-up (all switches open under reset); a finer max step
            # gets through. Deterministic: same seed, same path. Recorded in extra["retry"].
            if "timestep too small" not in str(e).lower() or retry:
                raise
            retry += 1
    d = read_waves(rundir, names, None if info is None else info["sign"], None if info is None else info["couple"])
    m = StageMeasurement(corner=corner, vdd=vdd, temp=temp, seed=seed, sample=sample if mc > 0 else -1,
                         rotation=job["rotation"])
    m.filter = filter_values(corner, temp, job.get("res"), job.get("cap"))
    analyse(d, pl, vdd, m)
    m.extra["view"] = view
    m.extra["rc"] = _rc(job)
    if info is not None:
        m.extra.update(pex_netlist=str(build_dir("stage", "pex") / "stage_pex_rc.spice"), pex_probes=info["nets"])
    wall = time.time() - t0
    if reused:       # keep the simulation's own time; this call only analysed its waveforms again
        wall = StageMeasurement.load(rundir / "measurement.json").extra.get("wall_s", wall)
    m.extra.update(wall_s=wall, retry=retry, spice_seed=sp_seed, reltol=job["reltol"], rundir=str(rundir),
                   kit=kit_version(), reused=reused)
    m.extra["wrdata_names"] = names          # the columns of out.dat, read back by the agreement
    if info is not None:
        m.extra["pex_sign"] = info["sign"]    # how the extracted view's switch fingers combine
        m.extra["pex_couple"] = info["couple"]  # the slot nets' wiring coupling (F), read by the agreement
    m.save(rundir / "measurement.json")
    return m


def ran_before(rundir: Path, deck: str) -> bool:
    """Whether rundir holds a finished run of exactly this deck (bounds included) with this kit: its deck,
    its waveform file and the measurement written after them, of the kit version this checkout runs.
    Such a run is not simulated again; its waveforms are analysed again by this checkout's code."""
    cir, meas = rundir / "stage.cir", rundir / "measurement.json"
    if not (cir.is_file() and meas.is_file() and (rundir / "out.dat").is_file()):
        return False
    if cir.read_text() != bounded_deck(deck):
        return False
    try:
        return StageMeasurement.load(meas).extra.get("kit") == kit_version()
    except (ValueError, TypeError, KeyError):
        return False


def reusable(job: dict) -> StageMeasurement | None:
    """The measurement a job's run folder holds, if the run there is of the deck this checkout would run
    now (sizes, bench, bounds) with the kit it would run with (ran_before); else None. As stored: the
    figures of the code that analysed it then (run_one analyses a reused run again)."""
    d = job_dir(job)
    if not (d / "measurement.json").is_file():
        return None
    m = StageMeasurement.load(d / "measurement.json")
    sp_seed = sample_seed(job["seed"], job["sample"]) if job["mc"] > 0 else None
    deck = build_view_deck(job["corner"], job["vdd"], job["temp"], sp_seed, job["rotation"], job["periods"], reltol=job["reltol"], tmax=TMAX / 10 if m.extra.get("retry") else TMAX,
                           view=job.get("view", "schematic"), stretch=job.get("stretch"), res=job.get("res"),
                           cap=job.get("cap"))[0]
    return m if ran_before(d, deck) else None


def run_samples(corner: str, vdd: float, temp: float, mc: int, seed: int, rotation: bool = True,
                periods: int | None = None, jobs: int | None = None,
                reltol: float = RELTOL, progress: bool = True, view: str = "schematic",
                stretch: float | None = None, reuse: bool = True, res: str | None = None,
                cap: str | None = None) -> list[StageMeasurement]:
    """Run the bench for mc samples (mc=0: one nominal run without mismatch); same seed, same numbers.
    view 'extracted': the layout's Magic R+C netlist in place of the stage (built here if missing).
    stretch: phase 1 lasts this many clock periods (a deliberate, documented timing asymmetry; default 1).
    res, cap: the R/C sections of a cross pair (default: the datasheet's pairing with the corner).
    reuse: a sample whose run folder holds a finished run of the same deck with the same kit (ran_before:
    the netlist, condition, seed and sample are all in the deck) is not simulated again, only analysed
    again (sim stage and agree share the nominal samples this way); False simulates every sample."""
    check_corner(corner)
    phase_stretch(stretch)   # bad input fails here, not in every worker
    if view not in VIEWS:
        raise ValueError(f"unknown view {view!r}: choose one of {', '.join(VIEWS)}")
    if view == "extracted":
        extracted_stage()      # build once here, not in every worker
    spec.rc("stage", corner, res, cap)    # likewise for unknown R/C sections
    filter_values(corner, temp, res, cap)   # characterise the ladder once here, not in every worker
    periods = periods or DEFAULT_PERIODS
    n = max(mc, 1)
    items = [dict(corner=corner, vdd=vdd, temp=temp, seed=seed, sample=i, mc=mc, rotation=rotation,
                  periods=periods, reltol=reltol, view=view, stretch=stretch, res=res, cap=cap,
                  reuse=reuse)
             for i in range(n)]
    return parallel_map(run_one, items, workers=jobs or None,
                        progress=f"stage {corner} {vdd:g} V {temp:g} C {view}"
                        + ("" if stretch is None else f" stretch {stretch:g}")
                        + ("" if _rc(items[0]) == "paired" else f" {_rc(items[0])}") if progress else None)


def _largest(vals, key=abs) -> float:
    """max by key, NaN if any value is NaN (max() would keep or drop a NaN by its place in the list;
    the datasheet check then refuses it, naming the row)."""
    vals = [float(v) for v in vals]
    return float("nan") if any(v != v for v in vals) else max(vals, key=key)


def worst(m: StageMeasurement, what: str) -> float:
    v = getattr(m, what)
    return abs(_largest(v.values() if isinstance(v, dict) else [v]))


def worst_signed(ms: list[StageMeasurement], what: str) -> float:
    """The sample value of largest magnitude, with its sign (transfer error: + means the outputs carry more)."""
    return _largest(getattr(m, what) for m in ms)


def cond_of(ms: list[StageMeasurement]) -> dict:
    """The condition of a set of samples as data (what the open list matches)."""
    m = ms[0]
    c = dict(corner=m.corner, vdd=m.vdd, temp=m.temp, view=m.extra.get("view", "schematic"),
             mc=len(ms) if m.sample >= 0 else 0, seed=m.seed, rc=m.extra.get("rc", "paired"))
    if m.extra.get("stretch", 1.0) != 1.0:
        c["stretch"] = m.extra["stretch"]
    if not m.rotation:
        c["rotation"] = "off"
    return c


def checks(ms: list[StageMeasurement], cond: str = "") -> list:
    """The datasheet rows this bench measures, each the worst over the samples: ratio error (rotated, or
    static reported), ripple and current transfer (rotated; static reported). Rotated samples whose windows
    do not show the planned interchange are refused, not judged (refuse_unrotated)."""
    rot = ms[0].rotation
    cd = cond_of(ms)
    cond = cond or open_figures.cond_text(cd)
    if any(m.rotation != rot for m in ms):
        raise ValueError(f"stage samples at {cond}: rotation on and off in one set")
    refuse_unrotated(ms, cond)     # the rows after rotation only from windows that show it
    er = _largest(worst(m, "ratio_error") for m in ms)
    rp = _largest(worst(m, "ripple_pp") for m in ms)
    te = worst_signed(ms, "transfer_error")
    out = [spec.check("stage", "ratio_error_rotated" if rot else "ratio_error_static", er, cond, cd)]
    if rot:
        out.append(spec.check("stage", "ripple_msb", rp, cond, cd))
        out.append(spec.check("stage", "transfer_error", te, cond, cd))
    else:
        out.append(spec.report("stage", "transfer_error", te, cond + " (rotation off: reported)", cd))
    return out


def summary(ms: list[StageMeasurement]) -> str:
    rows = [f"{'sample':>6s} {'err o2':>10s} {'err o1a':>10s} {'err o1b':>10s} {'|err| max':>10s} "
            f"{'transfer':>10s} "
            f"{'rip o2 nA':>9s} {'rip o1a':>8s} {'rip o1b':>8s} {'phase us (0..3)':>30s} {'trans ns':>24s} {'resol':>8s}"]
    for m in ms:
        e, r = m.ratio_error, m.ripple_pp
        rows.append(f"{m.sample:>6d} {e['o2']:>10.2e} {e['o1a']:>10.2e} {e['o1b']:>10.2e} {worst(m, 'ratio_error'):>10.2e} "
                    f"{m.transfer_error:>+10.3e} "
                    f"{r['o2']*1e9:>9.1f} {r['o1a']*1e9:>8.1f} {r['o1b']*1e9:>8.1f} "
                    f"{' '.join(f'{x*1e6:.4f}' for x in m.phase_durations):>30s} "
                    f"{' '.join(f'{x*1e9:.1f}' for x in m.transition_durations):>24s} {m.resolution:>8.1e}")
    we = np.array([worst(m, "ratio_error") for m in ms])
    wr = np.array([worst(m, "ripple_pp") for m in ms])
    tf = np.array([m.transfer_error for m in ms])
    sd = lambda x: float(np.std(x, ddof=1)) if len(x) > 1 else 0.0
    rows.append(f"{'mean':>6s} {'':>32s} {we.mean():>10.2e} {tf.mean():>+10.3e} {wr.mean()*1e9:>9.1f}")
    rows.append(f"{'sigma':>6s} {'':>32s} {sd(we):>10.2e} {sd(tf):>10.3e} {sd(wr)*1e9:>9.1f}")
    iw = int(np.argmax(we)); ir = int(np.argmax(wr)); it = int(np.argmax(np.abs(tf)))
    rows.append(f"{'worst':>6s} {'':>32s} {we[iw]:>10.2e} {tf[it]:>+10.3e} {wr[ir]*1e9:>9.1f}   (error: sample "
                f"{ms[iw].sample}, transfer: sample {ms[it].sample}, ripple: sample {ms[ir].sample})")
    return "\n".join(rows)


def main(args) -> int:
    rotation = args.rotation == "on"
    t0 = time.time()
    view = getattr(args, "view", "schematic") or "schematic"
    ms = run_samples(args.corner, args.vdd, args.temp, args.mc, args.seed, rotation=rotation,
                     periods=args.periods or None, jobs=args.jobs or None, view=view,
                     stretch=getattr(args, "stretch", None), res=getattr(args, "res", None),
                     cap=getattr(args, "cap", None), reuse=not getattr(args, "fresh", False))
    rc = spec.rc_tag("stage", args.corner, getattr(args, "res", None), getattr(args, "cap", None))
    cond = f"{args.corner} {args.vdd:g} V {args.temp:g} C mc {args.mc} seed {args.seed}" + \
        ("" if rc == "paired" else f" rc {rc}") + \
        ("" if view == "schematic" else f" view {view}") + \
        ("" if rotation else " rotation off") + \
        ("" if getattr(args, "stretch", None) is None else f" stretch {args.stretch:g}")
    print(f"olswapdac sim stage: {cond}  ({time.time() - t0:.1f} s, results in {build_dir('stage')})")
    print(summary(ms))
    cs = checks(ms, cond)
    for c in cs:
        print(c.line())
    # a listed miss (docs/open_figures.yaml) is not a failure of the command; an unlisted miss or a
    # listed figure that now passes is
    return 1 if open_figures.failing(cs) else 0
