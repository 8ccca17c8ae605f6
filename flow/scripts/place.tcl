# Global placement, electrical repair, detailed placement.
# Environment (besides common.tcl): PLACE_DENSITY
source [file dirname [info script]]/common.tcl
prawl_load $results/2_floorplan.odb
global_placement -density $::env(PLACE_DENSITY)
estimate_parasitics -placement
prawl_repair_design
detailed_placement
check_placement -verbose
write_db $results/3_place.odb
