# Preamplifier layout

# Start an empty top cell
puts "cotlatch_preamp: drawing"
drc off
units internal
cellname create cotlatch_preamp
load cotlatch_preamp -silent

# Convert microns to internal units of 5 nm
proc internal {microns} {
    return [expr {int(round($microns * 200.0))}]
}

# Paint a rectangle in microns; side -1 mirrors it onto the left half
set side 1
proc rect {layer x0 y0 x1 y1} {
    set a [internal [expr {$::side * $x0}]]
    set b [internal [expr {$::side * $x1}]]
    if {$a > $b} {lassign [list $b $a] a b}
    set c [internal $y0]
    set d [internal $y1]
    if {$c > $d} {lassign [list $d $c] c d}
    box values ${a}i ${c}i ${b}i ${d}i
    paint $layer
}

# Draw a local interconnect to metal1 contact with its metal1 enclosure
proc mcon {x0 y0 x1 y1} {
    rect mcon $x0 $y0 $x1 $y1
    rect m1 [expr {$x0 - 0.06}] [expr {$y0 - 0.03}] [expr {$x1 + 0.06}] [expr {$y1 + 0.03}]
}

# Draw a via1 centred at x y, at least 0.26 um a side
# Metal1 gets its wider enclosure across the via and metal2 along it; a via on a vertical stripe
# takes them the other way round, so neighbouring stripes keep their spacing.
proc via1 {x y {width 0.26} {height 0.26} {along horizontal}} {
    set x0 [expr {$x - $width / 2.0}]
    set x1 [expr {$x + $width / 2.0}]
    set y0 [expr {$y - $height / 2.0}]
    set y1 [expr {$y + $height / 2.0}]
    rect via1 $x0 $y0 $x1 $y1
    if {$along eq "horizontal"} {
        rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
        rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    } else {
        rect m2 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
        rect m1 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    }
}

# Draw a via1 on a vertical stripe
proc stripe_via {x y height} {
    via1 $x $y 0.26 $height vertical
}

# Draw a via2 centred at x y, at least 0.28 um a side
proc via2 {x y {width 0.28} {height 0.28}} {
    set x0 [expr {$x - $width / 2.0}]
    set x1 [expr {$x + $width / 2.0}]
    set y0 [expr {$y - $height / 2.0}]
    set y1 [expr {$y + $height / 2.0}]
    rect via2 $x0 $y0 $x1 $y1
    rect m2 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect m3 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
}

# Draw a vertical metal3 trunk, 0.4 um wide
proc trunk {x y0 y1} {
    rect m3 [expr {$x - 0.2}] $y0 [expr {$x + 0.2}] $y1
}

# Draw a horizontal metal2 line of a given height
proc line {y x0 x1 {height 0.3}} {
    rect m2 $x0 [expr {$y - $height / 2.0}] $x1 [expr {$y + $height / 2.0}]
}

# Label a port or a named net on a metal layer
proc net_label {text layer x y} {
    set a [internal [expr {$::side * $x}]]
    set b [internal $y]
    box values [expr {$a - 10}]i [expr {$b - 10}]i [expr {$a + 10}]i [expr {$b + 10}]i
    label $text c $layer
}

# Make a kit device and place its centre at x y; the left half gets the mirror image
proc device {instance type x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$args]
    set orientation [expr {$::side < 0 ? "h" : "0"}]
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [internal [expr {$::side * $x}]]i [internal $y]i
    identify $instance
    select clear
}

# Supply trunks
set vss_trunk -19.6
set vdd_trunk -20.4

# Input short
# The gp half on the left is the mirror image of the gn half on the right, so both gate nodes see
# the same wiring. The procedures take coordinates of the right half, and side picks the half.
puts "cotlatch_preamp: input short"
set switch_row -3.5
set node_trunk 5.9
set run_strap 2.3
set calibrate_strap 3.1
set series_strap 3.9
set outer_strap 4.7
set series_n_x $node_trunk
set short_n_x 14.27
set short_p_x 25.855
set series_p_x 33.625

