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

# devices
proc devices {} {
    device npn_1 npn13G2 "Nx=1"
    device npn_2 npn13G2 "Nx=2"
    device npn_8 npn13G2 "Nx=8"
    device ptap ptap1 "w=1u;l=6u"
    device cap_base cmim "w=25.81u;l=25.81u"
    device cap_dec cmim "w=36.5u;l=36.5u"
    device res_base rppd "w=12.5u;l=0.5u;b=0"
    device res_damp rppd "w=10u;l=0.89u;b=0"
    device res_iso rppd "w=5u;l=0.7u;b=0"
    device res_r1 rppd "w=0.5u;l=42u;b=0"
    device res_r2 rppd "w=0.5u;l=30u;b=0"
    device res_feed_13 rsil "w=10u;l=13u"
    device res_feed_1 rsil "w=10u;l=1u"
    device cap_vccd cmim "w=44.7u;l=44.7u"
}

# Q1 row: eight Nx=2 halves mirrored about the replicas QRa and QRb, which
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

# cascode: Q1 row at y = 0, Q2 pair at y = 11.1, base caps beside Q2
proc cascode {} {
    set index 0
    foreach {cell x flip} $::q1_row {
        place $cell $x 0 $flip
        set xc [strip_x $cell $x $flip]
        if {$cell eq "npn_2"} {
            # collector up to the mid bus
            rect via1 [expr {$xc - 1.4}] 1.14 [expr {$xc + 1.4}] 1.34
            rect metal2 [expr {$xc - 1.5}] 1.08 [expr {$xc + 1.5}] 7.0
            # base down to its half's bar
            rect metal1 [expr {$xc - 1.5}] -6.5 [expr {$xc + 1.5}] -1.02
            rect via1 [expr {$xc - 1.4}] -6.3 [expr {$xc + 1.4}] -5.2
        } else {
            # replica: diode-connected, base down to the iin bar
            set side [expr {$flip eq "h" ? -1 : 1}]
            rect metal1 [expr {$xc + $side * 0.6}] -1.26 [expr {$xc + $side * 0.925}] 1.46
            rect metal1 [expr {$xc - 0.9}] -6.5 [expr {$xc + 0.9}] -1.02
            rect via1 [expr {$xc - 0.8}] -6.3 [expr {$xc + 0.8}] -5.2
        }
        # emitters to the ground plane
        rect via2 [expr {$xc - ($cell eq "npn_2" ? 1.6 : 0.7)}] -0.6 [expr {$xc + ($cell eq "npn_2" ? 1.6 : 0.7)}] 0.6
        incr index
    }

    # mid bus and base bars
    rect metal2 0.5 4.5 90.3 7.0
    rect metal2 1.4 -6.5 35.5 -5.0
    rect metal2 55.3 -6.5 89.4 -5.0
    rect metal2 40.5 -6.5 50.3 -5.0

    # ground plane over the Q1 row, tied to the substrate at both ends
    rect metal3 -3.0 -4.0 93.8 3.9
    foreach x {-2.4 92.2} {
        place ptap $x -3.0
        stack 1 5 $x -3.0 [expr {$x + 1.0}] 3.0
    }

    # Q2 pair, mirrored
    place npn_8 28.6 11.1
    place npn_8 62.2 11.1 h
    foreach {x1 x2} {28.0 42.2 48.6 62.8} {
        rect metal2 $x1 6.9 $x2 11.0
        rect metal1 $x1 12.12 $x2 17.5
        stack 1 7 $x1 15.0 $x2 17.0
    }
    rect metal7 27.5 14.5 63.3 17.5

    # Q2 bases joined, then to the base caps a few um away
    rect metal1 42.5 9.84 48.3 10.08
    place cap_base -2.66 8.5
    place cap_base 67.65 8.5
    rect metal1 24.0 9.84 27.7 10.08
    rect metal1 63.1 9.84 66.8 10.08
    stack 1 6 24.0 9.46 25.0 10.46
    stack 1 6 65.8 9.46 66.8 10.46
    rect metal6 20.0 8.96 25.5 10.96
    rect metal6 65.3 8.96 70.8 10.96

    # base resistors under each half, fed from the b bar
    place res_base 9.5 -9.0
    place res_base 68.8 -9.0
    foreach x {9.5 68.8} {
        rect via1 [expr {$x + 0.3}] -8.32 [expr {$x + 12.2}] -8.12
        rect metal2 [expr {$x + 0.2}] -8.4 [expr {$x + 12.3}] -6.0
        rect via1 [expr {$x + 0.3}] -9.38 [expr {$x + 12.2}] -9.18
    }
    rect metal2 -7.0 -9.9 81.6 -9.0

    # metal5 ground under the caps and over the Q1 row, clear of the
    # casb and c stacks
    rect metal5 -3.26 -10.5 23.75 34.91
    rect metal5 67.05 -10.5 94.06 34.91
    rect metal5 23.75 -10.5 67.05 8.8

    # damping resistor from cas to the held base, above the right base cap
    place res_damp 70.0 37.0
    rect metal1 70.02 35.3 79.98 36.87
    stack 1 6 71.0 35.3 79.0 36.3
    rect metal6 70.5 33.0 79.5 36.8
    rect metal6 70.5 8.96 72.5 36.8
    rect metal1 70.02 38.02 79.98 39.5
}

