# Deck writing and decision trials for the benches

package require Tcl 8.6
package require cotlatch::ngspice

namespace eval ::cotlatch::bench {
    namespace export deck trial tran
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
    puts $channel ".include $root/spice/cotlatch_core.spice"
    puts $channel ".include $root/spice/cotlatch.spice"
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
package provide cotlatch::bench 1.0
