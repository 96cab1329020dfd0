rf_rowdec design deck, ff 1.32 V 70 C
.lib cornerMOSlv.lib mos_ff
.temp 70
.param vsup=1.32
.option method=gear reltol=1e-4
.include rowdec_body.sp
.end
