# Current table of the drawn core. layout/pa_core.tcl takes the width or cut
# count of every strap, contact row and via array on a supply, ground,
# collector or emitter path from here, and tests/current.test holds each row
# to the kit's limits with the path currents of the stress record.
#
# Limits for 11 years at 105 C (SG13G2 process specification, section 2.15,
# Maximum Current Densities; rppd section 2.8): mA per um of width for a
# metal, mA per cut for a contact or via. Magic's names: metal6 is TopMetal1,
# metal7 TopMetal2, via5 TopVia1, via6 TopVia2, cont the contact.
# rsil's limit is its heads' contacts (section 2.7). The kit's rsil PCell draws
# each head's contact as one bar across the width; a bar counts here as the
# 0.16 um contacts at 0.18 um spacing that its length holds.

namespace eval ::currents {
    variable limits {
        metal1 1.0  metal2 2.0  metal3 2.0  metal4 2.0  metal5 2.0
        metal6 15.0 metal7 16.0
        cont 0.3  via1 0.4  via2 0.4  via3 0.4  via4 0.4  via5 1.4  via6 10.0
        rppd 1.2
    }

    # The stress record's columns (layout/stress_currents.txt, mA): the
    # supply, the reference mirror's share, and per stage k Q2's collector
    # ick, Q2's base ib2_k and Q1's base ib1_k.
    variable columns {isup imir ic1 ic2 ic3 ib2_1 ib2_2 ib2_3 ib1_1 ib1_2 ib1_3}

    # The reference mirror's fingers (cells/ref_mirror.sch): each stage's
    # replica feed obk and cascode-bias feed ock, of the 465 that share imir
    variable fingers {ob1 69 ob2 99 ob3 221 oc1 16 oc2 20 oc3 32}

    # the reference mirror's vcc straps (layout/pa_core.tcl draws this many)
    variable mirror_straps 11
}

# Path currents a row's expression may use, from one corner's record:
# q1c_k, Q1's collectors (Q2's emitters), and q1e_k, Q1's emitters, with
# their largest over the stages, q1c and q1e (the three cascodes are drawn
# alike); ic, the largest ick; obk and ock, each mirror output, with ob and
# oc their largest; vsse, the largest stage's whole device ground current
# (Q1's emitters, the replicas and the multipliers); straps, the mirror's
# vcc straps
proc ::currents::derive {record} {
    variable fingers
    set values $record
    set q1c {}
    set q1e {}
    foreach k {1 2 3} {
        set c [expr {[dict get $record ic$k] + abs([dict get $record ib2_$k])}]
        dict set values q1c_$k $c
        dict set values q1e_$k [expr {$c + abs([dict get $record ib1_$k])}]
        lappend q1c $c
        lappend q1e [dict get $values q1e_$k]
    }
    dict set values q1c [tcl::mathfunc::max {*}$q1c]
    dict set values q1e [tcl::mathfunc::max {*}$q1e]
    set ob {}
    foreach {net count} $fingers {
        dict set values $net [expr {[dict get $record imir] * $count / 465.0}]
        if {[string match ob* $net]} {
            lappend ob [dict get $values $net]
        }
    }
    dict set values ob [tcl::mathfunc::max {*}$ob]
    set oc {}
    foreach k {1 2 3} {
        lappend oc [dict get $values oc$k]
    }
    dict set values oc [tcl::mathfunc::max {*}$oc]
    set vsse {}
    foreach k {1 2 3} {
        lappend vsse [expr {[dict get $values q1e_$k] + [dict get $values ob$k] + [dict get $values oc$k]}]
    }
    dict set values vsse [tcl::mathfunc::max {*}$vsse]
    dict set values ic [tcl::mathfunc::max [dict get $record ic1] [dict get $record ic2] [dict get $record ic3]]
    dict set values straps $::currents::mirror_straps
    return $values
}

