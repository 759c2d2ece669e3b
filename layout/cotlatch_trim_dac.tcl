# cotlatch trim DAC layout

puts "cotlatch_trim_dac: drawing"
drc off
cellname create cotlatch_trim_dac
load cotlatch_trim_dac -silent
box 0 0 0 0

# Read the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Round a coordinate to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

# Drop a via from metal1 to metal2; h or v names the direction each metal runs
proc via1 {x y {lower h} {upper h}} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    if {$lower eq "h"} {
        rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
    if {$upper eq "h"} {
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    } else {
        rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    }
}

# Contact a poly gate and bring it up to metal1
proc gate_contact {x y} {
    rect poly [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect locali [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Run a horizontal tap strip of the given diffusion, strapped in local interconnect
proc tapline {tap contact x1 x2 y} {
    rect $tap $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.215}] [expr {$y - 0.085}] [expr {$x2 - 0.215}] [expr {$y + 0.085}]
}

# Run a vertical tap column, strapped to metal1 where asked
proc tapcolumn {x y1 y2 {strap 1}} {
    rect psd [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect psc [expr {$x - 0.085}] [expr {$y1 + 0.215}] [expr {$x + 0.085}] [expr {$y2 - 0.215}]
    if {$strap} {
        rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.3}] [expr {$x + 0.085}] [expr {$y2 - 0.3}]
    }
}

# Draw one side of the substrate ring, tapped and strapped in metal1
proc tapside {x1 y1 x2 y2} {
    if {$x1 == $x2} {
        set a [expr {$x1 - 0.085}]
        set b [expr {$x1 + 0.085}]
        rect locali $a [expr {$y1 - 0.085}] $b [expr {$y2 + 0.085}]
        rect psc $a [expr {$y1 + 0.215}] $b [expr {$y2 - 0.215}]
        rect psd $a [expr {$y1 - 0.085}] $b [expr {$y2 + 0.085}]
        rect mcon $a [expr {$y1 + 0.3}] $b [expr {$y2 - 0.3}]
        rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.085}] [expr {$x1 + 0.115}] [expr {$y2 + 0.085}]
    } else {
        set a [expr {$y1 - 0.085}]
        set b [expr {$y1 + 0.085}]
        rect locali [expr {$x1 - 0.085}] $a [expr {$x2 + 0.085}] $b
        rect psc [expr {$x1 + 0.215}] $a [expr {$x2 - 0.215}] $b
        rect psd [expr {$x1 - 0.085}] $a [expr {$x2 + 0.085}] $b
        rect mcon [expr {$x1 + 0.3}] $a [expr {$x2 - 0.3}] $b
        rect metal1 [expr {$x1 - 0.085}] [expr {$y1 - 0.115}] [expr {$x2 + 0.085}] [expr {$y1 + 0.115}]
    }
}

# Label a port on metal
proc pin {name layer x y index} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make $index
}

# Generate the devices
puts "cotlatch_trim_dac: generating devices"
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 1 l 16 nf 1 guard 0 full_metal 1 topc 0 botc 0]
# Draw the steering switches 0.3 um long. At 0.15 um each group node moved about 15 mV with the
# loads' swing, and its track across the array recharged through the switch for longer than a
# 1 GS/s period.
foreach width {0.42 1 2} {
    set switch($width) [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
        w $width l 0.3 nf 1 guard 0 full_metal 1 topc 1 botc 0]
}
set inverter_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 0.42 l 0.15 nf 1 guard 0 full_metal 1 topc 0 botc 0]
set inverter_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 0.84 l 0.15 nf 1 guard 0 full_metal 1 topc 0 botc 0]
load cotlatch_trim_dac

# The array is four columns of unit sinks, each unit 1/16 um with its gate running across x:
# a dummy column, two active columns either side of a wiring channel on the axis, and a
# dummy column. Each active column's gates form one poly sheet on ibias; the dummy columns,
# the bottom and top dummy rows and the poly bars that join them sit on vss. Every active
# unit drains towards the channel and sources into the vss strip on its outer side.
# Coordinates are um on the 5 nm grid, x = 0 on the axis, y = 0 on the bottom of the ring.

