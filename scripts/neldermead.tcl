# Nelder-Mead minimisation, for the network search and the model fit

namespace eval neldermead {}

# Minimise the command prefix function, called with a list of n numbers and
# returning a finite number, from the point start. Options:
#   -step S            first simplex: start plus S (a number or a list) along
#                      each axis, or minus S where plus leaves the bounds
#   -lower L -upper U  bounds (lists); every trial point is clamped into them
#   -maxEvaluations N  evaluation budget (default 200 n)
#   -tolerance T       stop early once every vertex lies within T of the best
#                      in each coordinate (default 0: run the whole budget)
#   -log CMD           called with count, x, f and the best f after each
# Adaptive coefficients (Gao and Han 2012), standard ones in two dimensions.
# An evaluation that raises an error, or returns anything but a finite
# number, is refused: the search stops with an error (errorcode NELDERMEAD
# FAILED) and scores nothing. Returns a dict with x, f, evaluations,
# iterations and stopped (budget or tolerance).
proc neldermead::minimize {function start args} {
    set n [llength $start]
    if {$n < 1} {
        error "neldermead: empty start point"
    }
    set options [dict merge [dict create -step 0.1 -lower {} -upper {} \
        -maxEvaluations [expr {200 * $n}] -tolerance 0 -log {}] $args]
    foreach key [dict keys $options] {
        if {$key ni {-step -lower -upper -maxEvaluations -tolerance -log}} {
            error "neldermead: unknown option $key"
        }
    }
    set step [dict get $options -step]
    if {[llength $step] == 1} {
        set step [lrepeat $n $step]
    }
    set lower [dict get $options -lower]
    set upper [dict get $options -upper]
    if {$lower eq {}} {
        set lower [lrepeat $n -Inf]
    }
    if {$upper eq {}} {
        set upper [lrepeat $n Inf]
    }
    foreach list {step lower upper} {
        if {[llength [set $list]] != $n} {
            error "neldermead: -$list needs $n values"
        }
    }

    variable state
    set state [dict create function $function count 0 \
        budget [dict get $options -maxEvaluations] log [dict get $options -log] \
        bestX {} bestF {} lower $lower upper $upper]

    set alpha 1.0
    set beta [expr {1.0 + 2.0 / $n}]
    set gamma [expr {0.75 - 1.0 / (2.0 * $n)}]
    set delta [expr {1.0 - 1.0 / $n}]
    set tolerance [dict get $options -tolerance]

    set stopped budget
    set iterations 0
    try {
        # first simplex
        set x0 [clamp $start]
        set simplex [list [list $x0 [evaluate $x0]]]
        for {set i 0} {$i < $n} {incr i} {
            set xi $x0
            set value [expr {[lindex $x0 $i] + [lindex $step $i]}]
            if {$value > [lindex $upper $i]} {
                set value [expr {[lindex $x0 $i] - [lindex $step $i]}]
            }
            lset xi $i $value
            set xi [clamp $xi]
            lappend simplex [list $xi [evaluate $xi]]
        }

        while 1 {
            # lsort is a stable merge sort: ties keep their order, so runs repeat exactly
            set simplex [lsort -real -index 1 $simplex]
            lassign [lindex $simplex 0] xBest fBest
            lassign [lindex $simplex end] xWorst fWorst
            set fSecond [lindex $simplex end-1 1]

            if {$tolerance > 0 && [spread $simplex] <= $tolerance} {
                set stopped tolerance
                break
            }
            incr iterations

            # centroid of all but the worst
            set centroid [lrepeat $n 0.0]
            foreach vertex [lrange $simplex 0 end-1] {
                set centroid [combine 1.0 $centroid 1.0 [lindex $vertex 0]]
            }
            set centroid [combine [expr {1.0 / $n}] $centroid 0.0 $centroid]

            set xr [clamp [combine [expr {1 + $alpha}] $centroid [expr {-$alpha}] $xWorst]]
            set fr [evaluate $xr]
            if {$fr < $fBest} {
                set xe [clamp [combine [expr {1 + $alpha * $beta}] $centroid [expr {-$alpha * $beta}] $xWorst]]
                set fe [evaluate $xe]
                if {$fe < $fr} {
                    lset simplex end [list $xe $fe]
                } else {
                    lset simplex end [list $xr $fr]
                }
                continue
            }
            if {$fr < $fSecond} {
                lset simplex end [list $xr $fr]
                continue
            }
            if {$fr < $fWorst} {
                # outside contraction
                set xc [clamp [combine [expr {1 + $alpha * $gamma}] $centroid [expr {-$alpha * $gamma}] $xWorst]]
                set fc [evaluate $xc]
                if {$fc <= $fr} {
                    lset simplex end [list $xc $fc]
                    continue
                }
            } else {
                # inside contraction
                set xc [clamp [combine [expr {1 - $gamma}] $centroid $gamma $xWorst]]
                set fc [evaluate $xc]
                if {$fc < $fWorst} {
                    lset simplex end [list $xc $fc]
                    continue
                }
            }
            # shrink towards the best
            for {set i 1} {$i <= $n} {incr i} {
                set xi [combine [expr {1 - $delta}] $xBest $delta [lindex $simplex $i 0]]
                lset simplex $i [list $xi [evaluate $xi]]
            }
        }
    } trap {NELDERMEAD BUDGET} {} {
        set stopped budget
    }

    return [dict create x [dict get $state bestX] f [dict get $state bestF] \
        evaluations [dict get $state count] iterations $iterations stopped $stopped]
}

# One evaluation, counted against the budget; refused when it fails
proc neldermead::evaluate {x} {
    variable state
    set count [dict get $state count]
    if {$count >= [dict get $state budget]} {
        return -code error -errorcode {NELDERMEAD BUDGET} "evaluation budget spent"
    }
    incr count
    dict set state count $count
    if {[catch {{*}[dict get $state function] $x} value]} {
        return -code error -errorcode [list NELDERMEAD FAILED $count] \
            "evaluation $count at {$x} failed: $value"
    }
    if {![string is double -strict $value] || $value != $value
            || abs($value) == Inf} {
        return -code error -errorcode [list NELDERMEAD FAILED $count] \
            "evaluation $count at {$x} returned \"$value\", not a finite number"
    }
    if {[dict get $state bestF] eq {} || $value < [dict get $state bestF]} {
        dict set state bestX $x
        dict set state bestF $value
    }
    if {[dict get $state log] ne {}} {
        {*}[dict get $state log] $count $x $value [dict get $state bestF]
    }
    return $value
}

# a*p + b*q, element by element
proc neldermead::combine {a p b q} {
    set result {}
    foreach pi $p qi $q {
        lappend result [expr {$a * $pi + $b * $qi}]
    }
    return $result
}

proc neldermead::clamp {x} {
    variable state
    set result {}
    foreach value $x low [dict get $state lower] high [dict get $state upper] {
        lappend result [expr {min(max($value, $low), $high)}]
    }
    return $result
}

# Largest distance of a vertex from the best, over the coordinates
proc neldermead::spread {simplex} {
    set best [lindex $simplex 0 0]
    set largest 0.0
    foreach vertex [lrange $simplex 1 end] {
        foreach value [lindex $vertex 0] reference $best {
            set largest [expr {max($largest, abs($value - $reference))}]
        }
    }
    return $largest
}
