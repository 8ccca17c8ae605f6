# Global routing, then design-rule and timing repair on the parasitics of the routed guides
# (the placement estimate misses detours), re-routed incrementally before detailed routing.
source [file dirname [info script]]/common.tcl
prawl_load $results/4_cts.odb
set_propagated_clock [all_clocks]
global_route -congestion_report_file $reports/congestion.rpt
estimate_parasitics -global_routing
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
global_route -start_incremental
prawl_repair_design
repair_timing -setup -hold -verbose
detailed_placement
# the repair moves cells: tap cells again in the whitespace that opened (template [tap])
prawl_taps
check_placement -verbose
global_route -end_incremental -congestion_report_file $reports/congestion_post_repair.rpt
estimate_parasitics -global_routing
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
write_db $results/5_grt.odb
