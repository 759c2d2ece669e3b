# Model corner file
#
# Usage: tclsh model/corners.tcl FOLDER, with FOLDER the output of a sign-off
# run or a signoff sim of the model bench, which holds spec/model/CORNER/figures.txt.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require cotlatch::model

if {[llength $argv] != 1} {
    error "usage: corners.tcl FOLDER"
}
set folder [lindex $argv 0]
set root [file normalize [file join [file dirname [info script]] ..]]

# Read each corner's fit
set corners [dict create]
foreach corner {tt ss_cold ff_hot} {
    set path [file join $folder spec model $corner figures.txt]
    if {![file isfile $path]} {
        error "no model fit at $corner: $path is missing"
    }
    puts "reading $path"
    dict set corners $corner [cotlatch::model read_figures $path]
}

# Write the corner file beside the model
set output [file join $root model cotlatch_corners.svh]
cotlatch::model write_corners $output $corners model/corners.tcl "the model bench's fits in $folder"
puts "wrote $output"
