#!/usr/bin/env tclsh
# Gain, 1 dB compression, saturation, PAE and HBT voltage peaks from a stepped transient

source [file join [file dirname [file normalize [info script]]] rawfile.tcl]

namespace eval compression {
    variable defaults {
        -freq 60e9 -cycles 40 -steps 8 -window 20 -start 0 -source 50 -load 50
    }

    # Uniform grid used for the DFT. The raw ngspice time points are not
    # uniform, so the window is resampled with a local cubic first.
    variable samplesPerCycle 64

    # 1 dB of gain compression as a linear power ratio
    variable compressionLimit [expr {10.0 ** -0.1}]
}

proc compression::usage {} {
    return "usage: tclsh compression.tcl ?-freq Hz? ?-cycles N? ?-steps N?\
        ?-window N? ?-start s? ?-source ohm? ?-load ohm? RAWFILE"
}

proc compression::fail {message} {
    return -code error -errorcode {COMPRESSION} $message
}

# Options
proc compression::parseArguments {arguments} {
    variable defaults
    if {[llength $arguments] % 2 != 1} {
        fail [usage]
    }
    set options [dict create {*}$defaults]
    foreach {name value} [lrange $arguments 0 end-1] {
        if {![dict exists $defaults $name]} {
            fail "unknown option $name\n[usage]"
        }
        if {![string is double -strict $value]} {
            fail "$name needs a number, got \"$value\""
        }
        dict set options $name $value
    }

    foreach name {-cycles -steps -window} {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 1} {
            fail "$name needs a positive whole number, got \"$value\""
        }
    }
    foreach name {-freq -source -load} {
        if {[dict get $options $name] <= 0} {
            fail "$name must be positive"
        }
    }
    if {[dict get $options -window] > [dict get $options -cycles] - 2} {
        fail "-window [dict get $options -window] reaches into the two ramp cycles\
            of a [dict get $options -cycles] cycle step"
    }
    if {[dict get $options -steps] < 2} {
        fail "-steps must be at least 2 to find a compression point"
    }

    dict set options rawfile [lindex $arguments end]
    return $options
}

# Map a rawfile vector name to the name used here (v(emf) and emf are the
# same vector, and vcc#branch is the older spelling of i(vcc))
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
    foreach needed {time emf rfout vcc i(vcc)} {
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

# Peak amplitude of the fundamental from a uniform grid of whole cycles
proc compression::fundamental {samples} {
    variable samplesPerCycle
    set step [expr {2.0 * acos(-1) / $samplesPerCycle}]
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach value $samples {
        set angle [expr {$step * ($index % $samplesPerCycle)}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / [llength $samples]}]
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

# Per step power levels
proc compression::measureSteps {options vectors} {
    set frequency [dict get $options -freq]
    set period [expr {1.0 / $frequency}]
    set cycles [dict get $options -cycles]
    set window [dict get $options -window]
    set start [dict get $options -start]
    set steps [dict get $options -steps]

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

    # Supply power follows the ngspice convention, so a delivering source
    # has negative i(vcc)
    set supply [lmap voltage [dict get $vectors vcc] current [dict get $vectors i(vcc)] {
        expr {-$voltage * $current}
    }]
    set columns [list [dict get $vectors emf] [dict get $vectors rfout] $supply]

    set results {}
    for {set step 1} {$step <= $steps} {incr step} {
        set stepEnd [expr {$start + $step * $cycles * $period}]
        set windowStart [expr {$stepEnd - $window * $period}]
        lassign [resample $times $columns $windowStart $period $window] emf rfout power

        set emfAmplitude [fundamental $emf]
        set outputAmplitude [fundamental $rfout]
        lappend results [dict create \
            step $step \
            start [expr {$stepEnd - $cycles * $period}] \
            end $stepEnd \
            pin [expr {$emfAmplitude ** 2 / (8.0 * [dict get $options -source])}] \
            pout [expr {$outputAmplitude ** 2 / (2.0 * [dict get $options -load])}] \
            pdc [average $power]]
    }
    return $results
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

# The step log is printed first, because it helps most when no compression
# point is found. Figures are all worked out before any is printed, so a run
# that fails part way never leaves figures behind.
proc compression::main {arguments} {
    variable compressionLimit
    set options [parseArguments $arguments]
    lassign [loadVectors [dict get $options rawfile]] vectors stress
    set vectors [increasingTime $vectors [concat emf rfout vcc i(vcc) $stress]]
    set steps [lsort -command compression::comparePower [measureSteps $options $vectors]]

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
            fail "vcc delivers [expr {$pdc * 1e3}] mW in step $index, a supply must\
                deliver power (i(vcc) is negative when it does)"
        }
        set efficiency [expr {100.0 * ($pout - $pin) / $pdc}]
        set bestEfficiency [expr {max($bestEfficiency, $efficiency)}]
        set saturatedPower [expr {max($saturatedPower, $pout)}]
        lappend lines [format "step %d pin_dbm %.4f pout_dbm %.4f gain_db %.4f pae_pct %.4f pdc_mw %.4f" \
            $index [dbm $pin "input power of step $index"] \
            [dbm $pout "output power of step $index"] \
            [expr {10.0 * log10($pout / $pin)}] $efficiency [expr {$pdc * 1e3}]]
    }

    puts [join $lines \n]
    flush stdout

    # Compression figures
    set lines {}
    set lowest [lindex $steps 0]
    set smallSignalGain [expr {[dict get $lowest pout] / [dict get $lowest pin]}]
    set inputPoint [inputCompressionPoint $steps $smallSignalGain]
    set outputPoint [expr {$inputPoint * $smallSignalGain * $compressionLimit}]
    lappend lines \
        [figure gain_db [expr {10.0 * log10($smallSignalGain)}]] \
        [figure op1db_dbm [dbm $outputPoint "output power at 1 dB compression"]] \
        [figure ip1db_dbm [dbm $inputPoint "input power at 1 dB compression"]] \
        [figure psat_dbm [dbm $saturatedPower "saturated output power"]] \
        [figure pae_pct $bestEfficiency] \
        [figure pdc_mw [expr {[dict get $lowest pdc] * 1e3}]]

    # Voltage peaks over the whole top step
    set top [lindex $steps end]
    set worst [dict create]
    foreach name $stress {
        set value [peak [dict get $vectors time] [dict get $vectors $name] \
            [dict get $top start] [dict get $top end]]
        lappend lines [figure ${name}_peak_v $value]
        set group [string range $name 0 2]
        if {![dict exists $worst $group] || $value > [dict get $worst $group]} {
            dict set worst $group $value
        }
    }
    foreach group {vce vcb} {
        if {[dict exists $worst $group]} {
            lappend lines [figure ${group}_peak_v [dict get $worst $group]]
        }
    }

    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {compression::main $argv} message]} {
        puts stderr "compression: $message"
        exit 1
    }
}
