# Decision bench
#
# Usage: tclsh bench/decide.tcl RATE ?ADVANCE? ?tone?, with RATE in samples per
# second and ADVANCE the time in seconds by which each input change comes before
# its sampling edge (by default 0.9 of a period, a tenth of a period after the
# previous edge). With tone, both sources carry a common-mode tone of 100 mV
# peak at 241 MHz around 1.1 V, and the pattern runs once more without it.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require cotlatch::measure
package require cotlatch::ngspice
package require cotlatch::bench

set tone [expr {[lindex $argv end] eq "tone"}]
if {$tone} {
    set argv [lrange $argv 0 end-1]
}
set rate [lindex $argv 0]
if {![string is double -strict $rate] || $rate <= 0} {
    error "usage: decide.tcl RATE ?ADVANCE? ?tone?, with the sample rate in samples per second"
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set period [expr {1.0 / $rate}]
set advance [expr {0.9 * $period}]
if {[llength $argv] > 1} {
    set advance [lindex $argv 1]
    if {![string is double -strict $advance] || $advance <= 50e-12 || $advance >= $period} {
        error "advance \"$advance\" is not a time between 50 ps and one period"
    }
}
set edge 1e-9
set code {bit0 0 bit1 0 bit2 0 bit3 0 bit4 0 bit5 1 short 0}
set fixture ".include \$ROOT/bench/fixture/macro.sp\n.include \$ROOT/bench/fixture/code.sp"

# Bisect the threshold at code 100000 to 10 uV
puts "bisecting the threshold at [format %g $rate] samples per second"
set quiet {}
if {$tone} {
    set quiet {vcm 1.1}
}
set settings [dict create period $period edge $edge vdd $vdd parameters $quiet code $code fixture $fixture]
set threshold [cotlatch::bench threshold $folder $settings 1e-5]
puts [format "threshold_mv = %.4f" [expr {1000 * $threshold}]]

# Build the pattern: each test 1 mV from the threshold follows 50 mV of the other sign
set signs {1 -1 -1 1 1 -1 1 -1 -1 -1 1 1}
set inputs {}
set bits {}
foreach sign $signs {
    lappend inputs [expr {$threshold - 0.05 * $sign}] [expr {$threshold + 0.001 * $sign}]
    lappend bits [expr {$sign < 0}] [expr {$sign > 0}]
}

# Run the pattern, without the tone and then with it
if {$tone} {
    set differences {pins {v(inp) - v(inn)} sources {v(inp_source) - v(inn_source)}}
    puts "deciding [llength $bits] inputs without the tone"
    file mkdir $folder/quiet $folder/tone
    set record [cotlatch::bench sequence $folder/quiet $settings $inputs $advance $differences]
    set quiet_record [lmap pins [dict get $record pins] sources [dict get $record sources] {
        expr {$pins - $sources}
    }]
    set quiet_times [dict get $record time]
    dict set settings parameters [list {*}$quiet cm_peak 0.1]
    puts "deciding [llength $bits] inputs with the tone"
    set record [cotlatch::bench sequence $folder/tone $settings $inputs $advance $differences]
    set tone_record [lmap pins [dict get $record pins] sources [dict get $record sources] {
        expr {$pins - $sources}
    }]

    # Compare the pins over the 0.3 ns before each sampling edge, the input that the edge decides
    # on; between them the difference follows the bench's own 50 mV steps as the pins settle
    set windows {}
    for {set index 1} {$index <= [llength $inputs]} {incr index} {
        set sampling [expr {$edge + $index * $period}]
        lappend windows [expr {$sampling - 0.3e-9}] $sampling
    }
    set disturbance [cotlatch::measure difference [dict get $record time] $tone_record \
            $quiet_times $quiet_record $edge $windows]
} else {
    puts "deciding [llength $bits] inputs"
    set record [cotlatch::bench sequence $folder $settings $inputs $advance]
}

# Judge each decision against 1 ns, or the period where that is shorter
set limit [expr {min(1e-9, $period)}]
set result [cotlatch::measure decisions [dict get $record time] [dict get $record clock] \
        [dict get $record v(out)] $bits $vdd $limit]
puts "valid times in ns: [dict get $result times]"
puts "errors = [dict get $result errors]"
puts [format "valid_ns = %.4f" [dict get $result valid_ns]]
if {$tone} {
    puts [format "disturbance_mv = %.4f" [expr {1000 * $disturbance}]]
}
