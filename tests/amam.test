# AM-AM and AM-PM measurement of scripts/amam.tcl

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts amam.tcl]

# Known curve
# 1 dB steps from -40 to -5 dBm with 20 dB of gain. The gain ratio falls
# linearly in watts, 1 - (1 - limit) pin / 0.1 mW, so measured from the
# lowest step the 1 dB point lies at 0.1 mW plus limit times the lowest
# input. The phase turns by -0.5 rad per mW from 0.3 rad. The supply
# delivers 100 mW and 2 mW more for each mW of input.
set crossing 1e-4
set slope [expr {(1.0 - $fixture::limit) / $crossing}]
set turn -500.0

proc ratio {pin} {
    return [expr {1.0 - $::slope * $pin}]
}

proc supply {pin} {
    return [expr {0.1 + 2.0 * $pin}]
}

proc knownSteps {{levels {}}} {
    if {$levels eq {}} {
        for {set level -40} {$level <= -5} {incr level} {
            lappend levels [expr {double($level)}]
        }
    }
    set steps {}
    set index 0
    foreach level $levels {
        set pin [expr {1e-3 * 10.0 ** ($level / 10.0)}]
        lappend steps [dict create step [incr index] scheduled $level pin $pin \
            pout [expr {100.0 * $pin * [ratio $pin]}] phase [expr {0.3 + $::turn * $pin}] \
            pdc [supply $pin]]
    }
    return $steps
}

proc expected {} {
    set lowest [expr {1e-3 * 10.0 ** -4}]
    set rated [expr {1e-3 * 10.0 ** -0.5}]
    set input [expr {$::crossing + $fixture::limit * $lowest}]
    set gain [expr {100.0 * [ratio $lowest]}]
    set degrees [expr {180.0 / acos(-1)}]
    set best 0.0
    for {set level -40} {$level <= -5} {incr level} {
        set pin [expr {1e-3 * 10.0 ** ($level / 10.0)}]
        set best [expr {max($best, 100.0 * (100.0 * $pin * [ratio $pin] - $pin) / [supply $pin])}]
    }
    return [dict create \
        gain_db [expr {10.0 * log10($gain)}] \
        ip1db_dbm [expr {10.0 * log10($input / 1e-3)}] \
        op1db_dbm [expr {10.0 * log10($input * $gain * $fixture::limit / 1e-3)}] \
        pout_rated_dbm [expr {10.0 * log10(100.0 * $rated * [ratio $rated] / 1e-3)}] \
        compression_rated_db [expr {10.0 * log10([ratio $lowest] / [ratio $rated])}] \
        ampm_p1db_deg [expr {$::turn * ($input - $lowest) * $degrees}] \
        ampm_rated_deg [expr {$::turn * ($rated - $lowest) * $degrees}] \
        gain_rise_db 0.0 \
        pdc_small_mw [expr {1e3 * [supply $lowest]}] \
        pdc_rated_mw [expr {1e3 * [supply $rated]}] \
        pae_rated_pct [expr {100.0 * (100.0 * $rated * [ratio $rated] - $rated) / [supply $rated]}] \
        pae_peak_pct $best]
}

proc compare {figures tolerances} {
    set results {}
    foreach {name tolerance} $tolerances {
        lappend results [fixture::near [dict get $figures $name] [dict get [expected] $name] $tolerance]
    }
    return $results
}

set tolerances {gain_db 1e-6 ip1db_dbm 0.01 op1db_dbm 0.01 pout_rated_dbm 1e-6
    compression_rated_db 1e-6 ampm_p1db_deg 0.01 ampm_rated_deg 1e-6 gain_rise_db 1e-12
    pdc_small_mw 1e-9 pdc_rated_mw 1e-9 pae_rated_pct 1e-9 pae_peak_pct 1e-9}

test figures-known {a curve of known gain, 1 dB point, phase turn, DC power and PAE} -body {
    compare [amam::figures [knownSteps]] $tolerances
} -result {ok ok ok ok ok ok ok ok ok ok ok ok}

