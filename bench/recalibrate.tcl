# Recalibration bench
#
# Usage: tclsh bench/recalibrate.tcl ?tone? ?FREQUENCY?, with the tone's
# frequency in hertz (20 MHz by default).
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require cotlatch::measure
package require cotlatch::ngspice
package require cotlatch::bench

lassign [cotlatch::bench tone_arguments recalibrate.tcl $argv] tone tone_hz
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set half [expr {$vdd / 2}]
set period 2e-9
set edge 1e-9
set cycle 4e-9
set fixture ".include \$ROOT/bench/fixture/macro.sp"

# Size the drift to three and a half trim steps
#
# Each code step moves one DAC unit from pre_n to pre_p, two units of
# differential current, and a unit is the 25 uA bias line over the DAC's
# 13-unit reference at every corner. Seven units drawn from pre_n act as a
# positive input, so they lower the threshold by 3.5 steps whatever the step
# is in millivolts, and the code must rise by 3 or 4 to follow.
set unit [expr {25e-6 / 13}]
set drift [expr {7 * $unit}]

# Schedule the drift and recalibrate
#
# The first calibration raises done at 198.5 ns. The drift ramps in over 2 ns
# from 200.5 ns, and recalibrate rises on the falling clk edge at 212.5 ns, so
# cycle 0 is the clk edge at 214.5 ns and 64 cycles end at 466.5 ns. The tone
# starts with the drift, so the first calibration is the quiet one of the
# plain bench.
set drift_at 200.5e-9
set drift_ramp 2e-9
set recalibrate_at 212.5e-9
set cycle_zero [expr {$recalibrate_at + $cycle / 2}]
set last_edge [expr {$cycle_zero + 63 * $cycle}]

# Format a time for the deck
proc ns {seconds} {
    return [format %.3fn [expr {1e9 * $seconds}]]
}

# Run in the bench's folder with the compiled logic linked there
cd $folder
set cosim [cotlatch::bench logic $folder]

# Write the deck of run 1
set logic "xlogic vdd 0 clk rst_n enable recalibrate out trim0 trim1 trim2 trim3 trim4 trim5 short_inputs done cotlatch_logic
vreset rst_n 0 pwl(0 0 8.475n 0 8.525n {vdd})
venable enable 0 pwl(0 0 16.475n 0 16.525n {vdd})
vrecalibrate recalibrate 0 pwl(0 0 [ns [expr {$recalibrate_at - 25e-12}]] 0 [ns [expr {$recalibrate_at + 25e-12}]] {vdd})"
set shape "vdrift_shape drift_shape 0 pwl(0 0 [ns $drift_at] 0 [ns [expr {$drift_at + $drift_ramp}]] 1)"
set pattern "vpattern pattern 0 dc 10m"
if {$tone} {
    set pattern "vpattern pattern 0 sin(10m 100m $tone_hz [ns $drift_at] 0 0)"
}
cotlatch::bench deck $folder/recalibrate.sp "cotlatch recalibration after a drift" \
        [list period $period edge $edge offset 0 drift $drift] \
        "$cosim\n$fixture\n$logic\n.include \$ROOT/bench/fixture/drift.sp\n$shape\n$pattern"

# Read the code on the trim lines, each at a clean level
proc read_code {session at} {
    global vdd
    set code 0
    foreach bit {0 1 2 3 4 5} {
        cotlatch::ngspice command $session "meas tran level$bit find v(trim$bit) at=$at"
        set level [cotlatch::ngspice value $session level$bit]
        if {$level > 0.1 * $vdd && $level < 0.9 * $vdd} {
            error [format "trim%d is at %.3f V at %.2f ns, not a logic level" \
                    $bit $level [expr {1e9 * $at}]]
        }
        if {$level > $vdd / 2} {
            incr code [expr {1 << $bit}]
        }
    }
    return $code
}

# Calibrate from reset and stop once done rises
puts "run 1: calibrating from reset"
set session [cotlatch::ngspice open $folder/recalibrate.sp $folder/recalibrate.log]
cotlatch::ngspice command $session "stop when v(done) > $half
    [cotlatch::bench tran [expr {$last_edge + 0.5e-9}]]"
