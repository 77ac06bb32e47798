# Amplifier: class-AB I-to-V (issue 5)

Hand-written. Every table below names the command it was read from and the commit that command ran on (a
clean checkout); the generated reports it points to carry their own stamps.

Transistor circuit `src/olswapdac/blocks/amp/templates/amp_classab.sp.j2` (sizes from `sizing.py`, device lines from one Jinja macro that also writes CDL primitives with `cdl=True`), benches `olswapdac amp bench loopgain|settle|fft|psrr|noise|swing|all`, Verilog-A model `amp.va` (OpenVAF into build/amp/va/).

Pins: `inn` (input gate) and `fb` (lower end of RF/CF) tie to the DAC output in use; the loop-gain bench breaks the loop between them (Tian's double injection, solved explicitly; cross-checked by an open-loop AC with the gate load put back). `inp` takes VREF = 2.02 V (bandgap-derived, fixed over supply): the divider outputs need >= 2.0 V at ss/3.0 V/85 C (stage hand analysis), so the summing node sits there and 1 mA through RF = 680 Ohm spans 2.02..2.70 V (2.02 V + 1 mA x 680 Ohm). `iref` takes 10 uA from the reference block. No ideal element inside the subcircuit. DAC at the summing node in every bench: 2 pF and 1 MOhm (estimates, `sizing.py` says how they were reached).

What the rows mean (amp/spec.yaml): the loop rows (GBW, phase margin) are the worst over the output range, the
loop gain measured with the DAC sinking 0, 0.5 and 1 mA from the summing node, at the seven loop-gain conditions
(typical, the two extremes, mos_sf and mos_fs at 3.6 V -40 C and at 3.0 V 85 C). The swing rows are the outputs
with the DAC's own unipolar current, at code 0 and at full scale (the lower and the higher), into 2 kOhm || 20 pF
to mid-supply, read as the output itself at every supply. The bipolar +-5 mA sweep is a report line (the output
stage's own capability). Misses are on docs/open_figures.yaml; every bench prints PASS, OPEN (a listed miss),
FAIL or STALE, and exits 1 only on FAIL or STALE. The hand analysis of the amplifier is the generated
docs/hand_analysis.md (`olswapdac hand`).

## Measured at typical and the two extremes

Read from `olswapdac amp bench all --corner C --vdd V --temp T --mc 16 --seed 7` at commit 33ba001, one run per
column (C, V, T the column's condition; the offset is the Monte Carlo of 16 samples, seed 7):

| row (limit) | mos_tt 3.3 V 27 C | mos_ss 3 V 85 C | mos_ff 3.6 V -40 C |
|---|---|---|---|
| GBW, lowest over the output range (>= 30 MHz) | 50.43 MHz PASS (at 0 mA) | 45.74 MHz PASS (at 0 mA) | 56.35 MHz PASS (at 0 mA) |
| phase margin, lowest over the output range (>= 60 deg) | 51.12 deg OPEN (at 1 mA) | 60.82 deg PASS (at 0.5 mA) | 49.74 deg OPEN (at 1 mA) |
| full-scale settling to 0.024 % (<= 1 us) | 131 ns PASS (rise 131, fall 90 ns) | 161.5 ns PASS (rise 162, fall 83 ns) | 100 ns PASS (rise 100, fall 77 ns) |
| THD at 20 kHz (<= -80 dB) | -99.74 dB PASS | -82.74 dB PASS | -103.6 dB PASS |
| PSRR at 1 kHz (>= 60 dB) | 71.39 dB PASS | 68.7 dB PASS | 73.46 dB PASS |
| input-referred noise at 10 kHz (<= 20 nV/rtHz) | 14.35 nV/rtHz PASS | 16.62 nV/rtHz PASS | 11.94 nV/rtHz PASS |
| output swing, low end (code 0) (<= 150 mV) | 2.022 V OPEN | 2.023 V OPEN | 2.022 V OPEN |
| output swing, high end (full scale 1 mA) (>= 3.15 V) | 2.701 V OPEN | 2.777 V OPEN | 2.628 V OPEN |
| quiescent current (<= 1.5 mA) | 1.281 mA PASS | 1.286 mA PASS | 1.29 mA PASS |
| offset, Monte Carlo 16 samples seed 7 (report) | mean 0.753 mV, sigma 0.618 mV | mean 0.871 mV, sigma 0.678 mV | mean 0.688 mV, sigma 0.568 mV |
| output stage with a bipolar +-5 mA test current (report) | 0.032..3.169 V (679.0 Ohm within 1 %) | 0.038..2.867 V (754.1 Ohm within 1 %) | 0.027..3.471 V (606.3 Ohm within 1 %) |

Loop gain at each point of the output range (Tian; GBW MHz / PM deg; the rows take the lowest of each), read from
the same runs at typical and the extremes and, at the four further conditions, from
`olswapdac amp bench loopgain --corner C --vdd V --temp T` at commit 33ba001:

| condition | 0 mA (out 2.02 V) | 0.5 mA | 1 mA (full scale) | GBW row | PM row |
|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | 50.4 / 70.3 | 66.2 / 59.6 | 79.5 / 51.1 | 50.4 (0 mA) PASS | 51.1 (1 mA) OPEN |
| mos_ss 3 V 85 C | 45.7 / 73.4 | 61.1 / 60.8 | 46.5 / 80.0 | 45.7 (0 mA) PASS | 60.8 (0.5 mA) PASS |
| mos_ff 3.6 V -40 C | 56.4 / 66.2 | 71.5 / 57.8 | 86.3 / 49.7 | 56.4 (0 mA) PASS | 49.7 (1 mA) OPEN |
| mos_sf 3.6 V -40 C | 61.7 / 63.3 | 78.2 / 50.9 | 92.8 / 41.3 | 61.7 (0 mA) PASS | 41.3 (1 mA) OPEN |
| mos_sf 3 V 85 C | 41.8 / 74.5 | 55.4 / 66.7 | 56.0 / 70.1 | 41.8 (0 mA) PASS | 66.7 (0.5 mA) PASS |
| mos_fs 3.6 V -40 C | 62.3 / 63.2 | 78.8 / 51.0 | 93.3 / 41.6 | 62.3 (0 mA) PASS | 41.6 (1 mA) OPEN |
| mos_fs 3 V 85 C | 42.4 / 74.3 | 55.9 / 66.5 | 55.7 / 70.6 | 42.4 (0 mA) PASS | 66.5 (0.5 mA) PASS |

Why the phase margin falls toward full scale: the output sources the DAC's current through RF on top of the load
current, so the output device's current and gm rise with the code; the crossover lies above the Miller branches'
nulling zero (21 MHz in the hand analysis, docs/hand_analysis.md), where the loop gain scales with the output
device's gm, and rises with it (typical: 50.4 MHz at 0 mA, 79.5 MHz at 1 mA) toward the first stage's
non-dominant poles. At 3.0 V 85 C full scale puts the output 0.22 V from the rail (3.0 V - 2.777 V, the swing
run's full-scale output at mos_ss), the gain falls, and the crossover with it (46.5 MHz at 1 mA against 61.1 MHz at
0.5 mA): there the 0.5 mA point is the worst (mos_ss 60.8 deg, 0.8 deg above the limit).

The swing rows with the DAC's own current (0..1 mA): code 0 at 2.022 V (tt, ff) and 2.023 V (ss), full scale 2.701 V (tt), 2.777 V (ss 3.0 V 85 C) and 2.628 V (ff
3.6 V -40 C): 0.61..0.75 V of output span (2.628 - 2.022 V at ff, 2.777 - 2.023 V at ss) against the 3.0 V
(0.15..3.15 V) of the specification; both ends are listed misses at all three conditions (docs/open_figures.yaml;
at 3.0 V the high end's limit lies above the rail, out of reach by arithmetic). The output stage
itself reaches further with a bipolar test current (the report row of the first table). The same figures on the
extracted layout: docs/postlayout_amp.md (generated).

## R/C cross pairs of the loop (issue 13)

`amp/spec.yaml` pairs each MOS corner with res_*/cap_* sections (`rc_pairing`: ss with res_wcs/cap_wcs, ff with
res_bcs/cap_bcs, tt/sf/fs with typ). Phase margin in degrees, the worst over the output range, schematic, read from
`olswapdac amp bench loopgain --corner C --vdd V --temp T --res R --cap C` at commit 33ba001 (the paired column from the
runs of the section above), each with the verdict the bench printed:

| MOS corner, supply, temperature | res_bcs/cap_bcs | res_typ/cap_typ | res_wcs/cap_wcs | res_bcs/cap_wcs | res_wcs/cap_bcs |
|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | 59.8 FAIL | 51.1 OPEN (paired) | 42.4 OPEN |  |  |
| mos_ss 3 V 85 C | 70.1 PASS |  | 60.8 PASS (paired) |  |  |
| mos_ff 3.6 V -40 C | 49.7 OPEN (paired) | 40.1 FAIL | 31.9 OPEN |  |  |
| mos_sf 3.6 V -40 C | 50.8 FAIL | 41.3 OPEN (paired) | 33.0 OPEN | 49.1 FAIL | 35.6 FAIL |
| mos_fs 3.6 V -40 C | 51.2 FAIL | 41.6 OPEN (paired) | 33.3 OPEN |  |  |

The resistor section moves the phase margin more than any MOS corner: at mos_sf 3.6 V -40 C, res_wcs with cap_bcs
gives 35.6 deg against 49.1 deg with res_bcs and cap_wcs (13.5 deg apart). RF and the Miller branches' nulling
resistors are rppd, and a high R moves the nulling zero and the feedback network's pole while the MIM capacitors
move less. The pairing's ff with res_bcs/cap_bcs is therefore not the loop's worst case; ff 3.6 V -40 C with
res_wcs/cap_wcs is (31.9 deg). The sign-off and CI run the loop at the high-R cross pairs (`loopgain_cross` of
amp/spec.yaml: tt, ff, sf and fs with res_wcs/cap_wcs), whose misses are listed (OPEN). The other pairs of the table
are no datasheet condition and no open-list entry: their misses print FAIL. GBW passes at every pair of the table
(lowest 37.66 MHz, mos_ss 3.0 V 85 C with res_bcs/cap_bcs).

## Second readings (cross-checks)

The first table's loop, settling, THD, PSRR and noise lines carry a second reading each; read from the same
`olswapdac amp bench all --corner C --vdd V --temp T --mc 16 --seed 7` runs at commit 33ba001:

| bench | second method | mos_tt 3.3 V 27 C | mos_ss 3 V 85 C | mos_ff 3.6 V -40 C |
|---|---|---|---|---|
| loop gain (Tian), GBW row's point | open-loop AC, gate load put back | GBW 50.43 / 50.4 MHz (0 mA) | GBW 45.74 / 45.7 MHz (0 mA) | GBW 56.35 / 56.4 MHz (0 mA) |
| loop gain (Tian), PM row's point | open-loop AC, gate load put back | PM 51.12 / 50.5 deg (1 mA) | PM 60.82 / 60.1 deg (0.5 mA) | PM 49.74 / 48.9 deg (1 mA) |
| noise | 4kTR of an ideal 10 kOhm through the same readback (simulated / analytic) | 12.875 / 12.875 nV/rtHz (-0.000 %) | 14.064 / 14.064 nV/rtHz (-0.000 %) | 11.347 / 11.347 nV/rtHz (-0.000 %) |
| settling (last exit from the band), rise / fall | exponential fit of the error envelope's tail, read at the band (`settle_tail_fit`), same waveform | 131 / 90 vs 131 / 91 ns | 162 / 83 vs 160 / 92 ns | 100 / 77 vs 98 / 78 ns |
| THD at 20 kHz | least-squares fit of DC + harmonics 1..6 on the same coherent samples, no window (`thd_lsq`) | -99.74 vs -100.3 dB | -82.74 vs -82.8 dB | -103.6 vs -104.1 dB |
| PSRR at 1 kHz (AC) | DC sweep of the supply +-50 mV at mid-scale, chord slope (`psrr_dc`) | 71.39 vs 71.39 dB | 68.7 vs 68.71 dB | 73.46 vs 73.47 dB |
| THD bench floor | the same fft bench with an ideal op-amp stand-in | -156.0 dB | -156.0 dB | -156.0 dB |

Settling read three ways, from
`python -m olswapdac.blocks.amp.diagnostics.cross_checks --what slew,steps,vamodel,system` at commit 33ba001 (its `slew` table: the bench's last exit from the band, the exponential fit of the error envelope's
tail, and the hand estimate from the measured slew rate and a single pole, tau = RF CF + 1/(2 pi GBW) over
ln(1/2.4e-4) = 8.3 time constants, GBW at zero DAC current):

| condition | settling rise / fall (bench) | tail fit rise / fall | tail time constant rise / fall | hand: slew + single pole | slew rate rise / fall | tau |
|---|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | 131.0 / 90.5 ns | 130.7 / 90.6 ns | 20.5 / 25.2 ns | 71 ns | 62 / 38 V/us | 7.2 ns |
| mos_ss 3 V 85 C | 161.5 / 83.5 ns | 160.2 / 91.6 ns | 27.0 / 38.3 ns | 76 ns | 62 / 37 V/us | 7.6 ns |
| mos_ff 3.6 V -40 C | 100.0 / 77.5 ns | 98.4 / 78.1 ns | 24.5 / 15.9 ns | 67 ns | 60 / 38 V/us | 6.9 ns |

The bench's two readings agree to 1.6 ns on the figure in force (the slower direction; 98.4 against 100.0 ns at
mos_ff) and to 8.1 ns on the faster direction (mos_ss fall, 91.6 against 83.5 ns). The hand single-pole + slew
estimate does not reproduce the measurement: 67..76 ns against 100..161.5 ns measured (1.5..2.1 times longer). The
error tail decays with a time constant of 20.5..27.0 ns on the rising step (fit), about three times the single-pole
6.9..7.6 ns: a slower settling component (a pole-zero doublet; candidates the degenerated PMOS mirror load and the
RZ/Cc zeros; not traced) sets the end of the step. It costs nothing against the 1 us limit (6.2 times margin at
mos_ss). tests/blocks/amp/test_amp_benches.py holds the hand figure as a lower bound and the two readings within 5 %
(rise) and 15 % (fall) at typical.

## Planted faults (tests/faults/amp/)

The specification's planted fault halves the compensation capacitor and expects phase margin and settling to
fail; with both Miller branches removed (comp_open) is the project's further case for the settling row. Each is a
patch (tests/faults/amp/comp_half.patch, comp_open.patch) that tests/faults/test_amp_faults.py applies to a copy of
the project before it runs `olswapdac amp bench loopgain|settle` from the copy at the seven loop-gain conditions
(comp_open: settling at typical and the two extremes); the product has no fault switch. A patched copy's check is
judged by its plain verdict: an open-list entry never excuses a planted fault, except the entries that name it as
not caught (comp_half on settling). The tables below were made at commit 33ba001 with the `--fault` option the
amplifier's bench had then; the copies give the same figures (phase margin and settling at every condition, to
the digits shown): `python -m pytest -s tests/faults/test_amp_faults.py` on a clean clone of d72656c.

comp_half, read from `olswapdac amp bench loopgain --corner C --vdd V --temp T --fault comp_half` at commit 33ba001 (the
unfaulted points from the runs of the first section); phase margin in degrees:

| condition | PM with comp_half, lowest (at) | 0 mA / 0.5 mA / 1 mA with comp_half | unfaulted 0 mA / 0.5 mA / 1 mA | cost at 0 mA | cost at the unfaulted worst point | GBW with comp_half |
|---|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | 44.54 deg FAIL (1 mA) | 49.7 / 47.3 / 44.5 | 70.3 / 59.6 / 51.1 | 20.6 deg | 6.6 deg (1 mA) | 52.0 MHz PASS |
| mos_ss 3 V 85 C | 50.86 deg FAIL (0.5 mA) | 54.5 / 50.9 / 64.0 | 73.4 / 60.8 / 80.0 | 18.9 deg | 10.0 deg (0.5 mA) | 46.5 MHz PASS |
| mos_ff 3.6 V -40 C | 40.59 deg FAIL (1 mA) | 43.9 / 42.7 / 40.6 | 66.2 / 57.8 / 49.7 | 22.3 deg | 9.1 deg (1 mA) | 58.8 MHz PASS |
| mos_sf 3.6 V -40 C | 38.71 deg FAIL (1 mA) | 47.5 / 43.4 / 38.7 | 63.3 / 50.9 / 41.3 | 15.8 deg | 2.6 deg (1 mA) | 60.2 MHz PASS |
| mos_sf 3 V 85 C | 49.71 deg FAIL (0.5 mA) | 50.8 / 49.7 / 54.0 | 74.5 / 66.7 / 70.1 | 23.7 deg | 17.0 deg (0.5 mA) | 45.4 MHz PASS |
| mos_fs 3.6 V -40 C | 38.94 deg FAIL (1 mA) | 47.4 / 43.4 / 38.9 | 63.2 / 51.0 / 41.6 | 15.8 deg | 2.7 deg (1 mA) | 60.8 MHz PASS |
| mos_fs 3 V 85 C | 49.60 deg FAIL (0.5 mA) | 50.6 / 49.6 / 54.2 | 74.3 / 66.5 / 70.6 | 23.7 deg | 16.9 deg (0.5 mA) | 45.9 MHz PASS |

Halving Cc fails the phase margin at all seven conditions (38.7..50.9 deg) while GBW passes (45.4..60.8 MHz). Since
the unfaulted phase margin also misses at four conditions (listed), tests/faults/test_amp_faults.py also holds
that the fault moves the figure: halving Cc costs 15.8..23.7 deg at code 0 at every loop-gain condition, but only
2.6 and 2.7 deg at the worst (1 mA) point of mos_sf and mos_fs at 3.6 V -40 C, where the unfaulted loop is already
at 41.3 and 41.6 deg. There the fault is told apart by the plain verdict of the patched copy's check (an
open-list entry of the design does not excuse it), not by a margin.

