# Post-layout amplifier: schematic beside extracted

Made by `python -m olswapdac.blocks.amp.postlayout` at commit 33ba001.

The benches of `olswapdac amp bench loopgain|settle|fft` with the amplifier subcircuit taken from the schematic template or from the Magic R+C extraction of the layout; generated, do not edit by hand.

Extracted view: Magic `extract all` + `extresist` of the amplifier layout (`olswapdac layout amp`), 237 X lines (the device cells and the kit devices in them, simulated with the kit models), 199 R, 1813 C; deck option `.option rshunt=1e14` (floating rppd body nodes).

GBW and phase margin are the worst over the output range (DAC current 0 mA, 0.5 mA, 1 mA sunk from the summing node), at every loop-gain condition of amp/spec.yaml; settling and THD at typical and the two extremes. Verdicts against the open list (docs/open_figures.yaml): PASS, OPEN (a listed miss), FAIL (an unlisted miss), STALE (listed but passing).

| condition | view | Unity-loop-gain frequency (GBW) (>= 30 MHz) | Phase margin (>= 60 deg) | Full-scale settling to 0.024 % (<= 1 us) | THD at 20 kHz (<= -80 dB) |
|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | schematic | 50.43 MHz PASS | 51.12 deg OPEN | 131 ns PASS | -99.74 dB PASS |
| mos_ss 3 V 85 C | schematic | 45.74 MHz PASS | 60.82 deg PASS | 161.5 ns PASS | -82.74 dB PASS |
| mos_ff 3.6 V -40 C | schematic | 56.35 MHz PASS | 49.74 deg OPEN | 100 ns PASS | -103.6 dB PASS |
| mos_sf 3.6 V -40 C | schematic | 61.68 MHz PASS | 41.34 deg OPEN | - | - |
| mos_sf 3 V 85 C | schematic | 41.83 MHz PASS | 66.68 deg PASS | - | - |
| mos_fs 3.6 V -40 C | schematic | 62.32 MHz PASS | 41.65 deg OPEN | - | - |
| mos_fs 3 V 85 C | schematic | 42.41 MHz PASS | 66.52 deg PASS | - | - |
| mos_tt 3.3 V 27 C | extracted | 44.08 MHz PASS | 55.91 deg OPEN | 133 ns PASS | -100.5 dB PASS |
| mos_ss 3 V 85 C | extracted | 39.47 MHz PASS | 64.16 deg PASS | 164 ns PASS | -82.53 dB PASS |
| mos_ff 3.6 V -40 C | extracted | 49.7 MHz PASS | 54.11 deg OPEN | 101 ns PASS | -104 dB PASS |
| mos_sf 3.6 V -40 C | extracted | 53.26 MHz PASS | 46.78 deg OPEN | - | - |
| mos_sf 3 V 85 C | extracted | 37.21 MHz PASS | 67.64 deg PASS | - | - |
| mos_fs 3.6 V -40 C | extracted | 53.64 MHz PASS | 47.31 deg OPEN | - | - |
| mos_fs 3 V 85 C | extracted | 37.62 MHz PASS | 67.58 deg PASS | - | - |

Loop gain at each point of the output range (GBW MHz / PM deg):

| condition | view | 0 mA | 0.5 mA | 1 mA |
|---|---|---|---|---|
| mos_tt 3.3 V 27 C | schematic | 50.4 / 70.3 | 66.2 / 59.6 | 79.5 / 51.1 |
| mos_ss 3 V 85 C | schematic | 45.7 / 73.4 | 61.1 / 60.8 | 46.5 / 80.0 |
| mos_ff 3.6 V -40 C | schematic | 56.3 / 66.2 | 71.5 / 57.8 | 86.3 / 49.7 |
| mos_sf 3.6 V -40 C | schematic | 61.7 / 63.3 | 78.2 / 50.9 | 92.8 / 41.3 |
| mos_sf 3 V 85 C | schematic | 41.8 / 74.5 | 55.4 / 66.7 | 56.0 / 70.1 |
| mos_fs 3.6 V -40 C | schematic | 62.3 / 63.2 | 78.8 / 51.0 | 93.3 / 41.6 |
| mos_fs 3 V 85 C | schematic | 42.4 / 74.3 | 55.9 / 66.5 | 55.7 / 70.6 |
| mos_tt 3.3 V 27 C | extracted | 44.1 / 70.1 | 56.9 / 62.4 | 68.0 / 55.9 |
| mos_ss 3 V 85 C | extracted | 39.7 / 73.6 | 52.2 / 64.2 | 39.5 / 80.4 |
| mos_ff 3.6 V -40 C | extracted | 49.7 / 65.6 | 61.9 / 60.0 | 74.1 / 54.1 |
| mos_sf 3.6 V -40 C | extracted | 53.3 / 65.3 | 67.4 / 55.2 | 80.4 / 46.8 |
| mos_sf 3 V 85 C | extracted | 37.2 / 72.7 | 47.9 / 67.6 | 47.9 / 71.4 |
| mos_fs 3.6 V -40 C | extracted | 53.6 / 65.3 | 67.8 / 55.5 | 80.6 / 47.3 |
| mos_fs 3 V 85 C | extracted | 37.6 / 72.5 | 48.2 / 67.6 | 47.5 / 71.8 |

Extracted view against the datasheet and the open list: **PASS with 4 listed misses (OPEN)**. Run passes (0 figure(s) of either view failing or stale). Run time 473 s.
