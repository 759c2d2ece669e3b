# Test driver for the cotlatch helpers

package require tcltest 2.5
fconfigure stdout -buffering line

namespace eval ::cotlatch::tests {
    variable file_errors 0
    variable pending ""
    variable totals {}
}

# Watch standard output for test files that died
#
# runAllTests reports a test file that exits with an error only as a line of
# text and leaves it out of the totals, so that line is counted here.
proc ::cotlatch::tests::watch {command channel args} {
    variable file_errors
    variable pending
    switch -- $command {
        initialize {
            return {initialize finalize write flush}
        }
        write {
            set data [lindex $args 0]
            set lines [split $pending$data \n]
            set pending [lindex $lines end]
            foreach line [lrange $lines 0 end-1] {
                if {[string match "Test file error:*" $line]} {
                    incr file_errors
                }
            }
            return $data
        }
        flush {
            return ""
        }
    }
}

# Keep the totals before tcltest clears them
proc ::tcltest::cleanupTestsHook {} {
    variable numTests
    set ::cotlatch::tests::totals [array get numTests]
}

# Choose a fresh temporary directory
set scratch ""
if {"-tmpdir" ni $argv} {
    set base /tmp
    if {[info exists ::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    set scratch [file join $base cotlatch-tests-[pid]]
    tcltest::configure -tmpdir $scratch
}

# Run every test file in its own process
tcltest::configure -testdir [file dirname [file normalize [info script]]] \
        -verbose {body pass error} {*}$argv
chan push stdout ::cotlatch::tests::watch
set status [tcltest::runAllTests]
chan pop stdout

# Sum up
#
# A failing status that no count explains still fails the run.
set passed 0
set failed $::cotlatch::tests::file_errors
if {[dict size $::cotlatch::tests::totals] > 0} {
    set passed [dict get $::cotlatch::tests::totals Passed]
    incr failed [dict get $::cotlatch::tests::totals Failed]
}
if {$status && $failed == 0} {
    set failed 1
}
if {$passed + $failed == 0} {
    puts "no tests ran"
    set failed 1
}
if {$scratch ne ""} {
    file delete -force $scratch
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
