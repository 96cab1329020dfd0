# Sign-off timing of the routed rf_ctrl at one corner, with a 5% derate.
# Environment: LIBERTY (the corner's library), RESULTS (the flow's results), SDC.
source [file join [file dirname [info script]] load_routed.tcl]

# REPLICA CLOCK
# The write clock gate is clocked by the replica of the write path, which starts at the clock net
# and runs through a transparent latch. OpenSTA does not carry a clock through a latch, so the
# replica's delay from the falling clock edge is taken as the source latency of a generated clock,
# late with the late derate and early with the early one.
proc replica_arrival {} {
  set ends [find_timing_paths -from [get_ports clk] -rise_through [get_pins u_replica_inv3/Y] -unconstrained]
  if {[llength $ends] != 1} {
    error "no path from clk through the replica"
  }
  foreach point [get_property [lindex $ends 0] points] {
    if {[get_full_name [get_property $point pin]] == "u_replica_inv3/Y"} {
      return [get_property $point arrival]
    }
  }
  error "the replica path misses u_replica_inv3/Y"
}

set fall_edge [expr {[get_property [get_clocks clk] period] / 2}]
set_timing_derate -late 0.95
set early [expr {[replica_arrival] - $fall_edge}]
set_timing_derate -late 1.05
set late [expr {[replica_arrival] - $fall_edge}]
set_timing_derate -early 0.95
puts "replica_early_ns = [format %.4f $early]"
puts "replica_late_ns = [format %.4f $late]"

create_generated_clock -name wr_clk -source [get_ports clk] -divide_by 1 -invert [get_pins u_replica_inv3/Y]
set_propagated_clock [get_clocks wr_clk]
set_clock_latency -source -early $early [get_clocks wr_clk]
set_clock_latency -source -late $late [get_clocks wr_clk]

# The write latches open at the falling edge that also starts the replica, so their address and
# data must reach the pins before the replica's edge of that same cycle.
set_multicycle_path 0 -setup -fall_from [get_clocks clk] -to [get_clocks wr_clk]
set_output_delay -clock wr_clk -max 0.0 [get_ports {wa[*] wd[*]}]

# WRITE DATA HOLD
# The write drivers' latches close as wle falls a gate after the rising edge, so wd may move only once
# wle has reached them, late with the late derate, and each driver's local inverter has switched. The
# inverter's delay from wle is taken from the macro on transistors: 0.163 ns at ss, 0 C and 0.051 ns
# at ff, 70 C, wle and wleb at 50 %.
set driver_inverter_ns [expr {[string match *slow* $::env(LIBERTY)] ? 0.17 : 0.06}]
set ends [find_timing_paths -from [get_ports clk] -fall_to [get_ports wle] -unconstrained]
if {[llength $ends] != 1} {
  error "no path from clk to the falling wle"
}
set wle_late [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
puts "wle_fall_late_ns = [format %.4f $wle_late]"
set_output_delay -clock clk -min [expr {-($wle_late + $driver_inverter_ns)}] -add_delay [get_ports {wd[*]}]

# CHECKS
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
