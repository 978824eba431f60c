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
    device cap_vccd cmim "w=44.7u;l=44.7u"
    device tile cmim "w=70.71u;l=70.71u"
    device res_base rppd "w=3.1u;l=0.5u;b=0"
    device res_replica rppd "w=1.56u;l=0.5u;b=0"
    device res_damp rppd "w=10u;l=0.89u;b=0"
    device res_iso rppd "w=5u;l=0.7u;b=0"
    device res_r1 rppd "w=0.5u;l=5u;b=0"
    device res_r2 rppd "w=0.5u;l=30u;b=0"
    device res_vdamp rppd "w=60u;l=0.65u;b=0"
    device res_feed_13 rsil "w=10u;l=13u"
    device res_feed_1 rsil "w=10u;l=1u"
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

# cascode: Q1 row at y = 0 over its base resistors, Q2 pair at y = 11.1,
# base caps beside Q2
proc cascode {} {
    foreach {cell x flip} $::q1_row {
        place $cell $x 0 $flip
        set xc [strip_x $cell $x $flip]
        if {$cell eq "npn_2"} {
            # collector up to the mid bus
            rect via1 [expr {$xc - 1.4}] 1.14 [expr {$xc + 1.4}] 1.34
            rect metal2 [expr {$xc - 1.5}] 1.08 [expr {$xc + 1.5}] 7.0

            # base down to its own resistor, whose foot sits on the b bar
            place res_base [expr {$xc - 1.55}] -9.0
            rect metal1 [expr {$xc - 1.5}] -8.37 [expr {$xc + 1.5}] -1.02
            rect via1 [expr {$xc - 1.4}] -9.38 [expr {$xc + 1.4}] -9.18
            set half 1.6
        } else {
            # replica: base down to its resistor, collector down the inner
            # side to the resistor's foot and on to the iin bar
            set side [expr {$flip eq "h" ? -1 : 1}]
            set jumper [expr {$xc + $side * 1.5}]
            set outer [expr {$xc + $side * 1.9}]
            place res_replica [expr {$xc - 0.78}] -9.0
            rect metal1 [expr {$xc - 0.7}] -8.37 [expr {$xc + 0.7}] -1.02
            rect metal1 [expr {$xc + $side * 0.5}] 1.01 $outer 1.46
            rect metal1 $jumper -12.6 $outer 1.46
            rect metal1 $xc -9.43 $outer -9.13
            set half 0.7
        }

        # emitters straight up to the ground plane
        stack 2 5 [expr {$xc - $half}] -0.6 [expr {$xc + $half}] 0.6
    }

    # mid bus and b bar
    rect metal2 0.5 4.5 90.3 7.0
    rect metal2 -9.5 -10.5 91.0 -9.0

    # Emitter sheet over the row. The substrate ties at its ends belong to
    # vsub alone, so they drop on metal4 to the vsub line under the stage.
    rect metal3 -0.5 -4.0 91.3 3.9
    set line [expr {$::vsub_y - $::stage_y}]
    foreach x {-2.4 92.2} {
        place ptap $x -3.0
        stack 1 4 $x -3.0 [expr {$x + 1.0}] 3.0
        rect metal4 $x $line [expr {$x + 1.0}] -3.0
        stack 2 4 $x $line [expr {$x + 1.0}] [expr {$line + 2.0}]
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

    # metal5 device ground under the caps and over the Q1 row, clear of the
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

# One stage: the cascode, its bias decap at the top edge on the left, the
# replica bias and cascode bias below, each stage's pins at y = 43
proc stage {index} {
    cascode
    set prefix xstage${index}
    tag ${prefix}_xcascode_mid metal2 45.0 5.5 46.0 6.0
    tag ${prefix}_xcascode_casb metal1 45.0 9.9 46.0 10.0
    tag ${prefix}_xcascode_ba metal1 3.8 -5.0 4.8 -4.0
    tag ${prefix}_xcascode_bh metal1 86.0 -5.0 87.0 -4.0
    tag ${prefix}_xbias_bra metal1 41.3 -5.0 41.8 -4.0
    tag ${prefix}_cas metal6 96.5 0.0 97.5 1.0
    tag ${prefix}_xcasbias_mba metal1 22.0 -28.0 23.0 -27.76
    tag ${prefix}_xcasbias_mm metal3 19.5 -40.0 20.5 -39.0
    tag ${prefix}_xcasbias_mbb metal1 22.0 -64.12 23.0 -63.88

    # b: from the resistor bar up to the top edge
    stack 2 7 -9.5 -10.45 -6.0 -8.45
    rect metal7 -10.0 -10.95 -5.5 43.0

    # c: from the collector bus straight up to the top edge
    rect metal7 41.4 17.5 49.4 43.0

    # bias decap with its pin line just above it
    place cap_dec -49.1 1.4
    stack 6 7 -32.5 39.5 -28.5 41.5
    rect metal6 -33.0 37.5 -28.0 39.5
    rect metal7 -33.0 39.0 -28.0 43.0

    # iin: replica collectors, the mirror's lane and the top of Riso
    rect metal1 34.6 -12.6 47.75 -11.9
    stack 1 4 34.6 -12.6 35.6 -11.6
    rect metal4 34.6 -70.0 35.4 -11.6
    place res_iso 36.0 -15.0
    rect metal1 36.02 -14.17 40.98 -11.9

    # bias: Riso's foot along under the stage and up to the bias decap
    rect metal1 36.02 -17.0 40.98 -15.13
    stack 1 6 36.5 -17.0 40.5 -16.0
    rect metal6 -35.0 -17.5 41.0 -15.5
    rect metal6 -35.0 -17.5 -31.0 3.0

    # iin_c: the mirror's lane, Riso_c top, QMa collector and R1a top
    place res_iso 50.5 -15.0
    rect via1 50.6 -14.12 52.0 -13.92
    rect metal2 49.0 -14.2 52.0 -13.85
    rect metal2 49.0 -20.0 50.0 -13.85
    rect metal2 19.1 -20.0 50.0 -19.2
    stack 2 4 44.0 -20.1 44.8 -19.1
    rect metal4 44.0 -70.0 44.8 -19.1

    # cas: Riso_c foot to its decap, and up the right side to Rdamp
    rect metal1 50.52 -17.0 55.48 -15.13
    stack 1 6 51.0 -17.0 55.0 -16.0
    rect metal6 50.5 -17.5 60.0 -15.5
    place cap_dec 57.5 -52.5
    rect metal6 93.0 -30.0 98.0 -26.0
    rect metal6 96.0 -30.0 98.0 41.0
    rect metal1 70.02 38.02 79.98 40.5
    stack 1 6 71.0 39.5 79.0 40.5
    rect metal6 70.5 39.0 98.0 41.0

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
    rect via1 19.2 -21.8 20.8 -21.2
    rect metal2 19.1 -21.9 20.9 -19.2
    rect metal1 19.1 -22.47 25.48 -22.17

    # mba: QMa base, R1a foot, R2a top
    rect metal1 19.1 -28.03 20.9 -25.02
    rect metal1 19.1 -28.03 27.98 -27.73

    # mm: QMa emitter down to QMb collector, R1b top, R2a foot and Cmm
    stack 2 3 19.3 -24.6 20.7 -23.4
    rect metal3 19.1 -58.0 20.9 -23.3
    rect metal1 19.1 -59.49 20.9 -57.2
    stack 1 3 19.1 -58.0 20.9 -57.3
    rect metal1 19.1 -58.59 27.98 -58.29

    # mbb: QMb base, R1b foot, R2b foot
    rect metal1 19.1 -64.15 20.9 -61.52
    rect metal1 19.1 -64.15 30.48 -63.85

    # QMb emitter and R2b top to ground
    stack 2 5 19.3 -61.2 20.7 -59.8
    stack 1 5 30.0 -33.8 31.5 -32.6

    # Cmm, on the ground plane left of the multipliers, and Ctop beside it
    # with the two bottom plates joined
    place cap_base -12.0 -62.0
    place cap_base -40.0 -62.0
    rect metal5 -14.0 -62.0 -12.0 -36.2

    # Device ground: metal5 straps from Cmm, QMb and R2b and from the cas
    # decap to the cascode's plane. Metal5 wider than 30 um outside a MIM
    # needs slits, so there is no sheet here.
    rect metal5 14.0 -62.0 33.0 -59.0
    rect metal5 29.5 -62.0 33.0 -10.5
    rect metal5 -3.26 -12.0 33.0 -10.5
    rect metal5 56.9 -15.4 94.06 -10.5

    # Device ground out to the top edge on both sides of Q2, the left tab
    # running past the bias decap's plate: stage 3's emitters return up to
    # 80 mA at the rated input, which needs 40 um of metal5. The strip up
    # the left keeps a slot to Cba's plate, so the bare metal5 stays under
    # the 30 um slit width even without the cap over it.
    rect metal5 -12.6 0.8 -3.26 8.0
    rect metal5 -12.6 0.8 -5.0 43.0
    rect metal5 -49.7 38.0 23.75 43.0
    rect metal5 81.0 34.91 94.06 43.0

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

# vccd decap of stages 1 and 2 at the vccd pin, fed by the rsil below it
proc decap {} {
    place cap_vccd 101.0 -10.8
    stack 6 7 118.5 35.5 125.5 41.5
    rect metal6 118.0 33.0 126.0 35.5
    rect metal7 118.0 35.0 126.0 43.0
    rect metal5 130.0 34.0 142.0 43.0

    # 10 ohm rsil feed, vccd at its head and the vcc bus at its foot
    place res_feed_13 110.0 -34.0
    rect metal1 110.02 -20.93 119.98 -14.3
    stack 1 6 111.0 -20.5 119.0 -14.3
    rect metal6 110.5 -21.0 119.5 -9.0
    rect metal1 110.02 -41.1 119.98 -34.07
    stack 1 7 111.0 -41.1 119.0 -34.9
    rect metal7 110.5 [expr {$::bus_y - $::stage_y}] 119.5 -34.9
}

# Stage 3's 30 pF vccd decap, four 70.71 um tiles of 7.5 pF in a block at
# its vccd pin, fed by a 1.6 ohm rsil to the block's left
proc output_decap {} {
    foreach x {101.5 175.0} {
        foreach y {-36.81 -110.31} {
            place tile $x $y
        }
    }
    rect metal6 101.5 -110.31 245.71 33.9
    rect metal5 100.9 -110.91 246.31 34.5
    stack 6 7 150.5 35.5 157.5 41.5
    rect metal6 150.0 33.0 158.0 35.5
    rect metal7 150.0 35.0 158.0 43.0
    rect metal5 200.0 34.0 215.0 43.0

    place res_feed_1 80.0 -64.0
    rect metal1 80.02 -62.93 89.98 -56.3
    stack 1 6 81.0 -62.5 89.0 -56.3
    rect metal6 80.5 -63.0 103.0 -55.8
    rect metal1 80.02 -71.4 89.98 -64.07
    stack 1 7 81.0 -71.4 89.0 -65.2
    rect metal7 80.5 [expr {$::bus_y - $::stage_y}] 89.5 -65.2
}

# core: stages in signal order along the top edge, the VCC decoupling and
# the reference mirror along the bottom edge
set stage_x {51 255 459}
set stage_y 167
set core_h 210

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
    rect metal7 1 0 10 [expr {$::bus_y + 9}]
    rect metal6 2 1.5 10.5 14.5
    rect metal7 1 $::bus_y [expr {[lindex $::stage_x 2] + 89.5}] [expr {$::bus_y + 9}]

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
    rect metal2 0 $::vsub_y [expr {[lindex $::stage_x 2] + 93.2}] [expr {$::vsub_y + 2}]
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
    set track [expr {$top + 1.1}]
    foreach {net lane} $lanes {
        lassign [dict get $terminals $net] layer x1 y1 x2 y2
        rect via3 $x1 [expr {$top - 1}] $x2 $top
        rect metal4 $x1 [expr {$top - 1}] $x2 [expr {$track + 0.6}]
        rect via3 $x1 $track $x2 [expr {$track + 0.6}]
        rect metal3 [expr {min($x1, $lane)}] $track [expr {max($x2, $lane + 0.8)}] [expr {$track + 0.6}]
        rect via3 $lane $track [expr {$lane + 0.8}] [expr {$track + 0.6}]
        rect metal4 $lane $track [expr {$lane + 0.8}] [expr {$::stage_y - 70}]
        set track [expr {$track + 1.2}]
    }

    # iref straight down over the mirror to the bottom edge
    lassign [dict get $terminals iref] layer x1 y1 x2 y2
    rect via3 $x1 [expr {$top - 1}] $x2 $top
    rect metal4 $x1 0 $x2 $top
    pin iref metal4 $x1 0 $x2 1

    # vcc strap under the decoupling over to the trunk
    rect metal3 2 $::mirror_y $::mirror_x [expr {$::mirror_y + 6}]
    stack 3 7 2.5 $::mirror_y 8.5 [expr {$::mirror_y + 3}]
}

# Every pin of a stage sits on the top edge over its own line. The eight
# grounds come out on metal5 (vsub on metal2), each at its own place.
proc ports {} {
    set edge $::core_h
    set low [expr {$edge - 1}]
    foreach x $::stage_x k {1 2 3} {
        pin bias$k metal7 [expr {$x - 33}] $low [expr {$x - 28}] $edge
        pin b$k metal7 [expr {$x - 10}] $low [expr {$x - 5.5}] $edge
        pin vss$k metal5 [expr {$x - 49.7}] $low [expr {$x + 23.75}] $edge
        pin c$k metal7 [expr {$x + 41.4}] $low [expr {$x + 49.4}] $edge
    }
    foreach x [lrange $::stage_x 0 1] k {1 2} {
        pin vccd$k metal7 [expr {$x + 118}] $low [expr {$x + 126}] $edge
        pin vssdec$k metal5 [expr {$x + 130}] $low [expr {$x + 142}] $edge
    }
    set x [lindex $::stage_x 2]
    pin vccd3 metal7 [expr {$x + 150}] $low [expr {$x + 158}] $edge
    pin vssdec3 metal5 [expr {$x + 200}] $low [expr {$x + 215}] $edge
    pin vcc metal7 1 0 10 1
    pin vssb metal5 60 0 80 2.0
    pin vsub metal2 0 $::vsub_y 1 [expr {$::vsub_y + 2}]
}

proc pa_core {} {
    devices
    foreach x $::stage_x index {1 2 3} {
        origin $x $::stage_y
        stage $index
        if {$index < 3} decap else output_decap
    }
    origin 0 0
    supply
    mirror
    ports
}

load pa_core -silent
pa_core
gds write [file join $build pa_core.gds]
quit -noprompt
