#!/usr/bin/env tclsh
# Behavioural model against the transistors at one corner (the model bench)
#
# Runs in $SIGNOFF_DIR: the S-parameter and compression benches on the
# corner's core netlist inside the variant's top level (the script's one
# argument, netlist/shurra.spice or netlist/shurra_hp.spice), the fit of
# model/shurra.va to them (its compression and lift, then the supply
# current's drive law from each step's DC power), and the model through the
# same steps: its output P1dB, which the row holds, and its DC power at the
# top step and peak PAE, printed beside the transistors'. Sourced by
# tests/model.test for the fit alone.

source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] neldermead.tcl]
source [file join [file dirname [file normalize [info script]]] compression.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    variable carrier 60e9
    variable sweep {437 1 110}

    # the model's ports, as the bench writes them into every instance
    variable rin 50.0
    variable rout 50.0

    # compression fit: search bounds, first simplex, budget and tolerance
    variable psatBounds {-30 40}
    variable kneeBounds {0 20}
    variable expansionBounds {0 5}
    variable expansionStarts {0.0 0.5 1.5}
    variable evaluations 3000
    variable tolerance 1e-7

    # drive law's shape: a grid of drive_shape values, then this many golden
    # sections of the interval around the grid's best
    variable shapeGrid {0 0.001 0.002 0.005 0.01 0.02 0.05 0.1 0.2 0.5 1 2 5 10 20 50 100}
    variable shapeSections 40
}

proc model::fail {message} {
    return -code error -errorcode {MODEL} $message
}

# ---------------------------------------------------------------------------
# Band shape
# ---------------------------------------------------------------------------

# Two equal resonators are 3 dB down where Q |f/fc - fc/f| = sqrt(sqrt(2) - 1)
proc model::quality {fc bw} {
    return [expr {sqrt(sqrt(2.0) - 1.0) * $fc / $bw}]
}

# |H| of one resonator at frequency f
proc model::resonator {fc bw f} {
    set detuning [expr {[quality $fc $bw] * ($f / $fc - $fc / $f)}]
    return [expr {1.0 / sqrt(1.0 + $detuning ** 2)}]
}

# Linear interpolation of y at x on an increasing grid
proc model::interpolate {xs ys x} {
    set index [lsearch -sorted -real -bisect $xs $x]
    if {$index < 0 || $index >= [llength $xs] - 1} {
        if {$x == [lindex $xs end]} {
            return [lindex $ys end]
        }
        fail "$x lies outside the sweep ([lindex $xs 0] to [lindex $xs end])"
    }
    set x0 [lindex $xs $index]
    set x1 [lindex $xs $index+1]
    set y0 [lindex $ys $index]
    set y1 [lindex $ys $index+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# Gain, centre and bandwidth from |S21| in dB against frequency in GHz: the
# -3 dB edges below the peak, found outward from the carrier, give the centre
# (their geometric mean) and the bandwidth, and the peak gain is set so the
# model's |S21| at the carrier is the transistors'
proc model::bandFit {ghz s21 {carrierGhz 60.0}} {
    if {[llength $ghz] != [llength $s21]} {
        fail "[llength $ghz] frequencies and [llength $s21] gains"
    }
    if {[llength $ghz] < 3} {
        fail "only [llength $ghz] points of |S21|"
    }
    foreach f $ghz gain $s21 {
        foreach value [list $f $gain] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                fail "|S21| data holds \"$value\", not a number"
            }
        }
    }
    set previous -Inf
    foreach f $ghz {
        if {$f <= $previous} {
            fail "frequencies do not increase at $f GHz"
        }
        set previous $f
    }
    if {[lindex $ghz 0] <= 0} {
        fail "frequencies must be positive"
    }

    set level [expr {[tcl::mathfunc::max {*}$s21] - 3.0}]
    set atCarrier [interpolate $ghz $s21 $carrierGhz]
    if {$atCarrier < $level} {
        fail [format "the carrier (%g GHz, %.2f dB) lies outside the -3 dB band of\
            the peak (%.2f dB)" $carrierGhz $atCarrier [expr {$level + 3}]]
    }

    # nearest grid point at or below the carrier, then outward
    set index [expr {max([lsearch -sorted -real -bisect $ghz $carrierGhz], 0)}]
    set low {}
    for {set i $index} {$i > 0} {incr i -1} {
        if {[lindex $s21 $i-1] < $level} {
            set low [interpolate [list [lindex $s21 $i-1] [lindex $s21 $i]] \
                [list [lindex $ghz $i-1] [lindex $ghz $i]] $level]
            break
        }
    }
    set high {}
    for {set i [expr {$index + 1}]} {$i < [llength $ghz]} {incr i} {
        if {[lindex $s21 $i] < $level} {
            set high [interpolate [list [lindex $s21 $i] [lindex $s21 $i-1]] \
                [list [lindex $ghz $i] [lindex $ghz $i-1]] $level]
            break
        }
    }
    if {$low eq {} || $high eq {}} {
        fail "the -3 dB band is not closed within the sweep\
            ([lindex $ghz 0] to [lindex $ghz end] GHz)"
    }

    set fc [expr {sqrt($low * $high) * 1e9}]
    set bw [expr {($high - $low) * 1e9}]
    set h [resonator $fc $bw [expr {$carrierGhz * 1e9}]]
    return [dict create gain_db [expr {$atCarrier - 20.0 * log10($h * $h)}] \
        fc $fc bw $bw carrier_db $atCarrier low_ghz $low high_ghz $high]
}

