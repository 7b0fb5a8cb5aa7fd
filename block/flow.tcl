set design tmr_counter
set kit $::env(PDK_ROOT)/ihp-sg13g2
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

proc setting {name} {
    if {![info exists ::env($name)]} { error "$name is not set" }
    return $::env($name)
}

proc input {path} {
    if {![file isfile $path]} { error "$path is missing" }
    return $path
}

set lef_dir [setting CELL_LEF_DIR]
set out [setting BLOCK_DIR]

# Site, row, track and rail figures of rules/template.yaml, written by python -m wardedrows.blockgrid tcl.
source [input [setting TEMPLATE_TCL]]

# INPUTS
read_lef [input $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef]
read_lef [input $lef_dir/wardedrows_site.lef]
foreach cell {inv_1 nand2_1 maj3_1} {
    read_lef [input $lef_dir/$cell.lef]
}
read_liberty [input [setting TYP_LIB]]
read_verilog [input [setting NETLIST]]
link_design $design
read_sdc [input [setting SDC]]

# FLOORPLAN
# The core corner is kept on whole rows and sites, where the floorplanner would snap it anyway,
# so that the tracks below line up with the pin columns and Metal1 tracks of every row.
set utilisation 0.45
set margin_x [expr {16 * $site_width}]
set margin_y $row_height
set cell_area 0.0
foreach instance [get_cells *] {
    set cell_area [expr {$cell_area + [get_property [get_lib_cells -of_objects $instance] area]}]
}
set side [expr {sqrt($cell_area / $utilisation)}]
set rows [expr {int(ceil($side / $row_height))}]
set sites [expr {int(ceil($cell_area / $utilisation / ($rows * $row_height) / $site_width))}]
set core_x [expr {$sites * $site_width}]
set core_y [expr {$rows * $row_height}]
initialize_floorplan -site $site_name \
    -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
    -core_area [list $margin_x $margin_y [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]]

# TRACKS
# Vertical tracks sit on the pin columns and horizontal ones on the Metal1 tracks of the rows.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset $metal2_offset -x_pitch $metal2_pitch -y_offset 0.0 -y_pitch $metal1_pitch
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28

# POWER
# Every via stack from the rails to the straps lands a Metal2 pad on a rail, and a cell pin on Metal2
# can lie 0.08 um from it, so the straps are a ring in the margin and no stack is placed over a row.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name grid -voltage_domains CORE -pins TopMetal1
add_pdn_ring -grid grid -layers {Metal5 TopMetal1} -widths 2.2 -spacings 1.64 -core_offsets 0.8
add_pdn_stripe -grid grid -layer Metal1 -width $rail_width -followpins -extend_to_core_ring
add_pdn_connect -grid grid -layers {Metal1 TopMetal1}
add_pdn_connect -grid grid -layers {Metal5 TopMetal1}
pdngen

# PINS
# The pins stay off the left and right edges, where the ring's via stacks sit on every rail.
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -corner_avoidance 8 -exclude left:* -exclude right:*

# PLACEMENT
global_placement -density 0.6
detailed_placement
check_placement -verbose

# ROUTING
set_routing_layers -signal Metal2-Metal5
global_route
detailed_route -output_drc $out/route_drc.rpt -or_seed 1

set report [open [input $out/route_drc.rpt]]
set violations [regexp -all -line {^\s*violation type} [read $report]]
close $report

# OUTPUTS
write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v

# PARASITICS
# rcx_patterns.rules is a link to this file, the platform's only rules, so the extraction is typical.
define_process_corner -ext_model_index 0 typ
extract_parasitics -ext_model_file [input $platform/IHP_rcx_patterns.rules]
write_spef $out/final.spef

# FIGURES
set block [ord::get_db_block]
set scale [expr {double([$block getDbUnitsPerMicron])}]
set core [$block getCoreArea]
set die [$block getDieArea]
set cell_area 0.0
set counts [dict create]
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / $scale / $scale}]
    dict incr counts [$master getName]
}
report_wire_length -net * -detailed_route -file $out/wire_length.txt
set wire_length 0.0
set routed 0
set lengths [open [input $out/wire_length.txt]]
foreach line [split [read $lengths] \n] {
    if {[regexp {^drt: \S+ ([0-9.]+) } $line -> length]} {
        set wire_length [expr {$wire_length + $length}]
        incr routed
    }
}
close $lengths
if {$routed == 0} { error "$out/wire_length.txt lists no routed net" }
set core_area [expr {[$core dx] * [$core dy] / $scale / $scale}]

set figures [open $out/figures.txt w]
puts $figures [format "core_width_um = %.2f" [expr {[$core dx] / $scale}]]
puts $figures [format "core_height_um = %.2f" [expr {[$core dy] / $scale}]]
puts $figures [format "die_width_um = %.2f" [expr {[$die dx] / $scale}]]
puts $figures [format "die_height_um = %.2f" [expr {[$die dy] / $scale}]]
puts $figures [format "utilisation = %.3f" [expr {$cell_area / $core_area}]]
foreach cell [lsort [dict keys $counts]] {
    puts $figures "instances_$cell = [dict get $counts $cell]"
}
puts $figures "instances = [llength [$block getInsts]]"
puts $figures [format "wire_length_um = %.1f" $wire_length]
puts $figures "route_violations = $violations"
close $figures

if {$violations > 0} {
    error "detailed routing ended with $violations violations ($out/route_drc.rpt)"
}
