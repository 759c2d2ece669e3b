# cotlatch latch layout

load cotlatch_latch -silent
box 0 0 0 0

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Place a generated device with its origin at x y, flipped left to right on request
proc place {cell name x y {orientation 0}} {
    box 0 0 0 0
    getcell $cell $orientation child 0 0 parent ${x}um ${y}um
    identify $name
}

# Drop a via from metal1 to a metal2 bus
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Drop a via from metal2 to metal3
proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Run a horizontal metal2 bus
proc bus {y x1 x2} {
    rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.16}] [expr {$x2 + 0.16}] [expr {$y + 0.16}]
}

# Run a vertical metal3 trunk
proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
}

# Drop a metal1 stub from a gate pad to a bus, with its via
proc stub {x top y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] $top
    via1 $x $y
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
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Generate the devices
puts "cotlatch_latch: generating devices"
set unit [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 0.15 nf 1 guard 0 full_metal 1 topc 0 botc 1]
set clock [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 0.15 nf 4 guard 0 full_metal 1]
set tail8 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.5 nf 8 guard 0 full_metal 1 topc 0 botc 1]
set tail4 [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 5 l 0.5 nf 4 guard 0 full_metal 1 topc 0 botc 1]
set diode [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 4 l 0.5 nf 1 guard 0 full_metal 1 topc 0 botc 1]
set loads [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_1p41 \
    w 1.41 l 3.0 nx 4 guard 1 full_metal 1]
load cotlatch_latch

# Set the row heights, each the bottom of its diffusion
set ring_top 31.2
set tail_low 0.8
set tail_high 6.7
set clock_row 13.3
set cross_row 19.5
set track_row 25.3

# Set the trunk positions: qn left and qp right carry the loads, the other two close each
# output's half that lies across the axis. Keep the two trunks of a side 1.7 um
# apart, since their coupling counts twice in the regeneration.
set qn_left -1.3
set qp_right 1.3
set qp_left -3.0
set qn_right 3.0
set track_trunk 4.2
set link 4.6

puts "cotlatch_latch: placing devices"

# The cell is mirror-symmetric about x = 0. Every device left of the axis has its
# mirror image on the right with qp and qn, dp and dn exchanged, so each output's
# wiring on one side is the image of the other output's wiring on the other side.
# Coordinates are um on the 5 nm grid.

# Draw the substrate ring, its top side shared with the load array's guard ring
tapside -5.3 0 5.3 0
tapside -5.3 $ring_top 5.3 $ring_top
tapside -5.3 0 -5.3 $ring_top
tapside 5.3 0 5.3 $ring_top

# Place the loads in one array, dummies at both ends so each load sees a neighbour on each side
place $loads loads 0 [expr {$ring_top + 4.145}]

# Interdigitate the track pair, M1 M2 | M1 M2, with the neutralizing dummies as the
# row's end devices, M10 left and M9 right
foreach {x name} {-2.5 m10 -1.5 m1a -0.5 m2a 0.5 m1b 1.5 m2b 2.5 m9} {
    place $unit $name $x [expr {$track_row + 1.845}]
}

# Place the cross pair on a common centroid, M3 M4 M4 M3 | M4 M3 M3 M4
# The wiring picks each unit's drain side so that neighbouring units face each other
# with sources or with drains of one output.
foreach {x name} {-3.5 m3a -2.5 m4a -1.5 m4b -0.5 m3b 0.5 m4c 1.5 m3c 2.5 m3d 3.5 m4d} {
    place $unit $name $x [expr {$cross_row + 1.845}]
}

# Place the clock pair symmetrically, M5 M6 | M6 M5, the right half flipped so its
# gate contacts mirror the left
set clock_units {-3.735 m5a 0 -1.245 m6a 0 1.245 m6b h 3.735 m5b h}
foreach {x name orientation} $clock_units {
    place $clock $name $x [expr {$clock_row + 2.0}] $orientation
}

# Place the tail mirror in one array with its diode at the centre: M7 over M7 M8 M7
place $tail8 m7a 0 [expr {$tail_high + 2.345}]
place $tail4 m7b -2.56 [expr {$tail_low + 2.345}]
place $diode m8 0 [expr {$tail_low + 1.845}]
place $tail4 m7c 2.56 [expr {$tail_low + 2.345}]

puts "cotlatch_latch: wiring"

# Join the clock gates with a poly bar below, since the fingers alternate their contacts
foreach {x name orientation} $clock_units {
    set y $clock_row
    rect poly [expr {$x - 0.885}] [expr {$y - 0.44}] [expr {$x + 0.885}] [expr {$y - 0.09}]
    if {$x < 0} {
        set near -0.865
        set far 0.385
    } else {
        set near -0.385
        set far 0.865
    }
    rect metal1 [expr {$x + $near}] [expr {$y - 0.39}] [expr {$x + $far}] [expr {$y - 0.16}]

    # Join the upper contacts too, which alone are under the metal1 minimum area
    rect metal1 [expr {$x - $far}] [expr {$y + 4.16}] [expr {$x - $near}] [expr {$y + 4.39}]
}

