rf_bitcell write of a 0 and then a 1 through loaded bitlines

* SUPPLIES
vsupply vdd 0 {vdd}

* INPUTS
vdata data 0 pulse(0 {vdd} 1n 50p 50p 5n 20n)
vword word 0 pulse({vdd} 0 2n 50p 50p 2n 5n)

* WRITE DRIVER
* 1 um pull-downs, the size of the write driver
xdrvn wbl data 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvp wbl data vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xdrvbn wblb wbl 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xdrvbp wblb wbl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* WORDLINE DRIVER
xwdn wwl word 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xwdp wwl word vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* 5 fF of wire and the access gates of the 15 other cells of the row
cwwl wwl 0 11f

* CELL UNDER WRITE
xcell wwl 0 wbl wblb rbl0 q qb vdd 0 rf_bitcell

* OTHER CELLS OF THE COLUMN
xother1 0 0 wbl wblb rbl1 q1 qb1 vdd 0 rf_bitcell
xother2 0 0 wbl wblb rbl2 q2 qb2 vdd 0 rf_bitcell
xother3 0 0 wbl wblb rbl3 q3 qb3 vdd 0 rf_bitcell
xother4 0 0 wbl wblb rbl4 q4 qb4 vdd 0 rf_bitcell
xother5 0 0 wbl wblb rbl5 q5 qb5 vdd 0 rf_bitcell
xother6 0 0 wbl wblb rbl6 q6 qb6 vdd 0 rf_bitcell
xother7 0 0 wbl wblb rbl7 q7 qb7 vdd 0 rf_bitcell
xother8 0 0 wbl wblb rbl8 q8 qb8 vdd 0 rf_bitcell
xother9 0 0 wbl wblb rbl9 q9 qb9 vdd 0 rf_bitcell
xother10 0 0 wbl wblb rbl10 q10 qb10 vdd 0 rf_bitcell
xother11 0 0 wbl wblb rbl11 q11 qb11 vdd 0 rf_bitcell
xother12 0 0 wbl wblb rbl12 q12 qb12 vdd 0 rf_bitcell
xother13 0 0 wbl wblb rbl13 q13 qb13 vdd 0 rf_bitcell
xother14 0 0 wbl wblb rbl14 q14 qb14 vdd 0 rf_bitcell
xother15 0 0 wbl wblb rbl15 q15 qb15 vdd 0 rf_bitcell

* BITLINE WIRE
cwbl wbl 0 3.5f
cwblb wblb 0 3.5f

.ic v(q)={vdd} v(qb)=0
+ v(q1)=0 v(qb1)={vdd} v(q2)={vdd} v(qb2)=0 v(q3)=0 v(qb3)={vdd} v(q4)={vdd} v(qb4)=0
+ v(q5)=0 v(qb5)={vdd} v(q6)={vdd} v(qb6)=0 v(q7)=0 v(qb7)={vdd} v(q8)={vdd} v(qb8)=0
+ v(q9)=0 v(qb9)={vdd} v(q10)={vdd} v(qb10)=0 v(q11)=0 v(qb11)={vdd} v(q12)={vdd} v(qb12)=0
+ v(q13)=0 v(qb13)={vdd} v(q14)={vdd} v(qb14)=0 v(q15)=0 v(qb15)={vdd}

.control
save wwl wbl wblb q qb vdd
tran 2p 10n
let half = v(vdd)[0] / 2
let low = v(vdd)[0] / 10
let high = v(vdd)[0] * 0.9

* write 0, wbl low
meas tran t_wwl_zero when v(wwl)=$&half rise=1
meas tran t_q_low when v(q)=$&low fall=1
meas tran t_qb_high when v(qb)=$&high rise=1
let t_write_zero_ps = (max(t_q_low, t_qb_high) - t_wwl_zero) * 1e12

* write 1, wblb low
meas tran t_wwl_one when v(wwl)=$&half rise=2
meas tran t_qb_low when v(qb)=$&low fall=1
meas tran t_q_high when v(q)=$&high rise=1
let t_write_one_ps = (max(t_qb_low, t_q_high) - t_wwl_one) * 1e12

echo "t_write_zero_ps = $&t_write_zero_ps"
echo "t_write_one_ps = $&t_write_one_ps"
.endc

.end
