foreach pattern {u_clk_buf u_replica_latch u_rd_en_buf u_le_buf u_pre_buf} {
  foreach inst [get_cells $pattern] {
    unset_dont_touch $inst
  }
}
