# pa_core floorplan, drawn by Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pa_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists build]} {set build [file join $root build layout]}
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
file mkdir [file join $build devices]

# The kit's PCell library writes its preprocessed modules under fixed names
# in the temp folder, so two builds side by side (the fault copies) clashed
# there; each build keeps its own.
set env(TMPDIR) [file join $build tmp]
file mkdir $env(TMPDIR)
gds readonly true
gds rescale false
snap internal

# drawing primitives, in um from the current block's origin
set ox 0
set oy 0
proc origin {x y} {set ::ox $x; set ::oy $y}

proc device {name pcell params} {
    if {[lsearch [cellname list allcells] $name] >= 0} return
    # a warning on KLayout's stderr is no failure; a missing device is
    set gds [file join $::build devices $name.gds]
    file delete $gds
    exec -ignorestderr klayout -zz -rd pcell=$pcell -rd name=$name -rd params=$params \
        -rd out=[file join $::build devices] -r [file join $::root layout device.py]
    if {![file isfile $gds]} {
        error "KLayout wrote no $gds"
    }
    gds read $gds
}

proc at {x y} {return "[expr {$x + $::ox}]um [expr {$y + $::oy}]um"}

proc place {cell x y {orient ""}} {
    box {*}[at $x $y] {*}[at $x $y]
    getcell $cell child 0 0 {*}$orient
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box {*}[at $x1 $y1] {*}[at $x2 $y2]
    paint $layer
}

# via stack over one rectangle, from metal $from up to metal $to (1 to 7).
# Magic cuts a TopVia2 only in a box 1.9 um or more on each side.
# Magic sets the top vias' cuts inside the box by less than the top metals'
# enclosure rules ask, so metal6 and metal7 are drawn 0.5 um wider.
proc stack {from to x1 y1 x2 y2} {
    for {set level $from} {$level <= $to} {incr level} {
        set grow [expr {$level >= 6 ? 0.5 : 0}]
        rect metal$level [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]
    }
    for {set level $from} {$level < $to} {incr level} {
        rect via$level $x1 $y1 $x2 $y2
    }
}

# net name on drawn metal, for the nets that benches probe
proc tag {name layer x1 y1 x2 y2} {
    box {*}[at $x1 $y1] {*}[at $x2 $y2]
    label $name center $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name center $layer
    select area label
    port make
    select clear
}

# The current table (layout/currents.tcl): every strap, contact row and via
# array on a supply, ground, collector or emitter path takes its width or
# cut count from there.
source [file join $root layout currents.tcl]
set table [dict create]
set drawn [dict create]
foreach {name current layers sizes what} $current_table {
    if {[dict exists $table $name]} {
        error "$name is twice in the current table"
    }
    dict set table $name [dict create current $current layers $layers sizes $sizes]
}

proc entry {name field} {
    if {![dict exists $::table $name]} {
        error "$name is not in the current table"
    }
    return [dict get $::table $name $field]
}

# a metal's width from its table row
proc width {name {layer ""}} {
    set layers [entry $name layers]
    set sizes [entry $name sizes]
    if {$layer eq ""} {
        set layer [lindex $layers 0]
    }
    set index [lsearch -exact $layers $layer]
    if {$index < 0} {
        error "$name has no $layer in the current table"
    }
    return [lindex $sizes $index]
}

# Cuts Magic writes in a via box: as many as fit at the rule's pitch, with
# the wider spacing of large arrays once the box is that large both ways
# (border, cut, spacing, large spacing, large size, in um, from the kit's
# Magic cifoutput rules). Checked against the cuts of Magic's GDS on eight
# boxes of contact, Via1, Via2, TopVia1 and TopVia2, which it matched.
set cut_rules {
    cont {0 0.16 0.18 0.20 1.51}
    via1 {0.005 0.19 0.22 0.29 1.42}  via2 {0.005 0.19 0.22 0.29 1.42}
    via3 {0.005 0.19 0.22 0.29 1.42}  via4 {0.005 0.19 0.22 0.29 1.42}
    via5 {0.1 0.42 0.42 0.42 1e9}     via6 {0.5 0.9 1.06 1.06 1e9}
}

proc cuts_in {level w h} {
    lassign [dict get $::cut_rules $level] border cut space large big
    set pitch [expr {$cut + ($w >= $big && $h >= $big ? $large : $space)}]
    set count 1
    foreach side [list $w $h] {
        set n [expr {int(floor(($side - 2 * $border - $cut) / $pitch + 1e-6)) + 1}]
        set count [expr {$count * max($n, 0)}]
    }
    return $count
}

# A via box holds at least the cuts its table row counts on that level
proc check_cuts {name level x1 y1 x2 y2} {
    set layers [entry $name layers]
    set index [lsearch -exact $layers $level]
    if {$index < 0} {
        error "$name has no $level in the current table"
    }
    set need [lindex [entry $name sizes] $index]
    set have [cuts_in $level [expr {abs($x2 - $x1)}] [expr {abs($y2 - $y1)}]]
    if {$have < $need} {
        error "$name: the $level box holds $have cuts, the current table counts $need"
    }
    dict set ::drawn $name $level $have
}

# stack from the table: every via level it crosses is a row's count
proc stack_for {name from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        check_cuts $name via$level $x1 $y1 $x2 $y2
    }
    stack $from $to $x1 $y1 $x2 $y2
}

# one via level from the table, with both metals over the box
proc vias_for {name level x1 y1 x2 y2} {
    check_cuts $name via$level $x1 $y1 $x2 $y2
    rect metal$level $x1 $y1 $x2 $y2
    rect metal[expr {$level + 1}] $x1 $y1 $x2 $y2
    rect via$level $x1 $y1 $x2 $y2
}

# Straps. A run is a rectangle whose current flows along dir (h: along x,
# v: along y), centred on c across it and from a to b along it; runs are
# kept by name for the line and return inductances. A strap is a run whose
# width is its table row's.
set runs [dict create]
proc run {name layer dir c a b w} {
    set h [expr {$w / 2.0}]
    if {$dir eq "h"} {
        rect $layer $a [expr {$c - $h}] $b [expr {$c + $h}]
    } else {
        rect $layer [expr {$c - $h}] $a [expr {$c + $h}] $b
    }
    if {![dict exists $::runs $name]} {
        dict set ::runs $name [list $layer [expr {abs($b - $a)}] $w]
    }
}

