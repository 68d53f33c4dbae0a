namespace eval wells {
    variable rules {NW.b1 NBL.b NBL.c NBL.d NBL.e NBL.f}
    variable kinds {NW.merge NW.float}
    variable default_check [file join [file dirname [file normalize [info script]]] well_spacing.py]

    # the run pool
    variable queue {}
    variable running {}
    variable runs {}
    variable done 0
}

proc wells::fail {message} {
    return -code error -errorcode {FLARE WELLS} $message
}

proc wells::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        fail "cannot count the cores (nproc: $count)"
    }
    return $count
}

# The check's own scripts run under $PYTHON_EXE, and a Tcl stub under this tclsh.
proc wells::command {script} {
    if {![file isfile $script]} {
        fail "check script $script: no such file"
    }
    switch -- [file extension $script] {
        .py {
            if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
                fail "PYTHON_EXE is not set, so $script cannot run"
            }
            return [list $::env(PYTHON_EXE) $script]
        }
        .tcl {
            return [list [info nameofexecutable] $script]
        }
    }
    fail "check script $script is neither a .py nor a .tcl file"
}

# runs

proc wells::run_all {command files jobs} {
    variable queue
    variable running
    variable runs
    variable done

    set queue {}
    set index 0
    foreach file $files {
        lappend queue [list $index $file]
        incr index
    }
    set running {}
    set runs {}
    while {1} {
        while {[llength $queue] && [dict size $running] < $jobs} {
            set queue [lassign $queue next]
            start $command {*}$next
        }
        if {![dict size $running]} {
            return $runs
        }
        vwait wells::done
    }
}

# Standard error comes back through a pipe of its own, so the reader's warnings
# never fall among the rule lines and no run needs a folder.
proc wells::start {command index file} {
    variable running
    variable runs

    lassign [chan pipe] error_read error_write
    if {[catch {open |[list {*}$command $file 2>@ $error_write] r} output]} {
        close $error_read
        close $error_write
        dict set runs $index [dict create file $file code start output {} errors [list $output]]
        return
    }
    close $error_write
    foreach channel [list $output $error_read] {
        fconfigure $channel -blocking 0
        fileevent $channel readable [list wells::collect $index $channel]
    }
    dict set running $index [dict create file $file output $output error $error_read \
        open 2 text [dict create $output "" $error_read ""]]
}

proc wells::collect {index channel} {
    variable running
    variable runs
    variable done

    set run [dict get $running $index]
    dict set run text $channel "[dict get $run text $channel][read $channel]"
    if {![eof $channel]} {
        dict set running $index $run
        return
    }
    fileevent $channel readable {}
    dict incr run open -1
    if {[dict get $run open] > 0} {
        dict set running $index $run
        return
    }

    # the exit code comes with a blocking close
    set output [dict get $run output]
    close [dict get $run error]
    fconfigure $output -blocking 1
    set code 0
    if {[catch {close $output} message options]} {
        set status [dict get $options -errorcode]
        switch -- [lindex $status 0] {
            CHILDSTATUS {set code [lindex $status end]}
            CHILDKILLED {set code "killed by [lindex $status 2]"}
            default {set code "lost: $message"}
        }
    }
    dict set runs $index [dict create file [dict get $run file] code $code \
        output [lines [dict get $run text $output]] errors [lines [dict get $run text [dict get $run error]]]]
    dict unset running $index
    incr done
}

proc wells::lines {text} {
    set text [string trimright $text \n]
    if {$text eq ""} {
        return {}
    }
    return [split $text \n]
}

# reading a run

proc wells::nanometres {text} {
    scan $text {%d.%d} whole fraction
    expr {$whole * 1000 + $fraction}
}

