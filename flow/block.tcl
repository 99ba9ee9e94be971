source [file join [file dirname [info script]] common.tcl]

set start [clock milliseconds]
set netlist [setting FLOW_NETLIST $project_dir/build/block/chain.v]
set top [setting FLOW_TOP op12_chain]
set out [setting FLOW_OUT $project_dir/build/block]
set utilisation [setting FLOW_UTILISATION 85]
set fill [setting FLOW_FILL op12_fill_1]
set layouts_dir [setting FLOW_GDS $project_dir/build/gds]
set tap op12_tap_1
set tap_distance 14
set strap_pitch 13.8
set strap_offset 3.45
file mkdir $out
file delete {*}[glob -nocomplain $out/2_floorplan.odb $out/3_place.odb $out/3_place.def $out/6_*]

# Routing gives the same block on any number of threads.
set_thread_count [setting FLOW_THREADS max]

read_netlist $netlist $top
set db [ord::get_db]
set block [ord::get_db_block]
set read_connections [connections $block]
if {[$db findMaster $tap] eq "NULL"} {
  stop "tap cell $tap has no LEF"
}
if {$fill ne "none" && [$db findMaster $fill] eq "NULL"} {
  stop "fill cell $fill has no LEF; FLOW_FILL=none places and routes without fill"
}
set physical [concat $tap [expr {$fill eq "none" ? {} : $fill}]]
set masters [lsort -unique [concat $physical [lmap inst [$block getInsts] {[$inst getMaster] getName}]]]
set layouts [lmap cell $masters {file join $layouts_dir $cell.gds}]
foreach layout $layouts {
  if {![file exists $layout]} {
    stop "no GDS at $layout; make cells writes it"
  }
}

# FLOORPLAN
# The core is nearly square, of whole rows and sites, and its margins are whole rows and sites too, so that the
# tracks, which start at the die's corner, cross every pin of a placed cell.
set dbu [$block getDbUnitsPerMicron]
set site [[$db findMaster $tap] getSite]
set site_width [expr {double([$site getWidth]) / $dbu}]
set row_height [expr {double([$site getHeight]) / $dbu}]
set netlist_area [cell_area $block]
set core_target [expr {$netlist_area / ($utilisation / 100.0)}]
set row_count [expr {max(1, round(sqrt($core_target) / $row_height))}]
set site_count [expr {int(ceil($core_target / $row_count / $row_height / $site_width))}]
set core_x [expr {$site_count * $site_width}]
set core_y [expr {$row_count * $row_height}]
set margin_x [expr {3 * $site_width}]
set margin_y $row_height
initialize_floorplan -site [$site getName] \
  -die_area [list 0 0 [expr {$core_x + 2 * $margin_x}] [expr {$core_y + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$core_x + $margin_x}] [expr {$core_y + $margin_y}]]
source $flow_dir/tracks.tcl

tapcell -distance $tap_distance -tapcell_master $tap
source $flow_dir/pdn.tcl
place_pins -hor_layers met3 -ver_layers met2
write_db $out/2_floorplan.odb

# PLACEMENT
# The pin density adjustment inflates the cells by a sixth, which leaves the placer no room above 85 %.
set_routing_layers -signal met1-met4
global_placement -disable_pin_density_adjust -density [expr {min(0.98, $utilisation / 100.0 + 0.05)}]
detailed_placement
optimize_mirroring
if {$fill ne "none"} {
  filler_placement $fill
}
check_placement -verbose
write_db $out/3_place.odb

# TAP DISTANCE
write_def $out/3_place.def
if {[catch {
  exec env PYTHONPATH=$project_dir $project_dir/.venv/bin/python -m optal.block.taps --gds $layouts_dir \
    $out/3_place.def >@ stdout
} error]} {
  stop "tap distance check failed: $error"
}

# ROUTING
check_pin_access
global_route
utl::teeStringBegin
set failed [catch {detailed_route -no_pin_access -output_drc $out/6_drc.rpt -verbose 1} error]
set route_log [utl::teeStringEnd]
if {$failed} {
  stop "detailed routing failed: $error"
}
if {[connections $block] ne $read_connections} {
  stop "the routed block's instances or connections differ from $netlist"
}
write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v

# GDS
if {[catch {
  exec klayout -zz -r $flow_dir/gds.py -rd def_file=$out/6_final.def -rd top=$top -rd lefs=[join $lefs ,] \
    -rd layouts=[join $layouts ,] -rd layer_map=$::env(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.map \
    -rd out=$out/6_final.gds >@ stdout 2>@ stderr
} error]} {
  stop "GDS merge failed: $error"
}

# FIGURES
set route [route_figures $route_log]
set violations [dict get $route violations]
set final [lindex $violations end]
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}

set figures [list \
  rows [llength [$block getRows]] \
  "sites in a row" $site_count \
  "core area (um2)" [format %.1f $core_area] \
  "utilisation by the netlist's cells (%)" [format %.1f [expr {100 * $netlist_area / $core_area}]] \
  "utilisation with taps (%)" [format %.1f [expr {100 * [cell_area $block] / $core_area}]] \
  "wire length (um)" [dict get $route wirelength] \
  "met1 wire length (um)" [dict get $route met1] \
  "violations after each iteration" [join $violations ", "] \
  "violations before the last iteration" [expr {[llength $violations] > 1 ? [lindex $violations end-1] : "none"}] \
  "violations at the end" $final \
  "run time (s)" [format %.0f [expr {([clock milliseconds] - $start) / 1000.0}]]]
dict for {cell count} [lsort -stride 2 $counts] {
  lappend figures "instances of $cell" $count
}
set report [open $out/6_report.md w]
puts $report "| figure | value |\n|---|---|"
foreach {name value} $figures {
  puts $report "| $name | $value |"
  puts "flow: $name $value"
}
close $report

if {$final != 0} {
  stop "detailed routing left $final violations, listed in $out/6_drc.rpt"
}
