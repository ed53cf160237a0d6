# Sourced before the floorplan (PRE_FLOORPLAN_TCL), ahead of every step that removes or
# resizes cells: the floorplan's remove_buffers and repair_timing, timing-driven global
# placement and the later repairs. The block must keep each of its instances as drawn.
# global_connect skips dont_touch instances, so their supply pins are joined first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# the SET filter through the library's own script, as any user's flow would
source [file join [file dirname [file normalize [info script]]] protect_filter.tcl]

# then the rest of the block
set count 0
foreach inst [[ord::get_db_block] getInsts] {
  $inst setDoNotTouch 1
  incr count
}
puts "cleat_block: $count instances set dont_touch"
