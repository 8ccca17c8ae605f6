read_liberty /work/main/libs.ref/prawl/lib/prawl_ss_3p00V_125C.lib
read_verilog /work/shared/cases/c-07/group_tbff2_c2.v
link_design grp
set ARRIVAL 6.00
read_sdc /work/shared/cases/c-07/short_rise.sdc
report_checks -path_delay min -rise_to [get_pins e0/D] -digits 3 -format full_clock_expanded
