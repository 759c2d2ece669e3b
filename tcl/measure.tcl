# Comparator measurement helpers

package require Tcl 8.6

namespace eval ::cotlatch::measure {
    namespace export bisect search decisions delays trim worst read_wrdata difference \
            crossings aperture
    namespace ensemble create
}

# Parse decimal numbers
#
# Tcl's own number parser takes hexadecimal, octal and binary forms, NaN and
# infinities, so a decimal pattern is checked first and scan does the
# conversion. A value too large for a double is refused like any other
# garbage.
namespace eval ::cotlatch::measure {
    variable decimal {^\s*[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?\s*$}
}

proc ::cotlatch::measure::Number {value what} {
    variable decimal
    if {![regexp $decimal $value]} {
        return -code error "$what is not a number: \"$value\""
    }
    set number [scan $value %g]
    if {$number == Inf || $number == -Inf} {
        return -code error "$what is out of range: \"$value\""
    }
    return $number
}

proc ::cotlatch::measure::Numbers {values what} {
    variable decimal
    set bad [lsearch -not -regexp $values $decimal]
    if {$bad >= 0} {
        Number [lindex $values $bad] "$what $bad"
    }
    set numbers [lmap value $values {scan $value %g}]
    foreach infinite {Inf -Inf} {
        set bad [lsearch -exact $numbers $infinite]
        if {$bad >= 0} {
            Number [lindex $values $bad] "$what $bad"
        }
    }
    return $numbers
}

proc ::cotlatch::measure::Positive {value what unit} {
    set number [Number $value $what]
    if {$number <= 0} {
        return -code error "$what $number $unit is not positive"
    }
    return $number
}

proc ::cotlatch::measure::TrialLimit {max_trials} {
    if {![string is integer -strict $max_trials] || $max_trials < 2} {
        return -code error "trial limit \"$max_trials\" is not an integer of 2 or more"
    }
}

# Refuse a bracket whose halvings to the resolution need more than max_trials
proc ::cotlatch::measure::TrialsNeeded {low high resolution max_trials unit} {
    set halvings 0
    set width [expr {$high - $low}]
    while {$width > $resolution} {
        set width [expr {$width / 2.0}]
        incr halvings
    }
    if {$halvings + 2 > $max_trials} {
        return -code error "resolution $resolution $unit over [expr {$high - $low}] $unit\
                needs [expr {$halvings + 2}] trials, limit is $max_trials"
    }
}

proc ::cotlatch::measure::Decide {trial input} {
    set answer [uplevel #0 [linsert $trial end $input]]
    if {$answer ne "0" && $answer ne "1"} {
        return -code error "trial at $input V returned \"$answer\", expected 0 or 1"
    }
    return $answer
}

proc ::cotlatch::measure::bisect {trial low high resolution {max_trials 14}} {
    set low [Number $low "low end"]
    set high [Number $high "high end"]
    set resolution [Positive $resolution "resolution" V]
    if {$low >= $high} {
        return -code error "low end $low V is not below high end $high V"
    }
    TrialLimit $max_trials

    # Count halvings before any trial
    TrialsNeeded $low $high $resolution $max_trials V

    # Check both ends of the bracket
    if {[Decide $trial $low] != 0} {
        return -code error "trial at the low end $low V returned 1, expected 0"
    }
    if {[Decide $trial $high] != 1} {
        return -code error "trial at the high end $high V returned 0, expected 1"
    }
    return [Halve $trial $low $high $resolution 2 $max_trials]
}

# Bisect from a guess, widening the bracket until it holds the threshold
#
# The bracket starts at centre +- half_width. An end on the wrong side becomes
# the other end, and the bracket doubles away from it, so a good guess saves the
# trials of a wide fixed bracket and a poor one still converges.
proc ::cotlatch::measure::search {trial centre half_width resolution {max_trials 16}} {
    set centre [Number $centre "centre"]
    set half_width [Positive $half_width "half width" V]
    set resolution [Positive $resolution "resolution" V]
    TrialLimit $max_trials
    set low [expr {$centre - $half_width}]
    set high [expr {$centre + $half_width}]
    set width [expr {2.0 * $half_width}]

    # Move the low end down until it decides 0
    set count 1
    while {[Decide $trial $low]} {
        if {$count >= $max_trials} {
            return -code error "no trial decided 0 down to $low V in $count trials"
        }
        set high $low
        set low [expr {$low - $width}]
        set width [expr {2.0 * $width}]
        incr count
    }

    # Move the high end up until it decides 1, unless the low end moved
    if {$count > 1} {
        return [Halve $trial $low $high $resolution $count $max_trials]
    }
    incr count
    while {![Decide $trial $high]} {
        if {$count >= $max_trials} {
            return -code error "no trial decided 1 up to $high V in $count trials"
        }
        set low $high
        set high [expr {$high + $width}]
        set width [expr {2.0 * $width}]
        incr count
    }
    return [Halve $trial $low $high $resolution $count $max_trials]
}

# Halve a bracket whose ends decide 0 and 1, after count trials
proc ::cotlatch::measure::Halve {trial low high resolution count max_trials} {
    while {$high - $low > $resolution} {
        if {$count >= $max_trials} {
            return -code error "bracket still [expr {$high - $low}] V wide\
                    after $count trials"
        }
        set middle [expr {($low + $high) / 2.0}]
        incr count
        if {[Decide $trial $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Value of a sampled record at time t inside segment index-1 to index
proc ::cotlatch::measure::Interpolate {times values index t} {
    set t0 [lindex $times $index-1]
    set t1 [lindex $times $index]
    set v0 [lindex $values $index-1]
    set v1 [lindex $values $index]
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Valid time of one decision, -1 when never valid
#
# The window runs from the sampling edge to the next one. Its end points are
# interpolated so that a decision is judged on the same piecewise-linear
# signal the simulator wrote.
proc ::cotlatch::measure::ValidTime {times out first start stop bit level} {
    set count [llength $times]
    set index $first
    while {$index < $count - 1 && [lindex $times $index] <= $start} {
        incr index
    }
    set points [list $start [Interpolate $times $out [expr {max($index, 1)}] $start]]
    while {$index < $count && [lindex $times $index] < $stop} {
        lappend points [lindex $times $index] [lindex $out $index]
        incr index
    }
    if {$stop > $start} {
        lappend points $stop [Interpolate $times $out [expr {min(max($index, 1), $count - 1)}] $stop]
    }

    # Find the last point outside the band
    set last -1
    set position 0
    foreach {t v} $points {
        if {$bit ? $v <= $level : $v >= $level} {
            set last $position
        }
        incr position
    }
    if {$last < 0} {
        return 0.0
    }
    if {$last == $position - 1} {
        return -1
    }

    # Interpolate the final entry into the band
    lassign [lrange $points [expr {2 * $last}] [expr {2 * $last + 3}]] t0 v0 t1 v1
    set entry [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
    return [expr {$entry - $start}]
}

# Length of a record of time, clock and output, which must be equal and not zero
proc ::cotlatch::measure::Record {times clock out} {
    set count [llength $times]
    if {$count == 0} {
        return -code error "empty record"
    }
    if {[llength $clock] != $count || [llength $out] != $count} {
        return -code error "unequal record lengths: time $count,\
                clock [llength $clock], out [llength $out]"
    }
    return $count
}

# Rising zero crossings of the differential clock, and the sample after each
proc ::cotlatch::measure::Edges {times clock} {
    set edges {}
    set edge_index {}
    for {set i 1} {$i < [llength $times]} {incr i} {
        set c0 [lindex $clock $i-1]
        set c1 [lindex $clock $i]
        if {$c0 < 0 && $c1 >= 0} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            lappend edges [expr {$t0 - $c0 * ($t1 - $t0) / ($c1 - $c0)}]
            lappend edge_index $i
        }
    }
    return [list $edges $edge_index]
}

proc ::cotlatch::measure::decisions {times clock out edges_expected vdd {limit 1e-9}} {
    set count [Record $times $clock $out]
    set vdd [Positive $vdd "vdd" V]
    set limit [Positive $limit "limit" s]
    if {[llength $edges_expected] == 0} {
        return -code error "no expected bits"
    }
    foreach bit $edges_expected {
        if {$bit ne "0" && $bit ne "1"} {
            return -code error "expected bit \"$bit\" is not 0 or 1"
        }
    }

    # Check the samples
    set checked_times [Numbers $times "time sample"]
    set checked_clock [Numbers $clock "clock sample"]
    set checked_out [Numbers $out "out sample"]
    set previous [lindex $checked_times 0]
    for {set i 1} {$i < $count} {incr i} {
        set t [lindex $checked_times $i]
        if {$t <= $previous} {
            return -code error "time sample $i ($t s) does not increase"
        }
        set previous $t
    }

    # Find the sampling edges
    lassign [Edges $checked_times $checked_clock] edges edge_index
    set wanted [llength $edges_expected]
    if {[llength $edges] < $wanted} {
        return -code error "record has [llength $edges] sampling edges,\
                $wanted expected bits"
    }

    # Judge each decision
    set errors 0
    set valid_times {}
    set end [lindex $checked_times end]
    for {set i 0} {$i < $wanted} {incr i} {
        set bit [lindex $edges_expected $i]
        set start [lindex $edges $i]
        set stop [expr {$i + 1 < [llength $edges] ? [lindex $edges $i+1] : $end}]
        set level [expr {$bit ? 0.9 * $vdd : 0.1 * $vdd}]
        set valid [ValidTime $checked_times $checked_out [lindex $edge_index $i] \
                $start $stop $bit $level]
        if {$valid < 0} {
            incr errors
            set valid [expr {$stop - $start}]
        } elseif {$valid > $limit} {
            incr errors
        }
        lappend valid_times [expr {$valid * 1e9}]
    }

    return [dict create errors $errors valid_ns [worst $valid_times] \
            edges [llength $edges] times $valid_times]
}

# Delay from each sampling edge to the output's crossing of half the supply
#
# The first crossing in the expected direction after the edge and before the
# next edge counts. A decision with no such crossing is an error, because the
# fits that use these delays need every one of them. A decision expected as
# "-" is not timed, and gives "-".
proc ::cotlatch::measure::delays {times clock out edges_expected vdd} {
    set count [Record $times $clock $out]
    set half [expr {[Positive $vdd "vdd" V] / 2.0}]
    set checked_times [Numbers $times "time sample"]
    set checked_out [Numbers $out "out sample"]
    lassign [Edges $checked_times [Numbers $clock "clock sample"]] edges edge_index
    if {[llength $edges] < [llength $edges_expected]} {
        return -code error "record has [llength $edges] sampling edges,\
                [llength $edges_expected] expected bits"
    }

    # Find each crossing
    set result {}
    set end [lindex $checked_times end]
    foreach bit $edges_expected start $edges index $edge_index next [lrange $edges 1 end] {
        if {$bit eq ""} {
            break
        }
        if {$bit eq "-"} {
            lappend result -
            continue
        }
        if {$bit ne "0" && $bit ne "1"} {
            return -code error "expected bit \"$bit\" is not 0, 1 or -"
        }
        set stop [expr {$next eq "" ? $end : $next}]
        set delay ""
        for {set i $index} {$i < $count && [lindex $checked_times $i-1] < $stop} {incr i} {
            set v0 [expr {[lindex $checked_out $i-1] - $half}]
            set v1 [expr {[lindex $checked_out $i] - $half}]
            if {$bit ? ($v0 < 0 && $v1 >= 0) : ($v0 > 0 && $v1 <= 0)} {
                set t0 [lindex $checked_times $i-1]
                set t1 [lindex $checked_times $i]
                set crossing [expr {$t0 - $v0 * ($t1 - $t0) / ($v1 - $v0)}]
                if {$crossing >= $start && $crossing < $stop} {
                    set delay [expr {$crossing - $start}]
                    break
                }
            }
        }
        if {$delay eq ""} {
            return -code error "output does not reach [expr {$bit ? "1" : "0"}]\
                    between the sampling edges at $start s and $stop s"
        }
        lappend result $delay
    }
    return $result
}

proc ::cotlatch::measure::trim {thresholds} {
    if {[llength $thresholds] != 64} {
        return -code error "expected 64 thresholds, got [llength $thresholds]"
    }
    set values {}
    set code 0
    foreach threshold $thresholds {
        lappend values [Number $threshold "threshold at code $code"]
        incr code
    }

    # Centre and spans
    set centre [expr {([lindex $values 31] + [lindex $values 32]) / 2.0}]
    set lowest [tcl::mathfunc::min {*}$values]
    set highest [tcl::mathfunc::max {*}$values]

    # Steps between adjacent codes
    set steps {}
    for {set code 1} {$code < 64} {incr code} {
        lappend steps [expr {[lindex $values $code] - [lindex $values $code-1]}]
    }
    set first [lindex $steps 0]
    set monotonic 1
    foreach step $steps {
        if {$step == 0 || ($step > 0) != ($first > 0)} {
            set monotonic 0
        }
    }

    return [dict create \
            offset_before_mv [expr {abs($centre)}] \
            span_negative_mv [expr {$centre - $lowest}] \
            span_positive_mv [expr {$highest - $centre}] \
            monotonic $monotonic \
            step_max_mv [worst $steps]]
}

proc ::cotlatch::measure::worst {values} {
    if {[llength $values] == 0} {
        return -code error "no values to pick the worst from"
    }
    set largest 0.0
    set index 0
    foreach value $values {
        set magnitude [expr {abs([Number $value "value $index"])}]
        set largest [expr {max($largest, $magnitude)}]
        incr index
    }
    return $largest
}

# Largest difference between two records from time start on
#
# The reference is interpolated at each sample time of the first record, so
# the two runs need not share their time steps. Both must cover the window.
# Given windows, as pairs of times, only the samples inside them count.
proc ::cotlatch::measure::difference {times values reference_times reference_values start {windows {}}} {
    Numbers $times "time"
    Numbers $values "value"
    Numbers $reference_times "reference time"
    Numbers $reference_values "reference value"
    if {[llength $times] != [llength $values] || [llength $reference_times] != [llength $reference_values]} {
        return -code error "a record's times and values differ in length"
    }
    set end [lindex $reference_times end]
    if {[llength $times] == 0 || [lindex $times end] < $start || $end < $start
            || [lindex $reference_times 0] > $start} {
        return -code error "the records do not cover the window from $start"
    }
    set largest 0.0
    set compared 0
    set index 1
    Numbers $windows "window time"
    if {[llength $windows] % 2} {
        return -code error "windows must come in pairs of times"
    }
    foreach t $times value $values {
        if {$t < $start || $t > $end} {
            continue
        }
        set inside [expr {[llength $windows] == 0}]
        foreach {from to} $windows {
            if {$t >= $from && $t <= $to} {
                set inside 1
                break
            }
        }
        if {!$inside} {
            continue
        }
        while {$index < [llength $reference_times] - 1 && [lindex $reference_times $index] < $t} {
            incr index
        }
        set reference [Interpolate $reference_times $reference_values $index $t]
        set largest [expr {max($largest, abs($value - $reference))}]
        incr compared
    }
    if {$compared == 0} {
        return -code error "no sample falls in the window from $start"
    }
    return $largest
}

proc ::cotlatch::measure::read_wrdata {path {columns {}}} {
    if {![file isfile $path]} {
        return -code error "no wrdata file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Read the header of vector names
    set lines [split $text \n]
    set row 0
    while {$row < [llength $lines] && [string trim [lindex $lines $row]] eq ""} {
        incr row
    }
    if {$row == [llength $lines]} {
        return -code error "$path is empty"
    }
    set names [regexp -all -inline {\S+} [lindex $lines $row]]
    foreach name $names {
        if {[regexp {^[-+]?[\d.]} $name]} {
            return -code error "$path has no header of vector names\
                    (first line starts with a number)"
        }
    }

    # Refuse repeated names
    #
    # Complex vectors and a missing wr_singlescale both repeat a name in the
    # header, and their columns would otherwise be merged silently.
    set data [dict create]
    foreach name $names {
        if {[dict exists $data $name]} {
            return -code error "$path repeats column \"$name\" in its header"
        }
        dict set data $name {}
    }

    # Read the rows
    set width [llength $names]
    set count 0
    set line_number [expr {$row + 1}]
    foreach line [lrange $lines $row+1 end] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            return -code error "$path line $line_number has [llength $fields] columns,\
                    header has $width"
        }
        foreach name $names field $fields {
            dict lappend data $name [Number $field "$path line $line_number column $name"]
        }
        incr count
    }
    if {$count == 0} {
        return -code error "$path has a header but no rows"
    }

    # Pick the requested columns
    if {[llength $columns] == 0} {
        return $data
    }
    set picked [dict create]
    foreach name $columns {
        if {![dict exists $data $name]} {
            return -code error "$path has no column \"$name\" (has: $names)"
        }
        dict set picked $name [dict get $data $name]
    }
    return $picked
}

# Rising zero crossings of a record, such as the differential clock
proc ::cotlatch::measure::crossings {times values} {
    set count [llength $times]
    if {$count == 0} {
        return -code error "empty record"
    }
    if {[llength $values] != $count} {
        return -code error "unequal record lengths: time $count, values [llength $values]"
    }
    set checked_times [Numbers $times "time sample"]
    set checked_values [Numbers $values "sample"]
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $checked_times $i] <= [lindex $checked_times $i-1]} {
            return -code error "time sample $i ([lindex $checked_times $i] s) does not increase"
        }
    }
    return [lindex [Edges $checked_times $checked_values] 0]
}

proc ::cotlatch::measure::Flip {trial crossing} {
    set answer [uplevel #0 [linsert $trial end $crossing]]
    if {$answer ne "0" && $answer ne "1"} {
        return -code error "trial with the input crossing at $crossing s returned\
                \"$answer\", expected 0 or 1"
    }
    return $answer
}

# Bisect the lead of an input crossing over the clock for the flip of the decision
#
# The trial is called with the time at which the input crosses the threshold,
# and returns 1 when the decision is the one of the input after its crossing.
# That holds while the crossing leads the effective sampling instant, so the
# flip lies where the lead equals the aperture delay, the clock crossing
# minus that instant. Leads run from low to high seconds, and the delay is
# returned in seconds.
proc ::cotlatch::measure::aperture {trial clock low high resolution {max_trials 14}} {
    set clock [Number $clock "clock crossing"]
    set low [Number $low "shortest lead"]
    set high [Number $high "longest lead"]
    set resolution [Positive $resolution "resolution" s]
    if {$low >= $high} {
        return -code error "shortest lead $low s is not below the longest lead $high s"
    }
    TrialLimit $max_trials

    # Count halvings before any trial
    TrialsNeeded $low $high $resolution $max_trials s

    # Check both ends of the bracket
    if {[Flip $trial [expr {$clock - $low}]] != 0} {
        return -code error "input crossing with a lead of $low s was decided\
                as after it, expected before"
    }
    if {[Flip $trial [expr {$clock - $high}]] != 1} {
        return -code error "input crossing with a lead of $high s was decided\
                as before it, expected after"
    }

    # Halve the bracket
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {[Flip $trial [expr {$clock - $middle}]]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

package provide cotlatch::measure 1.0
