# Parallel MOS fingers of an extraction merged into multi-finger devices

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv
set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts merge_fingers.tcl]
source $script

proc merged {name} {
    set channel [open [file join $::root tests cases $name]]
    set lines [merge [split [read $channel] "\n"]]
    close $channel
    return $lines
}

proc device {lines name} {
    foreach line $lines {
        if {[lindex $line 0] eq $name} {return $line}
    }
    return ""
}

proc value {line key} {
    regexp "\\m$key=(\\S+)" $line -> value
    return $value
}

test merge-count "three fingers become one device, the other drain stays apart" -body {
    set lines [merged fingers.spice]
    list [llength [lsearch -all $lines *sg13_hv_pmos*]] [device $lines X2] [device $lines X3]
} -result {2 {} {}}

test merge-sizes "width and finger count add up" -body {
    set line [device [merged fingers.spice] X1]
    list [value $line w] [value $line ng] [value $line l]
} -result {1.5e-05 3 1u}

test merge-orientation "the bulk's side becomes the source, areas follow their side" -body {
    set line [device [merged fingers.spice] X1]
    list [lrange $line 1 4] [value $line as] [value $line ad] [value $line ps] [value $line pd]
} -result {{out iref vcc vcc} 2.4e-12 3.9e-12 1.276e-05 2.336e-05}

test merge-others "other lines are copied as they are" -body {
    set lines [merged fingers.spice]
    list [device $lines X4] [device $lines X5] [device $lines Cw0]
} -result {{X4 other iref vcc vcc sg13_hv_pmos as=2e-12 ad=1e-12 ps=8e-06 pd=4e-06 ng=1 w=1e-05 l=1u} {X5 out other gnd rppd l=0.7u w=5u} {Cw0 out other 1.5f}}

test merge-garbled "a MOS line with no width is refused" -body {
    merge {{X1 d g s b sg13_hv_pmos l=1u}}
} -returnCodes error -result {no w in: X1 d g s b sg13_hv_pmos l=1u}

test merge-missing "a missing extraction fails the script" -body {
    set status [catch {exec tclsh $script [file join $root tests cases absent.spice] [file join [temporaryDirectory] out.spice]} message]
    list $status [string match "*no such file*" $message]
} -result {1 1}

cleanupTests
