# Wiring capacitance tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv
fconfigure stdout -buffering line

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require cotlatch::wiring
set cases [file join $here cases]

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-9}
}

# Net totals

test net_caps-1.1 {every capacitor on a net is summed, in fF} -body {
    set caps [cotlatch::wiring net_caps [file join $cases wiring_pair.spice]]
    list [near [dict get $caps left] 2.25] [near [dict get $caps right] 1.75] \
        [near [dict get $caps vdd] 0.25]
} -result {1 1 1}

test net_caps-1.2 {a capacitor from a net to itself is left out} -body {
    set caps [cotlatch::wiring net_caps [file join $cases wiring_pair.spice]]
    near [dict get $caps vss] 2.75
} -result 1

test net_caps-1.3 {a garbled value fails} -body {
    cotlatch::wiring net_caps [file join $cases wiring_garbled.spice]
} -returnCodes error -match glob -result {*not a number*}

test net_caps-1.4 {a missing netlist fails} -body {
    cotlatch::wiring net_caps [file join $cases no_such.spice]
} -returnCodes error -match glob -result {no netlist at*}

test net_caps-1.5 {a netlist with no capacitor fails} -body {
    cotlatch::wiring net_caps [file join $cases rc.cir]
} -returnCodes error -match glob -result {*no*}

# Added capacitance and pair mismatch

test added-1.1 {the blocks' pieces are taken off the parent's total} -body {
    set parent [dict create pre_p 12.0]
    set preamp [dict create outp 7.5]
    set latch [dict create dp 2.0]
    near [cotlatch::wiring added $parent pre_p [list $preamp outp $latch dp]] 2.5
} -result 1

test added-1.2 {a net missing from a block fails} -body {
    cotlatch::wiring added [dict create pre_p 12.0] pre_p [list [dict create outn 1.0] outp]
} -returnCodes error -match glob -result {*not in its block*}

test mismatch-1.1 {the difference is relative to the larger, in either order} -body {
    set one [cotlatch::wiring mismatch 4.0 5.0]
    set other [cotlatch::wiring mismatch 5.0 4.0]
    list [near [lindex $one 0] 1.0] [near [lindex $one 1] 20.0] [expr {$one eq $other}]
} -result {1 1 1}

test mismatch-1.2 {a garbled value fails} -body {
    cotlatch::wiring mismatch 4.0 four
} -returnCodes error -match glob -result {*not a number*}

cleanupTests
