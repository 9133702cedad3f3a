# everycell: one clock, 40 ns (25 MHz) like lockcode: IN_LV passes the level shifter.
# Inputs arrive 1 ns after the edge, outputs are due 1 ns before it.
# Every number here is in blocks/spec.tcl (with its source); tests/spec_check.tcl
# compares the two by value.
create_clock -name clk -period 40.0 [get_ports CLK]
# the clock is routed as a signal (no CTS): its extracted wire delay is the skew
set_propagated_clock [get_clocks clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.25 [get_clocks clk]
set_input_delay 1.0 -clock clk [get_ports {RESET_B IN_LV I0 I1}]
set_output_delay 1.0 -clock clk [get_ports {Q[*] Y T[*]}]
set_input_transition 0.5 [all_inputs]
set_load 0.005 [all_outputs]
# on-chip variation on top of the corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# design rules: the Liberty's limits (table ends), fanout from the kit's flow config
set_max_transition 4.0 [current_design]
set_max_capacitance 0.08 [current_design]
set_max_fanout 10 [current_design]
