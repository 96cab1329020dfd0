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
echo "$&top" > supply.txt

* The step is a whole number of microvolts that divides the supply, and the sweep stops half a
* step past it, so that the last point lands on the supply. A step that ngspice prints rounded
* would end the sweep a step short of it.
let total = floor(top * 1e6 + 0.5)
let points = 300
let rest = total - points * floor(total / points)
while rest > 0.5 and points < 400
  let points = points + 1
  let rest = total - points * floor(total / points)
end
let step = total / points / 1e6
let stop = top + step / 2
set stop = $&stop
set step = $&step
dc vforceq 0 $stop $step
wrdata transfer_q.txt v(qb)

* qb forced, q follows
alter rforceq = 1e15
alter rforceqb = 1e-3
dc vforceqb 0 $stop $step
wrdata transfer_qb.txt v(q)
.endc

.end
