# Comparator core layout

# Start an empty top cell and read the drawn blocks
puts "cotlatch_core: reading the preamplifier and the latch"
drc off
gds read cotlatch_preamp.gds
gds read cotlatch_latch.gds
units internal
cellname create cotlatch_core
load cotlatch_core -silent

# Read the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Floorplan
# The preamplifier keeps its own origin. The two latches sit side by side under its input
# short, right of its tail and loads, so the clock pair can run down between them and reach
# both with equal wires. All wires that the core adds are metal3 and metal4; neither block
# uses metal4.
set bottom $core_bottom
set clock_gap [list [expr {$clkp_x - 0.3}] [expr {$clkn_x + 0.3}]]

puts "cotlatch_core: placing the blocks"
place cotlatch_preamp xpreamp 0 0
place cotlatch_latch xmaster $master_x $latch_y
place cotlatch_latch xslave $slave_x $latch_y

# Give latch coordinates in the core
proc master {x y} { return [list [expr {$::master_x + $x}] [expr {$::latch_y + $y}]] }
proc slave {x y} { return [list [expr {$::slave_x + $x}] [expr {$::latch_y + $y}]] }

puts "cotlatch_core: wiring the signal path"

# Take pre_p and pre_n from the load trunks to the master's data inputs
# The master's dp is reached on its metal3 bridge at the axis and dn on its bus 2 um left of
# it. pre_p starts 7.4 um left of its trunk as an open stub, so both lines are 20.1 um of
# metal4, side by side over the same blocks.
lassign [master 0 24.55] dp_x pre_p_y
lassign [master -2.0 23.85] dn_x pre_n_y
via3 $pre_x $pre_p_y
via3 $dp_x $pre_p_y
hline m4 $pre_p_y -2.7 $dp_x
via3 -$pre_x $pre_n_y
via2 $dn_x $pre_n_y
via3 $dn_x $pre_n_y
vline m3 $dn_x [expr {$pre_n_y - 0.3}] [expr {$pre_n_y + 0.3}] 0.4
hline m4 $pre_n_y -$pre_x $dn_x

# Carry pre_p and pre_n down to the core's lower edge for the trim DAC
vline m3 $pre_x $bottom -39.5
vline m3 -$pre_x $bottom -39.5

# Take the master's outputs to the slave's data inputs
# Both lines cross under the clock trunks on metal3 and end 14.2 and 14.65 um long.
lassign [master 1.3 25.25] master_p_x master_p_y
lassign [master -1.3 23.3] master_n_x master_n_y
lassign [slave 0 24.55] slave_dp_x slave_dp_y
lassign [slave -2.0 23.85] slave_dn_x slave_dn_y
via3 $master_p_x $master_p_y
strap $master_p_y $master_p_x [expr {$slave_dp_x + 0.2}] 0.4 $clock_gap
vline m4 $slave_dp_x $slave_dp_y $master_p_y
via3 $slave_dp_x $slave_dp_y
via3 $master_n_x $master_n_y
strap $master_n_y $master_n_x [expr {$slave_dn_x + 0.2}] 0.4 $clock_gap
vline m4 $slave_dn_x $master_n_y $slave_dn_y
via2 $slave_dn_x $slave_dn_y
via3 $slave_dn_x $slave_dn_y
vline m3 $slave_dn_x [expr {$slave_dn_y - 0.3}] [expr {$slave_dn_y + 0.3}] 0.4

puts "cotlatch_core: wiring the clock pair"

# Run the clock trunks down between the latches
vline m4 $clkp_x $bottom $top 0.6
vline m4 $clkn_x $bottom $top 0.6

# Tap each latch's clock buses on metal3
# The master tracks on clkn and the slave on clkp. Each latch's track tap goes to the far
# trunk and its hold tap to the near one, and each tap is 6.5 um long.
proc clock_tap {bus_x bus_y line_y trunk_x} {
    via2 $bus_x $bus_y
    vline m3 $bus_x [expr {min($bus_y, $line_y) - 0.2}] [expr {max($bus_y, $line_y) + 0.2}] 0.4
    hline m3 $line_y [expr {min($bus_x, $trunk_x) - 0.2}] [expr {max($bus_x, $trunk_x) + 0.2}] 0.3
    via3 $trunk_x $line_y
}
lassign [master 2.2 12.55] x y
clock_tap $x $y [expr {$y + 0.7}] $clkn_x
lassign [master 0.9 12.05] x y
clock_tap $x $y [expr {$y - 0.6}] $clkp_x
lassign [slave -3.35 12.55] x y
clock_tap $x $y [expr {$y + 1.4}] $clkp_x
lassign [slave -0.9 12.05] x y
clock_tap $x $y [expr {$y - 0.6}] $clkn_x

