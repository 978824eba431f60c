#!/usr/bin/env tclsh
# Ground returns: the smallest inductance at which K reaches 1 and at which
# S12 passes -40 dB, and the steps above it that hold again, from a
# values.csv of the sparam bench swept over one
# return (signoff sim ... sparam --at PARAMETER=...): lshared, the return
# both ports' pad grounds share, or ldevice or ldecap, the core's returns
# usage: tclsh scripts/ground.tcl VALUES.CSV CORNER STEPS [PARAMETER]
# (STEPS: the number of values the sweep ran, each of which must be there;
# PARAMETER is lshared unless given)

namespace eval ground {
    variable limits {rollett_k {<= 1} s12 {> -40}}
    variable suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
}

proc ground::fail {message} {
    return -code error -errorcode {GROUND} $message
}

# SPICE number with an optional scale suffix, in henry
proc ground::henry {text} {
    variable suffixes
    if {![regexp {^([-+0-9.eE]+?)([fpnum]?)$} $text -> number suffix]
            || ![string is double -strict $number]} {
        fail "swept value \"$text\" is not a SPICE number"
    }
    if {$suffix eq {}} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $suffixes $suffix]}]
}

# corner -> row -> list of {henry value}
proc ground::read {path {parameter lshared}} {
    variable limits
    if {![file readable $path]} {
        fail "$path cannot be read"
    }
    set channel [open $path]
    set lines [split [string trim [::read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path: header is \"[lindex $lines 0]\", not a values.csv"
    }
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [split $line ,] row where value
        if {![dict exists $limits $row]} {
            continue
        }
        if {![regexp "^(\\S+) $parameter=(\\S+)\$" $where -> corner inductance]} {
            fail "$path line $number: \"$where\" names no $parameter value"
        }
        if {![string is double -strict $value]} {
            fail "$path line $number: value \"$value\" is not a number"
        }
        set points {}
        if {[dict exists $table $corner $row]} {
            set points [dict get $table $corner $row]
        }
        dict set table $corner $row [linsert $points end [list [henry $inductance] $value]]
    }
    if {[dict size $table] == 0} {
        fail "$path holds no swept rollett_k or s12"
    }
    return $table
}

# First inductance, in increasing order, at which a row meets its limit,
# with the last one below it; {} when none does
proc ground::crossing {points limit} {
    set previous {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point inductance value
        if [list $value {*}$limit] {
            return [list $inductance $previous]
        }
        set previous $inductance
    }
    return {}
}

# Runs of consecutive steps, in increasing order, at which a row holds its
# limit, each as {first last}
proc ground::heldRuns {points limit} {
    set runs {}
    set run {}
    foreach point [lsort -real -index 0 $points] {
        lassign $point inductance value
        if [list $value {*}$limit] {
            if {$run ne {}} {
                lappend runs $run
                set run {}
            }
        } elseif {$run eq {}} {
            set run [list $inductance $inductance]
        } else {
            lset run 1 $inductance
        }
    }
    if {$run ne {}} {
        lappend runs $run
    }
    return $runs
}

proc ground::picohenry {value} {
    return [format %.3g [expr {$value * 1e12}]]
}

proc ground::main {arguments} {
    variable limits
    if {[llength $arguments] ni {3 4}} {
        fail "usage: tclsh ground.tcl VALUES.CSV CORNER STEPS \[PARAMETER\]"
    }
    lassign $arguments path expected steps parameter
    if {$parameter eq {}} {
        set parameter lshared
    }
    set table [read $path $parameter]
    if {[dict keys $table] ne [list $expected]} {
        fail "$path holds corners [dict keys $table], not $expected"
    }
    dict for {corner rows} $table {
        dict for {row limit} $limits {
            if {[dict exists $rows $row] && [llength [dict get $rows $row]] != $steps} {
                fail "corner $corner has [llength [dict get $rows $row]] $row values, the sweep ran $steps"
            }
        }
        set words [list "$corner $parameter"]
        dict for {row limit} $limits {
            if {![dict exists $rows $row]} {
                fail "corner $corner has no $row values"
            }
            set points [dict get $rows $row]
            set highest [picohenry [tcl::mathfunc::max {*}[lmap point $points {lindex $point 0}]]]
            set found [crossing $points $limit]
            if {$found eq {}} {
                lappend words "${row}: none up to $highest pH"
                continue
            }

            # a return can also be too stiff, so the runs held above the
            # first miss are given too
            set held {}
            if {[lindex $found 1] ne {}} {
                lappend held "at [picohenry [lindex $found 1]] pH"
            }
            foreach run [heldRuns $points $limit] {
                lassign $run first last
                if {$first <= [lindex $found 0]} {
                    continue
                }
                if {$first == $last} {
                    lappend held "at [picohenry $first] pH"
                } else {
                    lappend held "from [picohenry $first] to [picohenry $last] pH"
                }
            }
            set text "${row}: [picohenry [lindex $found 0]] pH"
            if {[lindex $found 1] eq {}} {
                set text "${row}: already at [picohenry [lindex $found 0]] pH"
            }
            if {$held ne {}} {
                append text " (held [join $held {, }])"
            }
            lappend words $text
        }
        puts [join $words ", "]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {ground::main $argv} message]} {
        puts stderr "ground: $message"
        exit 1
    }
}
