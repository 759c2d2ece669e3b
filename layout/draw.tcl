# Drawing procedures and shared floorplan of the core and the macro

# Core floorplan that the macro wires to
# The preamplifier keeps its own origin. The clock and supply trunks run through the core at
# these x and continue in the macro, and the bias entries leave the core's lower edge.
set master_x 17.4
set slave_x 32.2
set latch_y -51.5
set top 19.095
set core_bottom -53.2
set clkp_x 24.2
set clkn_x 25.4
set vdd_left 41.0
set vdd_right 47.0
set vss_left 47.8
set vss_right 53.8
set ipreamp_x 10.3
set pre_x 4.7

# Convert microns to internal units of 5 nm
proc internal {microns} {
    return [expr {int(round($microns * 200.0))}]
}

# Paint a rectangle in microns
proc rect {layer x0 y0 x1 y1} {
    set a [internal [expr {min($x0, $x1)}]]
    set b [internal [expr {max($x0, $x1)}]]
    set c [internal [expr {min($y0, $y1)}]]
    set d [internal [expr {max($y0, $y1)}]]
    box values ${a}i ${c}i ${b}i ${d}i
    paint $layer
}

# Draw a via2 centred at x y
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.16}] [expr {$x + 0.185}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw a via3 centred at x y
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Draw a via1 centred at x y
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Draw a via1 centred at x y, its metal1 enclosure wider across than along
proc via1_horizontal {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Stack a via2 and a via3 at x y, with enough metal3 between them
proc stack {x y} {
    via2 $x $y
    via3 $x $y
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.3}] [expr {$x + 0.2}] [expr {$y + 0.3}]
}

# Run a horizontal line of a given width on a layer
proc hline {layer y x0 x1 {width 0.4}} {
    rect $layer $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
}

# Run a vertical line of a given width on a layer
proc vline {layer x y0 y1 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y0 [expr {$x + $width / 2.0}] $y1
}

# Run a horizontal metal4 strap that dips to metal3 under each vertical metal4 band in gaps
# Each gap is a pair x0 x1 of the band's edges; the strap gets a via pair each side of it.
proc strap {y x0 x1 width gaps} {
    set start $x0
    foreach {left right} $gaps {
        set end [expr {$left - 0.6}]
        set resume [expr {$right + 0.6}]
        hline m4 $y $start $end $width
        hline m3 $y [expr {$end - 0.2}] [expr {$resume + 0.2}] $width
        foreach x [list $end $resume] {
            if {$width < 0.8} {
                via3 $x $y
                continue
            }
            for {set dy [expr {0.4 - $width / 2.0}]} {$dy <= $width / 2.0 - 0.4} {set dy [expr {$dy + 0.4}]} {
                via3 $x [expr {$y + $dy}]
            }
        }
        set start $resume
    }
    hline m4 $y $start $x1 $width
}

# Place a drawn block or a generated device with its origin at x y
proc place {cell name x y {orientation 0}} {
    box values 0 0 0 0
    getcell $cell $orientation child 0 0 parent [internal $x]i [internal $y]i
    identify $name
    select clear
}

# Label a port or a named net on a metal layer
proc pin {name layer x y {index 0}} {
    set a [internal $x]
    set b [internal $y]
    box values [expr {$a - 10}]i [expr {$b - 10}]i [expr {$a + 10}]i [expr {$b + 10}]i
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}
