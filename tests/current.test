# The drawing's current table against the kit's limits (scripts/currents.tcl),
# with the committed stress record and with cases written here

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root layout currents.tcl]
source [file join $fixture::root scripts currents.tcl]

set record [file join $fixture::root layout stress_currents.txt]

# a copy of the committed record with one corner's line changed or dropped
proc recordWith {name edit} {
    set channel [open $::record]
    set lines [split [read -nonewline $channel] \n]
    close $channel
    set kept {}
    foreach line $lines {
        lassign $line corner
        if {[dict exists $edit $corner]} {
            set line [dict get $edit $corner]
            if {$line eq ""} continue
        }
        lappend kept $line
    }
    set path [fixture::path $name]
    set channel [open $path w]
    puts $channel [join $kept \n]
    close $channel
    return $path
}

test table-within-limits {every row of the drawing's table is within its limit at the rated-input currents of every corner} -body {
    set evaluated [currents::evaluate $current_table [currents::record $record]]
    list [llength $evaluated] [currents::over $evaluated] [lsort -unique [lmap row $evaluated {lindex $row 2}]] \
        [expr {[lindex $evaluated 0 4] <= 1.0}]
} -match glob -result {* {} * 1}

test every-corner {the committed record holds all five corners} -body {
    lsort [dict keys [currents::record $record]]
} -result {fast_cold fast_hot slow_cold slow_hot tt}

test over-limit {a row over its limit is named with its current, corner and ratio} -body {
    source [file join $fixture::cases currents_over.tcl]
    currents::over [currents::evaluate $current_table [currents::record [file join $fixture::cases currents_record.txt]]]
} -match glob -result {thin_strap carries 41.45 mA at fast_hot, 41.45 times its 1.00 mA}

test missing-record {a record that is not there is an error} -body {
    currents::record [fixture::path no_such_record.txt]
} -returnCodes error -match glob -result {no stress record *}

test garbled-record {a value that is not a number is an error} -body {
    currents::record [file join $fixture::cases currents_garbled.txt]
} -returnCodes error -match glob -result {*slow_cold's ic3 "33.17x" is not a number}

test missing-corner {a record without one corner is an error} -body {
    currents::record [recordWith no_fast_hot.txt {fast_hot {}}]
} -returnCodes error -match glob -result {* has no fast_hot}

test short-line {a line with a value missing is an error} -body {
    currents::record [recordWith short.txt {tt {tt 74.860 5.892 10.365}}]
} -returnCodes error -match glob -result {*cannot read "tt 74.860 5.892 10.365"}

test mixed-row {a row of a metal and a via level together is refused} -body {
    currents::capacity odd {metal2 via2} {2.0 4}
} -returnCodes error -result {odd: a row is metals or via levels, not both}

test stack-capacity {a via stack carries what its weakest level carries; metals side by side add} -body {
    list [currents::capacity stack {via2 via5 via6} {10 3 1}] [currents::capacity bus {metal2 metal3} {2.0 3.0}]
} -result {4.0 10.0}

fixture::cleanup
cleanupTests