# replica bias, cascode bias and supply filter below the cascode, with the
# port lines (bias, b, c, vccd) running up to the stage's top edge at y = 43
proc stage {index lfeed decaps} {
    cascode
    set prefix xstage${index}
    tag ${prefix}_xcascode_mid metal2 45.0 5.5 46.0 6.0
    tag ${prefix}_xcascode_casb metal1 45.0 9.9 46.0 10.0
    tag ${prefix}_xcascode_ba metal2 10.0 -6.0 11.0 -5.5
    tag ${prefix}_xcascode_bb metal2 80.0 -6.0 81.0 -5.5
    tag ${prefix}_xcasbias_mb metal1 42.0 -25.9 43.0 -25.6

    # b: from the resistor bar up to the top edge
    rect metal2 -9.5 -9.9 -7.0 -9.0
    stack 2 7 -9.5 -11.0 -6.0 -8.5
    rect metal7 -10.0 -11.5 -5.5 43.0

    # replica feed and bias isolation
    place res_iso 36.0 -14.0
    rect via1 37.0 -13.12 40.9 -12.92
    rect metal2 36.9 -13.4 41.5 -12.6
    rect via2 40.6 -13.3 41.4 -12.7
    rect metal3 40.5 -13.2 41.5 -5.1
    rect via2 40.6 -6.4 41.4 -5.1
    rect metal1 36.02 -16.5 40.98 -14.13
    stack 1 6 36.5 -16.5 40.5 -15.5
    rect metal6 30.0 -17.0 41.0 -15.0

    # bias decoupling, and its line to the top edge
    place cap_dec -3.0 -52.0
    rect metal6 -17.0 -35.0 -2.0 -31.0
    stack 6 7 -16.5 -34.5 -13.5 -31.5
    rect metal7 -17.0 -35.0 -13.0 43.0

    # cascode bias: Vbe multiplier QM with R1 (iin to base) and R2 (base to ground)
    place npn_1 45.4 -21.0
    place res_iso 50.5 -14.0
    place res_r1 52.0 -66.0
    place res_r2 39.0 -56.0

    # iin_c: Riso_c, QM collector, R1 top
    rect via1 50.6 -13.12 52.0 -12.92
    rect metal2 49.0 -13.2 52.0 -12.85
    rect metal2 49.0 -23.9 50.0 -12.85
    rect metal1 44.5 -19.99 46.3 -18.5
    rect via1 44.6 -19.3 46.2 -18.7
    rect metal2 44.5 -19.4 50.0 -18.6
    rect metal2 49.0 -23.9 52.5 -23.5
    rect via1 52.05 -23.82 52.45 -23.62

    # mb: QM base, R2 top, R1 bottom
    rect metal1 44.5 -26.0 46.3 -22.02
    rect metal1 39.0 -26.0 46.3 -25.5
    rect metal1 45.3 -66.43 46.3 -26.0
    rect metal1 45.3 -66.43 52.48 -66.13

    # QM emitter and R2 foot to ground
    rect via2 44.7 -21.6 46.1 -20.4
    rect metal3 42.0 -21.7 49.0 -20.3
    stack 3 5 42.5 -21.7 44.0 -20.3
    rect metal1 39.02 -59.0 39.48 -56.13
    stack 1 5 38.5 -59.0 40.0 -57.5

    # cas: Riso_c foot to its decoupling, and up the right side to Rdamp
    rect metal1 50.52 -16.5 55.48 -14.13
    stack 1 6 51.0 -16.5 55.0 -15.5
    rect metal6 50.5 -17.0 60.0 -15.0
    place cap_dec 57.5 -52.0
    rect metal6 93.0 -30.0 98.0 -26.0
    rect metal6 96.0 -30.0 98.0 41.0
    rect metal1 70.02 38.02 79.98 40.5
    stack 1 6 71.0 39.5 79.0 40.5
    rect metal6 70.5 39.0 98.0 41.0

    # c: from the collector bus straight up to the top edge
    rect metal7 41.4 17.5 49.4 43.0

    # ground plane under the decoupling and around the Vbe multiplier
    rect metal5 -3.6 -52.6 34.1 -10.5
    rect metal5 56.9 -52.6 94.6 -10.5
    rect metal5 34.1 -70.0 56.9 -28.0
    rect metal5 42.0 -28.0 49.0 -20.3

    # supply filter: rsil feed from the vcc bus, then the vccd decoupling
    set foot [expr {-91.0 - $lfeed}]
    place res_feed_$lfeed 40.0 $foot
    rect metal1 40.02 -108.0 49.98 [expr {$foot - 0.07}]
    stack 1 7 41.0 -108.0 49.0 -106.0
    rect metal1 40.02 -90.93 49.98 -88.5
    stack 1 7 41.0 -90.5 49.0 -88.5
    rect metal6 40.5 -91.0 56.0 -88.0
    rect metal7 40.5 -91.0 105.0 -88.0
    rect metal7 100.0 -91.0 105.0 43.0
    foreach {cell x y} $decaps {
        place $cell $x $y
    }

    # metal4 lanes from the mirror's outputs, below the frame, to iin_b and iin_c
    rect metal3 34.6 -12.5 41.5 -11.5
    rect via3 34.6 -12.5 35.4 -11.5
    rect metal4 34.6 -116.0 35.4 -11.5
    rect via3 56.0 -23.5 56.8 -22.5
    rect metal3 49.0 -23.5 56.8 -22.5
    rect via2 49.1 -23.4 49.9 -22.6
    rect metal4 56.0 -116.0 56.8 -22.5
}