Settling with comp_half: the settling bench at its own step and tolerance (0.5 ns, reltol 1e-4) and 10x finer,
100x tighter (0.05 ns, reltol 1e-6), both step directions, with the peak overshoot of each step; the `steps` table
of `python -m olswapdac.blocks.amp.diagnostics.cross_checks --what slew,steps,vamodel,system` at commit 33ba001:

| condition | fault | settling rise / fall, 0.5 ns, reltol 1e-4 | 0.05 ns, reltol 1e-6 | overshoot rise / fall |
|---|---|---|---|---|
| mos_tt 3.3 V 27 C | none | 131.0 / 90.5 ns | 131.4 / 90.8 ns | 0.00 / 3.0 % |
| mos_tt 3.3 V 27 C | comp_half | 67.5 / 59.0 ns | 67.5 / 59.1 ns | 3.55 / 16.2 % |
| mos_ss 3 V 85 C | none | 161.5 / 83.5 ns | 161.7 / 83.8 ns | 0.33 / 1.1 % |
| mos_ss 3 V 85 C | comp_half | 84.0 / 66.5 ns | 84.3 / 62.6 ns | 3.10 / 13.7 % |
| mos_ff 3.6 V -40 C | none | 100.0 / 77.5 ns | 100.4 / 77.5 ns | 0.26 / 5.1 % |
| mos_ff 3.6 V -40 C | comp_half | 52.5 / 52.5 ns | 52.6 / 52.1 ns | 5.76 / 19.4 % |
| mos_sf 3.3 V 27 C | none | 133.0 / 91.5 ns | 133.0 / 92.0 ns | 0.00 / 3.1 % |
| mos_sf 3.3 V 27 C | comp_half | 68.0 / 59.0 ns | 68.1 / 58.6 ns | 3.40 / 16.4 % |
| mos_fs 3.3 V 27 C | none | 129.5 / 90.5 ns | 129.7 / 90.9 ns | 0.03 / 3.1 % |
| mos_fs 3.3 V 27 C | comp_half | 66.5 / 59.0 ns | 66.9 / 59.2 ns | 3.69 / 16.1 % |

