# Amplifier: class-AB I-to-V (issue 5)

Transistor circuit `src/olswapdac/blocks/amp/templates/amp_classab.sp.j2` (sizes from `sizing.py`, device lines from one Jinja macro that also writes CDL primitives with `cdl=True`), benches `olswapdac amp bench loopgain|settle|fft|psrr|noise|swing|all`, Verilog-A model `amp.va` (OpenVAF into build/amp/va/).

Pins: `inn` (input gate) and `fb` (lower end of RF/CF) tie to the DAC output in use; the loop-gain bench breaks the loop between them (Tian's double injection, solved explicitly; cross-checked by an open-loop AC with the gate load put back). `inp` takes VREF = 2.02 V (bandgap-derived, fixed over supply): the divider outputs need >= 2.0 V at ss/3.0 V/85 C (stage hand analysis), so the summing node sits there and 1 mA through RF = 680 Ohm spans 2.02..2.70 V. `iref` takes 10 uA from the reference block. No ideal element inside the subcircuit. DAC at the summing node in every bench: 2 pF and 1 MOhm (estimate, see sizing.py).

What the rows mean (issue 12, items 5 and 6): the loop rows (GBW, phase margin) are the worst over the output
range, the loop gain measured with the DAC sinking 0, 0.5 and 1 mA from the summing node (out = VREF + I RF at
2.02, 2.36, 2.70 V at typical), at the seven loop-gain conditions of amp/spec.yaml (typical, the two extremes,
mos_sf and mos_fs at 3.6 V -40 C and at 3.0 V 85 C). The swing rows are the outputs with the DAC's own unipolar
current, at code 0 and at full scale (the lower and the higher), into 2 kOhm || 20 pF to mid-supply; the high end
is referred to 3.3 V below 3.3 V only (amp/spec.yaml says why). The bipolar +-5 mA sweep the swing rows used to
be is now a report line (the output stage's capability). Misses are on docs/open_figures.yaml (issue 18, the
amplifier redesigned as the DAC's output stage); every bench prints PASS, OPEN (a listed miss), FAIL or STALE,
and exits 1 only on FAIL or STALE.

## Measured (olswapdac amp bench all --mc 16 --seed 7 --jobs 3, typical and two extremes; loopgain at the cross corners)

```
PASS   Unity-loop-gain frequency (GBW)                              50.43 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_tt 3.3 V 27 C: lowest at 0 mA (0.5 mA: 66.2, 1 mA: 79.5 MHz; open-loop AC there 50.4 MHz)
OPEN   Phase margin                                                 51.12 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_tt 3.3 V 27 C: lowest at 1 mA (0 mA: 70.3, 0.5 mA: 59.6 deg; open-loop AC there 50.5 deg; GM 8.5 dB)  [miss on the open list, issue 18]
PASS   Full-scale settling to 0.024 %                                  131 ns  limit            <= 1 us  (brief <= 1 us)  mos_tt 3.3 V 27 C (rise 131 ns, fall 90 ns; tail-fit reading 131 / 91 ns)
fft bench floor (ideal op-amp stand-in in the bench): THD -156.0 dB
PASS   THD at 20 kHz                                                -99.74 dB  limit          <= -80 dB  (brief <= -80 dB)  mos_tt 3.3 V 27 C (least-squares harmonic fit, no window: -100.3 dB)
PASS   PSRR at 1 kHz                                                 71.39 dB  limit           >= 60 dB  (brief >= 60 dB)  mos_tt 3.3 V 27 C at 1 kHz (DC sweep of the supply: 71.39 dB)
noise bench check: ideal 10 kOhm 12.875 nV/rtHz, 4kTR 12.875 nV/rtHz (-0.000 %)
PASS   Input-referred noise at 10 kHz                           14.35 nV/rtHz  limit      <= 20 nV/rtHz  (brief <= 20 nV/rtHz)  mos_tt 3.3 V 27 C (output 14.4 nV/rtHz)
OPEN   Output swing, low end into 2 kOhm || 20 pF                     2.022 V  limit          <= 150 mV  (brief 0.15 V)  mos_tt 3.3 V 27 C (DAC current 0..1 mA: code 0 2.022 V, full scale 1 mA 2.701 V)  [miss on the open list, issue 18]
OPEN   Output swing, high end into 2 kOhm || 20 pF                    2.701 V  limit          >= 3.15 V  (brief 3.15 V)  mos_tt 3.3 V 27 C (DAC current 0..1 mA: code 0 2.022 V, full scale 1 mA 2.701 V)  [miss on the open list, issue 18]
PASS   Quiescent current                                             1.281 mA  limit          <= 1.5 mA  (brief <= 1.5 mA)  mos_tt 3.3 V 27 C (no DAC current; incl. 10 uA reference current)
report output-stage capability (bipolar +-5 mA sweep, not a datasheet row; mos_tt 3.3 V 27 C): incremental transimpedance within 1 % of 679.0 Ohm from 0.032 V to 3.169 V (input -2.93 .. +1.69 mA)
report offset MC (16 samples, seed 7, mos_tt 3.3 V 27 C): mean 0.753 mV, sigma 0.618 mV
exit 0
PASS   Unity-loop-gain frequency (GBW)                              45.74 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_ss 3 V 85 C: lowest at 0 mA (0.5 mA: 61.1, 1 mA: 46.5 MHz; open-loop AC there 45.7 MHz)
PASS   Phase margin                                                 60.82 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_ss 3 V 85 C: lowest at 0.5 mA (0 mA: 73.4, 1 mA: 80.0 deg; open-loop AC there 60.1 deg; GM 10.0 dB)
PASS   Full-scale settling to 0.024 %                                161.5 ns  limit            <= 1 us  (brief <= 1 us)  mos_ss 3 V 85 C (rise 162 ns, fall 83 ns; tail-fit reading 160 / 92 ns)
fft bench floor (ideal op-amp stand-in in the bench): THD -156.0 dB
PASS   THD at 20 kHz                                                -82.74 dB  limit          <= -80 dB  (brief <= -80 dB)  mos_ss 3 V 85 C (least-squares harmonic fit, no window: -82.8 dB)
PASS   PSRR at 1 kHz                                                  68.7 dB  limit           >= 60 dB  (brief >= 60 dB)  mos_ss 3 V 85 C at 1 kHz (DC sweep of the supply: 68.71 dB)
noise bench check: ideal 10 kOhm 14.064 nV/rtHz, 4kTR 14.064 nV/rtHz (-0.000 %)
PASS   Input-referred noise at 10 kHz                           16.62 nV/rtHz  limit      <= 20 nV/rtHz  (brief <= 20 nV/rtHz)  mos_ss 3 V 85 C (output 16.6 nV/rtHz)
OPEN   Output swing, low end into 2 kOhm || 20 pF                     2.023 V  limit          <= 150 mV  (brief 0.15 V)  mos_ss 3 V 85 C (DAC current 0..1 mA: code 0 2.023 V, full scale 1 mA 2.777 V)  [miss on the open list, issue 18]
OPEN   Output swing, high end into 2 kOhm || 20 pF                    3.077 V  limit          >= 3.15 V  (brief 3.15 V)  mos_ss 3 V 85 C (DAC current 0..1 mA: code 0 2.023 V, full scale 1 mA 2.777 V, referred to 3.3 V: + 0.3 V)  [miss on the open list, issue 18]
PASS   Quiescent current                                             1.286 mA  limit          <= 1.5 mA  (brief <= 1.5 mA)  mos_ss 3 V 85 C (no DAC current; incl. 10 uA reference current)
report output-stage capability (bipolar +-5 mA sweep, not a datasheet row; mos_ss 3 V 85 C): incremental transimpedance within 1 % of 754.1 Ohm from 0.038 V to 2.867 V (input -2.63 .. +1.12 mA)
report offset MC (16 samples, seed 7, mos_ss 3 V 85 C): mean 0.871 mV, sigma 0.678 mV
exit 0
PASS   Unity-loop-gain frequency (GBW)                              56.35 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_ff 3.6 V -40 C: lowest at 0 mA (0.5 mA: 71.5, 1 mA: 86.3 MHz; open-loop AC there 56.4 MHz)
OPEN   Phase margin                                                 49.74 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_ff 3.6 V -40 C: lowest at 1 mA (0 mA: 66.2, 0.5 mA: 57.8 deg; open-loop AC there 48.9 deg; GM 7.8 dB)  [miss on the open list, issue 18]
PASS   Full-scale settling to 0.024 %                                  100 ns  limit            <= 1 us  (brief <= 1 us)  mos_ff 3.6 V -40 C (rise 100 ns, fall 77 ns; tail-fit reading 98 / 78 ns)
fft bench floor (ideal op-amp stand-in in the bench): THD -156.0 dB
PASS   THD at 20 kHz                                                -103.6 dB  limit          <= -80 dB  (brief <= -80 dB)  mos_ff 3.6 V -40 C (least-squares harmonic fit, no window: -104.1 dB)
PASS   PSRR at 1 kHz                                                 73.46 dB  limit           >= 60 dB  (brief >= 60 dB)  mos_ff 3.6 V -40 C at 1 kHz (DC sweep of the supply: 73.47 dB)
noise bench check: ideal 10 kOhm 11.347 nV/rtHz, 4kTR 11.347 nV/rtHz (-0.000 %)
PASS   Input-referred noise at 10 kHz                           11.94 nV/rtHz  limit      <= 20 nV/rtHz  (brief <= 20 nV/rtHz)  mos_ff 3.6 V -40 C (output 11.9 nV/rtHz)
OPEN   Output swing, low end into 2 kOhm || 20 pF                     2.022 V  limit          <= 150 mV  (brief 0.15 V)  mos_ff 3.6 V -40 C (DAC current 0..1 mA: code 0 2.022 V, full scale 1 mA 2.628 V)  [miss on the open list, issue 18]
OPEN   Output swing, high end into 2 kOhm || 20 pF                    2.628 V  limit          >= 3.15 V  (brief 3.15 V)  mos_ff 3.6 V -40 C (DAC current 0..1 mA: code 0 2.022 V, full scale 1 mA 2.628 V)  [miss on the open list, issue 18]
PASS   Quiescent current                                              1.29 mA  limit          <= 1.5 mA  (brief <= 1.5 mA)  mos_ff 3.6 V -40 C (no DAC current; incl. 10 uA reference current)
report output-stage capability (bipolar +-5 mA sweep, not a datasheet row; mos_ff 3.6 V -40 C): incremental transimpedance within 1 % of 606.3 Ohm from 0.027 V to 3.471 V (input -3.29 .. +2.39 mA)
report offset MC (16 samples, seed 7, mos_ff 3.6 V -40 C): mean 0.688 mV, sigma 0.568 mV
exit 0
```

The loop gain at the four further loop-gain conditions (`olswapdac amp bench loopgain --corner ... --vdd ... --temp ...`):

```
PASS   Unity-loop-gain frequency (GBW)                              61.68 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_sf 3.6 V -40 C: lowest at 0 mA (0.5 mA: 78.2, 1 mA: 92.8 MHz; open-loop AC there 61.5 MHz)
OPEN   Phase margin                                                 41.34 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_sf 3.6 V -40 C: lowest at 1 mA (0 mA: 63.3, 0.5 mA: 50.9 deg; open-loop AC there 40.7 deg; GM 7.1 dB)  [miss on the open list, issue 18]
exit 0
PASS   Unity-loop-gain frequency (GBW)                              41.83 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_sf 3 V 85 C: lowest at 0 mA (0.5 mA: 55.4, 1 mA: 56.0 MHz; open-loop AC there 41.9 MHz)
PASS   Phase margin                                                 66.68 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_sf 3 V 85 C: lowest at 0.5 mA (0 mA: 74.5, 1 mA: 70.1 deg; open-loop AC there 65.8 deg; GM 10.6 dB)
exit 0
PASS   Unity-loop-gain frequency (GBW)                              62.32 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_fs 3.6 V -40 C: lowest at 0 mA (0.5 mA: 78.8, 1 mA: 93.3 MHz; open-loop AC there 62.1 MHz)
OPEN   Phase margin                                                 41.65 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_fs 3.6 V -40 C: lowest at 1 mA (0 mA: 63.2, 0.5 mA: 51.0 deg; open-loop AC there 41.0 deg; GM 7.2 dB)  [miss on the open list, issue 18]
exit 0
PASS   Unity-loop-gain frequency (GBW)                              42.41 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_fs 3 V 85 C: lowest at 0 mA (0.5 mA: 55.9, 1 mA: 55.7 MHz; open-loop AC there 42.5 MHz)
PASS   Phase margin                                                 66.52 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_fs 3 V 85 C: lowest at 0.5 mA (0 mA: 74.3, 1 mA: 70.6 deg; open-loop AC there 65.5 deg; GM 10.6 dB)
exit 0
```

Loop gain at each point of the output range (Tian; GBW MHz / PM deg; the rows take the lowest of each):

| condition | 0 mA (out 2.02 V) | 0.5 mA | 1 mA (full scale) | GBW row | PM row |
|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | 50.4 / 70.3 | 66.2 / 59.6 | 79.5 / 51.1 | 50.4 (0 mA) PASS | 51.1 (1 mA) OPEN |
| mos_ss 3.0 V 85 C | 45.7 / 73.4 | 61.1 / 60.8 | 46.5 / 80.0 | 45.7 (0 mA) PASS | 60.8 (0.5 mA) PASS |
| mos_ff 3.6 V -40 C | 56.3 / 66.2 | 71.5 / 57.8 | 86.3 / 49.7 | 56.3 (0 mA) PASS | 49.7 (1 mA) OPEN |
| mos_sf 3.6 V -40 C | 61.7 / 63.3 | 78.2 / 50.9 | 92.8 / 41.3 | 61.7 (0 mA) PASS | 41.3 (1 mA) OPEN |
| mos_sf 3.0 V 85 C | 41.8 / 74.5 | 55.4 / 66.7 | 56.0 / 70.1 | 41.8 (0 mA) PASS | 66.7 (0.5 mA) PASS |
| mos_fs 3.6 V -40 C | 62.3 / 63.2 | 78.8 / 51.0 | 93.3 / 41.6 | 62.3 (0 mA) PASS | 41.6 (1 mA) OPEN |
| mos_fs 3.0 V 85 C | 42.4 / 74.3 | 55.9 / 66.5 | 55.7 / 70.6 | 42.4 (0 mA) PASS | 66.5 (0.5 mA) PASS |

Why the phase margin falls toward full scale (operating points, `op` at the three currents): the output sources
the DAC's current through RF plus the load current, so MP goes from 0.92 to 2.03 mA at typical (gm 8.5 -> 13.4
mS) while MN stays on at 0.50 mA (0.73 mA at code 0); the crossover lies above the Miller branches' nulling zero
(~21 MHz), where the loop gain scales with the output device's gm, and rises with it (50 -> 80 MHz, the same
ratio) toward the first stage's non-dominant poles. At 3.0 V 85 C full scale puts the output 0.22 V from the
rail (ss: MP gds 2.5 mS, in triode), the gain falls, and the crossover with it: there the 0.5 mA point is the
worst (mos_ss 60.8 deg, 0.8 deg above the limit).

