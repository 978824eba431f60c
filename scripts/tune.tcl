#!/usr/bin/env tclsh
# Nelder-Mead search of the matching networks, run as the tune bench (make tune)
#
# Each evaluation runs two decks in $SIGNOFF_DIR: the circuit part of
# benches/sparam.sp, and the output network alone for stage 3's load. Both
# include candidate.spice after $SIGNOFF_HEADER, so its .param lines override
# netlist/networks.spice. The search scores small-signal figures only, so a
# result must still be checked on the compression bench.
#
# Sourced by tests/tune.test for the neldermead namespace alone.

# ---------------------------------------------------------------------------
# Goals and bounds, written once
# ---------------------------------------------------------------------------

namespace eval tune {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # |S21| target at the corner the bench runs at (make tune: typical)
    variable gainTargetDb 28.25

    # Each goal: figure, kind, limit and scale in the figure's unit, weight.
    # gain_rms_db is the RMS distance of |S21| from gainTargetDb over gainBand.
    #   target  ((figure - limit) / scale)^2
    #   max     ((figure - limit) / scale)^2 when above the limit
    #   min     ((limit - figure) / scale)^2 when below the limit
    #   minsat  as min, but saturating at 16 (x^2 16 / (16 + x^2)): Rollett K
    #           swings by tens where the circuit is unstable, and a circuit
    #           far from stable must neither outweigh every other goal nor
    #           steer the search by that noise
    # The limits carry their margins: S11 1 dB inside -13 dB, K 0.5 above 1.
    variable goals [subst {
        gain_rms_db  max    0             0.5 1.0
        bw_low_ghz   max    52            1.0 1.0
        bw_high_ghz  min    70            1.0 1.0
        s11_max_db   max    -14           1.0 1.0
        k_min        minsat 1.5           0.5 1.0
        rload3_ohm   target 38            1.5 1.0
    }]

    # Frequencies (GHz): gain flat over gainBand, S11 over s11Band, K over
    # the whole sweep, the -3 dB edges searched outward from centre, the
    # stage 3 load at loadFrequency
    variable gainBand {57 64}
    variable s11Band {58 63}
    variable centre 60
    variable loadFrequency 60
    # 0.25 GHz steps, the grid of benches/sparam.sp
    variable sweep {437 1 110}

    # Every value of netlist/networks.spice: name, group, the bounds of the
    # search (searched on a log scale) or fixed, role. Caps: cap_cmim of
    # 5.8 to 37 um square. The inter-stage networks are held at the values
    # of the ground revision: searched again on the core drawn for its
    # currents, they drove stage 2 to 49.5 mA and stage 3 to 3.69 mA an
    # emitter at the rated input at fast_cold (doc/design_notes.md).
    variable coil {20e-12 300e-12}
    variable cap {50e-15 2e-12}
    variable parameters [subst {
        lstub1      input        {$coil}  "shunt at RFIN, grounds the pad"
        cblock_in   input        {$cap}   "DC block, series arm"
        lseries_in  input        {$coil}  "series arm"
        lstub2      input        {$coil}  "shunt at stage 1's base, feeds bias1"
        lcollector1 inter1       fixed    "stage 1 collector"
        cseries1    inter1       fixed    "series arm"
        lbase2      inter1       fixed    "shunt at stage 2's base, feeds bias2"
        lcollector2 inter2       fixed    "stage 2 collector"
        cseries2    inter2       fixed    "series arm"
        lbase3      inter2       fixed    "shunt at stage 3's base, feeds bias3"
        lchoke      output       {$coil}  "stage 3 collector feed from vccd3"
        cshunt_out  output       fixed    "harmonic short at stage 3's collector"
        lseries_out output       {$coil}  "series coil to the pad"
        cblock_out  output       fixed    "DC block"
    }]
    variable groupTitles {
        input  "input match"
        inter1 "inter-stage 1"
        inter2 "inter-stage 2"
        output "output match"
    }

    # Search: fixed budget of evaluations (each one run of both decks; the
    # start's figures and the final check add two more), the first simplex
    # 0.08 of each value's log range away from the start
    variable evaluations 600
    variable step 0.08
}

source [file join [file dirname [file normalize [info script]]] neldermead.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

# ---------------------------------------------------------------------------
# Decks and figures
# ---------------------------------------------------------------------------

proc tune::fail {message} {
    return -code error -errorcode {TUNE} $message
}

# SPICE number with an optional scale suffix
proc tune::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower $text]
    if {[string is double -strict $text]} {
        return [expr {double($text)}]
    }
    if {[regexp {^([-+0-9.e]+?)(meg|[tgkmunpf])[a-z]*$} $text -> mantissa suffix]
            && [string is double -strict $mantissa]} {
        return [expr {$mantissa * [dict get $scales $suffix]}]
    }
    fail "not a SPICE number: $text"
}

