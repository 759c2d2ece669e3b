# ngspice session tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv
fconfigure stdout -buffering line

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] tcl]
package require cotlatch::ngspice
package require cotlatch::measure

set cases [file join $here cases]
set rc [file join $cases rc.cir]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Open the RC deck with a log in the temporary directory
proc rc_session {name} {
    cotlatch::ngspice open $::rc [makeFile {} $name.log]
}

proc log_text {name} {
    set channel [open [file join [temporaryDirectory] $name.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# Match a number to within 0.2 %
customMatch within {apply {{expected actual} {
    expr {[string is double -strict $actual] && abs($actual - $expected) <= 0.002 * abs($expected)}
}}}

# Known answers

test ngspice-1.1 {deck measure gives tau ln 2 for 1 ns} -body {
    set session [rc_session rc1]
    cotlatch::ngspice command $session "tran 10p 10n"
    cotlatch::ngspice value $session trise
} -cleanup {
    cotlatch::ngspice close $session
} -match within -result 0.6931e-9

test ngspice-1.2 {alterparam and reset double the time constant} -body {
    set session [rc_session rc2]
    cotlatch::ngspice command $session "tran 10p 10n"
    set first [cotlatch::ngspice value $session trise]
    cotlatch::ngspice command $session "alterparam rval=2k"
    cotlatch::ngspice command $session "reset"
    cotlatch::ngspice command $session "tran 10p 10n"
    set second [cotlatch::ngspice value $session trise]
    list [near $first 0.6931e-9 0.005e-9] [near $second 1.3863e-9 0.005e-9]
} -cleanup {
    cotlatch::ngspice close $session
} -result {1 1}

test ngspice-1.3 {several commands in one call, back to the first value} -body {
    set session [rc_session rc3]
    cotlatch::ngspice command $session "alterparam rval=2k\nreset\ntran 10p 10n"
    set second [cotlatch::ngspice value $session trise]
    cotlatch::ngspice command $session "alterparam rval=1k\nreset\ntran 10p 10n"
    set first [cotlatch::ngspice value $session trise]
    list [near $first 0.6931e-9 0.005e-9] [near $second 1.3863e-9 0.005e-9]
} -cleanup {
    cotlatch::ngspice close $session
} -result {1 1}

test ngspice-1.4 {interactive measure over 80 characters read back} -body {
    set session [rc_session rc4]
    cotlatch::ngspice command $session "tran 10p 10n"
    cotlatch::ngspice command $session \
            "meas tran tninety trig v(in) val=0.5 rise=1 targ v(out) val=0.9 rise=1 from=0 to=10n"
    cotlatch::ngspice value $session tninety
} -cleanup {
    cotlatch::ngspice close $session
} -match within -result 2.3026e-9

test ngspice-1.5 {vector element read with print} -body {
    set session [rc_session rc5]
    cotlatch::ngspice command $session "tran 10p 10n\nlet settled = v(out)\[length(v(out)) - 1\]"
    cotlatch::ngspice value $session settled
} -cleanup {
    cotlatch::ngspice close $session
} -match within -result 0.99988

test ngspice-1.6 {measure from an earlier analysis is dropped after reset} -body {
    set session [rc_session rc6]
    cotlatch::ngspice command $session "tran 10p 10n"
    cotlatch::ngspice value $session trise
    cotlatch::ngspice command $session "reset"
    cotlatch::ngspice value $session trise
} -cleanup {
    cotlatch::ngspice close $session
} -returnCodes error -match glob -result {*no measure or vector "trise"*}

test ngspice-1.7 {log holds the answers} -body {
    set session [rc_session rc7]
    cotlatch::ngspice command $session "tran 10p 10n"
    cotlatch::ngspice close $session
    set text [log_text rc7]
    list [string match "*Circuit: rc step response*" $text] \
            [regexp {trise\s+=\s+6\.93} $text] [string match "*ngspice-45 done*" $text]
} -result {1 1 1}

test ngspice-1.8 {wrdata written by ngspice reads back} -body {
    set session [rc_session rc8]
    set lines [cotlatch::ngspice command $session "tran 100p 5n"]
    regexp {No\. of Data Rows : (\d+)} [join $lines \n] -> rows
    set path [makeFile {} rc8.txt]
    cotlatch::ngspice command $session "set wr_singlescale\nset wr_vecnames\nwrdata $path v(in) v(out)"
    set data [cotlatch::measure read_wrdata $path]
    list [dict keys $data] [expr {[llength [dict get $data time]] == $rows}] \
            [near [lindex [dict get $data v(out)] end] 0.9817 0.001]
} -cleanup {
    cotlatch::ngspice close $session
} -result {{time v(in) v(out)} 1 1}

# Failures

test ngspice-2.1 {deck with an undefined model fails to open} -body {
    cotlatch::ngspice open [file join $cases broken.cir]
} -returnCodes error -match glob -result {*could not find a valid modelname*}

test ngspice-2.2 {timestep too small fails} -body {
    set session [cotlatch::ngspice open [file join $cases chatter.cir]]
    cotlatch::ngspice command $session "tran 1p 10n"
} -cleanup {
    cotlatch::ngspice close $session
} -returnCodes error -match glob -result {*Timestep too small*}

test ngspice-2.3 {unknown command fails and the session goes on} -body {
    set session [rc_session rc9]
    set caught [catch {cotlatch::ngspice command $session "tarn 10p 10n"} message]
    cotlatch::ngspice command $session "tran 10p 10n"
    list $caught [string match "*no such command*" $message] \
            [near [cotlatch::ngspice value $session trise] 0.6931e-9 0.005e-9]
} -cleanup {
    cotlatch::ngspice close $session
} -result {1 1 1}

test ngspice-2.4 {measure that cannot be met fails} -body {
    set session [rc_session rc10]
    cotlatch::ngspice command $session "tran 10p 10n"
    cotlatch::ngspice command $session \
            "meas tran tnever trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1"
} -cleanup {
    cotlatch::ngspice close $session
} -returnCodes error -match glob -result {*failed*}

test ngspice-2.5 {unknown parameter fails} -body {
    set session [rc_session rc11]
    cotlatch::ngspice command $session "alterparam nokit=3"
} -cleanup {
    cotlatch::ngspice close $session
} -returnCodes error -match glob -result {*parameter 'nokit' not found*}

test ngspice-2.6 {absent vector fails} -body {
    set session [rc_session rc12]
    cotlatch::ngspice command $session "tran 10p 10n"
    cotlatch::ngspice value $session v(nowhere)
} -cleanup {
    cotlatch::ngspice close $session
} -returnCodes error -match glob -result {*no measure or vector "v(nowhere)"*}

test ngspice-2.7 {whole waveform is not a value} -body {
    set session [rc_session rc13]
    cotlatch::ngspice command $session "tran 10p 10n"
    cotlatch::ngspice value $session v(out)
} -cleanup {
    cotlatch::ngspice close $session
} -returnCodes error -match glob -result {*no single value*}

test ngspice-2.8 {process that ends fails the command and later ones} -body {
    set session [rc_session rc14]
    set first [catch {cotlatch::ngspice command $session "quit"} message]
    set second [catch {cotlatch::ngspice command $session "tran 10p 10n"} later]
    list $first [string match "*ended before answering*" $message] \
            $second [string match "*has ended*" $later]
} -cleanup {
    cotlatch::ngspice close $session
} -result {1 1 1 1}

test ngspice-2.9 {missing deck fails} -body {
    cotlatch::ngspice open [file join $cases none.cir]
} -returnCodes error -match glob -result {no deck at*}

test ngspice-2.10 {closed session is unknown} -body {
    set session [rc_session rc15]
    cotlatch::ngspice close $session
    cotlatch::ngspice command $session "tran 10p 10n"
} -returnCodes error -match glob -result {no ngspice session*}

test ngspice-2.11 {empty command fails} -body {
    set session [rc_session rc16]
    cotlatch::ngspice command $session "  \n "
} -cleanup {
    cotlatch::ngspice close $session
} -returnCodes error -result {no ngspice command given}

test ngspice-2.12 {session goes on after ngspice stops echoing commands} -body {
    set session [rc_session rc17]
    set caught [catch {
        cotlatch::ngspice command $session "source [file join $cases none.cir]"
    } message]
    cotlatch::ngspice command $session "tran 10p 10n"
    cotlatch::ngspice command $session \
            "meas tran tninety trig v(in) val=0.5 rise=1 targ v(out) val=0.9 rise=1"
    list $caught [string match "*No such file*" $message] \
            [near [cotlatch::ngspice value $session trise] 0.6931e-9 0.005e-9] \
            [near [cotlatch::ngspice value $session tninety] 2.3026e-9 0.005e-9]
} -cleanup {
    cotlatch::ngspice close $session
} -result {1 1 1 1}

cleanupTests