# Tie the tail gates and the diode to one ibias bar per row
rect metal1 [expr {-$link - 0.16}] [expr {$tail_low - 0.39}] [expr {$link + 0.16}] [expr {$tail_low - 0.16}]
rect metal1 [expr {-$link - 0.16}] [expr {$tail_high - 0.39}] [expr {$link + 0.16}] [expr {$tail_high - 0.16}]
rect metal1 -0.51 [expr {$tail_low - 0.39}] -0.28 $tail_low
foreach x [list [expr {-$link}] $link] {
    via1 $x [expr {$tail_low - 0.275}]
    via2 $x [expr {$tail_low - 0.275}]
    via1 $x [expr {$tail_high - 0.275}]
    via2 $x [expr {$tail_high - 0.275}]
    trunk $x [expr {$tail_low - 0.275}] [expr {$tail_high - 0.275}]
}

# Wire the lower tail row to its vss and tail buses
set vss_low [expr {$tail_low + 0.8}]
set tail_bus_low [expr {$tail_low + 2.6}]
bus $vss_low -5.3 5.3
bus $tail_bus_low -3.35 3.35
foreach x {-4.14 -2.56 -0.98 0.395 0.98 2.56 4.14} { via1 $x $vss_low }
foreach x {-3.35 -1.77 1.77 3.35} { via1 $x $tail_bus_low }

# Wire the upper tail row
set vss_high [expr {$tail_high + 1.3}]
set tail_bus_high [expr {$tail_high + 3.5}]
bus $vss_high -5.3 5.3
bus $tail_bus_high -2.37 2.37
foreach x {-3.16 -1.58 0 1.58 3.16} { via1 $x $vss_high }
foreach x {-2.37 -0.79 0.79 2.37} { via1 $x $tail_bus_high }

# Tie both vss buses to the ring
foreach x {-5.3 5.3} {
    via1 $x $vss_low
    via1 $x $vss_high
}

# Wire the clock row: tail, track and hold buses over the devices, clock lines below
set tail_bus [expr {$clock_row + 0.8}]
set track_bus [expr {$clock_row + 2.0}]
set hold_bus [expr {$clock_row + 3.2}]
bus $tail_bus -4.695 4.695
bus $track_bus -4.215 4.215
bus $hold_bus -1.725 1.725
foreach x {-4.695 -3.735 -2.775 -2.205 -1.245 -0.285 0.285 1.245 2.205 2.775 3.735 4.695} {
    via1 $x $tail_bus
}
foreach x {-4.215 -3.255 3.255 4.215} { via1 $x $track_bus }
foreach x {-1.725 -0.765 0.765 1.725} { via1 $x $hold_bus }
set ck_track_bus [expr {$clock_row - 0.75}]
set ck_hold_bus [expr {$clock_row - 1.25}]
bus $ck_track_bus -3.735 3.735
bus $ck_hold_bus -1.245 1.245
foreach x {-3.735 3.735} { stub $x [expr {$clock_row - 0.16}] $ck_track_bus }
foreach x {-1.245 1.245} { stub $x [expr {$clock_row - 0.16}] $ck_hold_bus }

# Run the tail trunk on the axis, lower row to clock row
foreach y [list $tail_bus_low $tail_bus_high $tail_bus] { via2 0 $y }
trunk 0 $tail_bus_low $tail_bus

# Wire the cross row: sources on hold, drains on the two output buses of each half
set hold_cross [expr {$cross_row + 0.75}]
set other_cross [expr {$cross_row + 2.5}]
set own_cross [expr {$cross_row + 3.45}]
bus $hold_cross -3.28 3.28
foreach x {-3.28 -2.72 -1.28 -0.28 0.28 1.28 2.72 3.28} { via1 $x $hold_cross }
bus $own_cross -3.72 -0.72
bus $own_cross 0.72 3.72
foreach x {-3.72 -0.72 0.72 3.72} { via1 $x $own_cross }
bus $other_cross $qp_left -1.72
bus $other_cross 1.72 $qn_right
foreach x {-2.28 -1.72 1.72 2.28} { via1 $x $other_cross }

# Wire the cross gates: the upper line takes the outer and inner units of each half, the
# lower line the middle two
set gate_upper [expr {$cross_row - 0.75}]
set gate_lower [expr {$cross_row - 1.45}]
bus $gate_upper -3.5 -0.5
bus $gate_upper 0.5 3.5
bus $gate_lower -2.5 $qn_left
bus $gate_lower $qp_right 2.5
foreach x {-3.5 -0.5 0.5 3.5} { stub $x [expr {$cross_row - 0.16}] $gate_upper }
foreach x {-2.5 -1.5 1.5 2.5} { stub $x [expr {$cross_row - 0.16}] $gate_lower }

