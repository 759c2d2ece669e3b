# Calibration bench
#
# Usage: tclsh bench/calibrate.tcl ?tone? ?FREQUENCY?
# Run 1 calibrates from reset with +10 mV at the pins, or with a tone of 50 mV
# peak on each pin on top of it, at 20 MHz unless FREQUENCY gives its hertz. Run 2 holds the final code through
# the kit buffers, repeats the last search trial, and bisects the threshold
# at the final code and at codes 31 and 32.
#
# Both runs must see the same mismatch sample. The preamplifier output,
# averaged over the last trial's votes, is compared between them: one sample
# repeats it to microvolts, while two samples differ by millivolts. The votes
# themselves may differ where the trial sits within a few microvolts of the
# threshold.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require cotlatch::measure
package require cotlatch::ngspice
package require cotlatch::bench

lassign [cotlatch::bench tone_arguments calibrate.tcl $argv] tone tone_hz
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set period 2e-9
set edge 1e-9
set fixture ".include \$ROOT/bench/fixture/macro.sp"

# Return the input: +10 mV, and the tone advanced by shift seconds, scaled by shape
proc pattern {shift} {
    global tone tone_hz
    set source "vpattern pattern_source 0 dc 10m"
    if {$tone} {
        set phase [expr {360.0 * fmod($shift * $tone_hz, 1.0)}]
        set source "vpattern pattern_source 0 sin(10m 100m $tone_hz 0 0 $phase)"
    }
    return "$source\nbpattern pattern 0 v = {shape}*v(pattern_source)"
}

# Calibrate from reset
#
# Reset is released at 8.5 ns and enable rises at 16.5 ns, so the first clk
# edge after enable is at 18.5 ns and 64 cycles end at 270.5 ns.
puts "run 1: calibrating from reset"
set logic "xlogic vdd 0 clk rst_n enable 0 out trim0 trim1 trim2 trim3 trim4 trim5 short_inputs done cotlatch_logic
vreset rst_n 0 pwl(0 0 8.475n 0 8.525n {vdd})
venable enable 0 pwl(0 0 16.475n 0 16.525n {vdd})"

# Run in the bench's folder with the compiled logic linked there
cd $folder
set cosim [cotlatch::bench logic $folder]
cotlatch::bench deck $folder/calibrate.sp "cotlatch calibration from reset" \
        [list period $period edge $edge offset 0 shape 1] \
        "$cosim\n$fixture\n$logic\n[pattern 0]"
set session [cotlatch::ngspice open $folder/calibrate.sp $folder/calibrate.log]

# Stop once done rises, or 64 cycles after enable
set half [expr {$vdd / 2}]
cotlatch::ngspice command $session "stop when v(done) > $half\n[cotlatch::bench tran 272n]"
lassign [cotlatch::bench last_point $session] end_time end_done
if {$end_done < $half || $end_time > 270.5e-9} {
    error "calibration had not finished 64 cycles after enable"
}
set code 0
foreach bit {0 1 2 3 4 5} {
    cotlatch::ngspice command $session "meas tran level$bit find v(trim$bit) at=[expr {$end_time - 0.1e-9}]"
    if {[cotlatch::ngspice value $session level$bit] > $half} {
        incr code [expr {1 << $bit}]
    }
}
puts [format "done at %.1f ns" [expr {1e9 * $end_time}]]

# Find the clk edge on which the last trial set bit 0, for the tone's phase in run 2
cotlatch::ngspice command $session "meas tran trial_at when v(trim0)=$half rise=last"
set trial_at [cotlatch::ngspice value $session trial_at]
set trial_edge [expr {2.5e-9 + 4e-9 * round(($trial_at - 2.5e-9) / 4e-9)}]

# Average the preamplifier output over the last trial
proc trial_preamp {session from} {
    cotlatch::ngspice command $session "let preamp_out = v(xdut.pre_p) - v(xdut.pre_n)
        meas tran trial_preamp avg preamp_out from=[expr {$from + 2e-9}] to=[expr {$from + 20e-9}]"
    return [cotlatch::ngspice value $session trial_preamp]
}
set preamp_run1 [trial_preamp $session $trial_edge]
cotlatch::ngspice close $session
puts "code = $code"
set last_decision [expr {$code & 1}]

# Hold codes through the kit buffers in one session, so the sample stays the same
cotlatch::bench deck $folder/held.sp "cotlatch held code" \
        [list period $period edge $edge offset 0 shape 1 {*}[cotlatch::bench code_parameters $code 0]] \
        "$fixture\n.include \$ROOT/bench/fixture/code.sp\n[pattern [expr {$trial_edge - 2.5e-9}]]"
set session [cotlatch::ngspice open $folder/held.sp $folder/held.log]

# Repeat the last trial: bit 0 set, inputs shorted, five votes after a discarded one
#
# The code is held from the start, as if set on the clk edge at 2.5 ns, and the
# votes are read on the next five clk edges, as the logic captures them.
puts "run 2: repeating the last search trial at code [expr {$code | 1}]"
set commands {"alterparam shape=1"}
foreach {name value} [cotlatch::bench code_parameters [expr {$code | 1}] 1] {
    lappend commands "alterparam $name=$value"
}
lappend commands reset [cotlatch::bench tran 23n]
set ones 0
foreach vote {1 2 3 4 5} {
    lappend commands "meas tran vote$vote find v(out) at=[expr {2.5e-9 + 4e-9 * $vote}]"
}
cotlatch::ngspice command $session [join $commands \n]
foreach vote {1 2 3 4 5} {
    incr ones [expr {[cotlatch::ngspice value $session vote$vote] > $vdd / 2}]
}
set preamp_run2 [trial_preamp $session 2.5e-9]
puts "repeated trial: $ones of 5 votes high, run 1 kept bit 0 = $last_decision"
puts [format "preamplifier output over the trial: %.4f mV in run 1, %.4f mV in run 2" \
        [expr {1000 * $preamp_run1}] [expr {1000 * $preamp_run2}]]
if {abs($preamp_run2 - $preamp_run1) > 0.2e-3} {
    error "the preamplifier output of the last trial differs between the runs, so they do not see the same sample"
}
if {($ones >= 3) != $last_decision} {
    puts "the last trial was marginal: its votes changed between the runs"
}

# Bisect the thresholds with the short released
#
# The calibrated threshold lies near zero, code 32 about one step per code
# from it, and code 31 about one step below code 32. A guess that misses
# only widens the search, so each guess sets the cost, never the result.
proc threshold {held centre half_width} {
    global session period edge vdd
    puts "bisecting the threshold at code $held"
    set settings [dict create period $period edge $edge vdd $vdd parameters [list shape 0 {*}[cotlatch::bench code_parameters $held 0]]]
    return [cotlatch::measure search [list cotlatch::bench trial $session $settings] $centre $half_width 1e-5]
}
set step 0.9e-3
set after [threshold $code 0 2e-3]
if {$code == 32} {
    set high $after
} else {
    set high [threshold 32 [expr {$after + (32 - $code) * $step}] 2e-3]
}
if {$code == 31} {
    set low $after
} else {
    set low [threshold 31 [expr {$high - $step}] 0.6e-3]
}
cotlatch::ngspice close $session
puts [format "threshold_mv = %.4f at code %d, %.4f at 31, %.4f at 32" \
        [expr {1000 * $after}] $code [expr {1000 * $low}] [expr {1000 * $high}]]
puts [format "offset_after_mv = %.4f" [expr {1000 * abs($after)}]]
puts [format "offset_before_mv = %.4f" [expr {1000 * abs(($low + $high) / 2)}]]