# Rows: name, current (an expression of the path currents above, mA),
# layers, widths (um) or cut counts, one per layer, and what it is. Metal
# layers listed together lie side by side and share the current in
# proportion to their widths (Metal2 to Metal5 are equally thick); via
# levels listed together are one stack, each level carrying all of it. A
# path that divides lists each branch with its share; a bar that feeds
# devices along it carries, at its worst point, the devices beyond it.
set current_table {
    q1_emitter        {$q1e/8}            {via2 via3 via4} {27 27 27}
        "one Q1 device's emitter strip up to the metal5 plane, beside the device"
    q1_collector_m1   {$q1c/8*2/3}        metal1     5.0
        "Q1's collector pad over the device's strip: the two via rows above the strip draw their current across it"
    q1_collector_v1   {$q1c/8}            via1       36
        "Q1's collector pad to its riser"
    q1_collector_m2   {$q1c/8}            metal2     5.0
        "Q1's collector riser up to the mid bus"
    mid_bus           {$q1c*3/8}          {metal2 metal3 metal4} {4.5 4.5 4.5}
        "mid bus: at Q2's outer edge it carries the three outer Q1 devices"
    mid_bus_vias      {$q1c*2/3}          {via2 via3}  {1680 1680}
        "vias along the mid bus joining its layers"
    q2_emitter_m2     {$q1c/2}            metal2     15.35
        "one Q2 half's emitter strip down to the mid bus"
    q2_collector_m1   {$ic/2/2}           metal1     15.35
        "one Q2 half's collector pad: the via row above the strip draws its current across it"
    q2_collector_v1   {$ic/2}             via1       70
        "one Q2 half's collector pad to metal2"
    q2_collector      {$ic/2}             {via2 via3 via4 via5 via6} {240 240 240 85 14}
        "one Q2 half's collector stack up to TopMetal2"
    q2_collector_m2   {$ic/2}             metal2     14.2
        "one Q2 half's collector, metal2 from its via row up to its stack"
    q2_collector_bar  {$ic/2}             metal7     5.0
        "TopMetal2 bar over Q2, from the c strap to each half's stack"
    c_strap           {$ic}               metal7     8.0
        "c, from the pin to the bar over Q2"
    vss_row           {$vsse/2}            metal5     19.7
        "device ground along the row under Q2, half the stage's device current each way"
    vss_left          {$vsse*0.42}         metal5     27.01
        "device ground up the row's left end to the pin band; the three risers share the row's current by their width-to-length ratios (0.42, 0.42, 0.16)"
    vss_right         {$vsse*0.42}         metal5     27.01
        "device ground up the right cap's plate to the pin band"
    vss_centre        {$vsse*0.17}         metal5     5.0
        "device ground up between Q2's halves to the band over Q2"
    vss_band          {$vsse}              metal5     143.76
        "device ground pin band along the top edge: the current crosses it along its length"
    qr_emitter        {$ob/2}             {via2 via3 via4} {9 9 9}
        "one replica's emitter up to the metal5 plane"
    qr_pad_m1         {$ob/2/2}           metal1     1.85
        "one replica's collector pad: the via row above the strip draws its current across it"
    qr_collector_v1   {$ob/2}             via1       8
        "one replica's collector pad to metal2"
    qr_collector_m2   {$ob/2}             metal2     1.56
        "one replica's collector over to its jumper"
    qr_jumper_v1      {$ob/2}             via1       15
        "each end of a replica's jumper"
    qr_collector_m1   {$ob/2}             metal1     2.5
        "one replica's jumper, down beside the row to the iin bar"
    iin_bar           {$ob}               metal2     3.9
        "iin bar, from the mirror's lane to both replicas and Riso"
    iin_drop          {$ob}               {via1 via2 via3} {25 25 25}
        "the ob lane down to the iin bar"
    ob_lane           {$ob}               metal4     2.4
        "each stage's replica feed, metal4 from its track up to the iin bar"
    oc_lane           {$oc}               metal4     0.8
        "each stage's cascode-bias feed, metal4 from its track up to the iin_c strap"
    oc_drop           {$oc}               {via2 via3}  {4 4}
        "the oc lane down to the iin_c strap"
    qma_collector_v1  {$oc}               via1       4
        "QMa's collector to the iin_c strap"
    qma_emitter       {$oc}               via2       9
        "QMa's emitter to the mm strap"
    qmb_collector     {$oc}               {via1 via2} {8 8}
        "the mm strap to QMb's collector"
    qmb_emitter       {$oc}               {via2 via3 via4} {9 9 9}
        "QMb's emitter to the metal5 ground"
    bias_ground       {$oc}               metal5     3.5
        "the multipliers' metal5 ground up to the cascode's plane"

    s1_feed_cont      {$ic1}              cont       58
        "stage 1's rsil feed, each head's contact bar (20 um wide)"
    s1_feed_m1        {$ic1}              metal1     19.96
        "stage 1's rsil feed, each head's metal1 out to its stack"
    s1_feed_head      {$ic1}              {via1 via2 via3 via4 via5} {228 228 228 228 63}
        "stage 1's rsil head to the vccd1 decap's plate"
    s1_feed_foot      {$ic1}              {via1 via2 via3 via4 via5 via6} {228 228 228 228 63 9}
        "stage 1's rsil foot to the vcc bus"
    s1_feed_m7        {$ic1}              metal7     19.0
        "stage 1's feed, TopMetal2 from the foot's stack down to the bus"
    s1_feed_m6        {$ic1}              metal6     19.0
        "stage 1's feed, TopMetal1 from the head's stack up to the decap's plate"
    s1_vccd_m6        {$ic1}              metal6     8.0
        "vccd1, the decap's plate to the pin's stack"
    s1_vccd_pin       {$ic1}              via6       9
        "vccd1, the decap's plate up to the pin"
    s1_vccd_strap     {$ic1}              metal7     8.0
        "vccd1 pin"
    s2_feed_cont      {$ic2}              cont       106
        "stage 2's rsil feed, each head's contact bar (36 um wide)"
    s2_feed_m1        {$ic2}              metal1     35.96
        "stage 2's rsil feed, each head's metal1 out to its stack"
    s2_feed_head      {$ic2}              {via1 via2 via3 via4 via5} {426 426 426 426 120}
        "stage 2's rsil head to the vccd2 decap's plate"
    s2_feed_foot      {$ic2}              {via1 via2 via3 via4 via5 via6} {426 426 426 426 120 17}
        "stage 2's rsil foot to the vcc bus"
    s2_feed_m7        {$ic2}              metal7     35.0
        "stage 2's feed, TopMetal2 from the foot's stack down to the bus"
    s2_feed_m6        {$ic2}              metal6     35.0
        "stage 2's feed, TopMetal1 from the head's stack up to the decap's plate"
    s2_vccd_m6        {$ic2}              metal6     8.0
        "vccd2, the decap's plate to the pin's stack"
    s2_vccd_pin       {$ic2}              via6       9
        "vccd2, the decap's plate up to the pin"
    s2_vccd_strap     {$ic2}              metal7     8.0
        "vccd2 pin"
    s3_feed_cont      {$ic3}              cont       211
        "stage 3's rsil feed, each head's contact bar (72 um wide)"
    s3_feed_m1        {$ic3}              metal1     71.96
        "stage 3's rsil feed, each head's metal1 out to its stack"
    s3_feed_head      {$ic3}              {via1 via2 via3 via4 via5} {876 876 876 876 249}
        "stage 3's rsil head up to TopMetal1"
    s3_feed_foot      {$ic3}              {via1 via2 via3 via4 via5 via6} {876 876 876 876 249 35}
        "stage 3's rsil foot to the vcc bus"
    s3_feed_m6        {$ic3}              metal6     5.0
        "stage 3's feed, TopMetal1 from the rsil's head over to the decap block"
    s3_feed_m7        {$ic3}              metal7     71.0
        "stage 3's feed, TopMetal2 from the foot's stack down to the bus"
    s3_vccd_m6        {$ic3}              metal6     8.0
        "vccd3, the decap block's plate to the pin's stack"
    s3_vccd_pin       {$ic3}              via6       9
        "vccd3, the decap block's plate up to the pin"
    s3_vccd_strap     {$ic3}              metal7     8.0
        "vccd3 pin"

    vcc_trunk         {$isup}             metal7     9.0
        "vcc, from the pin up the left edge to the bus"
    vcc_bus           {$ic1 + $ic2 + $ic3} metal7    9.0
        "vcc bus under the stages, at its left end"
    mirror_feed       {$imir}             metal3     6.0
        "vcc under the decoupling over to the reference mirror"
    mirror_feed_stack {$imir}             {via3 via4 via5 via6} {78 78 21 3}
        "the trunk down to the mirror's feed"
    mirror_vcc        {$imir}             {metal2 metal3} {2.4 5.0}
        "the mirror's vcc strap along its bottom, at its fed end"
    mirror_vcc_strap  {$imir*2/$straps}   metal3     2.0
        "one of the mirror's vcc straps up across its rows, taking twice its even share"
    mirror_vcc_v2     {$imir*2/$straps/6} via2       5
        "a vcc strap down to one row's vcc track"
    mirror_vcc_track  {$imir*12/465}      metal2     0.38
        "a row's vcc track between straps, at most 12 fingers each way (beside the columns)"
    mirror_source_m1  {$imir*2/465}       metal1     0.16
        "a source strip between two of the mirror's fingers"
    mirror_strip_v1   {$imir*2/465}       via1       1
        "a strip up to its row's track"
    mirror_track      {$imir*38/465}      metal2     0.38
        "an output's track along half a row, at most 38 fingers (ob3)"
    mirror_column_v2  {$ob*76/221}        via2       7
        "a row's track to its output's column, at most 76 fingers of ob3's 221"
    mirror_column     {$ob}               metal3     3.0
        "an output's column up the mirror's middle"
    mirror_column_top {$ob}               via3       14
        "a column's top to its riser"
    mirror_riser      {$ob}               metal4     3.0
        "an output's riser up to its track"
    mirror_ob_riser_v3 {$ob}              via3       30
        "a replica feed's riser to its track"
    mirror_oc_riser_v3 {$oc}              via3       14
        "a cascode-bias feed's riser to its track"
    mirror_ob_track   {$ob}               metal3     2.4
        "a replica feed's track over to its stage's lane"
    mirror_oc_track   {$oc}               metal3     0.8
        "a cascode-bias feed's track over to its stage's lane"
    mirror_ob_lane_v3 {$ob}               via3       25
        "a replica feed's track to its lane"
    mirror_oc_lane_v3 {$oc}               via3       4
        "a cascode-bias feed's track to its lane"
}
