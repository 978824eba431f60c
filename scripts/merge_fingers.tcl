# Merge the extracted MOS fingers that are in parallel into one multi-finger
# device each. Usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice
#
# Magic extracts every gate stripe as its own device, and the PSP model costs
# about 0.7 s of CPU per instance in a compression run, so the 477 fingers of
# the reference mirror took a run from 19 s to 351 s. PSP takes a multi-finger
# device as one instance with ng fingers, which is how the schematic has it.
# Every other line, the coupling capacitors included, is copied as it is.

proc number {text} {
    set scale {T 1e12 G 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value unit]} {
        error "not a number: $text"
    }
    if {$unit eq ""} {return [expr {double($value)}]}
    return [expr {$value * [dict get $scale [string tolower $unit]]}]
}

proc merge {lines} {
    set order {}
    set output {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 6 || ![string match -nocase *mos* [lindex $words 5]]
                || ![string match -nocase x* [lindex $words 0]]} {
            lappend output $line
            continue
        }
        lassign $words name drain gate source bulk model
        set values [dict create as 0 ad 0 ps 0 pd 0 ng 1]
        foreach pair [lrange $words 6 end] {
            if {![regexp {^([a-z_]+)=(\S+)$} $pair -> key value]} {
                error "unreadable parameter '$pair' in: $line"
            }
            dict set values $key $value
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {error "no $key in: $line"}
        }

        # the bulk's side is the source, or else the first finger's
        if {$drain eq $bulk} {
            lassign [list $source $drain] drain source
            lassign [list [dict get $values ad] [dict get $values as]] as ad
            dict set values as $as
            dict set values ad $ad
            lassign [list [dict get $values pd] [dict get $values ps]] ps pd
            dict set values ps $ps
            dict set values pd $pd
        }
        set key [list $model $gate $bulk [number [dict get $values l]] [lsort [list $drain $source]]]
        if {![info exists group($key)]} {
            lappend order $key
            lappend output [list device $key]
            set group($key) [list $name $drain $source $values]
            set sum($key) [dict create w 0 ng 0 as 0 ad 0 ps 0 pd 0]
        }
        lassign $group($key) first first_drain
        set swap [expr {$drain ne $first_drain}]
        foreach field {w ng as ad ps pd} {
            set target $field
            if {$swap} {set target [string map {as ad ad as ps pd pd ps} $field]}
            dict set sum($key) $target [expr {[dict get $sum($key) $target] + [number [dict get $values $field]]}]
        }
    }

    set result {}
    foreach line $output {
        if {[lindex $line 0] ne "device" || [llength $line] != 2} {
            lappend result $line
            continue
        }
        set key [lindex $line 1]
        lassign $group($key) name drain source values
        lassign $key model gate bulk
        set text "$name $drain $gate $source $bulk $model"
        dict for {field value} $values {
            if {[dict exists $sum($key) $field]} {set value [format %.6g [dict get $sum($key) $field]]}
            append text " $field=$value"
        }
        lappend result $text
    }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "merge_fingers.tcl"} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    lassign $argv source target
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.subckt } $text]} {
        puts stderr "error: $source holds no subcircuit"
        exit 1
    }
    if {[catch {
        set lines [merge [split [string map {"\n+" " "} $text] "\n"]]
    } message]} {
        puts stderr "error: $message"
        exit 1
    }
    set channel [open $target w]
    puts -nonewline $channel [join $lines "\n"]
    close $channel
}
