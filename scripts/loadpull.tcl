#!/usr/bin/env tclsh
# Load-pull table from the rawfiles of benches/loadpull.sp: output P1dB and
# saturated power of stage 3 for each load resistor, read by compression.tcl
# against the step schedule the bench wrote with each rawfile, which carries
# the source and load resistance. The loads are read from the rawfile names
# (loadpull_raw_<ohm>), so the bench's foreach is the one list of them.
# usage: tclsh scripts/loadpull.tcl DIR

set here [file dirname [file normalize [info script]]]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh loadpull.tcl DIR"
    exit 1
}
set dir [lindex $argv 0]
set loads {}
foreach raw [glob -nocomplain -directory $dir loadpull_raw_*] {
    set load [string range [file tail $raw] [string length loadpull_raw_] end]
    if {![string is double -strict $load] || $load <= 0} {
        puts stderr "loadpull: $raw names no load in ohm"
        exit 1
    }
    lappend loads $load
}
if {[llength $loads] < 2} {
    puts stderr "loadpull: [llength $loads] rawfiles in $dir, a load-pull needs two or more"
    exit 1
}
set best {}
puts [format "%-8s %-12s %-12s %-10s" load_ohm op1db_dbm psat_dbm gain_db]
foreach load [lsort -real $loads] {
    set raw [file join $dir loadpull_raw_$load]
    set schedule [file join $dir loadpull_schedule_$load]
    if {[catch {open $schedule r} channel]} {
        puts stderr "loadpull: $load ohm: no schedule $schedule"
        exit 1
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^rload\s+(\S+)\s*$} $text -> rload]
            || ![string is double -strict $rload] || $rload != $load} {
        puts stderr "loadpull: $schedule does not give the ${load} ohm load of its rawfile"
        exit 1
    }
    if {[catch {exec tclsh [file join $here compression.tcl] $schedule $raw} output]} {
        puts stderr "loadpull: $load ohm: $output"
        exit 1
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    foreach name {op1db_dbm psat_dbm gain_db} {
        if {![dict exists $figures $name]} {
            puts stderr "loadpull: $load ohm: compression.tcl printed no $name"
            exit 1
        }
    }
    set op1db [dict get $figures op1db_dbm]
    puts [format "%-8s %-12.3f %-12.3f %-10.3f" $load $op1db [dict get $figures psat_dbm] [dict get $figures gain_db]]
    if {$best eq {} || $op1db > [lindex $best 1]} {
        set best [list $load $op1db]
    }
}
puts "best_load_ohm = [lindex $best 0]"
puts "best_op1db_dbm = [lindex $best 1]"
