rf_rdcol design deck, ss 1.08 V 70 C
.lib cornerMOSlv.lib mos_ss
.temp 70
.param vsup=1.08
.option method=gear reltol=1e-4
.include rdcol_body.sp
.end
