# Logic bench
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic]
}
file mkdir $folder

# Find the kit cell models for the clock gate
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    error "PDK_ROOT is not set, so the kit cell models of the clock gate cannot be read"
}
set kit [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set kit_models [list [file join $kit primitives.v] [file join $kit sky130_fd_sc_hd.v]]
foreach model $kit_models {
    if {![file readable $model]} {
        error "kit cell model $model is missing"
    }
}

# Compile one bench, run it and echo its progress
#
# The kit models are compiled without timing. A figure line is kept back and
# printed once at the end, after both benches have run to their end.
proc run_bench {name top sources} {
    global root folder kit_models
    set compiled [file join $folder $name.vvp]
    puts "compiling $name"
    exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -I [file join $root model] -s $top -o $compiled \
        {*}$sources {*}$kit_models >@stdout 2>@stderr

    puts "running $name"
    set channel [open |[list vvp -n $compiled 2>@stderr]]
    set text {}
    while {[gets $channel line] >= 0} {
        append text $line \n
        if {![regexp {^\w+ = } $line]} {
            puts $line
        }
    }
    close $channel
    return $text
}

# Read a count that a bench printed
proc figure {text name} {
    if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
        error "the bench printed no $name line"
    }
    return $value
}

# Run the calibration bench around the model
set text [run_bench calibration calibration_bench [list \
        $root/model/cotlatch.sv $root/bench/model/clocks.sv $root/rtl/cotlatch_calibration.sv \
        $root/bench/logic/calibration_bench.sv]]
set failures [figure $text failures]

# Run the reset test on the logic alone
set text [run_bench reset reset_bench [list \
        $root/rtl/cotlatch_calibration.sv $root/bench/logic/reset_bench.sv]]
set unknowns [figure $text unknown_after_reset]

puts "failures = $failures"
puts "unknown_after_reset = $unknowns"
