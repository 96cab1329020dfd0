* Models, temperature and vsup come from the corner deck that includes this file. Run with the
* ngspice sourcepath holding the kit's ngspice models and sg13g2_stdcell spice folders.

.include sg13g2_stdcell.spice
.include ../../ip/rf_bitcell.spice
.include ../../ip/rf_rowdec.spice
.include ../../ip/rf_array.spice


* SUPPLIES
vvdd vdd 0 {vsup}
vvss vss 0 0

* STIMULUS
* rows 0, 15, 5 and 10 in turn, each address settled 1 ns before en
.param e=100p
vsa0 sa0 0 pwl(0 0 4n 0 {4n+e} {vsup} 8n {vsup} {8n+e} {vsup} 12n {vsup} {12n+e} 0)
vsa1 sa1 0 pwl(0 0 4n 0 {4n+e} {vsup} 8n {vsup} {8n+e} 0 12n 0 {12n+e} {vsup})
vsa2 sa2 0 pwl(0 0 4n 0 {4n+e} {vsup} 8n {vsup} {8n+e} {vsup} 12n {vsup} {12n+e} 0)
vsa3 sa3 0 pwl(0 0 4n 0 {4n+e} {vsup} 8n {vsup} {8n+e} 0 12n 0 {12n+e} {vsup})
ven sen 0 pwl(0 0 1n 0 {1n+e} {vsup} 3n {vsup} {3n+e} 0 5n 0 {5n+e} {vsup} 7n {vsup} {7n+e} 0
+ 9n 0 {9n+e} {vsup} 11n {vsup} {11n+e} 0 13n 0 {13n+e} {vsup} 15n {vsup} {15n+e} 0)

* INPUT BUFFERS
* one set for each port, as each decoder has its own driver in the control block
xbwa0 wa0 sa0 vdd vss sg13g2_buf_2
xbwa1 wa1 sa1 vdd vss sg13g2_buf_2
xbwa2 wa2 sa2 vdd vss sg13g2_buf_2
xbwa3 wa3 sa3 vdd vss sg13g2_buf_2
xbwen wr_en sen vdd vss sg13g2_buf_4
xbra0 ra0 sa0 vdd vss sg13g2_buf_2
xbra1 ra1 sa1 vdd vss sg13g2_buf_2
xbra2 ra2 sa2 vdd vss sg13g2_buf_2
xbra3 ra3 sa3 vdd vss sg13g2_buf_2
xbren rd_en sen vdd vss sg13g2_buf_4

* CONTROL WIRE
cwa0 wa0 vss 2f
cwa1 wa1 vss 2f
cwa2 wa2 vss 2f
cwa3 wa3 vss 2f
cwen wr_en vss 2f
cra0 ra0 vss 2f
cra1 ra1 vss 2f
cra2 ra2 vss 2f
cra3 ra3 vss 2f
cren rd_en vss 2f

* DECODERS
xwdec wa0 wa1 wa2 wa3 wr_en wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd vss rf_rowdec
xrdec ra0 ra1 ra2 ra3 rd_en rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 vdd vss rf_rowdec

* ARRAY
* Write bitlines hold a 1 and rbl sits precharged, so every written row keeps its charge.
xarray wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ vdd vss rf_array

.tran 2p 16.5n

* MEASURES
.meas tran wwl0_rise trig v(wwl0) val={0.1*vsup} rise=1 targ v(wwl0) val={0.9*vsup} rise=1
.meas tran wwl0_fall trig v(wwl0) val={0.9*vsup} fall=1 targ v(wwl0) val={0.1*vsup} fall=1
.meas tran rwl0_rise trig v(rwl0) val={0.1*vsup} rise=1 targ v(rwl0) val={0.9*vsup} rise=1
.meas tran rwl0_fall trig v(rwl0) val={0.9*vsup} fall=1 targ v(rwl0) val={0.1*vsup} fall=1
.meas tran wwl15_rise trig v(wwl15) val={0.1*vsup} rise=1 targ v(wwl15) val={0.9*vsup} rise=1
.meas tran wwl15_fall trig v(wwl15) val={0.9*vsup} fall=1 targ v(wwl15) val={0.1*vsup} fall=1
.meas tran en_wwl0_rise trig v(wr_en) val={0.5*vsup} rise=1 targ v(wwl0) val={0.5*vsup} rise=1
.meas tran en_wwl0_fall trig v(wr_en) val={0.5*vsup} fall=1 targ v(wwl0) val={0.5*vsup} fall=1
.meas tran en_rwl0_rise trig v(rd_en) val={0.5*vsup} rise=1 targ v(rwl0) val={0.5*vsup} rise=1
.meas tran en_wwl15_rise trig v(wr_en) val={0.5*vsup} rise=2 targ v(wwl15) val={0.5*vsup} rise=1
.meas tran en_wwl5_rise trig v(wr_en) val={0.5*vsup} rise=3 targ v(wwl5) val={0.5*vsup} rise=1
.meas tran en_wwl10_rise trig v(wr_en) val={0.5*vsup} rise=4 targ v(wwl10) val={0.5*vsup} rise=1
.meas tran wwl0_idle max v(wwl0) from=4n to=16.5n
.meas tran wwl15_before max v(wwl15) from=0 to=4.5n
.meas tran wwl15_after max v(wwl15) from=8n to=16.5n
.meas tran rwl15_after max v(rwl15) from=8n to=16.5n
.meas tran wwl1_max max v(wwl1) from=0 to=16.5n
.meas tran wwl4_max max v(wwl4) from=0 to=16.5n
.meas tran wwl11_max max v(wwl11) from=0 to=16.5n
.meas tran wwl14_max max v(wwl14) from=0 to=16.5n
.meas tran rwl14_max max v(rwl14) from=0 to=16.5n
