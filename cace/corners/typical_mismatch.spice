* Corner typical_mismatch of signoff/lna.limits.toml, written by sasha/bin/sasha datasheet. Do not edit.
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.temp 27
