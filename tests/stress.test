# Stress table of scripts/stress.tcl, on small run logs written here

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts stress.tcl]

# A run log as the stress deck prints it, in a run folder named as signoff
# names them: every HBT's peaks as meas lines, then the currents and the worst
# figures. Entries of changes replace a figure's value, and those of drop
# leave its lines out.
proc runLog {folder {changes {}} {drop {}}} {
    set lines [list "Circuit: * run at tt, 2.5 v, 27 c" ""]
    set index 0
    foreach hbt $stress::hbts {
        incr index
        dict set values vce_${hbt}_v [expr {1.0 + $index / 100.0}]
        dict set values vcb_${hbt}_v [expr {0.5 + $index / 100.0}]
        dict set values ic_${hbt}_ma [expr {$index / 10.0}]
    }
    dict set values pdc_mw 203.27
    dict set values hold_ns 30
    dict set values vcb_peak_v 0.65
    set values [dict merge $values $changes]

    foreach {figure value} $values {
        if {$figure in $drop} {
            continue
        }
        if {[string match vc* $figure] && $figure ne "vcb_peak_v"} {
            lappend lines [format "%-20s=  %s at=  2.5e-10" $figure $value]
        } elseif {$figure eq "pdc_mw"} {
            lappend lines "pdc_mw              =  $value from=  2.923e-08 to=  3.023e-08"
            lappend lines "pdc_mw = $value"
        } else {
            lappend lines "$figure = $value"
        }
    }
    lappend lines "Note: Simulation executed from .control section"
    file mkdir [fixture::path $folder]
    set path [fixture::path [file join $folder run.log]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

test two-corners {one line per corner, each HBT's Vce, Vcb and current in order, DC power last} -body {
    set text [stress::table 30 [list tt [runLog tt_hold_30n] fast_cold [runLog fast_cold_hold_30n {pdc_mw 341.7}]]]
    set lines [split $text \n]
    set columns [lindex $lines 1]
    set fast [lindex $lines 3]
    list [llength $lines] [llength $columns] [lrange $columns 0 3] [lindex $columns end] \
        [lrange $fast 0 3] [lindex $fast end] [string match "*held 30.00 ns*" [lindex $lines 0]]
} -result {4 47 {corner s1_q1a_vce_v s1_q1a_vcb_v s1_q1a_ma} pdc_mw {fast_cold 1.010 0.510 0.100} 341.7 1}

test missing-corner {a corner without its run log is an error} -body {
    stress::table 30 [list tt [runLog tt_hold_30n] slow_hot [fixture::path [file join slow_hot_hold_30n run.log]]]
} -returnCodes error -match glob -result {slow_hot: *cannot be read}

test unparsed-line {a figure whose value is not a number is an error} -body {
    stress::table 30 [list tt [runLog tt_hold_30n {vce_s3_q2_v 3.0o7}]]
} -returnCodes error -match glob -result {tt: cannot read "vce_s3_q2_v*}

test short-run {a run that stopped short of the count prints no currents, and is refused} -body {
    stress::table 30 [list tt [runLog tt_hold_30n {} {ic_s2_qm_ma vcb_peak_v}]]
} -returnCodes error -match glob -result {tt: no ic_s2_qm_ma in *}

test other-corner {a log from another corner's run folder is an error} -body {
    stress::table 30 [list slow_cold [runLog slow_hot_hold_30n]]
} -returnCodes error -match glob -result {slow_cold: * is not this corner's run}

test short-hold {the default 8 ns hold does not make the table} -body {
    stress::table 30 [list tt [runLog tt {hold_ns 8.0666666667}]]
} -returnCodes error -match glob -result {tt: held 8.07 ns*}

fixture::cleanup
cleanupTests
