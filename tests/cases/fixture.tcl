# Shared helpers for the tests, sourced by every tests/*.test file

namespace eval fixture {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cases [file join $root tests cases]
    variable scratch {}
    variable counter 0

    variable frequency 60e9
    variable period [expr {1.0 / 60e9}]
    variable limit [expr {10.0 ** -0.1}]
}

# Scratch folder under TMPDIR, removed by fixture::cleanup
proc fixture::scratch {} {
    variable scratch
    if {$scratch ne {}} {
        return $scratch
    }
    set base /tmp
    if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
        set base $::env(TMPDIR)
    }
    for {set attempt 0} {$attempt < 100} {incr attempt} {
        set candidate [file join $base shurra-tests-[pid]-[expr {int(rand() * 1e9)}]]
        if {![file exists $candidate]} {
            file mkdir $candidate
            set scratch $candidate
            return $scratch
        }
    }
    error "could not make a scratch folder under $base"
}

proc fixture::cleanup {} {
    variable scratch
    if {$scratch ne {}} {
        file delete -force $scratch
        set scratch {}
    }
}

proc fixture::path {name} {
    return [file join [scratch] $name]
}

# Fill in a deck from tests/cases, run it with ngspice in the scratch folder
# and return the ngspice output
proc fixture::runDeck {name substitutions} {
    variable cases
    variable counter
    set channel [open [file join $cases $name]]
    set text [read $channel]
    close $channel

    set deck [path "deck[incr counter]-$name"]
    set channel [open $deck w]
    puts -nonewline $channel [string map $substitutions $text]
    close $channel

    set here [pwd]
    cd [scratch]
    try {
        set output [exec ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    return $output
}

# PWL pairs for an envelope that holds one level per step and ramps from the
# previous level over the first two cycles. The ends are pinned because
# ngspice extends a B source pwl with the slope of its outer segments.
proc fixture::envelope {levels cycles {start 0} {initial 0}} {
    variable period
    set pairs [list 0 $initial]
    set previous $initial
    set stepStart $start
    foreach level $levels {
        if {$stepStart > 0} {
            lappend pairs $stepStart $previous
        }
        lappend pairs [expr {$stepStart + 2 * $period}] $level
        set previous $level
        set stepStart [expr {$stepStart + $cycles * $period}]
    }
    lappend pairs [expr {$stepStart + 1000 * $period}] $previous
    return [join $pairs ", "]
}

# Make a stepped transient rawfile and the schedule that describes it (same
# name, .schedule) and return the rawfile's path. Settings:
#   emf      EMF amplitude per step (V)
#   out      output amplitude per step (V)
#   supply   supply current per step (A), drawn from the supply
#   vcc      supply voltage (V)
#   cycles   carrier cycles per step
#   start    time of the first step (s)
#   stop     transient length in steps (defaults to the number of steps)
#   lets     extra control lines, for example vce_ vectors
#   vectors  vectors to write
#   filetype binary or ascii
#   schedule schedule entries that differ from the transient (see schedule)
proc fixture::transient {name settings} {
    variable frequency
    variable period
    set settings [dict merge {
        supply {} vcc 2.5 cycles 40 start 0 lets {} filetype binary
        vectors {vemf vout v(supply) i(vsupply)} schedule {}
    } $settings]
    dict with settings {}
    if {$supply eq {}} {
        set supply [lrepeat [llength $emf] 0.04]
    }
    if {![info exists stop]} {
        set stop [llength $emf]
    }

    set raw [path $name.raw]
    set output [runDeck compression.sp [list \
        @FREQ@ $frequency \
        @EMF@ [envelope $emf $cycles $start] \
        @OUT@ [envelope $out $cycles $start] \
        @SUPPLY@ [envelope $supply $cycles $start [lindex $supply 0]] \
        @VCC@ $vcc \
        @TMAX@ [expr {$period / 40}] \
        @TSTOP@ [expr {$start + $stop * $cycles * $period}] \
        @FILETYPE@ $filetype \
        @LETS@ [join $lets \n] \
        @RAW@ $raw \
        @VECTORS@ [join $vectors]]]
    if {![file isfile $raw]} {
        error "ngspice wrote no $raw:\n$output"
    }
    schedule [path $name.schedule] [dict merge [list \
        cycles $cycles start $start \
        levels [lmap amplitude $emf {available $amplitude}]] $schedule]
    return $raw
}

# Available power (dBm) of an EMF amplitude (V peak) behind 50 ohm
proc fixture::available {amplitude} {
    return [expr {10.0 * log10($amplitude ** 2 / (8.0 * 50) / 1e-3)}]
}

# Write a step schedule as benches/place.inc does. Entries: freq, cycles,
# window, steps (defaults to the number of levels), start, rsource, rload,
# levels (dBm, one per step in the order they run) and extra (lines added
# as they are)
proc fixture::schedule {path entries} {
    variable frequency
    set entries [dict merge [list \
        freq $frequency cycles 40 window 20 start 0 rsource 50 rload 50 \
        levels {} extra {}] $entries]
    if {![dict exists $entries steps]} {
        dict set entries steps [llength [dict get $entries levels]]
    }
    set lines {}
    foreach key {freq cycles window steps start rsource rload} {
        lappend lines "$key [dict get $entries $key]"
    }
    set index 0
    foreach level [dict get $entries levels] {
        lappend lines [format "step %d %.4f" [incr index] $level]
    }
    lappend lines {*}[dict get $entries extra]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# EMF and output amplitudes for steps of available input power (mW), gain
# ratio to the small-signal gain and small-signal gain (linear)
proc fixture::drive {inputPowers ratios gain} {
    set emf {}
    set out {}
    foreach power $inputPowers ratio $ratios {
        set watts [expr {$power * 1e-3}]
        lappend emf [expr {sqrt(8.0 * 50 * $watts)}]
        lappend out [expr {sqrt(2.0 * 50 * $watts * $gain * $ratio)}]
    }
    return [list $emf $out]
}

# Run compression.tcl as its own process on a rawfile and, unless another is
# given, the schedule fixture::transient wrote next to it
proc fixture::measure {raw {schedule {}}} {
    if {$schedule eq {}} {
        set schedule [file rootname $raw].schedule
    }
    return [run $schedule $raw]
}

# Run compression.tcl with these arguments and return a dict with its exit
# status and its stdout and stderr together
proc fixture::run {args} {
    variable root
    set script [file join $root scripts compression.tcl]
    set command [list [info nameofexecutable] $script {*}$args]
    set code [catch {exec {*}$command 2>@1} output options]
    set status 0
    if {$code} {
        regsub {\n?child process exited abnormally$} $output {} output
        set errorCode [dict get $options -errorcode]
        if {[lindex $errorCode 0] eq "CHILDSTATUS"} {
            set status [lindex $errorCode 2]
        } else {
            set status -1
        }
    }
    return [dict create status $status output $output]
}

# Figures (name = number) of a successful run. Any other line but the step
# log is an error.
proc fixture::figures {result} {
    if {[dict get $result status] != 0} {
        error "compression.tcl failed with status [dict get $result status]:\n[dict get $result output]"
    }
    set figures [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set figures $name $value
        } elseif {![regexp {^step \d+ } $line]} {
            error "unexpected output line \"$line\""
        }
    }
    return $figures
}

proc fixture::figure {result name} {
    set figures [figures $result]
    if {![dict exists $figures $name]} {
        error "no figure $name in:\n[dict get $result output]"
    }
    return [dict get $figures $name]
}

# Step log as a dict keyed by step number, each a dict of its fields
proc fixture::steps {result} {
    figures $result
    set steps [dict create]
    foreach line [split [dict get $result output] \n] {
        if {[regexp {^step (\d+) (.*)$} $line -> index fields]} {
            dict set steps $index $fields
        }
    }
    return $steps
}

# Close to within a tolerance, reported with both values when not
proc fixture::near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

proc fixture::dbm {milliwatts} {
    return [expr {10.0 * log10($milliwatts)}]
}

proc fixture::readBytes {path} {
    set channel [open $path rb]
    set contents [read $channel]
    close $channel
    return $contents
}

proc fixture::writeBytes {path contents} {
    set channel [open $path wb]
    puts -nonewline $channel $contents
    close $channel
    return $path
}

# Exit status and whether the message contains a pattern
proc fixture::refused {result pattern} {
    list [dict get $result status] [string match -nocase $pattern [dict get $result output]]
}

# A run log as the stress deck prints it, in a run folder named as signoff
# names them: every HBT's peaks as meas lines, then the currents and the worst
# figures. Entries of changes replace a figure's value, and those of drop
# leave its lines out. Needs scripts/stress.tcl sourced.
proc fixture::stressLog {folder {changes {}} {drop {}} {stages 3}} {
    set lines [list "Circuit: * run at tt, 2.5 v, 27 c" ""]
    set index 0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        foreach device {q1a q1h q2 qr qma qmb} {
            set hbt s${stage}_$device
            incr index
            dict set values vce_${hbt}_v [expr {1.0 + $index / 100.0}]
            dict set values vcb_${hbt}_v [expr {0.5 + $index / 100.0}]
            dict set values ic_${hbt}_ma [expr {$index / 10.0}]
        }
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        dict set values ic_coil_s$stage [expr {10.0 * $stage}]
    }
    dict set values pdc_mw 203.27
    dict set values hold_ns 30
    dict set values vcb_peak_v 0.65
    set values [dict merge $values $changes]

    foreach {figure value} $values {
        if {$figure in $drop} {
            continue
        }
        if {[string match vc* $figure] && $figure ne "vcb_peak_v"} {
            lappend lines [format "%-20s=  %s at=  2.5e-10" $figure $value]
        } elseif {$figure eq "pdc_mw"} {
            lappend lines "pdc_mw              =  $value from=  2.923e-08 to=  3.023e-08"
            lappend lines "pdc_mw = $value"
        } else {
            lappend lines "$figure = $value"
        }
    }
    lappend lines "Note: Simulation executed from .control section"
    file mkdir [fixture::path $folder]
    set path [fixture::path [file join $folder run.log]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