proc strap {name layer dir c a b} {
    run $name $layer $dir $c $a $b [width $name $layer]
    dict set ::drawn $name $layer [width $name $layer]
}

# devices
proc devices {} {
    device npn_1 npn13G2 "Nx=1"
    device npn_2 npn13G2 "Nx=2"
    device npn_8 npn13G2 "Nx=8"
    device ptap ptap1 "w=1u;l=6u"
    device cap_base cmim "w=25.81u;l=25.81u"
    device cap_dec cmim "w=36.5u;l=36.5u"
    device cap_vccd cmim "w=44.7u;l=44.7u"
    device tile cmim "w=70.71u;l=70.71u"
    device res_base rppd "w=3.1u;l=0.5u;b=0"
    device res_replica rppd "w=1.56u;l=0.5u;b=0"
    device res_damp rppd "w=10u;l=0.89u;b=0"
    device res_iso rppd "w=5u;l=0.7u;b=0"
    device res_r1 rppd "w=0.5u;l=5u;b=0"
    device res_r2 rppd "w=0.5u;l=30u;b=0"
    device res_vdamp rppd "w=60u;l=0.65u;b=0"
    foreach k {1 2 3} {
        lassign [dict get $::feeds $k] w l
        device res_feed_$k rsil "w=${w}u;l=${l}u"
    }
}

# Q1 row: eight Nx=2 devices mirrored about the replicas QRa and QRb, which
# sit at the row's centroid. Each entry is cell, origin x, mirror.
set q1_row {
    npn_2  3.35 ""  npn_2 12.90 ""  npn_2 22.45 ""  npn_2 32.00 ""
    npn_1 41.55 ""  npn_1 49.25 h
    npn_2 58.80 h   npn_2 68.35 h   npn_2 77.90 h   npn_2 87.45 h
}

# strip centre of an npn: Nx=2 strips run 1.85 um to one side of the origin
proc strip_x {cell x flip} {
    if {$cell eq "npn_1"} {return $x}
    return [expr {$flip eq "h" ? $x - 0.925 : $x + 0.925}]
}

# Cascode, in its own coordinates, $::lift above the stage's origin: Q1 row
# at y = 0 over its base resistors, the Q2 pair at y = 11.1, the base caps
# over the row's ends and Rdamp under the right one, so that the row sits
# 25 um under the core's top edge (y = $top here) and its return to the
# device ground pin is short.
proc cascode {prefix top} {
    foreach {cell x flip} $::q1_row {
        place $cell $x 0 $flip
        set xc [strip_x $cell $x $flip]
        if {$cell eq "npn_2"} {
            # collector: a pad over the device's strip, three via rows, and a
            # riser up to the mid bus
            set pad [expr {[width q1_collector_m1] / 2.0}]
            rect metal1 [expr {$xc - $pad}] 1.02 [expr {$xc + $pad}] 2.1
            dict set ::drawn q1_collector_m1 metal1 [width q1_collector_m1]
            vias_for q1_collector_v1 1 [expr {$xc - $pad + 0.1}] 1.05 [expr {$xc + $pad - 0.1}] 2.07
            strap q1_collector_m2 metal2 v $xc 1.05 4.6

            # base down to its own resistor, whose foot sits on the b bar
            place res_base [expr {$xc - 1.55}] -9.0
            rect metal1 [expr {$xc - 1.5}] -8.37 [expr {$xc + 1.5}] -1.02
            rect via1 [expr {$xc - 1.4}] -9.38 [expr {$xc + 1.4}] -9.18

            # emitters straight up to the ground plane
            stack_for q1_emitter 2 5 [expr {$xc - 1.8}] -0.7 [expr {$xc + 1.8}] 0.7
        } else {
            # replica: base down to its resistor; collector up through two
            # via rows to a metal2 pad, over to its jumper beside the device
            # and down the jumper to the iin bar under the stage's b bar
            set side [expr {$flip eq "h" ? -1 : 1}]
            set inner [expr {$xc + $side * 1.2}]
            set outer [expr {$inner + $side * [width qr_collector_m1]}]
            place res_replica [expr {$xc - 0.78}] -9.0
            rect metal1 [expr {$xc - 0.7}] -8.37 [expr {$xc + 0.7}] -1.02
            set pad [expr {[width qr_pad_m1] / 2.0}]
            rect metal1 [expr {$xc - $pad}] 1.01 [expr {$xc + $pad}] 1.8
            dict set ::drawn qr_pad_m1 metal1 [width qr_pad_m1]
            vias_for qr_collector_v1 1 [expr {$xc - 0.9}] 1.04 [expr {$xc + 0.9}] 1.75
            strap qr_collector_m2 metal2 h [expr {1.04 + [width qr_collector_m2] / 2.0}] [expr {$xc - $side * $pad}] $outer
            vias_for qr_jumper_v1 1 $inner 1.04 $outer 2.6
            set bar [expr {$::iin_y - $::lift}]
            strap qr_collector_m1 metal1 v [expr {($inner + $outer) / 2.0}] [expr {$bar - 1.95}] 2.6
            vias_for qr_jumper_v1 1 $inner [expr {$bar - 1.95}] $outer [expr {$bar + 1.95}]
            # the base resistor's foot to the jumper
            rect metal1 $xc -9.43 $inner -9.13
            stack_for qr_emitter 2 5 [expr {$xc - 0.7}] -0.6 [expr {$xc + 0.7}] 0.6
        }
    }

    # mid bus: metal2, metal3 and metal4 side by side over the whole row,
    # joined along their length
    set bus [width mid_bus metal2]
    foreach layer {metal2 metal3 metal4} {
        strap mid_bus $layer h [expr {4.5 + $bus / 2.0}] 0.5 90.3
    }
    foreach level {2 3} {
        check_cuts mid_bus_vias via$level 0.5 4.5 90.3 [expr {4.5 + $bus}]
        rect via$level 0.5 4.5 90.3 [expr {4.5 + $bus}]
    }

    # b bar, metal2 and metal3 side by side under the base resistors, and
    # the b strap from its left end up to the top edge
    foreach layer {metal2 metal3} {
        run b_bar $layer h -11.5 -9.5 91.0 5.0
    }
    rect via2 -9.5 -14.0 91.0 -9.0
    stack 2 7 -9.5 -10.45 -6.0 -8.45
    run b_strap metal7 v -7.75 -10.95 $top 4.5

    # Emitter sheet over the row. The substrate ties at its ends belong to
    # vsub alone, so they drop on metal4 to the vsub line under the stage.
    rect metal3 -0.5 -4.0 91.3 3.9
    # The right one runs under the row on metal4 to the left one, so
    # that only one line drops, clear of the supply feeds.
    set line [expr {$::vsub_y - $::stage_y - $::lift}]
    foreach x {-2.4 92.2} {
        place ptap $x -3.0
        stack 1 4 $x -3.0 [expr {$x + 1.0}] 3.0
    }
    rect metal4 92.2 -8.0 93.2 -3.0
    rect metal4 -2.4 -8.0 93.2 -7.0
    rect metal4 -2.4 $line -1.4 -3.0
    stack 2 4 -2.4 $line -1.4 [expr {$line + 2.0}]

    # Q2 pair, mirrored: each half's emitter strip down to the mid bus, its
    # collector through a pad with two via rows and a stack to the TopMetal2
    # bar, and c from the bar's middle up to the top edge
    place npn_8 28.6 11.1
    place npn_8 62.2 11.1 h
    set pad [expr {[width q2_collector_m1] / 2.0}]
    foreach {x1 x2} {28.0 42.2 48.6 62.8} {
        set xm [expr {($x1 + $x2) / 2.0}]
        strap q2_emitter_m2 metal2 v $xm 6.9 11.0
        rect metal1 [expr {$xm - $pad}] 12.12 [expr {$xm + $pad}] 13.3
        dict set ::drawn q2_collector_m1 metal1 [width q2_collector_m1]
        vias_for q2_collector_v1 1 $x1 12.15 $x2 12.86
        strap q2_collector_m2 metal2 v $xm 12.15 13.5
        stack_for q2_collector 2 7 $x1 13.5 $x2 17.5
    }
    strap q2_collector_bar metal7 h 15.5 27.5 63.3
    strap c_strap metal7 v 45.4 18.0 $top

    # Q2 bases joined, then to the base caps over the row's ends
    rect metal1 42.5 9.84 48.3 10.08
    place cap_base -2.66 -8.0
    place cap_base 67.65 -8.0
    rect metal1 24.0 9.84 27.7 10.08
    rect metal1 63.1 9.84 66.8 10.08
    stack 1 6 24.0 9.46 25.0 10.46
    stack 1 6 65.8 9.46 66.8 10.46
    rect metal6 20.0 8.96 25.5 10.96
    rect metal6 65.3 8.96 70.8 10.96

    # Rdamp from cas to the held base, under the right base cap: its top to
    # the cap's plate, its foot to the cas line on the right
    place res_damp 70.0 -20.0
    rect metal1 70.02 -16.8 79.98 -18.98
    stack 1 6 71.0 -17.8 79.0 -16.8
    rect metal6 70.5 -18.3 79.5 -6.0
    rect metal6 70.5 -6.0 72.5 10.96
    rect metal1 70.02 -22.5 79.98 -20.13
    stack 1 6 71.0 -22.5 79.0 -21.5

    # Device ground on metal5. Under the caps their bottom plates; across
    # the row below Q2, and up between Q2's halves to a band over Q2; up the
    # row's left end and its right cap to the pin band along the top edge.
    # Metal5 wider than 30 um outside a MIM needs slits, so no part is.
    set band [expr {$top - 5.0}]
    rect metal5 -3.26 -10.5 94.06 -8.6
    rect metal5 23.75 -10.5 67.05 9.2
    rect metal5 25.5 9.2 65.3 12.8
    strap vss_row metal5 h -0.65 -3.26 94.06
    strap vss_left metal5 v 10.245 0 $band
    strap vss_centre metal5 v 45.4 9.0 18.5
    rect metal5 25.5 18.2 65.3 $band
    strap vss_right metal5 v 80.555 0 $band
    strap vss_band metal5 v 22.18 $band $top

    tag ${prefix}_xcascode_mid metal2 45.0 5.5 46.0 6.0
    tag ${prefix}_xcascode_casb metal1 45.0 9.9 46.0 10.0
    tag ${prefix}_xcascode_ba metal1 3.8 -5.0 4.8 -4.0
    tag ${prefix}_xcascode_bh metal1 86.0 -5.0 87.0 -4.0
    tag ${prefix}_xbias_bra metal1 41.3 -5.0 41.8 -4.0
}

