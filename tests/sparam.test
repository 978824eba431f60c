# -3 dB edges of benches/sparam.sp, run on tank circuits with known answers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]

set pi 3.141592653589793

# Bench deck with the amplifier and its models swapped for the stand-in of
# tests/cases/sparam_dut.sp, and the bench environment for the one of
# tests/cases/sparam_env.sp: the pads and pad grounds go, since they would
# tilt the tank's response, and the bench's own Xenv line stays
proc benchDeck {tanks} {
    set channel [open [file join $fixture::root benches sparam.sp]]
    set text [read $channel]
    close $channel
    set lines {}
    set environments 0
    foreach line [split $text \n] {
        if {[string match .include* $line]} {
            continue
        } elseif {[string match Xdut* $line]} {
            lappend lines ".param vdd=2.5" ".include [fixture::path dut.sp]" \
                ".include [file join $fixture::cases sparam_env.sp]" "Xdut rfin rfout dut"
        } else {
            if {[string match Xenv* $line]} {
                incr environments
            }
            lappend lines $line
        }
    }
    if {$environments != 1} {
        error "benches/sparam.sp has $environments Xenv lines, the stand-in expects one"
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
    foreach name {bw_low_ghz bw_high_ghz s21_60g_db s21_min_db} {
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

# Complex numbers as {real imaginary}
proc complexDivide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br ** 2 + $bi ** 2}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Impedance of a parallel tank of resonance f0 and quality q (100 pH coil) at f
proc tankImpedance {f f0 q} {
    set inductance 100e-12
    set omega [expr {2 * $::pi * $f}]
    set omega0 [expr {2 * $::pi * $f0}]
    set capacitance [expr {1.0 / ($omega0 ** 2 * $inductance)}]
    set resistance [expr {$q * $omega0 * $inductance}]
    # admittance 1/R + j(wC - 1/(wL))
    complexDivide {1 0} [list [expr {1.0 / $resistance}] \
        [expr {$omega * $capacitance - 1.0 / ($omega * $inductance)}]]
}

# |S21| (dB) of the stand-in with one tank: the input sees 50 ohm, so
# v(in) = 1/(2 - 2.5e-5 Z) of the port EMF with the 1e-6 S reverse path,
# v(out) = 50 * 0.1 * 0.1 * Z * v(in) and S21 = 2 v(out), so
# S21 = Z / (2 - 2.5e-5 Z)
proc standInS21 {f f0 q} {
    lassign [tankImpedance $f $f0 $q] zr zi
    lassign [complexDivide [list $zr $zi] [list [expr {2 - 2.5e-5 * $zr}] [expr {-2.5e-5 * $zi}]]] sr si
    return [expr {20 * log10(hypot($sr, $si))}]
}

test band-min-low-end {a tank at 62 GHz: the lowest S21 from 58 to 63 GHz is the analytic value at 58 GHz} -setup {
    if {[standInS21 58e9 62e9 6.0] > [standInS21 63e9 62e9 6.0] - 1} {
        error "the case needs 58 GHz well below 63 GHz"
    }
} -body {
    set figures [benchDeck [concat [tank A 62e9 6] $shortTank]]
    fixture::near [dict get $figures s21_min_db] [standInS21 58e9 62e9 6.0] 0.01
} -result ok

test band-min-high-end {a tank at 59 GHz: the lowest S21 from 58 to 63 GHz is the analytic value at 63 GHz} -setup {
    if {[standInS21 63e9 59e9 6.0] > [standInS21 58e9 59e9 6.0] - 1} {
        error "the case needs 63 GHz well below 58 GHz"
    }
} -body {
    set figures [benchDeck [concat [tank A 59e9 6] $shortTank]]
    fixture::near [dict get $figures s21_min_db] [standInS21 63e9 59e9 6.0] 0.01
} -result ok

test s21-60g {a tank at 62 GHz: S21 at 60 GHz is its analytic value} -body {
    set figures [benchDeck [concat [tank A 62e9 6] $shortTank]]
    fixture::near [dict get $figures s21_60g_db] [standInS21 60e9 62e9 6.0] 0.01
} -result ok

fixture::cleanup
cleanupTests
