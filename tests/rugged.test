# Ruggedness record of scripts/rugged.tcl, on small run logs written here

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts rugged.tcl]

proc folder {corner phase} {
    return ${corner}_load_gamma_0.5_load_phase_$phase
}

test worst-named {each line names the highest Vcb, Vce and current and the HBT that reaches it} -body {
    set path [fixture::stressLog [folder fast_hot 180] {vcb_s3_q2_v 3.91 vce_s2_q1h_v 4.4 ic_s1_qr_ma 6.5}]
    lrange [split [rugged::table [list $path]] \n] 2 end
} -result {{fast_hot 0.5 180 3.910 s3_q2 4.400 s2_q1h 6.500 s1_qr 203.3 30.00}}

test phase-order {phases in either order come out by corner, then by phase} -body {
    set logs {}
    foreach corner {fast_hot fast_cold} {
        foreach phase {270 0 90} {
            lappend logs [fixture::stressLog [folder $corner $phase] [list pdc_mw $phase.5]]
        }
    }
    set first [lmap line [lrange [split [rugged::table $logs] \n] 2 end] {lrange $line 0 2}]
    set second [lmap line [lrange [split [rugged::table [lreverse $logs]] \n] 2 end] {lrange $line 0 2}]
    list [expr {$first eq $second}] $first
} -result {1 {{fast_cold 0.5 0} {fast_cold 0.5 90} {fast_cold 0.5 270} {fast_hot 0.5 0} {fast_hot 0.5 90} {fast_hot 0.5 270}}}

test unequal-both-orders {the worst HBT is found whether it comes first or last} -body {
    set first [fixture::stressLog [folder fast_cold 0] {vcb_s1_q1a_v 9.0}]
    set last [fixture::stressLog [folder fast_cold 45] {vcb_s3_qmb_v 9.0}]
    lmap line [lrange [split [rugged::table [list $first $last]] \n] 2 end] {lrange $line 3 4}
} -result {{9.000 s1_q1a} {9.000 s3_qmb}}

test no-load {a run folder that names no load is an error} -body {
    rugged::table [list [fixture::stressLog fast_cold_hold_30n]]
} -returnCodes error -match glob -result {*names no corner, load_gamma and load_phase}

test missing-log {a run log that is not there is an error} -body {
    rugged::table [list [fixture::path [file join [folder fast_cold 100] run.log]]]
} -returnCodes error -match glob -result {fast_cold: *cannot be read}

test garbled {a figure that is not a number is an error} -body {
    rugged::table [list [fixture::stressLog [folder fast_cold 135] {ic_s3_q2_ma 4.x}]]
} -returnCodes error -match glob -result {*cannot read*ic_s3_q2_ma*}

test short-run {a run that stopped before its currents were printed is refused} -body {
    rugged::table [list [fixture::stressLog [folder fast_hot 225] {} {ic_s3_q2_ma}]]
} -returnCodes error -match glob -result {*no ic_s3_q2_ma in*}

test twice {a corner and load given twice is an error} -body {
    set path [fixture::stressLog [folder fast_hot 315]]
    rugged::table [list $path $path]
} -returnCodes error -match glob -result {*given twice}

fixture::cleanup
cleanupTests
