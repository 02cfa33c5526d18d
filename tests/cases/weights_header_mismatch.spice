* typical corner with mismatch, seed added by the test
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerDIO.lib dio_tt
.temp 27
