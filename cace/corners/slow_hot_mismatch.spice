* Corner slow_hot_mismatch of signoff/lna.limits.toml, written by sasha/bin/sasha datasheet. Do not edit.
.lib cornerMOSlv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs_mismatch
.lib cornerCAP.lib cap_wcs_mismatch
.lib cornerHBT.lib hbt_wcs_mismatch
.temp 85
