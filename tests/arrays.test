package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root generator arrays.py]
set helper [file join $root tests arrays_layout.py]
set cases [file join $root tests cases arrays]
set python $env(PYTHON_EXE)

set scratch_handle [file tempfile scratch flare_arrays]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# case cells as GDS
proc build {case path} {
    global python helper cases
    exec $python $helper build [file join $cases $case.txt] $path
    return $path
}

set sensors [file join $scratch sensors]
file mkdir $sensors
foreach sensor {flare_sensor_s1 flare_sensor_s2 flare_sensor_s3} {
    build $sensor [file join $sensors $sensor.gds]
}
foreach case {alarm short swapped off_grid unlabelled other_name} {
    build $case [file join $scratch $case.gds]
}

# Runs the script into a fresh folder and returns its exit code and its output.
proc arrays {gds {sensor_folder {}}} {
    global python script scratch sensors
    if {$sensor_folder eq ""} {
        set sensor_folder $sensors
    }
    set out [file join $scratch out]
    file delete -force $out
    set code [catch {exec $python $script --cell flare_alarm_1 --gds $gds \
        --sensors $sensor_folder --out $out 2>@1} message options]
    if {$code != 0} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $status end]
        set message [string map [list "\nchild process exited abnormally" ""] $message]
    }
    list $code [string map [list $scratch SCRATCH] $message]
}

proc placements {array} {
    global python helper scratch
    lsort [split [exec $python $helper placements [file join $scratch out $array.gds]] \n]
}

set made [arrays [file join $scratch alarm.gds]]

# The case cell is 20 sites of 0.48 um wide (9.60 um) and two rows of 3.78 um tall.
# sg13g2_dlhq_1 is 17 sites (8.16 um): left of the cell at -8.16 um, right of it at 9.60 um,
# the lower one flipped on rows 0 to 3.78 um, the upper one normal on 3.78 to 7.56 um.
test arrays-1.1 "kit cells beside the cell" -body {
    placements flare_alarm_1_kit_dlhq_1
} -result [lsort {
    {top flare_alarm_1_kit_dlhq_1}
    {flare_alarm_1 R0 0.00 0.00 9.60 7.56}
    {sg13g2_dlhq_1 MX -8.16 0.00 0.00 3.78}
    {sg13g2_dlhq_1 R0 -8.16 3.78 0.00 7.56}
    {sg13g2_dlhq_1 MX 9.60 0.00 17.76 3.78}
    {sg13g2_dlhq_1 R0 9.60 3.78 17.76 7.56}
}]

# The first rows start 2 sites left of the cell (-0.96 um) and end at or past 2 sites right of
# it (10.56 um). Below (-3.78 to 0 um): dlhq_1 of 17 sites to 7.20 um, slgcp_1 of 17 sites to
# 15.36 um. Above (7.56 to 11.34 um), flipped: o21ai_1 of 5 sites to 1.44 um, inv_1 of 3 sites
# to 2.88 um, dfrbp_1 of 29 sites to 16.80 um.
test arrays-1.2 "kit rows above and below" -body {
    placements flare_alarm_1_rows_1
} -result [lsort {
    {top flare_alarm_1_rows_1}
    {flare_alarm_1 R0 0.00 0.00 9.60 7.56}
    {sg13g2_dlhq_1 R0 -0.96 -3.78 7.20 0.00}
    {sg13g2_slgcp_1 R0 7.20 -3.78 15.36 0.00}
    {sg13g2_o21ai_1 MX -0.96 7.56 1.44 11.34}
    {sg13g2_inv_1 MX 1.44 7.56 2.88 11.34}
    {sg13g2_dfrbp_1 MX 2.88 7.56 16.80 11.34}
}]

# The case's flare_sensor_s2 is 8 sites (3.84 um), mirrored: R180 on the lower row, MY on the upper.
test arrays-1.3 "sensors beside the cell" -body {
    placements flare_alarm_1_sensor_s2_mirrored
} -result [lsort {
    {top flare_alarm_1_sensor_s2_mirrored}
    {flare_alarm_1 R0 0.00 0.00 9.60 7.56}
    {flare_sensor_s2 R180 -3.84 0.00 0.00 3.78}
    {flare_sensor_s2 MY -3.84 3.78 0.00 7.56}
    {flare_sensor_s2 R180 9.60 0.00 13.44 3.78}
    {flare_sensor_s2 MY 9.60 3.78 13.44 7.56}
}]

# one cell width (9.60 um) to either side
test arrays-1.4 "copies of the cell on both sides" -body {
    placements flare_alarm_1_side_mx
} -result [lsort {
    {top flare_alarm_1_side_mx}
    {flare_alarm_1 R0 0.00 0.00 9.60 7.56}
    {flare_alarm_1 MX -9.60 0.00 0.00 7.56}
    {flare_alarm_1 MX 9.60 0.00 19.20 7.56}
}]

