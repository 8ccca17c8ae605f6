# Shared set-up of every OpenROAD step of the PRAWL flow.
# Environment: PLATFORM_TCL, TECH_LEF, LEF, LIB_TT, TOP, SDC, RESULTS, REPORTS, THREADS
source $::env(PLATFORM_TCL)
set results $::env(RESULTS)
set reports $::env(REPORTS)
set_thread_count $::env(THREADS)

# All three corners, so that repair (and hold repair in particular, at ff) sees each of them.
proc prawl_read_libs {} {
    read_lef $::env(TECH_LEF)
    read_lef $::env(LEF)
    define_corners tt ss ff
    foreach c {tt ss ff} { read_liberty -corner $c $::env(LIB_[string toupper $c]) }
}

proc prawl_load {odb} {
    prawl_read_libs
    read_db $odb
    read_sdc $::env(SDC)
    prawl_setup
}

proc prawl_setup {{tracks 1}} {
    global prawl
    foreach c [concat $prawl(no_synth)] { set_dont_use [get_lib_cells */$c] }
    # wire RC of the estimates (flow/parasitics.toml: tech LEF layers, capacitance correlated
    # with the routed block's extraction); sign-off uses the extracted SPEF
    set_wire_rc -signal -resistance $prawl(wire_r_signal) -capacitance $prawl(wire_c_signal)
    set_wire_rc -clock -resistance $prawl(wire_r_clock) -capacitance $prawl(wire_c_clock)
    if {$tracks} { prawl_layers }
}

# Design-rule repair against SPEC.md's max transition with a margin: even with the correlated
# wire capacitance (flow/parasitics.toml, right on the sum over a block's nets) a single net's
# extracted capacitance is up to 1.5 x its estimate, so the estimated slew and load are held
# 50 % below their limits.
proc prawl_repair_design {} {
    repair_design -slew_margin 50 -cap_margin 50
}

proc prawl_layers {} {
    set_routing_layers -signal Metal2-Metal5 -clock Metal2-Metal5
}

proc prawl_connect {} {
    add_global_connection -net VDD -pin_pattern {^VDD$} -power
    add_global_connection -net VSS -pin_pattern {^VSS$} -ground
    global_connect
}

# Area of the instances (µm²) whose master is in / not in the list.
proc prawl_area {{exclude {}}} {
    set a 0
    set n 0
    foreach inst [[ord::get_db_block] getInsts] {
        set m [$inst getMaster]
        if {[lsearch -exact $exclude [$m getName]] >= 0} continue
        set a [expr {$a + [ord::dbu_to_microns [$m getWidth]] * [ord::dbu_to_microns [$m getHeight]]}]
        incr n
    }
    return [list $n $a]
}

proc prawl_core_area {} {
    set c [[ord::get_db_block] getCoreArea]
    return [expr {[ord::dbu_to_microns [$c dx]] * [ord::dbu_to_microns [$c dy]]}]
}

# Tap policy (template [tap]): logic cells carry their own ties; the tapless fillers need a tie
# within max_tap_distance.  After the last legalisation, every whitespace run of a row gets a
# tap cell where it touches the row end (no neighbour tie there) and then one every
# max_tap_distance, so no run of fillers is longer than max_tap_distance.  (A fixed tapcell grid
# would do it with a per-row pitch of max_tap_distance, which no cell wider than that fits.)
proc prawl_taps {} {
    global prawl
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster $prawl(tap_cell)]
    set w [$master getWidth]
    set site [ord::microns_to_dbu $prawl(site_width)]
    set dmax [expr {int(floor([ord::microns_to_dbu $prawl(tap_distance)] / double($site) + 1e-6)) * $site}]
    array set used {}
    foreach inst [$block getInsts] {
        if {![$inst isPlaced]} continue
        set bb [$inst getBBox]
        lappend used([$bb yMin]) [list [$bb xMin] [$bb xMax]]
    }
    set n 0
    foreach row [$block getRows] {
        set rb [$row getBBox]
        set y [$rb yMin]
        set xl [$rb xMin]
        set xh [$rb xMax]
        set spans {}
        if {[info exists used($y)]} { set spans [lsort -integer -index 0 $used($y)] }
        lappend spans [list $xh $xh]
        set a $xl
        foreach s $spans {
            lassign $s sl sh
            set b $sl
            if {$b > $a} {
                if {$a == $xl} { prawl_tap_at $master $row $a n; set a [expr {$a + $w}] }
                if {$b == $xh && $b - $a >= $w} { set b [expr {$b - $w}]; prawl_tap_at $master $row $b n }
                while {$b - $a > $dmax} {
                    prawl_tap_at $master $row [expr {$a + $dmax}] n
                    set a [expr {$a + $dmax + $w}]
                }
            }
            if {$sh > $a} { set a $sh }
        }
    }
    puts "prawl_taps: inserted $n $prawl(tap_cell) cells (max run [ord::dbu_to_microns $dmax] µm)"
}

proc prawl_tap_at {master row x nvar} {
    upvar $nvar n
    set block [ord::get_db_block]
    set k $n                ;# the first free name: taps of an earlier call keep theirs
    while {[$block findInst "PRAWL_TAP_$k"] ne "NULL"} { incr k }
    set inst [odb::dbInst_create $block $master "PRAWL_TAP_$k"]
    $inst setOrient [$row getOrient]
    $inst setLocation $x [[$row getBBox] yMin]
    $inst setPlacementStatus FIRM
    incr n
}
