# Post-layout stage: where the extracted ripple comes from (hand-written)

Hand-written from one run of `python -m olswapdac.blocks.stage.diagnostics.ripple_coupling --corner mos_ff --vdd 3.6 --temp -40 --seed 7 --sample 3 --variants base,filt,filtall,casc,allc,noc,nocfilt,nocgate,nocgate+filtall,vssr,allr` at commit 33ba001: mos_ff 3.6 V -40 C, Monte Carlo seed 7, sample 3, one rotation
period, the extracted view with chosen parasitic capacitors or resistors changed in the netlist
(`blocks/stage/diagnostics/ripple_coupling.py`: coupling moved to ground on both sides, so each net keeps its total
capacitance; or capacitors removed; or wiring resistance shorted), each variant run through the unchanged stage
bench. The extraction is the one docs/postlayout_stage.md ran on (build/stage/pex/, kept while the layout's key
holds). The ripple is the peak-to-peak of the filtered output current over the last rotation period; the overlap
is the make-before-break overlap of each of the four interchanges.

The coupling capacitors of the extracted stage between non-supply nets, where one side is a ripple-filter net (slot
node n2, the ladder nodes of R1 and R2, the outputs) or a switches' common-source node, of 2 fF or more, as the same
run printed them (net names as Magic extracted them; role from the filter devices' and switches' connections):

| coupling C | net | role | net | role |
|---|---|---|---|---|
| 14.0 fF | `d3` | - | `m2_66680_n9730#` | c3 common source |
| 13.8 fF | `d2` | - | `m2_64976_n9570#` | c2 common source |
| 13.6 fF | `d1` | - | `m2_63272_n9410#` | c1 common source |
| 13.4 fF | `d0` | - | `m2_61568_n9250#` | c0 common source |
| 11.8 fF | `m1_95082_4123#` | n2 slot | `m2_66680_n9730#` | c3 common source |
| 9.8 fF | `m1_95082_4123#` | n2 slot | `m2_64976_n9570#` | c2 common source |
| 9.8 fF | `m1_95082_4123#` | n2 slot | `m2_61568_n9250#` | c0 common source |
| 7.9 fF | `m1_95082_4123#` | n2 slot | `m2_63272_n9410#` | c1 common source |
| 7.5 fF | `m2_63012_n8930#` | o1b R1 | `m2_63272_n9410#` | c1 common source |
| 5.7 fF | `m1_87242_3#` | - | `m1_95082_4123#` | n2 slot |
| 5.4 fF | `d0` | - | `m2_66680_n9730#` | c3 common source |
| 5.4 fF | `m2_63012_n8930#` | o1b R1 | `m2_64976_n9570#` | c2 common source |
| 5.4 fF | `m2_63012_n8930#` | o1b R1 | `m2_66680_n9730#` | c3 common source |
| 5.2 fF | `m2_62586_n8610#` | o1a R1 | `m2_64976_n9570#` | c2 common source |
| 5.2 fF | `m2_62586_n8610#` | o1a R1 | `m2_63272_n9410#` | c1 common source |
| 5.1 fF | `m2_61568_n9250#` | c0 common source | `m2_62586_n8610#` | o1a R1 |
| 5.0 fF | `m2_64976_n9570#` | c2 common source | `m2_66680_n9730#` | c3 common source |
| 4.6 fF | `m2_63272_n9410#` | c1 common source | `m2_64976_n9570#` | c2 common source |
| 4.1 fF | `m2_61568_n9250#` | c0 common source | `m2_63272_n9410#` | c1 common source |
| 3.2 fF | `m2_61568_n9250#` | c0 common source | `m2_63012_n8930#` | o1b R1 |
| 3.2 fF | `m2_62586_n8610#` | o1a R1 | `m2_66680_n9730#` | c3 common source |
| 2.2 fF | `d0` | - | `m2_62586_n8610#` | o1a R1 |

