# ngspice session driver

package require Tcl 8.6

namespace eval ::cotlatch::ngspice {
    namespace export open command value close
    namespace ensemble create

    variable sessions [dict create]
    variable counter 0

    # Output lines that mark a failed command
    variable error_patterns {
        {^\s*error}
        {error:}
        {due to error}
        {timestep too small}
        {simulation\(s\) aborted}
        {no such command}
        {failed!}
        {=\s*failed\M}
        {command '[^']*' failed}
        {not available or has zero length}
    }
}

proc ::cotlatch::ngspice::Session {handle} {
    variable sessions
    if {![dict exists $sessions $handle]} {
        return -code error "no ngspice session \"$handle\""
    }
    return [dict get $sessions $handle]
}

proc ::cotlatch::ngspice::Log {handle line} {
    set log [dict get [Session $handle] log]
    if {$log ne ""} {
        puts $log $line
    }
}

proc ::cotlatch::ngspice::Where {handle} {
    set path [dict get [Session $handle] log_path]
    if {$path eq ""} {
        return ""
    }
    return " (log $path)"
}

# Stop the process and drain its output into the log
#
# Closing the write side as well as sending quit makes ngspice see the end of
# its input even if it is waiting for a confirmation.
proc ::cotlatch::ngspice::Stop {handle} {
    variable sessions
    set channel [dict get [Session $handle] channel]
    if {$channel eq ""} {
        return
    }
    catch {
        puts $channel quit
        flush $channel
    }
    catch {chan close $channel write}
    while {[gets $channel line] >= 0} {
        Log $handle $line
    }
    set status [catch {::close $channel} message]
    dict set sessions $handle channel ""
    if {$status} {
        Log $handle "ngspice exit: $message"
    }
}

proc ::cotlatch::ngspice::Forget {handle} {
    variable sessions
    set log [dict get [Session $handle] log]
    if {$log ne ""} {
        ::close $log
    }
    dict unset sessions $handle
}

# Send commands and read ngspice's answer up to an echoed marker
#
# In pipe mode ngspice echoes each command after its prompt. After some
# failures it stops echoing and prints output straight after the prompt, so
# the prompt is stripped from every line and a bare echo is dropped. The
# marker is also accepted at the end of a line, because a read that misses it
# would wait for ever on a process that waits for input.
proc ::cotlatch::ngspice::Exchange {handle text} {
    variable sessions
    variable counter
    set session [Session $handle]
    set channel [dict get $session channel]
    if {$channel eq ""} {
        return -code error "ngspice session $handle has ended[Where $handle]"
    }

    # Split the text into commands
    set commands {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line ne ""} {
            lappend commands $line
        }
    }
    if {[llength $commands] == 0} {
        return -code error "no ngspice command given"
    }
    set marker "cotlatch_marker_[incr counter]"
    lappend commands "echo $marker"

    # Write the commands and the marker
    if {[catch {
        foreach line $commands {
            puts $channel $line
        }
        flush $channel
    } message]} {
        Stop $handle
        return -code error "ngspice session $handle could not take\
                \"[lindex $commands 0]\": $message[Where $handle]"
    }

    # Read up to the marker
    set lines {}
    while {true} {
        if {[gets $channel line] < 0} {
            Stop $handle
            set tail [join [lrange $lines end-4 end] \n]
            return -code error "ngspice ended before answering\
                    \"[lindex $commands 0]\"[Where $handle]\n$tail"
        }
        Log $handle $line
        while {[regexp {^ngspice \d+ -> ?(.*)$} $line -> line]} {}
        if {[string match "*$marker" $line] && ![string match "*echo $marker" $line]} {
            break
        }
        if {$line in $commands} {
            continue
        }
        lappend lines $line
    }

    # Keep measurement results of the latest analysis
    #
    # Deck measurements become parameters, not vectors, so print cannot read
    # them back and their printed lines are the only record.
    set index [lsearch -glob $lines "*Measurements for*"]
    if {$index >= 0 || [lsearch -regexp $lines {^Circuit:|No\. of Data Rows}] >= 0} {
        set measures [dict create]
        if {$index >= 0} {
            foreach line [lrange $lines $index+1 end] {
                if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name result]} {
                    dict set measures [string tolower $name] $result
                }
            }
        }
        dict set sessions $handle measures $measures
    }
    return $lines
}

