package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases block]
set results [file join $root build block results ihp-sg13g2 tamper_monitor base]
source [file join $root block report.tcl]

set scratch_handle [file tempfile scratch flare_block]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc write_file {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {file} {
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}

# The kit's models take their inputs through the delayed nets of their timing
# checks, which iverilog cannot read, so the checks are dropped and each delayed
# net is tied to its pin.
proc kit_models {} {
    global scratch env
    set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set text [read_file [file join $kit sg13g2_stdcell.v]]
    set lines {}
    set timing 0
    foreach line [split $text \n] {
        if {[regexp {^\s*specify\M} $line]} {
            set timing 1
        }
        if {$timing} {
            set timing [expr {![regexp {^\s*endspecify\M} $line]}]
            continue
        }
        if {[regexp {^\s*wire delayed_} $line]} {
            regsub -all {\mdelayed_(\w+)\s*([,;])} $line {delayed_\1 = \1\2} line
        }
        lappend lines $line
    }
    write_file [file join $scratch sg13g2_stdcell.v] [join $lines \n]
    list [file join $scratch sg13g2_stdcell.v] [file join $kit sg13g2_udp.v]
}

# compiles the testbench on the given design files and runs one case
proc bench {name design defines run} {
    global root scratch
    set image [file join $scratch $name.vvp]
    set sensors [glob -directory [file join $root verilog] flare_sensor_s*.v]
    exec iverilog -g2005 {*}$defines -o $image \
        [file join $root block testbench tamper_monitor_tb.v] {*}$design {*}$sensors 2>@1
    set output [exec vvp -n $image +case=$run]
    if {![regexp -line {^result (.*)$} $output -> figures]} {
        error "testbench printed no result: $output"
    }
    return $figures
}

set rtl [glob -directory [file join $root block src] *.v]

# boot on the RTL
test block-1.1 {a live sensor field arms the monitor and releases the alarm} -body {
    bench rtl $rtl {} live
} -result {cycles=205 armed=1 fault=0 failed_group=0 alarm_n=1}

test block-1.2 {a dead sensor stops the boot at its own group with the alarm held} -body {
    bench rtl $rtl {} dead
} -result {cycles=121 armed=0 fault=1 failed_group=9 alarm_n=0}

test block-1.3 {a flag that never clears stops the boot at the first check} -body {
    bench rtl $rtl {} stuck
} -result {cycles=7 armed=0 fault=1 failed_group=16 alarm_n=0}

test block-1.4 {a hit after arming asserts the alarm and holds it} -body {
    bench rtl $rtl {} hit
} -result {cycles=205 armed=1 fault=0 failed_group=0 alarm_n=0}

# boot on the routed netlist with the kit's models
set gate [list [file join $results 6_final.v] {*}[kit_models]]

test block-2.1 {the routed block arms with a live sensor field} -body {
    bench gate $gate -DGATE live
} -result {cycles=205 armed=1 fault=0 failed_group=0 alarm_n=1}

test block-2.2 {the routed block finds the dead sensor} -body {
    bench gate $gate -DGATE dead
} -result {cycles=121 armed=0 fault=1 failed_group=9 alarm_n=0}

test block-2.3 {the routed block finds the stuck flag} -body {
    bench gate $gate -DGATE stuck
} -result {cycles=7 armed=0 fault=1 failed_group=16 alarm_n=0}

test block-2.4 {the routed block holds an alarm after arming} -body {
    bench gate $gate -DGATE hit
} -result {cycles=205 armed=1 fault=0 failed_group=0 alarm_n=0}

test block-2.5 {the routed netlist holds every sensor of the grid} -body {
    set text [read_file [file join $results 6_final.v]]
    list [regexp -all {\mflare_sensor_s1\s} $text] [regexp -all {\mflare_sensor_s2\s} $text] [regexp -all {\mflare_sensor_s3\s} $text]
} -result {6 5 5}

# elapsed times of the flow's logs
test block-3.1 {minutes and seconds} -body {
    report::elapsed [file join $cases minutes.log]
} -result 5.29

test block-3.2 {hours, minutes and seconds: 3600 + 120 + 3.5} -body {
    report::elapsed [file join $cases hours.log]
} -result 3723.5

test block-3.3 {the last second of a minute reads} -body {
    report::elapsed [file join $cases last_second.log]
} -result 59.99

test block-3.4 {seconds past a minute are refused} -body {
    report::elapsed [file join $cases past_minute.log]
} -returnCodes error -match glob -result {*unreadable time*}

test block-3.5 {a garbled time is refused} -body {
    report::elapsed [file join $cases garbled_time.log]
} -returnCodes error -match glob -result {*unreadable time*}

test block-3.6 {a log without a time fails} -body {
    report::elapsed [file join $cases no_time.log]
} -returnCodes error -match glob -result {*0 elapsed times, one expected}

test block-3.7 {a log with two times fails} -body {
    report::elapsed [file join $cases two_times.log]
} -returnCodes error -match glob -result {*2 elapsed times, one expected}

test block-3.8 {a missing log fails} -body {
    report::elapsed [file join $cases none.log]
} -returnCodes error -match glob -result {*no such file}

# stage sums: floorplan 5.29 + 3723.5 = 3728.79, every other stage 59.99
test block-4.1 {each stage sums its own logs} -setup {
    set folder [file join $scratch stages]
    file mkdir $folder
    foreach {stage source} {1_0_synth last_second 2_1_floorplan minutes 2_2_macro hours
            3_3_place last_second 4_1_cts last_second 5_2_route last_second 6_report last_second} {
        file copy -force [file join $cases $source.log] [file join $folder $stage.log]
    }
} -body {
    lmap {name count seconds} [report::stage_times $folder] {format "%s %d %.2f" $name $count $seconds}
} -result {{synthesis 1 59.99} {floorplan 2 3728.79} {placement 1 59.99} {clock tree 1 59.99} {routing 1 59.99} {finishing 1 59.99}}

test block-4.2 {a stage without a log fails} -setup {
    file delete [file join $scratch stages 4_1_cts.log]
} -body {
    report::stage_times [file join $scratch stages]
} -returnCodes error -match glob -result {*no log of stage 4 (clock tree)}

# route violations
test block-5.1 {the router's last count is taken, after a higher one} -body {
    report::violations [file join $cases route_cleared.log]
} -result 0

test block-5.2 {the router's last count is taken, after a lower one} -body {
    report::violations [file join $cases route_left.log]
} -result 3

test block-5.3 {a route log without a count fails} -body {
    report::violations [file join $cases route_no_count.log]
} -returnCodes error -match glob -result {*no violation count}

# coverage figures
test block-6.1 {a garbled figure line fails} -setup {
    write_file [file join $scratch garbled.txt] "coverage_um = 3.0\nthis is not a figure\n"
} -body {
    report::figures [file join $scratch garbled.txt]
} -returnCodes error -match glob -result {*:2: not a figure: this is not a figure}

test block-6.2 {a missing figure fails} -setup {
    write_file [file join $scratch short.txt] "coverage_um = 3.0\n"
} -body {
    report::figures [file join $scratch short.txt]
} -returnCodes error -match glob -result {*: no figure die_width_um}

# sensor placement on the block's own floorplan, pitch 30.72 um by 22.68 um:
# row[0].column[1] (s2, 16.80 um wide) centres at 17.76 + 30.72 + 15.36 = 63.84 um,
# its left edge 55.44 um falls to site 78, 17.76 + 78 * 0.48 = 55.20 um, on core
# row 3 at 18.90 + 3 * 3.78 = 30.24 um (FS); row[1] takes core row 6 + 3 - 1 = 8,
# 18.90 + 8 * 3.78 = 49.14 um (N)
proc place {pitch grid} {
    global root results scratch env
    set script [file join $scratch place.tcl]
    # the saved floorplan holds the sensors fixed already, so they are freed first
    write_file $script [join [list \
        "read_db [file join $results 2_1_floorplan.odb]" \
        {foreach inst [[ord::get_db_block] getInsts] {$inst setPlacementStatus PLACED}} \
        "source [file join $root block place_sensors.tcl]"] \n]
    set env(SENSOR_PITCH) $pitch
    set env(SENSOR_GRID) $grid
    set code [catch {exec openroad -no_init -no_splash -exit $script 2>@1} output]
    list $code [lmap line [split $output \n] {
        if {![string match place_sensors:* $line]} continue
        set line
    }]
}

test block-7.1 {each sensor lands at the middle of its grid cell, on a whole site} -body {
    lassign [place {30.72 22.68} {4 4}] code lines
    list $code [llength $lines] [lindex $lines 1] [lindex $lines 4]
} -result [list 0 16 {place_sensors: row\[0\].column\[1\].s2.sensor flare_sensor_s2 at 55.2 30.24 MX} \
    {place_sensors: row\[1\].column\[0\].s2.sensor flare_sensor_s2 at 24.48 49.14 R0}]

test block-7.2 {a pitch one site short of the grid still fits} -body {
    lindex [place {30.24 22.68} {4 4}] 0
} -result 0

test block-7.3 {a pitch that is no whole number of sites fails} -body {
    place {30.70 22.68} {4 4}
} -result {1 {{place_sensors: pitch 30.70 22.68 is not a whole number of sites and rows}}}

test block-7.4 {a pitch under two rows fails} -body {
    place {30.72 3.78} {4 4}
} -result {1 {{place_sensors: pitch 30.72 3.78 is under two rows, so the grid rows cannot alternate their orientation}}}

test block-7.5 {four columns one site wider than the core fail} -body {
    place {31.20 22.68} {4 4}
} -result {1 {{place_sensors: 4 columns at 31.20 um do not fit in the core's 122.88 um}}}

test block-7.6 {a grid with fewer places than sensors fails} -body {
    lassign [place {30.72 22.68} {3 4}] code lines
    list $code [lindex $lines end]
} -result {1 {place_sensors: row\[0\].column\[3\].s1.sensor is outside the 3 by 4 grid or shares its place}}

test block-7.7 {a grid with more places than sensors fails} -body {
    lassign [place {24.48 22.68} {5 4}] code lines
    list $code [lindex $lines end]
} -result {1 {place_sensors: 16 sensors for a 5 by 4 grid}}

# the build record of make block
proc record {text} {
    global scratch
    write_file [file join $scratch build.txt] $text
    report::build [file join $scratch build.txt]
}

test block-8.1 {a build record gives its commit and cores} -body {
    record "commit = 6b6ea04\ncores = 2\n"
} -result {6b6ea04 2}

test block-8.2 {a build from a changed tree is refused} -body {
    record "commit = 6b6ea04\nchanges = uncommitted\ncores = 8\n"
} -returnCodes error -match glob -result {*built from a tree with uncommitted changes}

test block-8.3 {a build outside a checkout is refused} -body {
    record "commit = none\ncores = 8\n"
} -returnCodes error -match glob -result {*: no commit}

test block-8.4 {a record without its core count is refused} -body {
    record "commit = 6b6ea04\n"
} -returnCodes error -match glob -result {*: no core count}

test block-8.5 {a garbled record line is refused} -body {
    record "commit = 6b6ea04\ncores: 8\n"
} -returnCodes error -match glob -result {*: not a build record line: cores: 8}

test block-8.6 {a missing record is refused} -body {
    report::build [file join $scratch none.txt]
} -returnCodes error -match glob -result {*none.txt: no such file}

file delete -force $scratch
cleanupTests
