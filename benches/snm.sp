rf_bitcell hold SNM butterfly at the sleep supply

* CELL IN SLEEP
xcell 0 0 0 0 0 q qb vdda 0 rf_bitcell
vsupply vdda 0 {vret}

* FORCING SOURCES
vforceq forceq 0 0
vforceqb forceqb 0 0
rforceq forceq q 1e15
rforceqb forceqb qb 1e15

.control
* q forced, qb follows
alter rforceq = 1e-3
op
let top = v(vdda)
let step = top / 300
set top = $&top
set step = $&step
dc vforceq 0 $top $step
wrdata transfer_q.txt v(qb)

* qb forced, q follows
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforceqb 0 $top $step
wrdata transfer_qb.txt v(q)
.endc

.end