# Returns the run's results as a dict by rule of distance in nm (empty for no
# pair), limit, search range, measure and place, and by kind of well fault of
# the lines that report one, or fails with what cannot be decided.
proc wells::read_run {run} {
    variable rules
    variable kinds
    set code [dict get $run code]
    set errors [dict get $run errors]
    if {$code eq "start"} {
        fail "the check did not start: [lindex $errors 0]"
    }
    if {$code ni {0 1}} {
        set reason [expr {[string is integer -strict $code] ? "exited $code" : "was $code"}]
        if {[llength $errors]} {
            fail "the check $reason: [join $errors {; }]"
        }
        fail "the check $reason without a message"
    }

    set number {\d+\.\d{3}}
    set coordinate "-?$number"
    set corner "at \\(($coordinate), ($coordinate)\\)"
    set net {[^\s,]+}
    set faults [dict create \
        NW.merge "^${net}(, $net)* and $net meet in one (NWell|nBuLay) $corner\$" \
        NW.float "^(NWell|nBuLay) $corner holds no tie\$"]
    set results {}
    set under 0
    foreach line [dict get $run output] {
        # merged and floating wells, a line for each fault or one line of none
        if {[regexp {^(NW\.merge|NW\.float) (.*)$} $line -> kind text]} {
            if {$text ne "none" && ![regexp [dict get $faults $kind] $text]} {
                fail "cannot read the line '$line'"
            }
            if {[dict exists $results $kind]} {
                set before [dict get $results $kind]
                if {$text eq "none" && ![llength $before]} {
                    fail "two lines for $kind"
                }
                if {$text eq "none"} {
                    fail "'$kind none' stands beside '[lindex $before 0]'"
                }
                if {![llength $before]} {
                    fail "'$kind none' stands beside '$line'"
                }
            }
            if {$text eq "none"} {
                dict set results $kind {}
            } else {
                dict lappend results $kind $line
            }
            continue
        }

        if {[regexp "^(\\S+) ($number) um (meets|under) ($number) um at \\(($coordinate), ($coordinate)\\) (within|between) (.+)\$" \
                $line -> rule distance_text verdict limit x y side place]} {
            set range {}
            set measure "$distance_text um $verdict $limit um"
            set place "at ($x, $y) $side $place"
            set distance [nanometres $distance_text]
            set limit_value [nanometres $limit]

            # The check rounds its distance to 1 nm, so a pair just under the
            # limit can print as equal to it.
            if {($verdict eq "under" && $distance > $limit_value)
                    || ($verdict eq "meets" && $distance < $limit_value)} {
                fail "the distance disagrees with \"$verdict\" in '$line'"
            }
            if {$verdict eq "under"} {
                set under 1
            }
        } elseif {[regexp "^(\\S+) no pair within ($number) um, limit ($number) um\$" $line -> rule range limit]} {
            set distance {}
            set measure {}
            set place {}
        } else {
            fail "cannot read the line '$line'"
        }
        if {$rule ni $rules} {
            fail "no rule $rule is known in '$line'"
        }
        if {[dict exists $results $rule]} {
            fail "two lines for $rule"
        }
        dict set results $rule [dict create distance $distance limit $limit range $range \
            measure $measure place $place]
    }
    foreach name [list {*}$rules {*}$kinds] {
        if {![dict exists $results $name]} {
            fail "no line for $name"
        }
    }

    # a fault fails a file as a rule under its value does
    set fault [lindex [concat {*}[lmap kind $kinds {dict get $results $kind}]] 0]
    if {$code == 0 && $under} {
        fail "the check exited 0 with a rule under its value"
    }
    if {$code == 0 && $fault ne ""} {
        fail "the check exited 0 with '$fault'"
    }
    if {$code == 1 && !$under && $fault eq ""} {
        fail "the check exited 1 with no rule under its value and no merged or floating well"
    }
    return $results
}

