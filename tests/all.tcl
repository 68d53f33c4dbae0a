set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0

# Tests known to fail stand in signoff/pending as tests:NAME rows, the project's
# list of what is unmet. Such a failure is counted as a miss; a listed test that
# passes fails the run, so that its row is removed.
set listed {}
set pending [file join [file dirname $here] signoff pending]
if {[file exists $pending]} {
    set channel [open $pending r]
    foreach line [split [read $channel] \n] {
        if {[regexp {^tests:(\S+)\s} $line -> name]} {
            lappend listed $name
        }
    }
    close $channel
}
set missed {}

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
        if {[regexp {^==== (\S+) .* FAILED$} $line -> test] && $test in $listed && $test ni $missed} {
            lappend missed $test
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

# only a whole run can tell that a listed test passed
set stale {}
if {![llength $argv]} {
    foreach test $listed {
        if {$test ni $missed} {
            lappend stale $test
        }
    }
}
foreach test $missed {
    puts "listed miss: $test"
}
foreach test $stale {
    puts "listed miss $test did not fail; remove its row from signoff/pending"
}
set failed [expr {$failed - [llength $missed]}]
puts "$passed passed, $failed failed, [llength $missed] listed misses"
if {$failed > 0 || $passed == 0 || [llength $stale]} {
    exit 1
}
exit 0
