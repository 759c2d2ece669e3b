# Comparator macro layout

# Start an empty top cell and read the drawn blocks
puts "cotlatch: reading the core, trim DAC, bias mirror and converter"
drc off
gds read cotlatch_core.gds
gds read cotlatch_trim_dac.gds
gds read cotlatch_bias.gds
gds read cotlatch_converter.gds
units internal
cellname create cotlatch
load cotlatch -silent

# Read the drawing procedures
source [file join [file dirname [info script]] draw.tcl]

# Floorplan
# The core keeps its own origin. The trim DAC sits under the preamplifier with its outputs
# facing the loads, the bias mirror and the converter sit in the column under the supply
# trunks, the converter right of the slave. Signals enter on the left and leave on the right;
# the clock pair and the supplies run top to bottom as metal4 trunks, so copies stacked in a
# bank abut. Metal5 is left free for the bank's supply straps.
set left -37.755
set right 55.8
set bottom -122.0
set dac_y -121.36
set bias_x 38.0
set bias_y -83.1
set converter_x 47.1
set converter_y -34.5

puts "cotlatch: placing the blocks"
place cotlatch_core xcore 0 0
place cotlatch_trim_dac xdac 0 $dac_y
place cotlatch_bias xbias $bias_x $bias_y
place cotlatch_converter xconverter $converter_x $converter_y

# Give block coordinates in the macro
proc dac {x y} { return [list $x [expr {$::dac_y + $y}]] }
proc bias {x y} { return [list [expr {$::bias_x + $x}] [expr {$::bias_y + $y}]] }
proc converter {x y} { return [list [expr {$::converter_x + $x}] [expr {$::converter_y + $y}]] }

puts "cotlatch: wiring the trunks"

# Carry the clock and supply trunks down past the trim DAC and the bias mirror
vline m4 $clkp_x $bottom $core_bottom 0.6
vline m4 $clkn_x $bottom $core_bottom 0.6
rect m4 $vdd_left $bottom $vdd_right $core_bottom
rect m4 $vss_left $bottom $vss_right $core_bottom

puts "cotlatch: wiring the inputs"

# Bring inp and inn from the left edge to the preamplifier's pin straps
# Both run on metal4 side by side and end 0.8 um apart in length.
foreach {x y} {16.8 4.7 16.0 3.9} {
    stack $x $y
    hline m4 $y $left $x 0.4
}

puts "cotlatch: wiring the trim DAC"

# Join the DAC's outputs to pre_p and pre_n
lassign [dac 0 64.66] x dac_top
vline m3 $pre_x [expr {$dac_top - 0.2}] [expr {$core_bottom + 0.2}]
vline m3 -$pre_x [expr {$dac_top - 0.2}] [expr {$core_bottom + 0.2}]

# Take the trim bits to the right edge on metal2
foreach bit {0 1 2 3 4 5} {
    lassign [dac 36.285 [expr {59.96 - 0.9 * $bit}]] x y
    hline m2 $y $x $right 0.32
}

# Take the DAC's short_inputs to the right edge, and up to the preamplifier's
lassign [dac 37.0 61.31] x short_y
hline m3 $short_y 36.3 [expr {$x + 0.2}] 0.4
via2 $x $short_y
hline m2 $short_y $x 55.36 0.32
set short_x 55.2
set short_top 12.0
vline m2 $short_x $short_y $short_top 0.32
via2 $short_x $short_top
hline m3 $short_top -12.8 $right 0.4
via2 -12.6 $short_top
via1 -12.6 $short_top
hline m1 $short_top -12.6 -11.3 0.32

# Feed the DAC's vdd rail and vss ring from the trunks
lassign [dac 0 64.59] x dac_vdd_y
lassign [dac 0 0.0] x dac_vss_y
foreach x {30.0 31.0 32.0 33.0 34.0 35.0} {
    via1 $x $dac_vdd_y
    stack $x $dac_vdd_y
    via1 $x $dac_vss_y
    via2 $x $dac_vss_y
}
hline m4 $dac_vdd_y 29.8 [expr {$vdd_right - 0.2}] 0.4
hline m3 $dac_vss_y 29.8 [expr {$vss_right - 0.2}] 0.6
for {set x [expr {$vss_left + 0.5}]} {$x <= $vss_right - 0.5} {set x [expr {$x + 0.8}]} {
    via3 $x $dac_vss_y
}

puts "cotlatch: wiring the bias lines"

# Run the lines to the core's entries in the gap above the DAC
# The slave's line is highest and the preamplifier's lowest, so no line crosses another's riser.
set islave_y -53.9
set imaster_y -54.7
set ipreamp_y -55.5
set leg_top [expr {$bias_y + 15.6}]
foreach {leg line_y entry_x} [list 13.145 $islave_y [expr {$slave_x + 4.6}] \
        9.345 $imaster_y [expr {$master_x + 4.6}]] {
    set leg_x [expr {$bias_x + $leg}]
    vline m3 $leg_x [expr {$leg_top - 0.2}] $line_y
    via2 $leg_x $line_y
    hline m2 $line_y [expr {$entry_x - 0.16}] [expr {$leg_x + 0.2}] 0.4
    vline m2 $entry_x $line_y [expr {$core_bottom + 0.2}] 0.32
}