The swing rows with the DAC's own current (0..1 mA): code 0 at 2.022 V, full scale 2.701 V (tt), 2.777 V (ss
3.0 V 85 C, rppd 754 Ohm), 2.628 V (ff 3.6 V -40 C, 606 Ohm): 0.61..0.75 V of the 3.0 V the brief asks for; both
ends are listed at all three conditions. The output stage itself still reaches 0.03..3.17 V (tt) with a bipolar
current (report line above).

## R/C cross pairs of the loop (issue 13)

`amp/spec.yaml` pairs each MOS corner with res_*/cap_* sections (`rc_pairing`: ss with res_wcs/cap_wcs, ff with
res_bcs/cap_bcs, tt/sf/fs with typ). The loop was then run with other sections (`olswapdac amp bench loopgain
--corner C --vdd V --temp T --res R --cap C`), phase margin the worst over the output range (0, 0.5, 1 mA; worst
at 1 mA everywhere but ss), schematic:

| MOS corner, supply, temperature | res_bcs/cap_bcs | res_typ/cap_typ | res_wcs/cap_wcs | res_bcs/cap_wcs | res_wcs/cap_bcs |
|---|---|---|---|---|---|
| tt 3.3 V 27 C | 59.8 | 51.1 (paired) | 42.4 | | |
| ss 3.0 V 85 C | 70.1 | | 60.8 (paired) | | |
| ff 3.6 V -40 C | 49.7 (paired) | 40.1 | 31.9 | | |
| sf 3.6 V -40 C | 50.8 | 41.3 (paired) | 33.1 | 49.1 | 35.6 |
| fs 3.6 V -40 C | 51.2 | 41.6 (paired) | 33.3 | | |

