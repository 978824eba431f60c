# Reader for ngspice binary rawfiles

namespace eval rawfile {}

# Header keys every plot must carry before its data, and the optional ones
# ngspice and spice3 can add
set rawfile::requiredKeys {Title Date Plotname Flags {No. Variables} {No. Points} Variables}
set rawfile::optionalKeys {Command Option Options Offset Dimensions}

proc rawfile::fail {path message} {
    return -code error -errorcode {RAWFILE} "$path: $message"
}

# Parse the headers of every plot in the file contents. Each plot comes back
# as a dict with title, plotname, flags, type (real or complex), names,
# points, offset and size, where offset and size locate its data in bytes.
proc rawfile::plots {path contents} {
    variable requiredKeys
    variable optionalKeys
    set plots {}
    set position 0
    set length [string length $contents]

    while {$position < $length} {
        set header [dict create]
        set names {}
        set dataStart -1
        if {[string range $contents $position $position+5] ne "Title:"} {
            if {[llength $plots]} {
                fail $path "unexpected bytes after plot [llength $plots]"
            }
            fail $path "not an ngspice rawfile (expected a Title: line)"
        }

        # header lines
        while {$dataStart < 0} {
            set end [string first \n $contents $position]
            if {$end < 0} {
                fail $path "header ends before the Binary: line"
            }
            set line [string trimright [string range $contents $position $end-1] \r]
            set position [expr {$end + 1}]

            if {![regexp {^([A-Za-z][A-Za-z. ]*):\s*(.*)$} $line -> key value]
                    || $key ni [concat $requiredKeys $optionalKeys Binary Values]} {
                fail $path "unexpected header line \"[string range $line 0 60]\""
            }
            switch -- $key {
                Values {
                    fail $path "ASCII rawfile, write it with set filetype=binary"
                }
                Binary {
                    set dataStart $position
                }
                Variables {
                    if {![dict exists $header {No. Variables}]} {
                        fail $path "Variables: comes before No. Variables:"
                    }
                    for {set index 0} {$index < [dict get $header {No. Variables}]} {incr index} {
                        set end [string first \n $contents $position]
                        if {$end < 0} {
                            fail $path "header ends inside the variable list"
                        }
                        set line [string range $contents $position $end-1]
                        set position [expr {$end + 1}]
                        if {![regexp {^\s+(\d+)\s+(\S+)\s+\S+} $line -> number name]
                                || $number != $index} {
                            fail $path "bad variable line \"[string range $line 0 60]\""
                        }
                        lappend names $name
                    }
                }
                {No. Variables} - {No. Points} {
                    if {![string is integer -strict $value] || $value < 0} {
                        fail $path "bad $key: \"$value\""
                    }
                }
            }
            dict set header $key [string trim $value]
        }

        foreach key $requiredKeys {
            if {![dict exists $header $key]} {
                fail $path "not an ngspice binary rawfile (no $key: line)"
            }
        }

        # data block
        set flags [string tolower [dict get $header Flags]]
        if {"complex" in $flags} {
            set type complex
            set width 16
        } elseif {"real" in $flags} {
            set type real
            set width 8
        } else {
            fail $path "unknown Flags: \"[dict get $header Flags]\""
        }
        set variables [dict get $header {No. Variables}]
        set points [dict get $header {No. Points}]
        set size [expr {$points * $variables * $width}]
        if {$dataStart + $size > $length} {
            fail $path "truncated, plot \"[dict get $header Plotname]\" needs\
                $size bytes of data and only [expr {$length - $dataStart}] are left"
        }

        lappend plots [dict create \
            title [dict get $header Title] \
            plotname [dict get $header Plotname] \
            flags $flags type $type names $names points $points \
            offset $dataStart size $size]
        set position [expr {$dataStart + $size}]
    }

    if {![llength $plots]} {
        fail $path "empty file"
    }
    return $plots
}

# Choose the last transient plot, or the only plot there is
proc rawfile::transientPlot {path plots} {
    set chosen {}
    foreach plot $plots {
        if {[string match -nocase transient* [dict get $plot plotname]]} {
            set chosen $plot
        }
    }
    if {$chosen eq {}} {
        if {[llength $plots] != 1} {
            fail $path "no transient plot among [llength $plots] plots"
        }
        set chosen [lindex $plots 0]
    }
    return $chosen
}

# Decode one real plot into a dict of columns keyed by vector name
proc rawfile::columns {path contents plot} {
    if {[dict get $plot type] ne "real"} {
        fail $path "plot \"[dict get $plot plotname]\" holds complex data,\
            a transient needs Flags: real"
    }
    set names [dict get $plot names]
    set variables [llength $names]
    set count [expr {[dict get $plot points] * $variables}]
    binary scan $contents @[dict get $plot offset]q$count values
    if {[llength $values] != $count} {
        fail $path "could not decode $count values"
    }

    # Data are point-major, one double per variable for each point
    set columns [dict create]
    for {set column 0} {$column < $variables} {incr column} {
        set vector {}
        for {set index $column} {$index < $count} {incr index $variables} {
            lappend vector [lindex $values $index]
        }
        dict set columns [lindex $names $column] $vector
    }
    return $columns
}

# Read a rawfile and return the transient plot as a dict with plotname,
# names and columns
proc rawfile::transient {path} {
    if {![file isfile $path]} {
        fail $path "no such file"
    }
    set channel [open $path r]
    fconfigure $channel -translation binary
    set contents [read $channel]
    close $channel

    set plot [transientPlot $path [plots $path $contents]]
    return [dict create \
        plotname [dict get $plot plotname] \
        names [dict get $plot names] \
        columns [columns $path $contents $plot]]
}
