# TIMBER timing (README): propagated clocks, so the delayed-clock taps arrive at the generator's
# delay; the taps run (EN = 1) and the selects are at level 0.
create_clock -name clk -period $::env(PERIOD) [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay 0 -clock clk [get_ports {din en s1 s2 rb}]
set_output_delay 0 -clock clk [get_ports {dout so1 so2 err}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
set_case_analysis 1 [get_ports en]
set_case_analysis 0 [get_ports {s1 s2}]
set_case_analysis 1 [get_ports rb]
