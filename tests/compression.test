# Measurements of compression.tcl on stepped transients with known answers

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]

# Reference curve
# Steps of available input power (mW) and gain ratio, with 20 dB small-signal
# gain. The ratio falls linearly in mW from 0.9 at 2 mW to the 1 dB limit at
# 3.1 mW, so the 1 dB point is exactly 3.1 mW in and 3.1 * 100 * 10^-0.1 mW
# out. The top step is driven into deep compression, so the highest output
# comes from step 7.
set inputPowers {0.01 0.0316 0.1 0.316 1 2 5 10}
set crossing 3.1
set ratios [list 1 1 0.995 0.98 0.95 0.9 \
    [expr {0.9 + ($fixture::limit - 0.9) * (5 - 2) / ($crossing - 2)}] 0.25]
set smallSignalGain 100.0
set expectedInput [fixture::dbm $crossing]
set expectedOutput [fixture::dbm [expr {$crossing * $smallSignalGain * $fixture::limit}]]

# Made once on first use, so a broken fixture fails every test that needs it
proc referenceCurve {name {order ascending} {settings {}}} {
    if {[file exists [fixture::path $name.raw]]} {
        return [fixture::path $name.raw]
    }
    lassign [fixture::drive $::inputPowers $::ratios $::smallSignalGain] emf out
    if {$order eq "descending"} {
        set emf [lreverse $emf]
        set out [lreverse $out]
    }
    return [fixture::transient $name [dict merge [list emf $emf out $out] $settings]]
}

proc reference {order} {
    global references
    if {![info exists references($order)]} {
        set references($order) [fixture::measure [referenceCurve $order $order]]
    }
    return $references($order)
}

proc referenceRaw {order} {
    reference $order
    return [fixture::path $order.raw]
}

# Power readings
# EMF of 1 V to 8 V in 1 V steps with 16 dB small-signal gain
proc knownSteps {} {
    set raw [fixture::path known.raw]
    if {![file exists $raw]} {
        set inputPowers [lmap emf {1 2 3 4 5 6 7 8} {expr {$emf ** 2 / 400.0 * 1e3}}]
        lassign [fixture::drive $inputPowers {1 1 1 1 0.9 0.8 0.7 0.6} 40] emf out
        fixture::transient known [list emf $emf out $out]
    }
    return [fixture::steps [fixture::measure $raw]]
}

test power-1 {1 V peak EMF behind 50 ohm reads 2.5 mW (3.979 dBm)} -body {
    fixture::near [dict get [knownSteps] 1 pin_dbm] [fixture::dbm 2.5] 0.01
} -result ok

test power-2 {3.16228 V peak on 50 ohm reads 100 mW} -body {
    fixture::near [dict get [knownSteps] 1 pout_dbm] 20.0 0.01
} -result ok

test power-3 {doubling the EMF reads 6.02 dB more input power} -body {
    set steps [knownSteps]
    fixture::near [expr {[dict get $steps 2 pin_dbm] - [dict get $steps 1 pin_dbm]}] \
        [expr {20 * log10(2)}] 0.01
} -result ok

# Compression point
test compression-1 {small-signal gain of the reference curve} -body {
    fixture::near [fixture::figure [reference ascending] gain_db] 20.0 0.01
} -result ok

test compression-2 {1 dB point between two steps, output referred} -body {
    fixture::near [fixture::figure [reference ascending] op1db_dbm] $expectedOutput 0.1
} -result ok

test compression-3 {1 dB point between two steps, input referred} -body {
    fixture::near [fixture::figure [reference ascending] ip1db_dbm] $expectedInput 0.1
} -result ok

test compression-4 {descending steps give the same gain} -body {
    fixture::near [fixture::figure [reference descending] gain_db] \
        [fixture::figure [reference ascending] gain_db] 0.001
} -result ok

test compression-5 {descending steps give the same 1 dB point} -body {
    fixture::near [fixture::figure [reference descending] op1db_dbm] \
        [fixture::figure [reference ascending] op1db_dbm] 0.001
} -result ok

test compression-6 {saturated power is the highest output of all steps} -body {
    set expected [fixture::dbm [expr {5 * $smallSignalGain * [lindex $ratios 6]}]]
    fixture::near [fixture::figure [reference descending] psat_dbm] $expected 0.01
} -result ok

test compression-7 {a curve that never compresses by 1 dB is an error} -body {
    lassign [fixture::drive $inputPowers {1 1 1 0.99 0.97 0.95 0.9 0.85} 100] emf out
    fixture::refused [fixture::measure [fixture::transient flat [list emf $emf out $out]]] \
        "*not bracketed*"
} -result {1 1}

test compression-8 {other -cycles, -window and -start read the same curve} -body {
    set raw [referenceCurve short ascending {cycles 12 start 1e-10}]
    set result [fixture::measure -cycles 12 -window 8 -start 1e-10 $raw]
    fixture::near [fixture::figure $result op1db_dbm] \
        [fixture::figure [reference ascending] op1db_dbm] 0.001
} -result ok

