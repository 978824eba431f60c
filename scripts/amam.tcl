#!/usr/bin/env tclsh
# AM-AM, AM-PM and DC power of the behavioural model at every corner (make amam)
# usage: tclsh scripts/amam.tcl [-variant NAME] [CORNER ...]
#
# The base variant's library is model/corners.spice and its records go to
# build/amam; another variant's are model/corners_NAME.spice and
# build/amam_NAME.

source [file join [file dirname [file normalize [info script]]] model_bench.tcl]

namespace eval amam {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners [file join $root model corners.spice]
    variable osdi [file join $root build model shurra.osdi]
    variable output [file join $root build amam]

    # rated maximum input (dBm available), the span below the input P1dB and
    # the spacing of the steps (dB)
    variable rated -5.0
    variable span 30.0
    variable spacing 1.0

    variable cycles 20
    variable window 10
    variable rsource 50.0
    variable rload 50.0

    # Every step is measured again over the last half of its window. A step
    # that moves by more than this between the two has not settled.
    variable settleDb 0.01
    variable settleDeg 0.1

    variable instanceKeys {rin rout gain_db fc bw psat_dbm knee ampm_deg expansion
        idc idrive drive_shape}

    # the variant whose library is read, and the command that runs it
    variable variant base
    variable command "make amam"
}

proc amam::fail {message} {
    return -code error -errorcode {AMAM} $message
}

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------

# Instance parameters of every shurra_CORNER subcircuit, in file order, and
# its supply (vdd, V) from the "* CORNER, supply V V" line before it
proc amam::readCorners {path} {
    variable instanceKeys
    set text [deck::readFile $path]
    regsub -all {\n\+} $text { } text

    set corners [dict create]
    set corner {}
    set supplies [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\*\s*(\w+), supply (\S+) V$} $line -> name vdd]} {
            if {![string is double -strict $vdd] || !($vdd > 0)} {
                fail "$path: corner $name has a supply of \"$vdd\" V"
            }
            dict set supplies $name $vdd
            continue
        }
        if {[regexp {^\.subckt\s+shurra_(\w+)\s+rfin\s+rfout\s+vcc\s+ref$} $line -> name]} {
            set corner $name
            set parameters {}
            if {![dict exists $supplies $name]} {
                fail "$path: corner $name gives no supply (a \"* $name, supply V V\" line before it)"
            }
            dict set parameters vdd [dict get $supplies $name]
            continue
        }
        if {$corner eq {}} {
            continue
        }
        if {[regexp {^N\w*\s+rfin\s+rfout\s+vcc\s+ref\s+shurra_va\s+(.*)$} $line -> assignments]} {
            foreach assignment [regexp -all -inline {\S+} $assignments] {
                if {![regexp {^(\w+)=(\S+)$} $assignment -> key value]
                        || ![string is double -strict $value]} {
                    fail "$path: corner $corner has \"$assignment\", not name=number"
                }
                dict set parameters $key $value
            }
        } elseif {[regexp {^\.ends} $line]} {
            foreach key $instanceKeys {
                if {![dict exists $parameters $key]} {
                    fail "$path: corner $corner gives no $key"
                }
            }
            if {[dict get $parameters rin] != $model::rin || [dict get $parameters rout] != $model::rout} {
                fail "$path: corner $corner has ports of [dict get $parameters rin] and\
                    [dict get $parameters rout] ohm, the closed form assumes $model::rin and $model::rout"
            }
            if {[dict exists $corners $corner]} {
                fail "$path: corner $corner is given twice"
            }
            dict set corners $corner $parameters
            set corner {}
        }
    }
    if {$corner ne {}} {
        fail "$path: corner $corner has no .ends"
    }
    if {![dict size $corners]} {
        fail "$path holds no shurra_CORNER subcircuit"
    }
    return $corners
}

