# Clock gate, clock tree and slack of the routed logic

# Read the routed design
source [file join [file dirname [info script]] read_design.tcl]

# Count the cells
set block [ord::get_db_block]
set logic_cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] == "CORE" } {
    incr logic_cells
  }
}
puts "cells $logic_cells [llength [$block getInsts]]"

# Find the kit clock gate
set gates [get_cells -filter "ref_name =~ sky130_fd_sc_hd__dlclkp_*" *]
if { [llength $gates] != 1 } {
  error "expected one kit clock gate in the routed design, found [llength $gates]"
}
set gate [get_full_name $gates]
puts "gate $gate [get_property $gates ref_name]"

# Trace every register's clock back through buffers to the gate or the port
# The reset synchronizer and the edge detectors run on the free clock.
set gated 0
set free 0
set buffers {}
foreach clock_pin [all_registers -clock_pins] {
  set register [get_full_name [get_cells -of_objects $clock_pin]]
  set pin $clock_pin
  while { 1 } {
    set net [get_nets -of_objects $pin]
    set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
    if { [llength $driver] == 0 } {
      if { [get_full_name [get_ports -quiet -of_objects $net]] != "clk" } {
        error "the clock of $register is not driven"
      }
      set source port
      break
    }
    set cell [get_cells -of_objects $driver]
    set cell_name [get_full_name $cell]
    if { $cell_name == $gate } {
      set source gate
      break
    }
    if { ![get_property [get_property $cell liberty_cell] is_buffer] } {
      error "the clock of $register comes from $cell_name, neither buffer nor gate"
    }
    if { [lsearch -exact $buffers $cell_name] < 0 } {
      lappend buffers $cell_name
    }
    set pin [get_pins -of_objects $cell -filter "direction == input"]
  }
  set on_free_clock [regexp {^(reset_sync|enable_q|recalibrate_q)} $register]
  if { $source == "gate" && !$on_free_clock } {
    incr gated
  } elseif { $source == "port" && $on_free_clock } {
    incr free
  } else {
    error "register $register is clocked from the $source"
  }
}
puts "tree $gated $free [llength $buffers] [join $buffers ,]"

# Time the gate's enable at every corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set path [find_timing_paths -to [get_pins $gate/GATE] -path_delay $delay -corner $corner]
    if { [llength $path] == 0 } {
      error "no $check check on $gate/GATE at the $corner corner"
    }
    puts "gate_$check $corner [get_property $path slack]"
  }
}

# Take the worst slack of each corner
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set worst {}
    foreach path [find_timing_paths -path_delay $delay -corner $corner] {
      set slack [get_property $path slack]
      if { $worst == {} || $slack < $worst } {
        set worst $slack
      }
    }
    if { $worst == {} } {
      error "no $check path at the $corner corner"
    }
    puts "slack_$check $corner $worst"
  }
}

# Log the gate's enable paths and the clock latency
report_checks -to [get_pins $gate/GATE] -path_delay min_max -fields {slew cap} -digits 3
report_clock_latency
