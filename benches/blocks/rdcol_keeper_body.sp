* Models, temperature and vsup come from the corner deck that includes this file. Run with the
* ngspice sourcepath holding the kit's ngspice models and sg13g2_stdcell spice folders.

.include sg13g2_stdcell.spice
.include ../../ip/rf_bitcell.spice
.include ../../ip/rf_rdcol.spice


* SUPPLIES
vvdd vdd 0 {vsup}
vvss vss 0 0

* STIMULUS
* A clock high phase of 2 us with no row selected: precharge ends at 1 ns and the latch stays open.
.param e=100p
vspre spre 0 pwl(0 0 1n 0 {1n+e} {vsup})
vsle sle 0 pwl(0 0 1.1n 0 {1.1n+e} {vsup})

* INPUT BUFFERS
xbpre pre_b spre vdd vss sg13g2_buf_2
xble le sle vdd vss sg13g2_buf_2
xbslp slp vss vdd vss sg13g2_buf_2
xbrwl rwl vss vdd vss sg13g2_buf_2
cpre pre_b vss 2f
cle le vss 2f

* COLUMN
* Every cell holds q = 0, so all 16 read stacks leak onto rbl.
xc0 vss rwl vdd vss rbl q0 qb0 vdd vss rf_bitcell
xc1 vss rwl vdd vss rbl q1 qb1 vdd vss rf_bitcell
xc2 vss rwl vdd vss rbl q2 qb2 vdd vss rf_bitcell
xc3 vss rwl vdd vss rbl q3 qb3 vdd vss rf_bitcell
xc4 vss rwl vdd vss rbl q4 qb4 vdd vss rf_bitcell
xc5 vss rwl vdd vss rbl q5 qb5 vdd vss rf_bitcell
xc6 vss rwl vdd vss rbl q6 qb6 vdd vss rf_bitcell
xc7 vss rwl vdd vss rbl q7 qb7 vdd vss rf_bitcell
xc8 vss rwl vdd vss rbl q8 qb8 vdd vss rf_bitcell
xc9 vss rwl vdd vss rbl q9 qb9 vdd vss rf_bitcell
xc10 vss rwl vdd vss rbl q10 qb10 vdd vss rf_bitcell
xc11 vss rwl vdd vss rbl q11 qb11 vdd vss rf_bitcell
xc12 vss rwl vdd vss rbl q12 qb12 vdd vss rf_bitcell
xc13 vss rwl vdd vss rbl q13 qb13 vdd vss rf_bitcell
xc14 vss rwl vdd vss rbl q14 qb14 vdd vss rf_bitcell
xc15 vss rwl vdd vss rbl q15 qb15 vdd vss rf_bitcell
crbl rbl vss 3.5f
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0 v(q8)=0
+ v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0

* READ COLUMN
xrcol rbl pre_b le slp dout vdd vss rf_rdcol

* OUTPUT LOAD
xff ffq vss dout vdd vdd vss sg13g2_dfrbpq_1
cdout dout vss 5f

.tran 100p 2.002u 0 1n

* MEASURES
.meas tran rbl_min min v(rbl) from=2n to=2.002u
.meas tran rbl_end find v(rbl) at=2.001u
.meas tran dout_min min v(dout) from=2n to=2.002u
.meas tran supply_current avg i(vvdd) from=1u to=2u
