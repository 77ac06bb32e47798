# Layout pictures

Hand-written page of the pictures in docs/ that the layout commands write; each is named with the command that
made it and the commit it ran on. The layout checks (KLayout DRC with the kit's deck, LVS, the guard and dummy
rule script, Magic's DRC explained, extraction, area) are printed by the same commands, each KLayout check on the
GDS the command writes and hands over (`build/layout/<block>/<cell>.gds`: Magic's, with EXTBlock drawn into it over
every poly resistor; README, `olswapdac layout`); the amplifier's layout is described in docs/amp.md, the extracted
views in docs/postlayout_stage.md and docs/postlayout_amp.md. The pictures show that EXTBlock (the kit's layer
colours) over the resistors.

## Divider stage

![stage layout](layout_stage.png)
The whole stage (the mirror quad beside one row of the rest, the filter capacitors over the quad). Made by
`olswapdac layout stage` at commit 0cb5d3d. The same run, on the GDS it wrote (EXTBlock over its 94 PolyRes
shapes): KLayout DRC clean, LVS match, area 0.398 mm2 (limit 0.4 mm2), result PASS. The kit's own LVS
(`run_lvs.py`, default options) on that file against the CDL beside it: "Congratulations! Netlists match."
(case c-1, `$PYTHON_EXE ../shared/cases/c-1/delivered_gds.py` from the same clean clone after both commands).

![stage layout, left end](layout_stage_detail.png)
The stage's left end at the height of the cell (the picture of a row more than four times as long as it is high
gets this detail). Made by `olswapdac layout stage` at commit 0cb5d3d, with the picture above.

## Amplifier

![amplifier layout](layout_amp.png)
The amplifier in its four rows (caps, pair, mixed, prow from the bottom). Made by `olswapdac layout amp` at
commit 0cb5d3d. The same run, on the GDS it wrote (EXTBlock over its 25 PolyRes shapes): KLayout DRC clean, LVS
match, 215.5 x 196.4 um, area 0.042 mm2 (limit 0.05 mm2), result PASS; the kit's own LVS on that file: match
(case c-1, as for the stage).

![amplifier layout, input pair](layout_amp_detail.png)
The input pair's corner (M1/M2 and the tail mirror beside them, with the packed tracks and straps around). Made by
`python -m olswapdac.blocks.amp.layout` at commit 0cb5d3d, from the GDS that `olswapdac layout amp` left in its
run folder (the same picture as at 33ba001, byte for byte: no resistor lies in this window).
