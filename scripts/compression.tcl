#!/usr/bin/env tclsh
# Gain, 1 dB compression, saturation, PAE and HBT voltage peaks from a stepped
# transient, read against the step schedule its deck wrote
# usage: tclsh scripts/compression.tcl SCHEDULE RAWFILE

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

namespace eval compression {
    # Schedule keys, each given once, and the step lines (step N dBm).
    # A compression deck may add the amplifier's rated maximum input
    # (rated, dBm available), which the 1 dB point is held against.
    variable scheduleKeys {freq cycles window steps start rsource rload}
    variable optionalKeys {rated}

    # How far a step's available input power, read from the EMF, may lie
    # from its scheduled level (dB)
    variable scheduleTolerance 0.05

    # Uniform grid used for the DFT. The raw ngspice time points are not
    # uniform, so the window is resampled with a local cubic first.
    variable samplesPerCycle 64

    # 1 dB of gain compression as a linear power ratio
    variable compressionLimit [expr {10.0 ** -0.1}]

    # A saturated power needs a top step compressed by at least this (dB)
    variable saturationDepth 3.0
}

proc compression::usage {} {
    return "usage: tclsh compression.tcl SCHEDULE RAWFILE"
}

proc compression::fail {message} {
    return -code error -errorcode {COMPRESSION} $message
}

proc compression::parseArguments {arguments} {
    if {[llength $arguments] != 2} {
        fail [usage]
    }
    return $arguments
}

# The step schedule the deck wrote: one "key value" line for each of
# scheduleKeys (carrier frequency in Hz, cycles a step, DFT window in cycles,
# number of steps, time of the first step in s, source and load resistance in
# ohm) and one "step N dBm" line for each step's available input power, in
# the order the steps run; optionalKeys may follow. Blank lines and #
# comments are passed over.
proc compression::readSchedule {path} {
    variable scheduleKeys
    variable optionalKeys
    if {![file isfile $path]} {
        fail "$path: no such schedule file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set schedule [dict create]
    set levels [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set where "$path line $number"
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "step"} {
            if {[llength $words] != 3} {
                fail "$where: a step line is \"step N dBm\", got \"$line\""
            }
            lassign $words -> index level
            if {![string is integer -strict $index] || $index < 1} {
                fail "$where: step number \"$index\" is not a positive whole number"
            }
            if {![string is double -strict $level]} {
                fail "$where: step $index needs a level in dBm, got \"$level\""
            }
            if {[dict exists $levels $index]} {
                fail "$where: step $index is scheduled twice"
            }
            dict set levels $index $level
            continue
        }
        if {[llength $words] != 2} {
            fail "$where: expected \"key value\", got \"$line\""
        }
        lassign $words key value
        if {$key ni $scheduleKeys && $key ni $optionalKeys} {
            fail "$where: unknown schedule key \"$key\" (known: $scheduleKeys $optionalKeys step)"
        }
        if {[dict exists $schedule $key]} {
            fail "$where: $key is given twice"
        }
        if {![string is double -strict $value]} {
            fail "$where: $key needs a number, got \"$value\""
        }
        dict set schedule $key $value
    }

    foreach key $scheduleKeys {
        if {![dict exists $schedule $key]} {
            fail "$path: the schedule gives no $key"
        }
    }
    foreach key {cycles window steps} {
        set value [dict get $schedule $key]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$path: $key needs a positive whole number, got \"$value\""
        }
    }
    foreach key {freq rsource rload} {
        if {[dict get $schedule $key] <= 0} {
            fail "$path: $key must be positive"
        }
    }
    if {[dict get $schedule start] < 0} {
        fail "$path: start must not be negative"
    }
    if {[dict get $schedule window] > [dict get $schedule cycles] - 2} {
        fail "$path: a window of [dict get $schedule window] cycles reaches into the\
            two ramp cycles of a [dict get $schedule cycles] cycle step"
    }
    set steps [dict get $schedule steps]
    if {$steps < 2} {
        fail "$path: steps must be at least 2 to find a compression point"
    }
    for {set index 1} {$index <= $steps} {incr index} {
        if {![dict exists $levels $index]} {
            fail "$path: the schedule has $steps steps and no level for step $index"
        }
    }
    if {[dict size $levels] != $steps} {
        fail "$path: the schedule has $steps steps and [dict size $levels] step lines"
    }
    dict set schedule levels [lmap index [lsort -integer [dict keys $levels]] {
        dict get $levels $index
    }]
    return $schedule
}

