set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Run each file in its own tclsh and add up the summary lines tcltest prints.
# A file that exits with an error or prints no summary counts as one failure.
foreach path [lsort [glob -nocomplain -directory $here -types f *.test]] {
    set name [file tail $path]
    set summaries 0
    set pipe [open |[list [info nameofexecutable] $path {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^[^\t]+:\tTotal\t[0-9]+\tPassed\t([0-9]+)\tSkipped\t[0-9]+\tFailed\t([0-9]+)$} \
                $line -> file_passed file_failed]} {
            incr passed $file_passed
            incr failed $file_failed
            incr summaries
        }
    }
    if {[catch {close $pipe} problem]} {
        puts "$name: exited with an error: [lindex [split $problem \n] 0]"
        incr failed
    } elseif {$summaries == 0} {
        puts "$name: printed no test summary"
        incr failed
    }
}

puts "$passed passed, $failed failed"
if {$failed > 0 || $passed == 0} {
    exit 1
}
exit 0
