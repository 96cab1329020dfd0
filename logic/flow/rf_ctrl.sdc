set clk_period 8.0
create_clock -name clk -period $clk_period [get_ports clk]

# INPUTS
# Launched by the user's flip-flops 0.3 ns after the rising edge; up to 1.5 ns with their wiring
set_input_delay -clock clk -max 1.5 [all_inputs -no_clocks]
set_input_delay -clock clk -min 0.3 [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]

# OUTPUTS
# Loads of the decoders, write drivers and read columns, with wire
set_load 0.012 [get_ports {ra[*] wa[*]}]
set_load 0.006 [get_ports {wd[*]}]
set_load 0.018 [get_ports rd_en]
set_load 0.040 [get_ports {le pre_b}]
set_load 0.015 [get_ports wr_en]
set_load 0.060 [get_ports slp]
set_load 0.045 [get_ports wle]
# User flip-flop and its wire, and one rf_pwrsw input each with 20 um of wire
set_load 0.007 [get_ports ready]
set_load 0.008 [get_ports {hdr_en ret_en}]
# The read address must settle in the predecoder before rd_en rises at the next rising edge.
set_output_delay -clock clk -max 1.0 [get_ports {ra[*]}]
# ready is taken by the user's flip-flop at the next rising edge, through the same wiring as the inputs.
set_output_delay -clock clk -max 1.5 [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# RESET RELEASE
# The sequencer's slp and ready registers, the flip-flops on the falling edge, take 0 at the first falling
# edge after reset whatever the release time, since the state is still RESET there, so rst_n is not timed
# against the falling edge.
set_false_path -from [get_ports rst_n] -fall_to [get_clocks clk]
