# Matching coil model: Q at 60 GHz and DC resistance

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]

# DC resistance (ohm) and Q at 60 GHz of netlist/coil.spice
proc coil {inductance} {
    set output [fixture::runDeck coil.sp [list \
        @COIL@ [file join $fixture::root netlist coil.spice] \
        @IND@ $inductance]]
    if {![regexp -line {^v\(a\) = (\S+)$} $output -> resistance]
            || ![regexp -line {^quality = (\S+)$} $output -> quality]} {
        error "no coil figures in the ngspice output:\n$output"
    }
    return [list $resistance $quality]
}

foreach {index inductance} {1 100p 2 200p 3 450p} {
    set henry [string map {p e-12} $inductance]

    test coil-q-$index "Q of a $inductance coil at 60 GHz is 12" -body {
        lassign [coil $inductance] resistance quality
        fixture::near $quality 12.0 0.12
    } -result ok

    test coil-dc-$index "DC resistance of a $inductance coil is 1 mohm per pH" -body {
        lassign [coil $inductance] resistance quality
        set expected [expr {$henry * 1e12 * 1e-3}]
        fixture::near $resistance $expected [expr {0.01 * $expected}]
    } -result ok
}

fixture::cleanup
cleanupTests
