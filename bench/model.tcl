# Model bench
lappend auto_path [file join [file dirname [file normalize [info script]]] .. tcl]
package require cotlatch::measure
package require cotlatch::ngspice
package require cotlatch::bench
package require cotlatch::model

set root [file normalize [file join [file dirname [info script]] ..]]
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
set corner $env(SIGNOFF_CORNER)
set period 2e-9
set edge 1e-9
set code {bit0 0 bit1 0 bit2 0 bit3 0 bit4 0 bit5 1 short 0}
set fixture ".include \$ROOT/bench/fixture/macro.sp\n.include \$ROOT/bench/fixture/code.sp"

# Rewrite a bench deck around the sign-off netlist, and run its control block
#
# The deck's own includes of the macro and its default parameters are dropped,
# so that the sign-off header sets the corner's supply and common mode. A
# control block given here takes the place of the deck's own. Probes of the
# master's outputs take the flat names of the extracted macro, as the sign-off
# does for a plain deck.
proc run_deck {source name title {control ""}} {
    global folder root
    set channel [open $source]
    set lines [lrange [split [read $channel] \n] 1 end]
    close $channel
    if {$control ne ""} {
        set lines [concat [lrange $lines 0 [lsearch -exact $lines .control]-1] [split $control \n]]
    }
    set body {}
    foreach line $lines {
        if {[regexp {^\.include \.\./spice/} $line] || [regexp {^\.param vdd=} $line]
                || [string trim $line] eq ".end"} {
            continue
        }
        lappend body [string map [list ".include fixture/" ".include $root/bench/fixture/" \
            xdut.xcore.master_ xdut.xcore_master_] $line]
    }
    cotlatch::bench deck $folder/$name.sp $title {} [join $body \n]
    set session [cotlatch::ngspice open $folder/$name.sp $folder/$name.log]
    cotlatch::ngspice close $session
    set channel [open $folder/$name.log]
    set text [read $channel]
    close $channel
    return $text
}

# Null the master at every code for the trim steps
puts "nulling the master at 64 codes"
set text [run_deck $root/bench/trim.sp trim "cotlatch model trim"]
set thresholds {}
for {set index 0} {$index < 64} {incr index} {
    if {![regexp -line "^trim_code $index (\\S+) \\d+\\s*\$" $text -> volts]} {
        error "code $index has no null in $folder/trim.log"
    }
    lappend thresholds [expr {1000.0 * $volts}]
}

# Shift of the threshold while the inputs are shorted, at code 100000
#
# The short sets both preamplifier inputs equal, so no input can null the
# master. Its output is referred to the input by the gain about the null instead.
puts "measuring the threshold shift of the short"
set null [expr {[lindex $thresholds 32] / 1000.0}]
set map [list @above@ [expr {$null + 0.5e-3}] @below@ [expr {$null - 0.5e-3}] @null@ $null]
set text [run_deck $root/bench/trim.sp short "cotlatch model short" [string map $map {
.control
* keep the results in the constants plot, which outlives each op
let supply = 0
let above = 0
let below = 0
let shorted = 0
op
let supply = v(vdd)
destroy all
alter vcode5 dc = $&supply
alter vdiff dc = @above@
op
let above = v(xdut.xcore_master_p) - v(xdut.xcore_master_n)
destroy all
alter vdiff dc = @below@
op
let below = v(xdut.xcore_master_p) - v(xdut.xcore_master_n)
destroy all
alter vdiff dc = 0
alter vshort dc = $&supply
op
let shorted = v(xdut.xcore_master_p) - v(xdut.xcore_master_n)
destroy all
let gain = (above - below) / 1m
let short_shift_mv = 1000 * (-shorted / gain - @null@)
print short_shift_mv
.endc}]]
if {![regexp -line {^short_shift_mv\s*=\s*(\S+)} $text -> short_shift]} {
    error "no threshold shift of the short in $folder/short.log"
}

