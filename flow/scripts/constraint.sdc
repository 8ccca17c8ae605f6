# Default constraints (SPEC.md "Sign-off values", named once in template/signoff.toml and
# written into the run's platform.tcl): one clock per port of CLOCK_PORT (one or more, each
# clock named after its port, all at the same period, edges aligned), their uncertainty, IO
# delays (against the first clock), input transition, output load, early/late derates on cell
# and net delays, max transition.  A design may bring its own SDC (make SDC=...).
source $::env(PLATFORM_TCL)
set ports $prawl(clock_port)
set period $prawl(clock_period)
foreach port $ports {
    if {[llength [get_ports -quiet $port]] == 0} {
        error "sdc: clock port '$port' is not a port of the design (make CLOCK_PORT=<its clock input>)"
    }
    create_clock -name $port -period $period -waveform [list 0 [expr {$period * $prawl(clock_duty)}]] [get_ports $port]
}
set_clock_uncertainty -setup $prawl(uncertainty_setup) [all_clocks]
set_clock_uncertainty -hold $prawl(uncertainty_hold) [all_clocks]
set io [expr {$period * $prawl(io_delay_fraction)}]
set_input_delay $io -clock [lindex $ports 0] [delete_from_list [all_inputs] [get_ports $ports]]
set_output_delay $io -clock [lindex $ports 0] [all_outputs]
set_input_transition $prawl(input_transition) [all_inputs]
set_load $prawl(output_load) [all_outputs]
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $kind $prawl(derate_early)
    set_timing_derate -late $kind $prawl(derate_late)
}
set_max_transition $prawl(max_transition) [current_design]
