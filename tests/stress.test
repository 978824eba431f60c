# Stress table of scripts/stress.tcl, on small run logs written here

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts stress.tcl]

test two-corners {one line per corner, each HBT's Vce, Vcb and current in order, DC power last} -body {
    set text [stress::table 30 [list tt [fixture::stressLog tt_hold_30n] fast_cold [fixture::stressLog fast_cold_hold_30n {pdc_mw 341.7}]]]
    set lines [split $text \n]
    set columns [lindex $lines 1]
    set fast [lindex $lines 3]
    list [llength $lines] [llength $columns] [lrange $columns 0 3] [lindex $columns end] \
        [lrange $fast 0 3] [lindex $fast end] [string match "*held 30.00 ns*" [lindex $lines 0]]
} -result {4 56 {corner s1_q1a_vce_v s1_q1a_vcb_v s1_q1a_ma} pdc_mw {fast_cold 1.010 0.510 0.100} 341.7 1}

test missing-corner {a corner without its run log is an error} -body {
    stress::table 30 [list tt [fixture::stressLog tt_hold_30n] slow_hot [fixture::path [file join slow_hot_hold_30n run.log]]]
} -returnCodes error -match glob -result {slow_hot: *cannot be read}

test unparsed-line {a figure whose value is not a number is an error} -body {
    stress::table 30 [list tt [fixture::stressLog tt_hold_30n {vce_s3_q2_v 3.0o7}]]
} -returnCodes error -match glob -result {tt: cannot read "vce_s3_q2_v*}

test short-run {a run that stopped short of the count prints no currents, and is refused} -body {
    stress::table 30 [list tt [fixture::stressLog tt_hold_30n {} {ic_s2_qma_ma vcb_peak_v}]]
} -returnCodes error -match glob -result {tt: no ic_s2_qma_ma in *}

test other-corner {a log from another corner's run folder is an error} -body {
    stress::table 30 [list slow_cold [fixture::stressLog slow_hot_hold_30n]]
} -returnCodes error -match glob -result {slow_cold: * is not this corner's run}

test short-hold {the default 8 ns hold does not make the table} -body {
    stress::table 30 [list tt [fixture::stressLog tt {hold_ns 8.0666666667}]]
} -returnCodes error -match glob -result {tt: held 8.07 ns*}

# path currents, as the deck prints them after the per-HBT figures
set paths {i_supply_ma 74.86 i_mirror_ma 5.892 ic_coil_s1 10.365 ic_coil_s2 20.144 ic_coil_s3 38.46
    ib_q2_s1 0.014 ib_q2_s2 0.038 ib_q2_s3 0.191 ib_q1_s1 -0.016 ib_q1_s2 -0.049 ib_q1_s3 -0.175}

test path-record {the path-current record: its header, then a line per corner with the eleven currents in order} -body {
    set text [stress::currents 30 [list tt [fixture::stressLog tt_hold_30n $paths]]]
    set lines [split $text \n]
    list [llength $lines] [lindex $lines 2] [lindex $lines 3] [string match "*not edited by hand*" [lindex $lines 1]]
} -result {4 {corner isup imir ic1 ic2 ic3 ib2_1 ib2_2 ib2_3 ib1_1 ib1_2 ib1_3} {tt 74.860 5.892 10.365 20.144 38.460 0.014 0.038 0.191 -0.016 -0.049 -0.175} 1}

test path-missing {a run log without a path current makes no record} -body {
    stress::currents 30 [list tt [fixture::stressLog tt_hold_30n [dict remove $paths ib_q1_s3]]]
} -returnCodes error -match glob -result {tt: no path current ib_q1_s3 in *}

test path-garbled {a path current that is not a number makes no record} -body {
    stress::currents 30 [list tt [fixture::stressLog tt_hold_30n [dict replace $paths ic_coil_s3 3B.46]]]
} -returnCodes error -match glob -result {tt: no path current ic_coil_s3 in *}

test four-stages {the high-power variant's logs: stage 4's HBTs follow stage 3's} -body {
    set text [stress::table 30 [list tt [fixture::stressLog tt_hold_30n {} {} 4] fast_hot [fixture::stressLog fast_hot_hold_30n {} {} 4]]]
    set columns [lindex [split $text \n] 1]
    list [llength $columns] [lindex $columns end-3] [lindex [split $text \n] end]
} -result {74 s4_qmb_vce_v {fast_hot 1.010 0.510 0.100 1.020 0.520 0.200 1.030 0.530 0.300 1.040 0.540 0.400 1.050 0.550 0.500 1.060 0.560 0.600 1.070 0.570 0.700 1.080 0.580 0.800 1.090 0.590 0.900 1.100 0.600 1.000 1.110 0.610 1.100 1.120 0.620 1.200 1.130 0.630 1.300 1.140 0.640 1.400 1.150 0.650 1.500 1.160 0.660 1.600 1.170 0.670 1.700 1.180 0.680 1.800 1.190 0.690 1.900 1.200 0.700 2.000 1.210 0.710 2.100 1.220 0.720 2.200 1.230 0.730 2.300 1.240 0.740 2.400 203.3}}

test mixed-stages {a three-stage log beside a four-stage one is an error} -body {
    stress::table 30 [list tt [fixture::stressLog tt_hold_30n {} {} 4] slow_cold [fixture::stressLog slow_cold_hold_30n]]
} -returnCodes error -match glob -result {one log holds 4 stages, another 3}

test gap-stages {a log whose stage currents skip a stage names fewer than three} -body {
    stress::table 30 [list tt [fixture::stressLog tt_hold_30n {} ic_coil_s2]]
} -returnCodes error -match glob -result {the log prints the currents of 1 stages, not 3 or more}

fixture::cleanup
cleanupTests
