rf_bitcell read stack current and discharge of a precharged bitline

* SUPPLIES
vsupply vdd 0 {vdd}
vbitline rblheld 0 {vdd}

* INPUTS
vword word 0 pulse({vdd} 0 1n 50p 50p 10n 20n)

* WORDLINE DRIVER
xwdn rwl word 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
xwdp rwl word vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
crwl rwl 0 10f

* CELLS HOLDING 0
xheld 0 rwl 0 0 rblheld qheld qbheld vdd 0 rf_bitcell
xfree 0 rwl 0 0 rbl q qb vdd 0 rf_bitcell
crbl rbl 0 10f

.ic v(qheld)=0 v(qbheld)={vdd} v(q)=0 v(qb)={vdd} v(rbl)={vdd}

.control
save rwl rbl vdd i(vbitline)
tran 2p 3n
let half = v(vdd)[0] / 2
let drop = v(vdd)[0] - 0.4
meas tran t_rwl when v(rwl)=$&half rise=1
meas tran t_drop when v(rbl)=$&drop fall=1
meas tran i_read find i(vbitline) at=2.5n
let t_discharge_ps = (t_drop - t_rwl) * 1e12
let i_read_ua = -1e6 * i_read
echo "i_read_ua = $&i_read_ua"
echo "t_discharge_ps = $&t_discharge_ps"
.endc

.end