The resistor section moves the phase margin more than any MOS corner (res_wcs with cap_bcs costs 13.5 deg more
than res_bcs with cap_wcs): RF and the Miller branches' nulling resistors are rppd, and high R moves the nulling
zero and the feedback network's pole while the MIM capacitors move less. The pairing's ff with res_bcs/cap_bcs is
therefore not the loop's worst case; ff 3.6 V -40 C with res_wcs/cap_wcs is (31.9 deg). The sign-off and CI run
the loop at the high-R cross pairs (`loopgain_cross`); their misses are on docs/open_figures.yaml (issue 18).
GBW stays >= 37.7 MHz at every pair (lowest: ss 3.0 V 85 C with res_bcs/cap_bcs).

## Second methods (cross-checks, follow-up 3)

Every bench now has a second reading; the settle, fft and psrr lines above carry it in brackets.

| bench | second method | mos_tt 3.3 V 27 C | mos_ss 3.0 V 85 C | mos_ff 3.6 V -40 C |
|---|---|---|---|---|
| loop gain (Tian) | open-loop AC, gate load put back | 50.4 / 50.4 MHz, 70.3 / 69.2 deg | 45.7 / 45.7 MHz, 73.3 / 72.4 deg | 56.3 / 56.4 MHz, 66.1 / 64.9 deg |
| loop gain (Tian) at the phase-margin row's point | open-loop AC, gate load put back | 1 mA: 79.45 / 78.75 MHz, 51.12 / 50.51 deg | 0.5 mA: 60.8 / 60.1 deg | 1 mA: 49.7 / 48.9 deg |
| noise | 4kTR of an ideal 10 kOhm through the same readback | -0.000 % | -0.000 % | -0.000 % |
| settling (last exit from the band), rise / fall | exponential fit of the error envelope's tail, read at the band (`settle_tail_fit`), same waveform | 131 / 90.5 vs 130.4 / 90.5 ns | 161 / 83.5 vs 159.9 / 91.3 ns | 100 / 77 vs 98.2 / 78.0 ns |
| settling | hand: measured slew (steepest slope: rise 62, fall 37..38 V/us) + single pole tau = RF CF + 1/(2 pi GBW) = 6.9..7.6 ns over ln(1/2.4e-4) = 8.3 tau (`slew_single_pole`) | 71 ns | 76 ns | 66 ns |
| THD at 20 kHz | least-squares fit of DC + harmonics 1..6 on the same coherent samples, no window (`thd_lsq`) | -99.75 vs -100.3 dB | -82.74 vs -82.8 dB | -103.6 vs -104.1 dB |
| PSRR at 1 kHz (AC) | DC sweep of the supply +-50 mV at mid-scale, chord slope (`psrr_dc`) | 71.38 vs 71.38 dB | 68.70 vs 68.70 dB | 73.45 vs 73.46 dB |

