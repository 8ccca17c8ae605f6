# Clock tree with the template's clock buffer, then legalise again.
source [file dirname [info script]]/common.tcl
prawl_load $results/3_place.odb
clock_tree_synthesis -buf_list $prawl(cts_buf) -root_buf $prawl(cts_buf)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_clock_nets
# setup and hold repair over the three corners (buffers only where a path fails)
repair_timing -setup -hold -verbose
detailed_placement
# tap cells in the whitespace the placement left (template [tap])
prawl_taps
check_placement -verbose
write_db $results/4_cts.odb
