# Setup and hold of each input of the routed rf_ctrl at its pins, at one corner with a 5% derate.
# Environment: LIBERTY, RESULTS, SDC. The SDC launches inputs 0.3 to 1.5 ns after the rising edge.
source [file join [file dirname [info script]] load_routed.tcl]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set period [get_property [get_clocks clk] period]
foreach group {ren raddr wen waddr wdata rst_n sleep} {
  set setup_slack 1e9
  set hold_slack 1e9
  foreach port [get_ports "${group}*"] {
    foreach end [find_timing_paths -from $port -path_delay max -group_path_count 10] {
      set setup_slack [expr {min($setup_slack, [get_property $end slack])}]
    }
    foreach end [find_timing_paths -from $port -path_delay min -group_path_count 10] {
      set hold_slack [expr {min($hold_slack, [get_property $end slack])}]
    }
  }
  # latest arrival after the edge is 1.5 ns plus the setup slack; earliest is 0.3 ns less the hold slack.
  # ren and raddr pass latches open in the low phase, so their setup here reads the SDC's budget for ra,
  # not the latch; the datasheet takes their setup from the read-setup runs of the whole macro.
  puts [format "%s setup_ns = %.3f hold_ns = %.3f" $group [expr {$period - 1.5 - $setup_slack}] [expr {0.3 - $hold_slack}]]
}