# core: stages in signal order along the top edge, the tiled caps below them,
# the reference mirror along the bottom edge
set stage_x {30 155 280}
set stage_y 303
set core_w 390
set core_h 346

# 70.71 um tiles: 5000 um2, 7.5 pF each, columns by x and rows by y
set tile_x {9 82.5 161 234.5 308}
set tile_y {44 117.5}

proc tiles {} {
    device tile cmim "w=70.71u;l=70.71u"
    foreach x $::tile_x {
        foreach y $::tile_y {
            place tile $x $y
        }
    }

    # Cdamp (columns 0 and 1): one top plate on vcc, bottoms joined as vdamp
    rect metal6 9 44 153.21 188.21
    rect metal5 8.4 40 153.81 188.81

    # Cvcc (column 2) and stage 3's vccd (columns 3 and 4): grounded bottoms
    rect metal6 161 44 231.71 188.21
    rect metal6 234.5 44 378.71 188.21
    rect metal5 160.4 36 379.31 188.81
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

    # M3 column places, one per signal
    set index 0
    foreach net $columns {
        set left [expr {$middle + ($index - 3) * 2.6 - 1.0}]
        dict set column_span $net [list $left [expr {$left + 2.0}]]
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
                    ref_mirror_rect metal1 [expr {$strip - 0.08}] [expr {$y - 1.5}] [expr {$strip + 0.08}] [expr {$y + 0.1}]
                }
                set track [expr {$y + 0.3 + 0.6 * [lsearch $tracks $strip_net]}]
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
                ref_mirror_rect metal2 [expr {$x0 + 0.5}] $track [expr {$x1 - 0.5}] [expr {$track + 0.38}]
                foreach left [list [expr {$x0 + 0.7}] [expr {$x1 - 1.3}]] {
                    ref_mirror_rect via1 $left [expr {$track + 0.04}] [expr {$left + 0.6}] [expr {$track + 0.34}]
                }
                continue
            }
            lassign [dict get $column_span $net] left right
            ref_mirror_rect metal2 [tcl::mathfunc::min $left {*}$edges] $track \
                [tcl::mathfunc::max $right {*}$edges] [expr {$track + 0.38}]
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
    ref_mirror_rect metal3 $x0 $y0 $x1 [expr {$y0 + 3.0}]
    ref_mirror_rect nwell $x0 $y0 $x1 $top

    # terminals
    set box [lmap value [list $x0 $y0 $x1 [expr {$y0 + 3.0}]] {format %.3f $value}]
    set terminals [dict create vcc [list metal3 {*}$box]]
    foreach net $columns {
        lassign [dict get $column_span $net] left right
        set bottom [tcl::mathfunc::min {*}[dict get $column_feeds $net]]
        set box [lmap value [list $left $bottom $right $top] {format %.3f $value}]
        ref_mirror_rect metal3 {*}$box
        dict set terminals $net [list metal3 {*}$box]
    }
    return $terminals
}