# Pick out error lines with the two lines after each for context
proc ::cotlatch::ngspice::ErrorLines {lines} {
    variable error_patterns
    set picked {}
    set index 0
    foreach line $lines {
        foreach pattern $error_patterns {
            if {[regexp -nocase -- $pattern $line]} {
                lappend picked $index [expr {$index + 1}] [expr {$index + 2}]
                break
            }
        }
        incr index
    }
    set found {}
    foreach index [lsort -integer -unique $picked] {
        set line [lindex $lines $index]
        if {[string trim $line] ne ""} {
            lappend found $line
        }
    }
    return $found
}

proc ::cotlatch::ngspice::open {deck_path {log_path ""}} {
    variable sessions
    variable counter
    if {![file isfile $deck_path]} {
        return -code error "no deck at $deck_path"
    }
    set deck [file normalize $deck_path]
    if {[regexp {\s} $deck]} {
        return -code error "deck path has white space, which ngspice splits: $deck"
    }

    # Open the log
    set log ""
    if {$log_path ne ""} {
        set log [::open $log_path w]
        fconfigure $log -buffering line
    }

    # Start ngspice in pipe mode
    #
    # Readline echoes each piped command. A dumb terminal and a very wide
    # line stop it from redrawing long commands with escape sequences that
    # would garble the echo.
    set saved [dict create]
    foreach {name setting} {TERM dumb COLUMNS 100000} {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        set ::env($name) $setting
    }
    set status [catch {::open [list | ngspice -p 2>@1] r+} channel]
    foreach name {TERM COLUMNS} {
        unset ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    if {$status} {
        if {$log ne ""} {
            ::close $log
        }
        return -code error "could not start ngspice: $channel"
    }
    fconfigure $channel -buffering line -blocking 1 -translation {auto lf}

    set handle ngspice[incr counter]
    dict set sessions $handle [dict create channel $channel log $log \
            log_path $log_path measures {}]

    # Load the deck on one thread
    #
    # The prompt is set to the default again in case a start-up file changed
    # it, since answers are found by stripping it.
    if {[catch {
        command $handle "set prompt=\"ngspice ! -> \"\nset num_threads=1"
        command $handle "source $deck"
    } message]} {
        Stop $handle
        Forget $handle
        return -code error "ngspice could not load $deck: $message"
    }
    return $handle
}

proc ::cotlatch::ngspice::command {handle text} {
    set lines [Exchange $handle $text]
    set errors [ErrorLines $lines]
    if {[llength $errors] > 0} {
        return -code error "ngspice reported an error on\
                \"[string trim $text]\"[Where $handle]:\n[join $errors \n]"
    }
    return $lines
}

proc ::cotlatch::ngspice::Number {text what} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return -code error "$what is not a number: \"$text\""
    }
    set number [scan $text %g]
    if {$number == Inf || $number == -Inf} {
        return -code error "$what is out of range: \"$text\""
    }
    return $number
}

proc ::cotlatch::ngspice::value {handle name} {
    set session [Session $handle]
    if {$name eq "" || [regexp {\s} $name]} {
        return -code error "bad vector or measure name \"$name\""
    }

    # Look among the measurements first
    set measures [dict get $session measures]
    set key [string tolower $name]
    if {[dict exists $measures $key]} {
        return [Number [dict get $measures $key] "measure $name"]
    }

    # Print the vector
    if {[catch {command $handle "print $name"} lines]} {
        return -code error "ngspice has no measure or vector \"$name\": $lines"
    }
    set found {}
    foreach line $lines {
        if {[regexp {^(\S+)\s*=\s*(\S+)$} $line -> printed text]
                && [string equal -nocase $printed $name]} {
            lappend found $text
        }
    }
    if {[llength $found] != 1} {
        return -code error "ngspice printed no single value for \"$name\":\
                [join [lrange $lines 0 4] \n]"
    }
    return [Number [lindex $found 0] "vector $name"]
}

proc ::cotlatch::ngspice::close {handle} {
    Session $handle
    Stop $handle
    Forget $handle
}

package provide cotlatch::ngspice 1.0
