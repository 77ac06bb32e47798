# Amplifier: the Miller capacitor swept (generated)

`python -m olswapdac.amp.compsweep`, mos_tt 3.3 V 27 C; both Miller capacitors scaled by k (k = 0.5 is the brief's planted fault comp_half). Same loop-gain (Tian) and full-scale settling benches as the datasheet.

| k | fault | GBW MHz | PM deg | PM check | settling ns | settling check |
|---|---|---|---|---|---|---|
| 1 | none | 50.4 | 70.3 | PASS | 131 | PASS |
| 0.5 | comp_half | 52.0 | 49.7 | FAIL | 67 | PASS |
| 0.35 | comp_x0.35 | 54.2 | 36.2 | FAIL | 61 | PASS |
| 0.25 | comp_x0.25 | 56.7 | 23.4 | FAIL | 89 | PASS |
| 0.15 | comp_x0.15 | 60.7 | 5.6 | FAIL | 387 | PASS |
| 0.1 | comp_x0.1 | 63.7 | -5.6 | FAIL | never (oscillates) | FAIL |

Reading: GBW hardly moves with k (the crossover is set by the feedback network's high-frequency factor CF/(CF+Cin) and the output pole), so shrinking the Miller capacitor spends phase margin, not speed. Hand bound: to take longer than 1 us to 0.024 %, a ringing pole pair near the crossover needs a damping below 0.026, i.e. a phase margin below 3.0 deg. Halving the capacitor leaves tens of degrees, so the settling row cannot catch the brief's comp_half fault in a loop that meets the phase-margin and GBW rows; it catches the capacitor shrunk to near the stability edge, and the opened compensation (comp_open). The phase-margin row catches comp_half.
