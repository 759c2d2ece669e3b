# cotlatch bias mirror layout

load cotlatch_bias -silent
box 0 0 0 0

# Read the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Draw a horizontal tap strip, p+ in the substrate or n+ in the n-well
proc tapstrip {type x1 x2 y} {
    if {$type eq "p"} {
        set diffusion psd
        set contact psc
    } else {
        set diffusion nsd
        set contact nsc
    }
    set a [expr {$y - 0.085}]
    set b [expr {$y + 0.085}]
    rect locali $x1 $a $x2 $b
    rect $diffusion $x1 $a $x2 $b
    rect $contact [expr {$x1 + 0.3}] $a [expr {$x2 - 0.3}] $b
    rect mcon [expr {$x1 + 0.3}] $a [expr {$x2 - 0.3}] $b
}

# Draw a rail in metal1 and metal2, strapped by a row of vias
proc rail {y1 y2 width} {
    rect metal1 0 $y1 $width $y2
    rect metal2 0 $y1 $width $y2
    set y [expr {($y1 + $y2) / 2.0}]
    for {set x 0.5} {$x < $width - 0.3} {set x [expr {$x + 0.8}]} {
        via1 $x $y
    }
}

# Label a port on metal
proc pin {name layer x y index} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make $index
}

# Set the finger widths, those of the schematic; the pair draws each 8 um device as two fingers
set leg_width 8
set slave_width 6.4
set dac_width 7.4
set pair_width 4

# Generate the devices
puts "cotlatch_bias: generating devices"
set leg [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $leg_width l 1 nf 1 guard 0 full_metal 1 topc 0 botc 1]
set slave_leg [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $slave_width l 1 nf 1 guard 0 full_metal 1 topc 0 botc 1]
set dac_leg [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w $dac_width l 1 nf 1 guard 0 full_metal 1 topc 0 botc 1]
set pair [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w $pair_width l 1 nf 6 guard 0 full_metal 1 topc 1 botc 0]
load cotlatch_bias

# Stack the rows from the bottom: vss rail, pair, p-channel row in its n-well, vdd rail
set vss_top 0.8
set pair_bottom 1.2
set pair_top [expr {$pair_bottom + $pair_width}]
set well_bottom [expr {$pair_top + 0.5}]
set row_bottom [expr {$pair_top + 1.3}]
set row_top [expr {$row_bottom + $leg_width}]
set vdd_bottom [expr {$row_top + 0.3}]
set height [expr {$vdd_bottom + 0.8}]
set gate_bar [expr {$row_bottom - 0.32}]

# Space the p-channel fingers at the diffusion spacing, 0.27 um between neighbours; each
# finger's contact strips sit 0.645 um either side of its centre
set pitch 1.9
set first 1.1
set width [expr {2 * $first + 8 * $pitch}]
set strip 0.645

puts "cotlatch_bias: placing devices"

# Place the p-channel row: a dummy, preamp, dac, diode, master, diode, slave, converter and a
# dummy, one finger each. The diode's two fingers stand either side of the master leg, so the
# diode and the five legs share one centroid, and each leg has a finger on both sides.
# The generator centres a finger on its diffusion and its contact together, so each origin
# is set from the diffusion's bottom.
set names {dummy_left preamp dac diode_left master diode_right slave converter dummy_right}
for {set k 0} {$k < 9} {incr k} {
    set x($k) [expr {$first + $k * $pitch}]
}
foreach k {0 1 3 4 5 7 8} {
    place $leg [lindex $names $k] $x($k) [expr {$row_bottom + $leg_width / 2.0 - 0.18}]
}
place $dac_leg dac $x(2) [expr {$row_bottom + $dac_width / 2.0 - 0.18}]
place $slave_leg slave $x(6) [expr {$row_bottom + $slave_width / 2.0 - 0.18}]

# Place the n-channel pair under the master leg: dummy, M1, M2, M2, M1, dummy on one
# diffusion, M1 and M2 on a common centroid
set pair_x $x(4)
set pair_row [expr {$pair_bottom + $pair_width / 2.0 + 0.155}]
place $pair pair $pair_x $pair_row
for {set i 0} {$i <= 6} {incr i} {
    set s($i) [expr {$pair_x - 3.87 + 1.29 * $i}]
}

puts "cotlatch_bias: drawing wells, taps and rails"

# Draw the n-well over the p-channel row and its tap, both tied to vdd
rect nwell 0 $well_bottom $width $height
tapstrip n 0.2 [expr {$width - 0.2}] [expr {($vdd_bottom + $height) / 2.0}]
tapstrip p 0.2 [expr {$width - 0.2}] [expr {$vss_top / 2.0}]