Variants (base: the extraction as it is; filt: coupling between two filter nets grounded; filtall: every coupling
of a filter net grounded; casc: coupling of the common-source nodes to filter nets grounded; allc: every coupling
capacitor grounded; noc: every parasitic capacitor removed; nocfilt: every parasitic capacitor on a filter or
common-source net removed; nocgate: every parasitic capacitor on a switch gate line or gate-driver inner node
removed; vssr, allr: the wiring resistance of vss, or of every net, shorted), from the same run:

| variant | ripple o2 | o1a | o1b | overlap ns (4 edges) |
|---|---|---|---|---|
| base | 113.2 nA | 102.7 nA | 107.7 nA | 0.82 1.02 1.04 0.46 |
| filt | 113.6 nA | 102.6 nA | 108.0 nA | 0.82 1.02 1.04 0.46 |
| filtall | 112.2 nA | 98.5 nA | 119.1 nA | 0.82 1.02 1.04 0.46 |
| casc | 111.5 nA | 101.5 nA | 108.3 nA | 0.82 1.02 1.04 0.46 |
| allc | 105.8 nA | 47.8 nA | 51.6 nA | 0.77 0.88 1.00 0.40 |
| noc | 73.5 nA | 36.0 nA | 37.9 nA | 0.48 0.50 0.55 0.25 |
| nocfilt | 113.3 nA | 56.7 nA | 55.1 nA | 0.82 1.02 1.04 0.46 |
| nocgate | 101.2 nA | 86.5 nA | 101.7 nA | 0.65 0.78 0.80 0.21 |
| nocgate+filtall | 99.9 nA | 86.1 nA | 101.9 nA | 0.65 0.78 0.80 0.21 |
| vssr | 113.3 nA | 102.7 nA | 107.5 nA | 0.82 1.02 1.04 0.46 |
| allr | 113.6 nA | 101.3 nA | 108.4 nA | 0.82 1.02 1.04 0.46 |

Reading. (The same stage in docs/postlayout_stage.md, mc 4, seed 7, two periods, at commit 33ba001: the worst
ripple at mos_ff 3.6 V -40 C is 121.2 nA extracted against 79.24 nA in the schematic; the limit is 61 nA.)

1. o1a and o1b: grounding every coupling capacitor halves their ripple (102.7 to 47.8 nA, 107.7 to 51.6 nA), and
   removing every capacitor on the filter and common-source nets does nearly the same (56.7 and 55.1 nA), while
   grounding only the couplings between filter nets (filt), every coupling of a filter net (filtall) or the
   common-source nodes' couplings to filter nets (casc) does not (o1a 98.5..102.6 nA, o1b 108.0..119.1 nA). The
   couplings that carry it are in both of the first two variants and in none of the last three: they do not touch
   a filter net, which points to the switches' common-source nodes' couplings to the element nets d0..d3 (13.4..14.0
   fF each) and to each other (4.1..5.0 fF) in the table above; the run does not single one out.
2. o2: no coupling carries its excess. Every coupling grounded leaves 105.8 nA, every capacitor on the filter and
   common-source nets removed 113.3 nA; removing the capacitance of the gate lines and the gate drivers' inner nodes
   gives 101.2 nA (faster gate edges: the overlaps shorten from 0.46..1.04 ns to 0.21..0.80 ns); only removing
   every parasitic capacitor brings it to 73.5 nA. So o2's part sits in capacitance to ground of nets that are
   neither filter, common-source nor gate nets (the element nets and the logic), which these variants do not
   single out.
3. Shorting the wiring resistance of vss (vssr) or of every net (allr) moves no output by more than 1.4 nA: the
   excess is capacitive, not the ground return.
4. The filter nets no longer couple to each other: grounding the couplings between filter nets (filt) moves no
   output by more than 0.4 nA. (An earlier floorplan ran the three filters' slot and ladder tracks side by side in
   the quiet rows; the layout of commit 128560c packs the filter nets among themselves with a full-width vss track
   after each of their rows. The diagnosis of those earlier floorplans is in git history, before this page was
   rewritten on the current layout.)

Open: which nets' capacitance to ground carries o2's excess (113.2 nA as extracted against 73.5 nA with no
parasitic capacitor at all, sample 3), and which of the common-source nodes' couplings carries o1a's and o1b's.
