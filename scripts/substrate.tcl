#!/usr/bin/env tclsh
# Spreading resistance under each net's substrate capacitance, added to an
# extracted netlist. Usage: tclsh scripts/substrate.tcl SUBSTRATE IN.spice OUT.spice
#
# Magic puts every net's capacitance to the substrate on one node, the
# substrate net, as if the substrate were a sheet of metal joining all of
# them; with that net on its own return, it couples every stage's grounds
# and lines into one shared ground. The die's p- substrate is resistive, so
# each net's capacitance goes to a node of its own under it, which reaches
# the substrate net through the spreading resistance of a disc of the same
# area on a half-space, R = rho / (4 a). The area is taken as the
# capacitance over Metal5's area capacitance, the largest a metal above
# the field could give for it, so the radius is never underestimated and the
# resistance is on the low side.
# Every other line is copied as it is.

namespace eval substrate {
    # p- substrate, ohm um: 20 ohm cm
    variable resistivity 2e5
    # Metal5 over field oxide, F/um2
    variable areaCapacitance 7.7e-18
}

proc substrate::fail {message} {
    return -code error -errorcode {SUBSTRATE} $message
}

proc substrate::number {text} {
    set scale {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[kmunpfa])?$} $text -> value unit]} {
        fail "not a number: $text"
    }
    if {$unit eq ""} {return [expr {double($value)}]}
    return [expr {$value * [dict get $scale [string tolower $unit]]}]
}

# spreading resistance (ohm) under a capacitance C (F) to the substrate
proc substrate::resistance {capacitance} {
    variable resistivity
    variable areaCapacitance
    if {$capacitance <= 0} {
        fail "a capacitance to the substrate of $capacitance F"
    }
    set radius [expr {sqrt($capacitance / $areaCapacitance / acos(-1))}]
    return [expr {$resistivity / (4 * $radius)}]
}

# lines of one subcircuit in, lines out
proc substrate::apply {substrate lines} {
    set result {}
    set totals [dict create]
    set ends 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase .ends* [lindex $words 0]]} {
            incr ends
            dict for {net capacitance} $totals {
                lappend result [format "Rsubstrate_%s substrate_%s %s %.6g" $net $net $substrate [resistance $capacitance]]
            }
            set totals [dict create]
            lappend result $line
            continue
        }
        if {[string match -nocase c* [lindex $words 0]] && [llength $words] == 4
                && $substrate in [lrange $words 1 2] && [lindex $words 1] ne [lindex $words 2]} {
            lassign $words name first second value
            set net [expr {$first eq $substrate ? $second : $first}]
            dict incr totals $net 0
            dict set totals $net [expr {[dict get $totals $net] + [number $value]}]
            lappend result "$name $net substrate_$net $value"
            continue
        }
        lappend result $line
    }
    if {$ends != 1} {
        fail "the netlist holds $ends subcircuit ends, not one"
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/substrate.tcl SUBSTRATE IN.spice OUT.spice"
        exit 2
    }
    lassign $argv substrate source target
    if {[catch {
        set channel [open $source]
        set text [read $channel]
        close $channel
        if {![regexp -line "^\\.subckt \\S+ .*\\m$substrate\\M" [string map {"\n+" " "} $text]]} {
            substrate::fail "$source has no subcircuit with a $substrate pin"
        }
        set lines [substrate::apply $substrate [split [string map {"\n+" " "} $text] "\n"]]
        set channel [open $target w]
        puts -nonewline $channel [join $lines "\n"]
        close $channel
    } message]} {
        puts stderr "substrate: $message"
        exit 1
    }
}