The finer step and the 100x tighter reltol move no settling time by more than 3.9 ns (mos_ss with comp_half,
falling step: 66.5 against 62.6 ns). The finding is genuine: halving Cc doubles the slew rate (I_tail/Cc) while
the crossover hardly moves, and at 39..51 deg of phase margin the ringing (up to 19.4 % overshoot on the falling
step) dies out within tens of ns, so the faulted amplifier settles about twice as fast as the unfaulted one (67.5
against 131.0 ns at typical). Settling to 0.024 % in 1 us cannot catch a halved Cc here: comp_half's settling
case is on the open list as a planted fault its check does not catch, with its figure; the phase margin catches
the fault.

Where the settling row does start to catch a shrunk Miller capacitor: docs/amp_comp_sweep.md (generated by
`python -m olswapdac.blocks.amp.diagnostics.miller_cap_sweep`, k = 1 .. 0.1 at typical, with its hand bound).

comp_open, read from `olswapdac amp bench loopgain --corner C --vdd V --temp T --fault comp_open` and
`olswapdac amp bench settle --corner C --vdd V --temp T --fault comp_open` at commit 33ba001:

| condition | phase margin (Tian / open-loop AC), lowest | GM | GBW | settling |
|---|---|---|---|---|
| mos_tt 3.3 V 27 C | -33.8 / -34.9 deg FAIL (0 mA) | -19.9 dB | 74.0 MHz | never (inf) FAIL |
| mos_ss 3 V 85 C | -30.6 / -31.7 deg FAIL (0 mA) | -18.7 dB | 66.5 MHz | never (inf) FAIL |
| mos_ff 3.6 V -40 C | -37.6 / -38.9 deg FAIL (0 mA) | -21.0 dB | 83.1 MHz | never (inf) FAIL |

