# Measurement helper tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv
fconfigure stdout -buffering line

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require cotlatch::measure

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Bisection

proc threshold_trial {threshold input} {
    incr ::trials
    expr {$input > $threshold ? 1 : 0}
}

test bisect-1.1 {threshold of 3.217 mV found within 10 uV in 14 trials} -body {
    set ::trials 0
    set found [cotlatch::measure bisect {threshold_trial 3.217e-3} -0.02 0.02 10e-6]
    list [near $found 3.217e-3 10e-6] $::trials
} -result {1 14}

test bisect-1.2 {negative threshold found on the correct side} -body {
    set ::trials 0
    set found [cotlatch::measure bisect {threshold_trial -3.217e-3} -0.02 0.02 10e-6]
    list [near $found -3.217e-3 10e-6] $::trials
} -result {1 14}

test bisect-1.3 {coarse resolution takes fewer trials} -body {
    set ::trials 0
    set found [cotlatch::measure bisect {threshold_trial 3.217e-3} -0.02 0.02 1e-3]
    list [near $found 3.217e-3 1e-3] $::trials
} -result {1 8}

test bisect-1.4 {ensemble and namespace forms agree} -body {
    set ::trials 0
    expr {[cotlatch::measure::bisect {threshold_trial 3.217e-3} -0.02 0.02 10e-6]
          == [cotlatch::measure bisect {threshold_trial 3.217e-3} -0.02 0.02 10e-6]}
} -result 1

test bisect-2.1 {resolution out of reach in the trial limit fails before any trial} -body {
    set ::trials 0
    list [catch {cotlatch::measure bisect {threshold_trial 3.217e-3} -0.02 0.02 10e-6 13} message] \
            $::trials [string match *14*13* $message]
} -result {1 0 1}

test bisect-2.2 {trial answering 1 at both ends fails at the low end} -body {
    cotlatch::measure bisect {threshold_trial -1} -0.02 0.02 10e-6
} -returnCodes error -match glob -result {*low end*}

test bisect-2.3 {trial answering 0 at both ends fails at the high end} -body {
    cotlatch::measure bisect {threshold_trial 1} -0.02 0.02 10e-6
} -returnCodes error -match glob -result {*high end*}

test bisect-2.4 {inverted trial fails} -body {
    cotlatch::measure bisect {apply {{input} {expr {$input < 3.217e-3}}}} -0.02 0.02 10e-6
} -returnCodes error -match glob -result {*low end*}

test bisect-2.5 {garbage from the trial fails} -body {
    cotlatch::measure bisect {apply {{input} {return yes}}} -0.02 0.02 10e-6
} -returnCodes error -match glob -result {*returned "yes"*}

test bisect-2.6 {fractional answer from the trial fails} -body {
    cotlatch::measure bisect {apply {{input} {return 0.5}}} -0.02 0.02 10e-6
} -returnCodes error -match glob -result {*returned "0.5"*}

test bisect-2.7 {trial failing mid-way propagates} -body {
    cotlatch::measure bisect {apply {{input} {
        if {$input == 0.0} {error "simulation aborted"}
        expr {$input > 0.003}
    }}} -0.02 0.02 10e-6
} -returnCodes error -result {simulation aborted}

test bisect-2.8 {empty bracket fails} -body {
    cotlatch::measure bisect {threshold_trial 0} 0.02 0.02 10e-6
} -returnCodes error -match glob -result {*not below*}

test bisect-2.9 {reversed bracket fails} -body {
    cotlatch::measure bisect {threshold_trial 0} 0.02 -0.02 10e-6
} -returnCodes error -match glob -result {*not below*}

test bisect-2.10 {zero resolution fails} -body {
    cotlatch::measure bisect {threshold_trial 0} -0.02 0.02 0
} -returnCodes error -match glob -result {*not positive*}

