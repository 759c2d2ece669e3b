# Aperture delay helper tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv
fconfigure stdout -buffering line

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require cotlatch::measure
package require cotlatch::ngspice

set cases [file join $here cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Clock crossings

# Sample a triangle of 2 ns period, rising through zero at 0.5 ns + k * 2 ns
proc triangle {count} {
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set t [expr {$i * 7e-12}]
        set phase [expr {fmod($t, 2e-9)}]
        lappend times $t
        lappend values [expr {$phase < 1.5e-9 ? ($phase - 0.5e-9) : (2.5e-9 - $phase)}]
    }
    return [list $times $values]
}

test crossings-1.1 {rising crossings of a triangle, falling ones left out} -body {
    lassign [triangle 1000] times values
    set found [cotlatch::measure crossings $times $values]
    list [llength $found] [near [lindex $found 0] 0.5e-9 1e-15] \
            [near [lindex $found 1] 2.5e-9 1e-15] [near [lindex $found 2] 4.5e-9 1e-15]
} -result {4 1 1 1}

test crossings-1.2 {a record that never rises through zero has none} -body {
    cotlatch::measure crossings {0 1e-9 2e-9} {0.3 -0.1 -0.3}
} -result {}

test crossings-2.1 {unequal record lengths fail} -body {
    cotlatch::measure crossings {0 1e-9 2e-9} {-0.3 0.3}
} -returnCodes error -match glob -result {*unequal*}

test crossings-2.2 {non-numeric sample fails} -body {
    cotlatch::measure crossings {0 1e-9 2e-9} {-0.3 nan 0.3}
} -returnCodes error -match glob -result {*sample 1 is not a number*}

test crossings-2.3 {times not increasing fail} -body {
    cotlatch::measure crossings {0 2e-9 1e-9} {-0.3 0.3 0.2}
} -returnCodes error -match glob -result {*does not increase*}

test crossings-2.4 {empty record fails} -body {
    cotlatch::measure crossings {} {}
} -returnCodes error -result {empty record}

# Flip bisection on ideal samplers

# Decide a rising ramp crossing at the given time with a sampler at instant
proc sampler {instant crossing} {
    incr ::trials
    expr {$crossing < $instant ? 1 : 0}
}

test aperture-1.1 {sampler 123.4 ps before the clock found within 0.3 ps in 13 trials} -body {
    set ::trials 0
    set delay [cotlatch::measure aperture {sampler 2.8766e-9} 3e-9 -0.3e-9 0.9e-9 1e-12]
    list [near $delay 123.4e-12 0.3e-12] $::trials
} -result {1 13}

test aperture-1.2 {sampler after the clock gives a negative delay} -body {
    set delay [cotlatch::measure aperture {sampler 3.05e-9} 3e-9 -0.3e-9 0.9e-9 1e-12]
    near $delay -50e-12 0.3e-12
} -result 1

# Decide a ramp from -span through one pole, sampled at the clock crossing
#
# The pole's output is solved in closed form, and the decision is that of
# the ramp after its crossing when the output has the ramp's final sign.
proc pole_trial {tau slope span clock crossing} {
    set start [expr {$crossing - $span / abs($slope)}]
    set elapsed [expr {$clock - $start}]
    set output [expr {-$span}]
    if {$elapsed > 0} {
        set output [expr {-$span + abs($slope) * ($elapsed - $tau * (1 - exp(-$elapsed / $tau)))}]
    }
    expr {$output > 0 ? 1 : 0}
}

test aperture-1.3 {one pole of 200 ps gives 200 ps within 1 ps at two slopes} -body {
    set slow [cotlatch::measure aperture {pole_trial 200e-12 25e6 0.2 3e-9} \
            3e-9 -0.3e-9 0.9e-9 1e-12]
    set fast [cotlatch::measure aperture {pole_trial 200e-12 100e6 0.2 3e-9} \
            3e-9 -0.3e-9 0.9e-9 1e-12]
    list [near $slow 200e-12 1e-12] [near $fast 200e-12 1e-12]
} -result {1 1}

