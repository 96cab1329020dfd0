rf_wdrv design deck, sf 1.08 V 70 C
.lib cornerMOSlv.lib mos_sf
.temp 70
.param vsup=1.08
.option method=gear reltol=1e-4
.include wdrv_body.sp
.end
