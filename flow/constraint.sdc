# flow/constraint.sdc -- timing of pga_ctrl, a purely combinational pin decode.
#
# The pins are static: the trim word and the range select are set once and held
# while the amplifier runs, and the outputs drive the trim DAC's switch gates and
# the low-range transmission gate, whose analog settling takes far longer than
# the gates do. No clock reaches the block. A virtual clock bounds the pin-to-pin
# delay instead: a 5 ns period with 1 ns (20 %) of it outside on each side leaves
# 3 ns from any input pin to any output pin, so a change of word or range reaches
# the analog switches within a few ns at every corner; hold then asks only that
# no path be negative, which a combinational path always meets.

current_design pga_ctrl

set clk_name   vclk
set clk_period 5.0
set clk_io_pct 0.2

# Virtual clock: no port, no tree, no latency.
create_clock -name $clk_name -period $clk_period

# Inputs come from the pins (through the weak pull-downs of the pin cell), set by
# the chip's own logic: driven as by a kit x4 buffer (sg13g2_buf_4).
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# Loads: d and db each drive trim-DAC switch gates under 2 um (a few fF), set to
# 10 fF with wire; sel and sel_b drive the low-range transmission gate (16 um NMOS
# + 24 um PMOS, about 30 fF of gate), set to 40 fF with wire.
set_load 0.010 [get_ports {d[*] db[*]}]
set_load 0.040 [get_ports {sel sel_b}]

set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_inputs]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]

# 5 % on-chip variation, early and late, on cells and nets, at both corners.
set_timing_derate -early 0.95
set_timing_derate -late  1.05
