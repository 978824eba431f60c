# No node or pin named gnd in the project's netlists and benches: ngspice
# joins every such node to node 0, subcircuit pins included, which would
# bypass the returns the bench environment models

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]

# node-like words of a SPICE text named gnd, as {file line} pairs; comments
# and the text of .control blocks are passed over
proc gndNodes {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    set number 0
    set inControl 0
    foreach line [split $text \n] {
        incr number
        if {[regexp -nocase {^\s*\.control} $line]} {set inControl 1}
        if {[regexp -nocase {^\s*\.endc} $line]} {set inControl 0; continue}
        if {$inControl || [regexp {^\s*\*} $line]} continue
        set line [regsub {[;$].*} $line {}]
        foreach word [regexp -all -inline {[^\s=(){},]+} $line] {
            if {[string tolower $word] eq "gnd"} {
                lappend found [list [file tail $path] $number]
            }
        }
    }
    return $found
}

proc projectFiles {} {
    set files {}
    foreach pattern {netlist/*.spice benches/*.sp benches/*.inc build/netlist/*.spice model/*.spice} {
        lappend files {*}[glob -nocomplain -directory $fixture::root $pattern]
    }
    return [lsort $files]
}

test finds-gnd {a pin named gnd is found, in either case} -body {
    set path [fixture::path pin.spice]
    set channel [open $path w]
    puts $channel "* a divider\n.subckt divider top mid GND\nR1 top mid 1k\nR2 mid gnd 1k\n.ends"
    close $channel
    gndNodes $path
} -result {{pin.spice 2} {pin.spice 4}}

test passes-comments {gnd in a comment or a control block is no node} -body {
    set path [fixture::path comment.spice]
    set channel [open $path w]
    puts $channel "* returns to gnd\nR1 a b 1k ; not gnd\n.control\nlet gnd = 0\n.endc"
    close $channel
    gndNodes $path
} -result {}

test project-has-none {no netlist or bench of the project names a node gnd} -setup {
    if {[llength [glob -nocomplain -directory $fixture::root build/netlist/*.spice]] == 0} {
        error "build/netlist holds no cell netlists: run make netlist first"
    }
} -body {
    set found {}
    foreach path [projectFiles] {
        lappend found {*}[gndNodes $path]
    }
    set found
} -result {}

fixture::cleanup
cleanupTests
