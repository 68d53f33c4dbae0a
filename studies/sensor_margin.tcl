namespace eval margin {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable bench benches/charge_injection.tcl
    variable report reports/sensor_margin.md
    variable workers 3

    variable limits signoff/flare.limits.toml

    # The kit references are chosen so that each threshold falls inside the
    # decade below twice the reference at every corner.
    variable kit {
        sg13g2_inv_1 {
            family sg13g2_inv_1
            reference 100
            only {input_low:Y/n input_high:Y/p}
        }
        sg13g2_dfrbp_1 {
            family sg13g2_dfrbp_1
            reference 30
            only {stored_0:net6/n stored_1:net6/p}
        }
    }

    # the string nets, as the threshold benches of the sign-off name them
    variable classes {
        flare_sensor_s1 {family sensor reference 4.0 string {n[0-9]* m[np][0-9]*}}
        flare_sensor_s2 {family sensor reference 8.0 string {n[0-9]* m[np][0-9]*}}
        flare_sensor_s3 {family sensor reference 16.0 string {n[0-9]* m[np][0-9]*}}
    }
}

proc margin::fail {message} {
    return -code error -errorcode {FLARE MARGIN} $message
}

# the specification's corners, by name
source [file join $margin::root characterise corners.tcl]
namespace eval margin {
    variable corners {}
    foreach corner [characterise::read_corners [file join $root $limits]] {
        dict set corners [dict get $corner name] $corner
    }
}

# corner header

proc margin::header {corner} {
    variable corners
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set values [dict get $corners $corner]
    set models $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib
    return [join [list ".lib $models mos_[dict get $values process]" \
        ".temp [dict get $values temp]" ".param vdd=[dict get $values vdd]"] \n]
}

# bench runs

proc margin::job {corner cell settings {base build/sensor_margin}} {
    variable corners
    set folder $base/$corner
    set environment [list \
        SIGNOFF_HEADER $folder/header.spice \
        SIGNOFF_NETLIST build/extracted/$cell.spice \
        SIGNOFF_DIR $folder/$cell \
        SIGNOFF_VDD [dict get $corners $corner vdd] \
        SIGNOFF_SEED {} \
        SIGNOFF_PROCESS [dict get $corners $corner process]]
    set options [list --cell $cell --family [dict get $settings family] \
        --reference [dict get $settings reference]]
    set patterns {}
    if {[dict exists $settings string]} {
        set patterns [dict get $settings string]
        lappend options --string [join $patterns ,]
    }
    if {[dict exists $settings only]} {
        lappend options --only [join [dict get $settings only] ,]
    }
    return [dict create name $corner/$cell corner $corner cell $cell \
        environment $environment options $options patterns $patterns]
}

proc margin::jobs {} {
    variable corners
    variable kit
    variable classes
    set result {}
    foreach corner [dict keys $corners] {
        dict for {cell settings} [dict merge $kit $classes] {
            lappend result [job $corner $cell $settings]
        }
    }
    return $result
}

# Relative paths are the project root's. They go to the bench whole
# (prefix), because it includes them in decks that ngspice reads from its
# own run folder.
proc margin::assignments {job prefix} {
    set words {}
    foreach {name value} [dict get $job environment] {
        if {$name in {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} && [file pathtype $value] eq "relative"} {
            set value $prefix/$value
        }
        lappend words $name=$value
    }
    return $words
}

# the command as a shell line from the project's root
proc margin::command {job} {
    variable bench
    set script $bench
    if {[dict exists $job bench]} {
        set script [dict get $job bench]
    }
    set options [lmap word [dict get $job options] {
        expr {[regexp {^[A-Za-z0-9_./:,+-]+$} $word] ? $word : "'$word'"}
    }]
    return [join [concat [assignments $job {$PWD}] [list tclsh $script] $options]]
}

proc margin::folder {job} {
    variable root
    return [file join $root [dict get $job environment SIGNOFF_DIR]]
}

# The bench's error goes to its own file, because a pipe buffers what it
# printed before and would put that after the error.
proc margin::start {job} {
    variable root
    variable bench
    set script $bench
    if {[dict exists $job bench]} {
        set script [dict get $job bench]
    }
    set folder [folder $job]
    file mkdir $folder
    set line [list env {*}[assignments $job $root] [info nameofexecutable] $script \
        {*}[dict get $job options] 2> [file join $folder bench.err]]
    set here [pwd]
    cd $root
    try {
        set channel [open |$line r]
    } finally {
        cd $here
    }
    return $channel
}

