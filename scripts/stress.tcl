#!/usr/bin/env tclsh
# Per-HBT stress table from the stress bench's run logs, one line per corner
# usage: tclsh scripts/stress.tcl MIN_HOLD_NS CORNER RUN.LOG [CORNER RUN.LOG ...]

# The HBTs of every stage: the base variant has three, the high-power
# variant four (the output pair's halves are stages 3 and 4). The stage
# count is read from the logs, and every log must hold the same.
namespace eval stress {
    variable stages 0
    variable hbts {}
}

proc stress::setStages {count} {
    variable stages
    variable hbts
    if {$stages == $count} {
        return
    }
    if {$stages != 0} {
        fail "one log holds $stages stages, another $count"
    }
    set stages $count
    set hbts {}
    for {set stage 1} {$stage <= $count} {incr stage} {
        foreach device {q1a q1h q2 qr qma qmb} {
            lappend hbts s${stage}_$device
        }
    }
}

# a new table: its logs set the count again
proc stress::resetStages {} {
    variable stages
    variable hbts
    set stages 0
    set hbts {}
}

# stages of one log, from the collector coil currents the deck prints for
# each: s1 upwards with no gap
proc stress::stagesIn {text} {
    set count 0
    while {[regexp -line "^ic_coil_s[expr {$count + 1}]\\s*=" $text]} {
        incr count
    }
    if {$count < 3} {
        fail "the log prints the currents of $count stages, not 3 or more"
    }
    return $count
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

    setStages [stagesIn $text]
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
    resetStages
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
    set columns corner
    foreach hbt $hbts {
        lappend columns ${hbt}_vce_v ${hbt}_vcb_v ${hbt}_ma
    }
    lappend columns pdc_mw

    set lines [list "# rated input held [lindex $holds 0] ns (peaks in V, mean current per emitter in mA, DC power in mW)" [join $columns]]
    foreach row $rows {
        lappend lines [join $row]
    }
    return [join $lines \n]
}

# Path currents the deck prints after the per-HBT figures, in mA over the
# same window: the supply, the reference mirror's share, and per stage Q2's
# collector, Q2's base and Q1's base (the base coil's, its sign as the coil
# reads it)
proc stress::pathNames {} {
    set names {i_supply_ma i_mirror_ma}
    foreach part {ic_coil ib_q2 ib_q1} {
        foreach stage {1 2 3} {
            lappend names ${part}_s$stage
        }
    }
    return $names
}

# The record that the drawing's current table is held to: one line per
# corner, each path's mean current at the rated input (mA)
proc stress::currents {minimum runs} {
    resetStages
    set columns {corner isup imir ic1 ic2 ic3 ib2_1 ib2_2 ib2_3 ib1_1 ib1_2 ib1_3}
    set lines [list "# Path currents at the rated input (mA), the mean over the last 60 cycles of the hold, on the extracted core" \
        "# written by make stress (scripts/stress.tcl) from the stress bench's run logs; not edited by hand" \
        [join $columns]]
    foreach {corner path} $runs {
        # the same refusals as the stress table: an unreadable, short or
        # other corner's run, or a hold under the minimum
        set figures [figures $corner $path]
        if {[dict get $figures hold_ns] < $minimum} {
            fail "$corner: held [format %.2f [dict get $figures hold_ns]] ns, the record needs $minimum ns or more"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set row [list $corner]
        foreach name [pathNames] {
            if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value]
                    || ![string is double -strict $value]} {
                fail "$corner: no path current $name in $path"
            }
            lappend row [format %.3f $value]
        }
        lappend lines [join $row]
    }
    return [join $lines \n]
}

proc stress::main {arguments} {
    # -currents FILE also writes the path-current record
    set record {}
    if {[lindex $arguments 0] eq "-currents"} {
        set record [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 3 || [llength $arguments] % 2 != 1} {
        fail "usage: tclsh stress.tcl \[-currents FILE\] MIN_HOLD_NS CORNER RUN.LOG \[CORNER RUN.LOG ...\]"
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
    set text [table $minimum $runs]
    if {$record ne ""} {
        set lines [currents $minimum $runs]
        set channel [open $record.part w]
        puts $channel $lines
        close $channel
        file rename -force $record.part $record
    }
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {stress::main $argv} message]} {
        puts stderr "stress: $message"
        exit 1
    }
}
