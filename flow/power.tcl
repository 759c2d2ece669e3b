# Power of the routed logic from simulated switching

# Read the routed design
source [file join [file dirname [info script]] read_design.tcl]

foreach state $::env(STATES) {
  # Annotate the state's activity
  read_vcd -scope $::env(VCD_SCOPE) $::env(ACTIVITY_DIR)/$state.vcd
  with_output_to_variable annotation { report_activity_annotation }
  set annotated 0
  set pins 0
  foreach {- origin count} [regexp -all -inline -line {^\s*(\S+)\s+(\d+)\s*$} $annotation] {
    incr pins $count
    if { $origin == "vcd" } {
      incr annotated $count
    }
  }
  puts "annotated $state $annotated $pins"

  # Take the state's power at every corner
  foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts "power $state $corner [expr { [lindex [sta::design_power $scene] 3] * 1e3 }]"
    report_power -corner $corner

    # List the cells that draw the most
    set rows {}
    foreach inst [get_cells *] {
      set total [lindex [sta::instance_power $inst $scene] 3]
      lappend rows [list [get_full_name $inst] [get_property $inst ref_name] $total]
    }
    foreach row [lrange [lsort -real -decreasing -index 2 $rows] 0 5] {
      lassign $row name cell total
      puts "top $state $corner $name $cell [expr { $total * 1e3 }]"
    }
  }
}
