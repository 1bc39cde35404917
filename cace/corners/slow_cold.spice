* Corner slow_cold of signoff/lna.limits.toml, written by sasha/bin/sasha datasheet. Do not edit.
.lib cornerMOSlv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp -40
