# lockcode: one clock.  40 ns (25 MHz): the level shifter's falling delay (6.4 ns at
# tt, up to 20 ns by its bench bound) sits on the EN/DN -> count path.
# Inputs arrive 1 ns after the clock edge (an upstream flop's clock-to-Q: it also
# covers the flop's removal/hold time on RESET_B), outputs are due 1 ns before it.
create_clock -name clk -period 40.0 [get_ports CLK]
set_input_delay 1.0 -clock clk [get_ports {EN DN RESET_B}]
set_output_delay 1.0 -clock clk [get_ports {D[*]}]
set_input_transition 0.5 [all_inputs]
set_load 0.005 [all_outputs]
