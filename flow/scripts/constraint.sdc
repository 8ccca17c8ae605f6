# Default constraints: one clock on CLOCK_PORT with period CLOCK_PERIOD (ns); inputs and outputs
# budgeted IO_PCT of the period.  A design may bring its own SDC (make SDC=...).
set period $::env(CLOCK_PERIOD)
set io [expr {$period * $::env(IO_PCT)}]
create_clock -name clk -period $period [get_ports $::env(CLOCK_PORT)]
set_input_delay $io -clock clk [delete_from_list [all_inputs] [get_ports $::env(CLOCK_PORT)]]
set_output_delay $io -clock clk [all_outputs]
