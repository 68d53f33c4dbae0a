# start and end of each run, for the tests of --jobs
proc note {word file} {
    if {[info exists ::env(WELLS_STUB_LOG)]} {
        set channel [open $::env(WELLS_STUB_LOG) {WRONLY APPEND CREAT}]
        puts $channel "$word [file tail $file]"
        close $channel
    }
}

set file [lindex $argv 0]
note start $file
set channel [open $file r]
set text [read -nonewline $channel]
close $channel

# The lines "exit N", "stderr TEXT" and "sleep MS" steer the stub, and every
# other line is printed as the check would print it.
set code 0
foreach line [split $text \n] {
    switch -- [lindex [split $line] 0] {
        exit {set code [lindex $line 1]}
        stderr {puts stderr [string range $line 7 end]}
        sleep {after [lindex $line 1]}
        default {puts $line}
    }
}
note end $file
exit $code
