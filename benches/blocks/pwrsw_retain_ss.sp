rf_pwrsw retention switch pulling vdda from vdd to vret, ss 1.08 V 0 C
.lib cornerMOSlv.lib mos_ss
.temp 0
.option method=gear reltol=1e-4

* GATE AND RETENTION SUPPLY
vgate gate 0 1.08
vvret vret 0 0.6

* SWITCHES UNDER TEST
* Each discharges 0.7 pF of vdda from vdd, the schematic array's charge at ss.
xshort vdda_short gate vret 0 sg13_lv_nmos w=2u l=0.13u ng=2
xmid vdda_mid gate vret 0 sg13_lv_nmos w=2u l=0.3u ng=1
xlong vdda_long gate vret 0 sg13_lv_nmos w=2u l=0.5u ng=1
cshort vdda_short 0 0.7p
cmid vdda_mid 0 0.7p
clong vdda_long 0 0.7p
.ic v(vdda_short)=1.08 v(vdda_mid)=1.08 v(vdda_long)=1.08

.control
tran 1n 2u uic
meas tran settle_mid when v(vdda_mid)=0.61
meas tran settle_long when v(vdda_long)=0.61
meas tran vdda_short_end find v(vdda_short) at=2u
let settle_mid_ns = 1e9 * settle_mid
let settle_long_ns = 1e9 * settle_long
print settle_mid_ns settle_long_ns vdda_short_end
.endc
.end
