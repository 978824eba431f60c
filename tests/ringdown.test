# Ring-down figures of benches/ringdown.sp, run on a tank of known decay or growth

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]

set pi 3.141592653589793

# Bench deck with the amplifier swapped for the tank of
# tests/cases/ringdown_dut.sp and the bench environment for the one of
# tests/cases/sparam_env.sp. The sign-off's gear option goes in first, so
# that the deck's own choice of method is what the figures rest on.
proc ringdown {f0 sigma {gain 0.02}} {
    set inductance 100e-12
    set omega [expr {2 * $::pi * $f0}]
    set capacitance [expr {1.0 / ($omega ** 2 * $inductance)}]
    # a parallel tank decays at 1/(2RC), so a negative R grows it
    set resistance [expr {1.0 / (2 * $sigma * $capacitance)}]

    set channel [open [file join $fixture::root benches ringdown.sp]]
    set text [read $channel]
    close $channel
    set lines {}
    set environments 0
    foreach line [split $text \n] {
        if {[string match .include* $line]} {
            continue
        } elseif {[string match Xdut* $line]} {
            lappend lines ".option method=gear" ".param vdd=2.5" ".include [fixture::path ringdown_dut.sp]" \
                ".include [file join $fixture::cases sparam_env.sp]" "Xdut rfin rfout dut"
        } else {
            if {[string match Xenv* $line]} {
                incr environments
            }
            lappend lines $line
        }
    }
    if {$environments != 1} {
        error "benches/ringdown.sp has $environments Xenv lines, the stand-in expects one"
    }
    set channel [open [file join $fixture::cases ringdown_dut.sp]]
    set dut [read $channel]
    close $channel
    set channel [open [fixture::path ringdown_dut.sp] w]
    puts -nonewline $channel [string map [list @GIN@ $gain @L@ $inductance @C@ $capacitance @R@ $resistance] $dut]
    close $channel
    set channel [open [fixture::path ringdown_bench.sp] w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    set here [pwd]
    cd [fixture::scratch]
    try {
        set output [exec ngspice -b ringdown_bench.sp 2>@1]
    } finally {
        cd $here
    }
    return $output
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in the ngspice output:\n$output"
    }
    return $value
}

# The pulse lands at 20.5 ps and the first peak follows a quarter period
# later. A decaying tank's largest swing in each window is at the window's
# start, a growing one's at its end.
proc expectedLate {f0 sigma} {
    set peak [expr {20.5e-12 + 0.25 / $f0}]
    if {$sigma > 0} {
        return [expr {exp(-$sigma * (2.02e-9 - $peak))}]
    }
    return [expr {exp(-$sigma * (3.02e-9 - 1.02e-9))}]
}

test decay-150g {a 150 GHz tank decaying at 1 Np/ns reads exp(-2) late, and its trend the decay over 0.5 ns} -body {
    set output [ringdown 150e9 1e9]
    list [fixture::near [figure $output kick_late] [expectedLate 150e9 1e9] 0.005] \
        [fixture::near [figure $output kick_trend] [expr {exp(-0.5)}] 0.005]
} -result {ok ok}

test growth-150g {a 150 GHz tank growing at 0.3 Np/ns reads exp(0.6) late, far over the row's 0.001} -body {
    set output [ringdown 150e9 -0.3e9]
    list [fixture::near [figure $output kick_late] [expectedLate 150e9 -0.3e9] 0.02] \
        [fixture::near [figure $output kick_trend] [expr {exp(0.15)}] 0.005]
} -result {ok ok}

test growth-280g {a 280 GHz tank growing at 0.3 Np/ns is seen as growing: the step resolves it and does not damp it} -body {
    set output [ringdown 280e9 -0.3e9]
    fixture::near [figure $output kick_late] [expectedLate 280e9 -0.3e9] 0.03
} -result ok

test decay-fast {a 150 GHz tank decaying at 5 Np/ns falls under the row's 0.001} -body {
    set output [ringdown 150e9 5e9]
    expr {[figure $output kick_late] < 1e-3}
} -result 1

test silent {a response under 1 mV voids the run: an error line and no figures} -body {
    set output [ringdown 150e9 1e9 1e-7]
    list [regexp -line {^error: the first response} $output] [regexp -line {^kick_late = } $output]
} -result {1 0}

fixture::cleanup
cleanupTests
