# Aperture delay bench
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require cotlatch::measure
package require cotlatch::ngspice
package require cotlatch::bench

set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set period 2e-9
set edge 1e-9
set code {bit0 0 bit1 0 bit2 0 bit3 0 bit4 0 bit5 1 short 0}
set fixture ".include \$ROOT/bench/fixture/macro.sp\n.include \$ROOT/bench/fixture/code.sp"

# Slopes in V/s, the ramp's clamp and the input before it in V
set slopes {10e6 25e6}
set steep_slope 200e6
set span 0.2
set before -0.05

# Write one deck for the static and the ramp trials
#
# The input sits at before until 0.1 period after the first edge, which
# decides 0, and blends into the ramp over 50 ps. The second edge is the one
# decided.
set parameters [list period $period edge $edge offset 0 before 0 slope 0 crossing 0 span $span \
        {*}$code]
cotlatch::bench deck $folder/aperture.sp "cotlatch aperture trial" $parameters "$fixture
vblend blend 0 pwl(0 0 {edge + 0.1*period} 0 {edge + 0.1*period + 50p} 1)
bpattern pattern 0 v = (1 - v(blend))*{before} + v(blend)
+ *max(-{span}, min({span}, {slope}*(time - {crossing})))
.save v(out) v(clkp) v(clkn)"
set session [cotlatch::ngspice open $folder/aperture.sp $folder/aperture.log]

# Return the decision at the second edge for the given input and deck parameters
proc decide {session input parameters} {
    global edge period vdd
    incr ::trials
    set settings [dict create period $period edge $edge vdd $vdd parameters $parameters]
    return [cotlatch::bench trial $session $settings $input]
}

proc static_trial {session input} {
    decide $session $input {before 0 slope 0}
}

# Return 1 when the decision is that of the ramp after its crossing
proc ramp_trial {session threshold slope crossing} {
    global before
    set bit [decide $session $threshold [list before $before slope $slope crossing $crossing]]
    return [expr {$bit == ($slope > 0)}]
}

# Bisect the threshold at code 100000 to 10 uV
puts "bisecting the threshold at code 100000"
set trials 0
set threshold [cotlatch::measure search [list static_trial $session] 0 2e-3 1e-5]
puts "threshold found in $trials trials"
puts [format "threshold_mv = %.4f" [expr {1000 * $threshold}]]

# Find the second rising clock crossing at the pins in the last trial
cotlatch::ngspice command $session "let clock = v(clkp) - v(clkn)
    set wr_singlescale\nset wr_vecnames\nwrdata $folder/clock.txt clock"
set record [cotlatch::measure read_wrdata $folder/clock.txt {time clock}]
set edges [cotlatch::measure crossings [dict get $record time] [dict get $record clock]]
if {[llength $edges] != 2} {
    error "expected two rising clock crossings, found [llength $edges]"
}
set clock [lindex $edges 1]
puts [format "clock_crossing_ns = %.4f" [expr {1e9 * $clock}]]

# Return the mean delay of a rising and a falling ramp of the given slope
#
# The time at which the ramp crosses the threshold is bisected for the flip of
# the decision. Once its start has died away, a ramp through a chain of poles
# arrives late by the sum of their time constants at any slope, which is the
# delay that a slowly moving input sees. A step would flip at the chain's
# half-way point instead (tau ln 2 for one pole), so it is not used.
#
# Both ramps follow a decision of 0, so the memory of that decision and any
# error of the static threshold move their flips by the same offset over the
# slope, in opposite directions, and cancel in the mean.
proc ramp_delay {session threshold clock slope} {
    set name [format "%g mV/ns" [expr {$slope / 1e6}]]
    set pair {}
    foreach direction {1 -1} {
        set ::trials 0
        set ramp [expr {$direction * $slope}]
        if {[catch {cotlatch::measure aperture [list ramp_trial $session $threshold $ramp] \
                $clock -0.3e-9 0.9e-9 1e-12 14} delay]} {
            error "ramp of $name: $delay"
        }
        puts [format "%s %s: %.2f ps in %d trials" $name \
                [expr {$direction > 0 ? "rising" : "falling"}] [expr {1e12 * $delay}] $::trials]
        lappend pair $delay
    }
    lassign $pair rising falling
    puts [format "%s: rising minus falling %.2f ps" $name [expr {1e12 * ($rising - $falling)}]]
    return [expr {($rising + $falling) / 2}]
}

# Bisect the flips at two slow slopes
set delays {}
foreach slope $slopes {
    lappend delays [ramp_delay $session $threshold $clock $slope]
}

# Bisect the flips at a steep slope
#
# A steep ramp flips earlier than a slow one. Its delay is printed for
# comparison and left out of the aperture delay, which holds for inputs slow
# enough that the two slow slopes agree.
set steep [ramp_delay $session $threshold $clock $steep_slope]
cotlatch::ngspice close $session

# Compare the slow slopes
#
# Each flip is known to within 0.3 ps, so the two means must agree within 2 ps.
foreach slope [list {*}$slopes $steep_slope] delay [list {*}$delays $steep] {
    puts [format "aperture_%g_ps = %.2f" [expr {$slope / 1e6}] [expr {1e12 * $delay}]]
}
lassign $delays slow fast
set difference [expr {1e12 * ($fast - $slow)}]
puts [format "slope_difference_ps = %.2f" $difference]
if {abs($difference) > 2.0} {
    error "the aperture delay depends on the slope by $difference ps, more than 2 ps"
}
puts [format "aperture_ps = %.2f" [expr {1e12 * ($slow + $fast) / 2}]]
