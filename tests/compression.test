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
        lassign [fixture::drive $inputPowers {1 1 1 1 0.9 0.8 0.6 0.4} 40] emf out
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

test compression-8 {other cycles, window and start in the schedule read the same curve} -body {
    set raw [referenceCurve short ascending {cycles 12 start 1e-10 schedule {window 8}}]
    fixture::near [fixture::figure [fixture::measure $raw] op1db_dbm] \
        [fixture::figure [reference ascending] op1db_dbm] 0.001
} -result ok

# Saturation
test saturation-1 {the top step's compression is printed: a ratio of 0.25 is 6.021 dB} -body {
    fixture::near [fixture::figure [reference descending] top_compression_db] \
        [expr {-10 * log10(0.25)}] 0.01
} -result ok

# The reference curve with its top step compressed by 2 dB only
proc shallowTop {} {
    set ratios [lreplace $::ratios end end [expr {10 ** -0.2}]]
    lassign [fixture::drive $::inputPowers $ratios $::smallSignalGain] emf out
    return [fixture::measure [fixture::transient shallow [list emf $emf out $out]]]
}

test saturation-2 {a top step compressed by 2 dB gives no saturated power, and says by how much} -body {
    set result [shallowTop]
    set depth {}
    regexp {compressed by ([-0-9.]+) dB} [dict get $result output] -> depth
    list [dict get $result status] [string match "*no saturated power*step 8*" \
        [dict get $result output]] [fixture::near $depth 2.0 0.01]
} -result {1 1 ok}

test saturation-3 {a refused saturated power leaves no figures behind} -body {
    regexp -line {^\S+ = } [dict get [shallowTop] output]
} -result 0

# Supply power and efficiency
set supplyCurrents {0.04 0.04 0.045 0.05 0.07 0.1 0.2 0.3}

test supply-1 {2.5 V at 40 mA reads 100 mW of DC power} -body {
    set raw [referenceCurve supply ascending [list supply $supplyCurrents]]
    fixture::near [fixture::figure [fixture::measure $raw] pdc_mw] 100.0 0.1
} -result ok

# Best (Pout - Pin) / Pdc over the reference steps with supplyCurrents at 2.5 V (%)
proc bestEfficiency {} {
    set best -Inf
    foreach power $::inputPowers ratio $::ratios current $::supplyCurrents {
        set efficiency [expr {100 * ($power * $::smallSignalGain * $ratio - $power)
            / (2.5e3 * $current)}]
        set best [expr {max($best, $efficiency)}]
    }
    return $best
}

test supply-2 {PAE is the best (Pout - Pin) / Pdc over the steps} -body {
    set raw [referenceCurve supply ascending [list supply $supplyCurrents]]
    set result [fixture::measure $raw]
    fixture::near [fixture::figure $result pae_pct] [bestEfficiency] [expr {0.005 * [bestEfficiency]}]
} -result ok

test supply-3 {lowest step Pdc is reported with descending steps too} -body {
    set raw [referenceCurve supplyDown descending [list supply [lreverse $supplyCurrents]]]
    fixture::near [fixture::figure [fixture::measure $raw] pdc_mw] 100.0 0.1
} -result ok

test supply-4 {a supply absorbing power is an error} -body {
    set raw [referenceCurve absorbing ascending [list supply [lrepeat 8 -0.04]]]
    fixture::refused [fixture::measure $raw] "*i(vsupply)*"
} -result {1 1}

test supply-5 {PAE is the same with the steps run in either order} -body {
    set ascending [fixture::figure [fixture::measure \
        [referenceCurve supply ascending [list supply $supplyCurrents]]] pae_pct]
    set descending [fixture::figure [fixture::measure \
        [referenceCurve supplyDown descending [list supply [lreverse $supplyCurrents]]]] pae_pct]
    list [fixture::near $descending $ascending [expr {1e-4 * $ascending}]] \
        [fixture::near $descending [bestEfficiency] [expr {0.005 * [bestEfficiency]}]]
} -result {ok ok}

# Voltage stress
# With descending steps the top-Pin step is step 1, which peaks at 2 V EMF.
# Every vector gets a 10 V pedestal after step 1 that must not be seen.
set topEnd [expr {40 * $fixture::period}]
proc stressLet {name offset scale} {
    set pedestalStart [expr {$::topEnd + 5 * $fixture::period}]
    return "let $name = $offset + $scale * vemf + 10 * (time gt $pedestalStart)"
}
set stressLets [list \
    [stressLet vce_q1_s1 2.0 0.5] \
    [stressLet vce_q2_s3 2.0 0.8] \
    [stressLet vcb_q1_s1 1.0 0.25] \
    [stressLet vcb_q2_s3 0.5 0.1]]