test aperture-2.1 {flip before the bracket fails at the shortest lead} -body {
    cotlatch::measure aperture {sampler 4e-9} 3e-9 -0.3e-9 0.9e-9 1e-12
} -returnCodes error -match glob -result {*lead of -3e-10 s*expected before}

test aperture-2.2 {flip beyond the bracket fails at the longest lead} -body {
    cotlatch::measure aperture {sampler 1e-9} 3e-9 -0.3e-9 0.9e-9 1e-12
} -returnCodes error -match glob -result {*lead of 9e-10 s*expected after}

test aperture-2.3 {resolution out of reach in the trial limit fails before any trial} -body {
    set ::trials 0
    set caught [catch {
        cotlatch::measure aperture {sampler 2.9e-9} 3e-9 -0.3e-9 0.9e-9 1e-12 12
    } message]
    list $caught $::trials [string match *13*12* $message]
} -result {1 0 1}

test aperture-2.4 {garbage from the trial fails} -body {
    cotlatch::measure aperture {apply {{crossing} {return maybe}}} 3e-9 -0.3e-9 0.9e-9 1e-12
} -returnCodes error -match glob -result {*returned "maybe"*}

test aperture-2.5 {reversed bracket fails} -body {
    cotlatch::measure aperture {sampler 2.9e-9} 3e-9 0.9e-9 -0.3e-9 1e-12
} -returnCodes error -match glob -result {*not below*}

test aperture-2.6 {zero resolution fails} -body {
    cotlatch::measure aperture {sampler 2.9e-9} 3e-9 -0.3e-9 0.9e-9 0
} -returnCodes error -match glob -result {*not positive*}

# Known answers from ngspice
#
# The deck's poles are sampled by an ideal comparator at the clock crossing,
# which is read from the simulated clock. A ramp through poles in series
# arrives late by the sum of their time constants, so the delay must be
# 150 ps for one pole and 180 ps for two, within 1 ps.

proc simulate {session} {
    cotlatch::ngspice command $session "reset\ntran 1p 3.5n 0 2p"
}

# Return the first rising clock crossing of the last run
proc clock_crossing {session} {
    set path [makeFile {} aperture_clock.txt]
    cotlatch::ngspice command $session "let clock = v(clkp) - v(clkn)
        set wr_singlescale\nset wr_vecnames\nwrdata $path clock"
    set record [cotlatch::measure read_wrdata $path {time clock}]
    lindex [cotlatch::measure crossings [dict get $record time] [dict get $record clock]] 0
}

# Decide the ramp of a slope at one node, sampled at the clock crossing
proc rc_trial {session node slope clock crossing} {
    cotlatch::ngspice command $session "alterparam slope=$slope\nalterparam crossing=$crossing"
    simulate $session
    cotlatch::ngspice command $session "meas tran sample find v($node) at=$clock"
    set sample [cotlatch::ngspice value $session sample]
    expr {($sample > 0) == ($slope > 0)}
}

proc rc_delays {node} {
    set session [cotlatch::ngspice open [file join $::cases aperture_rc.cir] \
            [makeFile {} aperture_$node.log]]
    simulate $session
    set clock [clock_crossing $session]
    set delays {}
    foreach slope {50e6 -50e6 200e6} {
        lappend delays [cotlatch::measure aperture [list rc_trial $session $node $slope $clock] \
                $clock -0.3e-9 0.9e-9 1e-12]
    }
    cotlatch::ngspice close $session
    return $delays
}

test aperture-3.1 {clock crossing read from the simulated clock at 3 ns} -body {
    set session [cotlatch::ngspice open [file join $cases aperture_rc.cir] \
            [makeFile {} aperture_clock.log]]
    simulate $session
    near [clock_crossing $session] 3e-9 0.1e-12
} -cleanup {
    cotlatch::ngspice close $session
} -result 1

test aperture-3.2 {one pole of 150 ps, rising, falling and steep ramps} -body {
    lmap delay [rc_delays one] {near $delay 150e-12 1e-12}
} -result {1 1 1}

test aperture-3.3 {two poles of 100 ps and 80 ps in series give 180 ps} -body {
    lmap delay [rc_delays two] {near $delay 180e-12 1e-12}
} -result {1 1 1}

cleanupTests
