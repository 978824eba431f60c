# Fit of the behavioural model (scripts/model_bench.tcl) and the model itself

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts model_bench.tcl]

# Two-resonator |S21| in dB on the 0.25 GHz grid of the S-parameter bench
proc bandCurve {gainDb fc bw {first 1.0} {last 110.0}} {
    set ghz {}
    set s21 {}
    for {set index 0} {$first + 0.25 * $index <= $last + 1e-9} {incr index} {
        set f [expr {$first + 0.25 * $index}]
        set h [model::resonator $fc $bw [expr {$f * 1e9}]]
        lappend ghz $f
        lappend s21 [expr {$gainDb + 20.0 * log10($h * $h)}]
    }
    return [list $ghz $s21]
}

proc knownBand {} {
    return [dict create gain_db 28.0 fc 61.5e9 bw 17.0e9]
}

# Steps of the model's own response: input powers (dBm) and parameters
proc modelSteps {levels parameters} {
    set steps {}
    foreach level $levels {
        set pin [expr {1e-3 * 10.0 ** ($level / 10.0)}]
        lassign [model::response $parameters $pin 50.0 50.0] pout turn
        lappend steps [dict create pin $pin pout $pout phase [expr {0.3 + $turn}]]
    }
    return $steps
}

proc knownCompression {} {
    return [dict merge [knownBand] [dict create psat_dbm 12.5 knee 0.3 ampm_deg -40.0]]
}

set levels {-40 -22 -19.5 -18.5 -17.5 -16.5 -13 -10}

test band-known {a two-resonator curve of known gain, centre and bandwidth is recovered} -body {
    lassign [bandCurve 28.0 61.5e9 17.0e9] ghz s21
    set band [model::bandFit $ghz $s21]
    list [fixture::near [dict get $band gain_db] 28.0 0.02] \
        [fixture::near [dict get $band fc] 61.5e9 0.05e9] \
        [fixture::near [dict get $band bw] 17.0e9 0.1e9]
} -result {ok ok ok}

test band-below-centre {a band centred below the carrier gives its own centre, not the carrier} -body {
    lassign [bandCurve 20.0 57.0e9 9.0e9] ghz s21
    set band [model::bandFit $ghz $s21]
    list [fixture::near [dict get $band gain_db] 20.0 0.02] \
        [fixture::near [dict get $band fc] 57.0e9 0.05e9] \
        [fixture::near [dict get $band bw] 9.0e9 0.1e9] \
        [fixture::near [dict get $band carrier_db] \
            [expr {20.0 + 20.0 * log10([model::resonator 57e9 9e9 60e9] ** 2)}] 0.01]
} -result {ok ok ok ok}

test band-outside {a carrier outside the -3 dB band is refused} -body {
    lassign [bandCurve 20.0 45.0e9 5.0e9] ghz s21
    model::bandFit $ghz $s21
} -returnCodes error -match glob -result {*outside the -3 dB band*}

test band-open {a sweep that does not close the band is refused} -body {
    lassign [bandCurve 28.0 60.0e9 19.0e9 55.0 66.0] ghz s21
    model::bandFit $ghz $s21
} -returnCodes error -match glob -result {*not closed*}

test band-garbled {a gain that is not a number, or a missing point, is refused} -body {
    lassign [bandCurve 28.0 60.0e9 19.0e9] ghz s21
    set codes {}
    lappend codes [catch {model::bandFit $ghz [lreplace $s21 100 100 2o.5]}]
    lappend codes [catch {model::bandFit $ghz [lrange $s21 1 end]}]
    lappend codes [catch {model::bandFit [lreverse $ghz] $s21}]
    lappend codes [catch {model::bandFit {} {}}]
    set codes
} -result {1 1 1 1}

test compression-known {steps of known saturation, knee and AM-PM are recovered} -body {
    set fit [model::compressionFit [knownBand] [modelSteps $levels [knownCompression]] 50.0 50.0]
    list [fixture::near [dict get $fit psat_dbm] 12.5 0.01] \
        [fixture::near [dict get $fit knee] 0.3 0.01] \
        [fixture::near [dict get $fit ampm_deg] -40.0 0.2] \
        [expr {[dict get $fit rms_db] < 1e-3}]
} -result {ok ok ok 1}

test compression-knee-factor {a knee twice as soft is told apart} -body {
    set soft [dict merge [knownCompression] {knee 0.6}]
    set fit [model::compressionFit [knownBand] [modelSteps $levels $soft] 50.0 50.0]
    fixture::near [dict get $fit knee] 0.6 0.01
} -result ok

test compression-orders {steps in both orders give the same fit} -body {
    set steps [modelSteps $levels [dict merge [knownCompression] {psat_dbm 9.0 knee 1.2 ampm_deg 15}]]
    set forward [model::compressionFit [knownBand] $steps 50.0 50.0]
    set reverse [model::compressionFit [knownBand] [lreverse $steps] 50.0 50.0]
    expr {$forward eq $reverse}
} -result 1

test compression-few {two steps are refused} -body {
    model::compressionFit [knownBand] [lrange [modelSteps $levels [knownCompression]] 0 1] 50.0 50.0
} -returnCodes error -match glob -result {*needs three*}

