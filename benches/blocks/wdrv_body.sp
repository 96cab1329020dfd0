* Models, temperature and vsup come from the corner deck that includes this file. Run with the
* ngspice sourcepath holding the kit's ngspice models and sg13g2_stdcell spice folders.

.include sg13g2_stdcell.spice
.include ../../ip/rf_bitcell.spice
.include ../../ip/rf_wdrv.spice


* SUPPLIES
vvdd vdd 0 {vsup}
vvss vss 0 0

* STIMULUS
* Row 0 is written 1 to set its state, then 0, then 1 again. Each data change leads the
* wordline by 2 ns. Sleep is asserted at the end with d high, and d falls while it holds.
.param e=100p
vsd sd 0 pwl(0 {vsup} 3n {vsup} {3n+e} 0 8n 0 {8n+e} {vsup} 14.5n {vsup} {14.5n+e} 0)
vss0 sslp 0 pwl(0 0 13n 0 {13n+e} {vsup} 16n {vsup} {16n+e} 0)
vsw sw 0 pwl(0 0 0.5n 0 {0.5n+e} {vsup} 2n {vsup} {2n+e} 0 5n 0 {5n+e} {vsup} 7n {vsup} {7n+e} 0
+ 10n 0 {10n+e} {vsup} 12n {vsup} {12n+e} 0)

* INPUT BUFFERS
xbd d sd vdd vss sg13g2_buf_2
xbs slp sslp vdd vss sg13g2_buf_2
* the input latch held open, as in a low phase of clk
vswle swle 0 {vsup}
xbl wle swle vdd vss sg13g2_buf_2
cd d vss 3f
cslp slp vss 6f

* WORDLINE
* A kit buffer and the rest of the row (15 cells with two 0.2 um access gates and 5 fF of wire) stand in for the decoder.
xbw wwl0 sw vdd vss sg13g2_buf_4
cwwl0 wwl0 vss 14f

* DRIVER
xwdrv d wle slp wbl wblb vdd vss rf_wdrv

* COLUMN
xc0 wwl0 vss wbl wblb vdd q0 qb0 vdd vss rf_bitcell
xc1 vss vss wbl wblb vdd q1 qb1 vdd vss rf_bitcell
xc2 vss vss wbl wblb vdd q2 qb2 vdd vss rf_bitcell
xc3 vss vss wbl wblb vdd q3 qb3 vdd vss rf_bitcell
xc4 vss vss wbl wblb vdd q4 qb4 vdd vss rf_bitcell
xc5 vss vss wbl wblb vdd q5 qb5 vdd vss rf_bitcell
xc6 vss vss wbl wblb vdd q6 qb6 vdd vss rf_bitcell
xc7 vss vss wbl wblb vdd q7 qb7 vdd vss rf_bitcell
xc8 vss vss wbl wblb vdd q8 qb8 vdd vss rf_bitcell
xc9 vss vss wbl wblb vdd q9 qb9 vdd vss rf_bitcell
xc10 vss vss wbl wblb vdd q10 qb10 vdd vss rf_bitcell
xc11 vss vss wbl wblb vdd q11 qb11 vdd vss rf_bitcell
xc12 vss vss wbl wblb vdd q12 qb12 vdd vss rf_bitcell
xc13 vss vss wbl wblb vdd q13 qb13 vdd vss rf_bitcell
xc14 vss vss wbl wblb vdd q14 qb14 vdd vss rf_bitcell
xc15 vss vss wbl wblb vdd q15 qb15 vdd vss rf_bitcell
cwbl wbl vss 3.5f
cwblb wblb vss 3.5f
.ic v(q0)=0 v(q1)=0 v(qb2)=0 v(q3)=0 v(qb4)=0 v(q5)=0 v(qb6)=0 v(q7)=0 v(qb8)=0
+ v(q9)=0 v(qb10)=0 v(q11)=0 v(qb12)=0 v(q13)=0 v(qb14)=0 v(q15)=0

.tran 2p 17n

* MEASURES
* bitline settling from the data pin, to 10 % of the swing
.meas tran d_wbl_fall trig v(d) val={0.5*vsup} fall=1 targ v(wbl) val={0.1*vsup} fall=1
.meas tran d_wblb_rise trig v(d) val={0.5*vsup} fall=1 targ v(wblb) val={0.9*vsup} rise=1
.meas tran d_wbl_rise trig v(d) val={0.5*vsup} rise=1 targ v(wbl) val={0.9*vsup} rise=1
.meas tran d_wblb_fall trig v(d) val={0.5*vsup} rise=1 targ v(wblb) val={0.1*vsup} fall=1

* cell flip from the wordline, to the storage nodes crossing
.meas tran wwl_q_set trig v(wwl0) val={0.5*vsup} rise=1 targ v(q0) val={0.5*vsup} rise=1
.meas tran wwl_q_clear trig v(wwl0) val={0.5*vsup} rise=2 targ v(q0) val={0.5*vsup} fall=1
.meas tran wwl_q_set2 trig v(wwl0) val={0.5*vsup} rise=3 targ v(q0) val={0.5*vsup} rise=2
.meas tran q0_before_set max v(q0) from=4.5n to=5n
* write complete, both storage nodes past 10 and 90 %
.meas tran wwl_q_low trig v(wwl0) val={0.5*vsup} rise=2 targ v(q0) val={0.1*vsup} td=5n fall=1
.meas tran wwl_qb_high trig v(wwl0) val={0.5*vsup} rise=2 targ v(qb0) val={0.9*vsup} td=5n rise=1
.meas tran wwl_q_high trig v(wwl0) val={0.5*vsup} rise=3 targ v(q0) val={0.9*vsup} td=10n rise=1
.meas tran wwl_qb_low trig v(wwl0) val={0.5*vsup} rise=3 targ v(qb0) val={0.1*vsup} td=10n fall=1
.meas tran wbl_low_peak max v(wbl) from=5n to=7n
.meas tran wblb_low_peak max v(wblb) from=10n to=12n

* sleep
.meas tran wbl_sleep max v(wbl) from=14n to=16n
.meas tran wblb_sleep max v(wblb) from=14n to=16n
.meas tran slp_wbl_fall trig v(slp) val={0.5*vsup} rise=1 targ v(wbl) val={0.1*vsup} fall=2
.meas tran slp_wblb_rise trig v(slp) val={0.5*vsup} fall=1 targ v(wblb) val={0.9*vsup} rise=2
.meas tran q1_end find v(q1) at=16.9n
.meas tran q2_end find v(q2) at=16.9n
