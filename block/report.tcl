namespace eval report {
    variable stages {
        1 synthesis
        2 floorplan
        3 placement
        4 {clock tree}
        5 routing
        6 finishing
    }
    variable required {
        die_width_um die_height_um core_area_um2 utilisation coverage_um farthest_cell
        nearest_sensor cells sensors sensor_share abutting_logic abutting_spacer
        abutting_sensor abutting_none abutting_logic_masters
    }
}

proc report::fail {message} {
    return -code error -errorcode {FLARE REPORT} $message
}

source [file join [file dirname [file normalize [info script]]] coverage.tcl]

# name = value lines as the coverage measurement prints them
proc report::figures {file} {
    variable required
    set figures {}
    set number 0
    foreach line [split [coverage::text $file] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+) = (.+)$} $line -> name value]} {
            fail "$file:$number: not a figure: $line"
        }
        dict set figures $name $value
    }
    foreach name $required {
        if {![dict exists $figures $name]} {
            fail "$file: no figure $name"
        }
    }
    return $figures
}

# the commit and cores that make block recorded, refused when the tree had changes
proc report::build {file} {
    set record {}
    foreach line [split [coverage::text $file] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(commit|cores|changes) = (\S+)$} $line -> name value]} {
            fail "$file: not a build record line: $line"
        }
        dict set record $name $value
    }
    if {[dict exists $record changes]} {
        fail "$file: the block was built from a tree with uncommitted changes"
    }
    if {![dict exists $record commit] || ![regexp {^[0-9a-f]{7,40}$} [dict get $record commit]]} {
        fail "$file: no commit"
    }
    if {![dict exists $record cores] || ![string is digit -strict [dict get $record cores]]} {
        fail "$file: no core count"
    }
    list [dict get $record commit] [dict get $record cores]
}

# the flow's own line, e.g. "Elapsed time: 1:02:03.50[h:]min:sec. CPU ..."
proc report::elapsed {file} {
    set found {}
    foreach line [split [coverage::text $file] \n] {
        if {[string match "Elapsed time:*" $line]} {
            if {![regexp {^Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\.} $line -> hours minutes seconds]} {
                fail "$file: unreadable time: $line"
            }
            if {$hours eq ""} {
                set hours 0
            }
            if {$minutes >= 60 || $seconds >= 60} {
                fail "$file: unreadable time: $line"
            }
            lappend found [expr {3600 * $hours + 60 * [scan $minutes %d] + $seconds}]
        }
    }
    if {[llength $found] != 1} {
        fail "$file: [llength $found] elapsed times, one expected"
    }
    return [lindex $found 0]
}

# seconds of each stage, summed over its logs
proc report::stage_times {folder} {
    variable stages
    set times {}
    foreach {number name} $stages {
        set logs [lsort [glob -nocomplain -directory $folder ${number}_*.log]]
        if {[llength $logs] == 0} {
            fail "$folder: no log of stage $number ($name)"
        }
        set total 0.0
        foreach log $logs {
            set total [expr {$total + [elapsed $log]}]
        }
        lappend times $name [llength $logs] $total
    }
    return $times
}

# the detailed router's last count
proc report::violations {file} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [coverage::text $file]]
    if {[llength $counts] == 0} {
        fail "$file: no violation count"
    }
    return [lindex $counts end]
}

proc report::percent {fraction} {
    format %.1f [expr {100.0 * $fraction}]
}

proc report::write {work output} {
    set base ihp-sg13g2/tamper_monitor/base
    lassign [build [file join $work build.txt]] commit cores
    set figures [figures [file join $work coverage.txt]]
    set times [stage_times [file join $work logs $base]]
    set route_violations [violations [file join $work logs $base 5_2_route.log]]
    set get [list dict get $figures]

    set sensors {}
    set orientations {}
    dict for {name value} $figures {
        if {[regexp {^sensors_(.+)$} $name -> macro]} {
            lappend sensors "$value `$macro`"
        }
        if {[regexp {^orientation_(flare_sensor_[a-z0-9]+)_([A-Z]+)$} $name -> macro orient]} {
            dict lappend orientations $macro "$value $orient"
        }
    }

    set lines {}
    lappend lines "# Tamper monitor block" ""
    lappend lines "The tamper monitor of `block/` was built by `make block` at commit $commit on $cores cores, and this page was written from that build by `make block-report`."
    lappend lines "" "| Figure | Value |" "|---|---|"
    lappend lines "| die | [format %.2f [{*}$get die_width_um]] um by [format %.2f [{*}$get die_height_um]] um |"
    lappend lines "| core area | [format %.1f [{*}$get core_area_um2]] um2 |"
    lappend lines "| utilisation (CORE cells, sensors included) | [percent [{*}$get utilisation]] % |"
    lappend lines "| sensors | [{*}$get sensors]: [join $sensors {, }] |"
    lappend lines "| sensors' share of the cell area | [percent [{*}$get sensor_share]] % |"
    lappend lines "| cells measured for coverage | [{*}$get cells] |"
    lappend lines "| coverage (largest distance from a cell to the nearest sensor) | [format %.2f [{*}$get coverage_um]] um, from `[{*}$get farthest_cell]` to `[{*}$get nearest_sensor]` |"
    lappend lines "| detailed routing violations | $route_violations |"

    lappend lines "" "## Stage times" ""
    lappend lines "Each stage's time is the sum of the elapsed times that the flow's logs of that stage give."
    lappend lines ""
    lappend lines "| Stage | Logs | Elapsed (s) |" "|---|---|---|"
    set total 0.0
    foreach {name count seconds} $times {
        lappend lines "| $name | $count | [format %.1f $seconds] |"
        set total [expr {$total + $seconds}]
    }
    lappend lines "| all | | [format %.1f $total] |"

    lappend lines "" "## Orientations" ""
    lappend lines "| Sensor | Placed as (DEF orientation) |" "|---|---|"
    foreach macro [lsort [dict keys $orientations]] {
        lappend lines "| `$macro` | [join [dict get $orientations $macro] {, }] |"
    }
    lappend lines ""
    lappend lines "Of the sensors' [expr {2 * [{*}$get sensors]}] sides, [{*}$get abutting_logic] abut kit logic, [{*}$get abutting_spacer] abut fill or decap cells, [{*}$get abutting_sensor] abut another sensor and [{*}$get abutting_none] abut nothing. The kit logic that abuts a sensor is [join [lmap macro [{*}$get abutting_logic_masters] {string cat ` $macro `}] {, }]."
    lappend lines ""
    lappend lines "The flow places cells only as R0 (DEF N) and MX (DEF FS), so the block exercises each sensor class in those two orientations, beside the kit cells counted above. The flips about the vertical axis (MY and R180) and the pairs of cells the block does not hold are left to signoff's abutment check."

    set channel [open $output w]
    puts $channel [join $lines \n]
    close $channel
}

proc report::main {arguments} {
    set options [dict create --work build/block --output reports/block.md]
    if {[llength $arguments] % 2} {
        fail "usage: report.tcl ?--work FOLDER? ?--output FILE?"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            fail "unknown option $key"
        }
        dict set options $key $value
    }
    write [dict get $options --work] [dict get $options --output]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {report::main $argv} result]} {
        puts stderr "report: $result"
        exit 1
    }
}