# ---------------------------------------------------------------------------
# Compression
# ---------------------------------------------------------------------------

# The envelope's gain against its small-signal gain at r2, the envelope's
# square against asat^2: the lift times the compression, and the compression
proc model::envelopeGain {knee expansion r2} {
    set compression [expr {(1.0 + $knee * $r2 + $r2 ** 2) ** -0.25}]
    set lift [expr {1.0 + $expansion * $r2 ** 2 / (1.0 + $r2 ** 2)}]
    return [list [expr {$lift * $compression}] $compression]
}

# asat of model/shurra.va: the saturated envelope over 1 + expansion
proc model::saturation {parameters} {
    variable rout
    dict with parameters {}
    return [expr {sqrt(2.0 * $rout * 1e-3 * 10.0 ** ($psat_dbm / 10.0)) / (1.0 + $expansion)}]
}

# Output power (W), phase turn (rad), the envelope's gain against its
# small-signal gain, the compression factor the phase follows, and r2 of the
# model at the carrier for an available input power pin (W) from rsource
# into rload
proc model::response {parameters pin rsource rload} {
    variable carrier
    variable rin
    variable rout
    set asat [saturation $parameters]
    dict with parameters {}
    set h [resonator $fc $bw $carrier]
    set gain [expr {10.0 ** ($gain_db / 20.0)}]

    set vin [expr {sqrt(8.0 * $rsource * $pin) * $rin / ($rsource + $rin)}]
    set envelope [expr {$gain * $h * $vin}]
    set r2 [expr {($envelope / $asat) ** 2}]
    lassign [envelopeGain $knee $expansion $r2] lifted compression
    set x2 [expr {$h * $lifted * $envelope}]
    set vload [expr {2.0 * $x2 * $rload / ($rout + $rload)}]
    set turn [expr {$ampm_deg * acos(-1) / 180.0 * (1.0 - $compression)}]
    return [list [expr {$vload ** 2 / (2.0 * $rload)}] $turn $lifted $compression $r2]
}

# The drive law's f(r2): 0 without drive, 1 where the envelope reaches asat
proc model::driveShape {shape r2} {
    return [expr {(1.0 + $shape) * $r2 / (1.0 + $shape * $r2)}]
}

# The model's supply current (A) at r2
proc model::supplyCurrent {parameters r2} {
    dict with parameters {}
    return [expr {$idc + $idrive * [driveShape $drive_shape $r2]}]
}

proc model::checkSteps {steps} {
    compression::checkFields $steps {pin pout phase} "the fit"
    foreach step $steps {
        if {[dict get $step pin] <= 0 || [dict get $step pout] <= 0} {
            fail "a compression step has no power (pin [dict get $step pin] W,\
                pout [dict get $step pout] W)"
        }
    }
    set sorted [lsort -real -index 1 [lmap step $steps {list $step [dict get $step pin]}]]
    set previous -Inf
    foreach entry $sorted {
        if {[lindex $entry 1] == $previous} {
            fail "two compression steps have the same input power"
        }
        set previous [lindex $entry 1]
    }
    return [lmap entry $sorted {lindex $entry 0}]
}

