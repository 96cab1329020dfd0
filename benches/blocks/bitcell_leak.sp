rf_bitcell sleep leakage at the sleep supply, both stored states

* CELLS IN SLEEP
xzero 0 0 0 0 0 qzero qbzero vzero 0 rf_bitcell
xone 0 0 0 0 0 qone qbone vone 0 rf_bitcell
vzero vzero 0 {vret}
vone vone 0 {vret}

.ic v(qzero)=0 v(qbzero)={vret} v(qone)={vret} v(qbone)=0

.control
tran 1n 200n
meas tran i_zero avg i(vzero) from=150n to=200n
meas tran i_one avg i(vone) from=150n to=200n
let i_cell_na = -0.5e9 * (i_zero + i_one)
let i_array_na = 256 * i_cell_na
let q_zero_state = v(qzero)[length(v(qzero)) - 1]
let q_one_state = v(qone)[length(v(qone)) - 1]
echo "i_cell_na = $&i_cell_na"
echo "i_array_na = $&i_array_na"
echo "q_zero_v = $&q_zero_state"
echo "q_one_v = $&q_one_state"
.endc

.end
