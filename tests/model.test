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
    return [dict merge [knownBand] [dict create psat_dbm 12.5 knee 0.3 ampm_deg -40.0 expansion 0.0]]
}

# A compression that lifts its gain before it falls, as the output pair's does
proc knownLift {{expansion 0.4}} {
    return [dict merge [knownBand] [dict create psat_dbm 15.0 knee 1.5 ampm_deg -20.0 \
        expansion $expansion]]
}

# Steps with the supply's DC power (W) of a known drive law at 2.5 V
proc driveSteps {levels parameters idc idrive shape} {
    set law [dict merge $parameters [dict create idc $idc idrive $idrive drive_shape $shape]]
    lmap step [modelSteps $levels $parameters] {
        set r2 [lindex [model::response $parameters [dict get $step pin] 50.0 50.0] 4]
        dict set step pdc [expr {2.5 * [model::supplyCurrent $law $r2]}]
    }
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
    set parameters [dict merge [knownCompression] {idc 0.045 idrive 0.02 drive_shape 0.3}]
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
        [fixture::near [expr {[dict get $lowest pdc] / 2.5}] \
            [model::supplyCurrent $parameters [lindex [model::response $parameters \
                [dict get $lowest pin] 50.0 50.0] 4]] 1e-6]
} -result {ok ok ok ok ok}

# The lifted law and the drive law through ngspice: the output and the
# supply current at every step are the closed form's. The model's envelope
# ripples 2.5 % off centre, which moves the compressed steps by up to a few
# hundredths of a dB.
test model-lift-drive {the model's output and supply current follow the lift and the drive law in ngspice} -body {
    set osdi [file join $fixture::root build model shurra.osdi]
    if {![file isfile $osdi]} {
        error "no $osdi: make model first"
    }
    set dir [file join [fixture::scratch] lift]
    file mkdir $dir
    deck::writeFile [file join $dir .spiceinit] "set num_threads=1\nosdi '$osdi'\n"
    set parameters [dict merge [knownLift] {idc 0.045 idrive 0.03 drive_shape 0.3}]
    deck::writeFile [file join $dir header.spice] ".param vdd=2.5\n"
    set ::env(SIGNOFF_HEADER) [file join $dir header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $dir header.spice]
    set ::env(SPICE_USERINIT_DIR) $dir
    set liftLevels {-40 -22 -19 -17 -15 -13 -10 -5}
    model::writeModelDeck $dir $parameters [dict create levels $liftLevels]
    deck::run $dir model_steps.sp
    fixture::schedule [file join $dir model.schedule] [dict create levels $liftLevels]
    set result [compression::analyse [file join $dir model.schedule] [file join $dir model.raw] \
        [open /dev/null w]]
    set worstDb 0.0
    set worstCurrent 0.0
    foreach step [dict get $result steps] {
        lassign [model::response $parameters [dict get $step pin] 50.0 50.0] pout - - - r2
        set worstDb [expr {max($worstDb, abs(10 * log10([dict get $step pout] / $pout)))}]
        set current [model::supplyCurrent $parameters $r2]
        set worstCurrent [expr {max($worstCurrent, abs([dict get $step pdc] / 2.5 - $current))}]
    }
    list [expr {$worstDb < 0.05}] [expr {$worstCurrent < 2e-4}] \
        [fixture::near [model::gainRise [dict get $result steps]] \
            [model::gainRise [modelSteps $liftLevels $parameters]] 0.03]
} -result {1 1 ok}

test bench-outside-signoff {the bench run without signoff's settings exits non-zero} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set bench [file join $fixture::root scripts model_bench.tcl]
    set code [catch {exec [info nameofexecutable] $bench [file join $fixture::root netlist shurra.spice] 2>@1} output]
    set bare [catch {exec [info nameofexecutable] $bench 2>@1} usage]
    array set ::env $saved
    list $code [string match "*SIGNOFF_HEADER is not set*" $output] $bare [string match "usage:*TOP*" $usage]
} -result {1 1 1 1}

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