The two readings of settling agree to 2 % on the figure in force (the larger direction), up to 9 % on the
faster direction at mos_ss. The hand single-pole + slew estimate does NOT reproduce the measurement: it gives
66..76 ns against 100..161 ns (measured 1.5..2.1x longer). The error tail decays with a time constant of
20..27 ns on the rising step (fit), about three times the single-pole 7.2 ns: a slow settling component
(pole-zero doublet; candidates the degenerated PMOS mirror load and the RZ/Cc zeros; not yet traced) carries
the last 0.1 % of the step. It costs nothing against the 1 us limit (6x margin at the worst corner), but the
milestone-1 row "slew and settling ... -> 80 ns" is optimistic by this factor. The test holds the hand figure
as a lower bound and the two readings within 5 % (rise) and 15 % (fall) at typical.
The Tian / open-loop agreement is tested at typical at code 0 and at full scale (GBW within 5 %, PM within
3 deg); at the worst points of the other conditions the open-loop AC reading sits 0.6..1 deg below Tian (bench
lines above).

## Planted faults: decided in blocks/amp/spec.yaml `faults:` (issue 12, item 7)

The brief's "compensation capacitor halved: phase margin and settling must fail" cannot hold for a loop that
meets the GBW and PM rows (below, and docs/amp_comp_sweep.md): halving Cc spends phase margin and settles faster.
Decision, recorded in blocks/amp/spec.yaml `faults:` (fault -> the check that must catch it, the conditions, the reason)
and read by tests/blocks/amp/test_amp_fault.py: **comp_half** (`--fault comp_half`) is caught by the phase margin, the worst
over the output range, at all seven loop-gain conditions; **comp_open** (`--fault comp_open`, the compensation
opened) is the settling row's fault, at typical and the two extremes. A planted fault is never excused by the open
list. The strict xfail on comp_half settling is gone.

comp_half, phase margin over the output range (the GBW rows pass: 46..61 MHz):