# Draw one switch of 8 um fingers, its gate joined on one side to a control strap
# Metal1 covers the node-side stripes over their lower part only and the pin-side stripes over
# their upper part only, so the node and pin metal never run side by side. Local interconnect
# carries the current along the rest of each finger, which adds about 10 ohm to a series switch.
# A short switch splits its pin-side stripes: the outer ones and every second inner one go with
# the body to pin_strap, the rest to other_strap, so that half its fingers reach each pin.
proc input_switch {instance type x fingers gate_side gate_strap pin_strap {other_strap {}}} {
    global switch_row
    set row $switch_row
    if {$type eq "nfet_01v8"} {set pad 4.275} else {set pad 4.32}
    set outer [expr {0.24 * $fingers}]
    set ring [expr {$outer + 0.57}]
    device $instance $type $x $row w 8 l 0.15 nf $fingers guard 1 full_metal 1 viasrc +45 viadrn -45

    # Tie the body ring to the outer stripes
    foreach sign {-1 1} {
        rect li [expr {$x + $sign * ($outer - 0.085)}] [expr {$row + 1.0}] \
            [expr {$x + $sign * ($ring + 0.085)}] [expr {$row + 2.0}]
    }

    # Join the gate contacts, top and bottom, on a riser to the control strap
    set riser [expr {$x + $gate_side * ($ring + 0.5)}]
    set top_first [expr {$x - $outer + 0.72}]
    set top_last [expr {$x + $outer - 0.24}]
    set bottom_first [expr {$x - $outer + 0.24}]
    set bottom_last [expr {$x + $outer - 0.72}]
    rect m1 [expr {min($top_first - 0.145, $riser)}] [expr {$row + $pad - 0.115}] \
        [expr {max($top_last + 0.145, $riser)}] [expr {$row + $pad + 0.115}]
    rect m1 [expr {min($bottom_first - 0.145, $riser)}] [expr {$row - $pad - 0.115}] \
        [expr {max($bottom_last + 0.145, $riser)}] [expr {$row - $pad + 0.115}]
    rect m1 [expr {$riser - 0.15}] [expr {$row - $pad - 0.115}] [expr {$riser + 0.15}] [expr {$gate_strap + 0.2}]
    via1 $riser $gate_strap 0.26 0.26 vertical

    # Collect the pin-side stripes at the top and rise to the pin strap
    set top [expr {$row + 3.3}]
    set step [expr {$other_strap eq "" ? 2 : 4}]
    rect m2 [expr {$x - $outer - 0.18}] [expr {$top - 0.15}] [expr {$x + $outer + 0.18}] [expr {$top + 0.15}]
    for {set k 0} {$k <= $fingers} {incr k $step} {
        stripe_via [expr {$x - $outer + 0.48 * $k}] $top 0.3
    }
    via2 $x $top
    trunk $x $top $pin_strap
    via2 $x $pin_strap

    # Collect the other stripes just below and rise to the other pin's strap
    if {$other_strap ne ""} {
        set lower [expr {$row + 2.7}]
        set first [expr {$x - $outer + 0.96}]
        set last [expr {$x + $outer - 0.96}]
        rect m2 [expr {$first - 0.18}] [expr {$lower - 0.15}] [expr {$last + 0.18}] [expr {$lower + 0.15}]
        for {set k 2} {$k < $fingers} {incr k 4} {
            stripe_via [expr {$x - $outer + 0.48 * $k}] $lower 0.3
        }
        via2 $first $lower
        trunk $first $lower $other_strap
        via2 $first $other_strap
    }

    # Take the node-side stripes down to the gate-node line
    for {set k 1} {$k < $fingers} {incr k 2} {
        stripe_via [expr {$x - $outer + 0.48 * $k}] [expr {$row - 3.3}] 0.3
    }
}

