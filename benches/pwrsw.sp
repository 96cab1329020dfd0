rf_pwrsw switchover and power-up with the array on vdda, and its header leakage alone

.include ../ip/rf_array.spice
.include ../ip/rf_pwrsw.spice

* Gear at reltol 1e-3 keeps a run under a minute. trtol=1 keeps the steps short while vdda settles after the
* entry, where the default tolerance let vdda fall 12 mV below vret in error. Trapezoidal integration rang there.
.option klu method=gear reltol=1e-3 trtol=1

* SUPPLIES
* vdd falls after the wake-up, stays off, then ramps back in 10 us with vret present.
vvdd vdd 0 pwl(0 {vdd} 425n {vdd} 525n 0 1u 0 11u {vdd})
vvret vret 0 {vret}

* SWITCH ENABLES
* Entry at 5 ns and wake-up at 405 ns, each on one edge. hdr_en then follows vdd, as the sequencer holds it in reset.
vs_hdr_en s_hdr_en 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 405n 0 405.1n {vdd} 425n {vdd} 525n 0 1u 0 11u {vdd})
rs_hdr_en s_hdr_en a_hdr_en 1k
xbuf_hdr_en hdr_en a_hdr_en vdd 0 sg13g2_buf_2
vs_ret_en s_ret_en 0 pwl(0 0 5n 0 5.1n {vdd} 405n {vdd} 405.1n 0)
rs_ret_en s_ret_en a_ret_en 1k
xbuf_ret_en ret_en a_ret_en vdd 0 sg13g2_buf_2

* SWITCH
xsw hdr_en ret_en vdd vret vdda 0 rf_pwrsw

* LINES HELD LOW
rwwl0 wwl0 0 1k
rwwl1 wwl1 0 1k
rwwl2 wwl2 0 1k
rwwl3 wwl3 0 1k
rwwl4 wwl4 0 1k
rwwl5 wwl5 0 1k
rwwl6 wwl6 0 1k
rwwl7 wwl7 0 1k
rwwl8 wwl8 0 1k
rwwl9 wwl9 0 1k
rwwl10 wwl10 0 1k
rwwl11 wwl11 0 1k
rwwl12 wwl12 0 1k
rwwl13 wwl13 0 1k
rwwl14 wwl14 0 1k
rwwl15 wwl15 0 1k
rrwl0 rwl0 0 1k
rrwl1 rwl1 0 1k
rrwl2 rwl2 0 1k
rrwl3 rwl3 0 1k
rrwl4 rwl4 0 1k
rrwl5 rwl5 0 1k
rrwl6 rwl6 0 1k
rrwl7 rwl7 0 1k
rrwl8 rwl8 0 1k
rrwl9 rwl9 0 1k
rrwl10 rwl10 0 1k
rrwl11 rwl11 0 1k
rrwl12 rwl12 0 1k
rrwl13 rwl13 0 1k
rrwl14 rwl14 0 1k
rrwl15 rwl15 0 1k
rwbl0 wbl0 0 1k
rwbl1 wbl1 0 1k
rwbl2 wbl2 0 1k
rwbl3 wbl3 0 1k
rwbl4 wbl4 0 1k
rwbl5 wbl5 0 1k
rwbl6 wbl6 0 1k
rwbl7 wbl7 0 1k
rwbl8 wbl8 0 1k
rwbl9 wbl9 0 1k
rwbl10 wbl10 0 1k
rwbl11 wbl11 0 1k
rwbl12 wbl12 0 1k
rwbl13 wbl13 0 1k
rwbl14 wbl14 0 1k
rwbl15 wbl15 0 1k
rwblb0 wblb0 0 1k
rwblb1 wblb1 0 1k
rwblb2 wblb2 0 1k
rwblb3 wblb3 0 1k
rwblb4 wblb4 0 1k
rwblb5 wblb5 0 1k
rwblb6 wblb6 0 1k
rwblb7 wblb7 0 1k
rwblb8 wblb8 0 1k
rwblb9 wblb9 0 1k
rwblb10 wblb10 0 1k
rwblb11 wblb11 0 1k
rwblb12 wblb12 0 1k
rwblb13 wblb13 0 1k
rwblb14 wblb14 0 1k
rwblb15 wblb15 0 1k
rrbl0 rbl0 0 1k
rrbl1 rbl1 0 1k
rrbl2 rbl2 0 1k
rrbl3 rbl3 0 1k
rrbl4 rbl4 0 1k
rrbl5 rbl5 0 1k
rrbl6 rbl6 0 1k
rrbl7 rbl7 0 1k
rrbl8 rbl8 0 1k
rrbl9 rbl9 0 1k
rrbl10 rbl10 0 1k
rrbl11 rbl11 0 1k
rrbl12 rbl12 0 1k
rrbl13 rbl13 0 1k
rrbl14 rbl14 0 1k
rrbl15 rbl15 0 1k

