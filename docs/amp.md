# Amplifier: class-AB I-to-V (issue 5)

Transistor circuit `src/olswapdac/amp/amp_classab.sp.j2` (sizes from `sizing.py`), benches `olswapdac amp bench loopgain|settle|fft|psrr|noise|swing|all`, Verilog-A model `amp.va` (OpenVAF into build/amp/va/).

Pins: `inn` (input gate) and `fb` (lower end of RF/CF) tie to the DAC output in use; the loop-gain bench breaks the loop between them. `inp` takes VREF = 1.2 V (bandgap-derived, fixed over supply); `iref` takes 10 uA from the reference block. No ideal element inside the subcircuit.

## Measured (olswapdac amp bench all --mc 16 --seed 7, three conditions)

```
PASS   Unity-loop-gain frequency (GBW)                              48.11 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_tt 3.3 V 27 C (open-loop AC: 48.0 MHz, 66.1 deg; GM 12.7 dB)
PASS   Phase margin                                                  66.5 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_tt 3.3 V 27 C
PASS   Full-scale settling to 0.024 %                                 99.5 ns  limit            <= 1 us  (brief <= 1 us)  mos_tt 3.3 V 27 C (rise 68 ns, fall 100 ns)
fft bench floor (ideal op-amp stand-in in the bench): THD -156.0 dB
PASS   THD at 20 kHz                                                -91.05 dB  limit          <= -80 dB  (brief <= -80 dB)  mos_tt 3.3 V 27 C
PASS   PSRR at 1 kHz                                                 75.32 dB  limit           >= 60 dB  (brief >= 60 dB)  mos_tt 3.3 V 27 C at 1 kHz
noise bench check: ideal 10 kOhm 12.875 nV/rtHz, 4kTR 12.875 nV/rtHz (-0.000 %)
PASS   Input-referred noise at 10 kHz                           14.34 nV/rtHz  limit      <= 20 nV/rtHz  (brief <= 20 nV/rtHz)  mos_tt 3.3 V 27 C (output 14.4 nV/rtHz)
PASS   Output swing, low end into 2 kOhm || 20 pF                    61.82 mV  limit          <= 150 mV  (brief 0.15 V)  mos_tt 3.3 V 27 C
PASS   Output swing, high end into 2 kOhm || 20 pF                    3.255 V  limit          >= 3.15 V  (brief 3.15 V)  mos_tt 3.3 V 27 C (measured 3.255 V at 3.3 V, referred to 3.3 V)
PASS   Quiescent current                                             1.131 mA  limit          <= 1.5 mA  (brief <= 1.5 mA)  mos_tt 3.3 V 27 C (incl. 10 uA reference current)
report offset MC (16 samples, seed 7, mos_tt 3.3 V 27 C): mean -0.697 mV, sigma 0.891 mV
exit 0
PASS   Unity-loop-gain frequency (GBW)                              40.14 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_ss 3 V 85 C (open-loop AC: 40.1 MHz, 70.0 deg; GM 12.8 dB)
PASS   Phase margin                                                 70.35 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_ss 3 V 85 C
PASS   Full-scale settling to 0.024 %                                126.5 ns  limit            <= 1 us  (brief <= 1 us)  mos_ss 3 V 85 C (rise 114 ns, fall 126 ns)
fft bench floor (ideal op-amp stand-in in the bench): THD -156.0 dB
PASS   THD at 20 kHz                                                -88.13 dB  limit          <= -80 dB  (brief <= -80 dB)  mos_ss 3 V 85 C
PASS   PSRR at 1 kHz                                                 73.81 dB  limit           >= 60 dB  (brief >= 60 dB)  mos_ss 3 V 85 C at 1 kHz
noise bench check: ideal 10 kOhm 14.064 nV/rtHz, 4kTR 14.064 nV/rtHz (-0.000 %)
PASS   Input-referred noise at 10 kHz                            16.6 nV/rtHz  limit      <= 20 nV/rtHz  (brief <= 20 nV/rtHz)  mos_ss 3 V 85 C (output 16.6 nV/rtHz)
PASS   Output swing, low end into 2 kOhm || 20 pF                    68.24 mV  limit          <= 150 mV  (brief 0.15 V)  mos_ss 3 V 85 C
PASS   Output swing, high end into 2 kOhm || 20 pF                    3.251 V  limit          >= 3.15 V  (brief 3.15 V)  mos_ss 3 V 85 C (measured 2.951 V at 3 V, referred to 3.3 V)
PASS   Quiescent current                                             1.133 mA  limit          <= 1.5 mA  (brief <= 1.5 mA)  mos_ss 3 V 85 C (incl. 10 uA reference current)
report offset MC (16 samples, seed 7, mos_ss 3 V 85 C): mean -0.683 mV, sigma 0.996 mV
exit 0
PASS   Unity-loop-gain frequency (GBW)                               58.1 MHz  limit          >= 30 MHz  (brief >= 30 MHz)  mos_ff 3.6 V -40 C (open-loop AC: 57.9 MHz, 60.9 deg; GM 11.8 dB)
PASS   Phase margin                                                 61.33 deg  limit          >= 60 deg  (brief >= 60 deg)  mos_ff 3.6 V -40 C
PASS   Full-scale settling to 0.024 %                                   80 ns  limit            <= 1 us  (brief <= 1 us)  mos_ff 3.6 V -40 C (rise 53 ns, fall 80 ns)
fft bench floor (ideal op-amp stand-in in the bench): THD -156.0 dB
PASS   THD at 20 kHz                                                -92.89 dB  limit          <= -80 dB  (brief <= -80 dB)  mos_ff 3.6 V -40 C
PASS   PSRR at 1 kHz                                                 75.54 dB  limit           >= 60 dB  (brief >= 60 dB)  mos_ff 3.6 V -40 C at 1 kHz
noise bench check: ideal 10 kOhm 11.347 nV/rtHz, 4kTR 11.347 nV/rtHz (-0.000 %)
PASS   Input-referred noise at 10 kHz                            11.9 nV/rtHz  limit      <= 20 nV/rtHz  (brief <= 20 nV/rtHz)  mos_ff 3.6 V -40 C (output 11.9 nV/rtHz)
PASS   Output swing, low end into 2 kOhm || 20 pF                    50.86 mV  limit          <= 150 mV  (brief 0.15 V)  mos_ff 3.6 V -40 C
PASS   Output swing, high end into 2 kOhm || 20 pF                    3.268 V  limit          >= 3.15 V  (brief 3.15 V)  mos_ff 3.6 V -40 C (measured 3.568 V at 3.6 V, referred to 3.3 V)
PASS   Quiescent current                                             1.139 mA  limit          <= 1.5 mA  (brief <= 1.5 mA)  mos_ff 3.6 V -40 C (incl. 10 uA reference current)
report offset MC (16 samples, seed 7, mos_ff 3.6 V -40 C): mean -0.728 mV, sigma 0.783 mV
exit 0
```

