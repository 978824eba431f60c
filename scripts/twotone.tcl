#!/usr/bin/env tclsh
# Two-tone intermodulation of the behavioural model at every corner (make twotone)
# usage: tclsh scripts/twotone.tcl [-variant NAME] [CORNER ...]
#
# The variant chooses the library and the folder as for scripts/amam.tcl:
# model/corners_NAME.spice and build/twotone_NAME for any but base.

source [file join [file dirname [file normalize [info script]]] amam.tcl]

namespace eval twotone {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable output [file join $root build twotone]

    variable low 59.95e9
    variable high 60.05e9
    variable window 20e-9
    variable settle 1e-9
    variable rsource 50.0
    variable rload 50.0

    # steps of total available power (dB): spacing apart, from span below the
    # input P1dB up to above it
    variable spacing 2.0
    variable span 30.0
    variable above 2.0

    # OIP3 is read at the steps nearest readBelow and nearBelow under the
    # input P1dB
    variable readBelow 20.0
    variable nearBelow 10.0

    # DFT grid, 16 points a cycle of the tones
    variable interval [expr {1.0 / 960e9}]

    # how far each tone's available power, read from the EMF, may lie from
    # half the scheduled total (dB)
    variable levelTolerance 0.05
}

proc twotone::fail {message} {
    return -code error -errorcode {TWOTONE} $message
}

# Third-order products below and above the tones
proc twotone::products {schedule} {
    set low [dict get $schedule low]
    set high [dict get $schedule high]
    return [list [expr {2.0 * $low - $high}] [expr {2.0 * $high - $low}]]
}

# A schedule holds low and high (Hz), window and settle (s), rsource and
# rload (ohm), start (s) and levels (total dBm available, in run order).
# Every tone and product must fill the window with whole cycles, so each
# is orthogonal to the others in the DFT.
proc twotone::checkSchedule {schedule} {
    variable interval
    foreach key {low high window settle rsource rload start levels} {
        if {![dict exists $schedule $key]} {
            fail "the schedule gives no $key"
        }
    }
    foreach key {low high window settle rsource rload start} {
        set value [dict get $schedule $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            fail "the schedule's $key is \"$value\""
        }
    }
    foreach key {low high window rsource rload} {
        if {[dict get $schedule $key] <= 0} {
            fail "the schedule's $key must be positive"
        }
    }
    if {[dict get $schedule settle] < 0 || [dict get $schedule start] < 0} {
        fail "the schedule's settle and start must not be negative"
    }
    if {[dict get $schedule low] >= [dict get $schedule high]} {
        fail "the low tone ([dict get $schedule low] Hz) is not below the high one"
    }
    set levels [dict get $schedule levels]
    if {[llength $levels] < 3} {
        fail "[llength $levels] steps, a sweep needs three at least"
    }
    foreach level $levels {
        if {![string is double -strict $level] || $level != $level || abs($level) == Inf} {
            fail "a scheduled level is \"$level\""
        }
    }

    set window [dict get $schedule window]
    foreach frequency [concat [dict get $schedule low] [dict get $schedule high] [products $schedule]] {
        set cycles [expr {$frequency * $window}]
        if {abs($cycles - round($cycles)) > 1e-6} {
            fail [format "a window of %g s holds %.4f cycles of %g Hz, not a whole number" \
                $window $cycles $frequency]
        }
    }
    set points [expr {$window / $interval}]
    if {abs($points - round($points)) > 1e-6 || round($points) % $compression::samplesPerCycle} {
        fail [format "a window of %g s is not a whole number of %d-point blocks of\
            the %g s grid" $window $compression::samplesPerCycle $interval]
    }
}

# Peak amplitude and cosine phase (rad) of one frequency on a uniform grid
proc twotone::tone {samples interval frequency} {
    set step [expr {2.0 * acos(-1) * $frequency * $interval}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set angle [expr {$step * $index}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary + $value * sin($angle)}]
        incr index
    }
    return [list [expr {2.0 * hypot($real, $imaginary) / [llength $samples]}] \
        [expr {-atan2($imaginary, $real)}]]
}

proc twotone::loadVectors {path} {
    set plot [rawfile::transient $path]
    set vectors [dict create]
    dict for {name values} [dict get $plot columns] {
        set canonical [compression::canonicalName $name]
        if {[dict exists $vectors $canonical]} {
            fail "$path: vector $canonical appears twice"
        }
        dict set vectors $canonical $values
    }
    foreach needed {time vemf vout} {
        if {![dict exists $vectors $needed]} {
            fail "$path: vector $needed is missing from plot \"[dict get $plot plotname]\""
        }
    }
    if {[llength [dict get $vectors time]] < 4} {
        fail "$path: only [llength [dict get $vectors time]] time points"
    }
    return [compression::increasingTime $vectors {vemf vout}]
}

