# Fillers, power connection of every cell, final views: DEF, Verilog, CDL (with fillers), SPEF.
# Environment (besides common.tcl): CDL_MASTERS; OpenRCX rules per corner: prawl(rcx_*)
source [file dirname [info script]]/common.tcl
prawl_load $results/6_drt.odb
filler_placement $prawl(fill_cells)
prawl_connect
check_placement -verbose
set top $::env(TOP)
write_def $results/$top.def
write_verilog $results/$top.v
write_cdl -include_fillers -masters $::env(CDL_MASTERS) $results/$top.cdl
# write_cdl only reads the masters for their pin order: the cell subcircuits follow the block
set in [open $::env(CDL_MASTERS)]
set out [open $results/$top.cdl a]
puts $out "\n* PRAWL cells ([file tail $::env(CDL_MASTERS)])"
puts $out [read $in]
close $in
close $out
# each corner with its OpenRCX rules (template/corners.toml rcx, via platform.tcl)
set rcx {}
foreach corner {ss tt ff} {
    extract_parasitics -ext_model_file $prawl(rcx_$corner)
    write_spef $results/${top}_$corner.spef
    lappend rcx "\"$corner\": \"[file tail $prawl(rcx_$corner)]\""
}
set f [open $reports/rcx.json w]
puts $f "\{[join $rcx {, }]\}"
close $f
write_db $results/7_final.odb

# numbers for the report
set fills $prawl(fill_cells)
set tap $prawl(tap_cell)
lassign [prawl_area] n_all a_all
lassign [prawl_area [concat $fills]] n_nofill a_nofill
lassign [prawl_area [concat $fills $tap]] n_std a_std
set core [prawl_core_area]
set die [[ord::get_db_block] getDieArea]
set f [open $reports/finish.json w]
puts $f "\{\"all_cells\": $n_all, \"std_cells\": $n_std, \"tap_cells\": [expr {$n_nofill - $n_std}],"
puts $f " \"filler_cells\": [expr {$n_all - $n_nofill}], \"core_area\": $core,"
puts $f " \"die_w\": [ord::dbu_to_microns [$die dx]], \"die_h\": [ord::dbu_to_microns [$die dy]],"
puts $f " \"cell_area\": $a_std, \"utilisation\": [expr {$a_nofill / $core}]\}"
close $f
