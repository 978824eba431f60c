# Decks that the command benches build from benches/*.sp and run in their
# own folders

namespace eval deck {}

proc deck::fail {message} {
    return -code error -errorcode {DECK} $message
}

proc deck::readFile {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc deck::writeFile {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A bench deck's lines after its title, each .include made absolute against
# the deck's folder: the whole deck, its circuit (the lines before .control)
# or its control (the rest)
proc deck::body {path {part whole}} {
    if {$part ni {whole circuit control}} {
        fail "deck part \"$part\" is not whole, circuit or control"
    }
    set folder [file dirname [file normalize $path]]
    set lines {}
    set inControl false
    foreach line [lrange [split [readFile $path] \n] 1 end] {
        if {[regexp -nocase {^\s*\.control} $line]} {
            set inControl true
        }
        if {($part eq "circuit" && $inControl) || ($part eq "control" && !$inControl)} {
            continue
        }
        if {[regexp -nocase {^(\s*\.include)\s+"?([^"]+?)"?\s*$} $line -> keyword file]} {
            set line "$keyword \"[file normalize [file join $folder $file]]\""
        }
        lappend lines $line
    }
    if {$part ne "whole" && !$inControl} {
        fail "$path has no .control section"
    }
    return [join $lines \n]
}

# Run one deck in dir and keep its output as DECK.log; refuse a non-zero
# exit and any ngspice error line
proc deck::run {dir deck} {
    set here [pwd]
    cd $dir
    try {
        set code [catch {exec ngspice -b $deck 2>@1} output]
    } finally {
        cd $here
    }
    writeFile [file join $dir [file rootname $deck].log] $output
    set lines [split $output \n]
    set errors [lsearch -all -inline -regexp $lines {^\s*(Error|Fatal|ERROR)\y}]
    if {$code || [llength $errors]} {
        fail "ngspice $deck failed[expr {$code ? "" : " (error lines)"}]:\n[join [lrange $lines end-15 end] \n]"
    }
    return $output
}

# Columns of a wrdata file (wr_vecnames, wr_singlescale) as a dict of lists
proc deck::columns {path} {
    if {![file isfile $path]} {
        fail "ngspice wrote no $path"
    }
    set rows [split [string trim [readFile $path]] \n]
    set names [lindex $rows 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach row [lrange $rows 1 end] {
        if {[llength $row] != [llength $names]} {
            fail "$path: row of [llength $row] values under [llength $names] names"
        }
        foreach name $names value $row {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                fail "$path: $name is \"$value\""
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}