# Powers (W) of every step, in run order: total available input, and the
# output of each tone and product into rload
proc twotone::measure {schedule rawPath} {
    variable interval
    variable levelTolerance
    checkSchedule $schedule
    set vectors [loadVectors $rawPath]
    dict with schedule {}
    lassign [products $schedule] lowProduct highProduct
    set step [expr {$settle + $window}]
    set count [llength $levels]

    set times [dict get $vectors time]
    set scheduleEnd [expr {$start + $count * $step}]
    set tolerance [expr {1e-3 / $high}]
    if {[lindex $times 0] > $start + $tolerance} {
        fail "transient starts at [lindex $times 0] s, after the first step at $start s"
    }
    if {abs([lindex $times end] - $scheduleEnd) > $tolerance} {
        fail "transient ends at [lindex $times end] s, the $count step schedule at $scheduleEnd s"
    }

    set points [expr {round($window / $interval)}]
    set blocks [expr {$points / $compression::samplesPerCycle}]
    set block [expr {$interval * $compression::samplesPerCycle}]
    set columns [list [dict get $vectors vemf] [dict get $vectors vout]]
    set steps {}
    foreach level $levels {
        set index [expr {[llength $steps] + 1}]
        set windowStart [expr {$start + $index * $step - $window}]
        lassign [compression::resample $times $columns $windowStart $block $blocks] emf out

        set available {}
        foreach frequency [list $low $high] {
            set amplitude [lindex [tone $emf $interval $frequency] 0]
            set power [expr {$amplitude ** 2 / (8.0 * $rsource)}]
            set measured [compression::dbm $power "available power of step $index at $frequency Hz"]
            set expected [expr {$level - 10.0 * log10(2.0)}]
            if {abs($measured - $expected) > $levelTolerance} {
                fail [format "the schedule does not describe this rawfile: step %d has %.3f dBm\
                    available at %g Hz, scheduled %.3f dBm a tone (%.3f dBm in all)" \
                    $index $measured $frequency $expected $level]
            }
            lappend available $power
        }

        set outputs {}
        foreach frequency [list $low $high $lowProduct $highProduct] {
            set amplitude [lindex [tone $out $interval $frequency] 0]
            lappend outputs [expr {$amplitude ** 2 / (2.0 * $rload)}]
        }
        lassign $outputs toneLow toneHigh productLow productHigh
        lappend steps [dict create step $index scheduled $level \
            pin [tcl::mathop::+ {*}$available] \
            tone_low $toneLow tone_high $toneHigh im3_low $productLow im3_high $productHigh]
    }
    return $steps
}

# Rows of pin_dbm tone_low_dbm tone_high_dbm im3_low_dbm im3_high_dbm im3_dbc
# slope oip3_dbm, lowest input first. im3_dbc is the larger product against
# the tone next to it, slope is that product's dB per dB of input from the
# steps either side (one side at the ends), and oip3_dbm is that tone plus
# half its distance above the product.
proc twotone::rows {steps} {
    compression::checkFields $steps {step pin tone_low tone_high im3_low im3_high} "a sweep"
    set steps [lsort -command compression::comparePower $steps]

    set table {}
    foreach step $steps {
        set index [dict get $step step]
        set row [list [compression::dbm [dict get $step pin] "input power of step $index"]]
        foreach key {tone_low tone_high im3_low im3_high} {
            lappend row [compression::dbm [dict get $step $key] "$key of step $index"]
        }
        lappend table $row
    }
    set pins [lmap row $table {lindex $row 0}]
    set previous -Inf
    foreach pin $pins {
        if {$pin <= $previous} {
            fail "two steps have the same input power ($pin dBm)"
        }
        set previous $pin
    }

    set last [expr {[llength $table] - 1}]
    set rows {}
    for {set index 0} {$index <= $last} {incr index} {
        lassign [lindex $table $index] pin toneLow toneHigh productLow productHigh
        set lowDbc [expr {$productLow - $toneLow}]
        set highDbc [expr {$productHigh - $toneHigh}]
        if {$highDbc > $lowDbc} {
            set column 4
            set tone $toneHigh
        } else {
            set column 3
            set tone $toneLow
        }
        set before [lindex $table [expr {max($index - 1, 0)}]]
        set after [lindex $table [expr {min($index + 1, $last)}]]
        set slope [expr {([lindex $after $column] - [lindex $before $column])
            / ([lindex $after 0] - [lindex $before 0])}]
        set dbc [expr {max($lowDbc, $highDbc)}]
        lappend rows [list $pin $toneLow $toneHigh $productLow $productHigh $dbc $slope \
            [expr {$tone - $dbc / 2.0}]]
    }
    return $rows
}