proc stressFigures {name vectors} {
    set raw [referenceCurve $name descending [list lets $::stressLets \
        vectors [concat {vemf vout v(supply) i(vsupply)} $vectors]]]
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
test vectors-1 {a rawfile without vout is an error} -body {
    set raw [referenceCurve noOutput ascending {vectors {vemf v(supply) i(vsupply)}}]
    fixture::refused [fixture::measure $raw] "*vout*missing*"
} -result {1 1}

test vectors-2 {the supply written bare (supply, vsupply#branch) is accepted} -body {
    set contents [fixture::readBytes [referenceRaw ascending]]
    set bare [fixture::writeBytes [fixture::path bare.raw] \
        [string map {\tv(supply)\t \tsupply\t \ti(vsupply)\t \tvsupply#branch\t} $contents]]
    file copy -force [fixture::path ascending.schedule] [fixture::path bare.schedule]
    fixture::near [fixture::figure [fixture::measure $bare] op1db_dbm] \
        [fixture::figure [reference ascending] op1db_dbm] 1e-6
} -result ok

# Schedule against rawfile
# Levels of the reference curve, as its deck scheduled them (dBm)
proc scheduledLevels {} {
    lassign [fixture::drive $::inputPowers $::ratios $::smallSignalGain] emf out
    return [lmap amplitude $emf {fixture::available $amplitude}]
}

test schedule-1 {a transient shorter than the schedule is refused} -body {
    set raw [referenceCurve shortRun ascending {stop 7.5}]
    fixture::refused [fixture::measure $raw] "*shorter*"
} -result {1 1}

test schedule-2 {a transient longer than the schedule is refused} -body {
    set schedule [fixture::schedule [fixture::path sevenSteps.schedule] \
        [list levels [lrange [scheduledLevels] 0 6]]]
    fixture::refused [fixture::measure [referenceRaw ascending] $schedule] "*longer*"
} -result {1 1}

# The off-level report of a refusal: step number and measured less scheduled (dB)
proc offLevel {result} {
    if {![regexp {step (\d+) has [-0-9.]+ dBm of available input power, scheduled [-0-9.]+ dBm \(([-+0-9.]+) dB} \
            [dict get $result output] -> step difference]} {
        return "no off-level report in: [dict get $result output]"
    }
    return [list [dict get $result status] $step [format %.2f $difference]]
}

test schedule-3 {a step scheduled 1 dB above what the rawfile holds is refused, by step and amount} -body {
    set levels [scheduledLevels]
    lset levels 4 [expr {[lindex $levels 4] + 1.0}]
    set schedule [fixture::schedule [fixture::path stepFiveHigh.schedule] [list levels $levels]]
    offLevel [fixture::measure [referenceRaw ascending] $schedule]
} -result {1 5 -1.00}

test schedule-4 {a schedule with half the source resistance reads every step 3.01 dB high} -body {
    set schedule [fixture::schedule [fixture::path halfSource.schedule] \
        [list levels [scheduledLevels] rsource 25]]
    offLevel [fixture::measure [referenceRaw ascending] $schedule]
} -result {1 1 3.01}

test schedule-5 {a step the rawfile holds within 0.01 dB of its level is accepted} -body {
    set levels [scheduledLevels]
    lset levels 4 [expr {[lindex $levels 4] + 0.01}]
    set schedule [fixture::schedule [fixture::path stepFiveNear.schedule] [list levels $levels]]
    fixture::near [fixture::figure [fixture::measure [referenceRaw ascending] $schedule] op1db_dbm] \
        [fixture::figure [reference ascending] op1db_dbm] 1e-6
} -result ok

test schedule-6 {a schedule reads the rawfile with its own load resistance: 25 ohm reads 3.01 dB more} -body {
    set schedule [fixture::schedule [fixture::path halfLoad.schedule] \
        [list levels [scheduledLevels] rload 25]]
    fixture::near [expr {[fixture::figure [fixture::measure [referenceRaw ascending] $schedule] op1db_dbm]
        - [fixture::figure [reference ascending] op1db_dbm]}] [expr {10 * log10(2)}] 0.001
} -result ok

# Schedule file
proc scheduleResult {name entries} {
    set schedule [fixture::schedule [fixture::path $name.schedule] \
        [dict merge [list levels [scheduledLevels]] $entries]]
    return [fixture::measure [referenceRaw ascending] $schedule]
}

test schedule-file-1 {a window reaching into the ramp is refused} -body {
    fixture::refused [scheduleResult wideWindow {window 39}] "*ramp*"
} -result {1 1}

test schedule-file-2 {an unknown schedule key is refused} -body {
    fixture::refused [scheduleResult unknownKey {extra {"frequency 60e9"}}] "*unknown schedule key*frequency*"
} -result {1 1}

test schedule-file-3 {a schedule of 8 steps with 9 step lines is refused} -body {
    fixture::refused [scheduleResult extraStep {extra {"step 9 -10"}}] "*8 steps and 9 step lines*"
} -result {1 1}

test schedule-file-4 {a schedule without its source resistance is refused} -body {
    set schedule [fixture::path noSource.schedule]
    set channel [open $schedule w]
    puts -nonewline $channel [string map {"rsource 50\n" {}} \
        [fixture::readBytes [fixture::path ascending.schedule]]]
    close $channel
    referenceRaw ascending
    fixture::refused [fixture::measure [referenceRaw ascending] $schedule] "*no rsource*"
} -result {1 1}

test schedule-file-5 {a missing schedule file is refused} -body {
    fixture::refused [fixture::measure [referenceRaw ascending] [fixture::path absent.schedule]] \
        "*no such schedule file*"
} -result {1 1}

test arguments-1 {a rawfile without a schedule is refused} -body {
    fixture::refused [fixture::run [referenceRaw ascending]] "*usage*"
} -result {1 1}

test output-1 {figures carry at least six significant digits} -body {
    set short {}
    foreach line [split [dict get [reference ascending] output] \n] {
        if {[regexp {^(\S+) = -?([0-9.]+)} $line -> name mantissa]} {
            set digits [string trimleft [string map {. {}} $mantissa] 0]
            if {[string length $digits] < 6} {
                lappend short $name
            }
        }
    }
    list [dict size [fixture::figures [reference ascending]]] $short
} -result {7 {}}

fixture::cleanup
cleanupTests
