# Post-layout stage: schematic beside extracted

Made by `python -m olswapdac.blocks.stage.postlayout --mc 4 --seed 7 --periods 2` at commit 9d064c3.

Run time 28 s; generated, do not edit by hand.

Extracted view: Magic R+C extraction of the whole stage layout (the layout flow's builder and `extract`), 372 X-calls, 1069 R, 3365 C, kit devices simulated with the kit models and the same `*_mismatch` sections (per-instance draws), deck option `.option rshunt=1e14`. Same seeds in both views (sample seed = seed*1000 + sample + 1); each view's devices draw their own mismatch, so the samples are not device-for-device the same draw.

Limits (the datasheet, blocks/stage/spec.yaml): ratio error |x| <= 3e-05; ripple <= 61 nA; current transfer |x| <= 1e-05 (derived by the project, the reason in spec.yaml). OPEN: a miss on docs/open_figures.yaml.

| condition | view | worst \|ratio err\| | mean | check | worst ripple | mean | check | worst transfer | mean | check | mean element I | one-hot | sim s/sample |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt 3.3 V 27 C | schematic | 4.39e-06 | 1.97e-06 | PASS | 59.75 nA | 54.27 nA | PASS | +0.00237 | +0.00209 | OPEN | 125.3 uA | yes | 36 |
| mos_tt 3.3 V 27 C | extracted | 1.04e-05 | 6.29e-06 | PASS | 91.79 nA | 79.96 nA | OPEN | +0.00351 | +0.00339 | OPEN | 125.4 uA | yes | 240 |
| mos_ss 3 V 85 C | schematic | 9.36e-06 | 4.07e-06 | PASS | 56.44 nA | 41.86 nA | PASS | +0.00153 | +0.00126 | OPEN | 125.2 uA | yes | 37 |
| mos_ss 3 V 85 C | extracted | 1.05e-05 | 6.85e-06 | PASS | 87.73 nA | 76.14 nA | OPEN | +0.00238 | +0.00228 | OPEN | 125.3 uA | yes | 215 |
| mos_ff 3.6 V -40 C | schematic | 2.63e-06 | 1.42e-06 | PASS | 79.24 nA | 71.3 nA | OPEN | +0.00279 | +0.00249 | OPEN | 125.3 uA | yes | 61 |
| mos_ff 3.6 V -40 C | extracted | 1.12e-05 | 7.1e-06 | PASS | 121.2 nA | 112.2 nA | OPEN | +0.00423 | +0.00409 | OPEN | 125.5 uA | yes | 206 |

Extracted view against the datasheet: **PASS** (10 figure(s) miss and are on the open list, docs/open_figures.yaml).

Connectivity of the extraction: no internal node reaches only one device terminal.

Where the extracted ripple comes from (parasitic variants of the netlist, hand-written): docs/postlayout_stage_diagnosis.md.
