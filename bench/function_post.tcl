# Function bench figures
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require cotlatch::measure

set vdd $env(SIGNOFF_VDD)
set start 198e-9
set signs {1 -1 -1 1 1 -1 1 -1 -1 -1 1 1}

# Expect the -2.5 mV test on the first edge after done, then each 50 mV input
# and the 2.5 mV test of the other sign
set bits {0}
foreach sign $signs {
    lappend bits [expr {$sign < 0}] [expr {$sign > 0}]
}

# Keep the record from just before the first test edge
set record [cotlatch::measure read_wrdata [file join $env(SIGNOFF_DIR) decisions.txt] {time clock v(out)}]
set first [lsearch -sorted -real -bisect [dict get $record time] $start]
if {$first < 0 || $first >= [llength [dict get $record time]] - 1} {
    error "the record ends before the decisions start at $start s"
}
foreach name {time clock v(out)} {
    dict set record $name [lrange [dict get $record $name] $first end]
}
puts "judging [llength $bits] decisions from [format %g $start] s"

# Judge every decision against 1 ns
set result [cotlatch::measure decisions [dict get $record time] [dict get $record clock] \
        [dict get $record v(out)] $bits $vdd 1e-9]
puts "valid times in ns: [dict get $result times]"
puts "errors = [dict get $result errors]"
puts [format "valid_ns = %.4f" [dict get $result valid_ns]]