# Set the columns: half channel, unit half length and the column centres
set channel 2.0
set column_pitch 17.29
set active_x [expr {$channel + 8.29}]
set dummy_x [expr {$active_x + $column_pitch}]
set edge_x [expr {$dummy_x + 8.29}]
set ring_x [expr {$edge_x + 0.5}]
set right_edge [expr {$ring_x + 0.115}]

# Set the rows: 39 active rows at the diffusion pitch, the gate-contact gaps and the dummy rows
set row_pitch 1.27
set rows 39
set bottom_dummy_y 1.4
set first_row_y 3.3
for {set r 0} {$r < $rows} {incr r} {
    set row_y($r) [expr {$first_row_y + $row_pitch * $r}]
}
set last_row_y $row_y([expr {$rows - 1}])
set top_dummy_y [expr {$last_row_y + 1.9}]
set ring_top [expr {$top_dummy_y + 1.4}]
set bottom_gate_y 2.405
set top_gate_y [expr {$last_row_y + 0.895}]

# Set the channel tracks, one metal2 line for each drain net
set track_nets {group0 group2 group4 ibias grouph group5 group3 group1}
set t 0
foreach net $track_nets {
    set track($net) [expr {-1.61 + 0.46 * $t}]
    incr t
}

# Assign the active units: quads on rows r and 38 - r in both columns, the odd groups,
# the half unit and the spare reference units around the centre row
# The 32 and 16 unit groups alternate over the outer rows so each spans the array's height.
set quad_groups {group5 group4 group5 group3 group5 group4 group5 group2 group5 group4 group5 group3 \
    group5 group4 group5 ibias ibias}
for {set r 0} {$r < 17} {incr r} {
    set net [lindex $quad_groups $r]
    set mirror [expr {$rows - 1 - $r}]
    set left($r) $net
    set right($r) $net
    set left($mirror) $net
    set right($mirror) $net
}
array set left {17 vss 18 grouph 19 group0 20 ibias 21 group1}
array set right {17 group1 18 ibias 19 ibias 20 ibias 21 ibias}

puts "cotlatch_trim_dac: placing the array"

# Place every unit, dummies included
set all_rows [list $bottom_dummy_y]
for {set r 0} {$r < $rows} {incr r} { lappend all_rows $row_y($r) }
lappend all_rows $top_dummy_y
set k 0
foreach y $all_rows {
    foreach x [list [expr {-$dummy_x}] $dummy_x] {
        place $unit dummy_$k $x $y
        incr k
    }
}
foreach y [list $bottom_dummy_y $top_dummy_y] {
    foreach x [list [expr {-$active_x}] $active_x] {
        place $unit dummy_$k $x $y
        incr k
    }
}
set k 0
for {set r 0} {$r < $rows} {incr r} {
    place $unit unit_$k [expr {-$active_x}] $row_y($r)
    incr k
    place $unit unit_$k $active_x $row_y($r)
    incr k
}

puts "cotlatch_trim_dac: wiring the array"

# Close the poly sheets between rows: dummy columns over the whole height, active columns
# from row to row
for {set i 0} {$i < [llength $all_rows] - 1} {incr i} {
    set low [expr {[lindex $all_rows $i] + 0.55}]
    set high [expr {[lindex $all_rows [expr {$i + 1}]] - 0.55}]
    foreach x [list [expr {-$dummy_x}] $dummy_x] {
        rect poly [expr {$x - 8.0}] $low [expr {$x + 8.0}] $high
    }
}
for {set r 0} {$r < $rows - 1} {incr r} {
    set low [expr {$row_y($r) + 0.55}]
    set high [expr {$row_y([expr {$r + 1}]) - 0.55}]
    foreach x [list [expr {-$active_x}] $active_x] {
        rect poly [expr {$x - 8.0}] $low [expr {$x + 8.0}] $high
    }
}

