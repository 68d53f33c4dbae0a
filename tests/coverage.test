package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root block coverage.tcl]
set cases [file join $root tests cases coverage]

set scratch_handle [file tempfile scratch flare_coverage]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc lines {file} {
    set channel [open $file r]
    set text [read -nonewline $channel]
    close $channel
    if {$text eq ""} {
        return {}
    }
    return [split $text \n]
}

# Runs the command and returns its exit code, its output lines and its error lines.
proc command {arguments} {
    global script scratch
    set output [file join $scratch output]
    set errors [file join $scratch errors]
    set code [catch {exec [info nameofexecutable] $script {*}$arguments > $output 2> $errors} message options]
    if {$code != 0} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set code [lindex $status end]
    }
    list $code [lines $output] [lines $errors]
}

# runs on case files, by default with the case cells and sensors
proc measure {def {lefs {cells.lef sensors.lef}} args} {
    global cases
    set arguments [list --def [file join $cases $def]]
    foreach lef $lefs {
        lappend arguments --lef [file join $cases $lef]
    }
    command [concat $arguments $args]
}

# the printed figures of a run that passed, as a dict in print order
proc figures {result} {
    lassign $result code output errors
    if {$code != 0 || [llength $errors] > 0} {
        error "the run exited $code: [join $errors]"
    }
    set figures {}
    foreach line $output {
        if {![regexp {^(\S+) = (\S.*)$} $line -> name value]} {
            error "not a figure line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6}
}

# normal run
# centres: sense\_0 (8.88, 1.89), reg\[3\] (30.72, 9.45), _42_ at FS (3.84, 5.67)
# rows: 2 * 83 sites of 0.48 * 3.78 = 301.1904 um2, of which 78.0192 um2 is used
test coverage-1.1 {reg\[3\] is sqrt(21.84^2 + 7.56^2) um from sense\_0 and _42_ sqrt(5.04^2 + 3.78^2) = 6.3 um} -body {
    set figures [figures [measure three_cells.def]]
    list [near [dict get $figures coverage_um] 23.1114517] [dict remove $figures coverage_um]
} -result [list 1 [list farthest_cell {reg\[3\]} nearest_sensor {sense\_0} cells 2 sensors 1 \
    sensors_flare_sensor_s1 1 sensor_area_um2 67.132800 cell_area_um2 78.019200 sensor_share 0.860465 left_out 0 \
    die_width_um 40.000000 die_height_um 20.000000 core_area_um2 301.190400 utilisation 0.259036 \
    orientation_flare_sensor_s1_N 1 abutting_logic 0 abutting_spacer 0 abutting_sensor 0 abutting_none 2 \
    abutting_logic_masters none]]

test coverage-1.2 "the figures print in bench form and order, with nothing on stderr" -body {
    lassign [measure three_cells.def] code output errors
    list $code [lmap line $output {lindex $line 0}] [lsort -unique [lmap line $output {lindex $line 1}]] $errors
} -result {0 {coverage_um farthest_cell nearest_sensor cells sensors sensors_flare_sensor_s1 sensor_area_um2 cell_area_um2 sensor_share left_out die_width_um die_height_um core_area_um2 utilisation orientation_flare_sensor_s1_N abutting_logic abutting_spacer abutting_sensor abutting_none abutting_logic_masters} = {}}

test coverage-1.3 "the kit's LEF and the committed sensor LEFs are read, with the kit's CoreSite of 0.48 by 3.78 um" -body {
    set kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef]
    set figures [figures [command [list --def [file join $cases three_cells.def] \
        --lef [file join $kit sg13g2_tech.lef] --lef [file join $kit sg13g2_stdcell.lef] \
        --lef [file join $root lef flare_sensor_s1.lef] --lef [file join $root lef flare_sensor_s2.lef] \
        --lef [file join $root lef flare_sensor_s3.lef]]]]
    dict filter $figures key farthest_cell nearest_sensor cells sensors core_area_um2
} -result [list farthest_cell {reg\[3\]} nearest_sensor {sense\_0} cells 2 sensors 1 core_area_um2 301.190400]

# s_three at (45.04, 1.89) is nearest to _1_ at (60.72, 9.45)
# rows: 3 * 250 sites of 0.48 * 3.78 = 1360.8 um2; no sensor touches another cell
test coverage-1.4 "sensors of each macro and every placed status count, 3.78 * (17.76 + 2 * 16.80 + 10.08) um2 of them" -body {
    set figures [figures [measure mixed.def]]
    list [near [dict get $figures coverage_um] 17.4073548] [dict remove $figures coverage_um]
} -result [list 1 [list farthest_cell _1_ nearest_sensor s_three cells 1 sensors 4 \
    sensors_flare_sensor_s1 1 sensors_flare_sensor_s2 2 sensors_flare_sensor_s3 1 \
    sensor_area_um2 232.243200 cell_area_um2 237.686400 sensor_share 0.977099 left_out 0 \
    die_width_um 120.000000 die_height_um 40.000000 core_area_um2 1360.800000 utilisation 0.174667 \
    orientation_flare_sensor_s1_N 1 orientation_flare_sensor_s2_FS 1 orientation_flare_sensor_s2_N 1 \
    orientation_flare_sensor_s3_N 1 abutting_logic 0 abutting_spacer 0 abutting_sensor 0 abutting_none 8 \
    abutting_logic_masters none]]

test coverage-1.5 "spacer, antenna, well tap and block cells are left out and counted by class" -body {
    set figures [figures [measure left_out.def]]
    list [near [dict get $figures coverage_um] 12.6] [dict remove $figures coverage_um]
} -result [list 1 [list farthest_cell _1_ nearest_sensor sense cells 1 sensors 1 sensors_flare_sensor_s1 1 \
    sensor_area_um2 67.132800 cell_area_um2 72.576000 sensor_share 0.925000 left_out 5 \
    left_out_block 1 left_out_core_antennacell 1 left_out_core_spacer 2 left_out_core_welltap 1 \
    die_width_um 120.000000 die_height_um 40.000000 core_area_um2 1360.800000 utilisation 0.053333 \
    orientation_flare_sensor_s1_N 1 abutting_logic 0 abutting_spacer 0 abutting_sensor 0 abutting_none 2 \
    abutting_logic_masters none]]

# limit
# _1_ at (18.96, 9.45) is sqrt(10.08^2 + 7.56^2) = 12.6 um from sense at (8.88, 1.89)
test coverage-2.1 "12.6 um against --max 12.599999 exits 1 with one line" -body {
    lassign [measure limit.def {cells.lef sensors.lef} --max 12.599999] code output errors
    list $code [lindex $output 0] $errors
} -result {1 {coverage_um = 12.600000} {{coverage: coverage_um 12.600000 exceeds --max 12.599999}}}

test coverage-2.2 "12.6 um against --max 12.6 passes" -body {
    lassign [measure limit.def {cells.lef sensors.lef} --max 12.6] code output errors
    list $code [lindex $output 0] $errors
} -result {0 {coverage_um = 12.600000} {}}

# orders
proc pick {def} {
    set figures [figures [measure $def]]
    list [dict get $figures coverage_um] [dict get $figures farthest_cell] [dict get $figures nearest_sensor]
}

test coverage-3.1 "b_far at 41.84 um beats a_near at 11.84 um, first in the DEF and last" -body {
    list [pick far_first.def] [pick far_last.def]
} -result {{41.840000 b_far sense} {41.840000 b_far sense}}

test coverage-3.2 "sensor_b at 18.16 um beats sensor_a at 21.84 um, first in the DEF and second" -body {
    list [pick near_first.def] [pick near_last.def]
} -result {{18.160000 _1_ sensor_b} {18.160000 _1_ sensor_b}}

test coverage-3.3 "equal distances of sqrt(20^2 + 3.78^2) um go to the names that sort first, in either order" -body {
    list [pick tie_first.def] [pick tie_last.def]
} -result {{20.354076 cell_a sensor_a} {20.354076 cell_a sensor_a}}

# orientation
# _1_ at N sits at (30.72, 1.89); the sensor is placed at (0, 3.78)
test coverage-4.1 "FS and FN keep the sensor's box, centre (8.88, 5.67): sqrt(21.84^2 + 3.78^2) um" -body {
    list [near [lindex [pick orient_fs.def] 0] 22.1647017] [near [lindex [pick orient_fn.def] 0] 22.1647017]
} -result {1 1}

test coverage-4.2 "E turns the sensor's box to 3.78 by 17.76, centre (1.89, 12.66): sqrt(28.83^2 + 10.77^2) um" -body {
    near [lindex [pick orient_e.def] 0] 30.7759939
} -result 1

test coverage-4.3 "FW turns the cell's box to 3.78 by 1.44, centre (31.89, 0.72) against (8.88, 5.67): sqrt(23.01^2 + 4.95^2) um" -body {
    near [lindex [pick orient_fw.def] 0] 23.5364101
} -result 1

# DEF failures
test coverage-5.1 "a missing DEF fails" -body {
    measure missing.def
} -result [list 2 {} [list "coverage: [file join $cases missing.def]: no such file"]]

test coverage-5.2 "a folder given as the DEF fails" -body {
    command [list --def $cases --lef [file join $cases cells.lef]]
} -result [list 2 {} [list "coverage: $cases: not a regular file"]]

test coverage-5.3 "a DEF without UNITS DISTANCE MICRONS fails" -body {
    measure no_units.def
} -result [list 2 {} [list "coverage: [file join $cases no_units.def]:4: no UNITS DISTANCE MICRONS before COMPONENTS"]]

test coverage-5.4 "a garbled UNITS fails" -body {
    measure units_garbled.def
} -result [list 2 {} [list "coverage: [file join $cases units_garbled.def]:3: cannot read UNITS DISTANCE MICRONS 1k"]]

test coverage-5.5 "a DEF without COMPONENTS fails" -body {
    measure no_components.def
} -result [list 2 {} [list "coverage: [file join $cases no_components.def]: no COMPONENTS section"]]

test coverage-5.6 "COMPONENTS 3 over two entries fails" -body {
    measure count_high.def
} -result [list 2 {} [list "coverage: [file join $cases count_high.def]:5: COMPONENTS gives 3, the section holds 2"]]

test coverage-5.7 "COMPONENTS 1 over two entries fails" -body {
    measure count_low.def
} -result [list 2 {} [list "coverage: [file join $cases count_low.def]:5: COMPONENTS gives 1, the section holds 2"]]

test coverage-5.8 "a point that is no integer fails" -body {
    measure point_garbled.def
} -result [list 2 {} [list "coverage: [file join $cases point_garbled.def]:7: component _1_: cannot read PLACED ( 18240 7.56 ) N"]]

test coverage-5.9 "an orientation outside DEF fails" -body {
    measure orientation_garbled.def
} -result [list 2 {} [list "coverage: [file join $cases orientation_garbled.def]:7: component _1_: cannot read PLACED ( 18240 7560 ) R90"]]

test coverage-5.10 "an unknown attribute fails" -body {
    measure attribute_garbled.def
} -result [list 2 {} [list "coverage: [file join $cases attribute_garbled.def]:7: component _1_: cannot read attribute + PLACD"]]

test coverage-5.11 "a section without END COMPONENTS fails" -body {
    measure no_end.def
} -result [list 2 {} [list "coverage: [file join $cases no_end.def]:8: END DESIGN inside COMPONENTS"]]

test coverage-5.12 "an UNPLACED component fails" -body {
    measure unplaced.def
} -result [list 2 {} [list "coverage: [file join $cases unplaced.def]:7: component _1_ is UNPLACED"]]

test coverage-5.13 "a component without placement fails" -body {
    measure no_placement.def
} -result [list 2 {} [list "coverage: [file join $cases no_placement.def]:7: component _1_ has no placement"]]

test coverage-5.14 "a component named twice fails" -body {
    measure twice.def
} -result [list 2 {} [list "coverage: [file join $cases twice.def]:8: component _1_ is placed twice"]]

test coverage-5.15 "a macro that no LEF defines fails" -body {
    measure unknown_macro.def
} -result [list 2 {} [list "coverage: [file join $cases unknown_macro.def]:7: component _1_: no LEF defines macro sg13g2_nokit_1"]]

test coverage-5.16 "a block without a sensor fails" -body {
    measure no_sensor.def
} -result [list 2 {} [list "coverage: [file join $cases no_sensor.def]: no sensor (no component of a flare_sensor_* macro)"]]

test coverage-5.17 "a block with only fill beside its sensor fails" -body {
    measure no_cell.def
} -result [list 2 {} [list "coverage: [file join $cases no_cell.def]: no placed CORE cell to measure"]]

# LEF failures
test coverage-6.1 "a missing LEF fails" -body {
    measure limit.def {missing.lef sensors.lef}
} -result [list 2 {} [list "coverage: [file join $cases missing.lef]: no such file"]]

test coverage-6.2 "a macro without SIZE fails" -body {
    measure limit.def {no_size.lef sensors.lef}
} -result [list 2 {} [list "coverage: [file join $cases no_size.lef]:3: macro sg13g2_inv_1 has no SIZE"]]

test coverage-6.3 "a garbled SIZE fails" -body {
    measure limit.def {size_garbled.lef sensors.lef}
} -result [list 2 {} [list "coverage: [file join $cases size_garbled.lef]:5: macro sg13g2_inv_1: cannot read SIZE 1.44 BY 3,78"]]

test coverage-6.4 "a SIZE with a zero side fails" -body {
    measure limit.def {zero_size.lef sensors.lef}
} -result [list 2 {} [list "coverage: [file join $cases zero_size.lef]:5: macro sg13g2_inv_1: SIZE 0.000 BY 3.78 has a zero side"]]

test coverage-6.5 "a SIZE off the DEF grid fails" -body {
    measure limit.def {off_grid.lef sensors.lef}
} -result [list 2 {} [list "coverage: [file join $cases off_grid.lef]:3: macro sg13g2_inv_1: SIZE 1.4405 BY 3.78 is no whole number of DEF units at 1000 a micron"]]

test coverage-6.6 "a macro without CLASS fails" -body {
    measure limit.def {no_class.lef sensors.lef}
} -result [list 2 {} [list "coverage: [file join $cases no_class.lef]:3: macro sg13g2_inv_1 has no CLASS"]]

test coverage-6.7 "a macro without its END fails" -body {
    measure limit.def {no_end.lef sensors.lef}
} -result [list 2 {} [list "coverage: [file join $cases no_end.lef]:3: macro sg13g2_inv_1 has no END sg13g2_inv_1"]]

test coverage-6.8 "a macro in two LEFs fails" -body {
    measure limit.def {cells.lef sensors.lef cells.lef}
} -result [list 2 {} [list "coverage: [file join $cases cells.lef]:16: macro sg13g2_inv_1 is also defined in [file join $cases cells.lef]"]]

test coverage-6.9 "a sensor macro of another class than CORE fails" -body {
    measure limit.def {cells.lef sensor_block.lef}
} -result [list 2 {} [list "coverage: [file join $cases sensor_block.lef]:3: sensor macro flare_sensor_s1 has CLASS BLOCK, not CORE"]]

test coverage-6.10 "a site without SIZE fails" -body {
    measure limit.def {cells.lef sensors.lef site_no_size.lef}
} -result [list 2 {} [list "coverage: [file join $cases site_no_size.lef]:3: site OffSite has no SIZE"]]

test coverage-6.11 "a garbled site SIZE fails" -body {
    measure limit.def {cells.lef sensors.lef site_garbled.lef}
} -result [list 2 {} [list "coverage: [file join $cases site_garbled.lef]:5: site OffSite: cannot read SIZE 0.48 BY 3,78"]]

test coverage-6.12 "a site SIZE with a zero side fails" -body {
    measure limit.def {cells.lef sensors.lef site_zero.lef}
} -result [list 2 {} [list "coverage: [file join $cases site_zero.lef]:5: site OffSite: SIZE 0.48 BY 0 has a zero side"]]

test coverage-6.13 "a site without its END fails" -body {
    measure limit.def {cells.lef sensors.lef site_no_end.lef}
} -result [list 2 {} [list "coverage: [file join $cases site_no_end.lef]:7: site OffSite closes with END LIBRARY"]]

test coverage-6.14 "a site in two LEFs fails" -body {
    measure limit.def {cells.lef sensors.lef site_twice.lef}
} -result [list 2 {} [list "coverage: [file join $cases site_twice.lef]:3: site CoreSite is also defined in [file join $cases cells.lef]"]]

test coverage-6.15 "a row's site off the DEF grid fails" -body {
    measure row_off_grid.def {cells.lef sensors.lef site_off_grid.lef}
} -result [list 2 {} [list "coverage: [file join $cases site_off_grid.lef]:3: site OffSite: SIZE 0.4805 BY 3.78 is no whole number of DEF units at 1000 a micron"]]

# options
test coverage-7.1 "an unknown option fails" -body {
    command [list --def [file join $cases limit.def] --lef [file join $cases cells.lef] --corner typ]
} -result {2 {} {{coverage: unknown option --corner (known are --def, --lef and --max)}}}

test coverage-7.2 "an option without its value fails" -body {
    command [list --def [file join $cases limit.def] --lef]
} -result {2 {} {{coverage: option --lef has no value}}}

test coverage-7.3 "no --def fails" -body {
    command [list --lef [file join $cases cells.lef]]
} -result {2 {} {{coverage: no --def given}}}

test coverage-7.4 "no --lef fails" -body {
    command [list --def [file join $cases limit.def]]
} -result {2 {} {{coverage: no --lef given}}}

test coverage-7.5 "a second --def fails" -body {
    command [list --def [file join $cases limit.def] --def [file join $cases three_cells.def] --lef [file join $cases cells.lef]]
} -result {2 {} {{coverage: option --def is given twice}}}

test coverage-7.6 "a --max with a unit fails" -body {
    measure limit.def {cells.lef sensors.lef} --max 12.6um
} -result {2 {} {{coverage: --max 12.6um is no length in um}}}

test coverage-7.7 "a negative --max fails" -body {
    measure limit.def {cells.lef sensors.lef} --max -1
} -result {2 {} {{coverage: --max -1 is no length in um}}}

# die and rows
proc subset {def names} {
    set figures [figures [measure $def]]
    dict filter $figures key {*}$names
}

test coverage-8.1 "DIEAREA ( 1 2 ) ( 41.48 13.34 ) um is 40.48 by 11.34 um, with the upper corner given second or first" -body {
    list [subset die.def {die_width_um die_height_um}] [subset die_swapped.def {die_width_um die_height_um}]
} -result {{die_width_um 40.480000 die_height_um 11.340000} {die_width_um 40.480000 die_height_um 11.340000}}

# Rows of 10, 5 and 20 sites of 0.48 * 3.78 um, one of 10 sites of 0.48 * 7.56 um
# and one column of 5 turned sites, each site and row touching the next exactly.
test coverage-8.2 "rows give (10 + 5 + 20 + 5) * 1.8144 + 10 * 3.6288 = 108.864 um2, 72.576 um2 used" -body {
    subset rows.def {core_area_um2 utilisation}
} -result {core_area_um2 108.864000 utilisation 0.666667}

test coverage-8.3 "rows after COMPONENTS count: 3 * 250 * 1.8144 = 1360.8 um2, (17.76 + 1.44) * 3.78 = 72.576 um2 used" -body {
    subset row_late.def {core_area_um2 utilisation}
} -result {core_area_um2 1360.800000 utilisation 0.053333}

test coverage-8.4 "(2 * 17.76 + 16.80 + 10.08 + 1.92 + 2 * 1.44) * 3.78 = 254.016 um2 used of 3 * 100 * 1.8144 = 544.32 um2, fill and decap left out" -body {
    subset neighbours.def {die_width_um die_height_um core_area_um2 utilisation}
} -result {die_width_um 48.000000 die_height_um 11.340000 core_area_um2 544.320000 utilisation 0.466667}

# orientation
test coverage-9.1 "sensors count by macro and orientation in sorted order, from a DEF that lists them out of order" -body {
    lassign [measure orientations.def] code output errors
    lsearch -all -inline $output orientation_*
} -result {{orientation_flare_sensor_s1_FS = 2} {orientation_flare_sensor_s1_N = 1} {orientation_flare_sensor_s2_FN = 1} {orientation_flare_sensor_s3_E = 1}}

# neighbours
set abutting {abutting_logic abutting_spacer abutting_sensor abutting_none abutting_logic_masters}

# sense_a: nand2 left, sense_b right; sense_b: sense_a left, fill right;
# sense_c: decap left, inv right; sense_d: die edge left, inv right
test coverage-10.1 "four sensors give 3 logic, 2 spacer, 2 sensor and 1 empty side" -body {
    subset neighbours.def $abutting
} -result {abutting_logic 3 abutting_spacer 2 abutting_sensor 2 abutting_none 1 abutting_logic_masters {sg13g2_inv_1 sg13g2_nand2_1}}

test coverage-10.2 "cells 0.001 um clear of either edge do not abut" -body {
    subset neighbour_gap.def $abutting
} -result {abutting_logic 0 abutting_spacer 0 abutting_sensor 0 abutting_none 2 abutting_logic_masters none}

test coverage-10.3 "cells 0.001 um over either edge do not abut" -body {
    subset neighbour_overlap.def $abutting
} -result {abutting_logic 0 abutting_spacer 0 abutting_sensor 0 abutting_none 2 abutting_logic_masters none}

# The inv touches the left edge in the sensor's row and a nand2 touches it
# one row up; on the right a nand2 turned to E is 1.92 um high and a fill
# cell sits one row down.
test coverage-10.4 "only the cell in the sensor's row and of its height abuts, first in the DEF and last" -body {
    list [subset candidates_first.def $abutting] [subset candidates_last.def $abutting]
} -result [lrepeat 2 {abutting_logic 1 abutting_spacer 0 abutting_sensor 0 abutting_none 1 abutting_logic_masters sg13g2_inv_1}]

# die and row failures
test coverage-11.1 "a DEF without DIEAREA fails" -body {
    measure die_missing.def
} -result [list 2 {} [list "coverage: [file join $cases die_missing.def]: no DIEAREA"]]

test coverage-11.2 "a polygon DIEAREA fails" -body {
    measure die_polygon.def
} -result [list 2 {} [list "coverage: [file join $cases die_polygon.def]:4: DIEAREA is a polygon of 4 points, not a rectangle"]]

test coverage-11.3 "a garbled DIEAREA fails" -body {
    measure die_garbled.def
} -result [list 2 {} [list "coverage: [file join $cases die_garbled.def]:4: cannot read DIEAREA ( 0 0 ) ( 120000 40k )"]]

test coverage-11.4 "a DIEAREA of one point fails" -body {
    measure die_point.def
} -result [list 2 {} [list "coverage: [file join $cases die_point.def]:4: cannot read DIEAREA ( 120000 40000 )"]]

test coverage-11.5 "a DIEAREA with a zero side fails" -body {
    measure die_zero.def
} -result [list 2 {} [list "coverage: [file join $cases die_zero.def]:4: DIEAREA ( 0 0 ) ( 0 40000 ) has a zero side"]]

test coverage-11.6 "a second DIEAREA fails" -body {
    measure die_twice.def
} -result [list 2 {} [list "coverage: [file join $cases die_twice.def]:5: a second DIEAREA"]]

test coverage-11.7 "a DEF without ROW fails" -body {
    measure row_missing.def
} -result [list 2 {} [list "coverage: [file join $cases row_missing.def]: no ROW"]]

test coverage-11.8 "a row of a site that no LEF defines fails" -body {
    measure row_site.def
} -result [list 2 {} [list "coverage: [file join $cases row_site.def]:5: row ROW_0: no LEF defines site nokit"]]

test coverage-11.9 "a garbled ROW fails" -body {
    measure row_garbled.def
} -result [list 2 {} [list "coverage: [file join $cases row_garbled.def]:5: cannot read ROW ROW_0 CoreSite 0 0 N DO 250 BY 1 STEP 480"]]

test coverage-11.10 "a ROW of no sites fails" -body {
    measure row_zero.def
} -result [list 2 {} [list "coverage: [file join $cases row_zero.def]:5: cannot read ROW ROW_0 CoreSite 0 0 N DO 0 BY 1 STEP 480 0"]]

test coverage-11.11 "a STEP of 0.479 um across sites 0.48 um wide fails" -body {
    measure row_step_x.def
} -result [list 2 {} [list "coverage: [file join $cases row_step_x.def]:5: row ROW_0: STEP 479 is less than the site width 480, so its sites overlap"]]

test coverage-11.12 "a STEP of 0.479 um up turned sites 0.48 um high fails" -body {
    measure row_step_y.def
} -result [list 2 {} [list "coverage: [file join $cases row_step_y.def]:6: row ROW_1: STEP 479 is less than the site height 480, so its sites overlap"]]

test coverage-11.13 "a row 0.001 um into the one below fails, given first" -body {
    measure rows_overlap_y.def
} -result [list 2 {} [list "coverage: [file join $cases rows_overlap_y.def]:5: row ROW_1 overlaps row ROW_0"]]

test coverage-11.14 "a row 0.001 um into the one on its left fails, given second" -body {
    measure rows_overlap_x.def
} -result [list 2 {} [list "coverage: [file join $cases rows_overlap_x.def]:6: row ROW_1 overlaps row ROW_0"]]

# neighbour and file failures
test coverage-12.1 "an antenna cell beside a sensor fails" -body {
    measure neighbour_class.def
} -result [list 2 {} [list "coverage: [file join $cases neighbour_class.def]:9: sensor sense: ANTENNA_0 on its right edge is of CLASS CORE ANTENNACELL, neither logic, spacer nor sensor"]]

test coverage-12.2 "two cells on one edge of a sensor fail" -body {
    measure neighbour_twice.def
} -result [list 2 {} [list "coverage: [file join $cases neighbour_twice.def]:9: sensor sense: more than one component abuts its left edge: _1_, _2_"]]

test coverage-12.3 "a DEF cut short after its components fails" -body {
    measure no_end_design.def
} -result [list 2 {} [list "coverage: [file join $cases no_end_design.def]: no END DESIGN"]]

test coverage-12.4 "a second COMPONENTS section fails" -body {
    measure components_twice.def
} -result [list 2 {} [list "coverage: [file join $cases components_twice.def]:12: a second COMPONENTS section"]]

file delete -force $scratch
cleanupTests