* ARRAY
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 wbl0 wbl1 wbl2 wbl3 wbl4 wbl5 wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 wblb0 wblb1 wblb2 wblb3 wblb4 wblb5 wblb6 wblb7 wblb8 wblb9 wblb10 wblb11 wblb12 wblb13 wblb14 wblb15 rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15 vdda 0 rf_array

* CHECKERBOARD
.ic v(xarray.q_0_0)={0*vdd} v(xarray.qb_0_0)={1*vdd}
.ic v(xarray.q_0_1)={1*vdd} v(xarray.qb_0_1)={0*vdd}
.ic v(xarray.q_0_2)={0*vdd} v(xarray.qb_0_2)={1*vdd}
.ic v(xarray.q_0_3)={1*vdd} v(xarray.qb_0_3)={0*vdd}
.ic v(xarray.q_0_4)={0*vdd} v(xarray.qb_0_4)={1*vdd}
.ic v(xarray.q_0_5)={1*vdd} v(xarray.qb_0_5)={0*vdd}
.ic v(xarray.q_0_6)={0*vdd} v(xarray.qb_0_6)={1*vdd}
.ic v(xarray.q_0_7)={1*vdd} v(xarray.qb_0_7)={0*vdd}
.ic v(xarray.q_0_8)={0*vdd} v(xarray.qb_0_8)={1*vdd}
.ic v(xarray.q_0_9)={1*vdd} v(xarray.qb_0_9)={0*vdd}
.ic v(xarray.q_0_10)={0*vdd} v(xarray.qb_0_10)={1*vdd}
.ic v(xarray.q_0_11)={1*vdd} v(xarray.qb_0_11)={0*vdd}
.ic v(xarray.q_0_12)={0*vdd} v(xarray.qb_0_12)={1*vdd}
.ic v(xarray.q_0_13)={1*vdd} v(xarray.qb_0_13)={0*vdd}
.ic v(xarray.q_0_14)={0*vdd} v(xarray.qb_0_14)={1*vdd}
.ic v(xarray.q_0_15)={1*vdd} v(xarray.qb_0_15)={0*vdd}
.ic v(xarray.q_1_0)={1*vdd} v(xarray.qb_1_0)={0*vdd}
.ic v(xarray.q_1_1)={0*vdd} v(xarray.qb_1_1)={1*vdd}
.ic v(xarray.q_1_2)={1*vdd} v(xarray.qb_1_2)={0*vdd}
.ic v(xarray.q_1_3)={0*vdd} v(xarray.qb_1_3)={1*vdd}
.ic v(xarray.q_1_4)={1*vdd} v(xarray.qb_1_4)={0*vdd}
.ic v(xarray.q_1_5)={0*vdd} v(xarray.qb_1_5)={1*vdd}
.ic v(xarray.q_1_6)={1*vdd} v(xarray.qb_1_6)={0*vdd}
.ic v(xarray.q_1_7)={0*vdd} v(xarray.qb_1_7)={1*vdd}
.ic v(xarray.q_1_8)={1*vdd} v(xarray.qb_1_8)={0*vdd}
.ic v(xarray.q_1_9)={0*vdd} v(xarray.qb_1_9)={1*vdd}
.ic v(xarray.q_1_10)={1*vdd} v(xarray.qb_1_10)={0*vdd}
.ic v(xarray.q_1_11)={0*vdd} v(xarray.qb_1_11)={1*vdd}
.ic v(xarray.q_1_12)={1*vdd} v(xarray.qb_1_12)={0*vdd}
.ic v(xarray.q_1_13)={0*vdd} v(xarray.qb_1_13)={1*vdd}
.ic v(xarray.q_1_14)={1*vdd} v(xarray.qb_1_14)={0*vdd}
.ic v(xarray.q_1_15)={0*vdd} v(xarray.qb_1_15)={1*vdd}
.ic v(xarray.q_2_0)={0*vdd} v(xarray.qb_2_0)={1*vdd}
.ic v(xarray.q_2_1)={1*vdd} v(xarray.qb_2_1)={0*vdd}
.ic v(xarray.q_2_2)={0*vdd} v(xarray.qb_2_2)={1*vdd}
.ic v(xarray.q_2_3)={1*vdd} v(xarray.qb_2_3)={0*vdd}
.ic v(xarray.q_2_4)={0*vdd} v(xarray.qb_2_4)={1*vdd}
.ic v(xarray.q_2_5)={1*vdd} v(xarray.qb_2_5)={0*vdd}
.ic v(xarray.q_2_6)={0*vdd} v(xarray.qb_2_6)={1*vdd}
.ic v(xarray.q_2_7)={1*vdd} v(xarray.qb_2_7)={0*vdd}
.ic v(xarray.q_2_8)={0*vdd} v(xarray.qb_2_8)={1*vdd}
.ic v(xarray.q_2_9)={1*vdd} v(xarray.qb_2_9)={0*vdd}
.ic v(xarray.q_2_10)={0*vdd} v(xarray.qb_2_10)={1*vdd}
.ic v(xarray.q_2_11)={1*vdd} v(xarray.qb_2_11)={0*vdd}
.ic v(xarray.q_2_12)={0*vdd} v(xarray.qb_2_12)={1*vdd}
.ic v(xarray.q_2_13)={1*vdd} v(xarray.qb_2_13)={0*vdd}
.ic v(xarray.q_2_14)={0*vdd} v(xarray.qb_2_14)={1*vdd}
.ic v(xarray.q_2_15)={1*vdd} v(xarray.qb_2_15)={0*vdd}
.ic v(xarray.q_3_0)={1*vdd} v(xarray.qb_3_0)={0*vdd}
.ic v(xarray.q_3_1)={0*vdd} v(xarray.qb_3_1)={1*vdd}
.ic v(xarray.q_3_2)={1*vdd} v(xarray.qb_3_2)={0*vdd}
.ic v(xarray.q_3_3)={0*vdd} v(xarray.qb_3_3)={1*vdd}
.ic v(xarray.q_3_4)={1*vdd} v(xarray.qb_3_4)={0*vdd}
.ic v(xarray.q_3_5)={0*vdd} v(xarray.qb_3_5)={1*vdd}
.ic v(xarray.q_3_6)={1*vdd} v(xarray.qb_3_6)={0*vdd}
.ic v(xarray.q_3_7)={0*vdd} v(xarray.qb_3_7)={1*vdd}
.ic v(xarray.q_3_8)={1*vdd} v(xarray.qb_3_8)={0*vdd}
.ic v(xarray.q_3_9)={0*vdd} v(xarray.qb_3_9)={1*vdd}
.ic v(xarray.q_3_10)={1*vdd} v(xarray.qb_3_10)={0*vdd}
.ic v(xarray.q_3_11)={0*vdd} v(xarray.qb_3_11)={1*vdd}
.ic v(xarray.q_3_12)={1*vdd} v(xarray.qb_3_12)={0*vdd}
.ic v(xarray.q_3_13)={0*vdd} v(xarray.qb_3_13)={1*vdd}
.ic v(xarray.q_3_14)={1*vdd} v(xarray.qb_3_14)={0*vdd}
.ic v(xarray.q_3_15)={0*vdd} v(xarray.qb_3_15)={1*vdd}
.ic v(xarray.q_4_0)={0*vdd} v(xarray.qb_4_0)={1*vdd}
.ic v(xarray.q_4_1)={1*vdd} v(xarray.qb_4_1)={0*vdd}
.ic v(xarray.q_4_2)={0*vdd} v(xarray.qb_4_2)={1*vdd}
.ic v(xarray.q_4_3)={1*vdd} v(xarray.qb_4_3)={0*vdd}
.ic v(xarray.q_4_4)={0*vdd} v(xarray.qb_4_4)={1*vdd}
.ic v(xarray.q_4_5)={1*vdd} v(xarray.qb_4_5)={0*vdd}
.ic v(xarray.q_4_6)={0*vdd} v(xarray.qb_4_6)={1*vdd}
.ic v(xarray.q_4_7)={1*vdd} v(xarray.qb_4_7)={0*vdd}
.ic v(xarray.q_4_8)={0*vdd} v(xarray.qb_4_8)={1*vdd}
.ic v(xarray.q_4_9)={1*vdd} v(xarray.qb_4_9)={0*vdd}
.ic v(xarray.q_4_10)={0*vdd} v(xarray.qb_4_10)={1*vdd}
.ic v(xarray.q_4_11)={1*vdd} v(xarray.qb_4_11)={0*vdd}
.ic v(xarray.q_4_12)={0*vdd} v(xarray.qb_4_12)={1*vdd}
.ic v(xarray.q_4_13)={1*vdd} v(xarray.qb_4_13)={0*vdd}
.ic v(xarray.q_4_14)={0*vdd} v(xarray.qb_4_14)={1*vdd}
.ic v(xarray.q_4_15)={1*vdd} v(xarray.qb_4_15)={0*vdd}
.ic v(xarray.q_5_0)={1*vdd} v(xarray.qb_5_0)={0*vdd}
.ic v(xarray.q_5_1)={0*vdd} v(xarray.qb_5_1)={1*vdd}
.ic v(xarray.q_5_2)={1*vdd} v(xarray.qb_5_2)={0*vdd}
.ic v(xarray.q_5_3)={0*vdd} v(xarray.qb_5_3)={1*vdd}
.ic v(xarray.q_5_4)={1*vdd} v(xarray.qb_5_4)={0*vdd}
.ic v(xarray.q_5_5)={0*vdd} v(xarray.qb_5_5)={1*vdd}
.ic v(xarray.q_5_6)={1*vdd} v(xarray.qb_5_6)={0*vdd}
.ic v(xarray.q_5_7)={0*vdd} v(xarray.qb_5_7)={1*vdd}
.ic v(xarray.q_5_8)={1*vdd} v(xarray.qb_5_8)={0*vdd}
.ic v(xarray.q_5_9)={0*vdd} v(xarray.qb_5_9)={1*vdd}
.ic v(xarray.q_5_10)={1*vdd} v(xarray.qb_5_10)={0*vdd}
.ic v(xarray.q_5_11)={0*vdd} v(xarray.qb_5_11)={1*vdd}
.ic v(xarray.q_5_12)={1*vdd} v(xarray.qb_5_12)={0*vdd}
.ic v(xarray.q_5_13)={0*vdd} v(xarray.qb_5_13)={1*vdd}
.ic v(xarray.q_5_14)={1*vdd} v(xarray.qb_5_14)={0*vdd}
.ic v(xarray.q_5_15)={0*vdd} v(xarray.qb_5_15)={1*vdd}
.ic v(xarray.q_6_0)={0*vdd} v(xarray.qb_6_0)={1*vdd}
.ic v(xarray.q_6_1)={1*vdd} v(xarray.qb_6_1)={0*vdd}
.ic v(xarray.q_6_2)={0*vdd} v(xarray.qb_6_2)={1*vdd}
.ic v(xarray.q_6_3)={1*vdd} v(xarray.qb_6_3)={0*vdd}
.ic v(xarray.q_6_4)={0*vdd} v(xarray.qb_6_4)={1*vdd}
.ic v(xarray.q_6_5)={1*vdd} v(xarray.qb_6_5)={0*vdd}
.ic v(xarray.q_6_6)={0*vdd} v(xarray.qb_6_6)={1*vdd}
.ic v(xarray.q_6_7)={1*vdd} v(xarray.qb_6_7)={0*vdd}
.ic v(xarray.q_6_8)={0*vdd} v(xarray.qb_6_8)={1*vdd}
.ic v(xarray.q_6_9)={1*vdd} v(xarray.qb_6_9)={0*vdd}
.ic v(xarray.q_6_10)={0*vdd} v(xarray.qb_6_10)={1*vdd}
.ic v(xarray.q_6_11)={1*vdd} v(xarray.qb_6_11)={0*vdd}
.ic v(xarray.q_6_12)={0*vdd} v(xarray.qb_6_12)={1*vdd}
.ic v(xarray.q_6_13)={1*vdd} v(xarray.qb_6_13)={0*vdd}
.ic v(xarray.q_6_14)={0*vdd} v(xarray.qb_6_14)={1*vdd}
.ic v(xarray.q_6_15)={1*vdd} v(xarray.qb_6_15)={0*vdd}
.ic v(xarray.q_7_0)={1*vdd} v(xarray.qb_7_0)={0*vdd}
.ic v(xarray.q_7_1)={0*vdd} v(xarray.qb_7_1)={1*vdd}
.ic v(xarray.q_7_2)={1*vdd} v(xarray.qb_7_2)={0*vdd}
.ic v(xarray.q_7_3)={0*vdd} v(xarray.qb_7_3)={1*vdd}
.ic v(xarray.q_7_4)={1*vdd} v(xarray.qb_7_4)={0*vdd}
.ic v(xarray.q_7_5)={0*vdd} v(xarray.qb_7_5)={1*vdd}
.ic v(xarray.q_7_6)={1*vdd} v(xarray.qb_7_6)={0*vdd}
.ic v(xarray.q_7_7)={0*vdd} v(xarray.qb_7_7)={1*vdd}
.ic v(xarray.q_7_8)={1*vdd} v(xarray.qb_7_8)={0*vdd}
.ic v(xarray.q_7_9)={0*vdd} v(xarray.qb_7_9)={1*vdd}
.ic v(xarray.q_7_10)={1*vdd} v(xarray.qb_7_10)={0*vdd}
.ic v(xarray.q_7_11)={0*vdd} v(xarray.qb_7_11)={1*vdd}
.ic v(xarray.q_7_12)={1*vdd} v(xarray.qb_7_12)={0*vdd}
.ic v(xarray.q_7_13)={0*vdd} v(xarray.qb_7_13)={1*vdd}
.ic v(xarray.q_7_14)={1*vdd} v(xarray.qb_7_14)={0*vdd}
.ic v(xarray.q_7_15)={0*vdd} v(xarray.qb_7_15)={1*vdd}
.ic v(xarray.q_8_0)={0*vdd} v(xarray.qb_8_0)={1*vdd}
.ic v(xarray.q_8_1)={1*vdd} v(xarray.qb_8_1)={0*vdd}
.ic v(xarray.q_8_2)={0*vdd} v(xarray.qb_8_2)={1*vdd}
.ic v(xarray.q_8_3)={1*vdd} v(xarray.qb_8_3)={0*vdd}
.ic v(xarray.q_8_4)={0*vdd} v(xarray.qb_8_4)={1*vdd}
.ic v(xarray.q_8_5)={1*vdd} v(xarray.qb_8_5)={0*vdd}
.ic v(xarray.q_8_6)={0*vdd} v(xarray.qb_8_6)={1*vdd}
.ic v(xarray.q_8_7)={1*vdd} v(xarray.qb_8_7)={0*vdd}
.ic v(xarray.q_8_8)={0*vdd} v(xarray.qb_8_8)={1*vdd}
.ic v(xarray.q_8_9)={1*vdd} v(xarray.qb_8_9)={0*vdd}
.ic v(xarray.q_8_10)={0*vdd} v(xarray.qb_8_10)={1*vdd}
.ic v(xarray.q_8_11)={1*vdd} v(xarray.qb_8_11)={0*vdd}
.ic v(xarray.q_8_12)={0*vdd} v(xarray.qb_8_12)={1*vdd}
.ic v(xarray.q_8_13)={1*vdd} v(xarray.qb_8_13)={0*vdd}
.ic v(xarray.q_8_14)={0*vdd} v(xarray.qb_8_14)={1*vdd}
.ic v(xarray.q_8_15)={1*vdd} v(xarray.qb_8_15)={0*vdd}
.ic v(xarray.q_9_0)={1*vdd} v(xarray.qb_9_0)={0*vdd}
.ic v(xarray.q_9_1)={0*vdd} v(xarray.qb_9_1)={1*vdd}
.ic v(xarray.q_9_2)={1*vdd} v(xarray.qb_9_2)={0*vdd}
.ic v(xarray.q_9_3)={0*vdd} v(xarray.qb_9_3)={1*vdd}
.ic v(xarray.q_9_4)={1*vdd} v(xarray.qb_9_4)={0*vdd}
.ic v(xarray.q_9_5)={0*vdd} v(xarray.qb_9_5)={1*vdd}
.ic v(xarray.q_9_6)={1*vdd} v(xarray.qb_9_6)={0*vdd}
.ic v(xarray.q_9_7)={0*vdd} v(xarray.qb_9_7)={1*vdd}
.ic v(xarray.q_9_8)={1*vdd} v(xarray.qb_9_8)={0*vdd}
.ic v(xarray.q_9_9)={0*vdd} v(xarray.qb_9_9)={1*vdd}
.ic v(xarray.q_9_10)={1*vdd} v(xarray.qb_9_10)={0*vdd}
.ic v(xarray.q_9_11)={0*vdd} v(xarray.qb_9_11)={1*vdd}
.ic v(xarray.q_9_12)={1*vdd} v(xarray.qb_9_12)={0*vdd}
.ic v(xarray.q_9_13)={0*vdd} v(xarray.qb_9_13)={1*vdd}
.ic v(xarray.q_9_14)={1*vdd} v(xarray.qb_9_14)={0*vdd}
.ic v(xarray.q_9_15)={0*vdd} v(xarray.qb_9_15)={1*vdd}
.ic v(xarray.q_10_0)={0*vdd} v(xarray.qb_10_0)={1*vdd}
.ic v(xarray.q_10_1)={1*vdd} v(xarray.qb_10_1)={0*vdd}
.ic v(xarray.q_10_2)={0*vdd} v(xarray.qb_10_2)={1*vdd}
.ic v(xarray.q_10_3)={1*vdd} v(xarray.qb_10_3)={0*vdd}
.ic v(xarray.q_10_4)={0*vdd} v(xarray.qb_10_4)={1*vdd}
.ic v(xarray.q_10_5)={1*vdd} v(xarray.qb_10_5)={0*vdd}
.ic v(xarray.q_10_6)={0*vdd} v(xarray.qb_10_6)={1*vdd}
.ic v(xarray.q_10_7)={1*vdd} v(xarray.qb_10_7)={0*vdd}
.ic v(xarray.q_10_8)={0*vdd} v(xarray.qb_10_8)={1*vdd}
.ic v(xarray.q_10_9)={1*vdd} v(xarray.qb_10_9)={0*vdd}
.ic v(xarray.q_10_10)={0*vdd} v(xarray.qb_10_10)={1*vdd}
.ic v(xarray.q_10_11)={1*vdd} v(xarray.qb_10_11)={0*vdd}
.ic v(xarray.q_10_12)={0*vdd} v(xarray.qb_10_12)={1*vdd}
.ic v(xarray.q_10_13)={1*vdd} v(xarray.qb_10_13)={0*vdd}
.ic v(xarray.q_10_14)={0*vdd} v(xarray.qb_10_14)={1*vdd}
.ic v(xarray.q_10_15)={1*vdd} v(xarray.qb_10_15)={0*vdd}
.ic v(xarray.q_11_0)={1*vdd} v(xarray.qb_11_0)={0*vdd}
.ic v(xarray.q_11_1)={0*vdd} v(xarray.qb_11_1)={1*vdd}
.ic v(xarray.q_11_2)={1*vdd} v(xarray.qb_11_2)={0*vdd}
.ic v(xarray.q_11_3)={0*vdd} v(xarray.qb_11_3)={1*vdd}
.ic v(xarray.q_11_4)={1*vdd} v(xarray.qb_11_4)={0*vdd}
.ic v(xarray.q_11_5)={0*vdd} v(xarray.qb_11_5)={1*vdd}
.ic v(xarray.q_11_6)={1*vdd} v(xarray.qb_11_6)={0*vdd}
.ic v(xarray.q_11_7)={0*vdd} v(xarray.qb_11_7)={1*vdd}
.ic v(xarray.q_11_8)={1*vdd} v(xarray.qb_11_8)={0*vdd}
.ic v(xarray.q_11_9)={0*vdd} v(xarray.qb_11_9)={1*vdd}
.ic v(xarray.q_11_10)={1*vdd} v(xarray.qb_11_10)={0*vdd}
.ic v(xarray.q_11_11)={0*vdd} v(xarray.qb_11_11)={1*vdd}
.ic v(xarray.q_11_12)={1*vdd} v(xarray.qb_11_12)={0*vdd}
.ic v(xarray.q_11_13)={0*vdd} v(xarray.qb_11_13)={1*vdd}
.ic v(xarray.q_11_14)={1*vdd} v(xarray.qb_11_14)={0*vdd}
.ic v(xarray.q_11_15)={0*vdd} v(xarray.qb_11_15)={1*vdd}
.ic v(xarray.q_12_0)={0*vdd} v(xarray.qb_12_0)={1*vdd}
.ic v(xarray.q_12_1)={1*vdd} v(xarray.qb_12_1)={0*vdd}
.ic v(xarray.q_12_2)={0*vdd} v(xarray.qb_12_2)={1*vdd}
.ic v(xarray.q_12_3)={1*vdd} v(xarray.qb_12_3)={0*vdd}
.ic v(xarray.q_12_4)={0*vdd} v(xarray.qb_12_4)={1*vdd}
.ic v(xarray.q_12_5)={1*vdd} v(xarray.qb_12_5)={0*vdd}
.ic v(xarray.q_12_6)={0*vdd} v(xarray.qb_12_6)={1*vdd}
.ic v(xarray.q_12_7)={1*vdd} v(xarray.qb_12_7)={0*vdd}
.ic v(xarray.q_12_8)={0*vdd} v(xarray.qb_12_8)={1*vdd}
.ic v(xarray.q_12_9)={1*vdd} v(xarray.qb_12_9)={0*vdd}
.ic v(xarray.q_12_10)={0*vdd} v(xarray.qb_12_10)={1*vdd}
.ic v(xarray.q_12_11)={1*vdd} v(xarray.qb_12_11)={0*vdd}
.ic v(xarray.q_12_12)={0*vdd} v(xarray.qb_12_12)={1*vdd}
.ic v(xarray.q_12_13)={1*vdd} v(xarray.qb_12_13)={0*vdd}
.ic v(xarray.q_12_14)={0*vdd} v(xarray.qb_12_14)={1*vdd}
.ic v(xarray.q_12_15)={1*vdd} v(xarray.qb_12_15)={0*vdd}
.ic v(xarray.q_13_0)={1*vdd} v(xarray.qb_13_0)={0*vdd}
.ic v(xarray.q_13_1)={0*vdd} v(xarray.qb_13_1)={1*vdd}
.ic v(xarray.q_13_2)={1*vdd} v(xarray.qb_13_2)={0*vdd}
.ic v(xarray.q_13_3)={0*vdd} v(xarray.qb_13_3)={1*vdd}
.ic v(xarray.q_13_4)={1*vdd} v(xarray.qb_13_4)={0*vdd}
.ic v(xarray.q_13_5)={0*vdd} v(xarray.qb_13_5)={1*vdd}
.ic v(xarray.q_13_6)={1*vdd} v(xarray.qb_13_6)={0*vdd}
.ic v(xarray.q_13_7)={0*vdd} v(xarray.qb_13_7)={1*vdd}
.ic v(xarray.q_13_8)={1*vdd} v(xarray.qb_13_8)={0*vdd}
.ic v(xarray.q_13_9)={0*vdd} v(xarray.qb_13_9)={1*vdd}
.ic v(xarray.q_13_10)={1*vdd} v(xarray.qb_13_10)={0*vdd}
.ic v(xarray.q_13_11)={0*vdd} v(xarray.qb_13_11)={1*vdd}
.ic v(xarray.q_13_12)={1*vdd} v(xarray.qb_13_12)={0*vdd}
.ic v(xarray.q_13_13)={0*vdd} v(xarray.qb_13_13)={1*vdd}
.ic v(xarray.q_13_14)={1*vdd} v(xarray.qb_13_14)={0*vdd}
.ic v(xarray.q_13_15)={0*vdd} v(xarray.qb_13_15)={1*vdd}
.ic v(xarray.q_14_0)={0*vdd} v(xarray.qb_14_0)={1*vdd}
.ic v(xarray.q_14_1)={1*vdd} v(xarray.qb_14_1)={0*vdd}
.ic v(xarray.q_14_2)={0*vdd} v(xarray.qb_14_2)={1*vdd}
.ic v(xarray.q_14_3)={1*vdd} v(xarray.qb_14_3)={0*vdd}
.ic v(xarray.q_14_4)={0*vdd} v(xarray.qb_14_4)={1*vdd}
.ic v(xarray.q_14_5)={1*vdd} v(xarray.qb_14_5)={0*vdd}
.ic v(xarray.q_14_6)={0*vdd} v(xarray.qb_14_6)={1*vdd}
.ic v(xarray.q_14_7)={1*vdd} v(xarray.qb_14_7)={0*vdd}
.ic v(xarray.q_14_8)={0*vdd} v(xarray.qb_14_8)={1*vdd}
.ic v(xarray.q_14_9)={1*vdd} v(xarray.qb_14_9)={0*vdd}
.ic v(xarray.q_14_10)={0*vdd} v(xarray.qb_14_10)={1*vdd}
.ic v(xarray.q_14_11)={1*vdd} v(xarray.qb_14_11)={0*vdd}
.ic v(xarray.q_14_12)={0*vdd} v(xarray.qb_14_12)={1*vdd}
.ic v(xarray.q_14_13)={1*vdd} v(xarray.qb_14_13)={0*vdd}
.ic v(xarray.q_14_14)={0*vdd} v(xarray.qb_14_14)={1*vdd}
.ic v(xarray.q_14_15)={1*vdd} v(xarray.qb_14_15)={0*vdd}
.ic v(xarray.q_15_0)={1*vdd} v(xarray.qb_15_0)={0*vdd}
.ic v(xarray.q_15_1)={0*vdd} v(xarray.qb_15_1)={1*vdd}
.ic v(xarray.q_15_2)={1*vdd} v(xarray.qb_15_2)={0*vdd}
.ic v(xarray.q_15_3)={0*vdd} v(xarray.qb_15_3)={1*vdd}
.ic v(xarray.q_15_4)={1*vdd} v(xarray.qb_15_4)={0*vdd}
.ic v(xarray.q_15_5)={0*vdd} v(xarray.qb_15_5)={1*vdd}
.ic v(xarray.q_15_6)={1*vdd} v(xarray.qb_15_6)={0*vdd}
.ic v(xarray.q_15_7)={0*vdd} v(xarray.qb_15_7)={1*vdd}
.ic v(xarray.q_15_8)={1*vdd} v(xarray.qb_15_8)={0*vdd}
.ic v(xarray.q_15_9)={0*vdd} v(xarray.qb_15_9)={1*vdd}
.ic v(xarray.q_15_10)={1*vdd} v(xarray.qb_15_10)={0*vdd}
.ic v(xarray.q_15_11)={0*vdd} v(xarray.qb_15_11)={1*vdd}
.ic v(xarray.q_15_12)={1*vdd} v(xarray.qb_15_12)={0*vdd}
.ic v(xarray.q_15_13)={0*vdd} v(xarray.qb_15_13)={1*vdd}
.ic v(xarray.q_15_14)={1*vdd} v(xarray.qb_15_14)={0*vdd}
.ic v(xarray.q_15_15)={0*vdd} v(xarray.qb_15_15)={1*vdd}