# The least of each rule over the files, the first file given winning a tie.
# Every file must give a rule the same limit and search range.
proc wells::least {results files} {
    variable rules
    set least {}
    foreach rule $rules {
        set best {}
        set first {}
        foreach index [lsort -integer [dict keys $results]] {
            set file [lindex $files $index]
            set result [dict get $results $index $rule]
            if {$first eq ""} {
                set first [dict create file $file limit [dict get $result limit] range {}]
            }
            if {[dict get $result limit] ne [dict get $first limit]} {
                fail "$file: $rule has the limit [dict get $result limit] um, but [dict get $first limit] um in [dict get $first file]"
            }
            set range [dict get $result range]
            if {$range ne ""} {
                if {[dict get $first range] eq ""} {
                    dict set first range $range
                    dict set first range_file $file
                } elseif {$range ne [dict get $first range]} {
                    fail "$file: $rule searches $range um, but [dict get $first range] um in [dict get $first range_file]"
                }
            }

            set distance [dict get $result distance]
            if {$distance ne "" && ($best eq "" || $distance < [dict get $best distance])} {
                set best [dict merge $result [dict create file $file]]
            }
        }
        dict set least $rule [dict create best $best limit [dict get $first limit] range [dict get $first range]]
    }
    return $least
}

proc wells::summary {rule entry} {
    set best [dict get $entry best]
    if {$best eq ""} {
        return "$rule no pair within [dict get $entry range] um in any file, limit [dict get $entry limit] um"
    }
    return "$rule [dict get $best measure] in [dict get $best file] [dict get $best place]"
}

# command

proc wells::main {arguments} {
    variable default_check
    variable kinds
    set jobs {}
    set script $default_check
    while {[llength $arguments] && [string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option]
        if {$option ni {--jobs --check}} {
            fail "unknown option $option (known are --jobs and --check)"
        }
        if {![llength $arguments]} {
            fail "option $option has no value"
        }
        set arguments [lassign $arguments value]
        if {$option eq "--jobs"} {
            if {![string is integer -strict $value] || $value < 1} {
                fail "--jobs $value is not a count of one or more"
            }
            set jobs $value
        } else {
            set script $value
        }
    }
    set files $arguments
    if {![llength $files]} {
        fail "no files given"
    }
    if {$jobs eq ""} {
        set jobs [cores]
    }
    set command [command $script]
    foreach file $files {
        if {![file isfile $file]} {
            fail "$file: no such file"
        }
    }

    set runs [run_all $command $files $jobs]

    # Every run is read before any result is printed, so that an undecided
    # file stops the summary.
    set results {}
    set problems {}
    foreach index [lsort -integer [dict keys $runs]] {
        set run [dict get $runs $index]
        if {[catch {read_run $run} result options]} {
            if {[dict get $options -errorcode] ne {FLARE WELLS}} {
                return -options $options $result
            }
            lappend problems "[dict get $run file]: $result"
            continue
        }
        dict set results $index $result
        foreach line [dict get $run errors] {
            puts stderr "[dict get $run file]: $line"
        }
    }

    # failing files
    set failing 0
    foreach index [lsort -integer [dict keys $results]] {
        set run [dict get $runs $index]
        if {[dict get $run code] == 1} {
            incr failing
            foreach line [dict get $run output] {
                puts "[dict get $run file]: $line"
            }
        }
    }
    if {[llength $problems]} {
        foreach problem [lrange $problems 0 end-1] {
            puts stderr "wells: $problem"
        }
        fail [lindex $problems end]
    }

    dict for {rule entry} [least $results $files] {
        puts [summary $rule $entry]
    }
    foreach kind $kinds {
        set count 0
        dict for {index result} $results {
            if {[llength [dict get $result $kind]]} {
                incr count
            }
        }
        puts "$kind in $count files"
    }
    puts "wells: [llength $files] files, $failing failing"
    return [expr {$failing > 0}]
}

# A run that cannot be decided exits 2, apart from a failing file.
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {wells::main $argv} result]} {
        puts stderr "wells: [string map {\n { }} $result]"
        exit 2
    }
    exit $result
}
