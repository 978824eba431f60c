# Two-tone measurement of scripts/twotone.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts twotone.tcl]

proc watts {dbm} {
    return [expr {1e-3 * 10.0 ** ($dbm / 10.0)}]
}

# Peak volts on 50 ohm for a power in dBm
proc peak {dbm} {
    return [expr {sqrt(2.0 * 50 * [watts $dbm])}]
}

# Known sweep
# Each tone comes out 20 dB above its available input. The products start
# lowDbc and highDbc below the tones at the first step and rise 3 dB per dB
# of input, so the intercept is the same at every step: a tone of
# (level - 3.01 + 20) dBm plus half of (-2 level) dB, which is 16.99 dBm.
set levels {-20.0 -18.0 -16.0}
set half [expr {10.0 * log10(2.0)}]
set intercept [expr {20.0 - $half}]

proc toneOut {level} {
    return [expr {$level - $::half + 20.0}]
}

proc productOut {level dbc} {
    return [expr {[toneOut $level] + $dbc + 2.0 * ($level - [lindex $::levels 0])}]
}

proc knownSteps {lowDbc highDbc {levels {}}} {
    if {$levels eq {}} {
        set levels $::levels
    }
    set steps {}
    set index 0
    foreach level $levels {
        lappend steps [dict create step [incr index] scheduled $level pin [watts $level] \
            tone_low [watts [toneOut $level]] tone_high [watts [toneOut $level]] \
            im3_low [watts [productOut $level $lowDbc]] \
            im3_high [watts [productOut $level $highDbc]]]
    }
    return $steps
}

proc schedule {levels} {
    return [dict create low 59.95e9 high 60.05e9 window 20e-9 settle 1e-9 \
        rsource 50.0 rload 50.0 start 0.0 levels $levels]
}

# The same sweep written by tests/cases/twotone.sp, made once on first use
proc caseRaw {name lowDbc highDbc {vectors {vemf vout}}} {
    set raw [fixture::path $name.raw]
    if {[file exists $raw]} {
        return $raw
    }
    set cycles [expr {round(21e-9 / $fixture::period)}]
    set emf [lmap level $::levels {expr {sqrt(4.0 * 50 * [watts $level])}}]
    set tone [lmap level $::levels {peak [toneOut $level]}]
    set lowProduct [lmap level $::levels {peak [productOut $level $lowDbc]}]
    set highProduct [lmap level $::levels {peak [productOut $level $highDbc]}]
    set output [fixture::runDeck twotone.sp [list \
        @LOW@ 59.95e9 @HIGH@ 60.05e9 \
        @EMF@ [fixture::envelope $emf $cycles] \
        @TONE@ [fixture::envelope $tone $cycles] \
        @LOWPRODUCT@ [fixture::envelope $lowProduct $cycles] \
        @HIGHPRODUCT@ [fixture::envelope $highProduct $cycles] \
        @TMAX@ [expr {1.0 / (64 * 60.05e9)}] \
        @TSTOP@ [expr {[llength $::levels] * 21e-9}] \
        @RAW@ $raw \
        @VECTORS@ [join $vectors]]]
    if {![file isfile $raw]} {
        error "ngspice wrote no $raw:\n$output"
    }
    return $raw
}

proc caseRows {name lowDbc highDbc} {
    global caseRows
    if {![info exists caseRows($name)]} {
        set caseRows($name) [twotone::rows [twotone::measure [schedule $::levels] \
            [caseRaw $name $lowDbc $highDbc]]]
    }
    return $caseRows($name)
}

test case-powers {tones and products of the case deck are read at their own frequencies} -body {
    lassign [lindex [caseRows lowWorse -40.0 -46.0] 0] pin toneLow toneHigh productLow productHigh
    list [fixture::near $pin -20.0 0.01] [fixture::near $toneLow [toneOut -20.0] 0.01] \
        [fixture::near $toneHigh [toneOut -20.0] 0.01] \
        [fixture::near $productLow [productOut -20.0 -40.0] 0.01] \
        [fixture::near $productHigh [productOut -20.0 -46.0] 0.01]
} -result {ok ok ok ok ok}

test case-intercept {the larger product gives IM3, a slope of 3 and the known intercept at every step} -body {
    lmap row [caseRows lowWorse -40.0 -46.0] {
        lassign $row pin - - - - dbc slope oip3
        list [fixture::near $dbc [expr {-40.0 + 2.0 * ($pin + 20.0)}] 0.02] \
            [fixture::near $slope 3.0 0.01] [fixture::near $oip3 $intercept 0.02]
    }
} -result {{ok ok ok} {ok ok ok} {ok ok ok}}

test case-sides {the upper product the larger gives the same IM3 and intercept} -body {
    set lower [caseRows lowWorse -40.0 -46.0]
    set upper [caseRows highWorse -46.0 -40.0]
    lmap a $lower b $upper {
        list [fixture::near [lindex $b 5] [lindex $a 5] 0.02] [fixture::near [lindex $b 6] [lindex $a 6] 0.01] \
            [fixture::near [lindex $b 7] [lindex $a 7] 0.02]
    }
} -result {{ok ok ok} {ok ok ok} {ok ok ok}}