test compression-garbled {a step without output power, or with none, is refused} -body {
    set steps [modelSteps $levels [knownCompression]]
    set codes {}
    lappend codes [catch {model::compressionFit [knownBand] \
        [lreplace $steps 2 2 [dict remove [lindex $steps 2] pout]] 50.0 50.0}]
    lappend codes [catch {model::compressionFit [knownBand] \
        [lreplace $steps 2 2 [dict replace [lindex $steps 2] pout 0]] 50.0 50.0}]
    lappend codes [catch {model::compressionFit [knownBand] \
        [lreplace $steps 2 2 [dict replace [lindex $steps 2] pout 1.2e-3x]] 50.0 50.0}]
    lappend codes [catch {model::compressionFit [knownBand] \
        [lreplace $steps 3 3 [lindex $steps 2]] 50.0 50.0}]
    set codes
} -result {1 1 1 1}

test phase-lead {the step phase is the output's lead over the EMF (0.7 rad in the case deck)} -body {
    lassign [fixture::drive {0.001 0.01 0.1} {1 0.6 0.4} 100.0] emf out
    set raw [fixture::transient phase [dict create emf $emf out $out]]
    set result [compression::analyse [file rootname $raw].schedule $raw [open /dev/null w]]
    lmap step [dict get $result steps] {fixture::near [dict get $step phase] 0.7 0.002}
} -result {ok ok ok}

# The compiled model through benches/model.sp, fitted back by the bench's
# own code: the fit's closed-form response must be the model's. Off centre
# the quadrature state is larger than the tank voltage by fc/f, so the
# envelope ripples by 2.5 % at this centre and the phase turn comes out a
# little larger than the closed form's; hence 2 degrees.
test model-recovered {the model's own steps, run in ngspice, give back its parameters} -body {
    set osdi [file join $fixture::root build model shurra.osdi]
    if {![file isfile $osdi]} {
        error "no $osdi: make model first"
    }
    set dir [fixture::scratch]
    deck::writeFile [file join $dir .spiceinit] "set num_threads=1\nosdi '$osdi'\n"
    set parameters [dict merge [knownCompression] {idc 0.045}]
    set schedule [dict create levels $levels]
    deck::writeFile [file join $dir header.spice] ".param vdd=2.5\n"
    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $dir header.spice]
    set ::env(SPICE_USERINIT_DIR) $dir
    model::writeModelDeck $dir $parameters $schedule
    deck::run $dir model_steps.sp
    fixture::schedule [file join $dir model.schedule] [dict create levels $levels]
    set result [compression::analyse [file join $dir model.schedule] [file join $dir model.raw] \
        [open /dev/null w]]
    set fit [model::compressionFit [knownBand] [dict get $result steps] 50.0 50.0]
    set lowest [lindex [dict get $result steps] 0]
    set expected [lindex [model::response $parameters [dict get $lowest pin] 50.0 50.0] 0]
    list [fixture::near [expr {10 * log10([dict get $lowest pout] / $expected)}] 0 0.02] \
        [fixture::near [dict get $fit psat_dbm] 12.5 0.05] \
        [fixture::near [dict get $fit knee] 0.3 0.05] \
        [fixture::near [dict get $fit ampm_deg] -40.0 2.0] \
        [fixture::near [expr {[dict get $lowest pdc] / 2.5}] 0.045 1e-6]
} -result {ok ok ok ok ok}

test bench-outside-signoff {the bench run without signoff's settings exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set code [catch {exec [info nameofexecutable] [file join $fixture::root scripts model_bench.tcl] 2>@1} output]
    array set ::env $saved
    list $code [string match "*SIGNOFF_HEADER is not set*" $output]
} -result {1 1}

test p1db-closed-form {the model's output P1dB from its quadratic is where its response is 1 dB under the small-signal line} -body {
    set parameters [knownCompression]
    set small [lindex [model::response $parameters 1e-9 50.0 50.0] 0]
    # bisect the input power (W) where the gain has fallen 1 dB
    set lo 1e-9
    set hi 1.0
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {sqrt($lo * $hi)}]
        set pout [lindex [model::response $parameters $mid 50.0 50.0] 0]
        if {10.0 * log10(($pout / $mid) / ($small / 1e-9)) > -1.0} {set lo $mid} else {set hi $mid}
    }
    set bisected [expr {10.0 * log10([lindex [model::response $parameters $lo 50.0 50.0] 0] / 1e-3)}]
    expr {abs([model::outputP1db $parameters 50.0] - $bisected) < 1e-3}
} -result 1

test fit-holds-p1db {given the transistors' output P1dB, the fit holds the model to it when the steps' shape disagrees} -body {
    set soft [dict merge [knownCompression] [dict create knee 3.0]]
    set steps [modelSteps $levels $soft]
    set target [expr {[model::outputP1db $soft 50.0] + 0.8}]
    set fit [model::compressionFit [knownBand] $steps 50.0 50.0 $target]
    expr {abs([model::outputP1db $fit 50.0] - $target) < 0.3}
} -result 1

fixture::cleanup
cleanupTests