## Verilog-A model against the transistor circuit

Parameters from the transistor circuit's own operating point at each condition (`verilog_a_model.py`); loop gain at
zero DAC current (the model is fitted there); transistor / model, the `vamodel` table of
`python -m olswapdac.blocks.amp.diagnostics.cross_checks --what slew,steps,vamodel,system` at commit 33ba001:

| condition | GBW transistor / model | phase margin | settling 0.024 % |
|---|---|---|---|
| mos_tt 3.3 V 27 C | 50.4 / 46.2 MHz | 70.3 / 82.4 deg | 131.0 / 124.5 ns |
| mos_ss 3 V 85 C | 45.7 / 37.9 MHz | 73.4 / 85.4 deg | 161.5 / 127.0 ns |
| mos_ff 3.6 V -40 C | 56.3 / 56.5 MHz | 66.2 / 77.7 deg | 100.0 / 117.5 ns |

Stated tolerance (tests/blocks/amp/test_amp_vamodel.py): GBW 20 %, settling 25 %, phase margin 16 deg.

## System bench (stage into amplifier, `bench.system`)

The stage's 2I output (olswapdac.blocks.stage, nominal, rotation on) into the summing node; I(o2) is averaged over
whole rotation periods, RF is the swing bench's chord at that current, and (out - inn) is held against |I| x RF.
From the `system` table of
`python -m olswapdac.blocks.amp.diagnostics.cross_checks --what slew,steps,vamodel,system` at commit 33ba001:

| condition | periods averaged | I(o2) | RF chord (swing bench) | averaged out | (out - inn) vs abs(I) x RF | output ripple p-p |
|---|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | 2 | -250.48 uA | 679.6 Ohm | 2.1911 V | 6.8e-07 | 14.0 uV |
| mos_tt 3.3 V 27 C | 1 | -250.48 uA | 679.6 Ohm | 2.1911 V | 6.8e-07 | 14.0 uV |
| mos_ss 3 V 85 C | 1 | -250.27 uA | 755.0 Ohm | 2.2099 V | 8.7e-07 | 4.5 uV |
| mos_ff 3.6 V -40 C | 1 | -250.57 uA | 606.8 Ohm | 2.1728 V | 5.4e-07 | 20.3 uV |

(out - inn) agrees with |I| x RF to within 8.7e-7 at each condition. RF at mos_ss 3.0 V 85 C is 755.0 Ohm, +11.0 %
on 680 Ohm (755.0 / 680 = 1.110), a little beyond the +10 % the hand analysis assumed for rppd; it stays under the
hand bound of 773 Ohm (0.85 V / (1 mA x 1.1)): full scale then reaches 2.02 + 0.755 = 2.78 V, 0.22 V below the
3.0 V rail. tests/blocks/amp/test_amp_system.py holds RF under that bound at each condition. Monte Carlo of the
system bench is not run.

