# Detailed routing; any remaining router violation stops the flow.
source [file dirname [info script]]/common.tcl
prawl_load $results/5_grt.odb
detailed_route -output_drc $reports/drt_violations.rpt -verbose 1
set nviol [detailed_route_num_drvs]
if {$nviol > 0} { error "drt: $nviol routing violations left (see $reports/drt_violations.rpt)" }
write_db $results/6_drt.odb