# Contact the active sheets on ibias in the gaps below the first and above the last row
foreach {gate_y low high} [list $bottom_gate_y 2.24 [expr {$first_row_y - 0.55}] \
        $top_gate_y [expr {$last_row_y + 0.55}] [expr {$top_gate_y + 0.165}]] {
    foreach x [list [expr {-$active_x}] $active_x] {
        rect poly [expr {$x - 8.0}] $low [expr {$x + 8.0}] $high
        foreach dx {-6 -2 2 6} { gate_contact [expr {$x + $dx}] $gate_y }
    }
    rect metal1 [expr {-$active_x - 6.5}] [expr {$gate_y - 0.145}] [expr {$active_x + 6.5}] [expr {$gate_y + 0.145}]
    via1 $track(ibias) $gate_y h v
}

# Join the dummy gates with a poly bar below the bottom row and above the top row, each
# tied to the ring through local interconnect
foreach {bar_low bar_high contact_y ring_y} [list 0.4 0.82 0.625 0 \
        [expr {$top_dummy_y + 0.58}] [expr {$top_dummy_y + 1.0}] [expr {$top_dummy_y + 0.775}] $ring_top] {
    rect poly [expr {-$edge_x + 0.29}] $bar_low [expr {$edge_x - 0.29}] $bar_high
    foreach x [list [expr {-$dummy_x}] [expr {-$active_x}] $active_x $dummy_x] {
        rect polycont [expr {$x - 0.085}] [expr {$contact_y - 0.085}] [expr {$x + 0.085}] [expr {$contact_y + 0.085}]
        rect locali [expr {$x - 0.085}] [expr {min($contact_y - 0.165, $ring_y)}] \
            [expr {$x + 0.085}] [expr {max($contact_y + 0.165, $ring_y)}]
    }
}

# Draw the substrate ring
tapside [expr {-$ring_x}] 0 $ring_x 0
tapside [expr {-$ring_x}] $ring_top $ring_x $ring_top
tapside [expr {-$ring_x}] 0 [expr {-$ring_x}] $ring_top
tapside $ring_x 0 $ring_x $ring_top

# Tap the substrate inside the array, between each dummy and active column and on the axis
# No diffusion may lie 15 um or more from a tap, and the ring alone leaves the middle rows
# and the channel side of the active columns farther away than that. The tap on the axis
# reaches vss through its local interconnect and the dummy rows' metal1.
set tap_low [expr {$bottom_dummy_y - 0.3}]
set tap_high [expr {$top_dummy_y + 0.3}]
foreach sign {-1 1} {
    tapcolumn [expr {$sign * ($active_x + 8.645)}] $tap_low $tap_high
}
tapcolumn 0 $tap_low $tap_high 0
rect locali -0.085 0 0.085 $ring_top
foreach y [list $bottom_dummy_y $top_dummy_y] {
    rect metal1 [expr {-$channel - 0.26}] [expr {$y - 0.13}] [expr {$channel + 0.26}] [expr {$y + 0.13}]
    rect mcon -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
}

# Strap the outer sources of the dummy columns to the ring sides
foreach sign {-1 1} {
    rect metal1 [expr {$sign * ($edge_x - 0.26)}] 0 [expr {$sign * $ring_x}] $ring_top
}

# Run the vss strips between each dummy column and its active column
# On the left the strip narrows past rows 17 and 18, whose outer contacts carry the node
# between the two halves of the half unit.
set strip_outer [expr {$dummy_x - 7.89}]
set strip_inner [expr {$active_x + 8.03}]
set half_low_y [expr {$row_y(17) - 0.64}]
set half_high_y [expr {$row_y(18) + 0.64}]
rect metal1 $strip_outer 0 $strip_inner $ring_top
rect metal1 [expr {-$strip_outer}] 0 [expr {-$strip_inner}] $half_low_y
rect metal1 [expr {-$strip_outer}] $half_high_y [expr {-$strip_inner}] $ring_top
rect metal1 [expr {-$strip_outer}] $half_low_y [expr {-$active_x - 8.46}] $half_high_y
rect metal1 [expr {-$active_x - 8.26}] [expr {$row_y(17) - 0.5}] [expr {-$active_x - 8.03}] [expr {$row_y(18) + 0.5}]
set vss_strip_x [expr {-$active_x - 8.71}]