proc margin::collect {name channel} {
    variable outputs
    variable active
    append outputs($name) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} problem]} {
        set outputs($name) [list failed $outputs($name) $problem]
    } else {
        set outputs($name) [list finished $outputs($name) {}]
    }
    incr active -1
}

proc margin::text_of {path} {
    if {![file readable $path]} {
        return {}
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Runs every job on at most workers benches at once, keeps each printout
# beside its run and returns them by name. A bench that exits with an
# error fails the study once every started bench has ended.
proc margin::run_all {jobs} {
    variable workers
    variable outputs
    variable active
    array unset outputs
    set active 0
    set waiting $jobs
    while {[llength $waiting] > 0 || $active > 0} {
        while {$active < $workers && [llength $waiting] > 0} {
            set job [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            set name [dict get $job name]
            set outputs($name) {}
            set channel [start $job]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list margin::collect $name $channel]
            incr active
        }
        vwait ::margin::active
    }

    set results {}
    set problems {}
    foreach job $jobs {
        set name [dict get $job name]
        lassign $outputs($name) status text problem
        set channel [open [file join [folder $job] bench.log] w]
        puts -nonewline $channel $text
        close $channel
        if {$status ne "finished"} {
            set error [string trim [text_of [file join [folder $job] bench.err]]]
            if {$error eq ""} {
                set error [lindex [split $problem \n] 0]
            }
            lappend problems "$name: the bench failed: [lindex [split $error \n] end]"
        }
        dict set results $name $text
    }
    if {[llength $problems] > 0} {
        fail [join $problems \n]
    }
    return $results
}

# bench output

# Reads a bench's printout into the charge of qcrit_fc as an interval in
# fC, its junction and the count of transients. As in the bench, the
# charge is that of the first kept junction on a string net that matches
# the patterns, or of the first kept junction when there are none, and it
# must agree with qcrit_fc. A result at an end of the decade stays a bound.
proc margin::parse {name text {patterns {}}} {
    set figures {}
    set kept {}
    set string_kept {}
    set none {}
    set upset_before 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^note: no (?:string )?junction upsets the cell at (\S+) fC$} $line -> charge]} {
            lappend none $charge
        } elseif {[regexp {^note: the output leaves its level in state \S+ without a hit} $line]} {
            set upset_before 1
        } elseif {[regexp {^(?:weakest junction|note: junction [0-9]+) \((laser|laser, string)\): (\S+) (\S+) fC(?: \((above|below) the searched decade\))?$} \
                $line -> shape junction charge bound]} {
            set entry [list $junction $charge [expr {$bound eq "" ? "inside" : $bound}]]
            if {$shape eq "laser"} {
                lappend kept $entry
            } else {
                lappend string_kept $entry
            }
        } elseif {[string match "note: *" $line]} {
            continue
        } elseif {[regexp {^([a-z_]+) = (\S+)$} $line -> figure value]} {
            if {[dict exists $figures $figure]} {
                fail "$name: the bench prints $figure twice"
            }
            dict set figures $figure $value
        } else {
            fail "$name: unparsed bench line: $line"
        }
    }

    foreach figure {qcrit_fc transients} {
        if {![dict exists $figures $figure]} {
            fail "$name: the bench printed no $figure"
        }
    }
    set qcrit [dict get $figures qcrit_fc]
    if {![string is double -strict $qcrit] || $qcrit < 0} {
        fail "$name: qcrit_fc is no charge: $qcrit"
    }
    set transients [dict get $figures transients]
    if {![string is entier -strict $transients] || $transients <= 0} {
        fail "$name: transients is no count of runs: $transients"
    }
    if {$upset_before} {
        fail "$name: the cell is upset before the hit, so its critical charge is no threshold"
    }

    # junction of qcrit_fc
    set source {}
    foreach entry $kept {
        if {[on_string $name [lindex $entry 0] $patterns]} {
            set source $entry
            break
        }
    }
    if {$source eq "" && [llength $string_kept] > 0} {
        set source [lindex $string_kept 0]
    }
    if {$source ne ""} {
        lassign $source junction charge bound
    } elseif {[llength $none] > 0} {
        set charge [lindex $none 0]
        set junction {}
        set bound above
    } else {
        fail "$name: the bench names neither a weakest junction nor that none upsets"
    }
    if {![string is double -strict $charge] || $charge != $qcrit} {
        fail "$name: the bench gives qcrit_fc = $qcrit but a least charge of $charge fC"
    }
    switch -- $bound {
        inside {set interval [list $qcrit $qcrit]}
        above {set interval [list $qcrit Inf]}
        below {set interval [list 0 $qcrit]}
    }
    return [dict create interval $interval junction $junction transients $transients]
}

