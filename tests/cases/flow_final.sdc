###############################################################################
# Created by write_sdc
###############################################################################
current_design pga_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name vclk -period 5.0000 
set_input_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {rng}]
set_input_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {trim[0]}]
set_input_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {trim[1]}]
set_input_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {trim[2]}]
set_input_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {trim[3]}]
set_input_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {trim[4]}]
set_input_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {trim[5]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {d[0]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {d[1]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {d[2]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {d[3]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {d[4]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {d[5]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {db[0]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {db[1]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {db[2]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {db[3]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {db[4]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {db[5]}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {sel}]
set_output_delay 1.0000 -clock [get_clocks {vclk}] -add_delay [get_ports {sel_b}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0400 [get_ports {sel}]
set_load -pin_load 0.0400 [get_ports {sel_b}]
set_load -pin_load 0.0100 [get_ports {d[5]}]
set_load -pin_load 0.0100 [get_ports {d[4]}]
set_load -pin_load 0.0100 [get_ports {d[3]}]
set_load -pin_load 0.0100 [get_ports {d[2]}]
set_load -pin_load 0.0100 [get_ports {d[1]}]
set_load -pin_load 0.0100 [get_ports {d[0]}]
set_load -pin_load 0.0100 [get_ports {db[5]}]
set_load -pin_load 0.0100 [get_ports {db[4]}]
set_load -pin_load 0.0100 [get_ports {db[3]}]
set_load -pin_load 0.0100 [get_ports {db[2]}]
set_load -pin_load 0.0100 [get_ports {db[1]}]
set_load -pin_load 0.0100 [get_ports {db[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rng}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim[5]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim[4]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim[3]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim[2]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim[1]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {trim[0]}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
