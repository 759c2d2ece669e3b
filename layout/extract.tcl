# Extraction of a drawn cell for simulation
#
# Run by the Makefile in build/layout with CELL set. Parallel fingers of one
# device are merged into one kit device with M, which simulates several times
# faster than a device for each finger and carries the same capacitance.

set cell $::env(CELL)
gds read $cell.gds

# Flatten the cell under its own name, so that its labels become the ports
load $cell
cellname rename $cell ${cell}_drawn
flatten $cell
load $cell
select top cell
port makeall

# Extract devices and every capacitance
extract do local
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge aggressive
ext2spice -o $cell.spice

# Give each merged device its multiplier as mult too
#
# The kit's models scale the mismatch sigma by mult alone, so a device with
# only m=8 would draw the mismatch of a single finger.
set channel [open $cell.spice]
set text [read $channel]
close $channel
regsub -all {\sM=(\d+)} $text { m=\1 mult=\1} text

# Name a block's inner nets as the sign-off's own extraction does, xcore_master_p for
# xcore.master_p, so that a bench's probe reaches them
regsub -all {([A-Za-z_][A-Za-z0-9_]*)\.(?=[A-Za-z])} $text {\1_} text
set channel [open $cell.spice w]
puts -nonewline $channel $text
close $channel
quit -noprompt
