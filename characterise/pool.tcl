namespace eval characterise {
    variable transients 0
    variable budget 4000
    variable running {}
    variable queue {}
    variable results {}
    variable problems {}
    variable free {}
    variable done 0
}

proc characterise::cores {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count] || $count < 1} {
        fail "cannot count the cores (nproc: $count)"
    }
    return $count
}

proc characterise::prepare_workers {folder count} {
    variable free
    set free {}
    for {set index 1} {$index <= $count} {incr index} {
        set place [file join $folder worker$index]
        file mkdir $place
        injection::spiceinit $place
        lappend free $place
    }
}

# Runs every job, one ngspice thread each, as many at once as there are
# workers. A job is a dict of name, deck text, stop time and measures.
# When a job fails no new one starts; the running ones finish and the
# first failure is raised, so no result comes from a partial set.
proc characterise::run_jobs {jobs} {
    variable transients
    variable budget
    variable queue
    variable results
    variable problems
    variable running
    variable done

    if {$transients + [llength $jobs] > $budget} {
        fail "the transient budget of $budget would be exceeded: [expr {$transients + [llength $jobs]}] transients"
    }
    set names {}
    foreach job $jobs {
        set name [dict get $job name]
        if {[dict exists $names $name]} {
            fail "two decks named $name"
        }
        dict set names $name 1
    }

    set queue $jobs
    set results {}
    set problems {}
    set running {}
    set done 0
    start_jobs
    while {[dict size $running] > 0} {
        vwait characterise::done
    }
    if {[llength $problems]} {
        fail [lindex $problems 0]
    }
    if {[dict size $results] != [llength $jobs]} {
        fail "[expr {[llength $jobs] - [dict size $results]}] decks gave no result"
    }
    return $results
}

proc characterise::start_jobs {} {
    variable queue
    variable free
    variable running
    variable problems
    variable transients
    while {[llength $queue] && [llength $free] && ![llength $problems]} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        set place [lindex $free 0]
        set free [lrange $free 1 end]

        set name [dict get $job name]
        set deck [file join $place $name.sp]
        set channel [open $deck w]
        puts -nonewline $channel [dict get $job text]
        close $channel

        set here [pwd]
        cd $place
        set status [catch {open |[list env PDK=ihp-sg13g2 ngspice -b $name.sp 2>@1] r} pipe]
        cd $here
        if {$status} {
            lappend problems "deck $deck: ngspice did not start: $pipe"
            lappend free $place
            continue
        }
        fconfigure $pipe -blocking 0
        incr transients
        dict set running $pipe [dict create job $job place $place deck $deck output ""]
        fileevent $pipe readable [list characterise::collect $pipe]
    }
}

proc characterise::collect {pipe} {
    variable running
    variable free
    variable results
    variable problems
    variable done

    set entry [dict get $running $pipe]
    dict append entry output [read $pipe]
    if {![eof $pipe]} {
        dict set running $pipe $entry
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    dict unset running $pipe

    set job [dict get $entry job]
    set deck [dict get $entry deck]
    set output [dict get $entry output]
    set channel [open [file rootname $deck].log w]
    puts -nonewline $channel $output
    close $channel

    if {[catch {injection::read_measures $deck $output [dict get $job stop] \
            [dict get $job measures] $status} values]} {
        lappend problems $values
    } else {
        dict set results [dict get $job name] $values
    }
    lappend free [dict get $entry place]
    start_jobs
    incr done
}
