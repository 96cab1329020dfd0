# Sign-off timing of the routed rf_ctrl at one corner, with a 5% derate.
# Environment: LIBERTY (the corner's library), RESULTS (the flow's results), SDC.
source [file join [file dirname [info script]] load_routed.tcl]

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# WRITE PULSE
# wa and wd leave the write registers at the rising edge and must settle before the write pulse
# starts after the falling edge. The clock reaches the pulse gate through the start delay alone,
# since the SDC stops it at the gate's delayed input, so the gate's output is the reference. The
# pulse's end against the next rising edge is set by delay cells that STA does not time as a
# clock; the rows write_hold and write_hold_short_low hold it on the transistors.
create_generated_clock -name wr_clk -source [get_ports clk] -divide_by 1 -invert [get_pins u_pulse_gate/Y]
set_propagated_clock [get_clocks wr_clk]
set_output_delay -clock wr_clk -max 0.0 [get_ports {wa[*] wd[*]}]

# CHECKS
report_checks -path_delay max -group_path_count 3
report_checks -path_delay min -group_path_count 3
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