# Draw the rails, wide enough that 170 uA drops well under 1 mV along them
rail 0 $vss_top $width
rail $vdd_bottom $height $width

puts "cotlatch_bias: wiring the pair"

# Tie the pair's gates to one iref bar over the row, with the M1 drains and the dummies
set pair_pad [expr {$pair_top + 0.16}]
rect metal1 [expr {$s(0) - 0.115}] $pair_pad [expr {$s(6) + 0.115}] [expr {$pair_pad + 0.23}]
foreach i {0 1 5 6} {
    rect metal1 [expr {$s($i) - 0.115}] $pair_top [expr {$s($i) + 0.115}] $pair_pad
}

# Take the sources down to the vss rail
foreach i {2 4} {
    rect metal1 [expr {$s($i) - 0.115}] [expr {$vss_top - 0.1}] [expr {$s($i) + 0.115}] $pair_bottom
}

# Take iref out to the right edge
set iref_y [expr {($pair_bottom + $pair_top) / 2.0}]
via1 $s(6) $iref_y
hline m2 $iref_y $s(6) $width

# Run the M2 drain up to the p-channel gate bar
via1 $s(3) $iref_y
via1 $s(3) $gate_bar
rect metal2 [expr {$s(3) - 0.2}] $iref_y [expr {$s(3) + 0.2}] $gate_bar

puts "cotlatch_bias: wiring the p-channel row"

# Join the gates of the diode and the legs on one pbias bar under the row
rect metal1 [expr {$x(1) - 0.48}] [expr {$gate_bar - 0.115}] [expr {$x(7) + 0.48}] [expr {$gate_bar + 0.115}]

# Tie the diode's drains to the bar
foreach k {3 5} {
    rect metal1 [expr {$x($k) + 0.53}] [expr {$gate_bar - 0.115}] [expr {$x($k) + 0.76}] $row_bottom
}

# Tie each dummy's gate to both of its strips
foreach k {0 8} {
    rect metal1 [expr {$x($k) - 0.76}] [expr {$gate_bar - 0.115}] [expr {$x($k) + 0.76}] $row_bottom
}

# Take the sources, and both strips of each dummy, up to the vdd rail
set tops [lrepeat 9 $row_top]
lset tops 2 [expr {$row_bottom + $dac_width}]
lset tops 6 [expr {$row_bottom + $slave_width}]
for {set k 0} {$k < 9} {incr k} {
    set top [lindex $tops $k]
    if {$k == 0 || $k == 8} {
        set strips {-1 1}
    } else {
        set strips {-1}
    }
    foreach side $strips {
        set centre [expr {$x($k) + $side * $strip}]
        rect metal1 [expr {$centre - 0.115}] [expr {$top - 0.1}] [expr {$centre + 0.115}] [expr {$vdd_bottom + 0.1}]
    }
}

# Take preamp and dac out to the left edge on metal2
set preamp_y [expr {$row_top - 1.0}]
set dac_y [expr {$row_bottom + 1.0}]
via1 [expr {$x(1) + $strip}] $preamp_y
hline m2 $preamp_y 0 [expr {$x(1) + $strip}]
via1 [expr {$x(2) + $strip}] $dac_y
hline m2 $dac_y 0 [expr {$x(2) + $strip}]

# Take master, slave and converter straight up to the top edge on metal3
set exit_y [expr {$row_bottom + 1.0}]
foreach k {4 6 7} {
    set drain [expr {$x($k) + $strip}]
    via1 $drain $exit_y
    via2 $drain $exit_y
    vline m3 $drain [expr {$exit_y - 0.2}] $height
}

puts "cotlatch_bias: labelling ports"
pin vdd metal2 [expr {$width / 2.0}] [expr {($vdd_bottom + $height) / 2.0}] 1
pin vss metal2 [expr {$width / 2.0}] [expr {$vss_top / 2.0}] 2
pin iref metal2 [expr {$width - 0.2}] $iref_y 3
pin preamp metal2 0.2 $preamp_y 4
pin dac metal2 0.2 $dac_y 5
pin master metal3 [expr {$x(4) + $strip}] [expr {$height - 0.2}] 6
pin slave metal3 [expr {$x(6) + $strip}] [expr {$height - 0.2}] 7
pin converter metal3 [expr {$x(7) + $strip}] [expr {$height - 0.2}] 8

puts "cotlatch_bias: writing GDS"
select top cell
gds write cotlatch_bias
quit -noprompt
