# Return crossings of scripts/ground.tcl, on small values.csv files

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
source [file join [file dirname [file normalize [info script]]] cases fixture.tcl]
source [file join $fixture::root scripts ground.tcl]

proc valuesFile {lines} {
    set path [fixture::path values.csv]
    set channel [open $path w]
    puts $channel "row,where,value,unit,netlist"
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# K falls through 1 between 1p and 2p; S12 passes -40 dB between 500f and 1p
set sweep {
    "rollett_k,tt lshared=0.0,80,,schematic"
    "rollett_k,tt lshared=500f,9,,schematic"
    "rollett_k,tt lshared=1p,1.2,,schematic"
    "rollett_k,tt lshared=2p,0.4,,schematic"
    "s12,tt lshared=0.0,-96,dB,schematic"
    "s12,tt lshared=500f,-45,dB,schematic"
    "s12,tt lshared=1p,-39,dB,schematic"
    "s12,tt lshared=2p,-35,dB,schematic"
    "s21_60g,tt lshared=2p,20,dB,schematic"
}

proc report {lines args} {
    set channel [open |[list [info nameofexecutable] [file join $fixture::root scripts ground.tcl] [valuesFile $lines] tt 4 {*}$args] r]
    set text [string trim [read $channel]]
    close $channel
    return $text
}

test known-crossings {K reaches 1 at 2 pH and S12 passes -40 dB at 1 pH} -body {
    report $sweep
} -result {tt lshared, rollett_k: 2 pH (held at 1 pH), s12: 1 pH (held at 0.5 pH)}

test both-orders {the same sweep written backwards gives the same crossings} -body {
    report [lreverse $sweep]
} -result {tt lshared, rollett_k: 2 pH (held at 1 pH), s12: 1 pH (held at 0.5 pH)}

test no-crossing {a sweep that holds both rows reports none up to its largest step} -body {
    report [lmap line $sweep {string map {,0.4, ,1.1, ,-39, ,-41, ,-35, ,-42,} $line}]
} -result {tt lshared, rollett_k: none up to 2 pH, s12: none up to 2 pH}

test device-return {the same sweep over ldevice, named as such, gives the same crossings} -body {
    report [lmap line $sweep {string map {lshared= ldevice=} $line}] ldevice
} -result {tt ldevice, rollett_k: 2 pH (held at 1 pH), s12: 1 pH (held at 0.5 pH)}

# K misses at the stiffest steps and holds from 2 pH, as a decoupling
# return does
set stiff {
    "rollett_k,tt ldecap=0.0,0.2,,schematic"
    "rollett_k,tt ldecap=1p,0.8,,schematic"
    "rollett_k,tt ldecap=2p,1.3,,schematic"
    "rollett_k,tt ldecap=5p,2,,schematic"
    "s12,tt ldecap=0.0,-55,dB,schematic"
    "s12,tt ldecap=1p,-52,dB,schematic"
    "s12,tt ldecap=2p,-50,dB,schematic"
    "s12,tt ldecap=5p,-48,dB,schematic"
}

test stiff-return {a return that misses when stiff gives the steps above that hold} -body {
    report $stiff ldecap
} -result {tt ldecap, rollett_k: already at 0 pH (held from 2 to 5 pH), s12: none up to 5 pH}

test stiff-return-backwards {the stiff sweep written backwards gives the same steps} -body {
    report [lreverse $stiff] ldecap
} -result {tt ldecap, rollett_k: already at 0 pH (held from 2 to 5 pH), s12: none up to 5 pH}

test held-between {a row held below and between its misses names each held step} -body {
    report [lmap line $stiff {string map {,0.2, ,1.2, ,0.8, ,0.5, ,1.3, ,1.4, ,2, ,0.9,} $line}] ldecap
} -result {tt ldecap, rollett_k: 1 pH (held at 0 pH, at 2 pH), s12: none up to 5 pH}

test other-parameter {a sweep over lshared read as one over ldecap is an error} -body {
    ground::main [list [valuesFile $sweep] tt 4 ldecap]
} -returnCodes error -match glob -result {*names no ldecap value}

test missing-file {a values.csv that is not there is an error} -body {
    ground::read [fixture::path absent.csv]
} -returnCodes error -match glob -result {*cannot be read}

test garbled-inductance {an lshared value that is not a SPICE number is an error} -body {
    ground::read [valuesFile {"rollett_k,tt lshared=2q,0.4,,schematic"}]
} -returnCodes error -match glob -result {*not a SPICE number}

test unswept {a values.csv without the sweep is an error} -body {
    ground::read [valuesFile {"rollett_k,tt,80,,schematic"}]
} -returnCodes error -match glob -result {*names no lshared value}

test short-sweep {a sweep missing a step is an error, not a shorter record} -body {
    ground::main [list [valuesFile [lrange $sweep 1 end]] tt 4]
} -returnCodes error -match glob -result {*3 rollett_k values, the sweep ran 4}

test other-corner {a values.csv of another corner is an error} -body {
    ground::main [list [valuesFile $sweep] fast_cold 4]
} -returnCodes error -match glob -result {*not fast_cold}

fixture::cleanup
cleanupTests