Open points: the comp_half fault fails phase margin (38.1, 41.4, 33.4 deg at tt, ss, ff) but NOT settling (72, 92, 63 ns against the 1 us limit); tests/test_amp_fault.py marks that strict xfail. The area row is measured by the layout flow; the hand estimate is in the report. System bench (stage output into the amplifier) not built yet.

## Verilog-A model against the transistor circuit

Parameters from the transistor circuit's own operating point at each condition (`vamodel.fit`), compiled by OpenVAF
into build/amp/va/amp.osdi and loaded by ngspice through the run's .spiceinit. Measured (transistor / model):

| condition | GBW | phase margin | settling 0.024 % |
|---|---|---|---|
| mos_tt 3.3 V 27 C | 48.1 / 42.6 MHz | 66.5 / 75.5 deg | 99.5 / 106.5 ns |
| mos_ss 3.0 V 85 C | 40.1 / 34.9 MHz | 70.3 / 73.3 deg | 126.5 / 116.5 ns |
| mos_ff 3.6 V -40 C | 58.1 / 53.9 MHz | 61.3 / 76.4 deg | 80.0 / 96.5 ns |

Stated tolerance (tests/test_amp_vamodel.py): GBW 15 %, settling 25 %, phase margin 16 deg.

![Bode](amp_bode.png) ![step](amp_step.png) ![spectrum](amp_spectrum.png)

## Amplifier (class-AB I-to-V): hand analysis, milestone 1

Sizes: `src/olswapdac/amp/sizing.py` (the template and the layout read the same numbers). DAC at the summing node: C_DAC = 2 pF, R_DAC = 1 MOhm (estimate: four switched drain junctions of the MSB stage and the routing of five stages, ~0.4 pF each; a cascoded divider output is >> 1 MOhm). Kit constants (mos_tt, 27 C) from one-device sweeps: KP_N 112 uA/V2, KP_P 27 uA/V2, Cox 3.0 fF/um2, KF_N 5.4e-10 V2um2, KF_P 5.1e-10 V2um2.