# The gain of the known curve lifted by 0.5 dB at -20 dBm and everywhere
# above: the rise is that 0.5 dB less what the curve has lost by -20 dBm
# since the step below, 0.019 dB
test figures-rise {a lifted gain reads its rise, a falling one none} -body {
    set steps [lmap step [knownSteps] {
        if {[dict get $step scheduled] >= -20.0} {
            dict set step pout [expr {[dict get $step pout] * 10.0 ** 0.05}]
        }
        set step
    }]
    list [format %.3f [dict get [amam::figures $steps] gain_rise_db]] \
        [format %.3f [dict get [amam::figures [lreverse $steps]] gain_rise_db]] \
        [format %.3f [dict get [amam::figures [knownSteps]] gain_rise_db]]
} -result {0.481 0.481 0.000}

# At the rated input the output is 11.06 mW for 0.316 mW in, on 100.63 mW
# of DC power: a PAE of 10.67 %
test figures-pae {PAE at the rated input is (pout - pin) / pdc; twice the DC power halves it} -body {
    set figures [amam::figures [knownSteps]]
    set doubled [amam::figures [lmap step [knownSteps] {
        dict replace $step pdc [expr {2.0 * [dict get $step pdc]}]
    }]]
    list [format %.2f [dict get $figures pae_rated_pct]] [format %.2f [dict get $figures pdc_rated_mw]] \
        [fixture::near [dict get $doubled pae_rated_pct] [expr {[dict get $figures pae_rated_pct] / 2}] 1e-9] \
        [expr {[dict get $figures pae_peak_pct] > [dict get $figures pae_rated_pct]}]
} -result {10.67 100.63 ok 1}

test figures-sign {the phase turn is read with its sign: -9.06 degrees at the rated input} -body {
    fixture::near [dict get [amam::figures [knownSteps]] ampm_rated_deg] -9.06 0.01
} -result ok

test figures-orders {steps in reverse or shuffled order give the same figures} -body {
    set forward [amam::figures [knownSteps]]
    set steps [knownSteps]
    set shuffled [concat [lrange $steps 20 end] [lreverse [lrange $steps 0 19]]]
    list [expr {[amam::figures [lreverse $steps]] eq $forward}] \
        [expr {[amam::figures $shuffled] eq $forward}]
} -result {1 1}

test curve-reference {the curve's phase is taken from the lowest step in either order} -body {
    set rows [amam::curve [lreverse [knownSteps]]]
    list [format %.3f [lindex $rows 0 0]] [format %.6f [lindex $rows 0 3]] \
        [fixture::near [lindex $rows end 3] [dict get [expected] ampm_rated_deg] 1e-6]
} -result {-40.000 0.000000 ok}

test curve-wrap {a phase crossing pi is unwrapped against the lowest step} -body {
    set steps [knownSteps {-30.0 -20.0 -10.0}]
    lset steps 0 [dict replace [lindex $steps 0] phase 3.1]
    lset steps 1 [dict replace [lindex $steps 1] phase -3.1]
    lset steps 2 [dict replace [lindex $steps 2] phase 2.9]
    lmap row [amam::curve $steps] {format %.3f [lindex $row 3]}
} -result {0.000 4.766 -11.459}

test figures-rated-missing {a curve without a step at the rated input is refused} -body {
    amam::figures [lrange [knownSteps] 0 end-1]
} -returnCodes error -match glob -result {*no step is scheduled at the rated -5.0 dBm*}

test figures-flat {a curve that never compresses by 1 dB is refused} -body {
    amam::figures [lmap step [knownSteps] {
        dict replace $step pout [expr {100.0 * [dict get $step pin]}]
    }]
} -returnCodes error -match glob -result {*not bracketed*}

