# Wiring capacitance from extracted netlists

package require Tcl 8.6
package require cotlatch::measure

namespace eval ::cotlatch::wiring {
    namespace export net_caps added mismatch
    namespace ensemble create
    variable scale {a 1e-3 f 1.0 p 1e3 n 1e6}
}

# Convert a capacitor value to fF
# Magic writes fF with an f suffix; a bare number is in farads.
proc ::cotlatch::wiring::Femtofarads {value where} {
    variable scale
    set value [string tolower $value]
    if {[regexp {^([-+.0-9e]+)([afpn])$} $value -> number prefix]} {
        return [expr {[::cotlatch::measure::Number $number $where] * [dict get $scale $prefix]}]
    }
    return [expr {[::cotlatch::measure::Number $value $where] * 1e15}]
}

# Sum every capacitor on each net of a netlist's first subcircuit, in fF
proc ::cotlatch::wiring::net_caps {path} {
    if {![file isfile $path]} {
        return -code error "no netlist at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set caps [dict create]
    set inside 0
    set count 0
    set number 0
    foreach line $lines {
        incr number
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            set inside 1
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            break
        }
        if {!$inside || ![regexp -nocase {^\s*c} $line]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] < 4} {
            return -code error "$path line $number: capacitor with no value: $line"
        }
        lassign $fields name first second value
        set femto [Femtofarads $value "$path line $number value"]
        if {$first eq $second} {
            continue
        }
        foreach net [list $first $second] {
            if {![dict exists $caps $net]} {
                dict set caps $net 0.0
            }
            dict set caps $net [expr {[dict get $caps $net] + $femto}]
        }
        incr count
    }
    if {!$inside} {
        return -code error "$path holds no subcircuit"
    }
    if {$count == 0} {
        return -code error "$path holds no capacitor"
    }
    return $caps
}

# Give the capacitance that a parent adds to a net over its pieces in the blocks
# Each piece is a pair of a net_caps dictionary and a net name in it.
proc ::cotlatch::wiring::added {parent net pieces} {
    if {![dict exists $parent $net]} {
        return -code error "net $net is not in the parent's netlist"
    }
    set total [dict get $parent $net]
    foreach {caps name} $pieces {
        if {![dict exists $caps $name]} {
            return -code error "net $name is not in its block's netlist"
        }
        set total [expr {$total - [dict get $caps $name]}]
    }
    return $total
}

# Give a pair's difference and its relative mismatch in percent of the larger
proc ::cotlatch::wiring::mismatch {first second} {
    set first [::cotlatch::measure::Number $first "first of the pair"]
    set second [::cotlatch::measure::Number $second "second of the pair"]
    set larger [expr {max(abs($first), abs($second))}]
    if {$larger == 0} {
        return -code error "both of the pair are zero"
    }
    set difference [expr {abs($first - $second)}]
    return [list $difference [expr {100.0 * $difference / $larger}]]
}

package provide cotlatch::wiring 1.0