# One stage, in its own coordinates: the cascode lifted above the origin,
# its bias decap at the top edge on the left, the replica bias and cascode
# bias below; each stage's pins at y = 43
proc stage {index} {
    set prefix xstage${index}
    set top [expr {$::core_h - $::stage_y}]
    lassign [list $::ox $::oy] x0 y0
    origin $x0 [expr {$y0 + $::lift}]
    cascode $prefix [expr {$top - $::lift}]
    origin $x0 $y0

    tag ${prefix}_cas metal6 96.5 -10.0 97.5 -9.0
    tag ${prefix}_xcasbias_mba metal1 22.0 -28.0 23.0 -27.76
    tag ${prefix}_xcasbias_mm metal3 19.5 -40.0 20.5 -39.0
    tag ${prefix}_xcasbias_mbb metal1 22.0 -64.12 23.0 -63.88

    # bias decap with its pin line just above it
    place cap_dec -49.1 1.4
    stack 6 7 -32.5 39.5 -28.5 41.5
    rect metal6 -33.0 37.5 -28.0 39.5
    run bias_pin metal7 v -30.5 39.0 $top 5.0

    # iin: the mirror's lane up to the iin bar, which feeds both replicas'
    # jumpers and the top of Riso
    strap ob_lane metal4 v [expr {34.6 + [width ob_lane] / 2.0}] -70.0 -11.6
    stack_for iin_drop 1 4 34.6 -13.9 [expr {34.6 + [width ob_lane]}] -11.6
    strap iin_bar metal2 h $::iin_y 34.6 48.3
    place res_iso 36.0 -15.0
    rect metal1 36.02 -14.17 40.98 -11.9

    # bias: Riso's foot along under the stage and up to the bias decap
    rect metal1 36.02 -17.0 40.98 -15.13
    stack 1 6 38.0 -17.0 40.5 -16.0
    rect metal6 -35.0 -17.5 41.0 -15.5
    rect metal6 -35.0 -17.5 -31.0 3.0

    # iin_c: the mirror's lane, Riso_c top, QMa collector and R1a top
    place res_iso 50.5 -15.0
    rect via1 50.6 -14.12 52.0 -13.92
    rect metal2 49.0 -14.2 52.0 -13.85
    rect metal2 49.0 -20.0 50.0 -13.85
    rect metal2 19.1 -20.0 50.0 -19.2
    stack_for oc_drop 2 4 44.0 -20.1 [expr {44.0 + [width oc_lane]}] -19.1
    strap oc_lane metal4 v [expr {44.0 + [width oc_lane] / 2.0}] -70.0 -19.1

    # cas: Riso_c foot to its decap, and up the right side to Rdamp's foot
    rect metal1 50.52 -17.0 55.48 -15.13
    stack 1 6 51.0 -17.0 55.0 -16.0
    rect metal6 50.5 -17.5 60.0 -15.5
    place cap_dec 57.5 -49.5
    rect metal6 93.0 -30.0 98.0 -26.0
    rect metal6 96.0 -30.0 98.0 -3.0
    rect metal6 70.5 -5.0 98.0 -3.0

    # cascode bias: QMa over QMb, each with its R1 beside it and its R2
    # running down the column to the right
    place npn_1 20.0 -24.0
    place npn_1 20.0 -60.5
    place res_r1 25.0 -27.6
    place res_r1 25.0 -63.72
    place res_r2 27.5 -58.16
    place res_r2 30.0 -63.72

    # QMa collector to iin_c and R1a
    rect metal1 19.1 -22.99 20.9 -21.0
    vias_for qma_collector_v1 1 19.2 -21.8 20.8 -21.2
    rect metal2 19.1 -21.9 20.9 -19.2
    rect metal1 19.1 -22.47 25.48 -22.17

    # mba: QMa base, R1a foot, R2a top
    rect metal1 19.1 -28.03 20.9 -25.02
    rect metal1 19.1 -28.03 27.98 -27.73

    # mm: QMa emitter down to QMb collector, R1b top, R2a foot and Cmm
    stack_for qma_emitter 2 3 19.3 -24.6 20.7 -23.4
    rect metal3 19.1 -58.0 20.9 -23.3
    rect metal1 19.1 -59.49 20.9 -57.2
    stack_for qmb_collector 1 3 19.1 -58.0 20.9 -57.3
    rect metal1 19.1 -58.59 27.98 -58.29

    # mbb: QMb base, R1b foot, R2b foot
    rect metal1 19.1 -64.15 20.9 -61.52
    rect metal1 19.1 -64.15 30.48 -63.85

    # QMb emitter and R2b top to ground
    stack_for qmb_emitter 2 5 19.3 -61.2 20.7 -59.8
    stack 1 5 30.0 -33.8 31.5 -32.6

    # Cmm, on the ground plane left of the multipliers, and Ctop beside it
    # with the two bottom plates joined
    place cap_base -12.0 -62.0
    place cap_base -40.0 -62.0
    rect metal5 -14.0 -62.0 -12.0 -36.2

    # Device ground: metal5 straps from Cmm, QMb and R2b and from the cas
    # decap up to the cascode's plane, clear of Rdamp's stacks. Metal5 wider
    # than 30 um outside a MIM needs slits, so no strap is.
    rect metal5 14.0 -62.0 33.0 -59.0
    strap bias_ground metal5 v [expr {33.0 - [width bias_ground] / 2.0}] -62.0 -10.5
    rect metal5 -3.26 -12.0 33.0 -10.5
    rect metal5 56.9 -15.4 94.06 -10.5
    # Strips 1 um apart, each under 30 um wide.
    set lifted [expr {$::lift - 10.5}]
    foreach {x1 x2} {-3.26 22.0 23.0 46.0 47.0 69.5 79.5 94.06} {
        rect metal5 $x1 -10.5 $x2 $lifted
    }
    rect metal5 70.5 -10.5 79.5 -5.0
    rect metal5 70.5 1.7 79.5 $lifted

    # the left strip past the bias decap's plate to the pin band, clear of
    # the b strap's foot
    rect metal5 -12.6 10.0 -5.0 $top
    rect metal5 -12.6 10.0 -3.26 17.0

    # mm up beside Cmm to its top plate
    rect metal3 15.5 -46.0 20.9 -44.0
    stack 3 6 15.5 -46.0 17.5 -44.0
    rect metal6 13.0 -46.5 18.0 -43.5

    # iin_c over to Ctop's top plate. The stack sits below the iin_c strip
    # to keep its metal6 2 um from the bias line, where TM1.b asks 1.64 um.
    rect metal2 22.0 -22.0 24.0 -19.2
    stack 2 6 22.0 -22.0 24.0 -20.0
    rect metal6 -20.0 -22.5 24.5 -19.5
    rect metal6 -20.0 -38.0 -16.0 -19.5
}