test case-off-level {a schedule 1 dB above what the rawfile holds is refused, by step} -body {
    twotone::measure [schedule {-20.0 -17.0 -16.0}] [caseRaw lowWorse -40.0 -46.0]
} -returnCodes error -match glob -result {*does not describe this rawfile: step 2 *}

test case-length {a schedule of four steps on a rawfile of three is refused} -body {
    twotone::measure [schedule {-20.0 -18.0 -16.0 -14.0}] [caseRaw lowWorse -40.0 -46.0]
} -returnCodes error -match glob -result {*transient ends*}

test case-missing {a rawfile without vout, or none at all, is refused} -body {
    set codes {}
    lappend codes [catch {twotone::measure [schedule $levels] [caseRaw noOutput -40.0 -46.0 vemf]} message]
    lappend codes [catch {twotone::measure [schedule $levels] [fixture::path absent.raw]}]
    list $codes [string match *vout*missing* $message]
} -result {{1 1} 1}

# Single frequencies
test tone-known {amplitude and phase of each tone and product on a 20 ns grid} -body {
    set interval [expr {1.0 / 960e9}]
    set frequencies {59.85e9 59.95e9 60.05e9 60.15e9}
    set amplitudes {0.003 0.3 0.2 0.0015}
    set phases {0.5 -1.0 2.0 -2.5}
    set samples {}
    for {set index 0} {$index < 19200} {incr index} {
        set value 0.0
        foreach frequency $frequencies amplitude $amplitudes phase $phases {
            set value [expr {$value + $amplitude * cos(2 * acos(-1) * $frequency * $index * $interval + $phase)}]
        }
        lappend samples $value
    }
    lmap frequency $frequencies amplitude $amplitudes phase $phases {
        lassign [twotone::tone $samples $interval $frequency] measured angle
        list [fixture::near $measured $amplitude [expr {1e-9 * $amplitude}]] [fixture::near $angle $phase 1e-6]
    }
} -result {{ok ok} {ok ok} {ok ok} {ok ok}}

# Rows and intercept
test rows-known {rows of a known sweep, in run order and reversed} -body {
    set forward [twotone::rows [knownSteps -40.0 -46.0]]
    set reverse [twotone::rows [lreverse [knownSteps -40.0 -46.0]]]
    list [expr {$forward eq $reverse}] [lmap value [lindex $forward 1] {format %.3f $value}]
} -result {1 {-18.000 -1.010 -1.010 -37.010 -43.010 -36.000 3.000 16.990}}

test rows-sides {either product the larger gives the same IM3, slope and intercept} -body {
    set lower [twotone::rows [knownSteps -40.0 -46.0]]
    set upper [twotone::rows [knownSteps -46.0 -40.0]]
    lmap a $lower b $upper {
        expr {[lrange $a 5 end] eq [lrange $b 5 end]}
    }
} -result {1 1 1}

# Tones 1 dB apart. The worse product, 36 dB below its tone at the first step
# and rising 3 dB per dB, sits on the weaker tone's side; the other starts
# 50 dB below and rises 5 dB per dB, and stays the smaller. The intercept is
# 1 dB (the weaker tone) and 2 dB (half of 36 less 40) under the 16.99 dBm
# of the equal sweep.
proc unequalSteps {worse} {
    set steps {}
    set index 0
    foreach level $::levels {
        set strong [toneOut $level]
        set weak [expr {$strong - 1.0}]
        set rise [expr {$level + 20.0}]
        set worseProduct [watts [expr {$weak - 36.0 + 2.0 * $rise}]]
        set otherProduct [watts [expr {$strong - 50.0 + 4.0 * $rise}]]
        if {$worse eq "upper"} {
            lappend steps [dict create step [incr index] pin [watts $level] \
                tone_low [watts $strong] tone_high [watts $weak] \
                im3_low $otherProduct im3_high $worseProduct]
        } else {
            lappend steps [dict create step [incr index] pin [watts $level] \
                tone_low [watts $weak] tone_high [watts $strong] \
                im3_low $worseProduct im3_high $otherProduct]
        }
    }
    return $steps
}

test rows-unequal {IM3, slope and intercept follow the worse product's side, either side} -body {
    lmap worse {upper lower} {
        lmap row [twotone::rows [unequalSteps $worse]] {
            format "%.3f %.3f %.3f" {*}[lrange $row 5 7]
        }
    }
} -result [lrepeat 2 {{-36.000 3.000 13.990} {-32.000 3.000 13.990} {-28.000 3.000 13.990}}]