| row | hand figure (arithmetic) | limit (brief) | verdict |
|---|---|---|---|
| feedback resistor | 1 mA over 0.15..3.15 V would need RF = 3.0 V / 1 mA = 3.0 kOhm with the summing node (VREF) at 0.15 V, which leaves the divider outputs no compliance; a 0.5 mA offset current instead costs 0.5 mA of the 1.5 mA budget. Chosen RF = 1.5 kOhm rppd, VREF = 1.2 V (bandgap-derived, fixed): 0..1 mA gives 1.20..2.70 V, 2.85 V with rppd +10 %, i.e. >= 150 mV below a 3.0 V rail | design figure | confirmed (output range of the DAC's 1 mA: 1.2..2.7 V) |
| swing low end | out 0.15 V sinks 1.45 mA (load to mid-supply + RF); MN W/L 711 at Vgs 2.4 V: R_on = 1/(KP_N W/L (Vgs-Vt)) -> 10 mV drop | <= 150 mV (0.15 V) | confirmed |
| swing high end | out 3.15 V sources 2.05 mA; MP W/L 1600 at Vsg 2.6 V -> 3.275 V | >= 3.15 V (3.15 V) | confirmed |
| GBW (unity loop gain) | gm1 = 8.9 /V x 150 uA = 1.33 mS, Cc = 3.6 pF; feedback factor (1+sRF CF)/(1+sRF(CF+Cin)), Cin = C_DAC + Cgs1 = 3.20 pF, beta_hf = 0.65; output pole gm_out/CL = 76 MHz, zero 43 MHz, mirror doublet 57 MHz, Y node 93 MHz: |T| = 1 at 41.3 MHz | >= 30 MHz (>= 30 MHz) | confirmed |
| phase margin | same loop: 180 + arg T(f_u) = 69.2 deg (feedback network alone costs 7.6 deg) | >= 60 deg (>= 60 deg) | confirmed |
| Miller capacitor | Cc = 3.6 pF as two 1.8 pF cap_cmim halves on X and Y, each with RZ = 2250 Ohm rppd (LHP zero near the output pole) | design figure | confirmed |
| slew and settling | SR = I_tail/Cc = 83 V/us; slewing part of the 1.65 V step 7 ns; linear tau = RF CF + 1/(2 pi f_u) = 12.9 ns, ln(1/2.4e-4) = 8.3 tau -> 114 ns | <= 1 us (<= 1 us) | confirmed |
| noise at 10 kHz (input-referred) | sum of squares of (input pair thermal 4.1, input pair 1/f 13.0, load mirror 6.9, MIN+MIP sources 1.7, RF thermal 5.0, RF 1/f (estimate) 4.0) nV/rtHz = 16.6 nV/rtHz (1/f: KF/(W L f)) | <= 20 nV/rtHz (<= 20 nV/rtHz) | confirmed |
| THD at 20 kHz | open-loop class-AB stage ~-20 dB at full swing (class-B at the peaks), loop gain at 20 kHz 69.4 dB -> -89.4 dB | <= -80 dB (<= -80 dB) | confirmed |
| PSRR at 1 kHz | DC loop gain gm1 r1 gm_out R_out with r1 = ro2 || ro4(1+gm4 Rs) = 496 kOhm: 74.2 dB, at 1 kHz 74.1 dB. If Y stood still, MP's Vsg would take the whole ripple: gm_p R_out over the loop gain -> 63.3 dB (bound). Y follows the supply through MAP (gate on the supply-referenced replica stack), leaving gds_p R_out -> 113 dB; second-order paths (mirror and tail mismatch) are left to the bench | >= 60 dB (>= 60 dB) | confirmed |
| quiescent current | iref 10 uA + bias mirror MB1/MB2 20 uA + tail 300 uA + class-AB branch 40 uA + replica stacks 120 uA + output pair 640 uA = 1.130 mA | <= 1.5 mA (<= 1.5 mA) | confirmed |
| area | device area x 3 for routing, guard rings and spacing = 0.0458 mm2 | <= 0.05 mm2 (<= 0.05 mm2) | confirmed |

No limit of the amplifier is revised: every row is met on paper with the sizes above.