## Plots

![Bode](amp_bode.png) ![step](amp_step.png) ![spectrum](amp_spectrum.png)
Made by `python -m olswapdac.blocks.amp.diagnostics.plots --corner mos_tt --vdd 3.3 --temp 27` at commit 33ba001: the loop gain at mos_tt 3.3 V 27 C at 1 mA, the phase-margin row's point (GBW 79.5 MHz, PM 51.1 deg there), the
full-scale step (settling 131 ns) and the 20 kHz spectrum (THD -99.7 dB), from the datasheet's loopgain, settle
and fft benches (the plots they write into build/amp/, copied into docs/).

## Layout (`olswapdac layout amp`)

The amplifier is laid out whole (`src/olswapdac/blocks/amp/layout.py`), every device of `amp_classab` as the
template writes it in CDL, in four stacked `rowroute` rows merged into one flat cell (bottom to top):

- caps: CF, RF (rppd, one segment), CC1, CC2 (cap_cmim);
- pair: input pair M1/M2 side by side (same generator cell, same height, 2 um apart), tail M5 and its reference
  MB0, the NMOS replica stack MRAN/MRN, their source rppds;
- mixed: PMOS bias MB2, MIP (n-well at the left), NMOS bias MB1, MIN, MBN, nulling resistors RZ1/RZ2, source rppds;
- prow: PMOS MBP, replica MRAP/MRP, load mirror M3/M4, MAP, output MP (one n-well), then MAN and output MN,
  source rppds.

