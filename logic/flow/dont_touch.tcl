# u_pwrseq.u_* holds the sequencer's clock buffer, its state clock gate, the core clock gate and the
# output buffers.
foreach pattern {u_awake_inv u_slp_buf u_rd_en_buf u_le_buf u_pre_buf u_wr_gate
                 u_replica_* u_load_* u_pwrseq.u_*} {
  foreach inst [get_cells $pattern] {
    set_dont_touch $inst
  }
}

# A hold buffer on the read address would add its delay to the read setup time, so the repair leaves
# these nets as they are. Their hold slack is still checked at sign-off.
foreach net [get_nets raddr*] {
  set_dont_touch $net
}