# reference mirror along the bottom edge; each output climbs on metal4 to its
# own metal3 track, which runs over to its stage's lane
set mirror_x 30
set mirror_y 2
proc mirror {} {
    set terminals [ref_mirror_block $::mirror_x $::mirror_y]
    set top [lindex [dict get $terminals iref] 4]
    set lanes {ob1 64.6 oc1 86.0 ob2 189.6 oc2 211.0 ob3 314.6 oc3 336.0}
    set track [expr {$top + 1.1}]
    foreach {net lane} $lanes {
        lassign [dict get $terminals $net] layer x1 y1 x2 y2
        rect via3 $x1 [expr {$top - 1}] $x2 $top
        rect metal4 $x1 [expr {$top - 1}] $x2 [expr {$track + 0.6}]
        rect via3 $x1 $track $x2 [expr {$track + 0.6}]
        rect metal3 [expr {min($x1, $lane)}] $track [expr {max($x2, $lane + 0.8)}] [expr {$track + 0.6}]
        rect via3 $lane $track [expr {$lane + 0.8}] [expr {$track + 0.6}]
        rect metal4 $lane $track [expr {$lane + 0.8}] [expr {$::stage_y - 115}]
        set track [expr {$track + 1.2}]
    }

    # iref straight down over the mirror to the bottom edge
    lassign [dict get $terminals iref] layer x1 y1 x2 y2
    rect via3 $x1 [expr {$top - 1}] $x2 $top
    rect metal4 $x1 0 $x2 $top
    pin iref metal4 $x1 0 $x2 1

    # vcc strap over to the trunk
    rect metal3 2 $::mirror_y $::mirror_x [expr {$::mirror_y + 3}]
    stack 3 7 2.5 $::mirror_y 9.5 [expr {$::mirror_y + 3}]
}