# The model's output P1dB (dBm) into rload: the first envelope, rising from
# none, where the envelope's gain is 1 dB under its small-signal gain. The
# lift may hold the gain above it for a while, so r2 is stepped up by
# factors of 1.25 from 1e-6 until the gain falls under, then bisected.
proc model::outputP1db {parameters rload} {
    variable carrier
    variable rout
    set asat [saturation $parameters]
    dict with parameters {}
    set h [resonator $fc $bw $carrier]
    set target [expr {10.0 ** -0.05}]
    set low 0.0
    set high 1e-6
    while {[lindex [envelopeGain $knee $expansion $high] 0] > $target} {
        set low $high
        set high [expr {$high * 1.25}]
        if {$high > 1e12} {
            fail "the model's gain never falls 1 dB"
        }
    }
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [envelopeGain $knee $expansion $middle] 0] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set r2 [expr {($low + $high) / 2.0}]
    set x2 [expr {$h * 10.0 ** (-1.0 / 20.0) * $asat * sqrt($r2)}]
    set vload [expr {2.0 * $x2 * $rload / ($rout + $rload)}]
    return [expr {10.0 * log10($vload ** 2 / (2.0 * $rload) / 1e-3)}]
}

# The model's output P1dB (dBm) as the row reads it: the model's response at
# the steps' input powers, read by compression.tcl's interpolation between
# the two steps around 1 dB; the closed form where those steps never
# compress by 1 dB
proc model::stepP1db {parameters steps rsource rload} {
    set steps [lsort -command compression::comparePower $steps]
    set modelSteps [lmap step $steps {
        dict create pin [dict get $step pin] \
            pout [lindex [response $parameters [dict get $step pin] $rsource $rload] 0]
    }]
    set lowest [lindex $modelSteps 0]
    set gain [expr {[dict get $lowest pout] / [dict get $lowest pin]}]
    if {[catch {compression::inputCompressionPoint $modelSteps $gain} inputPoint]} {
        return [outputP1db $parameters $rload]
    }
    return [expr {10.0 * log10($inputPoint * $gain * $compression::compressionLimit / 1e-3)}]
}

# The steps the law can follow, lowest input first: those up to the one of
# highest output. The law's output rises with the drive, so a step above it
# whose output has fallen lies outside it.
proc model::risingSteps {steps} {
    set steps [lsort -command compression::comparePower $steps]
    set peak 0
    set index 0
    foreach step $steps {
        if {[dict get $step pout] > [dict get [lindex $steps $peak] pout]} {
            set peak $index
        }
        incr index
    }
    return [lrange $steps 0 $peak]
}

# Largest rise of the gain (dB) from any step to one of higher input, 0 where
# it only falls
proc model::gainRise {steps} {
    compression::checkFields $steps {pin pout} "a gain rise"
    set lowest Inf
    set rise 0.0
    foreach step [lsort -command compression::comparePower $steps] {
        set gain [expr {10.0 * log10([dict get $step pout] / [dict get $step pin])}]
        set rise [expr {max($rise, $gain - $lowest)}]
        set lowest [expr {min($lowest, $gain)}]
    }
    return $rise
}

# Squared dB distance of the model's output power from every step, and, when
# the transistors' output P1dB is given, that of the model's P1dB as the row
# reads it from the same steps, weighted as all the steps together
proc model::cost {band rsource rload steps p1db coordinates} {
    lassign $coordinates psat knee expansion
    set parameters [dict merge $band [dict create psat_dbm $psat knee $knee \
        expansion $expansion ampm_deg 0.0]]
    set sum 0.0
    foreach step $steps {
        set pout [lindex [response $parameters [dict get $step pin] $rsource $rload] 0]
        set sum [expr {$sum + (10.0 * log10($pout / [dict get $step pout])) ** 2}]
    }
    if {$p1db ne {}} {
        set sum [expr {$sum + [llength $steps] * ([stepP1db $parameters $steps $rsource $rload] - $p1db) ** 2}]
    }
    return $sum
}