# Tie the channel-side contacts of the dummy rows, and the source of the lower half unit,
# to the vss strips over their own gates
foreach sign {-1 1} {
    foreach y [list $bottom_dummy_y $top_dummy_y] {
        set x [expr {$sign * ($channel + 0.145)}]
        via1 $x $y v h
        rect metal2 $x [expr {$y - 0.13}] [expr {$sign * abs($vss_strip_x)}] [expr {$y + 0.13}]
        via1 [expr {$sign * abs($vss_strip_x)}] $y v h
    }
}
via1 [expr {-$channel - 0.145}] $row_y(17) v h
rect metal2 $vss_strip_x [expr {$row_y(17) - 0.13}] [expr {-$channel - 0.145}] [expr {$row_y(17) + 0.13}]
via1 $vss_strip_x $row_y(17) v h

# Jump each drain to its track: left units above the row centre, right units below it
for {set r 0} {$r < $rows} {incr r} {
    set y $row_y($r)
    foreach side {left right} sign {-1 1} offset {0.22 -0.22} {
        set net [set ${side}($r)]
        if {![info exists track($net)]} { continue }
        set x $track($net)
        set outer [expr {$sign * ($channel + 0.26)}]
        rect metal1 $outer [expr {$y + $offset - 0.13}] [expr {$x - $sign * 0.16}] [expr {$y + $offset + 0.13}]
        via1 $x [expr {$y + $offset}] h v
        lappend reach($net) [expr {$y + $offset}]
    }
}

# Take ibias to the right edge along the lower gate line
via1 12.0 $bottom_gate_y h h
rect metal2 12.0 [expr {$bottom_gate_y - 0.13}] $right_edge [expr {$bottom_gate_y + 0.13}]
lappend reach(ibias) $bottom_gate_y $top_gate_y

# Switch strip
# Above the ring a band of slots carries, for each switch pair, its group line on metal1,
# the line to the outp switch's gate on metal2 and the line to the outn switch's gate on
# metal3 half a slot higher. The pairs are nested: the outermost pair takes the lowest slot,
# so no riser or gate stub crosses a line of its own layer. Over the band each pair is
# mirrored about the axis, outp right and outn left, and the inverters sit on the right.
puts "cotlatch_trim_dac: drawing the switch strip"
set slot_pitch 0.9
set switch_y [expr {$ring_top + 7.0}]

# Slots from the outside in: group, bit, switch width, switch centre, outp and outn switches,
# inverter p and n
set pairs {
    group5 trim5 2 10.29 xm36 xm37 xm38 xm39
    group4 trim4 1 7.99 xm31 xm32 xm33 xm34
    group3 trim3 0.42 6.48 xm26 xm27 xm28 xm29
    group2 trim2 0.42 5.26 xm21 xm22 xm23 xm24
    group1 trim1 0.42 4.04 xm16 xm17 xm18 xm19
    group0 trim0 0.42 2.82 xm11 xm12 xm13 xm14
    grouph short_inputs 0.42 1.6 xm42 xm43 xm44 xm45
}

# Set the inverter rows
set inverter_tap_y [expr {$ring_top + 6.95}]
set inverter_n_y [expr {$ring_top + 7.6}]
set inverter_p_y [expr {$inverter_n_y + 1.3}]
set inverter_gate_y [expr {$inverter_n_y + 0.535}]
set vdd_y [expr {$inverter_p_y + 0.83}]
set top_edge [expr {$vdd_y + 0.27}]
set out_y [expr {$switch_y + 0.5}]
set line_end 12.0

