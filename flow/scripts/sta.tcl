# OpenSTA sign-off: the routed netlist at three corners, each with its Liberty and its SPEF.
# Setup and hold at every corner and for every clock; the run fails (after writing its
# reports) on negative setup or hold slack at any corner for any clock (named), a clock with
# no constrained path, or any max-slew or max-capacitance violator (SPEC.md "Sign-off values").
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
# the constraints as OpenSTA holds them (tests compare them with SPEC.md)
write_sdc -no_timestamp $::env(REPORTS)/sta_constraints.sdc

set rpt $::env(REPORTS)/sta.rpt
close [open $rpt w]
set json {}
set bad {}
set per [dict create]
foreach c {ss tt ff} {
    report_checks -corner $c -path_delay max -fields {slew cap input_pins} -digits 3 >> $rpt
    report_checks -corner $c -path_delay min -fields {slew cap input_pins} -digits 3 >> $rpt
    set s [list]
    foreach {key kind} {setup max hold min} {
        # the worst path of each path group; per capturing clock the least slack of them
        set worst [dict create]
        foreach p [find_timing_paths -corner $c -path_delay $kind -sort_by_slack -group_path_count 1] {
            set clk [get_full_name [get_property $p endpoint_clock]]
            set sl [get_property $p slack]
            if {![dict exists $worst $clk] || $sl < [dict get $worst $clk]} { dict set worst $clk $sl }
        }
        foreach clk [lmap k [all_clocks] {get_full_name $k}] {
            if {![dict exists $worst $clk]} {
                lappend bad "$c: no constrained $key path to clock $clk (is the clock on a port of the design?)"
                continue
            }
            set sl [dict get $worst $clk]
            dict set per $c $clk $key [format %.4f $sl]
            if {$sl < 0} { lappend bad "$c: $key slack [format %.3f $sl] ns (clock $clk)" }
        }
        if {[dict size $worst] == 0} {
            lappend s "\"$key\": null"
            if {[llength [all_clocks]] == 0} { lappend bad "$c: no constrained $key path (is the clock on a port of the design?)" }
            continue
        }
        lappend s "\"$key\": [format %.4f [tcl::mathfunc::min {*}[dict values $worst]]]"
    }
    lappend json "\"$c\": \{[join $s {, }]\}"
    puts "$c: [join $s {, }]"
}
# per corner and clock: {"setup": .., "hold": ..}
set clocks [list]
foreach c {ss tt ff} {
    set cl [list]
    if {[dict exists $per $c]} {
        dict for {clk v} [dict get $per $c] {
            lappend cl "\"$clk\": \{[join [lmap {k x} $v {string cat "\"$k\": " $x}] {, }]\}"
        }
    }
    lappend clocks "\"$c\": \{[join $cl {, }]\}"
}
report_check_types -max_slew -max_capacitance -violators >> $rpt
set nslew [sta::max_slew_violation_count]
set ncap [sta::max_capacitance_violation_count]
# the worst pin of each design rule (report_check_types without -violators gives OpenSTA's one
# worst pin): its name and cell
foreach {rule flag} {max_slew -max_slew max_capacitance -max_capacitance} {
    sta::redirect_string_begin
    report_check_types $flag
    set pin($rule) [lindex [lindex [regexp -inline -line {^-+\n(\S+)} [sta::redirect_string_end]] 1] 0]
    set cell($rule) ""      ;# a port, or no pin at all
    if {$pin($rule) ne "" && [llength [get_pins -quiet $pin($rule)]]} {
        set cell($rule) [get_property [get_cells -of_objects [get_pins $pin($rule)]] ref_name]
    }
}
# also the worst pin's own slack: the violator counts take a capacitance within 1 fF of its
# limit (OpenSTA's fuzzy zero, 1e-15 in SI units) as met (measured: -0.1 fF, no violator)
if {$nslew > 0 || [sta::max_slew_check_slack] < 0} {
    lappend bad "[expr {max($nslew, 1)}] max-slew violators (sta.rpt; worst slack [sta::max_slew_check_slack] ns at $pin(max_slew) $cell(max_slew))"
}
if {$ncap > 0 || [sta::max_capacitance_check_slack] < 0} {
    lappend bad "[expr {max($ncap, 1)}] max-capacitance violators (sta.rpt; worst slack [sta::max_capacitance_check_slack] pF at $pin(max_capacitance) $cell(max_capacitance))"
}
set f [open $::env(REPORTS)/sta.json w]
puts $f "\{\"slack\": \{[join $json {, }]\}, \"clock_slack\": \{[join $clocks {, }]\},"
puts $f " \"max_slew_violators\": $nslew, \"max_capacitance_violators\": $ncap,"
foreach rule {max_slew max_capacitance} {
    puts $f " \"$rule\": \{\"pin\": \"$pin($rule)\", \"cell\": \"$cell($rule)\", \"slack\": [sta::${rule}_check_slack], \"limit\": [sta::${rule}_check_limit]\},"
}
puts $f " \"corners_liberty\": \{\"ss\": \"[file tail $::env(LIB_SS)]\", \"tt\": \"[file tail $::env(LIB_TT)]\", \"ff\": \"[file tail $::env(LIB_FF)]\"\}\}"
close $f
if {[llength $bad]} { error "sta: [join $bad {; }]" }