# Saturation, knee and expansion by least squares over every step's output
# power in dB (and the transistors' output P1dB, p1db in dBm, when given),
# then the AM-PM coefficient by linear least squares over the steps' phase
# turns from the lowest step. Saturation, knee and expansion trade against
# each other over a few steps, so the search runs from each of
# expansionStarts and keeps the lowest cost, the first on a tie; the first
# start has no expansion, so where the lift does not help the fit stays the
# compression alone.
proc model::compressionFit {band steps rsource rload {p1db {}}} {
    variable psatBounds
    variable kneeBounds
    variable expansionBounds
    variable expansionStarts
    variable evaluations
    variable tolerance
    set steps [checkSteps $steps]
    set band [dict filter $band key gain_db fc bw]

    set highest [tcl::mathfunc::max {*}[lmap step $steps {dict get $step pout}]]
    set lower [list [lindex $psatBounds 0] [lindex $kneeBounds 0] [lindex $expansionBounds 0]]
    set upper [list [lindex $psatBounds 1] [lindex $kneeBounds 1] [lindex $expansionBounds 1]]
    set best {}
    foreach expansion $expansionStarts {
        set start [list [expr {10.0 * log10($highest / 1e-3) + 1.0}] 0.5 $expansion]
        set result [neldermead::minimize [list model::cost $band $rsource $rload $steps $p1db] $start \
            -step {1.0 0.2 0.1} -lower $lower -upper $upper \
            -maxEvaluations $evaluations -tolerance $tolerance]
        if {$best eq {} || [dict get $result f] < [dict get $best f]} {
            set best $result
        }
    }
    lassign [dict get $best x] psat knee expansion
    set parameters [dict merge $band [dict create psat_dbm $psat knee $knee \
        expansion $expansion ampm_deg 0.0]]

    set lowest [lindex $steps 0]
    set lowestCompression [lindex [response $parameters [dict get $lowest pin] $rsource $rload] 3]
    set numerator 0.0
    set denominator 0.0
    foreach step $steps {
        set compression [lindex [response $parameters [dict get $step pin] $rsource $rload] 3]
        set weight [expr {$lowestCompression - $compression}]
        set turn [compression::wrap [expr {[dict get $step phase] - [dict get $lowest phase]}]]
        set numerator [expr {$numerator + $weight * $turn}]
        set denominator [expr {$denominator + $weight ** 2}]
    }
    set ampm [expr {$denominator > 0 ? $numerator / $denominator * 180.0 / acos(-1) : 0.0}]
    dict set parameters ampm_deg $ampm
    set squares 0.0
    foreach step $steps {
        set pout [lindex [response $parameters [dict get $step pin] $rsource $rload] 0]
        set squares [expr {$squares + (10.0 * log10($pout / [dict get $step pout])) ** 2}]
    }
    dict set parameters rms_db [expr {sqrt($squares / [llength $steps])}]
    return $parameters
}

# Root-mean-square distance (A) of the drive law of the given shape from the
# steps' supply currents, with idc taken from the lowest step and idrive by
# linear least squares; returns the distance, idc and idrive
proc model::driveResidual {shape r2s currents} {
    set f0 [driveShape $shape [lindex $r2s 0]]
    set i0 [lindex $currents 0]
    set numerator 0.0
    set denominator 0.0
    foreach r2 $r2s current $currents {
        set df [expr {[driveShape $shape $r2] - $f0}]
        set numerator [expr {$numerator + $df * ($current - $i0)}]
        set denominator [expr {$denominator + $df ** 2}]
    }
    if {$denominator <= 0} {
        fail "the steps' drive does not change, so no drive law can be fitted"
    }
    set idrive [expr {$numerator / $denominator}]
    set idc [expr {$i0 - $idrive * $f0}]
    set squares 0.0
    foreach r2 $r2s current $currents {
        set squares [expr {$squares + ($idc + $idrive * [driveShape $shape $r2] - $current) ** 2}]
    }
    return [list [expr {sqrt($squares / [llength $r2s])}] $idc $idrive]
}