# Available input power (dBm) at 1 dB of gain compression, from the model's
# closed form. The gain is the square of the envelope's gain, which the lift
# may hold above 1 for a while, so the first crossing is found by stepping
# up in 0.5 dB steps, then bisected.
proc amam::closedFormInputPoint {parameters} {
    variable rsource
    variable rload
    set target [expr {10.0 ** -0.05}]
    set low -100.0
    set high $low
    set found 0
    if {[lindex [model::response $parameters [expr {1e-3 * 10.0 ** ($low / 10.0)}] \
            $rsource $rload] 2] > $target} {
        while {$high < 40.0} {
            set high [expr {$high + 0.5}]
            if {[lindex [model::response $parameters [expr {1e-3 * 10.0 ** ($high / 10.0)}] \
                    $rsource $rload] 2] < $target} {
                set found 1
                break
            }
            set low $high
        }
    }
    if {!$found} {
        fail "the closed form does not compress by 1 dB between -100 and 40 dBm"
    }
    while {$high - $low > 1e-6} {
        set middle [expr {($low + $high) / 2.0}]
        set compression [lindex [model::response $parameters \
            [expr {1e-3 * 10.0 ** ($middle / 10.0)}] $rsource $rload] 2]
        if {$compression > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Levels (dBm) in whole steps down from the rated input to the first at or
# below span under the input P1dB, lowest first
proc amam::levels {inputPoint} {
    variable rated
    variable span
    variable spacing
    set lowest [expr {$inputPoint - $span}]
    if {$lowest >= $rated - $spacing} {
        fail [format "an input P1dB of %.2f dBm leaves no room for steps below the\
            rated %.1f dBm" $inputPoint $rated]
    }
    return [ladder $rated $lowest $spacing]
}

# Levels spacing apart from top down to the first at or below bottom,
# lowest first
proc amam::ladder {top bottom spacing} {
    set count [expr {int(ceil(($top - $bottom) / $spacing - 1e-9))}]
    set levels {}
    for {set index $count} {$index >= 0} {incr index -1} {
        lappend levels [expr {$top - $index * $spacing}]
    }
    return $levels
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# Load the compiled model through the folder's own .spiceinit
proc amam::prepare {folder} {
    variable osdi
    if {![file isfile $osdi]} {
        fail "no $osdi: make model first"
    }
    file mkdir $folder
    deck::writeFile [file join $folder .spiceinit] "set num_threads=1\nosdi '$osdi'\n"
    set ::env(SPICE_USERINIT_DIR) $folder
}

# Fill in a bench template and refuse any name left over
proc amam::fillTemplate {template fields} {
    set text [string map $fields [deck::readFile $template]]
    if {[regexp {@[A-Z]+@} $text name]} {
        fail "$template: $name is not filled in"
    }
    return $text
}

# PWL continuation lines for a stepped envelope: each level is held for one
# step and reached over the first ramp of it
proc amam::envelope {levels function} {
    set lines {}
    set previous {}
    set step 0
    foreach level $levels {
        if {$step == 0} {
            lappend lines "+ {ramp} {$function\($level)}"
        } else {
            lappend lines "+ {$step*tstep} {$function\($previous)} {$step*tstep+ramp} {$function\($level)}"
        }
        set previous $level
        incr step
    }
    lappend lines "+ {$step*tstep} {$function\($previous)}"
    return [join $lines \n]
}

# The schedule in compression.tcl's form, so that script reads the run as well
proc amam::writeSchedule {path levels} {
    variable cycles
    variable window
    variable rsource
    variable rload
    set lines [list "freq $model::carrier" "cycles $cycles" "window $window" \
        "steps [llength $levels]" "start 0" "rsource $rsource" "rload $rload"]
    set step 0
    foreach level $levels {
        lappend lines "step [incr step] $level"
    }
    deck::writeFile $path [join $lines \n]\n
}

proc amam::writeDeck {folder corner levels {vdd 2.5}} {
    variable root
    variable corners
    variable cycles
    variable rsource
    variable rload
    deck::writeFile [file join $folder amam.sp] [fillTemplate [file join $root benches amam.sp] [list \
        @CORNERS@ $corners \
        @VDD@ $vdd \
        @CYCLES@ $cycles \
        @STEPS@ [llength $levels] \
        @RSOURCE@ $rsource \
        @RLOAD@ $rload \
        @ENVELOPE@ [envelope $levels emf_peak] \
        @SUBCKT@ shurra_$corner]]
}

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

# Largest change of any step's output (dB) and phase (degrees) from its
# whole window to the last half of it, the steps and halves in run order
proc amam::drift {steps halves} {
    if {[llength $steps] != [llength $halves]} {
        fail "[llength $steps] steps and [llength $halves] halves"
    }
    set driftDb 0.0
    set driftDeg 0.0
    foreach step $steps half $halves {
        set db [expr {abs(10.0 * log10([dict get $half pout] / [dict get $step pout]))}]
        set deg [expr {abs([compression::wrap [expr {[dict get $half phase] - [dict get $step phase]}]])
            * 180.0 / acos(-1)}]
        set driftDb [expr {max($driftDb, $db)}]
        set driftDeg [expr {max($driftDeg, $deg)}]
    }
    return [list $driftDb $driftDeg]
}

# Steps of one run, as compression::measureSteps gives them, checked against
# the schedule and for settling, sorted by input power, with their drift
proc amam::measure {schedulePath rawPath} {
    variable settleDb
    variable settleDeg
    set schedule [compression::readSchedule $schedulePath]
    lassign [compression::loadVectors $rawPath] vectors
    set vectors [compression::increasingTime $vectors {vemf vout supply i(vsupply)}]
    set steps [compression::measureSteps $schedule $vectors]
    compression::checkLevels $steps

    set window [dict get $schedule window]
    if {$window < 2} {
        fail "a window of $window cycles cannot be halved for the settling check"
    }
    set halves [compression::measureSteps [dict replace $schedule window [expr {$window / 2}]] $vectors]
    lassign [drift $steps $halves] driftDb driftDeg
    if {$driftDb > $settleDb || $driftDeg > $settleDeg} {
        fail [format "the steps have not settled: the last half of a window differs\
            from the whole by up to %.4f dB and %.4f degrees (limits %g dB, %g degrees)" \
            $driftDb $driftDeg $settleDb $settleDeg]
    }
    return [dict create steps [lsort -command compression::comparePower $steps] \
        drift_db $driftDb drift_deg $driftDeg]
}

# Rows of pin_dbm pout_dbm gain_db phase_deg pdc_mw pae_pct, lowest input
# first, with the phase taken from the lowest step; pdc is the supply's DC
# power and PAE is (pout - pin) / pdc
proc amam::curve {steps} {
    set steps [lsort -command compression::comparePower $steps]
    set reference [dict get [lindex $steps 0] phase]
    return [lmap step $steps {
        set pin [dict get $step pin]
        set pout [dict get $step pout]
        set pdc [dict get $step pdc]
        if {!($pdc > 0)} {
            fail "step [dict get $step step] draws $pdc W from the supply"
        }
        list [compression::dbm $pin "input power of step [dict get $step step]"] \
            [compression::dbm $pout "output power of step [dict get $step step]"] \
            [expr {10.0 * log10($pout / $pin)}] \
            [expr {[compression::wrap [expr {[dict get $step phase] - $reference}]] * 180.0 / acos(-1)}] \
            [expr {$pdc * 1e3}] [expr {100.0 * ($pout - $pin) / $pdc}]
    }]
}

# Headline figures of a curve: small-signal gain from the lowest step, 1 dB
# point, output, compression and AM-PM at the step scheduled at the rated
# input, the largest rise of the gain from a step to a higher one (the
# lift's), DC power at the lowest step and the rated one, and PAE at the
# rated step and at its best
proc amam::figures {steps} {
    variable rated
    compression::checkFields $steps {step scheduled pin pout phase pdc} "a curve"
    set steps [lsort -command compression::comparePower $steps]
    set rows [curve $steps]
    set pins [lmap row $rows {lindex $row 0}]
    set phases [lmap row $rows {lindex $row 3}]
    set previous -Inf
    foreach pin $pins {
        if {$pin <= $previous} {
            fail "two steps have the same input power ($pin dBm)"
        }
        set previous $pin
    }

    set lowest [lindex $steps 0]
    set smallSignalGain [expr {[dict get $lowest pout] / [dict get $lowest pin]}]
    set inputPoint [compression::inputCompressionPoint $steps $smallSignalGain]
    set outputPoint [expr {$inputPoint * $smallSignalGain * $compression::compressionLimit}]
    set inputPointDbm [compression::dbm $inputPoint "input P1dB"]

    set ratedRow {}
    foreach step $steps row $rows {
        if {abs([dict get $step scheduled] - $rated) < 1e-6} {
            set ratedRow $row
        }
    }
    if {$ratedRow eq {}} {
        fail "no step is scheduled at the rated $rated dBm"
    }
    lassign $ratedRow -> ratedPout ratedGain ratedPhase ratedPdc ratedPae
    set gainDb [expr {10.0 * log10($smallSignalGain)}]

    return [dict create \
        gain_db $gainDb \
        ip1db_dbm $inputPointDbm \
        op1db_dbm [compression::dbm $outputPoint "output P1dB"] \
        pout_rated_dbm $ratedPout \
        compression_rated_db [expr {$gainDb - $ratedGain}] \
        ampm_p1db_deg [model::interpolate $pins $phases $inputPointDbm] \
        ampm_rated_deg $ratedPhase \
        gain_rise_db [model::gainRise $steps] \
        pdc_small_mw [lindex $rows 0 4] \
        pdc_rated_mw $ratedPdc \
        pae_rated_pct $ratedPae \
        pae_peak_pct [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 5}]]]
}

# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------

# Fixed-point text without a minus sign on a zero
proc amam::fixed {value digits} {
    set text [format %.*f $digits $value]
    if {[regexp {^-[0.]+$} $text]} {
        set text [string range $text 1 end]
    }
    return $text
}

proc amam::runCorner {folder corner parameters} {
    prepare $folder
    set inputPoint [closedFormInputPoint $parameters]
    set levels [levels $inputPoint]
    writeSchedule [file join $folder amam.schedule] $levels
    writeDeck $folder $corner $levels [dict get $parameters vdd]
    deck::run $folder amam.sp
    set measured [measure [file join $folder amam.schedule] [file join $folder amam.raw]]
    return [dict merge $measured [dict create \
        closed_ip1db_dbm $inputPoint vdd [dict get $parameters vdd] \
        figures [figures [dict get $measured steps]]]]
}

proc amam::writeRecord {path corner result} {
    variable cycles
    variable window
    variable corners
    variable command
    set lines [list \
        "# Shurra behavioural model, $corner (model/[file tail $corners]), 60 GHz, $command" \
        "# supply [dict get $result vdd] V, the corner's own, for the DC power" \
        [format "# closed-form input P1dB %.3f dBm sets the lowest step" [dict get $result closed_ip1db_dbm]] \
        [format "# %d cycles a step, DFT over the last %d; last half of the window within %.4f dB and %.4f degrees" \
            $cycles $window [dict get $result drift_db] [dict get $result drift_deg]]]
    dict for {name value} [dict get $result figures] {
        lappend lines "# $name = [fixed $value 3]"
    }
    lappend lines "# pin_dbm pout_dbm gain_db phase_deg pdc_mw pae_pct"
    foreach row [curve [dict get $result steps]] {
        lappend lines [join [lmap value $row {fixed $value 3}]]
    }
    deck::writeFile $path [join $lines \n]\n
}

# A table with one row per corner, figures in the order of the first
proc amam::table {title names rows} {
    set widths [lmap name [concat corner $names] {expr {max([string length $name], 10)}}]
    set lines [list "# $title"]
    set header {}
    foreach name [concat corner $names] width $widths {
        append header [format "%-*s  " $width $name]
    }
    lappend lines [string trimright $header]
    foreach row $rows {
        set line {}
        foreach value $row width $widths {
            if {[string is double -strict $value]} {
                set value [fixed $value 2]
            }
            append line [format "%-*s  " $width $value]
        }
        lappend lines [string trimright $line]
    }
    return [join $lines \n]
}

# Take the leading -variant NAME from a sweep's arguments: the library
# model/corners_NAME.spice, the folder build/SWEEP_NAME and the command in
# the records (base: model/corners.spice, build/SWEEP, make SWEEP); returns
# the arguments left, the corners
proc amam::chooseVariant {sweep arguments} {
    variable root
    variable corners
    variable variant
    variable command
    set chosen base
    if {[lindex $arguments 0] eq "-variant"} {
        if {[llength $arguments] < 2} {
            fail "-variant needs a name"
        }
        set chosen [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {![regexp {^[a-z][a-z0-9]*$} $chosen]} {
        fail "variant \"$chosen\" is not a name of small letters and digits"
    }
    foreach argument $arguments {
        if {[string index $argument 0] eq "-"} {
            fail "unknown option $argument (usage: tclsh scripts/$sweep.tcl \[-variant NAME\] \[CORNER ...\])"
        }
    }
    set variant $chosen
    if {$chosen eq "base"} {
        set corners [file join $root model corners.spice]
        set ::${sweep}::output [file join $root build $sweep]
        set command "make $sweep"
    } else {
        set corners [file join $root model corners_$chosen.spice]
        set ::${sweep}::output [file join $root build ${sweep}_$chosen]
        set command "tclsh scripts/$sweep.tcl -variant $chosen"
    }
    return $arguments
}

# Run a sweep (the namespace whose runCorner and writeRecord do the work and
# whose output names the folder) at the chosen corners, every corner of the
# library by default, and print the table of figures; returns the number of
# corners that failed
proc amam::sweepCorners {sweep names title arguments} {
    variable corners
    set arguments [chooseVariant $sweep $arguments]
    set library [readCorners $corners]
    set title "$title, model/[file tail $corners]"
    set chosen [expr {[llength $arguments] ? $arguments : [dict keys $library]}]
    foreach corner $chosen {
        if {![dict exists $library $corner]} {
            fail "no corner $corner in $corners (has [dict keys $library])"
        }
    }

    # A corner that fails is reported and the rest still run
    set output [set ${sweep}::output]
    set rows {}
    set failed 0
    foreach corner $chosen {
        if {[catch {
            set result [${sweep}::runCorner [file join $output $corner] $corner \
                [dict get $library $corner]]
            ${sweep}::writeRecord [file join $output $corner.txt] $corner $result
            set row [list $corner]
            foreach name $names {
                lappend row [dict get $result figures $name]
            }
            lappend rows $row
        } message]} {
            puts stderr "$sweep $corner: $message"
            lappend rows [list $corner failed]
            incr failed
        }
    }
    puts [table $title $names $rows]
    return $failed
}

proc amam::main {arguments} {
    variable rated
    return [sweepCorners amam \
        {gain_db ip1db_dbm op1db_dbm pout_rated_dbm compression_rated_db ampm_p1db_deg ampm_rated_deg
            gain_rise_db pdc_small_mw pdc_rated_mw pae_rated_pct pae_peak_pct} \
        "Shurra behavioural model, AM-AM and AM-PM at 60 GHz, rated input $rated dBm" $arguments]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {amam::main $argv} failed]} {
        puts stderr "amam: $failed"
        exit 1
    }
    exit [expr {$failed > 0}]
}
