# Agreement: behavioural model vs the extracted stage layout (generated)

`python -m olswapdac.model.agree_report --view extracted --mc 2 --seed 7`; the same comparison as `olswapdac agree stage --view extracted` (Magic R+C extraction of the stage layout in place of the schematic, docs/postlayout_stage.md). The model takes the same measured inputs as in docs/agreement.md; in the extracted view the switch currents and gate capacitances are summed over each switch's extracted fingers (signed by side and by PSP's sdint) and the slot nets' wiring coupling to the probed nets that move (extracted C times their measured dV/dt) joins the transition term. The stretch_widen fault exists for the schematic only. Limit: 20 % on every resolved comparison.

| condition | set | ratio err worst | ripple worst | unresolved comparisons |
|---|---|---|---|---|
| mos_tt 3.3 V 27 C | nominal | 0.2% | 7.2% | 0 |
| mos_tt 3.3 V 27 C | stretch 1.02 | 1.5% | 7.4% | 0 |
| mos_tt 3.3 V 27 C | stretch 1.1 | 4.1% | 7.7% | 0 |
| mos_ss 3 V 85 C | nominal | 0.2% | 6.3% | 0 |
| mos_ss 3 V 85 C | stretch 1.02 | 0.4% | 6.3% | 0 |
| mos_ss 3 V 85 C | stretch 1.1 | 5.2% | 6.4% | 0 |
| mos_ff 3.6 V -40 C | nominal | 2.5% | 9.1% | 0 |
| mos_ff 3.6 V -40 C | stretch 1.02 | 0.7% | 8.9% | 0 |
| mos_ff 3.6 V -40 C | stretch 1.1 | 2.1% | 8.7% | 0 |

| condition | verdict (all sets) | drop-timing fault: worst stretched ratio err |
|---|---|---|
| mos_tt 3.3 V 27 C | PASS | 187.6% |
| mos_ss 3 V 85 C | PASS | 243.4% |
| mos_ff 3.6 V -40 C | PASS | 105.5% |

## mos_tt 3.3 V 27 C

| set | sample | ratio err transistor (o2 / o1a / o1b) | model | worst diff | closure | ripple nA transistor (o2 / o1a / o1b) | model | worst diff |
|---|---|---|---|---|---|---|---|---|
| nominal | 0 | +2.54e-06 / +5.31e-06 / -1.04e-05 | +2.54e-06 / +5.31e-06 / -1.04e-05 | 0.1% | 1.6e-09 | 73.3 / 47.4 / 92.6 | 73.9 / 49.4 / 97.4 | 5.2% |
| nominal | 1 | -5.69e-07 / +6.19e-06 / -5.06e-06 | -5.67e-07 / +6.19e-06 / -5.06e-06 | 0.2% | 1.7e-09 | 69.5 / 76.5 / 76.2 | 70.5 / 79.6 / 81.7 | 7.2% |
| stretch 1.02 | 0 | +2.29e-06 / +5.32e-06 / -9.90e-06 | +2.29e-06 / +5.33e-06 / -9.90e-06 | 0.2% | 2.0e-09 | 73.3 / 47.4 / 92.5 | 74.4 / 49.4 / 97.7 | 5.6% |
| stretch 1.02 | 1 | -3.27e-07 / +5.60e-06 / -4.94e-06 | -3.32e-07 / +5.60e-06 / -4.94e-06 | 1.5% | 1.4e-09 | 69.5 / 76.4 / 76.2 | 70.5 / 79.8 / 81.9 | 7.4% |
| stretch 1.1 | 0 | +1.33e-06 / +5.35e-06 / -8.01e-06 | +1.30e-06 / +5.38e-06 / -7.99e-06 | 2.0% | 1.5e-09 | 73.1 / 47.2 / 92.6 | 74.4 / 49.5 / 97.7 | 5.5% |
| stretch 1.1 | 1 | +6.13e-07 / +3.28e-06 / -4.51e-06 | +5.88e-07 / +3.31e-06 / -4.48e-06 | 4.1% | 1.3e-09 | 69.5 / 76.5 / 76.2 | 70.6 / 79.8 / 82.0 | 7.7% |

## mos_ss 3 V 85 C

