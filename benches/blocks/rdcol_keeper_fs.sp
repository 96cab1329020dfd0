rf_rdcol keeper deck, fs 1.08 V 70 C
.lib cornerMOSlv.lib mos_fs
.temp 70
.param vsup=1.08
.option method=gear reltol=1e-4
.include rdcol_keeper_body.sp
.end
