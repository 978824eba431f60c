# pa_core floorplan, drawn by Magic: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pa_core.tcl

set root [file normalize [file join [file dirname [info script]] ..]]
if {![info exists build]} {set build [file join $root build layout]}
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
file mkdir [file join $build devices]
gds readonly true
gds rescale false
snap internal

# drawing primitives, in um from the current block's origin
set ox 0
set oy 0
proc origin {x y} {set ::ox $x; set ::oy $y}

proc device {name pcell params} {
    if {[lsearch [cellname list allcells] $name] >= 0} return
    exec klayout -zz -rd pcell=$pcell -rd name=$name -rd params=$params \
        -rd out=[file join $::build devices] -r [file join $::root layout device.py]
    gds read [file join $::build devices $name.gds]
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
    rect metal1 70.02 38.02 79.98 39.5
}

# replica bias, cascode bias and supply filter below the cascode, with the
# port lines (bias, b, c, vccd) running up to the stage's top edge at y = 43
proc stage {lfeed decaps} {
    cascode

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
}
