# -3 dB edges of benches/sparam.sp, run on tank circuits with known answers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]

set pi 3.141592653589793

# Bench deck with the amplifier and its models swapped for a stand-in (the
# tanks of tests/cases/sparam_dut.sp unless another file is named), and the
# bench environment for the one of tests/cases/sparam_env.sp: the pads and
# pad grounds go, since they would tilt the stand-in's response, and the
# bench's own Xenv line stays
proc benchDeck {tanks {standIn sparam_dut.sp}} {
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
    set channel [open [file join $fixture::cases $standIn]]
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
    foreach name {bw_low_ghz bw_high_ghz s21_60g_db s21_min_db k_min k_min_ghz mu_min} {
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

# S-parameters at f (Hz) of the L-pad of tests/cases/sparam_pad.sp, or with
# notch set of tests/cases/sparam_notch.sp, from its ABCD matrix with 50 ohm
# ports, as a dict of {real imaginary} pairs
proc complexMultiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc complexAdd {args} {
    set real 0.0
    set imaginary 0.0
    foreach value $args {
        set real [expr {$real + [lindex $value 0]}]
        set imaginary [expr {$imaginary + [lindex $value 1]}]
    }
    list $real $imaginary
}
proc complexScale {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}
proc complexMagnitude {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}
proc complexConjugate {a} {
    list [lindex $a 0] [expr {-[lindex $a 1]}]
}
proc padSparameters {f {notch 0}} {
    set z0 50.0
    set omega [expr {2 * $::pi * $f}]
    # shunt arm: 100 ohm, in series with the tank (100 pH, 157.5257 fF) if notched
    set arm {100.0 0}
    if {$notch} {
        set tank [complexDivide {1 0} [list 0 [expr {$omega * 157.5257e-15 - 1 / ($omega * 100e-12)}]]]
        set arm [complexAdd $arm $tank]
    }
    set y [complexDivide {1 0} $arm]
    set xl [expr {$omega * 100e-12}]
    # series 20 ohm, shunt arm y, series j xl
    set a [complexAdd {1 0} [complexScale $y 20]]
    set b [complexAdd {20 0} [complexMultiply $a [list 0 $xl]]]
    set c $y
    set d [complexAdd {1 0} [complexMultiply $y [list 0 $xl]]]
    set bz [complexScale $b [expr {1 / $z0}]]
    set cz [complexScale $c $z0]
    set den [complexAdd $a $bz $cz $d]
    set det [complexAdd [complexMultiply $a $d] [complexScale [complexMultiply $b $c] -1]]
    dict create \
        s11 [complexDivide [complexAdd $a $bz [complexScale $cz -1] [complexScale $d -1]] $den] \
        s12 [complexDivide [complexScale $det 2] $den] \
        s21 [complexDivide {2 0} $den] \
        s22 [complexDivide [complexAdd [complexScale $a -1] $bz [complexScale $cz -1] $d] $den]
}

# Rollett K, mu and the source side's mu' at every point of the bench's grid
proc padStability {notch} {
    set rows {}
    for {set k 0} {$k < 437} {incr k} {
        set f [expr {(1 + 0.25 * $k) * 1e9}]
        set parameters [padSparameters $f $notch]
        dict with parameters {}
        set delta [complexAdd [complexMultiply $s11 $s22] [complexScale [complexMultiply $s12 $s21] -1]]
        set m11 [complexMagnitude $s11]
        set m22 [complexMagnitude $s22]
        set loop [complexMagnitude [complexMultiply $s12 $s21]]
        set rollett [expr {(1 - $m11 ** 2 - $m22 ** 2 + [complexMagnitude $delta] ** 2) / (2 * $loop)}]
        set mu [expr {(1 - $m11 ** 2) / ([complexMagnitude [complexAdd $s22 \
            [complexScale [complexMultiply $delta [complexConjugate $s11]] -1]]] + $loop)}]
        set muSource [expr {(1 - $m22 ** 2) / ([complexMagnitude [complexAdd $s11 \
            [complexScale [complexMultiply $delta [complexConjugate $s22]] -1]]] + $loop)}]
        lappend rows [list [expr {$f / 1e9}] $rollett $mu $muSource]
    }
    return $rows
}

test stability-notch {a pad whose loss dips at 40 GHz: the lowest K, its frequency and the lowest mu are the analytic values} -body {
    set rows [padStability 1]
    set lowest [lindex [lsort -real -index 1 $rows] 0]
    if {[lindex $lowest 0] != 40.0} {
        error "the case needs K lowest at 40 GHz, not [lindex $lowest 0] GHz"
    }
    set lowestMu [lindex [lsort -real -index 2 $rows] 0 2]
    set figures [benchDeck {} sparam_notch.sp]
    list [fixture::near [dict get $figures k_min] [lindex $lowest 1] 1e-5] \
        [fixture::near [dict get $figures k_min_ghz] 40.0 1e-6] \
        [fixture::near [dict get $figures mu_min] $lowestMu 1e-5]
} -result {ok ok ok}

test stability-mu-side {a pad whose ports differ: mu is the load side's, not the source side's} -body {
    set rows [padStability 0]
    set lowestMu [lindex [lsort -real -index 2 $rows] 0 2]
    set lowestSource [lindex [lsort -real -index 3 $rows] 0 3]
    if {abs($lowestSource - $lowestMu) < 0.5} {
        error "the case needs mu and mu' well apart"
    }
    set figures [benchDeck {} sparam_pad.sp]
    fixture::near [dict get $figures mu_min] $lowestMu 1e-4
} -result ok

fixture::cleanup
cleanupTests
