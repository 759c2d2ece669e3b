# Clock taps of the core, each apart

# Read the drawn core and flatten it
# Run by the Makefile in build/layout. The clock trunks are cut away, so each latch's four clock
# taps come out as nets of their own, named after the latch's clock buses.
gds read cotlatch_core.gds
load cotlatch_core
cellname rename cotlatch_core cotlatch_core_drawn
flatten cotlatch_core_taps
load cotlatch_core_taps

# Cut the clock trunks
foreach x {24.2 25.4} {
    box [expr {$x - 0.3}]um -53.2um [expr {$x + 0.3}]um 19.095um
    erase m4
    erase via3
}

# Extract every capacitance
select top cell
extract do local
extract all
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o cotlatch_core_taps.spice
quit -noprompt
