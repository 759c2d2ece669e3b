# Trim bench figures
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require cotlatch::measure

# Collect the null of every code
set log [file join $env(SIGNOFF_DIR) run.log]
set channel [open $log]
set thresholds [dict create]
set steps 0
while {[gets $channel line] >= 0} {
    if {[regexp {^trim_code (\S+) (\S+) (\d+)\s*$} $line -> code volts count]} {
        if {[dict exists $thresholds $code]} {
            error "code $code was nulled twice in $log"
        }
        dict set thresholds $code [expr {1000.0 * $volts}]
        incr steps $count
    } elseif {[regexp {^trim_unbracketed (\S+) (\S+) (\S+)} $line -> code volts master]} {
        puts "code $code left unbracketed at $volts V with $master V on the master"
    }
}
close $channel

# Order them by code
set millivolts {}
for {set code 0} {$code < 64} {incr code} {
    if {![dict exists $thresholds $code]} {
        error "code $code has no null in $log"
    }
    lappend millivolts [dict get $thresholds $code]
}
puts "read 64 thresholds from $log after $steps search steps"

# Print the trim figures
set figures [cotlatch::measure trim $millivolts]
foreach name {span_negative_mv span_positive_mv monotonic step_max_mv offset_before_mv} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