# Draw one half: series gate pair next to the axis, shorting pair outside it
# The p-channel switches stand 4.6 um clear of the deep n-well, as its spacing rule asks, and the
# supply trunks run up through that gap.
proc switch_half {names} {
    global switch_row node_trunk run_strap calibrate_strap series_strap outer_strap
    global series_n_x short_n_x short_p_x series_p_x
    lassign $names series_n short_n short_p series_p
    input_switch $series_n nfet_01v8 $series_n_x 12 -1 $run_strap $series_strap
    input_switch $short_n nfet_01v8 $short_n_x 8 1 $calibrate_strap $series_strap $outer_strap
    input_switch $short_p pfet_01v8 $short_p_x 8 -1 $run_strap $series_strap $outer_strap
    input_switch $series_p pfet_01v8 $series_p_x 12 1 $calibrate_strap $series_strap

    # Run the gate-node line under the switches and its trunk down to the input pair
    set y [expr {$switch_row - 3.3}]
    line $y [expr {$series_n_x - 2.58}] [expr {$series_p_x + 2.58}]
    via2 $node_trunk $y
    trunk $node_trunk -29.75 [expr {$y + 0.15}]

    # Split the isolated p-wells of the two n-channel switches
    set bottom [expr {$switch_row - 5.5}]
    set top [expr {$switch_row + 5.5}]
    rect pwell [expr {$series_n_x - 4.165}] $bottom [expr {$series_n_x + 4.165}] $top
    rect nwell [expr {$series_n_x + 4.165}] $bottom [expr {$short_n_x - 3.205}] $top
    rect pwell [expr {$short_n_x - 3.205}] $bottom [expr {$short_n_x + 3.205}] $top
}

set side -1
switch_half {xm1 xm7 xm8 xm2}
set side 1
switch_half {xm3 xm5 xm6 xm4}

# Deep n-well under both halves
# An n-well strip on the axis keeps the two halves' p-wells apart; it and the ring are tied to vdd.
set deep_edge [expr {$short_n_x + 4.235}]
rect nwell -1.735 [expr {$switch_row - 5.5}] 1.735 [expr {$switch_row + 5.5}]
box values [internal -$deep_edge]i [internal [expr {$switch_row - 6.53}]]i \
    [internal $deep_edge]i [internal [expr {$switch_row + 6.53}]]i
sky130::deep_nwell_draw

# Tie the ring to the vdd trunk
mcon [expr {-$deep_edge - 0.115}] [expr {$switch_row - 1.0}] [expr {-$deep_edge + 0.055}] [expr {$switch_row + 1.0}]
rect m1 [expr {$vdd_trunk - 0.15}] [expr {$switch_row - 0.15}] [expr {-$deep_edge}] [expr {$switch_row + 0.15}]
via1 $vdd_trunk $switch_row
via2 $vdd_trunk $switch_row

# Control and pin straps
# Each half's series strap carries its own pin, which the short's bodies sit on, and its outer
# strap the other pin: inp, inn on the left and inn, inp on the right.
line $run_strap [expr {-$short_p_x + 2.81}] [expr {$short_p_x - 2.81}] 0.4
line $calibrate_strap [expr {-$series_p_x - 4.13}] [expr {$series_p_x + 4.13}] 0.4
line $series_strap [expr {-$series_p_x - 0.19}] -4.7 0.4
line $series_strap 3.9 [expr {$series_p_x + 0.19}] 0.4
line $outer_strap [expr {-$short_p_x - 0.19}] -3.9 0.4
line $outer_strap 4.7 [expr {$short_p_x + 0.19}] 0.4