# An rsil supply feed of width w (um), its body from y0, one head to vccd
# and the other to the vcc bus: each head's metal1 drawn out over its full
# width to a via stack, the bus end on TopMetal2 down across the vsub line
# to the bus, the vccd end on TopMetal1. Stage k's rows: sk_feed_*.
proc feed {k cell x w l y0} {
    place $cell $x $y0
    set x1 [expr {$x + 1.0}]
    set x2 [expr {$x + $w - 1.0}]
    set top [expr {$y0 + $l}]
    dict set ::drawn s${k}_feed_cont cont [expr {int(floor(($w - 0.14 + 0.18) / 0.34 + 1e-6))}]
    if {[dict get $::drawn s${k}_feed_cont cont] < [width s${k}_feed_cont]} {
        error "s${k}_feed_cont: the head's contact bar holds fewer contacts than the current table counts"
    }
    strap s${k}_feed_m1 metal1 v [expr {$x + $w / 2.0}] [expr {$top + 0.07}] [expr {$top + 3.9}]
    stack_for s${k}_feed_head 1 6 $x1 [expr {$top + 0.9}] $x2 [expr {$top + 3.9}]
    strap s${k}_feed_m1 metal1 v [expr {$x + $w / 2.0}] [expr {$y0 - 3.9}] [expr {$y0 - 0.07}]
    stack_for s${k}_feed_foot 1 7 $x1 [expr {$y0 - 3.9}] $x2 [expr {$y0 - 0.9}]
    strap s${k}_feed_m7 metal7 v [expr {$x + $w / 2.0}] [expr {$::bus_y - $::stage_y}] [expr {$y0 - 0.9}]
    return [list $x1 $x2 [expr {$top + 3.9}]]
}

