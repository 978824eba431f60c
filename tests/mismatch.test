# Mismatch statistics of scripts/mismatch.tcl, on small values.csv files

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts mismatch.tcl]

proc valuesFile {lines} {
    set path [fixture::path values.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# 100, 104, 108, 112: mean 106, sample sigma sqrt(80/3)
proc fourSamples {order} {
    set lines {"pdc,tt,50,mW,schematic"}
    foreach value $order index {1 2 3 4} {
        lappend lines "pdc_mismatch,tt sample $index,$value,mW,schematic"
    }
    return $lines
}

test known-sigma {four samples of known mean and sample sigma; the typical row is left out} -body {
    set figures [mismatch::statistics [mismatch::samples [valuesFile [fourSamples {100 104 108 112}]] pdc_mismatch]]
    set sigma [expr {sqrt(80.0 / 3)}]
    list [dict get $figures count] [fixture::near [dict get $figures mean] 106 1e-9] \
        [fixture::near [dict get $figures sigma] $sigma 1e-9] \
        [fixture::near [dict get $figures bound] [expr {106 + 4.5 * $sigma}] 1e-9]
} -result {4 ok ok ok}

test both-orders {the same samples in reverse order give the same extremes and sigma} -body {
    set forward [mismatch::statistics [mismatch::samples [valuesFile [fourSamples {100 104 108 112}]] pdc_mismatch]]
    set reverse [mismatch::statistics [mismatch::samples [valuesFile [fourSamples {112 108 104 100}]] pdc_mismatch]]
    list [dict get $reverse lowest] [dict get $reverse highest] \
        [fixture::near [dict get $reverse sigma] [dict get $forward sigma] 1e-12]
} -result {100 112 ok}

test missing-file {a values.csv that is not there is an error} -body {
    mismatch::samples [fixture::path absent.csv] pdc_mismatch
} -returnCodes error -match glob -result {*cannot be read}

test garbled-value {a sample that is not a number is an error} -body {
    mismatch::samples [valuesFile {"pdc_mismatch,tt sample 1,104,mW,schematic" "pdc_mismatch,tt sample 2,1o4,mW,schematic"}] pdc_mismatch
} -returnCodes error -match glob -result {*is not a number}

test one-sample {a single sample gives no sigma} -body {
    mismatch::samples [valuesFile {"pdc_mismatch,tt sample 1,104,mW,schematic"}] pdc_mismatch
} -returnCodes error -match glob -result {*1 samples*}

fixture::cleanup
cleanupTests
