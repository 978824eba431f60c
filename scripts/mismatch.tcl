#!/usr/bin/env tclsh
# Mean, sigma and 4.5-sigma bound of one row's mismatch samples in a values.csv
# usage: tclsh scripts/mismatch.tcl VALUES.CSV ROW

namespace eval mismatch {}

proc mismatch::fail {message} {
    return -code error -errorcode {MISMATCH} $message
}

proc mismatch::samples {path row} {
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: header is \"[lindex $lines 0]\", not a values.csv"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            fail "$path line $number: [llength $fields] fields in \"$line\""
        }
        lassign $fields name where value
        if {$name ne $row} {
            continue
        }
        if {![regexp {sample \d+$} $where]} {
            fail "$path line $number: $row at \"$where\" is not a mismatch sample"
        }
        if {![string is double -strict $value]} {
            fail "$path line $number: value \"$value\" is not a number"
        }
        lappend values $value
    }
    if {[llength $values] < 2} {
        fail "$path: [llength $values] samples of $row, a sigma needs two or more"
    }
    return $values
}

# Sample sigma (n - 1 in the denominator)
proc mismatch::statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($squares / ($count - 1))}]
    dict create count $count mean $mean sigma $sigma \
        lowest [tcl::mathfunc::min {*}$values] highest [tcl::mathfunc::max {*}$values] \
        bound [expr {$mean + 4.5 * $sigma}]
}

proc mismatch::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: tclsh mismatch.tcl VALUES.CSV ROW"
    }
    lassign $arguments path row
    set figures [statistics [samples $path $row]]
    puts "samples = [dict get $figures count]"
    foreach name {mean sigma lowest highest bound} {
        puts [format "%s_%s = %.4f" $row $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} message]} {
        puts stderr "mismatch: $message"
        exit 1
    }
}