# Cross the pins over the axis
# inp climbs from the left series strap to metal4 and down to the right outer strap; inn climbs
# from the right series strap and crosses above it on metal3 to the left outer strap.
set inp_bridge 5.6
set inn_bridge 6.4
foreach {x y0 y1} [list -4.9 $series_strap $inp_bridge 4.9 $outer_strap $inp_bridge \
        4.1 $series_strap $inn_bridge -4.1 $outer_strap $inn_bridge] {
    via2 $x $y0
    trunk $x $y0 [expr {$y1 + 0.2}]
}
foreach x {-4.9 4.9} {
    rect via3 [expr {$x - 0.16}] [expr {$inp_bridge - 0.16}] [expr {$x + 0.16}] [expr {$inp_bridge + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$inp_bridge - 0.2}] [expr {$x + 0.2}] [expr {$inp_bridge + 0.2}]
}
rect m4 -4.9 [expr {$inp_bridge - 0.2}] 4.9 [expr {$inp_bridge + 0.2}]
rect m3 -4.3 [expr {$inn_bridge - 0.2}] 4.3 [expr {$inn_bridge + 0.2}]

# Input pair
# Each row is a dummy, four fingers of one device, four of the other and a dummy, and the second
# row has M13 and M14 exchanged, so the pair forms a cross-quad with a common centroid. Its gate
# lines and drain buses therefore cross the row to reach their trunks.
puts "cotlatch_preamp: input pair"
set pair_rows {-15.0 -25.0}
set pair_stripes {}
for {set k 0} {$k <= 10} {incr k} {
    lappend pair_stripes [expr {-2.45 + 0.49 * $k}]
}

# Draw one pair row; left names the device of fingers 1 to 4
proc pair_row {instance row left} {
    global pair_stripes

    # Place ten fingers of 5/0.2 um
    device $instance nfet_01v8 0 $row w 5 l 0.2 nf 10 guard 1 full_metal 1 viagl 100 viagr 100

    # Tie each dummy gate to its two source stripes
    rect m1 1.845 [expr {$row + 2.3}] 2.565 [expr {$row + 2.89}]
    rect m1 -2.565 [expr {$row - 2.89}] -1.845 [expr {$row - 2.3}]

    # Join the gate contacts of each device, top and bottom
    foreach {x0 x1} {-1.86 -0.59 0.1 1.37} {
        rect m1 $x0 [expr {$row + 2.66}] $x1 [expr {$row + 2.89}]
    }
    foreach {x0 x1} {-1.37 -0.1 0.59 1.86} {
        rect m1 $x0 [expr {$row - 2.89}] $x1 [expr {$row - 2.66}]
    }

    # Take the left device's gates to the inner line above and the outer line below,
    # and the right device's the other way round
    if {$left eq "m13"} {
        set top_inner [list -1.225 -6.1 -1.045 -5.9]
        set top_outer [list 0.735 0.555 6.1 5.9]
        set bottom_inner [list 1.225 1.045 6.1 5.9]
        set bottom_outer [list -0.735 -6.1 -0.555 -5.9]
    } else {
        set top_inner [list -1.225 -1.405 6.1 5.9]
        set top_outer [list 0.735 -6.1 0.915 -5.9]
        set bottom_inner [list 1.225 -6.1 1.405 -5.9]
        set bottom_outer [list -0.735 -0.915 6.1 5.9]
    }
    foreach {offset lineinfo} [list 3.92 $top_inner 4.52 $top_outer -3.92 $bottom_inner -4.52 $bottom_outer] {
        lassign $lineinfo x x0 x1 node
        set y [expr {$row + $offset}]
        if {$offset > 0} {
            rect m1 [expr {$x - 0.13}] [expr {$row + 2.66}] [expr {$x + 0.13}] [expr {$y + 0.13}]
        } else {
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$row - 2.66}]
        }
        via1 $x $y
        line $y $x0 $x1
        via2 $node $y
    }

    # Collect drains on the top and bottom buses and sources on the middle one
    if {$left eq "m13"} {
        rect m2 -4.9 [expr {$row + 0.9}] -0.31 [expr {$row + 1.9}]
        rect m2 0.31 [expr {$row - 1.9}] 4.9 [expr {$row - 0.9}]
        via2 -4.7 [expr {$row + 1.4}] 0.28 0.8
        via2 4.7 [expr {$row - 1.4}] 0.28 0.8
    } else {
        rect m2 -1.65 [expr {$row + 0.9}] 4.9 [expr {$row + 1.9}]
        rect m2 -4.9 [expr {$row - 1.9}] 1.65 [expr {$row - 0.9}]
        via2 4.7 [expr {$row + 1.4}] 0.28 0.8
        via2 -4.7 [expr {$row - 1.4}] 0.28 0.8
    }
    foreach k {2 4} {
        stripe_via [lindex $pair_stripes $k] [expr {$row + 1.4}] 0.8
    }
    foreach k {6 8} {
        stripe_via [lindex $pair_stripes $k] [expr {$row - 1.4}] 0.8
    }
    rect m2 -4.1 [expr {$row - 0.5}] 4.1 [expr {$row + 0.5}]
    foreach k {0 1 3 5 7 9 10} {
        stripe_via [lindex $pair_stripes $k] $row 0.8
    }
    via2 -3.9 $row 0.28 0.8
    via2 3.9 $row 0.28 0.8

    # Tie the guard ring to the vss trunk; the strap runs on past the gn trunk to load both sides alike
    line [expr {$row + 2.5}] [expr {$::vss_trunk - 0.2}] 6.3 0.4
    stripe_via -3.02 [expr {$row + 2.5}] 0.26
    stripe_via 3.02 [expr {$row + 2.5}] 0.26
    via2 $::vss_trunk [expr {$row + 2.5}]
}

