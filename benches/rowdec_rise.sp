rf_rowdec wordline rise and fall through the drawn array, rows 5 and 10 selected in turn

* SUPPLY
vvdd vdd 0 {vdd}

* ADDRESS AND ENABLE
* row 5 (0101) while en is high from 2 to 4 ns, then row 10 (1010) from 6 to 8 ns
vs_a0 s_a0 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vs_a1 s_a1 0 pwl(0 0 5n 0 5.1n {vdd})
vs_a2 s_a2 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vs_a3 s_a3 0 pwl(0 0 5n 0 5.1n {vdd})
vs_en s_en 0 pwl(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 6n 0 6.1n {vdd} 8n {vdd} 8.1n 0)
rs_a0 s_a0 b_a0 1000
rs_a1 s_a1 b_a1 1000
rs_a2 s_a2 b_a2 1000
rs_a3 s_a3 b_a3 1000
rs_en s_en b_en 1000
xbuf_a0 a0 b_a0 vdd 0 sg13g2_buf_2
xbuf_a1 a1 b_a1 vdd 0 sg13g2_buf_2
xbuf_a2 a2 b_a2 vdd 0 sg13g2_buf_2
xbuf_a3 a3 b_a3 vdd 0 sg13g2_buf_2
xbuf_en en b_en vdd 0 sg13g2_buf_4

* DECODER AS THE WRITE PORT
xdec a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 rf_rowdec

* ARRAY
* Every wordline drives its 16 cells' access gates and the drawn wwl wire. Read wordlines are off,
* and both write bitlines and rbl sit high, so no cell is written.
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd 0 rf_array

.ic v(xarray.q_5_0)={vdd} v(xarray.qb_5_0)=0
+ v(xarray.q_5_1)={vdd} v(xarray.qb_5_1)=0
+ v(xarray.q_5_2)={vdd} v(xarray.qb_5_2)=0
+ v(xarray.q_5_3)={vdd} v(xarray.qb_5_3)=0
+ v(xarray.q_5_4)={vdd} v(xarray.qb_5_4)=0
+ v(xarray.q_5_5)={vdd} v(xarray.qb_5_5)=0
+ v(xarray.q_5_6)={vdd} v(xarray.qb_5_6)=0
+ v(xarray.q_5_7)={vdd} v(xarray.qb_5_7)=0
+ v(xarray.q_5_8)={vdd} v(xarray.qb_5_8)=0
+ v(xarray.q_5_9)={vdd} v(xarray.qb_5_9)=0
+ v(xarray.q_5_10)={vdd} v(xarray.qb_5_10)=0
+ v(xarray.q_5_11)={vdd} v(xarray.qb_5_11)=0
+ v(xarray.q_5_12)={vdd} v(xarray.qb_5_12)=0
+ v(xarray.q_5_13)={vdd} v(xarray.qb_5_13)=0
+ v(xarray.q_5_14)={vdd} v(xarray.qb_5_14)=0
+ v(xarray.q_5_15)={vdd} v(xarray.qb_5_15)=0
+ v(xarray.q_10_0)={vdd} v(xarray.qb_10_0)=0
+ v(xarray.q_10_1)={vdd} v(xarray.qb_10_1)=0
+ v(xarray.q_10_2)={vdd} v(xarray.qb_10_2)=0
+ v(xarray.q_10_3)={vdd} v(xarray.qb_10_3)=0
+ v(xarray.q_10_4)={vdd} v(xarray.qb_10_4)=0
+ v(xarray.q_10_5)={vdd} v(xarray.qb_10_5)=0
+ v(xarray.q_10_6)={vdd} v(xarray.qb_10_6)=0
+ v(xarray.q_10_7)={vdd} v(xarray.qb_10_7)=0
+ v(xarray.q_10_8)={vdd} v(xarray.qb_10_8)=0
+ v(xarray.q_10_9)={vdd} v(xarray.qb_10_9)=0
+ v(xarray.q_10_10)={vdd} v(xarray.qb_10_10)=0
+ v(xarray.q_10_11)={vdd} v(xarray.qb_10_11)=0
+ v(xarray.q_10_12)={vdd} v(xarray.qb_10_12)=0
+ v(xarray.q_10_13)={vdd} v(xarray.qb_10_13)=0
+ v(xarray.q_10_14)={vdd} v(xarray.qb_10_14)=0
+ v(xarray.q_10_15)={vdd} v(xarray.qb_10_15)=0

.control
save v(vdd) v(en) v(wl5) v(wl10)
tran 5p 9n
meas tran vdd_level find v(vdd) at=1n
let low = 0.1 * vdd_level
let half = 0.5 * vdd_level
let high = 0.9 * vdd_level
meas tran t_rise trig v(wl5) val=$&low rise=1 targ v(wl5) val=$&high rise=1
meas tran t_fall trig v(wl5) val=$&high fall=1 targ v(wl5) val=$&low fall=1
meas tran t_en trig v(en) val=$&half rise=1 targ v(wl5) val=$&half rise=1
meas tran t_rise10 trig v(wl10) val=$&low rise=1 targ v(wl10) val=$&high rise=1
meas tran wl_idle max v(wl10) from=0 to=5n
let wl_rise_ns = 1e9 * t_rise
let wl_fall_ns = 1e9 * t_fall
let en_to_wl_ns = 1e9 * t_en
let wl10_rise_ns = 1e9 * t_rise10
let wl_idle_mv = 1e3 * wl_idle
print wl_rise_ns wl_fall_ns en_to_wl_ns wl10_rise_ns wl_idle_mv
.endc
.end