# Map a rawfile vector name to the name used here: the bench writes the EMF
# (vemf, across the source), the load voltage (vout), v(supply) and
# i(vsupply); v(supply) and supply are the same vector, and vsupply#branch is
# the older spelling of i(vsupply)
proc compression::canonicalName {name} {
    set name [string tolower $name]
    if {[regexp {^v\((.+)\)$} $name -> inner]} {
        return $inner
    }
    if {[regexp {^(.+)#branch$} $name -> inner]} {
        return "i($inner)"
    }
    return $name
}

proc compression::loadVectors {path} {
    set plot [rawfile::transient $path]
    set vectors [dict create]
    set stress {}
    dict for {name values} [dict get $plot columns] {
        set canonical [canonicalName $name]
        if {[dict exists $vectors $canonical]} {
            fail "$path: vector $canonical appears twice"
        }
        dict set vectors $canonical $values
        if {[string match vce_* $canonical] || [string match vcb_* $canonical]} {
            lappend stress $canonical
        }
    }
    foreach needed {time vemf vout supply i(vsupply)} {
        if {![dict exists $vectors $needed]} {
            fail "$path: vector $needed is missing from plot \"[dict get $plot plotname]\""
        }
    }
    if {[llength [dict get $vectors time]] < 4} {
        fail "$path: only [llength [dict get $vectors time]] time points"
    }
    return [list $vectors $stress]
}

# Drop repeated time points, which ngspice can write at breakpoints and which
# would break the interpolation, and refuse time running backwards
proc compression::increasingTime {vectors names} {
    set times [dict get $vectors time]
    set keep {}
    set previous -Inf
    set index 0
    foreach time $times {
        if {$time > $previous} {
            lappend keep $index
            set previous $time
        } elseif {$time < $previous} {
            fail "time runs backwards at point $index ($time s)"
        }
        incr index
    }
    if {[llength $keep] == [llength $times]} {
        return $vectors
    }
    foreach name [concat time $names] {
        set values [dict get $vectors $name]
        dict set vectors $name [lmap index $keep {lindex $values $index}]
    }
    return $vectors
}

# Resample whole cycles onto a uniform grid. Each sample comes from the cubic
# through the four raw points around it, which keeps the fundamental within
# a few 1e-4 dB at 40 raw points per cycle.
proc compression::resample {times columns start period cycles} {
    variable samplesPerCycle
    set count [llength $times]
    set total [expr {$cycles * $samplesPerCycle}]
    set results [lrepeat [llength $columns] {}]
    set interval [lsearch -sorted -real -bisect $times $start]

    for {set sample 0} {$sample < $total} {incr sample} {
        set time [expr {$start + $sample * $period / $samplesPerCycle}]
        while {$interval < $count - 2 && [lindex $times $interval+1] <= $time} {
            incr interval
        }
        set base [expr {min(max($interval - 1, 0), $count - 4)}]
        lassign [lrange $times $base $base+3] t0 t1 t2 t3
        set weights [list \
            [expr {($time-$t1)*($time-$t2)*($time-$t3) / (($t0-$t1)*($t0-$t2)*($t0-$t3))}] \
            [expr {($time-$t0)*($time-$t2)*($time-$t3) / (($t1-$t0)*($t1-$t2)*($t1-$t3))}] \
            [expr {($time-$t0)*($time-$t1)*($time-$t3) / (($t2-$t0)*($t2-$t1)*($t2-$t3))}] \
            [expr {($time-$t0)*($time-$t1)*($time-$t2) / (($t3-$t0)*($t3-$t1)*($t3-$t2))}]]

        set column 0
        foreach values $columns {
            set value 0.0
            foreach weight $weights point [lrange $values $base $base+3] {
                set value [expr {$value + $weight * $point}]
            }
            lset results $column end+1 $value
            incr column
        }
    }
    return $results
}

# Fundamental from a uniform grid of whole cycles, as the peak amplitude and
# the phase (rad) of its cosine against the grid's first sample
proc compression::phasor {samples} {
    variable samplesPerCycle
    set step [expr {2.0 * acos(-1) / $samplesPerCycle}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set angle [expr {$step * ($index % $samplesPerCycle)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary + $value * sin($angle)}]
        incr index
    }
    return [list [expr {2.0 * hypot($real, $imaginary) / [llength $samples]}] \
        [expr {-atan2($imaginary, $real)}]]
}

proc compression::fundamental {samples} {
    return [lindex [phasor $samples] 0]
}

# Phase difference wrapped into (-pi, pi]
proc compression::wrap {angle} {
    set turn [expr {2.0 * acos(-1)}]
    set angle [expr {fmod($angle, $turn)}]
    if {$angle > $turn / 2} {
        set angle [expr {$angle - $turn}]
    } elseif {$angle <= -$turn / 2} {
        set angle [expr {$angle + $turn}]
    }
    return $angle
}

proc compression::average {samples} {
    return [expr {[tcl::mathop::+ {*}$samples] / double([llength $samples])}]
}

proc compression::dbm {watts what} {
    if {$watts <= 0} {
        fail "$what is $watts W, cannot take its logarithm"
    }
    return [expr {10.0 * log10($watts / 1e-3)}]
}

# Per step power levels, in the order the steps run
proc compression::measureSteps {schedule vectors} {
    set frequency [dict get $schedule freq]
    set period [expr {1.0 / $frequency}]
    set cycles [dict get $schedule cycles]
    set window [dict get $schedule window]
    set start [dict get $schedule start]
    set steps [dict get $schedule steps]

    set times [dict get $vectors time]
    set scheduleEnd [expr {$start + $steps * $cycles * $period}]
    set tolerance [expr {1e-3 * $period}]
    if {[lindex $times 0] > $start + $tolerance} {
        fail "transient starts at [lindex $times 0] s, after the first step at $start s"
    }
    if {[lindex $times end] < $scheduleEnd - $tolerance} {
        fail "transient ends at [lindex $times end] s, shorter than the $steps step\
            schedule ending at $scheduleEnd s"
    }
    if {[lindex $times end] > $scheduleEnd + $tolerance} {
        fail "transient ends at [lindex $times end] s, longer than the $steps step\
            schedule ending at $scheduleEnd s"
    }

    # Supply power follows the ngspice convention, so a delivering source
    # has negative i(vsupply)
    set supply [lmap voltage [dict get $vectors supply] current [dict get $vectors i(vsupply)] {
        expr {-$voltage * $current}
    }]
    set columns [list [dict get $vectors vemf] [dict get $vectors vout] $supply]

    set results {}
    foreach level [dict get $schedule levels] {
        set step [expr {[llength $results] + 1}]
        set stepEnd [expr {$start + $step * $cycles * $period}]
        set windowStart [expr {$stepEnd - $window * $period}]
        lassign [resample $times $columns $windowStart $period $window] emf load power

        lassign [phasor $emf] emfAmplitude emfPhase
        lassign [phasor $load] outputAmplitude outputPhase
        lappend results [dict create \
            step $step \
            scheduled $level \
            start [expr {$stepEnd - $cycles * $period}] \
            end $stepEnd \
            pin [expr {$emfAmplitude ** 2 / (8.0 * [dict get $schedule rsource])}] \
            pout [expr {$outputAmplitude ** 2 / (2.0 * [dict get $schedule rload])}] \
            phase [wrap [expr {$outputPhase - $emfPhase}]] \
            pdc [average $power]]
    }
    return $results
}

# Refuse a schedule that does not describe the rawfile: every step's
# available input power, read from the EMF, must sit at its scheduled level
proc compression::checkLevels {steps} {
    variable scheduleTolerance
    foreach step $steps {
        set index [dict get $step step]
        set measured [dbm [dict get $step pin] "input power of step $index"]
        set scheduled [dict get $step scheduled]
        if {abs($measured - $scheduled) > $scheduleTolerance} {
            fail [format "the schedule does not describe this rawfile: step %d has\
                %.3f dBm of available input power, scheduled %.3f dBm (%+.3f dB,\
                more than %.2f dB off)" $index $measured $scheduled \
                [expr {$measured - $scheduled}] $scheduleTolerance]
        }
    }
}

# Input power at 1 dB compression, from the linear gain ratio interpolated
# against input power between the two steps around the limit
proc compression::inputCompressionPoint {steps smallSignalGain} {
    variable compressionLimit
    set previous {}
    foreach step $steps {
        set ratio [expr {[dict get $step pout] / [dict get $step pin] / $smallSignalGain}]
        if {$ratio < $compressionLimit} {
            if {$previous eq {}} {
                break
            }
            lassign $previous lowPower lowRatio
            set highPower [dict get $step pin]
            return [expr {$lowPower + ($compressionLimit - $lowRatio)
                * ($highPower - $lowPower) / ($ratio - $lowRatio)}]
        }
        set previous [list [dict get $step pin] $ratio]
    }
    fail "1 dB compression point not bracketed, the gain never drops 1 dB below\
        the lowest step over the [llength $steps] steps"
}

# Refuse fewer than three steps, or a step whose keys are not all finite
# numbers; what names the user of the steps in the message
proc compression::checkFields {steps keys what} {
    if {[llength $steps] < 3} {
        fail "[llength $steps] steps, $what needs three at least"
    }
    foreach step $steps {
        foreach key $keys {
            if {![dict exists $step $key]} {
                fail "a step has no $key"
            }
            set value [dict get $step $key]
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                fail "a step's $key is \"$value\""
            }
        }
    }
}

# Largest value of a vector between two times, end points included
proc compression::peak {times values start end} {
    set peak -Inf
    foreach time $times value $values {
        if {$time >= $start && $time <= $end && $value > $peak} {
            set peak $value
        }
    }
    if {$peak == -Inf} {
        fail "no time points between $start s and $end s"
    }
    return $peak
}

proc compression::comparePower {a b} {
    set difference [expr {[dict get $a pin] - [dict get $b pin]}]
    return [expr {$difference < 0 ? -1 : $difference > 0}]
}

proc compression::figure {name value} {
    return [format "%s = %#.8g" $name $value]
}

# Steps, sorted by input power, and figures (name value ...) of one run. The
# step log goes to channel first, because it helps most when no compression
# point is found.
proc compression::analyse {schedulePath rawfile {channel stdout}} {
    variable compressionLimit
    variable saturationDepth
    set schedule [readSchedule $schedulePath]
    lassign [loadVectors $rawfile] vectors stress
    set vectors [increasingTime $vectors [concat vemf vout supply i(vsupply) $stress]]
    set measured [measureSteps $schedule $vectors]
    set steps [lsort -command compression::comparePower $measured]

    # Step log
    set lines {}
    set bestEfficiency -Inf
    set saturatedPower -Inf
    foreach step $steps {
        set index [dict get $step step]
        set pin [dict get $step pin]
        set pout [dict get $step pout]
        set pdc [dict get $step pdc]
        if {$pdc <= 0} {
            fail "the supply delivers [expr {$pdc * 1e3}] mW in step $index, a supply\
                must deliver power (i(vsupply) is negative when it does)"
        }
        set efficiency [expr {100.0 * ($pout - $pin) / $pdc}]
        set bestEfficiency [expr {max($bestEfficiency, $efficiency)}]
        set saturatedPower [expr {max($saturatedPower, $pout)}]
        lappend lines [format "step %d pin_dbm %.4f scheduled_dbm %.4f pout_dbm %.4f gain_db %.4f pae_pct %.4f pdc_mw %.4f" \
            $index [dbm $pin "input power of step $index"] [dict get $step scheduled] \
            [dbm $pout "output power of step $index"] \
            [expr {10.0 * log10($pout / $pin)}] $efficiency [expr {$pdc * 1e3}]]
    }

    puts $channel [join $lines \n]
    flush $channel
    checkLevels $measured

    # Compression figures
    set lowest [lindex $steps 0]
    set smallSignalGain [expr {[dict get $lowest pout] / [dict get $lowest pin]}]
    set inputPoint [inputCompressionPoint $steps $smallSignalGain]
    set outputPoint [expr {$inputPoint * $smallSignalGain * $compressionLimit}]

    # The saturated power is the highest output of all steps, and only stands
    # when the top step is driven well past the 1 dB point
    set top [lindex $steps end]
    set topCompression [expr {10.0 * log10($smallSignalGain * [dict get $top pin]
        / [dict get $top pout])}]
    if {$topCompression < $saturationDepth} {
        fail [format "no saturated power: the top step (step %d, %.3f dBm available)\
            is compressed by %.3f dB, less than the %.1f dB a saturated power needs" \
            [dict get $top step] [dbm [dict get $top pin] "input power of the top step"] \
            $topCompression $saturationDepth]
    }

    set figures [list \
        gain_db [expr {10.0 * log10($smallSignalGain)}] \
        op1db_dbm [dbm $outputPoint "output power at 1 dB compression"] \
        ip1db_dbm [dbm $inputPoint "input power at 1 dB compression"] \
        psat_dbm [dbm $saturatedPower "saturated output power"] \
        top_compression_db $topCompression \
        pae_pct $bestEfficiency \
        pdc_mw [expr {[dict get $lowest pdc] * 1e3}]]

    # how far the rated maximum input lies above the input P1dB
    if {[dict exists $schedule rated]} {
        lappend figures rated_margin_db \
            [expr {[dict get $schedule rated] - [dbm $inputPoint "input power at 1 dB compression"]}]
    }

    # Voltage peaks over the whole top step
    set worst [dict create]
    foreach name $stress {
        set value [peak [dict get $vectors time] [dict get $vectors $name] \
            [dict get $top start] [dict get $top end]]
        lappend figures ${name}_peak_v $value
        set group [string range $name 0 2]
        if {![dict exists $worst $group] || $value > [dict get $worst $group]} {
            dict set worst $group $value
        }
    }
    foreach group {vce vcb} {
        if {[dict exists $worst $group]} {
            lappend figures ${group}_peak_v [dict get $worst $group]
        }
    }

    return [dict create steps $steps figures $figures]
}

# Figures are all worked out before any is printed, so a run that fails part
# way never leaves figures behind
proc compression::main {arguments} {
    set options [parseArguments $arguments]
    set result [analyse {*}$options]
    set lines {}
    foreach {name value} [dict get $result figures] {
        lappend lines [figure $name $value]
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compression::main $argv} message]} {
        puts stderr "compression: $message"
        exit 1
    }
}
