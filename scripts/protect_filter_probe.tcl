# One case of scripts/protect_filter_probe.sh, set up through CLEAT_PROBE_* variables.
proc need {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "protect_filter_probe: $name is not set"
  }
  return $::env($name)
}

set filter_master cleat_clkfilt_2
set report [open [need CLEAT_PROBE_REPORT] w]

proc record {args} {
  puts $::report [join $args " "]
  flush $::report
}

# every instance as NAME -> MASTER
proc instances {} {
  set result [dict create]
  foreach inst [[ord::get_db_block] getInsts] {
    dict set result [$inst getName] [[$inst getMaster] getName]
  }
  return $result
}

proc filters_in {table} {
  set names {}
  dict for {name master} $table {
    if {$master eq $::filter_master} {
      lappend names $name
    }
  }
  return [lsort $names]
}

proc or_none {names} {
  if {[llength $names] == 0} {
    return "-"
  }
  return [join $names ","]
}

# after each step: the filters lost since the netlist, and any filter that the netlist did not have
proc after_step {step} {
  set now [instances]
  set lost {}
  foreach name $::original_filters {
    if {![dict exists $now $name] || [dict get $now $name] ne $::filter_master} {
      lappend lost $name
    }
  }
  set new {}
  foreach name [filters_in $now] {
    if {[lsearch -exact $::original_filters $name] < 0} {
      lappend new $name
    }
  }
  record step $step instances [dict size $now] filters [llength [filters_in $now]] \
    lost [or_none $lost] new [or_none $new]
}

# design
read_lef [need CLEAT_PROBE_TECH_LEF]
set lef_dir [need CLEAT_PROBE_LEF_DIR]
read_lef [file join $lef_dir cleat_dense_site.lef]
foreach path [lsort [glob [file join $lef_dir cleat_*.lef]]] {
  if {[file tail $path] ne "cleat_dense_site.lef"} {
    read_lef $path
  }
}
read_liberty [need CLEAT_PROBE_LIBERTY]
read_verilog [need CLEAT_PROBE_NETLIST]
link_design protect_probe

set lib_cell [get_lib_cells $filter_master]
record liberty_dont_use [get_property $lib_cell dont_use] is_buffer [get_property $lib_cell is_buffer]

set netlist [instances]
set original_filters [filters_in $netlist]
record netlist instances [dict size $netlist] filters [or_none $original_filters]

# the script under test, in place of the flow's PRE_FLOORPLAN_TCL
set protect [need CLEAT_PROBE_PROTECT]
if {$protect ne "none"} {
  source $protect
}
set open_supplies 0
foreach name $original_filters {
  set inst [[ord::get_db_block] findInst $name]
  foreach iterm [$inst getITerms] {
    if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
      incr open_supplies
    }
  }
  record filter $name dont_touch [$inst isDoNotTouch]
}
record open_supplies $open_supplies

# floorplan
initialize_floorplan -die_area {0 0 80 50} -core_area {10 10 70 40} -site cleat_dense_site
make_tracks
source [need CLEAT_PROBE_SETRC]

# A 1 ns virtual clock leaves the path through the filter (about 1.1 ns) failing setup, so
# repair_timing works on it. The negative minimum output delay makes hold fail on the short
# paths, so hold repair inserts buffers. The fanout and slew limits make repair_design
# buffer the net of sixteen loads.
create_clock -name clk -period 1.0
set_input_delay 0.0 -clock clk [all_inputs]
set_output_delay 0.2 -clock clk [all_outputs]
set_output_delay -min -0.3 -clock clk [all_outputs]
set_driving_cell -lib_cell cleat_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 4 [current_design]
set_max_transition 0.15 [current_design]

remove_buffers
after_step remove_buffers

# placement, for wire parasitics
place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -skip_initial_place -density 0.6
estimate_parasitics -placement
after_step global_placement

repair_design
after_step repair_design

repair_timing -setup
after_step repair_timing_setup

repair_timing -hold
after_step repair_timing_hold

set counts [dict create]
dict for {name master} [instances] {
  dict incr counts $master
}
record masters {*}[lsort -stride 2 [dict get $counts]]
record done
close $report