test figures-garbled {a step without output power, a garbled or repeated one, or too few are refused} -body {
    set steps [knownSteps]
    set codes {}
    lappend codes [catch {amam::figures [lreplace $steps 3 3 [dict remove [lindex $steps 3] pout]]}]
    lappend codes [catch {amam::figures [lreplace $steps 3 3 [dict replace [lindex $steps 3] pout 1e-6x]]}]
    lappend codes [catch {amam::figures [lreplace $steps 3 3 [dict replace [lindex $steps 3] phase NaN]]}]
    lappend codes [catch {amam::figures [lreplace $steps 3 3 [dict remove [lindex $steps 3] pdc]]}]
    lappend codes [catch {amam::figures [lreplace $steps 3 3 [dict replace [lindex $steps 3] pdc 0.0]]}]
    lappend codes [catch {amam::figures [lreplace $steps 4 4 [dict replace [lindex $steps 3] scheduled -5.0]]}]
    lappend codes [catch {amam::figures [lrange $steps end-1 end]}]
    set codes
} -result {1 1 1 1 1 1 1}

# Settling
test drift-largest {the largest change from the whole window to its last half is kept, in either order} -body {
    set steps [knownSteps {-30.0 -20.0 -10.0}]
    set halves [list [lindex $steps 0] \
        [dict replace [lindex $steps 1] pout [expr {[dict get [lindex $steps 1] pout] * 10 ** 0.002}]] \
        [dict replace [lindex $steps 2] phase [expr {[dict get [lindex $steps 2] phase] - 0.001}]]]
    set forward [amam::drift $steps $halves]
    set reverse [amam::drift [lreverse $steps] [lreverse $halves]]
    list [format "%.4f %.4f" {*}$forward] [expr {$forward eq $reverse}]
} -result {{0.0200 0.0573} 1}

test drift-mismatch {halves that are not the same steps are refused} -body {
    set steps [knownSteps {-30.0 -20.0 -10.0}]
    amam::drift $steps [lrange $steps 0 1]
} -returnCodes error -match glob -result {*3 steps and 2 halves*}

# Levels
test levels-span {1 dB steps from the first at or below 30 dB under the P1dB up to -5 dBm} -body {
    set levels [amam::levels -17.33]
    set spacings [lsort -unique [lmap low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        expr {$high - $low}
    }]]
    list [llength $levels] [lindex $levels 0] [lindex $levels end] $spacings
} -result {44 -48.0 -5.0 1.0}

test levels-whole {a P1dB on a whole dBm starts exactly 30 dB under it} -body {
    set levels [amam::levels -17.0]
    list [lindex $levels 0] [llength $levels]
} -result {-47.0 43}

test levels-above-rated {a P1dB too close to the rated input is refused} -body {
    amam::levels 30.0
} -returnCodes error -match glob -result {*no room for steps*}

# Closed form
proc knownParameters {} {
    return [dict create gain_db 28.0 fc 60e9 bw 19e9 psat_dbm 13.0 knee 2.0 ampm_deg -40.0 expansion 0.0]
}

# At 1 dB the envelope compression is 10^-0.05, so 1 + knee r + r^2 = 10^0.2
# with r the envelope's square over the saturated one's
test closed-form {the closed-form input P1dB solves the compression law for 1 dB} -body {
    set parameters [knownParameters]
    set knee 2.0
    set r [expr {(-$knee + sqrt($knee ** 2 + 4.0 * (10.0 ** 0.2 - 1.0))) / 2.0}]
    set envelope [expr {sqrt(2.0 * 50 * 1e-3 * 10.0 ** 1.3 * $r)}]
    set gain [expr {10.0 ** 1.4}]
    set vin [expr {$envelope / $gain}]
    set expected [expr {10.0 * log10($vin ** 2 / (2.0 * 50) / 1e-3)}]
    fixture::near [amam::closedFormInputPoint $parameters] $expected 1e-4
} -result ok