# vccd decap of stages 1 and 2 at the vccd pin, fed by the rsil below it
proc decap {k w l} {
    place cap_vccd 101.0 -10.8
    stack_for s${k}_vccd_pin 6 7 118.5 35.5 125.5 41.5
    strap s${k}_vccd_m6 metal6 v 122.0 33.0 35.5
    strap s${k}_vccd_strap metal7 v 122.0 35.0 43.0
    run vssdec_pin_$k metal5 v 136.0 34.0 43.0 12.0

    # rsil feed, vccd at its head and the vcc bus at its foot
    lassign [feed $k res_feed_$k 101.0 $w $l -68.0] x1 x2 head
    strap s${k}_feed_m6 metal6 v [expr {$x1 - 0.5 + [width s${k}_feed_m6] / 2.0}] [expr {$head - 0.5}] -9.0
}

# Stage 3's 30 pF vccd decap, four 70.71 um tiles of 7.5 pF in a block at
# its vccd pin, fed by a 1.6 ohm rsil to the block's lower left
proc output_decap {w l} {
    set dx 119.5
    foreach x [list $dx [expr {$dx + 73.5}]] {
        foreach y {-36.81 -110.31} {
            place tile $x $y
        }
    }
    set right [expr {$dx + 144.21}]
    rect metal6 $dx -110.31 $right 33.9
    rect metal5 [expr {$dx - 0.6}] -110.91 [expr {$right + 0.6}] 34.5
    set pin [expr {$dx + 49.0}]
    stack_for s3_vccd_pin 6 7 [expr {$pin + 0.5}] 35.5 [expr {$pin + 7.5}] 41.5
    strap s3_vccd_m6 metal6 v [expr {$pin + 4.0}] 33.0 35.5
    strap s3_vccd_strap metal7 v [expr {$pin + 4.0}] 35.0 43.0
    run vssdec_pin_3 metal5 v [expr {$dx + 106.0}] 34.0 43.0 15.0

    lassign [feed 3 res_feed_3 46.0 $w $l -71.5] x1 x2 head
    set y [expr {$head - 3.8}]
    strap s3_feed_m6 metal6 h [expr {$y + [width s3_feed_m6] / 2.0}] [expr {$x1 - 0.5}] $dx
}

# core: stages in signal order along the top edge, the VCC decoupling and
# the reference mirror along the bottom edge
set stage_x {51 255 459}
set stage_y 167
set core_h 210

# the cascode's lift above its stage's origin, and the iin bar's centre
set lift 18.0
set iin_y -13.55

# each stage's rsil feed, width and length in um, read from
# netlist/pa_core.spice, which sizes them wide enough that their heads'
# contacts carry the stages' currents (layout/currents.tcl)
set feeds [dict create]
set channel [open [file join $root netlist pa_core.spice]]
foreach line [split [read $channel] \n] {
    if {[regexp {^Xstage([123]) .* wfeed=([0-9.]+)u lfeed=([0-9.]+)u} $line -> k w l]} {
        dict set feeds $k [list $w $l]
    }
}
close $channel
if {[lsort [dict keys $feeds]] ne {1 2 3}} {
    error "netlist/pa_core.spice gives no rsil feed for every stage"
}

# heights of the vcc bus and the vsub line under the stages
set bus_y 77
set vsub_y 89

# one row of 70.71 um tiles of 7.5 pF, Cvcc in columns 0 and 1 and Cdamp in the rest
set tile_x {10 83.5 157 230.5 304 377.5}
set tile_y 2.6

proc supply {} {
    foreach x $::tile_x {
        place tile $x $::tile_y
    }
    set right [expr {[lindex $::tile_x end] + 70.71}]
    set top [expr {$::tile_y + 70.71}]

    # top plates joined on vcc, bottoms split between vssb (Cvcc) and vdamp (Cdamp)
    rect metal6 10 $::tile_y $right $top
    rect metal5 9.4 2.0 155.41 73.91
    rect metal5 156.4 2.0 [expr {$right + 0.6}] 73.91

    # vcc: trunk up the left edge from the pin, a tab onto Cvcc at its foot,
    # and the bus under the stages to their feed resistors
    strap vcc_trunk metal7 v 5.5 0 [expr {$::bus_y + 9}]
    run vcc_line metal7 v 5.5 0 8.0 9.0
    rect metal6 2 1.5 10.5 14.5
    strap vcc_bus metal7 h [expr {$::bus_y + 4.5}] 1 [expr {[lindex $::stage_x 2] + 106.5}]

    # vcc damper: 60 x 0.65 um rppd (about 4 ohm) from vdamp to vssb
    place res_vdamp 20 76.5
    rect metal1 20.02 74.0 79.98 76.37
    stack 1 5 21 74.0 79 75.4
    rect metal5 21 73.5 79 75.4
    rect metal1 20.02 77.28 79.98 79.6
    stack 1 5 21 78.4 79 79.6
    rect metal5 21 78.4 160 79.6
    rect metal5 157 73.5 160 79.6

    # vsub line, which every stage's substrate ties drop to
    run vsub_line metal2 h [expr {$::vsub_y + 1}] 0 [expr {[lindex $::stage_x 2] + 93.2}] 2.0
}

# Rows from the bottom. Each row gives its left half as {net fingers} segments from
# the row end inwards, then the segment on the centre line. The right half is the
# mirror image of the left, and a two-finger dummy closes each end. The centre
# segments carry the odd finger counts of ob2, ob3 and ob1, and Mref (iref) sits on
# either side of the middle one.
set ref_mirror_rows {
    {{ob3 10} {ob2 8} {ob3 10} {ob1 6} {ob3 9} {ob2 7} {oc3 5} {ob3 9} {ob1 5} {oc2 3} {oc1 3}}
    {ob2 5}
    {{ob3 8} {ob2 8} {ob3 8} {ob1 6} {ob3 8} {ob2 7} {oc3 6} {ob3 8} {ob1 6} {oc2 4} {oc1 2} {iref 4}}
    {ob3 5}
    {{ob3 10} {ob2 9} {ob3 10} {ob1 5} {ob3 9} {ob2 8} {oc3 5} {ob3 9} {ob1 5} {oc1 3} {oc2 3}}
    {ob1 3}
}

proc ref_mirror_rect {layer x1 y1 x2 y2} {
    rect $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3f $value}]
}