proc supply {} {
    set top [expr {$::stage_y - 112}]

    # vcc: trunk from the pad edge, bus under the stages' feeds, straps to
    # the Cdamp and Cvcc plates
    rect metal7 2 0 10 [expr {$top + 5}]
    rect metal7 2 $top [expr {[lindex $::stage_x 2] + 49.5}] [expr {$top + 5}]
    foreach x {20 170} {
        rect metal6 $x 188 [expr {$x + 20}] [expr {$top + 4}]
        stack 6 7 [expr {$x + 1}] [expr {$top + 0.5}] [expr {$x + 19}] [expr {$top + 3.5}]
    }

    # stage 3's vccd: its rsil head down to the tiles of columns 3 and 4
    set x3 [lindex $::stage_x 2]
    rect metal6 [expr {$x3 + 52}] 188 [expr {$x3 + 56}] [expr {$::stage_y - 88}]

    # vcc damper: 60 x 0.65 um rppd (about 4 ohm) from vdamp to ground
    device res_vdamp rppd "w=60u;l=0.65u;b=0"
    place res_vdamp 10 38.5
    rect metal1 10.02 39.28 69.98 41.5
    stack 1 5 11 40.3 60 41.5
    rect metal1 10.02 36.4 69.98 38.37
    rect via1 11 36.6 60 37.6
    rect metal2 11 36.4 170 37.8
    stack 2 5 162 36.4 170 37.8
}

# ground: metal5 bridges between the stages' planes with a substrate via
# wall in each gap, a ring down the right side to the tiles, tabs at both edges
proc ground {} {
    device ptap_wall ptap1 "w=1u;l=80u"
    set low [expr {$::stage_y - 50}]
    set high [expr {$::stage_y + 30}]
    foreach {left right} [list [lindex $::stage_x 0] [lindex $::stage_x 1] [lindex $::stage_x 1] [lindex $::stage_x 2]] {
        foreach {y1 y2} {-50 -13 -7 30} {
            rect metal5 [expr {$left + 94.6}] [expr {$::stage_y + $y1}] [expr {$right - 3.6}] [expr {$::stage_y + $y2}]
        }
        set wall [expr {$left + 105.5}]
        place ptap_wall $wall $low
        stack 1 5 $wall $low [expr {$wall + 1}] $high
    }
    set x3 [lindex $::stage_x 2]
    foreach {y1 y2} {-50 -13 -7 30} {
        rect metal5 [expr {$x3 + 94.6}] [expr {$::stage_y + $y1}] 388 [expr {$::stage_y + $y2}]
    }
    rect metal5 379 36 388 [expr {$::stage_y + 30}]
    set x1 [lindex $::stage_x 0]
    rect metal5 0 $low [expr {$x1 - 3.6}] [expr {$::stage_y - 13}]
}

proc ports {} {
    set edge [expr {$::stage_y + 43}]
    foreach x $::stage_x k {1 2 3} {
        pin bias$k metal7 [expr {$x - 17}] [expr {$edge - 1}] [expr {$x - 13}] $edge
        pin b$k metal7 [expr {$x - 10}] [expr {$edge - 1}] [expr {$x - 5.5}] $edge
        pin c$k metal7 [expr {$x + 41.4}] [expr {$edge - 1}] [expr {$x + 49.4}] $edge
        pin vccd$k metal7 [expr {$x + 100}] [expr {$edge - 1}] [expr {$x + 105}] $edge
    }
    pin vcc metal7 2 0 10 1
    pin gnd metal5 0 [expr {$::stage_y - 50}] 1 [expr {$::stage_y - 13}]
    rect metal5 387 [expr {$::stage_y - 50}] 388 [expr {$::stage_y - 13}]
    label gnd center metal5
}

proc pa_core {} {
    devices
    foreach x $::stage_x index {1 2 3} lfeed {13 13 1} decaps {{cap_vccd 55.0 -104.0} {cap_vccd 55.0 -104.0} {}} {
        origin $x $::stage_y
        stage $index $lfeed $decaps
    }
    origin 0 0
    tiles
    supply
    ground
    mirror
    ports
}

load pa_core -silent
pa_core
gds write [file join $build pa_core.gds]
quit -noprompt
