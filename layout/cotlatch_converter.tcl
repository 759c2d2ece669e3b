# cotlatch converter layout

load cotlatch_converter -silent
box 0 0 0 0

# Read the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Place a generated device with its origin at x y, flipped left to right on request
proc device {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

# Draw a tapped rail across the cell, p taps for vss or n taps for vdd
proc rail {y x1 x2 kind} {
    if {$kind eq "p"} {
        set contact psc
        set implant psd
    } else {
        set contact nsc
        set implant nsd
    }
    set a [expr {$x1 + 0.25}]
    set b [expr {$x2 - 0.25}]
    rect locali $a [expr {$y - 0.085}] $b [expr {$y + 0.085}]
    rect $contact [expr {$a + 0.3}] [expr {$y - 0.085}] [expr {$b - 0.3}] [expr {$y + 0.085}]
    rect $implant $a [expr {$y - 0.125}] $b [expr {$y + 0.125}]
    rect mcon [expr {$a + 0.3}] [expr {$y - 0.085}] [expr {$b - 0.3}] [expr {$y + 0.085}]
    rect m1 $x1 [expr {$y - 0.23}] $x2 [expr {$y + 0.23}]
}

# Join the two fingers of a device whose gate contacts alternate, with a poly bar below
# its diffusion; contact names the side of the centre that has the lower contact
proc gate_bar {x bottom contact} {
    set near [expr {$contact * 0.405}]
    set far [expr {-$contact * 0.315}]
    rect poly [expr {$x + min($near, $far)}] [expr {$bottom - 0.44}] \
        [expr {$x + max($near, $far)}] [expr {$bottom - 0.09}]
}

# Generate the devices
# Single fingers take their gate contact at one end, bottom or top; the two-finger
# devices share their drain, as the schematic's junction areas assume, and alternate
# their contacts.
puts "cotlatch_converter: generating devices"
proc unit {type w l nf {contact bottom}} {
    if {$contact eq "bottom"} {
        set ends {topc 0 botc 1}
    } else {
        set ends {topc 1 botc 0}
    }
    return [magic::gencell_makecell sky130::sky130_fd_pr__$type \
        w $w l $l nf $nf guard 0 full_metal 1 {*}$ends]
}
set n_pair [unit nfet_01v8 1.5 0.15 1]
set n_tail [unit nfet_01v8 4 0.5 1]
set n_diode [unit nfet_01v8 2 0.5 1]
set n_mirror [unit nfet_01v8 2 0.15 1 top]
set n_inverter [unit nfet_01v8 1.5 0.15 1 top]
set p_load [unit pfet_01v8 2 0.15 1 top]
set p_mirror [unit pfet_01v8 4 0.15 2]
set p_inverter [unit pfet_01v8 3 0.15 2]
load cotlatch_converter

# Set the cell edges and rows
# An n row is given by the bottom of its diffusion, a p row by its top. A one-finger
# device's gate pad sits 0.275 um (n) or 0.32 um (p) beyond its diffusion.
set left -7.1
set right 7.1
set vss_rail 0
set vdd_rail 17.0
set tail_row 1.0
set pair_row 8.3
set pair_top [expr {$pair_row + 1.5}]
set stage_top [expr {$pair_row + 2.0}]
set load_top 15.6
set mirror_bottom [expr {$load_top - 4.0}]
set inverter_bottom 12.0
set tail_gate [expr {$tail_row - 0.275}]
set pair_gate [expr {$pair_row - 0.275}]
set upper_gate [expr {$stage_top + 0.275}]
set load_gate [expr {$load_top + 0.32}]
set inverter_gate [expr {$inverter_bottom - 0.32}]

# Place an n device by the bottom or the top of its diffusion
proc nplace {cell name x bottom w} {
    device $cell $name $x [expr {$bottom + $w / 2.0 - 0.155}]
}
proc ntop {cell name x top w} {
    device $cell $name $x [expr {$top - $w / 2.0 + 0.155}]
}

# Place a p device by the top or the bottom of its diffusion; a two-finger device has its
# origin at the centre of its diffusion
proc pplace {cell name x top w} {
    device $cell $name $x [expr {$top - $w / 2.0 + 0.18}]
}
proc pbottom {cell name x bottom w} {
    device $cell $name $x [expr {$bottom + $w / 2.0 - 0.18}]
}
proc ppair {cell name x bottom w {orientation 0}} {
    device $cell $name $x [expr {$bottom + $w / 2.0}] $orientation
}

puts "cotlatch_converter: placing devices"

# The input pair, its loads and the mirror pair M7 M8 are mirror-symmetric about x = 0,
# with M1 and M2, M5 and M6, M7 and M8 exchanged, so that inp and inn, left and right
# see the same wiring. The inverter and M9 stand left of M7, so that stage, the one
# high-impedance node, stays a few um long; turn crosses the cell instead, being a diode
# node. The right part of the cell is left empty to keep the pair on the cell's axis.

# Rails and n-well
rail $vss_rail $left $right p
rail $vdd_rail $left $right n
rect nwell $left [expr {$mirror_bottom - 0.18}] $right [expr {$vdd_rail + 0.35}]

# Tail row: M3 M4 M3
nplace $n_tail xm3a -1.35 $tail_row 4
nplace $n_diode xm4 0 $tail_row 2
nplace $n_tail xm3b 1.35 $tail_row 4

# Pair row, interdigitated M1 M2 | M1 M2
foreach {x name} {-1.5 xm1a -0.5 xm2a 0.5 xm1b 1.5 xm2b} {
    nplace $n_pair $name $x $pair_row 1.5
}

# Load row, M7 | M5 M6 | M5 M6 | M8, M8 flipped so that its gate contacts mirror M7's
ppair $p_mirror xm7 -2.8 $mirror_bottom 4
foreach {x name} {-1.5 xm5a -0.5 xm6a 0.5 xm5b 1.5 xm6b} {
    pplace $p_load $name $x $load_top 2
}
ppair $p_mirror xm8 2.8 $mirror_bottom 4 h

# Output stage: M10 and M9 beside the pair, the inverter in a column left of them
ntop $n_mirror xm10 -2.6 $stage_top 2
ntop $n_mirror xm9 -3.6 $stage_top 2
ntop $n_inverter xm12 -4.75 $stage_top 1.5
ppair $p_inverter xm11 -4.75 $inverter_bottom 3

puts "cotlatch_converter: wiring"

# Tie the tail sources to the vss bus, and the bus to the rail at both ends
# The left end rises on metal3 past the input lines to their shields and to the
# output stage's vss bus.
set vss_bus [expr {$tail_row + 0.75}]
set vss_riser -2.8
set stage_vss [expr {$pair_row - 0.7}]
hline m2 $vss_bus [expr {$vss_riser - 0.16}] 2.46 0.32
foreach x {-0.955 0.395 0.955} { via1 $x $vss_bus }
via1 $vss_riser $vss_rail
via2 $vss_riser $vss_rail
via2 $vss_riser $vss_bus
vline m2 2.3 [expr {$vss_rail - 0.16}] [expr {$vss_bus + 0.16}] 0.32
via1 2.3 $vss_rail

# Join the tail and diode gates on the ibias bar, with the diode drain, and take ibias
# down to the bottom edge
rect m1 -1.58 [expr {$tail_gate - 0.115}] 1.58 [expr {$tail_gate + 0.115}]
rect m1 -0.51 [expr {$tail_gate - 0.115}] -0.28 $tail_row
via1 0 $tail_gate
rect m2 -0.16 [expr {$vss_rail - 0.23}] 0.16 $tail_gate

# Take the tail drains up to the pair's sources on two trunks and a metal3 line, which
# keeps source two layers above the drain columns it crosses
set source_line [expr {$pair_row + 0.3}]
set tail_via [expr {$tail_row + 2.5}]
hline m3 $source_line -1.945 1.945
foreach x {-1.28 -0.28 0.28 1.28} {
    via1 $x $source_line
    via2 $x $source_line
}
foreach x {-1.745 1.745} {
    via1 $x $tail_via
    via2 $x $tail_via
    vline m3 $x [expr {$tail_via - 0.2}] [expr {$source_line + 0.2}]
}

# Run the input lines from the left edge under the pair, with a vss shield on each side
# Every gate strap runs down to the lower signal line, so inp and inn carry the same metal.
# inn drives the M1 side, whose mirror M7 pulls stage up, so one inverter gives out in
# phase with inp.
set shield_low [expr {$pair_row - 2.8}]
set inn_line [expr {$pair_row - 2.3}]
set inp_line [expr {$pair_row - 1.8}]
set shield_high [expr {$pair_row - 1.3}]
set line_end 1.5
foreach y [list $shield_low $inn_line $inp_line $shield_high] {
    hline m2 $y $left [expr {$line_end + 0.16}] 0.32
}
via2 $vss_riser $shield_low
via2 $vss_riser $shield_high
foreach {x line} [list -1.5 $inn_line -0.5 $inp_line 0.5 $inn_line 1.5 $inp_line] {
    rect m1 [expr {$x - 0.13}] [expr {$inn_line - 0.16}] [expr {$x + 0.13}] $pair_gate
    via1 $x $line
}

# Join the pair drains to the load drains on straight columns, and each side's two
# columns on a bus over the pair
# Sources face each other between the units, so no left column runs beside a right one.
set left_join [expr {$pair_row + 1.1}]
set right_join [expr {$pair_row + 1.6}]
foreach x {-1.72 -0.72 0.72 1.72} {
    vline m1 $x $pair_top [expr {$load_top - 2.0}] 0.23
}
hline m2 $left_join -1.88 0.88 0.32
via1 -1.72 $left_join
via1 0.72 $left_join
hline m2 $right_join -0.88 1.88 0.32
via1 -0.72 $right_join
via1 1.72 $right_join

# Tie each diode load's drain to its gate pad, and the M7 and M8 gates to the nearest load
foreach x {-1.72 -0.72 0.72 1.72} {
    vline m1 $x $load_top [expr {$load_gate + 0.115}] 0.23
}
rect m1 -2.705 [expr {$load_gate - 0.115}] -1.355 [expr {$load_gate + 0.115}]
rect m1 1.355 [expr {$load_gate - 0.115}] 2.705 [expr {$load_gate + 0.115}]
gate_bar -2.8 $mirror_bottom -1
gate_bar 2.8 $mirror_bottom 1

# Widen the lower gate pads of M7 and M8 and the upper one of M11, which alone are under
# the metal1 minimum area
set pad_low [expr {$mirror_bottom - 0.435}]
set pad_high [expr {$mirror_bottom - 0.205}]
rect m1 -3.4 $pad_low -2.895 $pad_high
rect m1 2.895 $pad_low 3.4 $pad_high
set inverter_top [expr {$inverter_bottom + 3.0}]
rect m1 -4.605 [expr {$inverter_top + 0.205}] -4.15 [expr {$inverter_top + 0.435}]

# Tie the load row's sources to the vdd bus, with the inverter's source on a bus of its own
set vdd_bus [expr {$load_top - 1.0}]
set inverter_vdd [expr {$inverter_bottom + 1.5}]
hline m2 $vdd_bus -3.86 3.86 0.32
foreach x {-3.28 -2.32 -1.28 -0.28 0.28 1.28 2.32 3.28} { via1 $x $vdd_bus }
hline m2 $inverter_vdd -5.39 -3.54 0.32
foreach x {-5.23 -4.27} { via1 $x $inverter_vdd }
vline m2 -3.7 [expr {$inverter_vdd - 0.16}] [expr {$vdd_rail + 0.16}] 0.32
vline m2 3.7 [expr {$vdd_bus - 0.16}] [expr {$vdd_rail + 0.16}] 0.32
via1 -3.7 $vdd_rail
via1 3.7 $vdd_rail

# Tie the output stage's sources to its vss bus
# M9, M10 and M12 end above the bus, so their sources come down on straps.
hline m2 $stage_vss -4.69 [expr {$vss_riser + 0.16}] 0.32
foreach {x top} [list -3.38 [expr {$stage_top - 1.5}] -2.82 [expr {$stage_top - 1.5}] \
        -4.53 [expr {$stage_top - 1.2}]] {
    vline m1 $x [expr {$stage_vss - 0.16}] $top 0.23
    via1 $x $stage_vss
}
via2 $vss_riser $stage_vss
vline m3 $vss_riser [expr {$vss_rail - 0.2}] [expr {$stage_vss + 0.2}]

# Join the M9 and M10 gates on the turn bar, with the M10 drain
rect m1 -3.745 [expr {$upper_gate - 0.115}] -2.455 [expr {$upper_gate + 0.115}]
rect m1 -2.495 $stage_top -2.265 [expr {$upper_gate + 0.115}]

# Run turn from the M8 drain across the cell on metal3 to the turn bar
# The via onto the bar takes its metal1 across, clear of the M9 source below it.
set turn_via [expr {$mirror_bottom + 0.3}]
via1_horizontal -3.1 $upper_gate
via2 -3.1 $upper_gate
hline m3 $upper_gate -3.3 3.0
via1 2.8 $turn_via
via2 2.8 $turn_via
vline m3 2.8 [expr {$upper_gate - 0.2}] [expr {$turn_via + 0.2}]

# Join the M9 drain, the M7 drain and the inverter's gates on stage
set stage_line [expr {($upper_gate + $inverter_gate) / 2.0}]
set stage_low [expr {$stage_top - 0.3}]
rect m1 -5.0 [expr {$upper_gate - 0.115}] -4.74 [expr {$inverter_gate + 0.115}]
gate_bar -4.75 $inverter_bottom -1
via1 -3.82 $stage_low
vline m2 -3.82 [expr {$stage_low - 0.16}] [expr {$stage_line + 0.16}] 0.32
hline m2 $stage_line -4.91 -2.64 0.32
via1 -4.75 $stage_line
vline m2 -2.8 [expr {$stage_line - 0.16}] [expr {$turn_via + 0.16}] 0.32
via1 -2.8 $turn_via

# Collect out from the inverter's drains on a metal3 trunk left of it, and run it over the
# top to the right edge
set out_trunk -5.4
set out_high [expr {$inverter_bottom + 1.0}]
set out_line [expr {$load_gate + 0.53}]
foreach {x y} [list -4.97 $stage_low -4.75 $out_high] {
    via1 $x $y
    hline m2 $y [expr {$out_trunk - 0.185}] [expr {$x + 0.16}] 0.32
    via2 $out_trunk $y
}
vline m3 $out_trunk [expr {$stage_low - 0.2}] [expr {$out_line + 0.2}]
hline m3 $out_line [expr {$out_trunk - 0.2}] $right

puts "cotlatch_converter: labelling ports"
pin vdd m1 0 $vdd_rail 1
pin vss m1 0 $vss_rail 2
pin ibias m2 0 [expr {$vss_rail - 0.13}] 3
pin inp m2 [expr {$left + 0.1}] $inp_line 4
pin inn m2 [expr {$left + 0.1}] $inn_line 5
pin out m3 [expr {$right - 0.1}] $out_line 6

puts "cotlatch_converter: writing GDS"
select top cell
gds write cotlatch_converter
quit -noprompt