# With a lift the gain first rises, so the 1 dB point is where it has fallen
# 1 dB under the small-signal gain after that, found here by a fine scan
test closed-form-lifted {with the gain lifted first, the closed-form P1dB is where it has fallen 1 dB} -body {
    set parameters [dict replace [knownParameters] expansion 1.5 knee 0.5]
    set small [lindex [model::response $parameters 1e-12 50.0 50.0] 2]
    set rise 0.0
    for {set level -60.0} {$level < 20.0} {set level [expr {$level + 0.0005}]} {
        set gain [lindex [model::response $parameters [expr {1e-3 * 10.0 ** ($level / 10.0)}] 50.0 50.0] 2]
        set rise [expr {max($rise, 20.0 * log10($gain / $small))}]
        if {20.0 * log10($gain / $small) < -1.0} {
            break
        }
    }
    list [expr {$rise > 0.5}] [fixture::near [amam::closedFormInputPoint $parameters] $level 0.001]
} -result {1 ok}

test closed-form-double {doubling the gain moves the closed-form P1dB 6.02 dB down} -body {
    set base [amam::closedFormInputPoint [knownParameters]]
    set higher [amam::closedFormInputPoint [dict replace [knownParameters] gain_db [expr {28.0 + 20 * log10(2)}]]]
    fixture::near [expr {$base - $higher}] [expr {20 * log10(2)}] 1e-4
} -result ok

# Corner library
proc writeLibrary {name text} {
    set path [fixture::path $name.spice]
    deck::writeFile $path $text
    return $path
}

# make fit rewrites the values, so they are checked against the file's text
test corners-committed {every corner of model/corners.spice is read, in file order} -body {
    set path [file join $fixture::root model corners.spice]
    set corners [amam::readCorners $path]
    regexp {\.subckt shurra_fast_hot .*?knee=(\S+)\s} [deck::readFile $path] -> knee
    list [dict keys $corners] [expr {[dict get $corners fast_hot knee] == $knee}]
} -result {{tt slow_cold slow_hot fast_cold fast_hot} 1}

test corners-hp {every corner of model/corners_hp.spice is read, lift and drive law included} -body {
    set corners [amam::readCorners [file join $fixture::root model corners_hp.spice]]
    list [dict keys $corners] [lsort [dict keys [dict get $corners tt]]] \
        [lmap corner [dict keys $corners] {dict get $corners $corner vdd}]
} -result {{tt slow_cold slow_hot fast_cold fast_hot} {ampm_deg bw drive_shape expansion fc gain_db idc idrive knee psat_dbm rin rout vdd} {2.5 2.3 2.3 2.7 2.7}}

set card {* tt, supply 2.5 V
.subckt shurra_tt rfin rfout vcc ref
N1 rfin rfout vcc ref shurra_va rin=50 rout=50 gain_db=28 fc=6e+10 bw=1.9e+10
+ psat_dbm=13 knee=2 ampm_deg=-40 expansion=0.2 idc=0.045 idrive=0.01 drive_shape=0.3
.ends shurra_tt
}

test corners-garbled {a missing, garbled, unterminated, repeated or absent card is refused} -body {
    set codes {}
    lappend codes [catch {amam::readCorners [writeLibrary noKnee [string map {knee=2 {}} $card]]}]
    lappend codes [catch {amam::readCorners [writeLibrary noLift [string map {expansion=0.2 {}} $card]]}]
    lappend codes [catch {amam::readCorners [writeLibrary noDrive [string map {idrive=0.01 {}} $card]]}]
    lappend codes [catch {amam::readCorners [writeLibrary noSupply [string map {{* tt, supply 2.5 V} {* tt}} $card]]}]
    lappend codes [catch {amam::readCorners [writeLibrary badSupply [string map {{2.5 V} {2.5x V}} $card]]}]
    lappend codes [catch {amam::readCorners [writeLibrary badNumber [string map {knee=2 knee=2x} $card]]}]
    lappend codes [catch {amam::readCorners [writeLibrary noEnds [string map {.ends {*}} $card]]}]
    lappend codes [catch {amam::readCorners [writeLibrary twice $card$card]}]
    lappend codes [catch {amam::readCorners [writeLibrary empty "* nothing\n"]}]
    lappend codes [catch {amam::readCorners [writeLibrary ports [string map {rout=50 rout=25} $card]]}]
    lappend codes [catch {amam::readCorners [fixture::path absent.spice]}]
    set codes
} -result {1 1 1 1 1 1 1 1 1 1 1}

