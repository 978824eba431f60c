# Nelder-Mead routine of scripts/tune.tcl on functions of known minimum, and
# the networks file it writes

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts tune.tcl]

proc rosenbrock {x} {
    lassign $x a b
    expr {100.0 * ($b - $a ** 2) ** 2 + (1 - $a) ** 2}
}

# Quadratic with its minimum 0 at centre, unequal curvatures
proc shifted {centre x} {
    set sum 0.0
    set weight 1.0
    foreach xi $x ci $centre {
        set sum [expr {$sum + $weight * ($xi - $ci) ** 2}]
        set weight [expr {$weight * 3}]
    }
    return $sum
}

# Largest coordinate distance between two points
proc distance {p q} {
    set largest 0.0
    foreach a $p b $q {
        set largest [expr {max($largest, abs($a - $b))}]
    }
    return $largest
}

test nm-rosenbrock {2-D Rosenbrock from (-1.2, 1) reaches (1, 1) within 1e-4 in 400 evaluations} -body {
    set result [neldermead::minimize rosenbrock {-1.2 1.0} -step 0.5 -maxEvaluations 400]
    list [fixture::near [distance [dict get $result x] {1 1}] 0 1e-4] \
        [expr {[dict get $result f] < 1e-8}]
} -result {ok 1}

test nm-quadratic-4d {4-D shifted quadratic reaches its centre within 1e-6 in 600 evaluations} -body {
    set centre {0.3 -1.7 2.5 0.05}
    set result [neldermead::minimize [list shifted $centre] {0 0 0 0} -step 0.5 -maxEvaluations 600]
    fixture::near [distance [dict get $result x] $centre] 0 1e-6
} -result ok

test nm-bounds {a minimum outside the box ends on the box, and no point outside it is evaluated} -body {
    set ::outside 0
    proc boxed {x} {
        foreach value $x {
            if {$value < 0 || $value > 1} {
                incr ::outside
            }
        }
        shifted {1.4 0.5 -0.2} $x
    }
    set result [neldermead::minimize boxed {0.5 0.5 0.5} -step 0.1 \
        -lower {0 0 0} -upper {1 1 1} -maxEvaluations 600]
    list [fixture::near [distance [dict get $result x] {1 0.5 0}] 0 1e-4] $::outside
} -result {ok 0}

test nm-budget {a fixed budget is spent exactly, and two runs give the same point} -body {
    set first [neldermead::minimize rosenbrock {-1.2 1.0} -step 0.5 -maxEvaluations 137]
    set second [neldermead::minimize rosenbrock {-1.2 1.0} -step 0.5 -maxEvaluations 137]
    list [dict get $first evaluations] [dict get $first stopped] \
        [expr {[dict get $first x] eq [dict get $second x]}]
} -result {137 budget 1}

test nm-tolerance {with a tolerance the search stops early, near the minimum} -body {
    set result [neldermead::minimize [list shifted {1 2}] {0 0} -step 0.5 \
        -maxEvaluations 1000 -tolerance 1e-6]
    list [dict get $result stopped] [expr {[dict get $result evaluations] < 1000}] \
        [fixture::near [distance [dict get $result x] {1 2}] 0 1e-5]
} -result {tolerance 1 ok}

test nm-failed-evaluation {an evaluation that fails stops the search with an error; nothing is scored after it} -body {
    set ::calls 0
    proc failing {x} {
        if {[incr ::calls] == 7} {
            error "ngspice failed"
        }
        rosenbrock $x
    }
    set code [catch {neldermead::minimize failing {-1.2 1.0} -maxEvaluations 100} message options]
    list $code [lrange [dict get $options -errorcode] 0 2] $::calls \
        [string match "evaluation 7 at * failed: ngspice failed" $message]
} -result {1 {NELDERMEAD FAILED 7} 7 1}

test nm-not-a-number {an evaluation that returns no finite number is refused, not scored} -body {
    set results {}
    foreach bad {{} nan Inf {no figure}} {
        set ::calls 0
        set ::bad $bad
        proc returnsBad {x} {
            if {[incr ::calls] == 3} {
                return $::bad
            }
            rosenbrock $x
        }
        set code [catch {neldermead::minimize returnsBad {-1.2 1.0} -maxEvaluations 100} message options]
        lappend results [list $code [lrange [dict get $options -errorcode] 0 1] $::calls]
    }
    set results
} -result [lrepeat 4 {1 {NELDERMEAD FAILED} 3}]

test networks-round-trip {the networks file the search writes reads back to the same values} -body {
    set values [dict create]
    foreach {name group bounds role} $tune::parameters {
        dict set values $name [expr {[string match c* $name] ? 345e-15 : 67e-12}]
    }
    dict set values cblock_in 2e-12
    set path [fixture::path networks.spice]
    deck::writeFile $path [tune::networksText $values {"test"}]
    set back [tune::readNetworks $path]
    set differences {}
    dict for {name value} $values {
        if {abs([dict get $back $name] - $value) > 1e-3 * $value} {
            lappend differences $name
        }
    }
    list [dict size $back] $differences
} -result [list [expr {[llength $tune::parameters] / 4}] {}]

fixture::cleanup
cleanupTests