# Take the preamplifier's line up the DAC's right side and across to its entry
lassign [bias 0 13.5] x preamp_leg_y
set riser 37.8
hline m2 $preamp_leg_y [expr {$riser - 0.2}] [expr {$bias_x + 0.5}] 0.4
via2 $riser $preamp_leg_y
vline m3 $riser $preamp_leg_y $ipreamp_y
via2 $riser $ipreamp_y
hline m2 $ipreamp_y [expr {$ipreamp_x - 0.2}] [expr {$riser + 0.2}] 0.4
via2 $ipreamp_x $ipreamp_y
vline m3 $ipreamp_x $ipreamp_y [expr {$core_bottom + 0.2}]

# Take the DAC's line down to its ibias entry
lassign [bias 0 7.5] x dac_leg_y
lassign [dac 36.285 2.405] dac_ibias_x dac_ibias_y
set drop 37.0
hline m2 $dac_leg_y [expr {$drop - 0.2}] [expr {$bias_x + 0.5}] 0.4
via2 $drop $dac_leg_y
vline m3 $drop $dac_ibias_y $dac_leg_y
via2 $drop $dac_ibias_y
hline m2 $dac_ibias_y $dac_ibias_x $drop 0.32

# Take the converter's line up the column under its ibias entry
lassign [bias 15.045 15.6] converter_leg_x
lassign [converter 0 -0.13] converter_ibias_x converter_ibias_y
set converter_leg_y -36.0
set step_y -58.5
vline m3 $converter_leg_x [expr {$leg_top - 0.2}] $step_y
via2 $converter_leg_x $step_y
vline m2 $converter_leg_x $step_y $converter_leg_y 0.32
hline m2 $converter_leg_y $converter_ibias_x $converter_leg_x 0.32
vline m2 $converter_ibias_x $converter_leg_y $converter_ibias_y 0.32

# Feed the bias mirror from the trunks overhead
foreach x {4.0 5.0 6.0 7.0} {
    lassign [bias $x 15.2] x y
    stack $x $y
}
foreach x {11.0 12.0 13.0 14.0 15.0} {
    lassign [bias $x 0.4] x y
    stack $x $y
}

# Take iref to the right edge
lassign [bias 17.2 3.2] x iref_y
hline m2 $iref_y $x $right 0.4

puts "cotlatch: wiring the converter"

# Take the slave's outputs to the converter's inputs
# Each leaves the slave on metal4 and drops to its input line just left of the vdd trunk.
lassign [converter -7.0 6.5] x inp_y
lassign [converter -7.0 6.0] x inn_y
set qp_x [expr {$slave_x + 1.3}]
set qn_x [expr {$slave_x - 1.3}]
set qp_y -27.2
set qn_y -29.3
set qp_drop 39.4
set qn_drop 38.6
via3 $qp_x $qp_y
hline m4 $qp_y $qp_x $qp_drop 0.4
via3 $qp_drop $qp_y
vline m3 $qp_drop $inp_y $qp_y
via2 $qp_drop $inp_y
hline m2 $inp_y $qp_drop [expr {$converter_x - 6.9}] 0.32
via3 $qn_x $qn_y
hline m4 $qn_y $qn_x $qn_drop 0.4
via3 $qn_drop $qn_y
vline m3 $qn_drop $qn_y $inn_y
via2 $qn_drop $inn_y
hline m2 $inn_y $qn_drop [expr {$converter_x - 6.9}] 0.32

# Feed the converter's rails from the trunks overhead
foreach x {-5.5 -1.5} {
    lassign [converter $x 17.0] x y
    via1 $x $y
    vline m2 $x $y [expr {$y + 1.2}] 0.32
    stack $x [expr {$y + 1.2}]
}
foreach x {3.5 5.0} {
    lassign [converter $x 0] x y
    via1 $x $y
    vline m2 $x [expr {$y - 0.9}] $y 0.32
    stack $x [expr {$y - 0.9}]
}

# Take out to the right edge
lassign [converter 7.0 16.475] x out_y
hline m3 $out_y $x $right 0.35

puts "cotlatch: labelling ports"
pin vdd m4 [expr {($vdd_left + $vdd_right) / 2.0}] [expr {$top - 0.3}] 1
pin vdd m4 [expr {($vdd_left + $vdd_right) / 2.0}] [expr {$bottom + 0.3}]
pin vss m4 [expr {($vss_left + $vss_right) / 2.0}] [expr {$top - 0.3}] 2
pin vss m4 [expr {($vss_left + $vss_right) / 2.0}] [expr {$bottom + 0.3}]
pin inp m4 [expr {$left + 0.3}] 4.7 3
pin inn m4 [expr {$left + 0.3}] 3.9 4
pin clkp m4 $clkp_x [expr {$top - 0.3}] 5
pin clkp m4 $clkp_x [expr {$bottom + 0.3}]
pin clkn m4 $clkn_x [expr {$top - 0.3}] 6
pin clkn m4 $clkn_x [expr {$bottom + 0.3}]
pin iref m2 [expr {$right - 0.2}] $iref_y 7
foreach bit {0 1 2 3 4 5} {
    lassign [dac 36.285 [expr {59.96 - 0.9 * $bit}]] x y
    pin trim$bit m2 [expr {$right - 0.2}] $y [expr {8 + $bit}]
}
pin short_inputs m3 [expr {$right - 0.2}] $short_top 14
pin out m3 [expr {$right - 0.2}] $out_y 15
pin pre_p m3 $pre_x [expr {$core_bottom - 1.0}]
pin pre_n m3 -$pre_x [expr {$core_bottom - 1.0}]

puts "cotlatch: writing GDS and LEF"
select top cell
gds write cotlatch
lef write cotlatch -hide
quit -noprompt
