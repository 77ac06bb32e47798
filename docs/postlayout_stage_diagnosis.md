# Post-layout stage: diagnosis of the ff ripple excess (hand-written)

Written by hand from `python -m olswapdac.blocks.stage.diagnostics.ripple_coupling` runs in session 2, on the floorplans before the current one (the filter caps then lay over the rest row; they now lie over the mirror quad, stage 0.398 mm2) and with the stage bench then on gear-2 integration (it now runs trapezoidal, see docs/agreement.md). The current extracted figures are in the generated docs/postlayout_stage.md (ff worst ripple 124.3 nA, mc 4 seed 7, against 143.5 nA on the last floorplan below). Added in session 3 (old floorplan, tt sample 0): shorting every extracted resistor (`pexdiag --variants allr`, or those of vss only, `vssr`) leaves the ripple unchanged (68.8 / 64.0 / 48.8 nA), so the excess is capacitive, not the ground return.

Method: mos_ff 3.6 V -40 C, seed 7 sample 3 (the worst), extracted view with chosen parasitic capacitors changed in the
netlist (`blocks/stage/diagnostics/ripple_coupling.py`: coupling moved to ground on both sides, or removed), each run through the unchanged bench.
The ripple is the p-p of the filtered o2 current over the last rotation period: in both views a negative glitch at each
interchange on top of the per-phase level steps of the element mismatch. Extracted, the o2 glitch was -113 nA against
-48 nA in the schematic; after the fix below -82..-91 nA against -42..-48 nA.

Layout before the fix (commit d14bba7), ripple o2 / o1a / o1b, overlap of the four interchanges:

| variant | o2 | o1a | o1b | overlap ns |
|---|---|---|---|---|
| as extracted | 174.0 nA | 94.8 nA | 86.6 nA | 1.02 1.13 1.17 0.58 |
| coupling between two filter nets grounded | 160.6 nA | 94.9 nA | 86.5 nA | same |
| every coupling of a filter net grounded | 134.7 nA | 91.4 nA | 89.7 nA | same |
| every parasitic C on filter nets removed | 136.2 nA | 80.7 nA | 82.9 nA | same |
| coupling cascode common-source nodes to filter nets grounded | 172.7 nA | 94.4 nA | 85.0 nA | same |
| every coupling capacitor grounded | 123.3 nA | 70.2 nA | 72.8 nA | 0.84 0.92 1.10 0.46 |
| gate lines' and gate drivers' inner nodes' C removed | 227.0 nA | 90.3 nA | 83.6 nA | 0.84 0.86 0.89 0.30 |
| the same and every coupling of a filter net grounded | 118.7 nA | 87.8 nA | 79.7 nA | 0.84 0.86 0.89 0.30 |
| every parasitic C removed | 88.3 nA | 59.7 nA | 59.2 nA | 0.49 0.49 0.55 0.25 |

Cause: capacitive coupling of the ripple-filter nets to each other and to the element nets. The slot and ladder tracks of
the three filters ran side by side in the quiet rows (n1a-n1b 25 fF, n1b-d2 27.5 fF, x(o2)-x(o1a) 15.5 fF, n1a-x(o2)
14.4 fF, n2-n1a 13 fF): an interchange's edge on one slot reached the other filters' ladders past their first pole.
The make-before-break overlap is not what sets the ff ripple: faster gate edges (their wiring C removed) shorten the
overlap but, with the coupling in place, raise the ripple (227 nA), since more charge is coupled per edge.

Fix (commit 128560c): the filter nets packed among themselves, each of their rows followed by a full-width vss track;
coupling between filter nets now <= 5.5 fF each, none to d0..d3 above 2 fF. Ripple (mc 4 seed 7, table above):
tt 119 -> 87.7 nA, ss 126 -> 96.5 nA, ff 174 -> 143.5 nA (samples 113.5 / 124.3 / 118.2 / 143.5 nA): ff still fails.

Remainder at ff, sample 3 on the fixed layout: every remaining coupling of a filter net grounded 133.8 nA; cascode nodes to
filter nets grounded 141.7 nA; every coupling grounded 123.3 nA; so no single remaining coupling carries the 13.5 nA
still to go. Tried and reverted: an empty row each side of the gate-line and driver-node shields (gate lines 73 -> 43-51 fF,
inner nodes 18-24 -> 12-16 fF, overlap about 1.0 ns, area 0.503 -> 0.557 mm2): ff worst 141.5 nA but mean 130.4 nA
against 124.9 nA (samples 124.7 / 122.0 / 133.3 / 141.5 nA), worse on three of four samples. Open: the per-edge glitch
charge (extracted about twice the schematic's) rather than any one net's coupling; the next candidates are the switch
gates' edge rate against the filter's first pole (a circuit matter: the drivers and C1) and the remaining wiring C of
the logic, which the all-C-removed variant shows is worth about 35 nA more.