proc ref_mirror_block {x0 y0} {
    set pitch 1.38
    set row_pitch 8.0
    set tracks {vcc iref ob1 ob2 ob3 oc1 oc2 oc3}
    set columns {ob1 ob2 ob3 iref oc1 oc2 oc3}

    # rows as drawn
    set rows {}
    set widths {}
    foreach {half centre} $::ref_mirror_rows {
        set row [list {vcc 2 0}]
        foreach segment $half {
            lappend row [list {*}$segment 0]
        }
        lappend row [list {*}$centre 0]
        foreach segment [lreverse $half] {
            lappend row [list {*}$segment 1]
        }
        lappend row {vcc 2 1}
        set slots 0
        foreach segment $row {
            incr slots [expr {[lindex $segment 1] + 1}]
        }
        lappend rows $row
        lappend widths [expr {$pitch * $slots - 1.08}]
    }

    # outline
    set width [expr {[tcl::mathfunc::max {*}$widths] + 4.2}]
    set x1 [expr {$x0 + $width}]
    set middle [expr {$x0 + $width / 2}]
    set first_row [expr {$y0 + 3.3}]
    set last_row [expr {$first_row + ([llength $rows] - 1) * $row_pitch}]
    set top [expr {$last_row + 6.2}]

    # device cells
    foreach row $rows {
        foreach segment $row {
            set fingers [lindex $segment 1]
            device ref_mirror_pmos$fingers pmosHV "w=[expr {5 * $fingers}]u;l=1u;ng=$fingers"
        }
    }
    device ref_mirror_ntap ntap1 "w=[format %.2f [expr {$width - 1}]]u;l=1u"

    # Segments sit one finger pitch apart, so their NWell and ThickGateOx merge
    # across the 1.08 um gap. The ntap runs below each row, clear of the
    # ThickGateOx edge by TGO.b.
    set placed {}
    foreach row $rows row_width $widths {
        set y [expr {$first_row + [llength $placed] * $row_pitch}]
        place ref_mirror_ntap [expr {$x0 + 0.5}] [expr {$y - 2.0}]
        set x [expr {$middle - $row_width / 2}]
        set segments {}
        foreach segment $row {
            place ref_mirror_pmos[lindex $segment 1] $x $y
            lappend segments [list $x {*}$segment]
            set x [expr {$x + $pitch * ([lindex $segment 1] + 1)}]
        }
        lappend placed [list $y $segments]
    }

    # M3 column places, one per signal, each as wide as the current table
    # asks of the widest (ob3's)
    set index 0
    set column [width mirror_column]
    foreach net $columns {
        set left [expr {$middle + ($index - 3) * ($column + 0.6) - $column / 2.0}]
        dict set column_span $net [list $left [expr {$left + $column}]]
        incr index
    }

    # sources, drains and gates of each row
    foreach item $placed {
        lassign $item y segments
        set spans [dict create]
        set gate_span {}
        foreach segment $segments {
            lassign $segment x net fingers mirrored
            # Strips alternate vcc and drain from the segment's outer end, so an odd
            # segment has its single-finger drain towards the centre on both sides.
            for {set k 0} {$k <= $fingers} {incr k} {
                set strip [expr {$x + 0.15 + $pitch * $k}]
                set strip_net $net
                if {$net eq "vcc" || ($mirrored ? $fingers - $k : $k) % 2 == 0} {
                    set strip_net vcc
                    set half [expr {[width mirror_source_m1] / 2.0}]
                    ref_mirror_rect metal1 [expr {$strip - $half}] [expr {$y - 1.5}] [expr {$strip + $half}] [expr {$y + 0.1}]
                    dict set ::drawn mirror_source_m1 metal1 [width mirror_source_m1]
                }
                set track [expr {$y + 0.3 + 0.6 * [lsearch $tracks $strip_net]}]
                check_cuts mirror_strip_v1 via1 [expr {$strip - 0.15}] [expr {$track + 0.04}] [expr {$strip + 0.15}] [expr {$track + 0.34}]
                ref_mirror_rect via1 [expr {$strip - 0.15}] [expr {$track + 0.04}] [expr {$strip + 0.15}] [expr {$track + 0.34}]
                dict lappend spans $strip_net [expr {$strip - 0.15}] [expr {$strip + 0.15}]
            }
            set gates [list [expr {$x + 0.34}] [expr {$x + $pitch * ($fingers - 1) + 1.34}]]
            if {$net eq "vcc"} {
                # dummy gates go to the vcc column at the row end
                ref_mirror_rect pc [lindex $gates 0] [expr {$y + 5.18}] [lindex $gates 1] [expr {$y + 5.54}]
                set edge [expr {$mirrored ? $x1 - 1.5 : $x0 + 1.5}]
                ref_mirror_rect metal1 [expr {min($edge, [lindex $gates 0])}] [expr {$y + 5.18}] \
                    [expr {max($edge, [lindex $gates 1])}] [expr {$y + 5.54}]
            } else {
                lappend gate_span {*}$gates
            }
        }

        # gate bus, tied to the iref column
        ref_mirror_rect pc [tcl::mathfunc::min {*}$gate_span] [expr {$y + 5.18}] \
            [tcl::mathfunc::max {*}$gate_span] [expr {$y + 5.54}]
        lassign [dict get $column_span iref] left right
        ref_mirror_rect metal2 $left [expr {$y + 5.18}] $right [expr {$y + 5.54}]
        ref_mirror_rect via1 $left [expr {$y + 5.18}] [expr {$left + 0.9}] [expr {$y + 5.54}]
        ref_mirror_rect via2 [expr {$right - 0.9}] [expr {$y + 5.18}] $right [expr {$y + 5.54}]
        dict lappend column_feeds iref [expr {$y + 5.18}]

        # source and drain tracks
        dict for {net edges} $spans {
            set track [expr {$y + 0.3 + 0.6 * [lsearch $tracks $net]}]
            if {$net eq "vcc"} {
                dict set ::drawn mirror_vcc_track metal2 0.38
                ref_mirror_rect metal2 [expr {$x0 + 0.5}] $track [expr {$x1 - 0.5}] [expr {$track + 0.38}]
                foreach left [list [expr {$x0 + 0.7}] [expr {$x1 - 1.3}]] {
                    ref_mirror_rect via1 $left [expr {$track + 0.04}] [expr {$left + 0.6}] [expr {$track + 0.34}]
                }
                continue
            }
            lassign [dict get $column_span $net] left right
            dict set ::drawn mirror_track metal2 0.38
            ref_mirror_rect metal2 [tcl::mathfunc::min $left {*}$edges] $track \
                [tcl::mathfunc::max $right {*}$edges] [expr {$track + 0.38}]
            check_cuts mirror_column_v2 via2 $left $track $right [expr {$track + 0.38}]
            ref_mirror_rect via2 $left $track $right [expr {$track + 0.38}]
            dict lappend column_feeds $net $track
        }
    }

    # vcc: ntap rows joined at both ends and strapped along the bottom
    foreach left [list [expr {$x0 + 0.5}] [expr {$x1 - 1.5}]] {
        ref_mirror_rect metal1 $left [expr {$first_row - 1.9}] [expr {$left + 1.0}] [expr {$last_row + 5.54}]
    }
    ref_mirror_rect via1 [expr {$x0 + 0.6}] [expr {$y0 + 1.45}] [expr {$x1 - 0.6}] [expr {$y0 + 2.15}]
    ref_mirror_rect metal2 [expr {$x0 + 0.5}] [expr {$y0 + 0.3}] [expr {$x1 - 0.5}] [expr {$y0 + 2.7}]
    ref_mirror_rect via2 [expr {$x0 + 0.6}] [expr {$y0 + 0.4}] [expr {$x1 - 0.6}] [expr {$y0 + 1.1}]
    dict set ::drawn mirror_vcc metal2 [expr {2.7 - 0.3}]
    set base [expr {$y0 + 3.0 - [width mirror_vcc metal3]}]
    ref_mirror_rect metal3 $x0 $base $x1 [expr {$y0 + 3.0}]
    dict set ::drawn mirror_vcc metal3 [width mirror_vcc metal3]
    ref_mirror_rect nwell $x0 $y0 $x1 $top

    # vcc straps on metal3 up across the rows, clear of the columns, each
    # dropping to every row's vcc track: the sources' feed
    # as many as the current table shares the sources' current among, spread
    # evenly over the two halves outside the columns
    set zone [expr {3.5 * ($column + 0.6) + 4.0}]
    set count $::currents::mirror_straps
    set halves [list [list [expr {$x0 + 3.0}] [expr {$middle - $zone - 2.0}] [expr {($count + 1) / 2}]] \
        [list [expr {$middle + $zone}] [expr {$x1 - 5.0}] [expr {$count / 2}]]]
    set straps {}
    foreach half $halves {
        lassign $half from to n
        for {set i 0} {$i < $n} {incr i} {
            lappend straps [expr {$n == 1 ? $from : $from + ($to - $from) * $i / ($n - 1.0)}]
        }
    }
    set strap [width mirror_vcc_strap]
    foreach x $straps {
        strap mirror_vcc_strap metal3 v [expr {$x + $strap / 2.0}] $y0 [expr {$last_row + 1.0}]
        foreach item $placed {
            set track [expr {[lindex $item 0] + 0.3}]
            check_cuts mirror_vcc_v2 via2 $x $track [expr {$x + $strap}] [expr {$track + 0.38}]
            ref_mirror_rect via2 $x $track [expr {$x + $strap}] [expr {$track + 0.38}]
        }
    }

    # terminals
    set box [lmap value [list $x0 $y0 $x1 [expr {$y0 + 3.0}]] {format %.3f $value}]
    set terminals [dict create vcc [list metal3 {*}$box]]
    foreach net $columns {
        lassign [dict get $column_span $net] left right
        set bottom [tcl::mathfunc::min {*}[dict get $column_feeds $net]]
        set box [lmap value [list $left $bottom $right $top] {format %.3f $value}]
        ref_mirror_rect metal3 {*}$box
        dict set ::drawn mirror_column metal3 [expr {$right - $left}]
        dict set terminals $net [list metal3 {*}$box]
    }
    return $terminals
}