set side 1
pair_row xpair_top [lindex $pair_rows 0] m13
pair_row xpair_bottom [lindex $pair_rows 1] m14

# Tail mirror
# One row of 27 fingers of 5/0.5 um: a dummy on vss, 24 fingers of M15, the diode M16 and a dummy
# on ibias. A single-finger diode can only sit at an end of a shared diffusion.
puts "cotlatch_preamp: tail mirror"
set tail_row -33.5
device xtail nfet_01v8 0 $tail_row w 5 l 0.5 nf 27 guard 1 full_metal 1 viagl 100 viagr 100
proc tail_stripe {k} {
    return [expr {-10.665 + 0.79 * $k}]
}

# Join the gates of M15, M16 and the ibias dummy, and tie the diode's drain stripes to them
rect m1 -9.71 [expr {$tail_row + 2.66}] 10.5 [expr {$tail_row + 2.89}]
rect m1 9.76 [expr {$tail_row + 2.2}] 10.78 [expr {$tail_row + 2.89}]

# Tie the vss dummy's gate to the guard ring
rect m1 -11.2 [expr {$tail_row + 2.66}] -10.04 [expr {$tail_row + 2.89}]

# Collect vss stripes and the guard ring on one bus, the tail node on another
rect m2 [expr {$vss_trunk - 0.2}] [expr {$tail_row + 0.6}] 11.45 [expr {$tail_row + 1.8}]
stripe_via [tail_stripe 0] [expr {$tail_row + 1.2}] 1.0
for {set k 1} {$k <= 25} {incr k 2} {
    stripe_via [tail_stripe $k] [expr {$tail_row + 1.2}] 1.0
}
stripe_via -11.235 [expr {$tail_row + 1.2}] 1.0
stripe_via 11.235 [expr {$tail_row + 1.2}] 1.0
via2 $vss_trunk [expr {$tail_row + 1.2}] 0.28 1.0
rect m2 -9.265 [expr {$tail_row - 1.8}] 8.475 [expr {$tail_row - 0.6}]
for {set k 2} {$k <= 24} {incr k 2} {
    stripe_via [tail_stripe $k] [expr {$tail_row - 1.2}] 1.0
}
via2 -3.9 [expr {$tail_row - 1.2}] 0.28 1.0
via2 3.9 [expr {$tail_row - 1.2}] 0.28 1.0

# Join the pair's sources to the tail on both sides
trunk -3.9 [expr {$tail_row - 1.75}] [expr {[lindex $pair_rows 0] + 0.45}]
trunk 3.9 [expr {$tail_row - 1.75}] [expr {[lindex $pair_rows 0] + 0.45}]

