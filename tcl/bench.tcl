# Deck writing and decision trials for the benches

package require Tcl 8.6
package require cotlatch::ngspice
package require cotlatch::measure

namespace eval ::cotlatch::bench {
    namespace export deck trial tran threshold sequence logic code_parameters last_point tone_arguments
    namespace ensemble create
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Transient step and largest step of the command benches, as in bench/function.sp
    variable step {10p 20p}
}

# Return a tran command to stop, with the benches' step settings
proc ::cotlatch::bench::tran {stop} {
    variable step
    lassign $step print largest
    return "tran $print $stop 0 $largest"
}

# Write a deck around the macro
#
# The sign-off header and netlist come first, so that every device draws its
# mismatch in the same order in each deck written for one sample.
proc ::cotlatch::bench::deck {path title parameters body} {
    variable root
    set channel [open $path w]
    puts $channel "* $title"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    foreach {name value} $parameters {
        puts $channel ".param $name=$value"
    }
    puts $channel [string map [list \$ROOT $root] $body]
    puts $channel ".end"
    close $channel
}

# Decide one static input
#
# The input is held for two sampling edges and the output is read just before
# a third, so the decision read has had one edge of the same input before it.
# Holding it for four edges gave the same thresholds to 10 uV.
proc ::cotlatch::bench::trial {session settings offset} {
    set period [dict get $settings period]
    set edge [dict get $settings edge]
    set vdd [dict get $settings vdd]
    set commands [list "alterparam offset=$offset"]
    foreach {name value} [dict get $settings parameters] {
        lappend commands "alterparam $name=$value"
    }
    set stop [expr {$edge + 2 * $period}]
    set read [expr {$edge + 1.9 * $period}]
    lappend commands reset [tran $stop] "meas tran level find v(out) at=$read"
    cotlatch::ngspice command $session [join $commands \n]
    set level [cotlatch::ngspice value $session level]
    return [expr {$level > $vdd / 2 ? 1 : 0}]
}

# Bisect the threshold at the held code, starting within 2 mV of zero
#
# Settings are those of trial, with the deck's code parameters under code and
# its fixture lines under fixture.
proc ::cotlatch::bench::threshold {folder settings resolution} {
    set parameters [list period [dict get $settings period] edge [dict get $settings edge] \
            offset 0 {*}[dict get $settings code]]
    deck $folder/trial.sp "cotlatch decision trial" $parameters \
            "[dict get $settings fixture]\nvpattern pattern 0 dc 0"
    set session [cotlatch::ngspice open $folder/trial.sp $folder/trial.log]
    set threshold [cotlatch::measure search [list cotlatch::bench trial $session $settings] \
            0 2e-3 $resolution]
    cotlatch::ngspice close $session
    return $threshold
}

# Decide a sequence of inputs, one a sampling edge, and record clock and output
#
# Each input changes the advance before its edge, on a 50 ps ramp. The
# settings' parameters are altered before the run, as in trial. The record's
# columns are time, clock (clkp - clkn) and v(out), then any further vectors
# named in extra, each given as a name and an ngspice expression.
proc ::cotlatch::bench::sequence {folder settings inputs advance {extra {}}} {
    set period [dict get $settings period]
    set edge [dict get $settings edge]
    set points [list 0 [lindex $inputs 0]]
    for {set index 1} {$index < [llength $inputs]} {incr index} {
        set change [expr {$edge + $index * $period - $advance}]
        lappend points $change [lindex $inputs $index-1] [expr {$change + 50e-12}] [lindex $inputs $index]
    }
    set parameters [list period $period edge $edge offset 0 {*}[dict get $settings code]]
    deck $folder/pattern.sp "cotlatch decision pattern" $parameters \
            "[dict get $settings fixture]\nvpattern pattern 0 pwl([join $points { }])"

    set stop [expr {$edge + [llength $inputs] * $period}]
    set commands {}
    foreach {name value} [dict get $settings parameters] {
        lappend commands "alterparam $name=$value"
    }
    if {[llength $commands] > 0} {
        lappend commands reset
    }
    lappend commands [tran $stop] "let clock = v(clkp) - v(clkn)"
    set columns {time clock v(out)}
    set vectors {clock v(out)}
    foreach {name expression} $extra {
        lappend commands "let $name = $expression"
        lappend columns $name
        lappend vectors $name
    }
    lappend commands "set wr_singlescale" "set wr_vecnames" "wrdata $folder/pattern.txt $vectors"
    set session [cotlatch::ngspice open $folder/pattern.sp $folder/pattern.log]
    cotlatch::ngspice command $session [join $commands \n]
    cotlatch::ngspice close $session
    return [cotlatch::measure read_wrdata $folder/pattern.txt $columns]
}

# Link the compiled logic into a run folder and return its co-simulation subcircuit
#
# ngspice lowers the case of the path in sim_args, so the logic is given by a
# lower-case name in the folder, and the deck must run from there.
proc ::cotlatch::bench::logic {folder} {
    variable root
    set compiled [file join $root build rtl cotlatch_calibration.vvp]
    if {![file exists $compiled]} {
        error "no compiled logic at $compiled: run make rtl"
    }
    set link [file join $folder calibration.vvp]
    file delete $link
    file link -symbolic $link $compiled
    set channel [open [file join $root bench logic cosim.sp]]
    set cosim [string map [list {$ROOT/build/rtl/cotlatch_calibration.vvp} ./calibration.vvp] [read $channel]]
    close $channel
    return $cosim
}

# Return the deck parameters bit0 to bit5 and short that hold a code
proc ::cotlatch::bench::code_parameters {code short} {
    set parameters {}
    foreach bit {0 1 2 3 4 5} {
        lappend parameters bit$bit [expr {($code >> $bit) & 1}]
    }
    return [list {*}$parameters short $short]
}

# Read the arguments ?tone? ?FREQUENCY? of a calibration bench
#
# Returns whether the tone is on and its frequency in hertz, 20 MHz unless given.
proc ::cotlatch::bench::tone_arguments {script arguments} {
    set tone [expr {[lindex $arguments 0] eq "tone"}]
    if {[llength $arguments] > 2 || ([llength $arguments] > 0 && !$tone)} {
        error "usage: $script ?tone? ?FREQUENCY?"
    }
    set tone_hz 20e6
    if {[llength $arguments] == 2} {
        set tone_hz [lindex $arguments 1]
        if {![string is double -strict $tone_hz] || $tone_hz <= 0} {
            error "tone frequency \"$tone_hz\" is not a positive number of hertz"
        }
    }
    return [list $tone $tone_hz]
}

# Return the time and the level of done at the last point of a stopped transient
proc ::cotlatch::bench::last_point {session} {
    cotlatch::ngspice command $session "let end_time = time\[length(time) - 1\]
        let end_done = v(done)\[length(time) - 1\]"
    return [list [cotlatch::ngspice value $session end_time] \
            [cotlatch::ngspice value $session end_done]]
}

package provide cotlatch::bench 1.0