# The supply-current law idc + idrive f(r2) from every step's DC power (pdc,
# W) at the supply vdd (V), for the fitted compression parameters: idc so the
# lowest step's current is met, idrive by linear least squares, and
# drive_shape from a grid refined by golden sections around its best point
proc model::driveFit {parameters steps rsource rload vdd} {
    variable shapeGrid
    variable shapeSections
    compression::checkFields $steps {pin pout pdc} "the drive fit"
    if {![string is double -strict $vdd] || !($vdd > 0)} {
        fail "a supply of \"$vdd\" V"
    }
    set steps [checkSteps $steps]
    set r2s [lmap step $steps {
        lindex [response $parameters [dict get $step pin] $rsource $rload] 4
    }]
    set currents [lmap step $steps {expr {[dict get $step pdc] / $vdd}}]

    set residuals [lmap shape $shapeGrid {lindex [driveResidual $shape $r2s $currents] 0}]
    set best [lsearch -exact -real $residuals [tcl::mathfunc::min {*}$residuals]]
    set low [lindex $shapeGrid [expr {max($best - 1, 0)}]]
    set high [lindex $shapeGrid [expr {min($best + 1, [llength $shapeGrid] - 1)}]]
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set shape [lindex $shapeGrid $best]
    set residual [lindex $residuals $best]
    for {set i 0} {$i < $shapeSections} {incr i} {
        set a [expr {$high - $ratio * ($high - $low)}]
        set b [expr {$low + $ratio * ($high - $low)}]
        set ra [lindex [driveResidual $a $r2s $currents] 0]
        set rb [lindex [driveResidual $b $r2s $currents] 0]
        if {$ra < $rb} {
            set high $b
        } else {
            set low $a
        }
        foreach candidate [list $a $b] value [list $ra $rb] {
            if {$value < $residual} {
                set shape $candidate
                set residual $value
            }
        }
    }
    lassign [driveResidual $shape $r2s $currents] residual idc idrive
    return [dict create idc $idc idrive $idrive drive_shape $shape drive_rms $residual]
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

proc model::header {} {
    global env
    return [list ".include \"$env(SIGNOFF_HEADER)\"" ".include \"$env(SIGNOFF_NETLIST)\""]
}

# the header and the variant's top level, for the transistor decks
proc model::circuitHeader {top} {
    return [list {*}[header] ".include \"[file normalize $top]\""]
}

proc model::writeTransistorDecks {dir top} {
    variable root
    variable sweep
    lassign $sweep points start stop
    set benches [file join $root benches]

    deck::writeFile [file join $dir transistor_sp.sp] [join [list \
        "* Shurra model bench: the S-parameter bench's circuit" \
        {*}[circuitHeader $top] \
        [deck::body [file join $benches sparam.sp] circuit] \
        .control \
        "set num_threads=1" \
        "sp lin $points ${start}g ${stop}g" \
        "let ghz = real(frequency)/1e9" \
        "let s21 = db(s_2_1)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=12" \
        "wrdata transistor_sp.txt ghz s21" \
        .endc \
        .end] \n]\n

    deck::writeFile [file join $dir transistor_steps.sp] [join [list \
        "* Shurra model bench: the compression bench" \
        {*}[circuitHeader $top] \
        [deck::body [file join $benches compression.sp]]] \n]\n
}

# The fitted instance parameters in the order of model/shurra.va
proc model::instanceParameters {parameters} {
    variable rin
    variable rout
    dict with parameters {}
    return [list rin $rin rout $rout gain_db $gain_db fc $fc bw $bw \
        psat_dbm $psat_dbm knee $knee ampm_deg $ampm_deg expansion $expansion \
        idc $idc idrive $idrive drive_shape $drive_shape]
}

proc model::writeModelDeck {dir parameters schedule} {
    variable root
    set lines [list "* fitted parameters and the transistor run's step levels"]
    foreach {name value} [instanceParameters $parameters] {
        lappend lines [format ".param model_%s=%.9g" $name $value]
    }
    set step 0
    foreach level [dict get $schedule levels] {
        lappend lines [format ".param p%d=%s" [incr step] $level]
    }
    deck::writeFile [file join $dir model.params] [join $lines \n]\n

    set bench [file join $root benches model.sp]
    deck::writeFile [file join $dir model_steps.sp] [join [list \
        "* Shurra model bench: the model through the transistor run's steps" \
        {*}[header] \
        [deck::body $bench circuit] \
        ".include \"[file join $dir model.params]\"" \
        [deck::body $bench control]] \n]\n
}

# The corner's model as a subcircuit for model/corners.spice (make fit),
# after a line naming what it was fitted to (scripts/corners.tcl reads it)
# and one giving the corner's supply, which the DC power is read at
proc model::writeCard {path corner parameters fitted vdd} {
    set assignments [lmap {name value} [instanceParameters $parameters] {
        format "%s=%.6g" $name $value
    }]
    deck::writeFile $path [join [list \
        "* fitted to $fitted" \
        "* $corner, supply $vdd V" \
        ".subckt shurra_$corner rfin rfout vcc ref" \
        "N1 rfin rfout vcc ref shurra_va [join [lrange $assignments 0 4]]" \
        "+ [join [lrange $assignments 5 end]]" \
        ".ends shurra_$corner"] \n]\n
}

# What the netlist signoff hands the bench is: signoff heads an extracted
# cell's netlist with "* CELL, extracted by the project"; the top level's
# name gives the variant
proc model::fittedTo {netlist top} {
    set variant [expr {[regexp {^shurra_(\w+)\.spice$} [file tail $top] -> name] ? $name : "base"}]
    set source schematic
    foreach line [split [deck::readFile $netlist] \n] {
        if {![string match {\**} $line]} {
            break
        }
        if {[regexp {^\* \S+, extracted by the project} $line]} {
            set source "extracted core"
        }
    }
    return "the $source of variant $variant"
}

proc model::figure {name value} {
    return [format "%s = %#.8g" $name $value]
}

proc model::main {top} {
    variable carrier
    global env
    if {![file isfile $top]} {
        fail "no top level $top"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists env($name)]} {
            fail "$name is not set; signoff runs this script as the model bench"
        }
    }
    set dir $env(SIGNOFF_DIR)
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "corner"}]

    # transistors
    writeTransistorDecks $dir $top
    deck::run $dir transistor_sp.sp
    set columns [deck::columns [file join $dir transistor_sp.txt]]
    foreach name {ghz s21} {
        if {![dict exists $columns $name]} {
            fail "transistor_sp.txt has no $name column"
        }
    }
    set band [bandFit [dict get $columns ghz] [dict get $columns s21] [expr {$carrier / 1e9}]]

    deck::run $dir transistor_steps.sp
    set schedulePath [file join $dir compression.schedule]
    puts "transistor steps"
    set transistor [compression::analyse $schedulePath [file join $dir compression.raw]]
    set schedule [compression::readSchedule $schedulePath]
    if {[dict get $schedule freq] != $carrier} {
        fail "the compression bench ran at [dict get $schedule freq] Hz, the model's carrier is $carrier Hz"
    }

    # fit, over the steps up to the highest output
    # the row judges the output P1dB, so the fit holds the model to it
    set fitted [risingSteps [dict get $transistor steps]]
    set parameters [compressionFit $band $fitted \
        [dict get $schedule rsource] [dict get $schedule rload] \
        [dict get [dict get $transistor figures] op1db_dbm]]
    set parameters [dict merge $parameters [driveFit $parameters $fitted \
        [dict get $schedule rsource] [dict get $schedule rload] $env(SIGNOFF_VDD)]]

    # model through the same steps
    writeModelDeck $dir $parameters $schedule
    deck::run $dir model_steps.sp
    puts "model steps"
    set model [compression::analyse $schedulePath [file join $dir model.raw]]
    writeCard [file join $dir shurra_$corner.spice] $corner $parameters \
        [fittedTo $env(SIGNOFF_NETLIST) $top] $env(SIGNOFF_VDD)

    set transistorPoint [dict get [dict get $transistor figures] op1db_dbm]
    set modelPoint [dict get [dict get $model figures] op1db_dbm]
    set transistorTop [lindex [dict get $transistor steps] end]
    set modelTop [lindex [dict get $model steps] end]
    puts [join [list \
        [figure fit_gain_db [dict get $parameters gain_db]] \
        [figure fit_fc_ghz [expr {[dict get $parameters fc] / 1e9}]] \
        [figure fit_bw_ghz [expr {[dict get $parameters bw] / 1e9}]] \
        [figure fit_psat_dbm [dict get $parameters psat_dbm]] \
        [figure fit_knee [dict get $parameters knee]] \
        [figure fit_expansion [dict get $parameters expansion]] \
        [figure fit_ampm_deg [dict get $parameters ampm_deg]] \
        [figure fit_steps [llength $fitted]] \
        [figure fit_rms_db [dict get $parameters rms_db]] \
        [figure fit_idc_ma [expr {[dict get $parameters idc] * 1e3}]] \
        [figure fit_idrive_ma [expr {[dict get $parameters idrive] * 1e3}]] \
        [figure fit_drive_shape [dict get $parameters drive_shape]] \
        [figure fit_drive_rms_ma [expr {[dict get $parameters drive_rms] * 1e3}]] \
        [figure transistor_gain_rise_db [gainRise [dict get $transistor steps]]] \
        [figure model_gain_rise_db [gainRise [dict get $model steps]]] \
        [figure transistor_pdc_top_mw [expr {[dict get $transistorTop pdc] * 1e3}]] \
        [figure model_pdc_top_mw [expr {[dict get $modelTop pdc] * 1e3}]] \
        [figure transistor_pae_pct [dict get [dict get $transistor figures] pae_pct]] \
        [figure model_pae_pct [dict get [dict get $model figures] pae_pct]] \
        [figure transistor_op1db_dbm $transistorPoint] \
        [figure model_op1db_dbm $modelPoint] \
        [figure op1db_error_db [expr {abs($modelPoint - $transistorPoint)}]]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh model_bench.tcl TOP"
        exit 1
    }
    if {[catch {model::main [lindex $argv 0]} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