lassign [cotlatch::bench last_point $session] end_time end_done
if {$end_done < $half || $end_time > $drift_at} {
    error "the first calibration had not finished by [ns $drift_at]s, where the drift starts"
}
puts [format "done at %.1f ns" [expr {1e9 * $end_time}]]

# Run on until recalibrate lowers done
if {$tone} {
    puts [format "drawing %.2f uA from pre_n and recalibrating,\
            with a %g MHz tone of 50 mV peak on each pin" [expr {1e6 * $drift}] [expr {$tone_hz / 1e6}]]
} else {
    puts [format "drawing %.2f uA from pre_n and recalibrating" [expr {1e6 * $drift}]]
}
cotlatch::ngspice command $session "delete all\nstop when v(done) < $half\nresume"
lassign [cotlatch::bench last_point $session] end_time end_done
if {$end_done > $half || $end_time < $cycle_zero || $end_time > $cycle_zero + $cycle} {
    error "done did not fall after the clk edge at [ns $cycle_zero]s,\
            so the recalibration did not start"
}

# Run on until done rises again, or 64 cycles
cotlatch::ngspice command $session "delete all\nstop when v(done) > $half\nresume"
lassign [cotlatch::bench last_point $session] end_time end_done
if {$end_done < $half || $end_time > $last_edge + 0.5e-9} {
    error "done had not risen within 64 cycles of the clk edge at [ns $cycle_zero]s"
}

# Count the cycles from cycle 0 to the clk edge that raised done
cotlatch::ngspice command $session "meas tran done_at when v(done)=$half rise=2"
set done_at [cotlatch::ngspice value $session done_at]
set cycles [expr {int(floor(($done_at - $cycle_zero) / $cycle)) + 1}]
puts [format "done again at %.1f ns" [expr {1e9 * $done_at}]]

# Read the codes before and after the recalibration
set code_before [read_code $session [expr {$cycle_zero - 0.5e-9}]]
set code_after [read_code $session [expr {$done_at - 0.1e-9}]]
puts "code $code_before before the recalibration, $code_after after it"

# Check that the drift reached pre_n
#
# The sum of the preamplifier outputs is averaged over two sampling periods
# before the drift and again before recalibrate, with the code held and the
# short released. The tail sets the sum, so a differential tone moves it by
# only a few millivolts, while the drift lowers it by its drop on a load of
# about 1.35 kohm. A shift of less than half that drop fails.
set window [expr {2 * $period}]
cotlatch::ngspice command $session "let preamp_sum = v(xdut.pre_p) + v(xdut.pre_n)
    meas tran sum_before avg preamp_sum from=[ns [expr {$drift_at - $window}]] to=[ns $drift_at]
    meas tran sum_after avg preamp_sum from=[ns [expr {$recalibrate_at - $window}]] to=[ns $recalibrate_at]"
set shift [expr {[cotlatch::ngspice value $session sum_after]
        - [cotlatch::ngspice value $session sum_before]}]
puts [format "the drift moved pre_p + pre_n by %.2f mV" [expr {1000 * $shift}]]
if {$shift > -0.5 * $drift * 1350} {
    error "the drift current did not reach pre_n"
}
cotlatch::ngspice close $session

# Bisect the threshold at the held code with the drift on
puts "run 2: bisecting the threshold at code $code_after with the drift on"
set held "$fixture
.include \$ROOT/bench/fixture/code.sp
.include \$ROOT/bench/fixture/drift.sp
.param drift=$drift
vdrift_shape drift_shape 0 dc 1"
set settings [dict create period $period edge $edge vdd $vdd parameters {} \
        code [cotlatch::bench code_parameters $code_after 0] fixture $held]
set threshold [cotlatch::bench threshold $folder $settings 1e-5]

# Print the figures
set steps [expr {$code_after - $code_before}]
puts "cycles = $cycles"
puts "code_before = $code_before"
puts "code_after = $code_after"
puts "steps = $steps"
puts [format "threshold_mv = %.4f" [expr {1000 * $threshold}]]
puts [format "offset_after_mv = %.4f" [expr {1000 * abs($threshold)}]]

# Refuse a drift that did not move the code by three or four steps
#
# The rows are set for that change, so a quiet run outside it tests something
# else. With a tone the change is a result of the tone and is only printed.
if {!$tone && ($steps < 3 || $steps > 4)} {
    error "the drift moved the code by $steps steps, not by 3 or 4"
}
