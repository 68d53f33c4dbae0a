package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root benches well_junctions.py]
set cases [file join $root tests cases well_junctions]
set python $::env(PYTHON_EXE)

set scratch_handle [file tempfile scratch flare_well_junctions]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# every case's GDS, written from its description, and a folder for the runs
set gds [file join $scratch gds]
set work [file join $scratch work]
file mkdir $gds $work
exec $python [file join $root tests shapes_to_gds.py] $gds \
    {*}[lsort [glob -directory $cases *.txt]]

proc lines {file} {
    set channel [open $file r]
    set text [read -nonewline $channel]
    close $channel
    if {$text eq ""} {
        return {}
    }
    return [split $text \n]
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Runs the script with the given environment and arguments and returns its exit code,
# its output lines and its error lines.
proc command {environment arguments} {
    global python script work
    set output [file join $work output]
    set errors [file join $work errors]
    set code [catch {exec env {*}$environment $python $script {*}$arguments > $output 2> $errors} message options]
    if {$code != 0} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $status end]
    }
    list $code [lines $output] [lines $errors]
}

# a case's GDS with one of the maps beside the descriptions
proc measure {layout map args} {
    command {} [list [file join $::gds $layout.gds] [file join $::cases $map.wells] {*}$args]
}

# the exit code and the one error line of a run that must fail
proc failure {result} {
    lassign $result code output errors
    if {[llength $output] > 0} {
        error "the run printed: [join $output |]"
    }
    list $code {*}$errors
}

proc map_error {map text} {
    list 1 "well_junctions: [file join $::cases $map.wells]:$text"
}

# figures
test well_junctions-1.1 "a rectangular island and the p-well in a ring of VDD come out in the map's order" -body {
    measure island_and_pwell island_and_pwell
} -result {0 {{KP nwell 3.5894 7.9800} {KN pwell 8.9100 12.0000}} {}}

test well_junctions-1.2 "the same map the other way round prints the other order" -body {
    measure island_and_pwell reversed
} -result {0 {{KN pwell 8.9100 12.0000} {KP nwell 3.5894 7.9800}} {}}

test well_junctions-1.3 "an L-shaped island is one well, found from its leg" -body {
    measure l_island l_island
} -result {0 {{KP nwell 4.5000 11.0000}} {}}

test well_junctions-1.4 "two islands of one net are summed with a note, after the net named first" -body {
    list [measure two_islands two_islands] [measure two_islands two_islands_reversed]
} -result [list \
    {0 {{KQ nwell 1.0000 4.0000} {KP nwell 5.0000 14.0000} {note: KP nwell sums 2 wells}} {}} \
    {0 {{KP nwell 5.0000 14.0000} {note: KP nwell sums 2 wells} {KQ nwell 1.0000 4.0000}} {}}]

# the island's left edge is at 8.000 um
test well_junctions-2.1 "a point one database unit inside the island's edge is in it" -body {
    measure island_and_pwell edge_inside
} -result {0 {{KP nwell 3.5894 7.9800} {KN pwell 8.9100 12.0000}} {}}

test well_junctions-2.2 "a point one database unit outside the island's edge is in no well" -body {
    failure [measure island_and_pwell edge_outside]
} -result {1 {well_junctions: KP nwell at (7.999, 1.185) lies in no NWell}}

test well_junctions-2.3 "a point on the island's edge is in no well" -body {
    failure [measure island_and_pwell edge_on]
} -result {1 {well_junctions: KP nwell at (8.000, 1.185) lies in no NWell}}

# points in the wrong place
test well_junctions-3.1 "a pwell point outside every well fails" -body {
    failure [measure island_and_pwell outside]
} -result {1 {well_junctions: KN pwell at (7.0, 2.35) lies in no isolated p-well}}

test well_junctions-3.2 "a pwell point in an island is in no isolated p-well" -body {
    failure [measure island_and_pwell pwell_in_island]
} -result {1 {well_junctions: KN pwell at (9.0, 1.0) lies in no isolated p-well}}

test well_junctions-3.3 "a hole in an NWell without nBuLay is no isolated p-well" -body {
    failure [measure open_hole open_hole]
} -result {1 {well_junctions: KN pwell at (2.85, 2.35) lies in no isolated p-well}}

test well_junctions-3.4 "an nwell point in the NWell of VDD fails" -body {
    failure [measure island_and_pwell in_supply]
} -result {1 {well_junctions: KP nwell at (0.6, 0.5) lies in the NWell of VDD}}

test well_junctions-3.5 "points of two nets in one island fail alike in either order" -body {
    list [failure [measure island_and_pwell two_nets_first]] [failure [measure island_and_pwell two_nets_last]]
} -result [lrepeat 2 {1 {well_junctions: KP and KQ lie in one NWell at (8.000, 0.500)}}]

test well_junctions-3.6 "a net given twice at one point fails" -body {
    failure [measure island_and_pwell twice_at_point]
} -result [map_error twice_at_point {3: KP nwell is given twice at (9.31, 1.185), first on line 1}]

test well_junctions-3.7 "a net given at two points of one well fails" -body {
    failure [measure island_and_pwell twice_in_well]
} -result {1 {well_junctions: KP nwell is given twice in one NWell at (8.000, 0.500), on lines 1 and 2}}

# unnamed wells
test well_junctions-4.1 "an island without a point fails" -body {
    failure [measure island_and_pwell no_island]
} -result {1 {well_junctions: the NWell at (8.000, 0.500) is not on VDD and holds no point}}