# Variant
test variant-choice {-variant names the library and the folder; base keeps the plain names} -body {
    set saved [list $amam::corners $amam::output $amam::command]
    set left [amam::chooseVariant amam {-variant hp tt fast_cold}]
    set hp [list $left [file tail $amam::corners] [file tail $amam::output] $amam::command]
    set left [amam::chooseVariant amam {slow_hot}]
    set base [list $left [file tail $amam::corners] [file tail $amam::output] $amam::command]
    lassign $saved amam::corners amam::output amam::command
    list $hp $base
} -result {{{tt fast_cold} corners_hp.spice amam_hp {tclsh scripts/amam.tcl -variant hp}} {slow_hot corners.spice amam {make amam}}}

test variant-garbled {-variant without a name, a name that is not one, or an unknown option is refused} -body {
    set saved [list $amam::corners $amam::output $amam::command]
    set codes {}
    lappend codes [catch {amam::chooseVariant amam {-variant}}]
    lappend codes [catch {amam::chooseVariant amam {-variant ../hp}}]
    lappend codes [catch {amam::chooseVariant amam {-variant HP}}]
    lappend codes [catch {amam::chooseVariant amam {-library x.spice tt}}]
    lappend codes [catch {amam::chooseVariant amam {tt -variant hp}}]
    lassign $saved amam::corners amam::output amam::command
    set codes
} -result {1 1 1 1 1}

test variant-absent {a variant without a library is refused by name, and nothing runs} -body {
    set code [catch {exec [info nameofexecutable] [file join $fixture::root scripts amam.tcl] -variant nosuch 2>@1} output]
    list $code [string match "*corners_nosuch.spice*" $output]
} -result {1 1}

# Measurement of a stepped transient (tests/cases/compression.sp): 20 dB of
# gain, the last step 2 dB compressed, 20 cycles a step read over the last 10
proc caseRaw {} {
    set raw [fixture::path amamCase.raw]
    if {![file exists $raw]} {
        lassign [fixture::drive {0.001 0.01 0.1 0.3} [list 1 1 0.9 [expr {10.0 ** -0.2}]] 100.0] emf out
        fixture::transient amamCase [list emf $emf out $out cycles 20 schedule {window 10}]
    }
    return $raw
}

test measure-case {a stepped transient's powers, phase from the lowest step, and no drift} -body {
    set raw [caseRaw]
    set measured [amam::measure [file rootname $raw].schedule $raw]
    set rows [amam::curve [dict get $measured steps]]
    list [fixture::near [lindex $rows 0 0] -30.0 0.01] \
        [fixture::near [lindex $rows 0 1] -10.0 0.01] \
        [fixture::near [lindex $rows end 2] 18.0 0.01] \
        [fixture::near [lindex $rows end 3] 0.0 0.01] \
        [fixture::near [lindex $rows end 4] 100.0 0.01] \
        [expr {[dict get $measured drift_db] < 1e-3 && [dict get $measured drift_deg] < 1e-2}]
} -result {ok ok ok ok ok 1}

test measure-off-level {a schedule 1 dB above what the rawfile holds is refused} -body {
    set raw [caseRaw]
    set schedule [fixture::schedule [fixture::path offLevel.schedule] \
        [list cycles 20 window 10 levels [list -29.0 -20.0 -10.0 [fixture::dbm 0.3]]]]
    amam::measure $schedule $raw
} -returnCodes error -match glob -result {*does not describe this rawfile*step 1*}

