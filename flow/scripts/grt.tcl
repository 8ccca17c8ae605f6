# Global routing.
source [file dirname [info script]]/common.tcl
prawl_load $results/4_cts.odb
set_propagated_clock [all_clocks]
global_route -congestion_report_file $reports/congestion.rpt
write_db $results/5_grt.odb