```
FAIL   Phase margin                                                 44.54 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_tt 3.3 V 27 C fault=comp_half: lowest at 1 mA (0 mA: 49.7, 0.5 mA: 47.3 deg; open-loop AC there 43.6 deg; GM 8.5 dB)
FAIL   Phase margin                                                 50.86 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_ss 3 V 85 C fault=comp_half: lowest at 0.5 mA (0 mA: 54.5, 1 mA: 64.0 deg; open-loop AC there 50.0 deg; GM 10.0 dB)
FAIL   Phase margin                                                 40.59 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_ff 3.6 V -40 C fault=comp_half: lowest at 1 mA (0 mA: 43.9, 0.5 mA: 42.7 deg; open-loop AC there 39.5 deg; GM 7.8 dB)
FAIL   Phase margin                                                 38.71 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_sf 3.6 V -40 C fault=comp_half: lowest at 1 mA (0 mA: 47.5, 0.5 mA: 43.4 deg; open-loop AC there 37.9 deg; GM 7.3 dB)
FAIL   Phase margin                                                 49.71 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_sf 3 V 85 C fault=comp_half: lowest at 0.5 mA (0 mA: 50.8, 1 mA: 54.0 deg; open-loop AC there 48.7 deg; GM 10.4 dB)
FAIL   Phase margin                                                 38.94 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_fs 3.6 V -40 C fault=comp_half: lowest at 1 mA (0 mA: 47.4, 0.5 mA: 43.4 deg; open-loop AC there 38.0 deg; GM 7.3 dB)
FAIL   Phase margin                                                  49.6 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_fs 3 V 85 C fault=comp_half: lowest at 0.5 mA (0 mA: 50.6, 1 mA: 54.2 deg; open-loop AC there 48.5 deg; GM 10.4 dB)
```

Since the unfaulted phase margin also misses at four conditions (listed, issue 18), the test also holds that the
fault moves the figure: halving Cc costs 15.8..23.7 deg at code 0 at every loop-gain condition, but only 2.6 and
2.7 deg at the worst (1 mA) point of mos_sf and mos_fs at 3.6 V -40 C, where the unfaulted loop is already at
41 deg. There the fault is told apart by the rule (faults are never on the list), not by a margin.

Earlier figures at zero DAC current (before the loop rows became the worst over the range), kept for the
settling investigation below:

```
PASS   Unity-loop-gain frequency (GBW)                              51.99 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_tt 3.3 V 27 C fault=comp_half (open-loop AC: 51.9 MHz, 48.5 deg; GM 10.5 dB)
FAIL   Phase margin                                                 49.55 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_tt 3.3 V 27 C fault=comp_half
PASS   Full-scale settling to 0.024 %                                   67 ns  limit            <= 1 us  (brief <= 1 us)  mos_tt 3.3 V 27 C fault=comp_half (rise 67 ns, fall 59 ns)
PASS   Unity-loop-gain frequency (GBW)                              46.55 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_ss 3 V 85 C fault=comp_half (open-loop AC: 46.5 MHz, 53.5 deg; GM 11.2 dB)
FAIL   Phase margin                                                  54.4 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_ss 3 V 85 C fault=comp_half
PASS   Full-scale settling to 0.024 %                                   84 ns  limit            <= 1 us  (brief <= 1 us)  mos_ss 3 V 85 C fault=comp_half (rise 84 ns, fall 66 ns)
PASS   Unity-loop-gain frequency (GBW)                              58.81 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_ff 3.6 V -40 C fault=comp_half (open-loop AC: 58.8 MHz, 42.5 deg; GM 9.6 dB)
FAIL   Phase margin                                                 43.67 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_ff 3.6 V -40 C fault=comp_half
PASS   Full-scale settling to 0.024 %                                 52.5 ns  limit            <= 1 us  (brief <= 1 us)  mos_ff 3.6 V -40 C fault=comp_half (rise 52 ns, fall 52 ns)
```

### Is settling with halved Cc really clean? (investigation, follow-up 1a)

`bench.settle` rerun with the bench defaults (0.5 ns step and maximum step, reltol 1e-4) and finer and tighter
(0.05 ns, reltol 1e-6), both step directions (0 -> 1 mA rise, 1 mA -> 0 fall), unfaulted and comp_half, at five
conditions. Settling to 0.024 % of the step (rise / fall) and peak overshoot (rise / fall, % of the step):

| condition | unfaulted 0.5 ns, 1e-4 | unfaulted 0.05 ns, 1e-6 | comp_half 0.5 ns, 1e-4 | comp_half 0.05 ns, 1e-6 | comp_half overshoot |
|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | 131.0 / 90.5 ns | 131.1 / 90.6 ns | 67.0 / 59.0 ns | 67.3 / 59.1 ns | 3.6 / 16.4 % |
| mos_ss 3.0 V 85 C | 161.0 / 83.5 ns | 161.4 / 83.6 ns | 84.0 / 66.5 ns | 84.1 / 62.6 ns | 3.1 / 13.8 % |
| mos_ff 3.6 V -40 C | 100.0 / 77.0 ns | 100.1 / 77.3 ns | 52.0 / 52.5 ns | 52.4 / 52.0 ns | 5.8 / 19.7 % |
| mos_sf 3.3 V 27 C | 132.5 / 91.5 ns | 132.8 / 91.9 ns | 67.5 / 59.0 ns | 67.9 / 55.2 ns | 3.4 / 16.5 % |
| mos_fs 3.3 V 27 C | 129.0 / 90.5 ns | 129.4 / 90.8 ns | 66.5 / 59.0 ns | 66.7 / 59.1 ns | 3.7 / 16.3 % |

(unfaulted overshoot: rise 0.001..0.33 %, fall 1.2..5.2 %.) Finer steps and a 100x tighter reltol move no
settling time by more than 4 ns. The finding is genuine: halving Cc doubles the slew rate (I_tail/Cc) and the
bandwidth, and at 44..54 deg the ringing (up to 20 % overshoot on the falling step) dies out within ~60 ns, so the
faulted amplifier settles about twice as FAST as the unfaulted one. Settling to 0.024 % in 1 us cannot catch a
halved Cc here; phase margin (and the overshoot, not a datasheet row) does (the decision above).

