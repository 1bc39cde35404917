* Corner fast_hot_mismatch of signoff/lna.limits.toml, written by sasha/bin/sasha datasheet. Do not edit.
.lib cornerMOSlv.lib mos_ff_mismatch
.lib cornerRES.lib res_bcs_mismatch
.lib cornerCAP.lib cap_bcs_mismatch
.lib cornerHBT.lib hbt_bcs_mismatch
.temp 85