# Reference mirror along the bottom edge, right of the VCC decoupling. Each
# output climbs on metal4 to its own metal3 track, which runs over to its
# stage's lane.
set mirror_x 450
set mirror_y 2
proc mirror {} {
    set terminals [ref_mirror_block $::mirror_x $::mirror_y]
    set top [lindex [dict get $terminals iref] 4]
    set lanes {}
    foreach x $::stage_x k {1 2 3} {
        lappend lanes ob$k [expr {$x + 34.6}] oc$k [expr {$x + 44.0}]
    }
    # each output: via3 from its column's top to a metal4 riser, up to its
    # own metal3 track and over to its stage's lane; the replica feeds (ob)
    # and the cascode-bias feeds (oc) each as wide as the current table asks
    set track [expr {$top + 1.1}]
    foreach {net lane} $lanes {
        set kind [string range $net 0 1]
        set tall [width mirror_${kind}_track]
        set wide [width ${kind}_lane]
        lassign [dict get $terminals $net] layer x1 y1 x2 y2
        check_cuts mirror_column_top via3 $x1 [expr {$top - 1}] $x2 $top
        rect via3 $x1 [expr {$top - 1}] $x2 $top
        strap mirror_riser metal4 v [expr {($x1 + $x2) / 2.0}] [expr {$top - 1}] [expr {$track + $tall}]
        check_cuts mirror_${kind}_riser_v3 via3 $x1 $track $x2 [expr {$track + $tall}]
        rect via3 $x1 $track $x2 [expr {$track + $tall}]
        strap mirror_${kind}_track metal3 h [expr {$track + $tall / 2.0}] [expr {min($x1, $lane)}] [expr {max($x2, $lane + $wide)}]
        check_cuts mirror_${kind}_lane_v3 via3 $lane $track [expr {$lane + $wide}] [expr {$track + $tall}]
        rect via3 $lane $track [expr {$lane + $wide}] [expr {$track + $tall}]
        strap ${kind}_lane metal4 v [expr {$lane + $wide / 2.0}] $track [expr {$::stage_y - 70}]
        set track [expr {$track + $tall + 0.6}]
    }

    # iref straight down over the mirror to the bottom edge
    lassign [dict get $terminals iref] layer x1 y1 x2 y2
    rect via3 $x1 [expr {$top - 1}] $x2 $top
    rect metal4 $x1 0 $x2 $top
    pin iref metal4 $x1 0 $x2 1

    # vcc strap under the decoupling over to the trunk
    strap mirror_feed metal3 h [expr {$::mirror_y + 3}] 2 $::mirror_x
    stack_for mirror_feed_stack 3 7 2.5 $::mirror_y 8.5 [expr {$::mirror_y + 3}]
}