# Refer the noise to the input as the noise bench does
puts "referring the noise to the input"
set text [run_deck $root/bench/noise.sp noise "cotlatch model noise"]
if {![regexp -line {^input_mv_rms\s*=\s*(\S+)} $text -> noise]} {
    error "no input noise in $folder/noise.log"
}

# Bisect the threshold at code 100000 to 2 uV
puts "bisecting the threshold at code 100000"
set settings [dict create period $period edge $edge vdd $vdd parameters {} code $code fixture $fixture]
set threshold [cotlatch::bench threshold $folder $settings 2e-6]

# Decide each overdrive of either sign after 50 mV of the other sign
set overdrives {1 2 5 100}
set inputs {}
set bits {}
foreach overdrive $overdrives {
    foreach sign {1 -1} {
        lappend inputs [expr {$threshold - 0.05 * $sign}] [expr {$threshold + 1e-3 * $overdrive * $sign}]
        lappend bits - [expr {$sign > 0}]
    }
}
puts "deciding [llength $bits] inputs"
set record [cotlatch::bench sequence $folder $settings $inputs [expr {0.9 * $period}]]
set delays [cotlatch::measure delays [dict get $record time] [dict get $record clock] \
        [dict get $record v(out)] $bits $vdd]

# Keep the delay of each test decision, by overdrive and output direction
set transistors [dict create]
foreach overdrive $overdrives {
    foreach direction {rise fall} {
        set index [llength [dict keys $transistors]]
        dict set transistors $overdrive,$direction [expr {1e12 * [lindex $delays [expr {2 * $index + 1}]]}]
    }
}
foreach overdrive $overdrives {
    puts [format "transistors at %g mV: %.1f ps rising, %.1f ps falling" $overdrive \
            [dict get $transistors $overdrive,rise] [dict get $transistors $overdrive,fall]]
}

# Fit the model
set figures [cotlatch::model fit $transistors $threshold $thresholds $noise $short_shift]
cotlatch::model save_figures $folder/figures.txt $figures
cotlatch::model write_corners $folder/cotlatch_corners.svh [dict create $corner $figures] \
        bench/model.tcl "the fit at $corner"

# Run the model at the same overdrives
puts "running the model in Icarus"
set compiled $folder/model_decisions.vvp
exec iverilog -g2012 -I $folder -Pcotlatch_decision_bench.CORNER="$corner" -o $compiled \
        $root/model/cotlatch.sv $root/bench/model/decisions.sv >@stdout 2>@stderr
set text [exec vvp -n $compiled 2>@stderr]
set model [dict create]
foreach line [split $text \n] {
    if {[regexp {^decision (\S+) (rise|fall) (\S+) ps$} $line -> overdrive direction picoseconds]} {
        dict set model $overdrive,$direction $picoseconds
    }
}
foreach key [dict keys $transistors] {
    if {![dict exists $model $key]} {
        error "the model printed no decision time for $key mV: $text"
    }
}

# Compare at 1 mV in both directions
set error_pct 0
foreach direction {rise fall} {
    set measured [dict get $transistors 1,$direction]
    set predicted [dict get $model 1,$direction]
    puts [format "at 1 mV %s: transistors %.1f ps, model %.1f ps" $direction $measured $predicted]
    set error_pct [expr {max($error_pct, 100.0 * abs($predicted - $measured) / $measured)}]
}

# Tau between 1 and 2 mV on the transistors, beside the fitted one
set tau_transistor_ps [expr {(([dict get $transistors 1,rise] - [dict get $transistors 2,rise])
        + ([dict get $transistors 1,fall] - [dict get $transistors 2,fall])) / (2 * log(2))}]

puts [format "threshold_mv = %.4f" [expr {1000 * $threshold}]]
foreach name {tau_ps delay_rise_ps delay_fall_ps swing_mv offset_mv short_mv noise_mv} {
    puts [format "%s = %.4g" $name [dict get $figures $name]]
}
puts [format "tau_transistor_ps = %.4g" $tau_transistor_ps]
puts [format "decision_time_error_pct = %.3f" $error_pct]
