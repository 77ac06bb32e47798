# Layout pictures

Hand-written page of the pictures in docs/ that the layout commands write; each is named with the command that
made it and the commit it ran on. The layout checks (KLayout DRC with the kit's deck, LVS, the guard and dummy
rule script, Magic's DRC explained, extraction, area) are printed by the same commands; the amplifier's layout is
described in docs/amp.md, the extracted views in docs/postlayout_stage.md and docs/postlayout_amp.md.

## Divider stage

![stage layout](layout_stage.png)
The whole stage (the mirror quad beside one row of the rest, the filter capacitors over the quad). Made by
`olswapdac layout stage` at commit 33ba001. The same run: KLayout DRC clean, LVS match, area 0.398 mm2 (limit 0.4 mm2), result PASS.

![stage layout, left end](layout_stage_detail.png)
The stage's left end at the height of the cell (the picture of a row more than four times as long as it is high
gets this detail). Made by `olswapdac layout stage` at commit 33ba001, with the picture above.

## Amplifier

![amplifier layout](layout_amp.png)
The amplifier in its four rows (caps, pair, mixed, prow from the bottom). Made by `olswapdac layout amp` at
commit 33ba001. The same run: KLayout DRC clean, LVS match, 215.5 x 196.4 um, area 0.042 mm2 (limit 0.05 mm2), result PASS.

![amplifier layout, input pair](layout_amp_detail.png)
The input pair's corner (M1/M2 and the tail mirror beside them, with the packed tracks and straps around). Made by
`python -m olswapdac.blocks.amp.layout` at commit 33ba001, from the GDS that `olswapdac layout amp` left in its
run folder.