# A third of 20 sites rounds down to 6 sites (2.88 um). The copy above is two rows up (7.56 um)
# and 2.88 um right, the copy below two rows down and 2.88 um left.
test arrays-1.5 "copies of the cell stacked" -body {
    placements flare_alarm_1_stack_r180_third
} -result [lsort {
    {top flare_alarm_1_stack_r180_third}
    {flare_alarm_1 R0 0.00 0.00 9.60 7.56}
    {flare_alarm_1 R180 2.88 7.56 12.48 15.12}
    {flare_alarm_1 R180 -2.88 -7.56 6.72 0.00}
}]

# 0, 1 and 3 sites, a third (6 sites), half (10 sites), 19 and 20 sites of 0.48 um
test arrays-1.6 "stack offsets" -body {
    set lefts {}
    foreach label {zero site three_sites third half width_less_site width} {
        foreach line [placements flare_alarm_1_stack_my_$label] {
            if {[lindex $line 0] eq "flare_alarm_1" && [lindex $line 3] eq "7.56"} {
                lappend lefts [lindex $line 2]
            }
        }
    }
    set lefts
} -result {0.00 0.48 1.44 2.88 4.80 9.12 9.60}

test arrays-1.7 "one GDS an array, its one top cell named as the file" -body {
    set wrong {}
    set names [lindex $made 1]
    foreach line [split [exec $python $helper tops [file join $scratch out]] \n] {
        lassign $line file top other
        if {$file ne "$top.gds" || $other ne "" || $top ni $names} {
            lappend wrong $line
        }
    }
    list [lindex $made 0] [llength $names] [llength [glob -directory [file join $scratch out] *.gds]] $wrong
} -result {0 58 58 {}}

# what the script refuses
test arrays-2.1 "a cell one row tall" -body {
    arrays [file join $scratch short.gds]
} -result {1 {arrays: flare_alarm_1 is 3.780 um tall, not 7.56 um}}

test arrays-2.2 "a missing GDS" -body {
    arrays [file join $scratch absent.gds]
} -result {1 {arrays: SCRATCH/absent.gds does not exist}}

test arrays-2.3 "a GDS without the cell" -body {
    arrays [file join $scratch other_name.gds]
} -result {1 {arrays: SCRATCH/other_name.gds has no cell flare_alarm_1}}

test arrays-2.4 "a GDS of text" -body {
    set garbled [file join $scratch garbled.gds]
    set channel [open $garbled w]
    puts $channel "cell flare_alarm_1"
    close $channel
    set result [arrays $garbled]
    list [lindex $result 0] [string match "arrays: cannot read SCRATCH/garbled.gds: *" [lindex $result 1]]
} -result {1 1}

test arrays-2.5 "a missing sensor" -body {
    set partial [file join $scratch partial]
    file mkdir $partial
    file copy -force [file join $sensors flare_sensor_s1.gds] [file join $sensors flare_sensor_s2.gds] $partial
    arrays [file join $scratch alarm.gds] $partial
} -result {1 {arrays: SCRATCH/partial/flare_sensor_s3.gds does not exist}}

test arrays-2.6 "a width off the site grid" -body {
    arrays [file join $scratch off_grid.gds]
} -result {1 {arrays: flare_alarm_1 is 9.720 um wide, not a multiple of the 0.48 um site}}

test arrays-2.7 "a rail without a supply label" -body {
    arrays [file join $scratch unlabelled.gds]
} -result {1 {arrays: flare_alarm_1 has no VDD or VSS labelled on its rail at y = 3.78 um}}

# rail mismatches, and nothing written
test arrays-3.1 "a cell with VSS at the bottom" -body {
    list {*}[arrays [file join $scratch swapped.gds]] [file exists [file join $scratch out]]
} -result {1 {arrays: flare_alarm_1_kit_dlhq_1: flare_alarm_1 R0 at 0.00, 0.00 um puts VSS on the VDD rail at y = 0.00 um} 0}

# Flipped for the lower row, this sensor's VDD lands on the VSS rail at 3.78 um.
test arrays-3.2 "a sensor with VDD at the bottom" -body {
    set swapped [file join $scratch swapped_sensors]
    file mkdir $swapped
    file copy -force [file join $sensors flare_sensor_s2.gds] [file join $sensors flare_sensor_s3.gds] $swapped
    build sensor_swapped [file join $swapped flare_sensor_s1.gds]
    arrays [file join $scratch alarm.gds] $swapped
} -result {1 {arrays: flare_alarm_1_sensor_s1: flare_sensor_s1 MX at -4.80, 0.00 um puts VDD on the VSS rail at y = 3.78 um}}

file delete -force $scratch
cleanupTests
