# Floorplan on the PRAWL site: rows, tracks and taps from the template table, pins, power grid.
# Environment (besides common.tcl): SYNTH_V, CORE_UTIL (%), CORE_SIZE ("w h" µm, optional),
#   PDN_PITCH, PDN_WIDTH (µm, Metal4 straps)
source [file dirname [info script]]/common.tcl
prawl_read_libs
read_verilog $::env(SYNTH_V)
link_design $::env(TOP)
read_sdc $::env(SDC)
prawl_setup 0

set mx $prawl(core_margin_x)
set my $prawl(core_margin_y)
if {[info exists ::env(CORE_SIZE)] && $::env(CORE_SIZE) ne ""} {
    lassign $::env(CORE_SIZE) w h
    set w [expr {ceil($w / $prawl(site_width) - 1e-6) * $prawl(site_width)}]
    set h [expr {ceil($h / $prawl(row_height) - 1e-6) * $prawl(row_height)}]
    initialize_floorplan -site $prawl(site) \
        -die_area [list 0 0 [expr {$w + 2 * $mx}] [expr {$h + 2 * $my}]] \
        -core_area [list $mx $my [expr {$mx + $w}] [expr {$my + $h}]]
} else {
    initialize_floorplan -site $prawl(site) -utilization $::env(CORE_UTIL) -aspect_ratio 1 \
        -core_space [list $my $my $mx $mx]
}

# a design larger than its core stops here, before anything is placed
lassign [prawl_area] n a
set core [prawl_core_area]
if {$a > $core} {
    error "floorplan: the design does not fit: $n cells, [format %.1f $a] µm² of cells in a core of [format %.1f $core] µm²"
}

# tracks on the row grid: horizontal layers at the Metal1 pitch, vertical ones at the site width,
# offset 0 from the die corner (the core corner is a multiple of both)
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0 -x_pitch $prawl(site_width) -y_offset 0 -y_pitch $prawl(m1_pitch)
}
prawl_layers

place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 0.96

# power grid: Metal1 rails on the cell rails (template width), Metal4 straps joining the rows
prawl_connect
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -pins {Metal4}
add_pdn_stripe -grid core -layer Metal1 -width $prawl(rail_width) -followpins
add_pdn_stripe -grid core -layer Metal4 -width $::env(PDN_WIDTH) -pitch $::env(PDN_PITCH) \
    -offset [expr {$::env(PDN_PITCH) / 4.0}] -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

write_db $results/2_floorplan.odb
