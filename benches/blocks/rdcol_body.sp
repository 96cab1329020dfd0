* Models, temperature and vsup come from the corner deck that includes this file. Run with the
* ngspice sourcepath holding the kit's ngspice models and sg13g2_stdcell spice folders.

.include sg13g2_stdcell.spice
.include ../../ip/rf_bitcell.spice
.include ../../ip/rf_rdcol.spice


* SUPPLIES
vvdd vdd 0 {vsup}
vvss vss 0 0

* STIMULUS
* Three read cycles of 8 ns with the clock high from 1, 9 and 17 ns: row 0 (q = 0), row 1 (q = 1),
* row 0 again. pre_b = clk | le and rwl follows the clock edge by the decoder's delay.
* Precharge is turned off and the clamp on at the end, as in sleep.
.param e=100p
vspre spre 0 pwl(0 0 1n 0 {1n+e} {vsup} 5.1n {vsup} {5.1n+e} 0 9n 0 {9n+e} {vsup} 13.1n {vsup} {13.1n+e} 0
+ 17n 0 {17n+e} {vsup} 21.1n {vsup} {21.1n+e} 0 21.8n 0 {21.8n+e} {vsup})
vsle sle 0 pwl(0 0 1.1n 0 {1.1n+e} {vsup} 5n {vsup} {5n+e} 0 9.1n 0 {9.1n+e} {vsup} 13n {vsup} {13n+e} 0
+ 17.1n 0 {17.1n+e} {vsup} 21n {vsup} {21n+e} 0)
vsslp sslp 0 pwl(0 0 22n 0 {22n+e} {vsup})
vsr0 srwl0 0 pwl(0 0 1.5n 0 {1.5n+e} {vsup} 5n {vsup} {5n+e} 0 17.5n 0 {17.5n+e} {vsup} 21n {vsup} {21n+e} 0)
vsr1 srwl1 0 pwl(0 0 9.5n 0 {9.5n+e} {vsup} 13n {vsup} {13n+e} 0)

* INPUT BUFFERS
xbpre pre_b spre vdd vss sg13g2_buf_2
xble le sle vdd vss sg13g2_buf_2
xbslp slp sslp vdd vss sg13g2_buf_2
cpre pre_b vss 2f
cle le vss 2f
cslp slp vss 2f

* READ WORDLINES
* A kit buffer and the rest of the row (15 cells of 0.5 um read gate and 5 fF of wire) stand in for the decoder.
xbr0 rwl0 srwl0 vdd vss sg13g2_buf_2
xbr1 rwl1 srwl1 vdd vss sg13g2_buf_2
crwl0 rwl0 vss 14f
crwl1 rwl1 vss 14f

* COLUMN
* Every row but row 1 holds q = 0, so 15 stacks leak while row 1 is read.
xc0 vss rwl0 vdd vss rbl q0 qb0 vdd vss rf_bitcell
xc1 vss rwl1 vdd vss rbl q1 qb1 vdd vss rf_bitcell
xc2 vss vss vdd vss rbl q2 qb2 vdd vss rf_bitcell
xc3 vss vss vdd vss rbl q3 qb3 vdd vss rf_bitcell
xc4 vss vss vdd vss rbl q4 qb4 vdd vss rf_bitcell
xc5 vss vss vdd vss rbl q5 qb5 vdd vss rf_bitcell
xc6 vss vss vdd vss rbl q6 qb6 vdd vss rf_bitcell
xc7 vss vss vdd vss rbl q7 qb7 vdd vss rf_bitcell
xc8 vss vss vdd vss rbl q8 qb8 vdd vss rf_bitcell
xc9 vss vss vdd vss rbl q9 qb9 vdd vss rf_bitcell
xc10 vss vss vdd vss rbl q10 qb10 vdd vss rf_bitcell
xc11 vss vss vdd vss rbl q11 qb11 vdd vss rf_bitcell
xc12 vss vss vdd vss rbl q12 qb12 vdd vss rf_bitcell
xc13 vss vss vdd vss rbl q13 qb13 vdd vss rf_bitcell
xc14 vss vss vdd vss rbl q14 qb14 vdd vss rf_bitcell
xc15 vss vss vdd vss rbl q15 qb15 vdd vss rf_bitcell
crbl rbl vss 3.5f
.ic v(q0)=0 v(qb1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
+ v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

* READ COLUMN
xrcol rbl pre_b le slp dout vdd vss rf_rdcol

* OUTPUT LOAD
xff ffq vss dout vdd vdd vss sg13g2_dfrbpq_1
cdout dout vss 5f

.tran 2p 24n

* MEASURES
* read of q = 0, from the wordline and from the clock-like edge of pre_b
.meas tran rwl_dout_read0 trig v(rwl0) val={0.5*vsup} rise=1 targ v(dout) val={0.5*vsup} td=1n fall=1
.meas tran rwl_dout_read0b trig v(rwl0) val={0.5*vsup} rise=2 targ v(dout) val={0.5*vsup} td=17n fall=1
.meas tran rwl_rbl_trip trig v(rwl0) val={0.5*vsup} rise=1 targ v(rbl) val={0.5*vsup} td=1n fall=1

* read of q = 1 after a 0, through the opening latch
.meas tran le_dout_read1 trig v(le) val={0.5*vsup} rise=2 targ v(dout) val={0.5*vsup} td=9n rise=1
.meas tran rbl_read1_min min v(rbl) from=9n to=13n

* precharge restore after a discharge, to 90 % of vsup
.meas tran pre_rbl_restore trig v(pre_b) val={0.5*vsup} fall=1 targ v(rbl) val={0.9*vsup} td=5n rise=1

* hold while the latch is closed and rbl is precharged
.meas tran dout_hold0_max max v(dout) from=5.5n to=9n
.meas tran dout_hold1_min min v(dout) from=13.5n to=17n

* sleep clamp
.meas tran slp_rbl_fall trig v(slp) val={0.5*vsup} rise=1 targ v(rbl) val={0.1*vsup} td=22n fall=1
.meas tran rbl_sleep find v(rbl) at=23.9n