# .param values of a networks file, as a dict
proc tune::readNetworks {path} {
    set values [dict create]
    foreach line [split [deck::readFile $path] \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} {
            continue
        }
        foreach {- name value} [regexp -all -inline {(\w+)\s*=\s*(\S+)} $assignments] {
            dict set values [string tolower $name] [number $value]
        }
    }
    return $values
}

# Value as written: whole pH for coils, whole fF for caps
proc tune::spiceValue {value} {
    if {$value >= 1e-12} {
        set picofarads [expr {$value * 1e12}]
        if {abs($picofarads - round($picofarads)) < 1e-9} {
            return [format %dp [expr {round($picofarads)}]]
        }
    }
    return [format %df [expr {round($value * 1e15)}]]
}

proc tune::rounded {name value} {
    if {[string match c* $name]} {
        return [expr {round($value * 1e15) * 1e-15}]
    }
    return [expr {round($value * 1e12) * 1e-12}]
}

# A complete networks file; comment lines go under the header
proc tune::networksText {values comments} {
    variable parameters
    variable groupTitles
    set lines {
        "* Matching network values of Shurra"
        "* Generated by make tune (scripts/tune.tcl); edit the search there, not this file"
    }
    foreach comment $comments {
        lappend lines "* $comment"
    }
    foreach {group title} $groupTitles {
        set assignments {}
        foreach {name paramGroup bounds role} $parameters {
            if {$paramGroup eq $group} {
                lappend assignments "$name=[spiceValue [dict get $values $name]]"
            }
        }
        lappend lines "" "* $title" ".param [join $assignments]"
    }
    return "[join $lines \n]\n"
}

# The output network's parameters from its instance in netlist/shurra.spice,
# and the node order of bench_env in benches/env.inc
proc tune::outputInstance {root} {
    foreach line [split [deck::readFile [file join $root netlist shurra.spice]] \n] {
        if {[regexp -nocase {^\s*x\S*\s+.*\smatch_out\s+(.*)$} $line -> assignments]} {
            return $assignments
        }
    }
    fail "no match_out instance in netlist/shurra.spice"
}

proc tune::envNodes {root} {
    # the .subckt line with its continuation lines
    set header {}
    foreach line [split [deck::readFile [file join $root benches env.inc]] \n] {
        if {$header ne {}} {
            if {![regexp {^\+(.*)$} $line -> more]} {
                break
            }
            append header " $more"
        } elseif {[regexp -nocase {^\s*\.subckt\s+bench_env\s+(.*)$} $line -> rest]} {
            set header $rest
        }
    }
    if {$header eq {}} {
        fail "no bench_env subcircuit in benches/env.inc"
    }
    set nodes {}
    foreach word $header {
        if {[string first = $word] >= 0} {
            break
        }
        lappend nodes $word
    }
    return $nodes
}