set s 0
foreach {group bit width centre outp_switch outn_switch p_name n_name} $pairs {
    set slot_y [expr {$ring_top + 0.6 + $slot_pitch * $s}]
    set upper_y [expr {$slot_y + 0.45}]
    set gate_x [expr {$centre + $width / 2.0 + 0.375}]
    set inverter_x [expr {14.0 + 1.6 * $s}]
    set input_x [expr {$inverter_x - 0.75}]
    set output_x [expr {$inverter_x + 0.22}]

    # Place the pair, source down, drain up, gate contact on the outer side
    place $switch($width) $outp_switch [expr {$centre + 0.155}] $switch_y 90
    place $switch($width) $outn_switch [expr {-$centre - 0.155}] $switch_y 270

    # Run the group line and its risers to both sources
    rect metal1 [expr {-$centre - 0.13}] [expr {$slot_y - 0.13}] [expr {$centre + 0.13}] [expr {$slot_y + 0.13}]
    foreach sign {-1 1} {
        rect metal1 [expr {$sign * $centre - 0.13}] $slot_y [expr {$sign * $centre + 0.13}] [expr {$switch_y - 0.105}]
    }
    via1 $track($group) $slot_y h v
    lappend reach($group) $slot_y

    # Take the drains up to the output buses
    foreach sign {-1 1} {
        set x [expr {$sign * $centre}]
        rect metal1 [expr {$x - 0.13}] [expr {$switch_y + 0.105}] [expr {$x + 0.13}] [expr {$out_y + 0.16}]
        via1 $x $out_y v h
    }

    # Drop the gate stubs: the outp gate to the lower line, the outn gate to the upper one
    foreach sign {-1 1} landing [list $upper_y $slot_y] {
        set x [expr {$sign * $gate_x}]
        rect metal1 [expr {$sign * ($gate_x - 0.215)}] [expr {$switch_y - 0.145}] $x [expr {$switch_y + 0.145}]
        rect metal1 [expr {$x - 0.13}] [expr {$landing - 0.16}] [expr {$x + 0.13}] [expr {$switch_y + 0.145}]
        via1 $x $landing v h
    }
    via2 [expr {-$gate_x}] $upper_y

    # Place the inverter, n-channel over the vss tap row and p-channel under the vdd rail
    place $inverter_n $n_name $inverter_x $inverter_n_y
    place $inverter_p $p_name $inverter_x $inverter_p_y

    # Join the gates and bring them out on a tab to the left
    rect poly [expr {$inverter_x - 0.075}] [expr {$inverter_n_y + 0.3}] [expr {$inverter_x + 0.075}] [expr {$inverter_p_y - 0.5}]
    rect poly [expr {$inverter_x - 0.7}] [expr {$inverter_gate_y - 0.165}] [expr {$inverter_x + 0.075}] [expr {$inverter_gate_y + 0.165}]
    gate_contact [expr {$inverter_x - 0.45}] $inverter_gate_y
    rect metal1 [expr {$input_x - 0.13}] [expr {$inverter_gate_y - 0.115}] [expr {$inverter_x - 0.305}] [expr {$inverter_gate_y + 0.115}]

    # Tie the sources to the tap rows
    rect locali [expr {$inverter_x - 0.305}] $inverter_tap_y [expr {$inverter_x - 0.135}] $inverter_n_y
    rect locali [expr {$inverter_x - 0.305}] $inverter_p_y [expr {$inverter_x - 0.135}] $vdd_y

    # Join the drains and drop the output beside the input
    rect metal1 [expr {$output_x - 0.13}] [expr {$inverter_p_y + 0.42}] [expr {$output_x + 0.13}] $inverter_n_y

    # The half pair is steered the other way round: its outp gate takes the inverter's
    # output and its outn gate the input
    if {$bit eq "short_inputs"} {
        set lower_end $output_x
        set lower_from $output_x
        set upper_from $input_x
        set upper_end $right_edge
    } else {
        set lower_end $right_edge
        set lower_from $input_x
        set upper_from $output_x
        set upper_end [expr {$output_x + 0.2}]
    }
    set stub_top($input_x) [expr {$inverter_gate_y + 0.115}]
    set stub_top($output_x) $inverter_n_y
    rect metal1 [expr {$lower_from - 0.13}] [expr {$slot_y - 0.16}] [expr {$lower_from + 0.13}] $stub_top($lower_from)
    via1 $lower_from $slot_y v h
    rect metal1 [expr {$upper_from - 0.13}] [expr {$upper_y - 0.16}] [expr {$upper_from + 0.13}] $stub_top($upper_from)
    via1 $upper_from $upper_y v h
    via2 $upper_from $upper_y
    rect metal2 [expr {$gate_x - 0.16}] [expr {$slot_y - 0.13}] $lower_end [expr {$slot_y + 0.13}]
    rect metal3 -$line_end [expr {$upper_y - 0.2}] $upper_end [expr {$upper_y + 0.2}]
    if {$bit eq "short_inputs"} {
        set pin_y($bit) $upper_y
        set pin_layer($bit) metal3
    } else {
        set pin_y($bit) $slot_y
        set pin_layer($bit) metal2
    }
    incr s
}

