#!/usr/bin/env tclsh
# The drawing's current table (layout/currents.tcl) against the kit's limits,
# with the path currents of the stress record (layout/stress_currents.txt)
# usage: tclsh scripts/currents.tcl [TABLE.tcl [RECORD.txt]]
#
# Prints each row's worst current (the corner it comes from), its capacity
# and their ratio, highest first, and exits 1 if any row is over its limit.
# Sourced by tests/current.test.

namespace eval currents {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt slow_cold slow_hot fast_cold fast_hot}
}

proc currents::fail {message} {
    return -code error -errorcode {CURRENTS} $message
}

# corner -> {column value ...} of a stress record; every corner once, every
# column a number, or an error
proc currents::record {path} {
    variable columns
    variable corners
    if {![file readable $path]} {
        fail "no stress record $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set header {}
    set rows [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {$header eq ""} {
            set header $fields
            if {$header ne [list corner {*}$columns]} {
                fail "$path: header \"$line\" is not \"corner $columns\""
            }
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path: cannot read \"$line\""
        }
        set corner [lindex $fields 0]
        if {$corner ni $corners} {
            fail "$path: no corner $corner in this project"
        }
        if {[dict exists $rows $corner]} {
            fail "$path: $corner is recorded twice"
        }
        set values [dict create]
        foreach name $columns value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                fail "$path: $corner's $name \"$value\" is not a number"
            }
            dict set values $name $value
        }
        dict set rows $corner $values
    }
    if {$header eq ""} {
        fail "$path holds no record"
    }
    foreach corner $corners {
        if {![dict exists $rows $corner]} {
            fail "$path has no $corner"
        }
    }
    return $rows
}

# One row's capacity in mA: its metals side by side, or its weakest via level
proc currents::capacity {name layers sizes} {
    variable limits
    set metals {}
    set cuts {}
    foreach layer $layers size $sizes {
        if {![dict exists $limits $layer]} {
            fail "$name: no limit for $layer"
        }
        if {![string is double -strict $size] || $size <= 0} {
            fail "$name: size \"$size\" of $layer is not a positive number"
        }
        if {[string match metal* $layer] || $layer eq "rppd"} {
            lappend metals [expr {[dict get $limits $layer] * $size}]
            set limit [dict get $limits $layer]
            if {[info exists metal_limit] && $metal_limit != $limit} {
                fail "$name: layers of unlike limits cannot share its current"
            }
            set metal_limit $limit
        } else {
            lappend cuts [expr {[dict get $limits $layer] * $size}]
        }
    }
    if {[llength $metals] > 0 && [llength $cuts] > 0} {
        fail "$name: a row is metals or via levels, not both"
    }
    if {[llength $metals] > 0} {
        return [expr [join $metals +]]
    }
    return [tcl::mathfunc::min {*}$cuts]
}

# Rows as {name worst_ma corner capacity_ma ratio what}, highest ratio first
proc currents::evaluate {table rows} {
    set result {}
    if {[llength $table] == 0 || [llength $table] % 5 != 0} {
        fail "the current table's rows are not five fields each"
    }
    foreach {name current layers sizes what} $table {
        if {[llength $layers] != [llength $sizes]} {
            fail "$name: [llength $layers] layers and [llength $sizes] sizes"
        }
        set capacity [capacity $name $layers $sizes]
        set worst -1.0
        set at none
        dict for {corner record} $rows {
            set values [derive $record]
            if {[catch {dict with values {expr $current}} value]} {
                fail "$name: cannot work out \"$current\": $value"
            }
            if {$value > $worst} {
                set worst $value
                set at $corner
            }
        }
        lappend result [list $name $worst $at $capacity [expr {$worst / $capacity}] $what]
    }
    return [lsort -real -decreasing -index 4 $result]
}

# The rows over their limits, as text, or ""
proc currents::over {evaluated} {
    set lines {}
    foreach row $evaluated {
        lassign $row name worst at capacity ratio
        if {$ratio > 1.0} {
            lappend lines [format "%s carries %.2f mA at %s, %.2f times its %.2f mA" $name $worst $at $ratio $capacity]
        }
    }
    return [join $lines \n]
}

proc currents::main {arguments} {
    variable root
    set table_path [file join $root layout currents.tcl]
    set record_path [file join $root layout stress_currents.txt]
    if {[llength $arguments] > 0} {
        set table_path [lindex $arguments 0]
    }
    if {[llength $arguments] > 1} {
        set record_path [lindex $arguments 1]
    }
    if {[llength $arguments] > 2} {
        fail "usage: tclsh scripts/currents.tcl \[TABLE.tcl \[RECORD.txt\]\]"
    }
    source $table_path
    set evaluated [evaluate $current_table [record $record_path]]
    puts [format "%-20s %9s %-10s %9s %6s" row worst_ma at limit_ma ratio]
    foreach row $evaluated {
        lassign $row name worst at capacity ratio
        puts [format "%-20s %9.3f %-10s %9.2f %6.3f" $name $worst $at $capacity $ratio]
    }
    set message [over $evaluated]
    if {$message ne ""} {
        fail $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {currents::main $argv} message]} {
        puts stderr "currents: $message"
        exit 1
    }
}