# The lifted law
# At r2 = 1 with knee 1 and expansion 0.5 the compression is 3^(-1/4) and the
# lift 1 + 0.5/2, so the envelope's gain is 0.9498
test law-known {the envelope's gain at a known point, and without expansion the compression alone} -body {
    lassign [model::envelopeGain 1.0 0.5 1.0] lifted compression
    lassign [model::envelopeGain 1.0 0.0 1.0] bare bareCompression
    list [format %.4f $lifted] [format %.4f $compression] [expr {$bare == $bareCompression}] \
        [expr {[lindex [model::envelopeGain 1.0 1.0 1.0] 0] > $lifted}]
} -result {0.9498 0.7598 1 1}

test law-unlifted {with no expansion the response is the compression law's (1 + knee r2 + r2^2)^(-1/4)} -body {
    set parameters [knownCompression]
    set asat [expr {sqrt(2.0 * 50 * 1e-3 * 10.0 ** (12.5 / 10.0))}]
    set h [model::resonator 61.5e9 17.0e9 60e9]
    lmap level {-40 -20 -15 -10} {
        set pin [expr {1e-3 * 10.0 ** ($level / 10.0)}]
        set envelope [expr {10.0 ** (28.0 / 20.0) * $h * sqrt(8.0 * 50 * $pin) / 2.0}]
        set r2 [expr {($envelope / $asat) ** 2}]
        set x2 [expr {$h * (1.0 + 0.3 * $r2 + $r2 ** 2) ** -0.25 * $envelope}]
        fixture::near [lindex [model::response $parameters $pin 50.0 50.0] 0] [expr {$x2 ** 2 / 100.0}] 1e-15
    }
} -result {ok ok ok ok}

test law-saturates {the output saturates at psat_dbm with or without expansion, and rises with the drive} -body {
    set results {}
    foreach expansion {0.0 1.0 3.0} {
        set parameters [dict merge [knownLift $expansion] {fc 60e9}]
        set previous 0.0
        set rising 1
        foreach level {-40 -30 -20 -15 -10 -5 0 10 20} {
            set pout [lindex [model::response $parameters [expr {1e-3 * 10.0 ** ($level / 10.0)}] 50.0 50.0] 0]
            set rising [expr {$rising && $pout > $previous}]
            set previous $pout
        }
        set top [lindex [model::response $parameters 1e6 50.0 50.0] 0]
        lappend results [list $rising [fixture::near [expr {10 * log10($top / 1e-3)}] 15.0 0.01]]
    }
    set results
} -result {{1 ok} {1 ok} {1 ok}}

test lift-known {steps of a known expansion are recovered with saturation and knee} -body {
    set fit [model::compressionFit [knownBand] [modelSteps $levels [knownLift]] 50.0 50.0]
    list [fixture::near [dict get $fit expansion] 0.4 0.01] \
        [fixture::near [dict get $fit psat_dbm] 15.0 0.02] \
        [fixture::near [dict get $fit knee] 1.5 0.02] \
        [fixture::near [dict get $fit ampm_deg] -20.0 0.2]
} -result {ok ok ok ok}

test lift-factor {an expansion twice as large is told apart, and none is found where there is none} -body {
    set double [model::compressionFit [knownBand] [modelSteps $levels [knownLift 0.8]] 50.0 50.0]
    set none [model::compressionFit [knownBand] [modelSteps $levels [knownLift 0.0]] 50.0 50.0]
    list [fixture::near [dict get $double expansion] 0.8 0.02] \
        [fixture::near [dict get $none expansion] 0.0 0.005]
} -result {ok ok}

test p1db-lifted {with a lift that first raises the gain, the output P1dB is where it has fallen 1 dB} -body {
    set parameters [knownLift 1.0]
    set small [lindex [model::response $parameters 1e-9 50.0 50.0] 0]
    set gains {}
    set level -60.0
    while {1} {
        set pin [expr {1e-3 * 10.0 ** ($level / 10.0)}]
        set pout [lindex [model::response $parameters $pin 50.0 50.0] 0]
        set db [expr {10.0 * log10(($pout / $pin) / ($small / 1e-9))}]
        lappend gains $db
        if {$db < -1.0} {
            break
        }
        set level [expr {$level + 0.001}]
    }
    set rise [tcl::mathfunc::max {*}$gains]
    list [expr {$rise > 0.3}] \
        [fixture::near [model::outputP1db $parameters 50.0] [expr {10.0 * log10($pout / 1e-3)}] 0.002]
} -result {1 ok}