Where the settling row does start to catch a shrunk Miller capacitor: docs/amp_comp_sweep.md (generated by
`python -m olswapdac.blocks.amp.diagnostics.miller_cap_sweep`, k = 1 .. 0.1 at typical). GBW hardly moves (50 -> 64 MHz), PM falls
70 -> 50 -> 23 -> 6 -> -6 deg; settling stays inside 1 us down to k = 0.15 (PM 5.6 deg, 387 ns of ringing) and
fails at k = 0.1 (oscillation). Hand bound: a ringing pair near a >= 50 MHz crossover takes longer than 1 us to
0.024 % only with damping < 0.026, PM < 3 deg. So in a loop that meets the GBW and PM rows, no halving of Cc can
fail the 1 us settling row; the brief's expectation holds for PM only (tests: `test_settling_row_catches_the_
miller_capacitor_only_near_the_stability_edge`, `test_hand_bound_of_the_settling_row`).

### The settling row's fault: Miller branches removed (comp_open)

`sizing.devices("comp_open")` drops CC1/RZ1 and CC2/RZ2 (an opened compensation via); reached as
`bench.Cond(fault="comp_open")` or `olswapdac amp bench settle --fault comp_open`.
Measured (default bench settings):

| condition | phase margin (Tian / open-loop AC) | GM | settling | output 1.6..2.2 us after the rise |
|---|---|---|---|---|
| mos_tt 3.3 V 27 C | -33.8 / -35.0 deg FAIL | -19.9 dB | never (inf) FAIL | oscillating, 1.61 V p-p |
| mos_ss 3.0 V 85 C | -30.7 / -31.7 deg FAIL | -18.7 dB | never (inf) FAIL | oscillating, 0.27 V p-p |
| mos_ff 3.6 V -40 C | -37.6 / -38.9 deg FAIL | -21.0 dB | never (inf) FAIL | oscillating, 2.58 V p-p |

tests/blocks/amp/test_amp_fault.py: every fault of blocks/amp/spec.yaml `faults:` fails its named check at its conditions;
unfaulted settling passes; comp_open also still oscillates > 0.1 V p-p 1.4 us after the step and has a phase
margin < 0 deg; the CLI exits 1 with either fault; an unknown fault name is refused (it used to build the
unfaulted circuit silently).

## Verilog-A model against the transistor circuit

Parameters from the transistor circuit's own operating point at each condition (`vamodel.fit`); loop gain at zero DAC current (the model is fitted there); transistor / model:

| condition | GBW | phase margin | settling 0.024 % |
|---|---|---|---|
| mos_tt 3.3 V 27 C | 50.4 / 46.3 MHz | 70.3 / 82.4 deg | 131.0 / 124.5 ns |
| mos_ss 3 V 85 C | 45.7 / 37.9 MHz | 73.3 / 85.4 deg | 161.0 / 127.0 ns |
| mos_ff 3.6 V -40 C | 56.3 / 56.5 MHz | 66.1 / 77.7 deg | 100.0 / 117.5 ns |

Stated tolerance (tests/blocks/amp/test_amp_vamodel.py): GBW 20 %, settling 25 %, phase margin 16 deg.

## System bench (stage into amplifier, `bench.system`)

The stage's 2I output (olswapdac.blocks.stage, nominal, rotation on, 2 rotation periods averaged) into the summing node:
I(o2) = -250.48 uA, averaged output 2.1911 V, (out - inn) against |I| x RF (swing bench chord) agrees to 7e-7,
output ripple 13.6 uV peak-to-peak in the averaging window.

Short runs at the two extremes (one rotation period averaged; tests/blocks/amp/test_amp_system.py, ~40 s each):

| condition | I(o2) | RF chord (swing bench) | averaged out | (out - inn) vs abs(I) x RF | output ripple p-p |
|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C (2 periods) | -250.48 uA | 679.6 Ohm | 2.1911 V | 6.8e-7 | 13.6 uV |
| mos_tt 3.3 V 27 C (1 period) | -250.48 uA | 679.6 Ohm | 2.1911 V | 6.9e-7 | 13.5 uV |
| mos_ss 3.0 V 85 C | -250.27 uA | 755.0 Ohm | 2.2099 V | 9.3e-7 | 9.8 uV |
| mos_ff 3.6 V -40 C | -250.57 uA | 606.8 Ohm | 2.1728 V | 5.7e-7 | 20.0 uV |

Note: RF at mos_ss/85 C is 755 Ohm, +11.0 % on 680 Ohm, a little beyond the +10 % the hand analysis assumed for
rppd; it stays under the hand bound of 773 Ohm (full scale then reaches 2.02 + 0.755 = 2.78 V, 0.22 V below the
3.0 V rail). The test holds RF < 773 Ohm at each condition. Monte Carlo of the system bench is not run.

![Bode](amp_bode.png) ![step](amp_step.png) ![spectrum](amp_spectrum.png)

## Amplifier (class-AB I-to-V): hand analysis, milestone 1

Sizes: `src/olswapdac/blocks/amp/sizing.py` (the template and the layout read the same numbers). DAC at the summing node: C_DAC = 2 pF, R_DAC = 1 MOhm (estimate: four switched drain junctions of the MSB stage and the routing of five stages, ~0.4 pF each; a cascoded divider output is >> 1 MOhm). Kit constants (mos_tt, 27 C) from one-device sweeps: KP_N 112 uA/V2, KP_P 27 uA/V2, Cox 3.0 fF/um2, KF_N 5.4e-10 V2um2, KF_P 5.1e-10 V2um2.

| row | hand figure (arithmetic) | limit (brief) | verdict |
|---|---|---|---|
| feedback resistor | 1 mA over 0.15..3.15 V would need RF = 3.0 V / 1 mA = 3.0 kOhm with the summing node (VREF) at 0.15 V. The divider sinks its current and its outputs need >= 2.0 V (stage hand analysis, ss 3.0 V 85 C), so out = VREF + I RF can only rise from VREF >= 2.0 V to 2.85 V (150 mV from a 3.0 V rail): RF <= 0.85 V / (1 mA x 1.1, rppd +10 %) = 773 Ohm. Chosen RF = 680 Ohm rppd, VREF = 2.02 V (bandgap-derived, fixed): 0..1 mA gives 2.02..2.70 V, 2.77 V with rppd +10 %. The amplifier's own swing (rows below) still covers 0.15..3.15 V for a bipolar test current | design figure | confirmed (the DAC's 1 mA uses 0.68 V of the swing, not 3 V) |
| swing low end | out 0.15 V sinks 3.50 mA (load to mid-supply + RF); MN W/L 711 at Vgs 1.8 V: R_on = 1/(KP_N W/L (Vgs-Vt)) -> 37 mV drop | <= 150 mV (0.15 V) | confirmed |
| swing high end | out 3.15 V sources 2.41 mA; MP W/L 1600 at Vsg 2.0 V -> 3.257 V | >= 3.15 V (3.15 V) | confirmed |
| GBW (unity loop gain) | gm1 = 17.0 /V x 87.5 uA = 1.49 mS, Cc = 6.5 pF; feedback factor (1+sRF CF)/(1+sRF(CF+Cin)), Cin = C_DAC + Cgs1 = 3.20 pF, beta_hf = 0.65; output pole gm_out/CL = 76 MHz, zero 21 MHz, mirror doublet 108 MHz, X node 166 MHz: |T| = 1 at 53.5 MHz | >= 30 MHz (>= 30 MHz) | confirmed |
| phase margin | same loop: 180 + arg T(f_u) = 91.0 deg (feedback network alone costs 10.7 deg) | >= 60 deg (>= 60 deg) | confirmed |
| Miller capacitor | Cc = 6.5 pF as two 3.2 pF cap_cmim halves on X and Y, each with RZ = 2500 Ohm rppd (LHP zero near the output pole) | design figure | confirmed |
| slew and settling | SR = I_tail/Cc = 27 V/us; slewing part of the 0.75 V step (rppd +10 %) 21 ns; linear tau = RF CF + 1/(2 pi f_u) = 7.1 ns, ln(1/2.4e-4) = 8.3 tau -> 80 ns | <= 1 us (<= 1 us) | confirmed |
| noise at 10 kHz (input-referred) | sum of squares of (input pair thermal 3.9, input pair 1/f 13.4, load mirror 7.8, MIN+MIP sources 1.5, RF thermal 3.4, RF 1/f (estimate) 4.0) nV/rtHz = 16.9 nV/rtHz (1/f: KF/(W L f)) | <= 20 nV/rtHz (<= 20 nV/rtHz) | confirmed |
| THD at 20 kHz | open-loop class-AB stage ~-20 dB at full swing (class-B at the peaks), loop gain at 20 kHz 65.2 dB -> -85.2 dB | <= -80 dB (<= -80 dB) | confirmed |
| PSRR at 1 kHz | DC loop gain gm1 r1 gm_out R_out with r1 = ro2 || ro4(1+gm4 Rs) = 344 kOhm: 67.6 dB, at 1 kHz 67.6 dB. If Y stood still, MP's Vsg would take the whole ripple: gm_p R_out over the loop gain -> 61.1 dB (bound). Y follows the supply through the PMOS load mirror (referenced to vdd), leaving gds_p R_out -> 111 dB. Second-order path (found on the bench, not in this estimate): the two pair drains move with the supply, so a gds difference between M1 and M2 (unequal Vds) turns supply ripple into input offset; the wide, short PMOS load keeps d1 close to y | >= 60 dB (>= 60 dB) | confirmed |
| quiescent current | iref 10 uA + bias mirror MB1/MB2 20 uA + tail 175 uA + class-AB branch 40 uA + replica stacks 120 uA + output pair 640 uA = 1.005 mA | <= 1.5 mA (<= 1.5 mA) | confirmed |
| area | device area x 3 for routing, guard rings and spacing = 0.0424 mm2 | <= 0.05 mm2 (<= 0.05 mm2) | confirmed |

No limit of the amplifier is revised: every row is met on paper with the sizes above.

(Note, issue 12: the milestone-1 swing rows above hold the output stage's own capability with a bipolar test
current, and its loop figures the zero-current point. The datasheet rows now mean the DAC's own 0..1 mA range and
the worst loop over the output range, which this hand analysis did not cover; see the measured section and
docs/open_figures.yaml. The generated docs/hand_analysis.md is left as it was.)


## Layout (`olswapdac layout amp`)

The amplifier is laid out whole (`src/olswapdac/blocks/amp/layout.py`), every device of `amp_classab` as the template writes it in CDL, in four stacked `rowroute` rows merged into one flat cell (bottom to top):

| row | devices | resistor segments at most |
|---|---|---|
| caps | CF (6 x 25.82 um cap_cmim), RF (rppd w=12u l=31.13u, one segment), CC1, CC2 (4 x 23.27 um each) | 50 um |
| pair | input pair M1/M2 side by side (same generator cell, same height, 2 um apart), tail M5 and its reference MB0, the NMOS replica stack MRAN/MRN, their source rppds | 21 um |
| mixed | PMOS bias MB2, MIP (n-well at the left), NMOS bias MB1, MIN, MBN, nulling resistors RZ1/RZ2, source rppds | 21 um |
| prow | PMOS MBP, replica MRAP/MRP, load mirror M3/M4, MAP, output MP (one n-well), then MAN and output MN, source rppds | 21 um |

Each row has its own guard ring and two track channels. The rows are routed with `rowroute.build(..., pack=True)` (a new option, off by default, so the stage's rows are unchanged): a metal3 track spans only its own vias, tracks share a channel level when their spans do not overlap (left-edge packing), and a net on both sides of the row gets its metal4 link near its terminals. Every net that two rows share gets one vertical metal4 strap, placed in two passes (the rows alone, then the rows with a landing for each strap and its column kept clear of their links); no strap runs over the input pair. Pins are labelled once, as ports in the template's pin order (the extracted subcircuit keeps it); internal nets carry plain labels, so the extraction names x, y, d1, tail as the template does.

Resistor folding: every extra segment of a folded rppd adds two contact heads (35 ohm um / w each) that the template's single rppd has not; LVS adds the segment lengths and cannot see it. The one-row layout folded every resistor to 8 um (RSM5, 1.43 kOhm w=1u: 5 segments, +20 %; RSM3/RSM4 +12 %), which moved the degenerated mirrors' ratios (tail and class-AB currents; quiescent current 1.20 mA extracted against 1.28 mA). Now each resistor gets the fewest odd number of segments no longer than its row's device height (`amp.res_folds`): the added heads stay within 2.2 % of any resistor (RSMIN), RF, RZ1/RZ2 and the short source resistors are single segments (test_resistor_heads_within_two_percent).

Result (fault-free run): KLayout DRC full deck (no density) clean; KLayout LVS "netlists match" (pins and W/L/m of every device); Magic's own drc(full) reports 42 boxes, all MIM.e (MiM to unrelated metal6), which the KLayout sign-off deck does not report: Magic's rule has no nets and takes the caps' own top-plate straps for unrelated metal6; measured with nets (layout/mim_spacing.py), 42 of 42 lie on TopMetal1 tied to their MIM through Vmim, and no TopMetal1 of another net is within 0.6 um of any of the 14 MIMs. The flow fails on a Magic box it cannot explain so (the one-row layout had 90, MIM.e and LU.b). Planted faults: `--fault open_rf` (RF's top end not connected to `out`) fails LVS; `--fault spacing` (a metal3 sliver 0.1 um from the `out` track) fails DRC on M3.b.

**Area: the bounding box is 215.5 um x 196.4 um = 0.042 mm2, within the 0.05 mm2 limit** (one row was 798 x 109 um = 0.087 mm2; the hand estimate, device area x 3, is 0.042 mm2).

### Where the layout parasitics cost GBW

`python -m olswapdac.blocks.amp.diagnostics.parasitic_loop_gain` extracts the layout afresh, runs the unchanged loop-gain bench (typical, zero DAC current) on several views and prints the extracted capacitance per net. "without C on N" removes the top-level parasitic capacitors touching nets N from the C-only view; "*" all top-level ones, "**" every parasitic C, also those inside the device cells.

| view (typical) | one row, fixed fold (before) | four rows, packed, fixed fold | four rows, packed, fewest segments (now) |
|---|---|---|---|
| schematic | 50.4 MHz, 70.3 deg | 50.4 MHz, 70.3 deg | 50.4 MHz, 70.3 deg |
| C only | 34.1 MHz, 65.7 deg | 37.8 MHz, 73.6 deg | 44.1 MHz, 70.1 deg |
| R+C | 33.4 MHz, 65.2 deg | 37.8 MHz, 73.5 deg | 44.1 MHz, 70.1 deg |
| C only without C on x, y, d1, tail | 40.6 MHz, 69.0 deg | 38.9 MHz, 74.0 deg | 45.2 MHz, 70.7 deg |
| C only without C on inn, fb, out | 36.0 MHz, 69.3 deg | 38.0 MHz, 73.6 deg | - |
| C only without C on * | 41.1 MHz, 73.1 deg | 38.9 MHz, 74.1 deg | 45.1 MHz, 70.9 deg |
| C only without C on ** | 44.2 MHz, 74.3 deg | 41.6 MHz, 75.5 deg | 48.7 MHz, 71.7 deg |

What cost the third of the GBW in the one-row layout: (1) wiring capacitance, about 7 MHz: every net had a metal3 track the full 800 um of the row (about 400 fF per net; x 473 fF, y 474 fF, d1 424 fF, tail 231 fF, inn 220 fF, fb 205 fF), the first-stage nodes x, y, d1 and tail weighing most (the load-mirror doublet and the X-node pole move down); the summing node (inn, fb, with RF's substrate capacitance, 38 fF) cost less than 1 MHz, as C_DAC = 2 pF already dominates Cin there; (2) the resistor heads, about 6 MHz: the source resistors of the mirrors came out up to 20 % high and lowered the tail and output-stage currents (gm1 and the output pole); (3) the parasitic capacitance inside the device cells (poly and metal of the generated devices, rppd bodies), about 3.5 MHz now (45.1 against 48.7 MHz); (4) with no parasitic C at all 1.7 MHz remain (48.7 against 50.4 MHz): the residual heads (<= 2.2 %) and the devices as extracted (fingers as separate devices with their own junction figures). R adds nothing measurable. The fix was the floorplan and the folding, not a re-size: packed tracks bring y to 154 fF, x 106 fF, d1 62 fF, fb 59 fF (extracted, C only), and the schematic sizes are unchanged (no bench figure above moves). Post-layout figures (loop gain over the output range at the seven loop-gain conditions, settling and THD at typical and the extremes; extracted phase-margin misses listed with view: extracted): docs/postlayout_amp.md.

![amp layout](layout_amp.png)
