rf_rowdec design deck, ss 1.08 V 0 C
.lib cornerMOSlv.lib mos_ss
.temp 0
.param vsup=1.08
.option method=gear reltol=1e-4
.include rowdec_body.sp
.end