# Run the hold trunk on the axis, cross row to clock row
via2 0 $hold_cross
via2 0 $hold_bus
trunk 0 $hold_bus $hold_cross

# Wire the track row: sources on track, drains on the two output buses of each half
set track_line [expr {$track_row + 0.75}]
set other_track [expr {$track_row + 2.5}]
set own_track [expr {$track_row + 3.45}]
bus $track_line -$track_trunk $track_trunk
foreach x {-1.28 -0.28 0.28 1.28} { via1 $x $track_line }
bus $own_track -2.72 $qn_left
bus $own_track $qp_right 2.72
foreach x {-2.72 -2.28 -1.72 1.72 2.28 2.72} { via1 $x $own_track }
bus $other_track $qp_left -0.72
bus $other_track 0.72 $qn_right
foreach x {-0.72 0.72} { via1 $x $other_track }

# Run the track trunks, track row to clock row
foreach x [list [expr {-$track_trunk}] $track_trunk] {
    via2 $x $track_line
    via2 $x $track_bus
    trunk $x $track_bus $track_line
}

# Wire the data gates: dp on the upper line left of the axis and on the lower line right of
# it, dn the other way round; the two lines swap at the axis, dp over a metal3 bridge
set data_upper [expr {$track_row - 0.75}]
set data_lower [expr {$track_row - 1.45}]
bus $data_upper -1.5 -0.5
bus $data_lower -2.5 0
rect metal2 -0.16 [expr {$data_lower - 0.16}] 0.16 [expr {$data_upper + 0.16}]
bus $data_upper 0 1.5
bus $data_lower 0.5 2.5
via2 -0.5 $data_upper
via2 0.5 $data_lower
rect metal3 -0.665 [expr {$data_lower - 0.2}] 0.665 [expr {$data_upper + 0.2}]
foreach x {-1.5 1.5} { stub $x [expr {$track_row - 0.16}] $data_upper }
foreach x {-2.5 -0.5 0.5 2.5} { stub $x [expr {$track_row - 0.16}] $data_lower }

# Run the output trunks and the two jumpers that close them across the axis
set load_tap [expr {$ring_top + 1.6}]
set jumper_qn [expr {$ring_top - 1.4}]
set jumper_qp [expr {$ring_top - 0.7}]
bus $jumper_qn $qn_left $qn_right
bus $jumper_qp $qp_left $qp_right
foreach {x jumper} [list $qn_left $jumper_qn $qn_right $jumper_qn $qp_left $jumper_qp $qp_right $jumper_qp] {
    via2 $x $jumper
}
foreach x [list $qn_left $qp_right] {
    via1 $x $load_tap
    via2 $x $load_tap
    foreach y [list $own_track $own_cross $gate_lower] { via2 $x $y }
    trunk $x $gate_lower $load_tap
}
foreach x [list $qp_left $qn_right] {
    foreach y [list $other_track $other_cross $gate_upper] { via2 $x $y }
    trunk $x $gate_upper $jumper_qp
}

# Tie the load tops to the vdd rail and short the dummies to it
set vdd_rail [expr {$ring_top + 6.65}]
rect metal2 -3.6 [expr {$vdd_rail - 0.65}] 3.6 [expr {$vdd_rail + 0.65}]
foreach x {-2.835 -0.945 0.945 2.835} {
    foreach dx {-0.4 0 0.4} {
        foreach dy {-0.4 0 0.4} { via1 [expr {$x + $dx}] [expr {$vdd_rail + $dy}] }
    }
}
foreach x {-2.835 2.835} {
    rect metal1 [expr {$x - 0.235}] [expr {$ring_top + 0.6}] [expr {$x + 0.235}] [expr {$ring_top + 7.69}]
}

puts "cotlatch_latch: labelling ports"
pin vdd metal2 0 $vdd_rail 1
pin vss metal2 -1.8 $vss_low 2
pin ibias metal1 0 [expr {$tail_low - 0.275}] 3
pin dp metal2 -1.0 $data_upper 4
pin dn metal2 -2.0 $data_lower 5
pin ck_track metal2 -2.5 $ck_track_bus 6
pin ck_hold metal2 -0.6 $ck_hold_bus 7
pin qp metal3 $qp_right [expr {$ring_top - 3.0}] 8
pin qn metal3 $qn_left [expr {$ring_top - 3.0}] 9

puts "cotlatch_latch: writing GDS"
select top cell
gds write cotlatch_latch
quit -noprompt