Each row has its own guard ring and two track channels. The rows are routed with `rowroute.build(..., pack=True)`:
a metal3 track spans only its own vias, tracks share a channel level when their spans do not overlap (left-edge
packing), and a net on both sides of the row gets its metal4 link near its terminals. Every net that two rows
share gets one vertical metal4 strap; no strap runs over the input pair. Pins are labelled once, as ports in the
template's pin order (the extracted subcircuit keeps it); internal nets carry plain labels, so the extraction
names x, y, d1, tail as the template does. Each resistor gets the fewest odd number of segments no longer than its
row's device height (`amp.res_folds`): every extra segment of a folded rppd adds two contact heads that the
template's single rppd has not, and LVS, which adds the segment lengths, cannot see them
(tests/blocks/amp/test_amp_layout.py holds the added heads within 2.2 % of any resistor).

Read from `olswapdac layout amp` at commit 0cb5d3d (the fault-free run), every KLayout check on the GDS the command
wrote (EXTBlock drawn over its 25 PolyRes shapes; README, `olswapdac layout`): the KLayout DRC with the kit's full
deck (no density) is clean and KLayout LVS reports "netlists match". Magic's own drc(full) reports 42 boxes, all MIM.e (MiM
to unrelated metal6), which the KLayout sign-off deck does not report: Magic's rule has no nets and takes the caps'
own top-plate straps for unrelated metal6. Measured with nets (tools/mim_spacing.py), 42 of 42 lie on TopMetal1
tied to their MIM through Vmim, and no TopMetal1 of another net lies within 0.6 um of any of the 14 MIMs; the flow
fails on a Magic box it cannot explain so. Extraction: 273 X-calls, 235 R, 1849 C. **Area: the bounding box is
215.5 um x 196.4 um = 0.042 mm2, within the 0.05 mm2 limit.** Planted layout faults and LVS damages, each a patch
on a copy judged by the whole `olswapdac layout amp` (tests/faults/test_layout_faults.py): RF's top end not
connected to `out` (amp/open_rf.patch) fails LVS alone; a metal3 sliver 0.1 um from the `out` track
(amp/spacing.patch) fails the kit's DRC (M3.b) and Magic's DRC, LVS matching; the LVS reference's W of MB0 one
5 nm grid step off (amp/lvs_mos_w.patch) fails LVS alone, DRC clean. These verdicts are what
`python -m pytest tests/faults/test_layout_faults.py` asserts; it passed in `.ci/run` on a clean clone of 0cb5d3d,
where each copy's KLayout checks read the GDS its layout command wrote.