test well_junctions-4.2 "an isolated p-well without a point fails" -body {
    failure [measure island_and_pwell no_pwell]
} -result {1 {well_junctions: the isolated p-well at (1.200, 1.000) holds no point}}

test well_junctions-4.3 "a ring whose tie carries no VDD label is not on VDD" -body {
    failure [measure unlabelled_ring unlabelled_ring]
} -result {1 {well_junctions: the NWell at (0.000, 0.000) is not on VDD and holds no point}}

# maps that fail
test well_junctions-5.1 "an unknown kind fails" -body {
    failure [measure island_and_pwell unknown_kind]
} -result [map_error unknown_kind {2: unknown kind ndiff, not nwell or pwell}]

test well_junctions-5.2 "a line of three words fails" -body {
    failure [measure island_and_pwell three_words]
} -result [map_error three_words {1: 'KP nwell 9.31' is not NET KIND X Y}]

test well_junctions-5.3 "a coordinate that is no number fails" -body {
    failure [measure island_and_pwell not_number]
} -result [map_error not_number {1: '9.31 one' is not a point in um}]

test well_junctions-5.4 "a point off the GDS's grid fails" -body {
    failure [measure island_and_pwell off_grid]
} -result [map_error off_grid {1: 9.3105 um is not a whole number of the GDS's 0.001 um units}]

test well_junctions-5.5 "an empty map and one of comments alone fail" -body {
    write [file join $work empty.wells] ""
    write [file join $work comments.wells] "# no wells\n\n"
    lmap name {empty comments} {
        failure [command {} [list [file join $gds island_and_pwell.gds] [file join $work $name.wells]]]
    }
} -result [list \
    [list 1 "well_junctions: [file join $work empty.wells] names no well"] \
    [list 1 "well_junctions: [file join $work comments.wells] names no well"]]

test well_junctions-5.6 "a missing map fails" -body {
    failure [measure island_and_pwell missing]
} -result [list 1 "well_junctions: cannot read [file join $cases missing.wells]: No such file or directory"]

test well_junctions-5.7 "a map that is not text fails" -body {
    failure [command {} [list [file join $gds island_and_pwell.gds] [file join $gds island_and_pwell.gds]]]
} -result [list 1 "well_junctions: [file join $gds island_and_pwell.gds] is not text"]

# layouts that fail
test well_junctions-6.1 "a missing GDS fails" -body {
    failure [measure missing island_and_pwell]
} -result [list 1 "well_junctions: cannot read [file join $gds missing.gds]: No such file or directory"]

test well_junctions-6.2 "a file of text given as the GDS fails" -body {
    write [file join $gds text.gds] "NWell 0 0 2 2\n"
    failure [measure text island_and_pwell]
} -result [list 1 "well_junctions: [file join $gds text.gds] is not a GDS stream"]

test well_junctions-6.3 "a GDS cut short fails" -body {
    set channel [open [file join $gds island_and_pwell.gds] rb]
    set head [read $channel 300]
    close $channel
    set channel [open [file join $gds cut.gds] wb]
    puts -nonewline $channel $head
    close $channel
    lassign [failure [measure cut island_and_pwell]] code message
    list $code [string match "well_junctions: cannot read *cut.gds: *" $message]
} -result {1 1}

test well_junctions-6.4 "a --cell that is not in the GDS fails" -body {
    failure [measure island_and_pwell island_and_pwell --cell other]
} -result [list 1 "well_junctions: [file join $gds island_and_pwell.gds] has no cell other"]

test well_junctions-6.5 "a PDK_ROOT without the kit fails" -body {
    lassign [failure [command [list PDK_ROOT=[file join $work nokit]] \
        [list [file join $gds island_and_pwell.gds] [file join $cases island_and_pwell.wells]]]] code message
    list $code [string match "well_junctions: cannot read the kit's layer definitions *" $message]
} -result {1 1}

# the built latch, after make views
test well_junctions-7.1 "the generator maps the built latch's six wells, and measures none of the sensors" -body {
    set map [file join $root build wells flare_alarm_1.wells]
    if {![file exists $map]} {
        error "no $map: run make views first"
    }
    list [lindex [lines $map] 0] [lmap path [lsort [glob -directory [file dirname $map] *]] {file tail $path}]
} -result {{# generated by generator/flare.tcl from params/flare_alarm_1.tcl, do not edit} flare_alarm_1.wells}

test well_junctions-7.2 "the built latch has six wells of 1 to 100 um2, each p-well's perimeter above 3 um" -body {
    set layout [file join $root build gds flare_alarm_1.gds]
    set map [file join $root build wells flare_alarm_1.wells]
    foreach file [list $layout $map] {
        if {![file exists $file]} {
            error "no $file: run make views first"
        }
    }
    lassign [command {} [list $layout $map]] code output errors
    set wells {}
    set faults {}
    foreach line $output {
        lassign $line net kind area perimeter
        lappend wells $net $kind
        if {!($area > 1 && $area < 100)} {
            lappend faults "$net area $area"
        }
        if {$kind eq "pwell" && !($perimeter > 3)} {
            lappend faults "$net perimeter $perimeter"
        }
    }
    list $code [lsort -stride 2 $wells] $faults $errors
} -result {0 {first_kn pwell first_kp nwell output_kn pwell output_kp nwell second_kn pwell second_kp nwell} {} {}}

cleanupTests
file delete -force $scratch