# Loads
# Dummy, R1, R2 and dummy in one array, with both ends of each dummy on vss. R1 and R2 stay one
# segment each, side by side, because splitting them into interleaved halves would add the
# resistors' head resistance twice.
puts "cotlatch_preamp: loads"
set load_row -43.5
device xloads res_high_po_1p41 0 $load_row l 4.7 nx 4 guard 1 viagl 100 viagr 100

# Tie the dummies' ends to the guard ring
foreach x0 {-4.0 3.4} {
    rect m1 $x0 [expr {$load_row + 2.4}] [expr {$x0 + 0.6}] [expr {$load_row + 4.3}]
    rect m1 $x0 [expr {$load_row - 4.3}] [expr {$x0 + 0.6}] [expr {$load_row - 2.4}]
}

# Take outn and outp from the pair down to the top ends of R1 and R2
foreach sign {-1 1} {
    set x [expr {$sign * 4.7}]
    trunk $x [expr {$load_row + 3.1}] [expr {[lindex $pair_rows 0] + 1.95}]
    via2 $x [expr {$load_row + 3.3}] 0.28 0.6
    via1 [expr {$sign * 0.945}] [expr {$load_row + 3.3}] 0.8 0.6
    rect m2 [expr {$sign * 4.9}] [expr {$load_row + 3.0}] [expr {$sign * 0.5}] [expr {$load_row + 3.6}]
}

# Feed vdd to the bottom ends of R1 and R2
rect m2 [expr {$vdd_trunk - 0.2}] [expr {$load_row - 3.6}] 1.4 [expr {$load_row - 3.0}]
via1 -0.945 [expr {$load_row - 3.3}] 0.8 0.6
via1 0.945 [expr {$load_row - 3.3}] 0.8 0.6
via2 $vdd_trunk [expr {$load_row - 3.3}] 0.28 0.6

# Tie the load guard ring to vss
rect m2 [expr {$vss_trunk - 0.2}] [expr {$load_row - 0.3}] 4.3 [expr {$load_row + 0.3}]
stripe_via -4.105 $load_row 0.6
stripe_via 4.105 $load_row 0.6
via2 $vss_trunk $load_row 0.28 0.6

# Control inverters
# M10 and M9 make run from short_inputs, M12 and M11 make calibrate from run. The n-channel rings
# share a vss rail along their bottoms and the p-channel rings a vdd rail along their tops.
puts "cotlatch_preamp: control inverters"
set side 1
set run_x -11.0
set calibrate_x -7.0
set vss_rail 6.5
set vdd_rail 18.83

