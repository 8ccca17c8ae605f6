# A short path at r/D (hold.v): din arrives at the earliest 3.150 ns after the clock edge,
# between DCK2 + the hold stated with ideal taps and DCK2 + the Liberty's hold measured in the
# group (tests/test_timber_sta.py).  Propagated clocks: the taps arrive at the generator's delay.
create_clock -name clk -period 20 [get_ports clk]
set_propagated_clock [all_clocks]
set_input_delay -min 3.150 -clock clk [get_ports din]
set_input_delay 0 -clock clk [get_ports {en s1 s2 rb}]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
set_case_analysis 1 [get_ports en]
set_case_analysis 1 [get_ports {s1 s2}]
set_case_analysis 1 [get_ports rb]