Pictures: docs/layout.md.

### Where the layout parasitics cost GBW

`python -m olswapdac.blocks.amp.diagnostics.parasitic_loop_gain` extracts the layout afresh, runs the unchanged
loop-gain bench (typical, zero DAC current) on several views and prints the extracted capacitance per net. "without
C on N" removes the top-level parasitic capacitors touching nets N from the C-only view; "*" all top-level ones,
"**" every parasitic C, also those inside the device cells. Read from
`python -m olswapdac.blocks.amp.diagnostics.parasitic_loop_gain --strip x,y,d1,tail inn,fb,out '*' '**' --top 16` at commit 33ba001:

| net | extracted C (C-only view) |
|---|---|
| vss | 780 fF |
| vdd | 483 fF |
| y | 269 fF |
| out | 266 fF |
| pb | 245 fF |
| iref | 228 fF |
| d1 | 169 fF |
| x | 144 fF |
| vbn | 143 fF |
| tail | 129 fF |
| vbp | 113 fF |
| inp | 105 fF |
| inn | 105 fF |
| fb | 88 fF |
| smbp | 55 fF |
| rp | 51 fF |

| view | GBW | PM |
|---|---|---|
| schematic | 50.43 MHz | 70.3 deg |
| C only | 44.10 MHz | 70.1 deg |
| R+C | 44.08 MHz | 70.1 deg |
| C only without C on x,y,d1,tail | 45.17 MHz | 70.7 deg |
| C only without C on inn,fb,out | 44.25 MHz | 70.2 deg |
| C only without C on * | 45.13 MHz | 70.9 deg |
| C only without C on ** | 48.67 MHz | 71.7 deg |

At typical and zero DAC current the extracted layout costs 6.3 MHz of GBW (44.10 against 50.43 MHz, C only); R
adds nothing measurable (44.08 MHz with R+C). Removing the top-level wiring capacitance of the first stage's nodes
x, y, d1 and tail gives back 1.07 MHz (45.17 MHz), that of the summing node and the output (inn, fb, out) 0.15 MHz,
every top-level capacitor 1.03 MHz (45.13 MHz); removing also the capacitance inside the device cells (poly and
metal of the generated devices, rppd bodies) gives back 4.57 MHz (48.67 MHz), so most of the loss sits in the
device cells, not in the wiring. 1.76 MHz remain with no parasitic capacitance at all (48.67 against 50.43 MHz),
not traced here. The phase margin at that point stays within 1.4 deg of the schematic's 70.3 deg in every view (70.1..71.7 deg).
The extracted loop over the output range at the seven loop-gain conditions, settling and THD: docs/postlayout_amp.md
(generated). An earlier one-row layout, whose tracks ran the whole row and whose resistors were folded into more
segments, lost more; the fix was the floorplan (four rows, packed tracks) and the folding, not a re-size: the
schematic sizes are unchanged.