test bisect-2.11 {negative resolution fails} -body {
    cotlatch::measure bisect {threshold_trial 0} -0.02 0.02 -1e-5
} -returnCodes error -match glob -result {*not positive*}

test bisect-2.12 {non-numeric end fails} -body {
    cotlatch::measure bisect {threshold_trial 0} low 0.02 1e-5
} -returnCodes error -match glob -result {*not a number*}

# Bisection from a guess

test search-1.1 {threshold inside the first bracket found within 10 uV in 11 trials} -body {
    set ::trials 0
    set found [cotlatch::measure search {threshold_trial 0.713e-3} 0 2e-3 10e-6]
    list [near $found 0.713e-3 10e-6] $::trials
} -result {1 11}

test search-1.2 {threshold above the bracket widens upward} -body {
    set ::trials 0
    set found [cotlatch::measure search {threshold_trial 7.31e-3} 0 2e-3 10e-6]
    list [near $found 7.31e-3 10e-6] [expr {$::trials <= 14}]
} -result {1 1}

test search-1.3 {threshold below the bracket widens downward} -body {
    set ::trials 0
    set found [cotlatch::measure search {threshold_trial -7.31e-3} 0 2e-3 10e-6]
    list [near $found -7.31e-3 10e-6] [expr {$::trials <= 14}]
} -result {1 1}

test search-1.4 {guess away from zero agrees with a wide bisection} -body {
    set ::trials 0
    set near_guess [cotlatch::measure search {threshold_trial -12.377e-3} -11e-3 2e-3 10e-6]
    set wide [cotlatch::measure bisect {threshold_trial -12.377e-3} -0.02 0.02 10e-6]
    list [near $near_guess -12.377e-3 10e-6] [near $wide -12.377e-3 10e-6]
} -result {1 1}

test search-2.1 {trial that always answers 1 fails at the trial limit} -body {
    cotlatch::measure search {apply {{input} {return 1}}} 0 2e-3 10e-6 16
} -returnCodes error -match glob -result {*no trial decided 0*16 trials*}

test search-2.2 {trial that always answers 0 fails at the trial limit} -body {
    cotlatch::measure search {apply {{input} {return 0}}} 0 2e-3 10e-6 16
} -returnCodes error -match glob -result {*no trial decided 1*16 trials*}

test search-2.3 {resolution out of reach in the trial limit fails} -body {
    cotlatch::measure search {threshold_trial 0.713e-3} 0 2e-3 10e-6 10
} -returnCodes error -match glob -result {*still*wide after 10 trials*}

test search-2.4 {garbage from the trial fails} -body {
    cotlatch::measure search {apply {{input} {return yes}}} 0 2e-3 10e-6
} -returnCodes error -match glob -result {*returned "yes"*}

test search-2.5 {zero half width fails} -body {
    cotlatch::measure search {threshold_trial 0} 0 0 10e-6
} -returnCodes error -match glob -result {*half width*not positive*}

test search-2.6 {non-numeric centre fails} -body {
    cotlatch::measure search {threshold_trial 0} centre 2e-3 10e-6
} -returnCodes error -match glob -result {*centre is not a number*}

# Decisions

