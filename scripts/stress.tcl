#!/usr/bin/env tclsh
# Per-HBT stress table from the stress bench's run logs, one line per corner
# usage: tclsh scripts/stress.tcl MIN_HOLD_NS CORNER RUN.LOG [CORNER RUN.LOG ...]

namespace eval stress {
    variable hbts {}
    foreach stage {1 2 3} {
        foreach device {q1a q1h q2 qr qma qmb} {
            lappend hbts s${stage}_$device
        }
    }
}

proc stress::fail {message} {
    return -code error -errorcode {STRESS} $message
}

# Figures the deck prints for one run
proc stress::wanted {} {
    variable hbts
    set names {}
    foreach hbt $hbts {
        lappend names vce_${hbt}_v vcb_${hbt}_v ic_${hbt}_ma
    }
    lappend names pdc_mw hold_ns vcb_peak_v
    return $names
}

# name -> value of one corner's run log. The deck prints the per-HBT currents
# and vcb_peak_v only when every measure was made, so a run that fell short
# leaves them out and is refused here.
proc stress::figures {corner path} {
    if {![file readable $path]} {
        fail "$corner: $path cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # signoff names each run's folder after its corner and conditions
    set folder [file tail [file dirname $path]]
    if {$folder ne $corner && ![string match ${corner}_* $folder]} {
        fail "$corner: $path is not this corner's run"
    }
    if {[regexp -line {^error: .*} $text message]} {
        fail "$corner: the deck printed \"$message\""
    }

    set figures [dict create]
    foreach name [wanted] {
        set lines [regexp -all -inline -line "^$name\\s*=.*" $text]
        if {[llength $lines] == 0} {
            fail "$corner: no $name in $path"
        }
        foreach line $lines {
            if {![regexp "^$name\\s*=\\s*(\\S+)(\\s+(at|from)=.*)?\\s*$" $line -> value]
                    || ![string is double -strict $value]} {
                fail "$corner: cannot read \"$line\" in $path"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc stress::table {minimum runs} {
    variable hbts
    set columns corner
    foreach hbt $hbts {
        lappend columns ${hbt}_vce_v ${hbt}_vcb_v ${hbt}_ma
    }
    lappend columns pdc_mw

    set rows {}
    set holds {}
    foreach {corner path} $runs {
        set figures [figures $corner $path]
        set hold [dict get $figures hold_ns]
        if {$hold < $minimum} {
            fail "$corner: held [format %.2f $hold] ns, the table needs $minimum ns or more"
        }
        lappend holds [format %.2f $hold]
        set row [list $corner]
        foreach hbt $hbts {
            foreach name [list vce_${hbt}_v vcb_${hbt}_v ic_${hbt}_ma] {
                lappend row [format %.3f [dict get $figures $name]]
            }
        }
        lappend row [format %.1f [dict get $figures pdc_mw]]
        lappend rows $row
    }
    if {[llength [lsort -unique $holds]] != 1} {
        fail "the corners ran different holds: [join $holds {, }] ns"
    }

    set lines [list "# rated input held [lindex $holds 0] ns (peaks in V, mean current per emitter in mA, DC power in mW)" [join $columns]]
    foreach row $rows {
        lappend lines [join $row]
    }
    return [join $lines \n]
}

proc stress::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] % 2 != 1} {
        fail "usage: tclsh stress.tcl MIN_HOLD_NS CORNER RUN.LOG \[CORNER RUN.LOG ...\]"
    }
    set minimum [lindex $arguments 0]
    if {![string is double -strict $minimum]} {
        fail "MIN_HOLD_NS \"$minimum\" is not a number"
    }
    set runs [lrange $arguments 1 end]
    set corners [dict keys $runs]
    if {[llength $corners] != [llength $runs] / 2} {
        fail "a corner is named twice: [join $corners {, }]"
    }
    puts [table $minimum $runs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