test p1db-steps {the P1dB the fit holds is read from the steps as compression.tcl reads the transistors'} -body {
    set parameters [knownLift]
    set steps [modelSteps $levels $parameters]
    set lowest [lindex $steps 0]
    set gain [expr {[dict get $lowest pout] / [dict get $lowest pin]}]
    set inputPoint [compression::inputCompressionPoint $steps $gain]
    fixture::near [model::stepP1db $parameters [lreverse [lsort -command compression::comparePower $steps]] 50.0 50.0] \
        [expr {10.0 * log10($inputPoint * $gain * $fixture::limit / 1e-3)}] 1e-9
} -result ok

# Steps the fit uses
proc outputSteps {outputs} {
    set index 0
    lmap pout $outputs {
        incr index
        dict create pin [expr {1e-5 * $index}] pout $pout phase 0.0
    }
}

test rising-peak {steps above the highest output are left out, in either order} -body {
    set steps [outputSteps {1 2 3 4 5 6 2.5 3}]
    list [llength [model::risingSteps $steps]] [llength [model::risingSteps [lreverse $steps]]] \
        [llength [model::risingSteps [outputSteps {1 2 3 4 5 6 7 8}]]] \
        [lmap step [model::risingSteps [lreverse $steps]] {dict get $step pout}]
} -result {6 6 8 {1 2 3 4 5 6}}

# Gains of 20, 19, 19.5, 20.2 and 18 dB: the largest rise is 1.2 dB, from the
# second step to the fourth
proc gainSteps {gains} {
    set index 0
    lmap gain $gains {
        incr index
        set pin [expr {1e-5 * $index}]
        dict create pin $pin pout [expr {$pin * 10.0 ** ($gain / 10.0)}]
    }
}

test rise-known {the largest rise of the gain from a step to a higher one, in any order} -body {
    set steps [gainSteps {20 19 19.5 20.2 18}]
    list [format %.3f [model::gainRise $steps]] [format %.3f [model::gainRise [lreverse $steps]]] \
        [format %.3f [model::gainRise [concat [lrange $steps 3 end] [lrange $steps 0 2]]]] \
        [format %.3f [model::gainRise [gainSteps {20 19.5 19 18 17}]]] \
        [format %.3f [model::gainRise [gainSteps {18 20.2 19.5 19 20}]]]
} -result {1.200 1.200 1.200 0.000 2.200}

test rise-garbled {a step without output power, or with a garbled one, or too few, are refused} -body {
    set steps [gainSteps {20 19 19.5 20.2 18}]
    set codes {}
    lappend codes [catch {model::gainRise [lreplace $steps 1 1 [dict remove [lindex $steps 1] pout]]}]
    lappend codes [catch {model::gainRise [lreplace $steps 1 1 [dict replace [lindex $steps 1] pout 1e-3x]]}]
    lappend codes [catch {model::gainRise [lrange $steps 0 1]}]
    set codes
} -result {1 1 1}

# Drive law
test drive-known {a supply current of known idc, idrive and shape is recovered} -body {
    set parameters [knownLift]
    set fit [model::driveFit $parameters [driveSteps $levels $parameters 0.045 0.02 0.3] 50.0 50.0 2.5]
    list [fixture::near [dict get $fit idc] 0.045 1e-6] [fixture::near [dict get $fit idrive] 0.02 1e-4] \
        [fixture::near [dict get $fit drive_shape] 0.3 0.01] [expr {[dict get $fit drive_rms] < 1e-6}]
} -result {ok ok ok 1}

test drive-factor-sign {twice the growth, a current that falls with drive, and either order} -body {
    set parameters [knownLift]
    set double [model::driveFit $parameters [driveSteps $levels $parameters 0.045 0.04 0.3] 50.0 50.0 2.5]
    set falling [model::driveFit $parameters [driveSteps $levels $parameters 0.045 -0.01 0.0] 50.0 50.0 2.5]
    set steps [driveSteps $levels $parameters 0.045 0.02 2.0]
    set forward [model::driveFit $parameters $steps 50.0 50.0 2.5]
    set reverse [model::driveFit $parameters [lreverse $steps] 50.0 50.0 2.5]
    list [fixture::near [dict get $double idrive] 0.04 2e-4] \
        [fixture::near [dict get $falling idrive] -0.01 1e-4] \
        [fixture::near [dict get $falling drive_shape] 0.0 0.002] \
        [fixture::near [dict get $forward drive_shape] 2.0 0.05] [expr {$forward eq $reverse}]
} -result {ok ok ok ok 1}