# Run the channel tracks over the rows they serve
foreach net $track_nets {
    set low [tcl::mathfunc::min {*}$reach($net)]
    set high [tcl::mathfunc::max {*}$reach($net)]
    rect metal2 [expr {$track($net) - 0.13}] [expr {$low - 0.16}] [expr {$track($net) + 0.13}] [expr {$high + 0.16}]
}

# Shield the output buses from the band with a vss line on metal2
# The metal2 gate lines run on the outp side alone, and without the shield outp carried
# 0.19 fF more than outn. The metal3 gate lines run on left of the axis as far as the
# switches reach, for the same reason.
set shield_y [expr {$switch_y - 0.17}]
rect metal2 -$line_end [expr {$shield_y - 0.07}] $right_edge [expr {$shield_y + 0.07}]
via1 $ring_x $shield_y v h

# Run the output buses and take them up to the top edge, outp right and outn left
foreach sign {-1 1} {
    rect metal2 [expr {$sign * 1.44}] [expr {$out_y - 0.13}] [expr {$sign * 10.45}] [expr {$out_y + 0.13}]
    via2 [expr {$sign * 4.7}] $out_y
    rect metal3 [expr {$sign * 4.7 - 0.2}] [expr {$out_y - 0.2}] [expr {$sign * 4.7 + 0.2}] $top_edge
}

# Tap rows and wells of the inverters
set inverters_left 12.8
set inverters_right 24.8
tapline psd psc [expr {$inverters_left + 0.2}] $ring_x $inverter_tap_y
rect mcon [expr {$ring_x - 0.085}] [expr {$inverter_tap_y - 0.085}] [expr {$ring_x + 0.085}] [expr {$inverter_tap_y + 0.085}]
rect metal1 [expr {$ring_x - 0.145}] $ring_top [expr {$ring_x + 0.145}] [expr {$inverter_tap_y + 0.115}]
rect nwell $inverters_left [expr {$inverter_p_y - 0.73}] $inverters_right $top_edge
tapline nsd nsc [expr {$inverters_left + 0.5}] [expr {$inverters_right - 0.5}] $vdd_y
rect mcon [expr {$inverters_left + 0.8}] [expr {$vdd_y - 0.085}] [expr {$inverters_right - 0.8}] [expr {$vdd_y + 0.085}]
rect metal1 $inverters_left [expr {$vdd_y - 0.2}] $right_edge [expr {$vdd_y + 0.2}]

puts "cotlatch_trim_dac: labelling ports"
pin vdd metal1 30.0 $vdd_y 1
pin vss metal1 0 0 2
pin ibias metal2 [expr {$right_edge - 0.2}] $bottom_gate_y 3
set index 4
foreach bit {trim0 trim1 trim2 trim3 trim4 trim5 short_inputs} {
    pin $bit $pin_layer($bit) [expr {$right_edge - 0.2}] $pin_y($bit) $index
    incr index
}
pin outp metal3 4.7 [expr {$top_edge - 0.2}] 11
pin outn metal3 -4.7 [expr {$top_edge - 0.2}] 12

puts "cotlatch_trim_dac: writing GDS"
select top cell
gds write cotlatch_trim_dac
quit -noprompt
