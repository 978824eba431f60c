# -3 dB edges of benches/sparam.sp, run on tank circuits with known answers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]

set pi 3.141592653589793

# Bench deck with the amplifier and its models swapped for the stand-in of
# tests/cases/sparam_dut.sp; the pads go too, since they tilt the tank's response
proc benchDeck {tanks} {
    set channel [open [file join $fixture::root benches sparam.sp]]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match .include* $line]} {
            continue
        } elseif {[string match Xdut* $line]} {
            lappend lines ".param vdd=2.5" ".include [fixture::path dut.sp]" "Xdut rfin rfout dut"
        } elseif {[string match Xpad* $line]} {
            continue
        } else {
            lappend lines $line
        }
    }
    set channel [open [file join $fixture::cases sparam_dut.sp]]
    set dut [read $channel]
    close $channel
    set channel [open [fixture::path dut.sp] w]
    puts -nonewline $channel [string map $tanks $dut]
    close $channel
    set channel [open [fixture::path sparam_bench.sp] w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    set here [pwd]
    cd [fixture::scratch]
    try {
        set output [exec ngspice -b sparam_bench.sp 2>@1]
    } finally {
        cd $here
    }
    set figures [dict create]
    foreach name {bw_low_ghz bw_high_ghz s21_60g_db} {
        if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
            error "no $name in the ngspice output:\n$output"
        }
        dict set figures $name $value
    }
    return $figures
}

# Tank of resonance f0 (Hz) and quality q with a 100 pH coil, as substitutions
proc tank {prefix f0 q} {
    set inductance 100e-12
    set omega [expr {2 * $::pi * $f0}]
    list @L$prefix@ $inductance @C$prefix@ [expr {1.0 / ($omega ** 2 * $inductance)}] \
        @R$prefix@ [expr {$q * $omega * $inductance}]
}

# Second tank that is a short at 60 GHz in effect: 1 fH against 1 mohm
set shortTank {@LB@ 1e-18 @CB@ 1e-18 @RB@ 1e-3}

# |Z| of a parallel tank at f (Hz)
proc tankMagnitude {f f0 q} {
    set x [expr {$q * ($f / $f0 - $f0 / $f)}]
    return [expr {1.0 / sqrt(1 + $x ** 2)}]
}

test edges-single-tank {one tank of Q 6 at 60.5 GHz: the edges are its analytic -3 dB points} -body {
    set f0 60.5e9
    set q 6.0
    set figures [benchDeck [concat [tank A $f0 $q] $shortTank]]
    set half [expr {1.0 / (2 * $q)}]
    set low [expr {$f0 * (sqrt(1 + $half ** 2) - $half) / 1e9}]
    set high [expr {$f0 * (sqrt(1 + $half ** 2) + $half) / 1e9}]
    list [fixture::near [dict get $figures bw_low_ghz] $low 0.1] \
        [fixture::near [dict get $figures bw_high_ghz] $high 0.1]
} -result {ok ok}

test edges-dip {tanks at 54 and 67 GHz with a dip deeper than 3 dB at 60 GHz: both edges read 60 GHz} -body {
    set figures [benchDeck [concat [tank A 54e9 8] [tank B 67e9 8]]]
    list [dict get $figures bw_low_ghz] [dict get $figures bw_high_ghz]
} -match glob -result {6.0000000000e+01 6.0000000000e+01}

test edges-peak-out-of-band {one tank at 75 GHz with 60 GHz more than 3 dB below its peak: both edges read 60 GHz} -setup {
    if {20 * log10([tankMagnitude 60e9 75e9 6.0]) > -3} {
        error "the case needs 60 GHz more than 3 dB below the peak"
    }
} -body {
    set figures [benchDeck [concat [tank A 75e9 6] $shortTank]]
    list [dict get $figures bw_low_ghz] [dict get $figures bw_high_ghz]
} -result {6.0000000000e+01 6.0000000000e+01}

fixture::cleanup
cleanupTests
