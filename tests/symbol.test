# Macro symbol tests

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {body pass error} {*}$argv
fconfigure stdout -buffering line

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set symbol [file join $root xschem cotlatch.sym]
set netlist [file join $root spice cotlatch.spice]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the ports of a .subckt line, with its continuation lines joined
proc subckt_ports {path cell} {
    regsub -all {\n\+} [read_text $path] { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            return [lmap word [lrange $words 2 end] {
                if {[string match *=* $word]} break
                string tolower $word
            }]
        }
    }
    error "no .subckt $cell in $path"
}

# Return the pins of a symbol as name, direction and centre, in file order
proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {![regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}$} $line -> x1 y1 x2 y2 attributes]} {
            continue
        }
        if {![regexp {(?:^|\s)name=(\S+)} $attributes -> name]
                || ![regexp {(?:^|\s)dir=(\S+)} $attributes -> direction]} {
            error "pin without name or dir in $path: $line"
        }
        lappend pins [list $name $direction [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $pins
}

# Write a schematic that places the symbol with a port of its own net on every pin
proc wrapper {path pins} {
    set channel [open $path w]
    puts $channel "v {xschem version=3.4.7 file_version=1.2}"
    puts $channel "G {}\nK {}\nV {}\nS {}\nE {}"
    puts $channel "C {$::symbol} 0 0 0 0 {name=x1}"
    set index 0
    foreach pin $pins {
        lassign $pin name direction x y
        set port [dict get {in ipin.sym out opin.sym inout iopin.sym} $direction]
        puts $channel "C {$port} $x $y 0 0 {name=p[incr index] lab=net_$name}"
    }
    close $channel
}

# Netlist a schematic in batch mode as the Makefile does, from an empty home folder
#
# xschem writes its settings under HOME/.xschem and fails without that folder,
# so a fresh home folder is made here with it.
proc netlist_schematic {schematic folder} {
    if {[auto_execok xschem] eq ""} {
        error "xschem is not installed"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the kit's xschemrc cannot be found"
    }
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc]
    if {![file isfile $rcfile]} {
        error "no xschemrc at $rcfile"
    }
    set home [file join $folder home]
    file mkdir [file join $home .xschem]
    set saved [array get ::env HOME]
    set ::env(HOME) $home
    set log [file join $folder xschem.log]
    set status [catch {
        exec xschem -n -s -q -x --rcfile $rcfile --tcl {set undo_type memory} \
                -o $folder $schematic >$log 2>@1
    } message]
    unset ::env(HOME)
    array set ::env $saved
    if {$status} {
        error "xschem failed: $message\n[read_text $log]"
    }
    set output [file join $folder [file rootname [file tail $schematic]].spice]
    if {![file isfile $output] || [file size $output] == 0} {
        error "xschem wrote no netlist for $schematic\n[read_text $log]"
    }
    return $output
}

# Return the words of the instance line of x1
proc instance_line {path} {
    regsub -all {\n\+} [read_text $path] { } text
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] x1]} {
            return $words
        }
    }
    error "no instance x1 in $path"
}

# Symbol

test symbol-1.1 {symbol pins are the macro's ports, in the order of its .subckt line} -body {
    set ports [subckt_ports $netlist cotlatch]
    set names [lmap pin [symbol_pins $symbol] {lindex $pin 0}]
    list [llength $ports] [expr {$names eq $ports}]
} -result {15 1}

test symbol-1.2 {inputs on the left, out on the right, supplies top and bottom} -body {
    set wrong {}
    foreach pin [symbol_pins $symbol] {
        lassign $pin name direction x y
        switch -- $name {
            vdd {set good [expr {$direction eq "inout" && $y < 0 && $x == 0}]}
            vss {set good [expr {$direction eq "inout" && $y > 0 && $x == 0}]}
            out {set good [expr {$direction eq "out" && $x > 0}]}
            default {set good [expr {$direction eq "in" && $x < 0}]}
        }
        if {!$good} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test symbol-1.3 {symbol is a primitive that netlists by pin list and name} -body {
    set text [read_text $symbol]
    list [regexp {(?n)^K \{type=primitive$} $text] \
            [regexp {(?n)^format="@name @pinlist @symname"$} $text]
} -result {1 1}

# Netlist

test symbol-2.1 {placed instance netlists with its nets in the macro's port order} -setup {
    set folder [makeDirectory symbol_netlist]
} -body {
    set pins [symbol_pins $symbol]
    set schematic [file join $folder cotlatch_wrapper.sch]
    wrapper $schematic $pins
    set output [netlist_schematic $schematic $folder]
    set words [instance_line $output]
    set expected [lmap port [subckt_ports $netlist cotlatch] {string cat net_ $port}]
    set empty [regexp -nocase {(?n)^\.subckt\s+cotlatch\s} [read_text $output]]
    list [expr {[lrange $words 1 end-1] eq $expected}] [lindex $words end] $empty
} -cleanup {
    removeDirectory symbol_netlist
} -result {1 cotlatch 0}

cleanupTests
