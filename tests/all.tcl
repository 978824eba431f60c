# Run every tests/*.test in its own tclsh and total the results

set testDirectory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach testFile [lsort [glob -nocomplain -directory $testDirectory *.test]] {
    set name [file tail $testFile]
    set channel [open |[list [info nameofexecutable] $testFile {*}$argv 2>@1]]
    set output [read $channel]
    set exitCode [catch {close $channel} message]
    puts -nonewline $output

    # A file that dies or reports no summary counts as one failure, and a
    # skipped test is a check that did not run, so it counts as failed too
    if {[regexp -line {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} \
            $output -> total filePassed fileSkipped fileFailed]
            && $total > 0 && !$exitCode && ![string match "*Test file error*" $output]} {
        incr passed $filePassed
        incr failed [expr {$fileSkipped + $fileFailed}]
    } else {
        puts "$name: did not complete ($message)"
        incr failed
    }
}

if {$passed + $failed == 0} {
    puts "no test files in $testDirectory"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