puts "cotlatch_core: wiring the supplies"

# Run the supply trunks down the right side
rect m4 $vdd_left $bottom $vdd_right $top
rect m4 $vss_left $bottom $vss_right $top

# Join the latches' vdd rails on one metal3 strap into the vdd trunk
lassign [master 0 37.85] x latch_vdd_y
hline m3 $latch_vdd_y [expr {$master_x - 3.6}] [expr {$vdd_right - 0.2}] 1.3
foreach centre [list $master_x $slave_x] {
    foreach dx {-3.0 -2.0 -1.0 0 1.0 2.0 3.0} {
        foreach dy {-0.4 0.4} { via2 [expr {$centre + $dx}] [expr {$latch_vdd_y + $dy}] }
    }
}
for {set x [expr {$vdd_left + 0.5}]} {$x <= $vdd_right - 0.5} {set x [expr {$x + 0.8}]} {
    foreach dy {-0.4 0.4} { via3 $x [expr {$latch_vdd_y + $dy}] }
}

# Join the latches' vss buses on one metal3 strap under them into the vss trunk
set latch_vss_y [expr {$latch_y - 1.0}]
hline m3 $latch_vss_y [expr {$master_x - 3.0}] [expr {$vss_right - 0.2}] 1.0
foreach centre [list $master_x $slave_x] {
    foreach dx {-2.0 2.0} {
        lassign [list [expr {$centre + $dx}] [expr {$latch_y + 1.6}]] x y
        via2 $x $y
        vline m3 $x $latch_vss_y $y 0.4
    }
}
for {set x [expr {$vss_left + 0.5}]} {$x <= $vss_right - 0.5} {set x [expr {$x + 0.8}]} {
    via3 $x $latch_vss_y
}

# Feed the preamplifier's supply trunks from their own straps
# Each strap crosses the clock trunks, and the vss strap also the vdd trunk, on metal3.
set preamp_vdd_y -46.0
set preamp_vss_y -43.0
foreach dy {-0.2 0.2} {
    via3 -20.4 [expr {$preamp_vdd_y + $dy}]
    via3 -19.6 [expr {$preamp_vss_y + $dy}]
}
strap $preamp_vdd_y -20.6 $vdd_right 1.0 $clock_gap
strap $preamp_vss_y -19.8 $vss_right 1.0 [list {*}$clock_gap [expr {$vdd_left - 0.3}] [expr {$vss_left + 1.0}]]

puts "cotlatch_core: wiring the bias entries"

# Bring each block's bias line to the core's lower edge
via1 $ipreamp_x -30.725
via2 $ipreamp_x -30.725
vline m3 $ipreamp_x $bottom -30.725
lassign [master 4.6 0.525] imaster_x ibias_y
vline m2 $imaster_x $bottom $ibias_y 0.32
lassign [slave 4.6 0.525] islave_x ibias_y
vline m2 $islave_x $bottom $ibias_y 0.32

puts "cotlatch_core: labelling ports"
pin vdd m4 [expr {($vdd_left + $vdd_right) / 2.0}] 0 1
pin vss m4 [expr {($vss_left + $vss_right) / 2.0}] 0 2
pin inp m2 16.8 4.7 3
pin inn m2 16.0 3.9 4
pin clkp m4 $clkp_x 0 5
pin clkn m4 $clkn_x 0 6
pin short_inputs m1 -11.12 12.0 7
pin ipreamp m3 $ipreamp_x [expr {$bottom + 0.5}] 8
pin imaster m2 $imaster_x [expr {$bottom + 0.5}] 9
pin islave m2 $islave_x [expr {$bottom + 0.5}] 10
pin pre_p m3 $pre_x [expr {$bottom + 0.5}] 11
pin pre_n m3 -$pre_x [expr {$bottom + 0.5}] 12
lassign [slave 1.3 28.2] x y
pin qp m3 $x $y 13
lassign [slave -1.3 28.2] x y
pin qn m3 $x $y 14
pin master_p m4 [expr {$master_p_x + 2.0}] $master_p_y
pin master_n m4 [expr {$master_p_x + 2.0}] $master_n_y

puts "cotlatch_core: writing GDS"
select top cell
gds write cotlatch_core
quit -noprompt
