# Reading ngspice binary rawfiles, and refusing anything else

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts rawfile.tcl]

# Two steps is the smallest schedule that can hold a compression point. The
# flat one keeps its gain, so it never compresses; both share one schedule.
set outputs {compressed {2.0 10.0} flat {2.0 20.0}}

proc twoStepRaw {name} {
    set path [fixture::path $name.raw]
    if {![file exists $path]} {
        fixture::transient $name [list emf {0.2 2.0} out [dict get $::outputs $name] \
            supply {0.04 0.05}]
    }
    return $path
}

proc acRaw {} {
    set path [fixture::path ac.raw]
    if {![file exists $path]} {
        fixture::runDeck ac.sp [list @RAW@ $path]
    }
    return $path
}

proc measure {path} {
    twoStepRaw compressed
    fixture::measure $path [fixture::path compressed.schedule]
}

# Reader
test reader-1 {names and plot of a binary rawfile} -body {
    set plot [rawfile::transient [twoStepRaw compressed]]
    list [dict get $plot plotname] [dict get $plot names]
} -result {{Transient Analysis} {time v(vemf) v(vout) v(supply) i(vsupply)}}

test reader-2 {point-major data land in the right columns} -body {
    set columns [dict get [rawfile::transient [twoStepRaw compressed]] columns]
    set vcc [lsort -unique -real [dict get $columns v(supply)]]
    set current [lsort -real [dict get $columns i(vsupply)]]
    set times [dict get $columns time]
    list $vcc [format %.4f [lindex $current 0]] [format %.4f [lindex $current end]] \
        [expr {[lsort -real $times] eq $times}] [format %.4e [lindex $times end]]
} -result {2.5 -0.0500 -0.0400 1 1.3333e-09}

test reader-3 {the reader checks the header with its own error} -body {
    set path [fixture::writeBytes [fixture::path text.raw] "Title: x\nDate: y\n"]
    catch {rawfile::transient $path} message options
    list [dict get $options -errorcode] [string match "*header ends*" $message]
} -result {RAWFILE 1}

# Refused files
test refuse-1 {a missing rawfile} -body {
    fixture::refused [measure [fixture::path absent.raw]] "*no such file*"
} -result {1 1}

test refuse-2 {a truncated rawfile} -body {
    set contents [fixture::readBytes [twoStepRaw compressed]]
    set path [fixture::writeBytes [fixture::path truncated.raw] \
        [string range $contents 0 end-100]]
    fixture::refused [measure $path] "*truncated*"
} -result {1 1}

test refuse-3 {an ASCII rawfile} -body {
    set path [fixture::transient ascii {
        emf {0.2 2.0} out {2.0 10.0} filetype ascii
    }]
    fixture::refused [measure $path] "*ASCII*"
} -result {1 1}

test refuse-4 {a rawfile whose Binary: line is replaced} -body {
    set contents [fixture::readBytes [twoStepRaw compressed]]
    set path [fixture::writeBytes [fixture::path nobinary.raw] \
        [string map {\nBinary:\n \nBinarx:\n} $contents]]
    fixture::refused [measure $path] "*Binarx*"
} -result {1 1}

test refuse-5 {a file that is not a rawfile} -body {
    set path [fixture::writeBytes [fixture::path text.raw] "time vemf vout\n0 0 0\n"]
    fixture::refused [measure $path] "*not an ngspice rawfile*"
} -result {1 1}

test refuse-6 {an empty file} -body {
    fixture::refused [measure [fixture::writeBytes [fixture::path empty.raw] {}]] "*empty*"
} -result {1 1}

test refuse-7 {a complex plot} -body {
    fixture::refused [measure [acRaw]] "*complex*"
} -result {1 1}

# Files with several plots
test plots-1 {the last of two transient plots is measured} -body {
    set path [fixture::writeBytes [fixture::path flatThenCompressed.raw] \
        [fixture::readBytes [twoStepRaw flat]][fixture::readBytes [twoStepRaw compressed]]]
    fixture::near [fixture::figure [measure $path] op1db_dbm] \
        [fixture::figure [measure [twoStepRaw compressed]] op1db_dbm] 1e-6
} -result ok

test plots-2 {the last transient plot decides, even when it fails} -body {
    set path [fixture::writeBytes [fixture::path compressedThenFlat.raw] \
        [fixture::readBytes [twoStepRaw compressed]][fixture::readBytes [twoStepRaw flat]]]
    fixture::refused [measure $path] "*not bracketed*"
} -result {1 1}

test plots-3 {a complex plot after the transient is passed over} -body {
    set path [fixture::writeBytes [fixture::path compressedThenAc.raw] \
        [fixture::readBytes [twoStepRaw compressed]][fixture::readBytes [acRaw]]]
    fixture::near [fixture::figure [measure $path] op1db_dbm] \
        [fixture::figure [measure [twoStepRaw compressed]] op1db_dbm] 1e-6
} -result ok

fixture::cleanup
cleanupTests
