# OpenSTA sign-off: the routed netlist at three corners, each with its Liberty and its SPEF.
# Setup is checked at every corner (reported at slow), hold at every corner (reported at fast).
# Environment: LIB_SS, LIB_TT, LIB_FF, RESULTS, REPORTS, TOP, SDC (+ what the SDC reads)
set r $::env(RESULTS)
set top $::env(TOP)
define_corners ss tt ff
foreach c {ss tt ff} { read_liberty -corner $c $::env(LIB_[string toupper $c]) }
read_verilog $r/$top.v
link_design $top
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
foreach c {ss tt ff} { read_spef -corner $c $r/${top}_$c.spef }

set rpt $::env(REPORTS)/sta.rpt
close [open $rpt w]
set json {}
foreach c {ss tt ff} {
    report_checks -corner $c -path_delay max -fields {slew cap input_pins} -digits 3 >> $rpt
    report_checks -corner $c -path_delay min -fields {slew cap input_pins} -digits 3 >> $rpt
    set s [list]
    foreach {key kind} {setup max hold min} {
        set p [find_timing_paths -corner $c -path_delay $kind -sort_by_slack -group_path_count 1]
        if {[llength $p] == 0} { lappend s "\"$key\": null"; continue }
        lappend s "\"$key\": [format %.4f [get_property [lindex $p 0] slack]]"
    }
    lappend json "\"$c\": \{[join $s {, }]\}"
    puts "$c: [join $s {, }]"
}
report_check_types -max_slew -max_capacitance -violators >> $rpt
set f [open $::env(REPORTS)/sta.json w]
puts $f "\{\"slack\": \{[join $json {, }]\}, \"corners_liberty\": \{\"ss\": \"[file tail $::env(LIB_SS)]\", \"tt\": \"[file tail $::env(LIB_TT)]\", \"ff\": \"[file tail $::env(LIB_FF)]\"\}\}"
close $f
