foreach pattern {u_clk_buf u_awake_inv u_slp_buf u_rd_en_buf u_le_buf u_pre_buf u_wr_gate
                 u_replica_* u_load_*} {
  foreach inst [get_cells $pattern] {
    set_dont_touch $inst
  }
}
