# Extracts the routed block's wires with OpenRCX and writes their SPEF, for the chain bench and for OpenSTA.
source [file join [file dirname [info script]] common.tcl]

set out [setting FLOW_OUT $project_dir/build/block]
set rules [setting FLOW_RCX_RULES [setting FLOW_HOME /opt/orfs/flow]/platforms/sky130hd/rcx_patterns.rules]
if {![file exists $rules]} {
  stop "no OpenRCX rules at $rules"
}
if {![file exists $out/6_final.odb]} {
  stop "no routed block at $out/6_final.odb; make block-routed writes it"
}
file delete -force $out/6_final.spef
read_db $out/6_final.odb
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules
write_spef $out/6_final.spef
puts "flow: wrote $out/6_final.spef"