* HEADER LEAKAGE
* A second rf_pwrsw held in retention with vdda and vret both on vhold, so the retention switch has no
* voltage across it and vhold takes the header's leakage alone.
rs_hdr_en_leak a_hdr_en_leak 0 1k
xbuf_hdr_en_leak hdr_en_leak a_hdr_en_leak vdd 0 sg13g2_buf_2
rs_ret_en_leak a_ret_en_leak vdd 1k
xbuf_ret_en_leak ret_en_leak a_ret_en_leak vdd 0 sg13g2_buf_2
xleak hdr_en_leak ret_en_leak vdd held held 0 rf_pwrsw
vhold held 0 {vret}

.control
save v(vdd) v(vret) v(vdda) v(hdr_en) v(xsw.hdr_gate) v(xsw.ret_gate) i(vvdd) i(vvret) i(vhold)
tran 10p 11.2u 0 50n
meas tran vdd_level find v(vdd) at=4n
meas tran vret_level find v(vret) at=4n
let half = vdd_level / 2
let ready = vdd_level - 0.024
let header_off = 0.9 * vdd_level
let retention_off = 0.2 * vdd_level

* HEADER LEAKAGE
let i_hold = 1
meas tran i_hold avg i(vhold) from=100n to=400n
let header_leak_na = 1e9 * i_hold