test drive-supply {the supply voltage divides the DC power: the same steps at 5 V give half the currents} -body {
    set parameters [knownLift]
    set fit [model::driveFit $parameters [driveSteps $levels $parameters 0.045 0.02 0.3] 50.0 50.0 5.0]
    list [fixture::near [dict get $fit idc] 0.0225 1e-6] [fixture::near [dict get $fit idrive] 0.01 1e-4]
} -result {ok ok}

test drive-garbled {a step without DC power, a garbled one, a supply of none, or too few steps are refused} -body {
    set parameters [knownLift]
    set steps [driveSteps $levels $parameters 0.045 0.02 0.3]
    set codes {}
    lappend codes [catch {model::driveFit $parameters [lreplace $steps 2 2 [dict remove [lindex $steps 2] pdc]] 50.0 50.0 2.5}]
    lappend codes [catch {model::driveFit $parameters [lreplace $steps 2 2 [dict replace [lindex $steps 2] pdc 0.1x]] 50.0 50.0 2.5}]
    lappend codes [catch {model::driveFit $parameters $steps 50.0 50.0 0}]
    lappend codes [catch {model::driveFit $parameters $steps 50.0 50.0 2.5V}]
    lappend codes [catch {model::driveFit $parameters [lrange $steps 0 1] 50.0 50.0 2.5}]
    set codes
} -result {1 1 1 1 1}

# Cards and the library
test card-fitted {the card names what it was fitted to, read from the netlist's head} -body {
    set dir [file join [fixture::scratch] cards]
    file mkdir $dir
    deck::writeFile [file join $dir extracted.spice] "* The cells of bench model\n* pa_core, extracted by the project\n* pa_core\n.subckt pa_core a b\n"
    deck::writeFile [file join $dir schematic.spice] "* The cells of bench model\n* pa_core_hp\n.subckt pa_core_hp a b\n* x, extracted by the project\n"
    list [model::fittedTo [file join $dir extracted.spice] netlist/shurra.spice] \
        [model::fittedTo [file join $dir schematic.spice] netlist/shurra_hp.spice]
} -result {{the extracted core of variant base} {the schematic of variant hp}}

proc writeCards {dir sources} {
    set paths {}
    set parameters [dict merge [knownLift] {idc 0.045 idrive 0.02 drive_shape 0.3}]
    foreach corner {tt fast_cold} source $sources {
        set path [file join $dir shurra_$corner.spice]
        model::writeCard $path $corner $parameters $source 2.5
        lappend paths $path
    }
    return $paths
}

test library-header {the library says what the cards were fitted to and which make run wrote it} -body {
    set dir [file join [fixture::scratch] library]
    file mkdir $dir
    set paths [writeCards $dir [lrepeat 2 "the schematic of variant hp"]]
    set text [exec [info nameofexecutable] [file join $fixture::root scripts corners.tcl] {*}$paths]
    list [regexp -line {^\* Generated by make fit VARIANT=hp } $text] \
        [regexp -line {^\* from the schematic of variant hp at each corner} $text] \
        [regexp -all -line {^\.subckt shurra_} $text] [regexp -all -line {^\* fitted to} $text] \
        [regexp -line {^\+ .*expansion=0\.4 idc=0\.045 idrive=0\.02 drive_shape=0\.3$} $text] \
        [regexp -all -line {^\* (tt|fast_cold), supply 2\.5 V$} $text]
} -result {1 1 2 0 1 2}

test library-mixed {cards fitted to different netlists, or one that does not say, are refused} -body {
    set dir [file join [fixture::scratch] mixed]
    file mkdir $dir
    set paths [writeCards $dir {"the schematic of variant hp" "the extracted core of variant base"}]
    set codes {}
    lappend codes [catch {exec [info nameofexecutable] [file join $fixture::root scripts corners.tcl] {*}$paths 2>@1} message]
    set mixed $message
    set path [lindex $paths 0]
    deck::writeFile $path [join [lrange [split [deck::readFile $path] \n] 1 end] \n]
    lappend codes [catch {exec [info nameofexecutable] [file join $fixture::root scripts corners.tcl] $path 2>@1} message]
    list $codes [string match "*fitted to the extracted core*" $mixed] [string match "*does not say*" $message]
} -result {{1 1} 1 1}

fixture::cleanup
cleanupTests