# The row nearest a level (dBm) as figures
proc twotone::intercept {rows level} {
    set chosen {}
    foreach row $rows {
        if {$chosen eq {} || abs([lindex $row 0] - $level) < abs([lindex $chosen 0] - $level)} {
            set chosen $row
        }
    }
    lassign $chosen pin toneLow toneHigh productLow productHigh dbc slope intercept
    return [dict create pin_dbm $pin tone_dbm [expr {$intercept + $dbc / 2.0}] \
        im3_dbc $dbc slope $slope oip3_dbm $intercept]
}

# Total levels (dBm) on a grid through the rounded input P1dB, from the
# first at or below span under it up to above it, lowest first
proc twotone::levels {inputPoint} {
    variable spacing
    variable span
    variable above
    return [amam::ladder [expr {round($inputPoint) + $above}] [expr {$inputPoint - $span}] $spacing]
}

proc twotone::schedule {levels} {
    variable low
    variable high
    variable window
    variable settle
    variable rsource
    variable rload
    return [dict create low $low high $high window $window settle $settle \
        rsource $rsource rload $rload start 0.0 levels $levels]
}

proc twotone::writeDeck {folder corner schedule} {
    variable root
    set fields [list @CORNERS@ $amam::corners @STEPS@ [llength [dict get $schedule levels]] \
        @ENVELOPE@ [amam::envelope [dict get $schedule levels] tone_peak] @SUBCKT@ shurra_$corner]
    foreach key {low high settle window rsource rload} {
        lappend fields @[string toupper $key]@ [dict get $schedule $key]
    }
    deck::writeFile [file join $folder twotone.sp] \
        [amam::fillTemplate [file join $root benches twotone.sp] $fields]
}

proc twotone::runCorner {folder corner parameters} {
    variable readBelow
    variable nearBelow
    amam::prepare $folder
    set inputPoint [amam::closedFormInputPoint $parameters]
    set schedule [schedule [levels $inputPoint]]
    checkSchedule $schedule
    writeDeck $folder $corner $schedule
    deck::run $folder twotone.sp
    set rows [rows [measure $schedule [file join $folder twotone.raw]]]

    set figures [intercept $rows [expr {$inputPoint - $readBelow}]]
    set near [intercept $rows [expr {$inputPoint - $nearBelow}]]
    dict set figures near_pin_dbm [dict get $near pin_dbm]
    dict set figures near_oip3_dbm [dict get $near oip3_dbm]
    return [dict create closed_ip1db_dbm $inputPoint rows $rows figures $figures]
}

proc twotone::writeRecord {path corner result} {
    variable low
    variable high
    variable window
    variable settle
    set lines [list \
        "# Shurra behavioural model, $corner (model/[file tail $amam::corners]), $amam::command" \
        [format "# tones at %g and %g GHz, products at %g and %g GHz" [expr {$low / 1e9}] \
            [expr {$high / 1e9}] {*}[lmap frequency [products [schedule {}]] {expr {$frequency / 1e9}}]] \
        [format "# %g ns settling and a %g ns DFT window a step" [expr {$settle * 1e9}] [expr {$window * 1e9}]] \
        [format "# closed-form input P1dB %.3f dBm (one tone) sets the steps" [dict get $result closed_ip1db_dbm]]]
    dict for {name value} [dict get $result figures] {
        lappend lines "# $name = [amam::fixed $value 3]"
    }
    lappend lines "# pin_dbm is both tones together, im3_dbc the larger product against its tone" \
        "# pin_dbm tone_low_dbm tone_high_dbm im3_low_dbm im3_high_dbm im3_dbc slope oip3_dbm"
    foreach row [dict get $result rows] {
        lappend lines [join [lmap value $row {amam::fixed $value 3}]]
    }
    deck::writeFile $path [join $lines \n]\n
}

proc twotone::main {arguments} {
    return [amam::sweepCorners twotone \
        {pin_dbm tone_dbm im3_dbc slope oip3_dbm near_pin_dbm near_oip3_dbm} \
        "Shurra behavioural model, two tones at 59.95 and 60.05 GHz, read 20 dB\
        (near_ 10 dB) below the input P1dB, pin_dbm both tones together" $arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {twotone::main $argv} failed]} {
        puts stderr "twotone: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
