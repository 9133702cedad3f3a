# everycell: one clock, 40 ns (25 MHz) like lockcode: IN_LV passes the level shifter.
# Inputs arrive 1 ns after the edge, outputs are due 1 ns before it.
create_clock -name clk -period 40.0 [get_ports CLK]
set_input_delay 1.0 -clock clk [get_ports {RESET_B IN_LV I0 I1}]
set_output_delay 1.0 -clock clk [get_ports {Q[*] Y T[*]}]
set_input_transition 0.5 [all_inputs]
set_load 0.005 [all_outputs]
