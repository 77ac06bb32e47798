# Amplifier: the Miller capacitor swept (generated)

Made by `python -m olswapdac.blocks.amp.diagnostics.miller_cap_sweep --corner mos_tt --vdd 3.3 --temp 27` at commit b412b16.

mos_tt 3.3 V 27 C; both Miller capacitors scaled by k: the total Miller capacitance set to k C_C (C_C = 6.5 pF, the design; k = 0.5 halves it, as the specification's check does). Same loop-gain (Tian) and full-scale settling benches as the datasheet: GBW and PM are the lowest over the output range (DAC current 0 mA, 0.5 mA, 1 mA), the PM's point named. Check: the design (k = 1) PASS, FAIL, or OPEN (a miss on docs/open_figures.yaml); every other k is no design the datasheet holds: the plain verdict against the limit, PASS or FAIL.

| k | Miller capacitance pF | GBW MHz | PM deg (at) | PM at each point | PM check | settling ns | settling check |
|---|---|---|---|---|---|---|---|
| 1 | 6.5 | 50.4 | 51.1 (1 mA) | 70.3 / 59.6 / 51.1 | OPEN | 131 | PASS |
| 0.5 | 3.25 | 52.0 | 44.5 (1 mA) | 49.7 / 47.3 / 44.5 | FAIL | 67 | PASS |
| 0.35 | 2.27 | 54.2 | 35.9 (1 mA) | 36.2 / 36.4 / 35.9 | FAIL | 61 | PASS |
| 0.25 | 1.62 | 56.7 | 23.4 (0 mA) | 23.4 / 25.1 / 25.8 | FAIL | 89 | PASS |
| 0.15 | 0.975 | 60.7 | 5.6 (0 mA) | 5.6 / 8.8 / 10.3 | FAIL | 387 | PASS |
| 0.1 | 0.65 | 63.7 | -5.6 (0 mA) | -5.6 / -1.7 / 0.1 | FAIL | never (oscillates) | FAIL |

Reading: GBW hardly moves with k (the crossover is set by the feedback network's high-frequency factor CF/(CF+Cin) and the output pole), so shrinking the Miller capacitor spends phase margin, not speed. In the design (k = 1) the phase margin is lowest at full scale (the output stage's gm, and with it the crossover, rises with the sourced current); with Cc shrunk the code-0 point falls fastest and becomes the worst. Hand bound: to take longer than 1 us to 0.024 %, a ringing pole pair near the crossover needs a damping below 0.026, i.e. a phase margin below 3.0 deg. Halving the capacitor leaves tens of degrees, so the settling row cannot catch the capacitor halved in a loop that meets the phase-margin and GBW rows; it catches the capacitor shrunk to near the stability edge, and the opened compensation. The phase-margin row catches the halved capacitor.
