rf_rowdec design deck, tt 1.2 V 25 C
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vsup=1.2
.option method=gear reltol=1e-4
.include rowdec_body.sp
.end