# Draw one inverter of an n-channel and a two-finger p-channel device, widths per finger
proc inverter {x n_instance n_width p_instance p_width output_strap} {
    global vss_rail vdd_rail
    set n_gate [expr {$n_width / 2.0 + 0.275}]
    set p_gate [expr {$p_width / 2.0 + 0.32}]
    set n_y [expr {$vss_rail + $n_gate + 0.51}]
    set p_y [expr {$vdd_rail - $p_gate - 0.51}]
    device $n_instance nfet_01v8 $x $n_y w $n_width l 0.15 nf 1 guard 1 full_metal 1
    device $p_instance pfet_01v8 $x $p_y w $p_width l 0.15 nf 2 guard 1 full_metal 1

    # Tie the n-channel source and the p-channel outer stripes to their rings
    rect li [expr {$x - 0.305}] [expr {$n_y - 0.3}] [expr {$x - 0.875}] [expr {$n_y + 0.3}]
    foreach sign {-1 1} {
        rect li [expr {$x + $sign * 0.395}] [expr {$p_y - 0.3}] [expr {$x + $sign * 1.135}] [expr {$p_y + 0.3}]
    }

    # Tie the rings to the rails
    mcon [expr {$x - 0.6}] [expr {$vss_rail - 0.085}] [expr {$x + 0.6}] [expr {$vss_rail + 0.085}]
    mcon [expr {$x - 0.8}] [expr {$vdd_rail - 0.085}] [expr {$x + 0.8}] [expr {$vdd_rail + 0.085}]

    # Join the n-channel gate to the lower p-channel gate, and the upper one around the right side
    set n_contact [expr {$n_y + $n_gate}]
    set p_bottom [expr {$p_y - $p_gate}]
    set p_top [expr {$p_y + $p_gate}]
    rect m1 [expr {$x - 0.385}] [expr {$n_contact - 0.115}] [expr {$x + 0.145}] [expr {$p_bottom + 0.115}]
    rect m1 [expr {$x + 0.095}] [expr {$p_top - 0.115}] [expr {$x + 1.75}] [expr {$p_top + 0.115}]
    rect m1 [expr {$x + 1.45}] [expr {$n_contact - 0.115}] [expr {$x + 1.75}] [expr {$p_top + 0.115}]
    rect m1 [expr {$x + 0.145}] [expr {$n_contact - 0.115}] [expr {$x + 1.75}] [expr {$n_contact + 0.115}]

    # Widen the unused lower n-channel gate pad to the minimum metal1 area
    rect m1 [expr {$x - 0.145}] [expr {$n_y - $n_gate - 0.2}] [expr {$x + 0.145}] [expr {$n_y - $n_gate + 0.115}]

    # Join the drains and take the output down to its strap
    stripe_via [expr {$x + 0.22}] $n_y 0.3
    stripe_via $x $p_y 0.3
    rect m2 [expr {$x + 0.04}] [expr {$n_y - 0.15}] [expr {$x + 0.4}] [expr {$p_y + 0.15}]
    via2 [expr {$x + 0.22}] $n_y
    trunk [expr {$x + 0.22}] $output_strap $n_y
    via2 [expr {$x + 0.22}] $output_strap
}

inverter $run_x xm10 2 xm9 2 $run_strap
inverter $calibrate_x xm12 4 xm11 4 $calibrate_strap

# Take run across to the second inverter's gate
rect m2 [expr {$run_x + 0.22}] 12.45 [expr {$calibrate_x - 0.5}] 12.75
via1 [expr {$calibrate_x - 0.5}] 12.6

# Run the supply rails to the trunks
rect m1 [expr {$vss_trunk - 0.15}] [expr {$vss_rail - 0.145}] [expr {$calibrate_x + 0.9}] [expr {$vss_rail + 0.145}]
via1 $vss_trunk $vss_rail
via2 $vss_trunk $vss_rail
rect m1 [expr {$vdd_trunk - 0.15}] [expr {$vdd_rail - 0.145}] [expr {$calibrate_x + 0.9}] [expr {$vdd_rail + 0.145}]
via1 $vdd_trunk $vdd_rail
via2 $vdd_trunk $vdd_rail

# Supply trunks on the left, up to the inverter rails
trunk $vss_trunk [expr {$load_row - 0.35}] [expr {$vss_rail + 0.2}]
trunk $vdd_trunk [expr {$load_row - 3.65}] [expr {$vdd_rail + 0.2}]

# Ports and named nets
set side 1
net_label vdd m3 $vdd_trunk -20.0
net_label vss m3 $vss_trunk -20.0
net_label ibias m1 0.0 [expr {$tail_row + 2.775}]
net_label inp m2 16.8 $outer_strap
net_label inn m2 16.0 $series_strap
net_label short_inputs m1 [expr {$run_x - 0.12}] 12.0
net_label outp m3 4.7 -38.0
net_label outn m3 -4.7 -38.0
net_label gp m3 -5.9 -8.0
net_label gn m3 5.9 -8.0
net_label source m3 3.9 -30.0
net_label run m2 0.0 $run_strap
net_label calibrate m2 0.0 $calibrate_strap

# Write the GDS
puts "cotlatch_preamp: writing cotlatch_preamp.gds"
select top cell
gds write cotlatch_preamp.gds
quit -noprompt