# Every pin of a stage sits on the top edge over its own line. The eight
# grounds come out on metal5 (vsub on metal2), each at its own place.
proc ports {} {
    set edge $::core_h
    set low [expr {$edge - 1}]
    foreach x $::stage_x k {1 2 3} {
        pin bias$k metal7 [expr {$x - 33}] $low [expr {$x - 28}] $edge
        pin b$k metal7 [expr {$x - 10}] $low [expr {$x - 5.5}] $edge
        pin vss$k metal5 [expr {$x - 49.7}] $low [expr {$x + 94.06}] $edge
        pin c$k metal7 [expr {$x + 41.4}] $low [expr {$x + 49.4}] $edge
    }
    foreach x [lrange $::stage_x 0 1] k {1 2} {
        pin vccd$k metal7 [expr {$x + 118}] $low [expr {$x + 126}] $edge
        pin vssdec$k metal5 [expr {$x + 130}] $low [expr {$x + 142}] $edge
    }
    set x [lindex $::stage_x 2]
    pin vccd3 metal7 [expr {$x + 168.5}] $low [expr {$x + 176.5}] $edge
    pin vssdec3 metal5 [expr {$x + 218}] $low [expr {$x + 233}] $edge
    pin vcc metal7 1 0 10 1
    pin vssb metal5 60 0 80 2.0
    pin vsub metal2 0 $::vsub_y 1 [expr {$::vsub_y + 2}]
}

proc pa_core {} {
    devices
    foreach x $::stage_x index {1 2 3} {
        origin $x $::stage_y
        stage $index
        lassign [dict get $::feeds $index] w l
        if {$index < 3} {
            decap $index $w $l
        } else {
            output_decap $w $l
        }
    }
    origin 0 0
    supply
    mirror
    ports
}

# Line and return inductances from the drawing, for the benches: the
# partial self-inductance of each run (the closed form of the kit notes,
# l, w and t in um, in pH), mutual terms left out. Thicknesses are the
# kit's (libs.tech/parasitics/itf/sg13g2_typ.itf); a run drawn on metal2
# and metal3 together counts as one strap from Metal2's bottom to Metal3's
# top. A term is a run, the share of its length the current crosses (or
# =L, a length in um) and a divisor: 3 where devices along it draw the
# current evenly (the current falls to none at its far end), 2 for two
# like halves side by side.
set thickness {metal1 0.42 metal2 0.49 metal3 0.49 metal4 0.49 metal5 0.49 metal6 2.0 metal7 3.0}
set stacked {b_bar 2.01}

proc strap_ph {l w t} {
    return [expr {0.2 * $l * (log(2.0 * $l / ($w + $t)) + 0.5 + 0.2235 * ($w + $t) / $l)}]
}

proc term_ph {term} {
    lassign $term name share divisor
    if {![dict exists $::runs $name]} {
        error "inductance: no run $name was drawn"
    }
    lassign [dict get $::runs $name] layer length width
    set t [dict get $::thickness $layer]
    if {[dict exists $::stacked $name]} {
        set t [dict get $::stacked $name]
    }
    if {[string index $share 0] eq "="} {
        set length [string range $share 1 end]
    } else {
        set length [expr {$length * $share}]
    }
    return [expr {[strap_ph $length $width $t] / $divisor}]
}

proc series_ph {terms} {
    set total 0.0
    foreach term $terms {
        set total [expr {$total + [term_ph $term]}]
    }
    return $total
}

proc parallel_ph {paths} {
    set sum 0.0
    foreach path $paths {
        set sum [expr {$sum + 1.0 / [series_ph $path]}]
    }
    return [expr {1.0 / $sum}]
}

# Each line from its pin to what it feeds. b: down the strap, then along
# the bar that feeds the eight base resistors. c: down from the pin, then
# along half the bar over Q2 to each half's stack. bias and vccd: from the
# pin to the decap's plate, which sits at the pin; the DC runs beyond carry
# little RF. vcc: from the pin to the VCC decap's tab. Returns: the device
# ground from the Q1 row (along the row, a third of half the span between
# risers) up the three risers side by side to the pin band; the decoupling
# ground from the vccd decap's plate to its pin; the substrate along the
# vsub line to the farthest stage's ties; VSSB's pin sits on the VCC
# decap's plate.
proc wires {path} {
    set lines {}
    foreach k {1 2 3} {
        lappend lines lline_b$k [series_ph {{b_strap 1 1} {b_bar 1 3}}]
        lappend lines lline_c$k [series_ph {{c_strap 1 1} {q2_collector_bar 0.5 6}}]
        lappend lines lline_bias$k [series_ph {{bias_pin 1 1}}]
        lappend lines lline_vccd$k [series_ph [list [list s${k}_vccd_strap 1 1]]]
        lappend lines lret_vss$k [expr {[series_ph {{vss_row =17.5 3}}]
            + [parallel_ph {{{vss_left 1 1}} {{vss_right 1 1}} {{vss_centre 1 1}}}]}]
        lappend lines lret_vssdec$k [series_ph [list [list vssdec_pin_$k 1 1]]]
    }
    lappend lines lline_vcc [series_ph {{vcc_line 1 1}}]
    set far [expr {[lindex $::stage_x 2] - 1.4}]
    lappend lines lret_vsub [series_ph [list [list vsub_line =$far 1]]]
    lappend lines lret_vssb 0

    set channel [open $path.part w]
    puts $channel "* Line and return inductances of the drawn core (pH), written by"
    puts $channel "* layout/pa_core.tcl from the drawn lengths and widths: partial"
    puts $channel "* self-inductance by the kit notes' closed form, mutual terms left out"
    foreach {name value} $lines {
        puts $channel [format ".param %s=%.2fp" $name $value]
    }
    close $channel
    file rename -force $path.part $path
}

load pa_core -silent
pa_core

# Every row of the current table is drawn, on every layer it lists, at least
# as wide or with at least as many cuts as it says. Parts drawn at a fixed
# size (the mirror's 0.38 um tracks, its 2.4 um Metal2 strap) record that
# size, so a table row asking for more stops the drawing.
foreach name [dict keys $table] {
    if {![dict exists $drawn $name]} {
        error "$name is in the current table but not drawn"
    }
    foreach layer [entry $name layers] size [entry $name sizes] {
        if {![dict exists $drawn $name $layer]} {
            error "$name: no $layer drawn"
        }
        if {[dict get $drawn $name $layer] < $size} {
            error "$name: $layer drawn at [dict get $drawn $name $layer], the current table asks $size"
        }
    }
}
wires [file join $build pa_core.wires.spice]
gds write [file join $build pa_core.gds]
quit -noprompt