# Sample a piecewise-linear waveform given as time and value pairs
proc pwl {corners times} {
    set values {}
    set index 0
    set count [expr {[llength $corners] / 2}]
    foreach t $times {
        while {$index < $count - 2 && [lindex $corners [expr {2 * $index + 2}]] <= $t} {
            incr index
        }
        lassign [lrange $corners [expr {2 * $index}] [expr {2 * $index + 3}]] t0 v0 t1 v1
        if {$t <= $t0} {
            lappend values $v0
        } elseif {$t >= $t1} {
            lappend values $v1
        } else {
            lappend values [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return $values
}

# Sample times every 10 ps up to 12.5 ns
proc record_times {} {
    set times {}
    for {set i 0} {$i <= 1250} {incr i} {
        lappend times [expr {$i * 1e-11}]
    }
    return $times
}

# Clock with rising zero crossings at 0.505 ns + k * 2 ns, falling 1 ns later
proc clock_corners {} {
    set corners {0 -0.3}
    for {set k 0} {$k < 7} {incr k} {
        set edge [expr {0.505e-9 + $k * 2e-9}]
        lappend corners [expr {$edge - 10e-12}] -0.3 [expr {$edge + 10e-12}] 0.3
        lappend corners [expr {$edge + 0.99e-9}] 0.3 [expr {$edge + 1.01e-9}] -0.3
    }
    return $corners
}

# Output that changes with each new bit and crosses 90 % of its swing a
# given delay after the edge, on a 100 ps ramp
proc out_corners {bits delays vdd} {
    set level 0
    set corners [list 0 0.0]
    set k 0
    foreach bit $bits delay $delays {
        if {$bit != $level} {
            set edge [expr {0.505e-9 + $k * 2e-9}]
            set begin [expr {$edge + $delay - 90e-12}]
            lappend corners $begin [expr {$level * $vdd}] \
                    [expr {$begin + 100e-12}] [expr {$bit * $vdd}]
            set level $bit
        }
        incr k
    }
    lappend corners 1e-6 [expr {$level * $vdd}]
    return $corners
}

proc invert {values} {
    lmap value $values {expr {-$value}}
}

proc times_near {times expected} {
    if {[llength $times] != [llength $expected]} {
        return 0
    }
    foreach t $times e $expected {
        if {![near $t $e 1e-6]} {
            return 0
        }
    }
    return 1
}

set times [record_times]
set clock [pwl [clock_corners] $times]
set bits {1 0 0 1 1 0}
set out [pwl [out_corners $bits {0.3e-9 0.5e-9 0 0.2e-9 0 0.4e-9} 1.8] $times]

test decisions-1.1 {known valid times, latest in the middle} -body {
    set result [cotlatch::measure decisions $times $clock $out $bits 1.8]
    list [dict get $result errors] [dict get $result edges] \
            [near [dict get $result valid_ns] 0.5 1e-6] \
            [times_near [dict get $result times] {0.3 0.5 0 0.2 0 0.4}]
} -result {0 6 1 1}

test decisions-1.2 {latest valid time picked when it is the last edge} -body {
    set late [pwl [out_corners $bits {0.3e-9 0.2e-9 0 0.1e-9 0 0.7e-9} 1.8] $times]
    set result [cotlatch::measure decisions $times $clock $late $bits 1.8]
    list [dict get $result errors] [near [dict get $result valid_ns] 0.7 1e-6]
} -result {0 1}

test decisions-1.3 {latest valid time picked when it is the first edge} -body {
    set early [pwl [out_corners $bits {0.7e-9 0.2e-9 0 0.1e-9 0 0.3e-9} 1.8] $times]
    set result [cotlatch::measure decisions $times $clock $early $bits 1.8]
    list [dict get $result errors] [near [dict get $result valid_ns] 0.7 1e-6]
} -result {0 1}

test decisions-1.4 {output late by 1.5 ns fails the default 1 ns limit} -body {
    set slow [pwl [out_corners $bits {0.3e-9 1.5e-9 0 0.2e-9 0 0.4e-9} 1.8] $times]
    set result [cotlatch::measure decisions $times $clock $slow $bits 1.8]
    list [dict get $result errors] [near [dict get $result valid_ns] 1.5 1e-6]
} -result {1 1}

test decisions-1.5 {the same output passes a 2 ns limit} -body {
    set slow [pwl [out_corners $bits {0.3e-9 1.5e-9 0 0.2e-9 0 0.4e-9} 1.8] $times]
    set result [cotlatch::measure decisions $times $clock $slow $bits 1.8 2e-9]
    list [dict get $result errors] [near [dict get $result valid_ns] 1.5 1e-6]
} -result {0 1}

test decisions-1.6 {a 0.5 ns output fails a 0.45 ns limit} -body {
    dict get [cotlatch::measure decisions $times $clock $out $bits 1.8 0.45e-9] errors
} -result 1

test decisions-1.7 {inverted clock samples on the other edges} -body {
    set result [cotlatch::measure decisions $times [invert $clock] $out $bits 1.8]
    list [dict get $result errors] [dict get $result edges]
} -result {3 6}

test decisions-1.8 {inverted expected bits are all errors} -body {
    set result [cotlatch::measure decisions $times $clock $out {0 1 1 0 0 1} 1.8]
    list [dict get $result errors] [near [dict get $result valid_ns] 2.0 1e-6]
} -result {6 1}

test decisions-1.9 {never valid counts the window length} -body {
    set result [cotlatch::measure decisions $times $clock $out {1 0 1 1 1 0} 1.8]
    list [dict get $result errors] [times_near [dict get $result times] {0.3 0.5 2.0 0.2 0 0.4}]
} -result {1 1}

test decisions-1.10 {final entry into the band counts after a dip} -body {
    set corners [list 0 0.0 0.715e-9 0.0 0.815e-9 1.8 1.2e-9 1.8 1.25e-9 1.0 \
            1.3e-9 1.0 1.4e-9 1.8 1e-6 1.8]
    set dipped [pwl $corners $times]
    set result [cotlatch::measure decisions $times $clock $dipped {1} 1.8]
    list [dict get $result errors] [near [dict get $result valid_ns] 0.8725 1e-6]
} -result {0 1}

test decisions-1.11 {last window runs to the end of the record} -body {
    set corners [list 0 0.0 0.715e-9 0.0 0.815e-9 1.8 12.3e-9 1.8 12.4e-9 0.0 1e-6 0.0]
    set dropped [pwl $corners $times]
    set result [cotlatch::measure decisions $times $clock $dropped {1 1 1 1 1 1} 1.8]
    list [dict get $result errors] [times_near [lrange [dict get $result times] 0 4] {0.3 0 0 0 0}]
} -result {1 1}

test decisions-1.12 {edges beyond the expected bits are ignored} -body {
    set result [cotlatch::measure decisions $times $clock $out {1 0 0} 1.8]
    list [dict get $result errors] [dict get $result edges] [llength [dict get $result times]] \
            [near [dict get $result valid_ns] 0.5 1e-6]
} -result {0 6 3 1}

test decisions-1.13 {band is relative to vdd} -body {
    dict get [cotlatch::measure decisions $times $clock $out $bits 2.1] errors
} -result 3

test decisions-2.1 {fewer edges than expected bits fails} -body {
    cotlatch::measure decisions $times $clock $out {1 0 0 1 1 0 1} 1.8
} -returnCodes error -match glob -result {*6 sampling edges, 7 expected*}

test decisions-2.2 {unequal record lengths fail} -body {
    cotlatch::measure decisions $times [lrange $clock 1 end] $out $bits 1.8
} -returnCodes error -match glob -result {*unequal*}

test decisions-2.3 {non-numeric sample fails} -body {
    cotlatch::measure decisions $times $clock [lreplace $out 40 40 abc] $bits 1.8
} -returnCodes error -match glob -result {*out sample 40 is not a number*}

test decisions-2.4 {times not increasing fail} -body {
    set swapped [lreplace $times 100 101 [lindex $times 101] [lindex $times 100]]
    cotlatch::measure decisions $swapped $clock $out $bits 1.8
} -returnCodes error -match glob -result {*does not increase*}

test decisions-2.5 {empty record fails} -body {
    cotlatch::measure decisions {} {} {} $bits 1.8
} -returnCodes error -result {empty record}

test decisions-2.6 {bit other than 0 or 1 fails} -body {
    cotlatch::measure decisions $times $clock $out {1 0 2} 1.8
} -returnCodes error -match glob -result {*"2" is not 0 or 1*}

test decisions-2.7 {empty expected list fails} -body {
    cotlatch::measure decisions $times $clock $out {} 1.8
} -returnCodes error -result {no expected bits}

test decisions-2.8 {non-positive vdd fails} -body {
    cotlatch::measure decisions $times $clock $out $bits -1.8
} -returnCodes error -match glob -result {*not positive*}

# Delays

set toggling {1 0 1 0 1 0}
set toggled [pwl [out_corners $toggling {0.3e-9 0.5e-9 0.2e-9 0.4e-9 0.25e-9 0.35e-9} 1.8] $times]

test delays-1.1 {half-supply crossings 40 ps before the 90 % points} -body {
    set result [cotlatch::measure delays $times $clock $toggled $toggling 1.8]
    times_near [lmap delay $result {expr {$delay * 1e9}}] {0.26 0.46 0.16 0.36 0.21 0.31}
} -result 1

test delays-1.2 {fewer expected bits read the first edges only} -body {
    llength [cotlatch::measure delays $times $clock $toggled {1 0 1} 1.8]
} -result 3

test delays-1.3 {an output that stays put fails} -body {
    cotlatch::measure delays $times $clock $toggled {1 1 1} 1.8
} -returnCodes error -match glob -result {*does not reach 1 between*}

test delays-1.4 {decisions expected as - are not timed} -body {
    set result [cotlatch::measure delays $times $clock $toggled {- 0 - 0} 1.8]
    list [lindex $result 0] [lindex $result 2] \
            [times_near [lmap index {1 3} {expr {[lindex $result $index] * 1e9}}] {0.46 0.36}]
} -result {- - 1}

test delays-1.5 {a crossing only after the next edge fails} -body {
    set late [pwl [out_corners {1} {2.5e-9} 1.8] $times]
    cotlatch::measure delays $times $clock $late {1} 1.8
} -returnCodes error -match glob -result {*does not reach 1*}

test delays-2.1 {more expected bits than edges fail} -body {
    cotlatch::measure delays $times $clock $toggled {1 0 1 0 1 0 1} 1.8
} -returnCodes error -match glob -result {*6 sampling edges, 7 expected*}

test delays-2.2 {bit other than 0 or 1 fails} -body {
    cotlatch::measure delays $times $clock $toggled {1 x} 1.8
} -returnCodes error -match glob -result {*"x" is not 0, 1 or -*}

test delays-2.3 {unequal record lengths fail} -body {
    cotlatch::measure delays $times $clock [lrange $toggled 1 end] $toggling 1.8
} -returnCodes error -match glob -result {*unequal*}

# Trim

# Thresholds from code 31 upwards and downwards by the given steps
proc thresholds {at31 steps} {
    set values [list $at31]
    set value $at31
    for {set code 30} {$code >= 0} {incr code -1} {
        set value [expr {$value - [lindex $steps $code]}]
        set values [linsert $values 0 $value]
    }
    set value $at31
    for {set code 31} {$code < 63} {incr code} {
        set value [expr {$value + [lindex $steps $code]}]
        lappend values $value
    }
    return $values
}

# Steps of 0.75 mV below code 32, 0.5 mV above, one 1.1 mV step
proc trim_steps {large_step_code} {
    set steps {}
    for {set code 0} {$code < 63} {incr code} {
        lappend steps [expr {$code < 32 ? 0.75 : 0.5}]
    }
    lset steps $large_step_code 1.1
    return $steps
}

proc trim_near {result expected} {
    foreach {key value} $expected {
        if {![near [dict get $result $key] $value 1e-9]} {
            return "$key = [dict get $result $key], expected $value"
        }
    }
    return ok
}

test trim-1.1 {rising thresholds with a large step near the top} -body {
    set result [cotlatch::measure trim [thresholds -1.9 [trim_steps 39]]]
    list [trim_near $result {offset_before_mv 1.525 span_negative_mv 23.625
        span_positive_mv 16.475 step_max_mv 1.1}] [dict get $result monotonic]
} -result {ok 1}

test trim-1.2 {large step near the bottom} -body {
    set result [cotlatch::measure trim [thresholds -1.9 [trim_steps 2]]]
    list [trim_near $result {offset_before_mv 1.525 span_negative_mv 23.975
        span_positive_mv 15.875 step_max_mv 1.1}] [dict get $result monotonic]
} -result {ok 1}

test trim-1.3 {falling thresholds swap the spans and keep magnitudes} -body {
    set result [cotlatch::measure trim [invert [thresholds -1.9 [trim_steps 39]]]]
    list [trim_near $result {offset_before_mv 1.525 span_negative_mv 16.475
        span_positive_mv 23.625 step_max_mv 1.1}] [dict get $result monotonic]
} -result {ok 1}

test trim-1.4 {one reversed step is not monotonic} -body {
    set steps [trim_steps 39]
    lset steps 50 -0.5
    dict get [cotlatch::measure trim [thresholds -1.9 $steps]] monotonic
} -result 0

test trim-1.5 {one flat step is not monotonic} -body {
    set steps [trim_steps 39]
    lset steps 10 0
    dict get [cotlatch::measure trim [thresholds -1.9 $steps]] monotonic
} -result 0

test trim-1.6 {reversed first step is not monotonic} -body {
    set steps [trim_steps 39]
    lset steps 0 -0.75
    dict get [cotlatch::measure trim [thresholds -1.9 $steps]] monotonic
} -result 0

test trim-2.1 {63 thresholds fail} -body {
    cotlatch::measure trim [lrange [thresholds -1.9 [trim_steps 39]] 1 end]
} -returnCodes error -match glob -result {*expected 64 thresholds, got 63*}

test trim-2.2 {non-numeric threshold fails} -body {
    cotlatch::measure trim [lreplace [thresholds -1.9 [trim_steps 39]] 7 7 n/a]
} -returnCodes error -match glob -result {*code 7 is not a number*}

test trim-2.3 {empty list fails} -body {
    cotlatch::measure trim {}
} -returnCodes error -match glob -result {*got 0*}

# Worst

test worst-1.1 {negative magnitude picked when first} -body {
    cotlatch::measure worst {-3.5 1.2 2.0}
} -result 3.5

test worst-1.2 {negative magnitude picked when last} -body {
    cotlatch::measure worst {1.2 2.0 -3.5}
} -result 3.5

test worst-1.3 {positive largest in both orders} -body {
    list [cotlatch::measure worst {0.4 -0.1 0.9}] [cotlatch::measure worst {0.9 -0.1 0.4}]
} -result {0.9 0.9}

test worst-2.1 {empty list fails} -body {
    cotlatch::measure worst {}
} -returnCodes error -match glob -result {*no values*}

test worst-2.2 {non-number fails} -body {
    cotlatch::measure worst {1.0 failed 2.0}
} -returnCodes error -match glob -result {*value 1 is not a number*}

test worst-2.3 {hexadecimal and NaN are not numbers} -body {
    list [catch {cotlatch::measure worst {0x10}}] [catch {cotlatch::measure worst {NaN}}]
} -result {1 1}

# Reading wrdata files

set wrdata [file join $here cases rc_wrdata.txt]

test wrdata-1.1 {ngspice file read with its header} -body {
    set data [cotlatch::measure read_wrdata $wrdata]
    list [dict keys $data] [llength [dict get $data time]] [llength [dict get $data v(out)]]
} -result {{time v(in) v(out)} 73 73}

test wrdata-1.2 {RC step response matches the time constant} -body {
    set data [cotlatch::measure read_wrdata $wrdata]
    set worst 0.0
    foreach t [dict get $data time] v [dict get $data v(out)] {
        if {$t > 1.2e-9} {
            set expected [expr {1.0 - exp(-($t - 1.0005e-9) / 1e-9)}]
            set worst [expr {max($worst, abs($v - $expected))}]
        }
    }
    expr {$worst < 2e-3}
} -result 1

test wrdata-1.3 {requested columns only} -body {
    dict keys [cotlatch::measure read_wrdata $wrdata {v(out) time}]
} -result {v(out) time}

test wrdata-2.1 {missing file fails} -body {
    cotlatch::measure read_wrdata [file join $here cases none.txt]
} -returnCodes error -match glob -result {no wrdata file*}

test wrdata-2.2 {missing column fails} -body {
    cotlatch::measure read_wrdata $wrdata {v(clk)}
} -returnCodes error -match glob -result {*no column "v(clk)"*}

test wrdata-2.3 {file without a header fails} -body {
    set path [makeFile " 0.0 0.0\n 1e-9 0.5\n" noheader.txt]
    cotlatch::measure read_wrdata $path
} -returnCodes error -match glob -result {*no header*}

test wrdata-2.4 {short row fails} -body {
    set path [makeFile " time v(out)\n 0.0 0.0\n 1e-9\n 2e-9 1.0\n" short.txt]
    cotlatch::measure read_wrdata $path
} -returnCodes error -match glob -result {*line 3 has 1 columns, header has 2*}

test wrdata-2.5 {garbled number fails} -body {
    set path [makeFile " time v(out)\n 0.0 0.0\n 1e-9 0.5x\n" garbled.txt]
    cotlatch::measure read_wrdata $path
} -returnCodes error -match glob -result {*line 3 column v(out) is not a number*}

test wrdata-2.6 {header without rows fails} -body {
    set path [makeFile " time v(out)\n" headeronly.txt]
    cotlatch::measure read_wrdata $path
} -returnCodes error -match glob -result {*no rows*}

test wrdata-2.7 {repeated scale column fails} -body {
    set path [makeFile " time v(in) time v(out)\n 0.0 0.0 0.0 0.0\n" repeated.txt]
    cotlatch::measure read_wrdata $path
} -returnCodes error -match glob -result {*repeats column "time"*}

test wrdata-2.8 {empty file fails} -body {
    set path [makeFile "" empty.txt]
    cotlatch::measure read_wrdata $path
} -returnCodes error -match glob -result {*is empty}

# Difference between two runs
test difference-1.1 {a sine against a quiet run on other time steps} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 25e-12}]
        lappend times $t
        lappend values [expr {0.3e-3 * sin(2 * acos(-1) * 241e6 * $t) + 0.01}]
    }
    set quiet [cotlatch::measure difference $times $values {0 5e-9 10e-9} {0.01 0.01 0.01} 1e-9]
    format %.4f [expr {1e3 * $quiet}]
} -result 0.3000

test difference-1.2 {samples before the start are left out} -body {
    cotlatch::measure difference {0 1 2 3} {5 0 0.1 -0.2} {0 3} {0 0} 1
} -result 0.2

test difference-1.5 {only samples inside the windows count} -body {
    cotlatch::measure difference {0 1 2 3 4} {0 0.4 -0.3 0.1 0.2} {0 4} {0 0} 0 {-1 0.5 2.5 3.5}
} -result 0.1

test difference-1.6 {an odd list of window times fails} -body {
    cotlatch::measure difference {0 1} {0 0} {0 1} {0 0} 0 {0.5}
} -returnCodes error -match glob -result {*pairs*}

test difference-1.3 {a reference that ends early fails} -body {
    cotlatch::measure difference {0 1 2 3} {0 0 0 0} {2 3} {0 0} 1
} -returnCodes error -match glob -result {*do not cover*}

test difference-1.4 {a garbled value fails} -body {
    cotlatch::measure difference {0 1 2} {0 x 0} {0 2} {0 0} 0
} -returnCodes error -match glob -result {*value 1 is not a number*}

cleanupTests