test measure-missing {a missing rawfile or one without vout is refused} -body {
    set raw [caseRaw]
    set codes {}
    lappend codes [catch {amam::measure [file rootname $raw].schedule [fixture::path absent.raw]}]
    lassign [fixture::drive {0.001 0.01 0.1 0.3} {1 1 0.9 0.6} 100.0] emf out
    set bare [fixture::transient amamBare [list emf $emf out $out cycles 20 \
        schedule {window 10} vectors {vemf v(supply) i(vsupply)}]]
    lappend codes [catch {amam::measure [file rootname $bare].schedule $bare} message]
    list $codes [string match *vout*missing* $message]
} -result {{1 1} 1}

# The compiled model through benches/amam.sp at tt, against its closed form.
# tt sits 0.27 GHz off the carrier, so the envelope form adds almost nothing.
# The linear interpolation between 1 dB steps reads the P1dB of tt's closed
# form 0.013 dB high by itself, hence 0.03 dB. The phase turn at the rated
# input has the sign of the fitted ampm_deg. The supply current is read at
# the scheduled input, which the EMF meets within 0.05 dB, hence 0.25 mW.
test model-tt {the model at tt gives the closed form's gain, P1dB and phase turn} -body {
    set corners [amam::readCorners $amam::corners]
    set parameters [dict get $corners tt]
    set result [amam::runCorner [fixture::path modelTt] tt $parameters]
    set figures [dict get $result figures]
    set rated [expr {1e-3 * 10.0 ** -0.5}]
    lassign [model::response $parameters $rated 50.0 50.0] pout turn - - r2
    list [fixture::near [dict get $figures ip1db_dbm] [dict get $result closed_ip1db_dbm] 0.03] \
        [fixture::near [dict get $figures pout_rated_dbm] [expr {10 * log10($pout / 1e-3)}] 0.01] \
        [fixture::near [dict get $figures ampm_rated_deg] [expr {$turn * 180 / acos(-1)}] 0.1] \
        [expr {[dict get $figures ampm_rated_deg] * [dict get $parameters ampm_deg] > 0}] \
        [fixture::near [dict get $figures pdc_rated_mw] [expr {2.5e3 * [model::supplyCurrent $parameters $r2]}] 0.25] \
        [dict get $parameters vdd]
} -result {ok ok ok 1 ok 2.5}

# The output pair's model at tt, its gain lifted before it falls and its
# supply current growing with the drive, against its closed form
test model-hp-tt {the lifted model at tt gives the closed form's P1dB, output and supply current} -body {
    set saved $amam::corners
    set amam::corners [file join $fixture::root model corners_hp.spice]
    try {
        set parameters [dict get [amam::readCorners $amam::corners] tt]
        set result [amam::runCorner [fixture::path modelHpTt] tt $parameters]
    } finally {
        set amam::corners $saved
    }
    set figures [dict get $result figures]
    set rated [expr {1e-3 * 10.0 ** -0.5}]
    lassign [model::response $parameters $rated 50.0 50.0] pout - - - r2
    set lowest [lindex [dict get $result steps] 0]
    lassign [model::response $parameters [dict get $lowest pin] 50.0 50.0] - - - - r2Lowest
    set vdd [dict get $parameters vdd]
    list [expr {[dict get $parameters expansion] > 0 && [dict get $parameters idrive] > 0}] \
        [fixture::near [dict get $figures ip1db_dbm] [dict get $result closed_ip1db_dbm] 0.05] \
        [fixture::near [dict get $figures pout_rated_dbm] [expr {10 * log10($pout / 1e-3)}] 0.02] \
        [fixture::near [dict get $figures pdc_rated_mw] [expr {1e3 * $vdd * [model::supplyCurrent $parameters $r2]}] 0.5] \
        [fixture::near [dict get $figures pdc_small_mw] [expr {1e3 * $vdd * [model::supplyCurrent $parameters $r2Lowest]}] 0.01]
} -result {1 ok ok ok ok}

fixture::cleanup
cleanupTests