test rows-slope {a product rising 4.48 dB per dB reads that slope and an intercept that falls with level} -body {
    set steps [lmap step [knownSteps -40.0 -46.0] {
        set level [dict get $step scheduled]
        set product [watts [expr {[productOut -20.0 -40.0] + 4.48 * ($level + 20.0)}]]
        dict replace $step im3_low $product im3_high $product
    }]
    set rows [twotone::rows $steps]
    list [lmap row $rows {format %.2f [lindex $row 6]}] \
        [format %.2f [expr {[lindex $rows end 7] - [lindex $rows 0 7]}]]
} -result {{4.48 4.48 4.48} -2.96}

test intercept-nearest {the figures come from the row nearest the level asked for} -body {
    set figures [twotone::intercept [twotone::rows [knownSteps -40.0 -46.0]] -17.2]
    lmap name {pin_dbm tone_dbm im3_dbc slope oip3_dbm} {format %.3f [dict get $figures $name]}
} -result {-18.000 -1.010 -36.000 3.000 16.990}

test rows-garbled {a step without a product, a garbled or repeated one, or too few are refused} -body {
    set steps [knownSteps -40.0 -46.0]
    set codes {}
    lappend codes [catch {twotone::rows [lreplace $steps 1 1 [dict remove [lindex $steps 1] im3_high]]}]
    lappend codes [catch {twotone::rows [lreplace $steps 1 1 [dict replace [lindex $steps 1] tone_low 1e-3x]]}]
    lappend codes [catch {twotone::rows [lreplace $steps 1 1 [dict replace [lindex $steps 1] im3_low 0]]}]
    lappend codes [catch {twotone::rows [lreplace $steps 2 2 [lindex $steps 1]]}]
    lappend codes [catch {twotone::rows [lrange $steps 0 1]}]
    set codes
} -result {1 1 1 1 1}

# Schedule
test schedule-whole {a window of 15 ns, 899.25 cycles of the low tone, is refused} -body {
    twotone::checkSchedule [dict replace [schedule $levels] window 15e-9]
} -returnCodes error -match glob -result {*not a whole number*}

test schedule-garbled {a schedule missing a key, with crossed tones or a garbled level is refused} -body {
    set codes {}
    lappend codes [catch {twotone::checkSchedule [dict remove [schedule $levels] rload]}]
    lappend codes [catch {twotone::checkSchedule [dict replace [schedule $levels] low 60.05e9 high 59.95e9]}]
    lappend codes [catch {twotone::checkSchedule [schedule {-20.0 -18.x -16.0}]}]
    lappend codes [catch {twotone::checkSchedule [schedule {-20.0 -18.0}]}]
    lappend codes [catch {twotone::checkSchedule [schedule $levels]}]
    set codes
} -result {1 1 1 1 0}

test levels-span {2 dB steps through the rounded P1dB, from 30 dB under it to 2 dB above} -body {
    set levels [twotone::levels -17.33]
    set spacings [lsort -unique [lmap low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        expr {$high - $low}
    }]]
    list [llength $levels] [lindex $levels 0] [lindex $levels end] $spacings
} -result {18 -49.0 -15.0 2.0}

# Variant
test variant-choice {-variant hp reads model/corners_hp.spice and writes build/twotone_hp, base the plain names} -body {
    set saved [list $amam::corners $twotone::output $amam::command]
    set left [amam::chooseVariant twotone {-variant hp fast_hot}]
    set hp [list $left [file tail $amam::corners] [file tail $twotone::output] $amam::command]
    set left [amam::chooseVariant twotone {}]
    set base [list $left [file tail $amam::corners] [file tail $twotone::output] $amam::command]
    lassign $saved amam::corners twotone::output amam::command
    list $hp $base
} -result {{fast_hot corners_hp.spice twotone_hp {tclsh scripts/twotone.tcl -variant hp}} {{} corners.spice twotone {make twotone}}}

test variant-garbled {-variant without a name, or an unknown option, is refused before anything runs} -body {
    set codes {}
    foreach arguments {{-variant} {-variant Hp} {-library model/corners_hp.spice}} {
        lappend codes [catch {exec [info nameofexecutable] [file join $fixture::root scripts twotone.tcl] {*}$arguments 2>@1}]
    }
    set codes
} -result {1 1 1}

# The compiled model at tt, well below compression: the tones follow the
# closed form and the products rise 3 dB per dB, plus a few hundredths from
# the fifth-order term 26 dB under P1dB
test model-tt {the model at tt gives the closed-form gain and a third-order slope} -body {
    set parameters [dict get [amam::readCorners $amam::corners] tt]
    set folder [fixture::path modelTt]
    amam::prepare $folder
    set schedule [schedule {-45.0 -43.0 -41.0}]
    twotone::writeDeck $folder tt $schedule
    deck::run $folder twotone.sp
    set rows [twotone::rows [twotone::measure $schedule [file join $folder twotone.raw]]]
    set expected [lindex [model::response $parameters [watts [expr {-43.0 - $half}]] 50.0 50.0] 0]
    list [fixture::near [lindex $rows 1 1] [expr {10.0 * log10($expected / 1e-3)}] 0.01] \
        [fixture::near [lindex $rows 1 6] 3.0 0.06]
} -result {ok ok}

fixture::cleanup
cleanupTests