| set | sample | ratio err transistor (o2 / o1a / o1b) | model | worst diff | closure | ripple nA transistor (o2 / o1a / o1b) | model | worst diff |
|---|---|---|---|---|---|---|---|---|
| nominal | 0 | +2.86e-06 / +4.79e-06 / -1.05e-05 | +2.86e-06 / +4.79e-06 / -1.05e-05 | 0.1% | 1.1e-09 | 62.4 / 54.7 / 83.6 | 66.0 / 56.6 / 88.7 | 6.1% |
| nominal | 1 | -1.60e-06 / +3.99e-06 / -7.83e-07 | -1.60e-06 / +3.99e-06 / -7.85e-07 | 0.2% | 2.1e-09 | 62.1 / 50.6 / 62.7 | 64.9 / 52.7 / 66.7 | 6.3% |
| stretch 1.02 | 0 | +2.64e-06 / +4.79e-06 / -1.01e-05 | +2.63e-06 / +4.79e-06 / -1.01e-05 | 0.1% | 1.4e-09 | 62.4 / 54.8 / 83.6 | 66.0 / 56.7 / 88.8 | 6.3% |
| stretch 1.02 | 1 | -1.37e-06 / +3.44e-06 / -7.00e-07 | -1.37e-06 / +3.44e-06 / -6.97e-07 | 0.4% | 2.2e-09 | 62.1 / 50.5 / 62.7 | 64.9 / 52.6 / 66.6 | 6.3% |
| stretch 1.1 | 0 | +1.78e-06 / +4.78e-06 / -8.34e-06 | +1.76e-06 / +4.80e-06 / -8.32e-06 | 1.3% | 8.7e-10 | 62.4 / 54.6 / 83.6 | 66.3 / 56.5 / 89.0 | 6.4% |
| stretch 1.1 | 1 | -4.51e-07 / +1.29e-06 / -3.83e-07 | -4.73e-07 / +1.31e-06 / -3.63e-07 | 5.2% | 2.3e-09 | 62.1 / 50.6 / 62.6 | 65.0 / 52.9 / 66.6 | 6.3% |

## mos_ff 3.6 V -40 C

| set | sample | ratio err transistor (o2 / o1a / o1b) | model | worst diff | closure | ripple nA transistor (o2 / o1a / o1b) | model | worst diff |
|---|---|---|---|---|---|---|---|---|
| nominal | 0 | +2.57e-06 / +6.02e-06 / -1.12e-05 | +2.57e-06 / +6.02e-06 / -1.12e-05 | 0.0% | 1.0e-09 | 121.3 / 73.1 / 116.3 | 127.3 / 79.7 / 125.4 | 9.1% |
| nominal | 1 | +2.27e-07 / +7.04e-06 / -7.49e-06 | +2.33e-07 / +7.03e-06 / -7.50e-06 | 2.5% | 1.6e-09 | 108.3 / 108.0 / 102.7 | 112.8 / 114.7 / 111.1 | 8.3% |
| stretch 1.02 | 0 | +2.30e-06 / +6.04e-06 / -1.06e-05 | +2.29e-06 / +6.04e-06 / -1.06e-05 | 0.3% | 7.7e-09 | 122.1 / 73.7 / 116.8 | 126.8 / 79.5 / 125.2 | 7.8% |
| stretch 1.02 | 1 | +4.72e-07 / +6.43e-06 / -7.37e-06 | +4.68e-07 / +6.43e-06 / -7.37e-06 | 0.7% | 2.8e-09 | 108.3 / 107.8 / 102.3 | 113.1 / 114.8 / 111.5 | 8.9% |
| stretch 1.1 | 0 | +1.23e-06 / +6.09e-06 / -8.55e-06 | +1.20e-06 / +6.12e-06 / -8.53e-06 | 2.1% | 3.7e-09 | 122.0 / 73.7 / 116.8 | 128.0 / 80.1 / 125.6 | 8.7% |
| stretch 1.1 | 1 | +1.43e-06 / +4.07e-06 / -6.92e-06 | +1.40e-06 / +4.09e-06 / -6.89e-06 | 2.1% | 1.6e-09 | 107.6 / 107.8 / 102.4 | 113.3 / 114.9 / 111.0 | 8.4% |