# Supply power and efficiency
set supplyCurrents {0.04 0.04 0.045 0.05 0.07 0.1 0.2 0.3}

test supply-1 {2.5 V at 40 mA reads 100 mW of DC power} -body {
    set raw [referenceCurve supply ascending [list supply $supplyCurrents]]
    fixture::near [fixture::figure [fixture::measure $raw] pdc_mw] 100.0 0.1
} -result ok

test supply-2 {PAE is the best (Pout - Pin) / Pdc over the steps} -body {
    set best -Inf
    foreach power $inputPowers ratio $ratios current $supplyCurrents {
        set efficiency [expr {100 * ($power * $smallSignalGain * $ratio - $power)
            / (2.5e3 * $current)}]
        set best [expr {max($best, $efficiency)}]
    }
    set raw [referenceCurve supply ascending [list supply $supplyCurrents]]
    set result [fixture::measure $raw]
    fixture::near [fixture::figure $result pae_pct] $best [expr {0.005 * $best}]
} -result ok

test supply-3 {lowest step Pdc is reported with descending steps too} -body {
    set raw [referenceCurve supplyDown descending [list supply [lreverse $supplyCurrents]]]
    fixture::near [fixture::figure [fixture::measure $raw] pdc_mw] 100.0 0.1
} -result ok

test supply-4 {a supply absorbing power is an error} -body {
    set raw [referenceCurve absorbing ascending [list supply [lrepeat 8 -0.04]]]
    fixture::refused [fixture::measure $raw] "*i(vcc)*"
} -result {1 1}

# Voltage stress
# With descending steps the top-Pin step is step 1, which peaks at 2 V EMF.
# Every vector gets a 10 V pedestal after step 1 that must not be seen.
set topEnd [expr {40 * $fixture::period}]
proc stressLet {name offset scale} {
    set pedestalStart [expr {$::topEnd + 5 * $fixture::period}]
    return "let $name = $offset + $scale * v(emf) + 10 * (time gt $pedestalStart)"
}
set stressLets [list \
    [stressLet vce_q1_s1 2.0 0.5] \
    [stressLet vce_q2_s3 2.0 0.8] \
    [stressLet vcb_q1_s1 1.0 0.25] \
    [stressLet vcb_q2_s3 0.5 0.1]]

proc stressFigures {name vectors} {
    set raw [referenceCurve $name descending [list lets $::stressLets \
        vectors [concat {v(emf) v(rfout) v(vcc) i(vcc)} $vectors]]]
    set figures [fixture::figures [fixture::measure $raw]]
    return [lmap name {vce_q1_s1_peak_v vce_q2_s3_peak_v vce_peak_v vcb_peak_v} {
        format %.2f [dict get $figures $name]
    }]
}

test stress-1 {worst Vce with the larger vector written first} -body {
    stressFigures stressLargeFirst {vce_q2_s3 vce_q1_s1 vcb_q1_s1 vcb_q2_s3}
} -result {3.00 3.60 3.60 1.50}

test stress-2 {worst Vce with the larger vector written second} -body {
    stressFigures stressLargeSecond {vce_q1_s1 vce_q2_s3 vcb_q2_s3 vcb_q1_s1}
} -result {3.00 3.60 3.60 1.50}

# Vectors
test vectors-1 {a rawfile without v(rfout) is an error} -body {
    set raw [referenceCurve noOutput ascending {vectors {v(emf) v(vcc) i(vcc)}}]
    fixture::refused [fixture::measure $raw] "*rfout*missing*"
} -result {1 1}

test vectors-2 {bare vector names (emf, rfout) are accepted} -body {
    set contents [fixture::readBytes [referenceRaw ascending]]
    set bare [fixture::writeBytes [fixture::path bare.raw] \
        [string map {\tv(emf)\t \temf\t \tv(rfout)\t \tRFOUT\t} $contents]]
    fixture::near [fixture::figure [fixture::measure $bare] op1db_dbm] \
        [fixture::figure [reference ascending] op1db_dbm] 1e-6
} -result ok

test vectors-3 {a transient shorter than the step schedule is an error} -body {
    set raw [referenceCurve shortRun ascending {stop 7.5}]
    fixture::refused [fixture::measure $raw] "*shorter*"
} -result {1 1}

# Options
test options-1 {a window reaching into the ramp is refused} -body {
    dict get [fixture::measure -window 39 [referenceRaw ascending]] status
} -result 1

test options-2 {an unknown option is refused} -body {
    dict get [fixture::measure -frequency 60e9 [referenceRaw ascending]] status
} -result 1

test options-3 {figures carry at least six significant digits} -body {
    set short {}
    foreach line [split [dict get [reference ascending] output] \n] {
        if {[regexp {^(\S+) = -?([0-9.]+)} $line -> name mantissa]} {
            set digits [string trimleft [string map {. {}} $mantissa] 0]
            if {[string length $digits] < 6} {
                lappend short $name
            }
        }
    }
    list [llength [fixture::figures [reference ascending]]] $short
} -result {12 {}}

fixture::cleanup
cleanupTests
