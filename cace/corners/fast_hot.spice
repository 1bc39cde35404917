* Corner fast_hot of signoff/lna.limits.toml, written by sasha/bin/sasha datasheet. Do not edit.
.lib cornerMOSlv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.temp 85
