# Per-net wire capacitance at ss: the global-route estimate with the tech LEF's plain layer RC
# (Metal3 signal, Metal4 clock), then the routed block's OpenRCX extraction; one line per net
# "<net> <clock|signal> <estimate pF> <extracted pF>" in reports/wire_caps.txt (make wire-caps).
source [file dirname [info script]]/common.tcl
prawl_load $results/5_grt.odb
set_propagated_clock [all_clocks]
set_wire_rc -signal -layer Metal3
set_wire_rc -clock -layer Metal4
proc wire_cap {net} {
    sta::redirect_string_begin
    report_net -corner ss -digits 6 $net
    set s [sta::redirect_string_end]
    if {![regexp {Wire capacitance: ([-\d.e]+)} $s -> c]} { return "" }
    return $c
}
estimate_parasitics -global_routing
set est {}
foreach n [get_nets *] { dict set est [get_full_name $n] [wire_cap [get_full_name $n]] }
read_spef -corner ss $results/$::env(TOP)_ss.spef
set f [open $reports/wire_caps.txt w]
foreach n [get_nets *] {
    set name [get_full_name $n]
    set kind [expr {[[[ord::get_db_block] findNet $name] getSigType] eq "CLOCK" ? "clock" : "signal"}]
    puts $f "$name $kind [dict get $est $name] [wire_cap $name]"
}
close $f
