# Wiring capacitance of the drawn core and macro

# Run from the project's root after make layout. Prints each net that the core or the macro
# wires between its blocks, what that level adds to it over the blocks' own extraction, and
# each pair's mismatch, and fails when a pair or a net is outside its bound.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require cotlatch::wiring
fconfigure stdout -buffering line

proc caps {cell} {
    return [cotlatch::wiring net_caps [file join $::root build layout $cell.spice]]
}

# Read the extractions
puts "reading the extracted macro, core, clock taps and blocks"
set macro [caps cotlatch]
set core [caps cotlatch_core]
set taps [caps cotlatch_core_taps]
set preamp [caps cotlatch_preamp]
set latch [caps cotlatch_latch]
set dac [caps cotlatch_trim_dac]
set converter [caps cotlatch_converter]

# List each pair: a name, its two nets with their pieces, and the bounds
# Bounds are in fF on what the core adds: the pair's difference, and the larger's size;
# the clock pairs are bounded in percent of the larger.
set pairs [list \
    [list "pre_p / pre_n" \
        [list $core pre_p [list $preamp outp $latch dp]] \
        [list $core pre_n [list $preamp outn $latch dn]] fF 0.5 10.0] \
    [list "master_p / master_n" \
        [list $core master_p [list $latch qp $latch dp]] \
        [list $core master_n [list $latch qn $latch dn]] fF 0.5 {}] \
    [list "master clkp / clkn" \
        [list $taps xmaster.ck_hold [list $latch ck_hold]] \
        [list $taps xmaster.ck_track [list $latch ck_track]] % 2.0 {}] \
    [list "slave clkp / clkn" \
        [list $taps xslave.ck_track [list $latch ck_track]] \
        [list $taps xslave.ck_hold [list $latch ck_hold]] % 2.0 {}] \
    [list "pre_p / pre_n, macro" \
        [list $macro pre_p [list $preamp outp $latch dp $dac outp]] \
        [list $macro pre_n [list $preamp outn $latch dn $dac outn]] fF 0.5 10.0] \
    [list "qp / qn, macro" \
        [list $macro xcore_qp [list $latch qp $converter inp]] \
        [list $macro xcore_qn [list $latch qn $converter inn]] fF 0.5 {}] \
]

# Print the table and judge each pair
set missed 0
puts [format "%-20s %9s %9s %9s %9s %9s %9s" pair total+ total- added+ added- "diff fF" "diff %"]
foreach pair $pairs {
    lassign $pair name first second unit bound largest
    set totals {}
    set added {}
    foreach side [list $first $second] {
        lassign $side parent net pieces
        lappend totals [dict get $parent $net]
        lappend added [cotlatch::wiring added $parent $net $pieces]
    }
    lassign [cotlatch::wiring mismatch {*}$added] difference percent
    puts [format "%-20s %9.3f %9.3f %9.3f %9.3f %9.3f %9.2f" $name {*}$totals {*}$added \
        $difference $percent]
    set figure [expr {$unit eq "%" ? $percent : $difference}]
    if {$figure > $bound} {
        puts "  missed: $name differ by [format %.3f $figure] $unit, bound $bound $unit"
        incr missed
    }
    if {$largest ne "" && max(abs([lindex $added 0]), abs([lindex $added 1])) > $largest} {
        puts "  missed: $name add more than $largest fF"
        incr missed
    }
}

if {$missed > 0} {
    puts "wiring: $missed bounds missed"
    exit 1
}
puts "wiring: every pair within its bound"