proc tune::writeDecks {root dir} {
    variable sweep
    variable loadFrequency
    global env
    lassign $sweep points start stop
    set header [list \
        ".include \"$env(SIGNOFF_HEADER)\"" \
        ".include \"[file join $dir candidate.spice]\"" \
        ".include \"$env(SIGNOFF_NETLIST)\""]

    deck::writeFile [file join $dir tune_sp.sp] [join [list \
        "* Shurra network search: the S-parameter bench's circuit" \
        {*}$header \
        ".include \"[file join $root netlist shurra.spice]\"" \
        [deck::body [file join $root benches sparam.sp] circuit] \
        .control \
        "set num_threads=1" \
        "sp lin $points ${start}g ${stop}g" \
        "let ghz = real(frequency)/1e9" \
        "let s21 = db(s_2_1)" \
        "let s11 = db(s_1_1)" \
        "let delta = mag(s_1_1*s_2_2 - s_1_2*s_2_1)" \
        "let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + delta^2)/(2*mag(s_1_2*s_2_1))" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=12" \
        "wrdata tune_sp.txt ghz s21 s11 rollett" \
        .endc \
        .end] \n]\n

    # the env's RF output pad and port ground; every other env node grounded
    set nodes {}
    foreach node [envNodes $root] {
        lappend nodes [expr {$node in {rfout gout} ? $node : 0}]
    }
    if {"rfout" ni $nodes || "gout" ni $nodes} {
        fail "bench_env in benches/env.inc has no rfout or gout node"
    }
    deck::writeFile [file join $dir tune_load.sp] [join [list \
        "* Shurra network search: stage 3's collector load, the output network alone" \
        {*}$header \
        ".include \"[file join $root netlist match_out.spice]\"" \
        ".include \"[file join $root benches env.inc]\"" \
        "Xout c3 0 rfout 0 match_out [outputInstance $root]" \
        "Xenv $nodes bench_env" \
        "Rport rfout gout 50" \
        "Iprobe 0 c3 dc 0 ac 1" \
        .control \
        "set num_threads=1" \
        "set numdgt=12" \
        "ac lin 1 ${loadFrequency}g ${loadFrequency}g" \
        "let rload3_ohm = 1/real(1/v(c3))" \
        "print rload3_ohm" \
        .endc \
        .end] \n]\n
}

# Figures of one candidate (a dict of values)
proc tune::simulate {root dir values} {
    variable sweep
    variable gainBand
    variable s11Band
    variable centre
    deck::writeFile [file join $dir candidate.spice] [networksText $values {"candidate of the search"}]
    file delete [file join $dir tune_sp.txt]

    deck::run $dir tune_sp.sp
    set columns [deck::columns [file join $dir tune_sp.txt]]
    foreach name {ghz s21 s11 rollett} {
        if {![dict exists $columns $name]} {
            fail "tune_sp.txt has no $name column"
        }
    }
    set ghz [dict get $columns ghz]
    set s21 [dict get $columns s21]
    set s11 [dict get $columns s11]
    if {[llength $ghz] != [lindex $sweep 0]} {
        fail "tune_sp.txt holds [llength $ghz] points, not [lindex $sweep 0]"
    }

    set output [deck::run $dir tune_load.sp]
    if {![regexp -line {^rload3_ohm\s*=\s*(\S+)\s*$} $output -> rload]
            || ![string is double -strict $rload] || $rload != $rload} {
        fail "tune_load.sp printed no rload3_ohm"
    }

    set figures [dict create rload3_ohm $rload k_min [tcl::mathfunc::min {*}[dict get $columns rollett]]]
    set inGain {}
    set inS11 {}
    foreach f $ghz gain $s21 match $s11 {
        if {$f >= [lindex $gainBand 0] - 1e-6 && $f <= [lindex $gainBand 1] + 1e-6} {
            lappend inGain $gain
        }
        if {$f >= [lindex $s11Band 0] - 1e-6 && $f <= [lindex $s11Band 1] + 1e-6} {
            lappend inS11 $match
        }
    }
    set i60 [lsearch -real -sorted -increasing -bisect $ghz [expr {$centre + 1e-6}]]
    if {$i60 < 0 || abs([lindex $ghz $i60] - $centre) > 1e-6} {
        fail "the sweep has no $centre GHz point"
    }
    variable gainTargetDb
    set squares 0.0
    foreach gain $inGain {
        set squares [expr {$squares + ($gain - $gainTargetDb) ** 2}]
    }
    dict set figures gain_rms_db [expr {sqrt($squares / [llength $inGain])}]
    dict set figures s21_60g_db [lindex $s21 $i60]
    dict set figures s21_min_db [tcl::mathfunc::min {*}$inGain]
    dict set figures s21_max_db [tcl::mathfunc::max {*}$inGain]
    dict set figures s11_max_db [tcl::mathfunc::max {*}$inS11]

    # -3 dB edges as in benches/sparam.sp: the peak less 3 dB, searched
    # outward from the centre, interpolated between grid points
    set level [expr {[tcl::mathfunc::max {*}$s21] - 3}]
    set low $centre
    set high $centre
    if {[lindex $s21 $i60] >= $level} {
        set i $i60
        while {$i > 0 && [lindex $s21 $i-1] >= $level} {
            incr i -1
        }
        set low [lindex $ghz $i]
        if {$i > 0} {
            set low [expr {[lindex $ghz $i-1] + ([lindex $ghz $i] - [lindex $ghz $i-1])
                * ($level - [lindex $s21 $i-1]) / ([lindex $s21 $i] - [lindex $s21 $i-1])}]
        }
        set i $i60
        set last [expr {[llength $ghz] - 1}]
        while {$i < $last && [lindex $s21 $i+1] >= $level} {
            incr i
        }
        set high [lindex $ghz $i]
        if {$i < $last} {
            set high [expr {[lindex $ghz $i] + ([lindex $ghz $i+1] - [lindex $ghz $i])
                * ([lindex $s21 $i] - $level) / ([lindex $s21 $i] - [lindex $s21 $i+1])}]
        }
    }
    dict set figures bw_low_ghz $low
    dict set figures bw_high_ghz $high
    return $figures
}

# Cost of a set of figures, and its terms
proc tune::cost {figures} {
    variable goals
    set total 0.0
    set terms [dict create]
    foreach {name kind limit scale weight} $goals {
        set x [expr {([dict get $figures $name] - $limit) / $scale}]
        switch -- $kind {
            target {set term [expr {$x ** 2}]}
            max    {set term [expr {$x > 0 ? $x ** 2 : 0.0}]}
            min    {set term [expr {$x < 0 ? $x ** 2 : 0.0}]}
            minsat {set term [expr {$x < 0 ? 16 * $x ** 2 / (16 + $x ** 2) : 0.0}]}
            default {fail "goal $name: unknown kind $kind"}
        }
        set term [expr {$weight * $term}]
        dict set terms $name $term
        set total [expr {$total + $term}]
    }
    return [list $total $terms]
}

# Search coordinates: each free value's position in its log range, 0 to 1
proc tune::toValues {start coordinates} {
    variable parameters
    set values $start
    set index 0
    foreach {name group bounds role} $parameters {
        if {$bounds eq "fixed"} {
            continue
        }
        lassign $bounds low high
        set u [lindex $coordinates $index]
        dict set values $name [expr {$low * ($high / $low) ** $u}]
        incr index
    }
    return $values
}

proc tune::toCoordinates {values} {
    variable parameters
    set coordinates {}
    foreach {name group bounds role} $parameters {
        if {$bounds eq "fixed"} {
            continue
        }
        lassign $bounds low high
        set value [dict get $values $name]
        lappend coordinates [expr {min(max(log($value / $low) / log($high / $low), 0.0), 1.0)}]
    }
    return $coordinates
}

proc tune::describe {figures} {
    set parts {}
    foreach name {s21_60g_db s21_min_db s21_max_db gain_rms_db bw_low_ghz bw_high_ghz s11_max_db k_min rload3_ohm} {
        lappend parts "$name [format %.4g [dict get $figures $name]]"
    }
    return [join $parts ", "]
}

proc tune::objective {root dir start coordinates} {
    set figures [simulate $root $dir [toValues $start $coordinates]]
    return [lindex [cost $figures] 0]
}

proc tune::progress {count x f best} {
    if {$count == 1 || $count % 25 == 0} {
        puts "evaluation $count: cost [format %.5g $f], best [format %.5g $best]"
        flush stdout
    }
}

proc tune::main {} {
    variable parameters
    variable evaluations
    variable step
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            fail "$name is not set: run as the tune bench, make tune"
        }
    }
    variable root
    set dir $env(SIGNOFF_DIR)
    file mkdir $dir

    # start: the project's current values, every one of them known here
    set start [readNetworks [file join $root netlist networks.spice]]
    set names {}
    foreach {name group bounds role} $parameters {
        lappend names $name
        if {![dict exists $start $name]} {
            fail "netlist/networks.spice has no $name"
        }
    }
    foreach name [dict keys $start] {
        if {$name ni $names} {
            fail "netlist/networks.spice holds $name, which the search does not know"
        }
    }
    writeDecks $root $dir

    set startFigures [simulate $root $dir $start]
    lassign [cost $startFigures] startCost
    puts "start ([dict size $start] values, [llength [toCoordinates $start]] searched):\
        cost [format %.5g $startCost]; [describe $startFigures]"

    set result [neldermead::minimize [list tune::objective $root $dir $start] \
        [toCoordinates $start] -step $step \
        -lower [lrepeat [llength [toCoordinates $start]] 0.0] \
        -upper [lrepeat [llength [toCoordinates $start]] 1.0] \
        -maxEvaluations $evaluations -log tune::progress]

    # the result as written, simulated once more
    set values [toValues $start [dict get $result x]]
    foreach name [dict keys $values] {
        dict set values $name [rounded $name [dict get $values $name]]
    }
    set figures [simulate $root $dir $values]
    lassign [cost $figures] finalCost terms
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "?"}]
    deck::writeFile [file join $dir networks.spice] [networksText $values [list \
        "At $corner: [describe $figures]"]]
    puts "final: [describe $figures]"
    puts "final cost terms: [join [lmap {name term} $terms {format "%s %.4g" $name $term}] ", "]"

    foreach name {s21_60g_db s21_min_db s21_max_db gain_rms_db bw_low_ghz bw_high_ghz s11_max_db k_min rload3_ohm} {
        puts "$name = [format %.6g [dict get $figures $name]]"
    }
    puts "cost_start = [format %.6g $startCost]"
    puts "cost = [format %.6g $finalCost]"
    puts "evaluations = [dict get $result evaluations]"
    foreach {name group bounds role} $parameters {
        set value [dict get $values $name]
        if {[string match c* $name]} {
            puts "${name}_ff = [format %.0f [expr {$value * 1e15}]]"
        } else {
            puts "${name}_ph = [format %.0f [expr {$value * 1e12}]]"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {tune::main} message]} {
        puts stderr "tune: $message"
        exit 1
    }
}
