#!/usr/bin/env tclsh
# Ruggedness record from the stress bench's run logs into mismatched loads,
# one line per corner and load phase, worst HBT of each figure named
# usage: tclsh scripts/rugged.tcl RUN.LOG [RUN.LOG ...]
# (each log in the run folder signoff names CORNER_load_gamma_G_load_phase_P)

source [file join [file dirname [file normalize [info script]]] stress.tcl]

namespace eval rugged {}

proc rugged::fail {message} {
    return -code error -errorcode {RUGGED} $message
}

# corner, reflection and phase from a run folder's name
proc rugged::load {path} {
    set folder [file tail [file dirname $path]]
    if {![regexp {^(.+)_load_gamma_([-0-9.e]+)_load_phase_([-0-9.e]+)$} $folder -> corner gamma phase]
            || ![string is double -strict $gamma] || ![string is double -strict $phase]} {
        fail "$path: folder \"$folder\" names no corner, load_gamma and load_phase"
    }
    return [list $corner $gamma $phase]
}

# highest value of one figure over every HBT, and the HBT
proc rugged::worst {figures kind} {
    set top -Inf
    set at {}
    foreach hbt $stress::hbts {
        set name [string map [list HBT $hbt] $kind]
        set value [dict get $figures $name]
        if {$value > $top} {
            set top $value
            set at $hbt
        }
    }
    return [list $top $at]
}

proc rugged::table {paths} {
    stress::resetStages
    set rows {}
    foreach path $paths {
        lassign [load $path] corner gamma phase
        set figures [stress::figures $corner $path]
        lassign [worst $figures vcb_HBT_v] vcb vcbAt
        lassign [worst $figures vce_HBT_v] vce vceAt
        lassign [worst $figures ic_HBT_ma] current currentAt
        lappend rows [list $corner $gamma $phase [format %.3f $vcb] $vcbAt [format %.3f $vce] $vceAt \
            [format %.3f $current] $currentAt [format %.1f [dict get $figures pdc_mw]] \
            [format %.2f [dict get $figures hold_ns]]]
    }
    set rows [lsort -real -index 2 $rows]
    # lsort is a stable merge sort, so phases stay in order within a corner
    set rows [lsort -index 0 $rows]
    set keys [lmap row $rows {lrange $row 0 2}]
    if {[llength [lsort -unique $keys]] != [llength $keys]} {
        fail "a corner and load are given twice"
    }
    set lines [list "# rated input into a mismatched load (peaks in V, mean current per emitter in mA, DC power in mW, hold in ns)" \
        "corner gamma phase_deg vcb_v vcb_hbt vce_v vce_hbt ic_ma ic_hbt pdc_mw hold_ns"]
    foreach row $rows {
        lappend lines [join $row]
    }
    return [join $lines \n]
}

proc rugged::main {arguments} {
    if {[llength $arguments] == 0} {
        fail "usage: tclsh rugged.tcl RUN.LOG \[RUN.LOG ...\]"
    }
    puts [table $arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {rugged::main $argv} message]} {
        puts stderr "rugged: $message"
        exit 1
    }
}