* ENTRY
* Each gate's off level is 0.9 vdd for the header and 0.2 vdd for the retention switch, whose source sits at vret.
let t_header_off = 1
let t_retention_on = 0
meas tran t_header_off when v(xsw.hdr_gate)=$&header_off rise=1 td=5n
meas tran t_retention_on when v(xsw.ret_gate)=$&retention_off rise=1 td=5n
let bbm_entry_ps = 1e12 * (t_retention_on - t_header_off)
let vdda_retained = 0
meas tran vdda_retained find v(vdda) at=404n
let vdda_retained_mv = 1e3 * (vdda_retained - vret_level)

* WAKE-UP
let t_retention_off = 1
let t_header_on = 0
meas tran t_retention_off when v(xsw.ret_gate)=$&retention_off fall=1 td=404n
meas tran t_header_on when v(xsw.hdr_gate)=$&header_off fall=1 td=404n
let bbm_wake_ps = 1e12 * (t_header_on - t_retention_off)
let t_enable = 0
let t_ready = 1
meas tran t_enable when v(hdr_en)=$&half rise=1 td=404n
meas tran t_ready when v(vdda)=$&ready rise=1 td=404n
let wake_rise_ns = 1e9 * (t_ready - t_enable)
let i_vdd_peak = 0
meas tran i_vdd_peak min i(vvdd) from=404n to=415n
let peak_vdd_ma = -1e3 * i_vdd_peak

* SHORTFALL
* From the entry edge to the end of the wake-up, against the lower of the two supplies
let vdda_low = 0
meas tran vdda_low min v(vdda) from=5n to=415n
let supply_low = (vdd_level + vret_level - abs(vdd_level - vret_level)) / 2
let shortfall_mv = 1e3 * (supply_low - vdda_low)
let switch_shortfall_mv = (shortfall_mv + abs(shortfall_mv)) / 2

* POWER-UP
* i(vvret) is positive into vret, so out of vret is its negative.
let i_vret_low = -1
let i_vret_high = 1
meas tran i_vret_low min i(vvret) from=1u to=11u
meas tran i_vret_high max i(vvret) from=1u to=11u
let vret_out_ua = -1e6 * i_vret_low
let vret_in_ua = 1e6 * i_vret_high
let vret_powerup_ua = (abs(i_vret_low) + abs(i_vret_high) + abs(abs(i_vret_low) - abs(i_vret_high))) / 2 * 1e6

print header_leak_na vret_powerup_ua vret_out_ua vret_in_ua switch_shortfall_mv shortfall_mv wake_rise_ns peak_vdd_ma bbm_entry_ps bbm_wake_ps vdda_retained_mv
.endc
.end