# The junction is named NET/n or NET/p, after STATE: when the family has
# more than one threshold state.
proc margin::on_string {name junction patterns} {
    if {![regexp {^(?:[^:/]+:)?([^:]+)/[np]$} $junction -> net]} {
        fail "$name: garbled junction name $junction"
    }
    if {[llength $patterns] == 0} {
        return 1
    }
    foreach pattern $patterns {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

# interval arithmetic

proc margin::least {intervals} {
    if {[llength $intervals] == 0} {
        fail "no charges to take the least of"
    }
    lassign [lindex $intervals 0] low high
    foreach interval [lrange $intervals 1 end] {
        lassign $interval other_low other_high
        set low [expr {min($low, $other_low)}]
        set high [expr {min($high, $other_high)}]
    }
    return [list $low $high]
}

proc margin::ratio {numerator denominator} {
    lassign $numerator top_low top_high
    lassign $denominator bottom_low bottom_high
    if {$bottom_high == 0} {
        fail "a threshold of 0 fC gives no margin"
    }
    set low [expr {$top_low / double($bottom_high)}]
    if {$bottom_low == 0} {
        set high Inf
    } else {
        set high [expr {$top_high / double($bottom_low)}]
    }
    return [list $low $high]
}

# A point is printed as a number. Anything wider is printed only as the
# bounds it has, so a charge outside the searched decade never reads as a
# measured one.
proc margin::shown {interval format} {
    lassign $interval low high
    if {$low == $high} {
        return [format $format $low]
    }
    if {$high == Inf} {
        return "at least [format $format $low]"
    }
    if {$low == 0} {
        return "at most [format $format $high]"
    }
    return "[format $format $low] to [format $format $high]"
}

proc margin::charge {interval} {
    return [shown $interval %.4g]
}

proc margin::factor {interval} {
    return [shown $interval %#.3g]
}

# report

proc margin::tabulate {jobs results} {
    variable corners
    variable kit
    variable classes
    set table {}
    foreach job $jobs {
        set name [dict get $job name]
        dict set table $name [parse $name [dict get $results $name] [dict get $job patterns]]
    }
    foreach corner [dict keys $corners] {
        set intervals [lmap cell [dict keys $kit] {dict get $table $corner/$cell interval}]
        dict set table $corner/kit [least $intervals]
        foreach cell [dict keys $classes] {
            dict set table $corner/$cell/margin \
                [ratio [dict get $table $corner/kit] [dict get $table $corner/$cell interval]]
        }
    }
    return $table
}

proc margin::junction {entry} {
    if {[dict get $entry junction] eq ""} {
        return none
    }
    return "`[dict get $entry junction]`"
}

proc margin::write_report {path jobs table} {
    variable corners
    variable kit
    variable classes

    set runs {}
    foreach job $jobs {
        dict set runs [dict get $job name] R[expr {[dict size $runs] + 1}]
    }

    set lines {}
    lappend lines "Generated by `make sensor-margin` from `studies/sensor_margin.tcl`. Edit the study, not this file." ""
    lappend lines "# Sensor margin over the kit's logic" ""
    lappend lines "A sensor must trip before the kit's own logic upsets. The margin of a class is the least laser critical charge of the kit references `sg13g2_inv_1` and `sg13g2_dfrbp_1` at a corner, divided by the class threshold at the same corner. A margin above 1 means that a shot which can upset the kit's logic trips the sensor first." ""
    lappend lines "Every figure comes from the charge-injection bench on the extracted netlists, at nominal (no mismatch sample), with the laser pulse. The kit references are hit only on their sensitive nodes. `sg13g2_inv_1` is hit on `Y` with `A` low and with `A` high, and its upset is `Y` crossing half the supply. `sg13g2_dfrbp_1` is loaded through `D` by a rising `CLK` with `RESET_B` high, and `CLK` then stays high, so the master holds the state. It is hit on the master node `net6` storing 0 and storing 1, and its upset is `Q` off its level 5 ns after the hit. Both carry 5 fF on their output, as the sensors do on `FLAG`. The sensors are hit on every reverse-biased junction with the flag clear, and a class threshold is the least charge over the junctions of the string nets (`qcrit_fc`), as the sign-off takes it." ""
    set references [lmap cell [dict keys $kit] {
        format "%s fC for `%s`" [dict get $kit $cell reference] $cell
    }]
    lappend lines "Each bench searches the decade below twice its `--reference`, which is [join $references ", "] and the class maximum for each sensor. A charge at an end of the searched decade is given as a bound (at least, at most), never as a number, and a margin built from a bound is a bound too." ""

    lappend lines "## Kit reference charges" ""
    lappend lines "| Corner | `sg13g2_inv_1` (fC) | Junction | Run | `sg13g2_dfrbp_1` (fC) | Junction | Run | Kit least (fC) |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach corner [dict keys $corners] {
        set row "| $corner"
        foreach cell [dict keys $kit] {
            set entry [dict get $table $corner/$cell]
            append row " | [charge [dict get $entry interval]] | [junction $entry] | [dict get $runs $corner/$cell]"
        }
        append row " | [charge [dict get $table $corner/kit]] |"
        lappend lines $row
    }
    lappend lines ""

    lappend lines "## Class thresholds and margins" ""
    lappend lines "| Corner | Class | Threshold (fC) | Junction | Run | Margin |"
    lappend lines "|---|---|---|---|---|---|"
    foreach corner [dict keys $corners] {
        foreach cell [dict keys $classes] {
            set entry [dict get $table $corner/$cell]
            lappend lines "| $corner | `$cell` | [charge [dict get $entry interval]] | [junction $entry] | [dict get $runs $corner/$cell] | [factor [dict get $table $corner/$cell/margin]] |"
        }
    }
    lappend lines ""
    lappend lines "The kit least is the lesser of the two kit charges at a corner. The study divides it by the threshold in the same row to give the margin. Test margin-6.1 of the unit tests hits `sg13g2_inv_1` on `Y` with `A` low in a plain ngspice deck at 0.97 and 1.03 times its typ charge, and expects no upset and an upset." ""

    lappend lines "## Runs" ""
    lappend lines "Each run is one command started from the project's root after `make views extract` and the kit cells' extraction, with the corner's header (`.lib` of `cornerMOSlv.lib` in the corner's section, `.temp`, `.param vdd`) written by the study to `build/sensor_margin/CORNER/header.spice`. The printout of each run is kept in `build/sensor_margin/CORNER/CELL/bench.log`, and its errors in `bench.err` beside it." ""
    lappend lines "| Run | Transients | Command |"
    lappend lines "|---|---|---|"
    set total 0
    foreach job $jobs {
        set name [dict get $job name]
        set transients [dict get $table $name transients]
        incr total $transients
        lappend lines "| [dict get $runs $name] | $transients | `[command $job]` |"
    }
    lappend lines "" "The study ran $total transients in all." ""
    lappend lines "| Corner | Process | Supply (V) | Temperature (C) |"
    lappend lines "|---|---|---|---|"
    dict for {corner values} $corners {
        lappend lines "| $corner | [dict get $values process] | [dict get $values vdd] | [dict get $values temp] |"
    }

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
    return $total
}

proc margin::main {} {
    variable root
    variable report
    variable corners
    variable kit
    variable classes

    # netlists and headers
    foreach cell [dict keys [dict merge $kit $classes]] {
        if {![file readable [file join $root build extracted $cell.spice]]} {
            fail "build/extracted/$cell.spice is missing (make sensor-margin extracts it)"
        }
    }
    foreach corner [dict keys $corners] {
        set folder [file join $root build sensor_margin $corner]
        file mkdir $folder
        set channel [open [file join $folder header.spice] w]
        puts $channel [header $corner]
        close $channel
    }

    # benches and report
    set start [clock milliseconds]
    set jobs [jobs]
    set results [run_all $jobs]
    set table [tabulate $jobs $results]
    set total [write_report [file join $root $report] $jobs $table]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "sensor_margin: wrote $report from [llength $jobs] bench runs, $total transients, in [format %.0f $seconds] s"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {margin::main} problem]} {
        puts stderr "sensor_margin: $problem"
        exit 1
    }
}
