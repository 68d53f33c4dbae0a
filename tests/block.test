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

# compiles the testbench on the given design files and runs one case, given as
# its name and any further plusargs
proc bench {name design defines run} {
    global root scratch
    set image [file join $scratch $name.vvp]
    set cells [glob -directory [file join $root verilog] flare_sensor_s*.v flare_alarm_1.v]
    exec iverilog -g2005 {*}$defines -o $image \
        [file join $root block testbench tamper_monitor_tb.v] {*}$design {*}$cells 2>@1
    set output [exec vvp -n $image +case=[lindex $run 0] {*}[lrange $run 1 end]]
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

# upsets of the alarm latches after arming, one bit a branch
test block-1.5 {one upset latch of three is outvoted, whichever branch it is} -body {
    lmap latches {001 010 100} {bench rtl $rtl {} [list upset +latches=$latches]}
} -result [lrepeat 3 {cycles=205 armed=1 fault=0 failed_group=0 alarm_n=1}]

test block-1.6 {two upset latches of three assert the alarm, whichever two they are} -body {
    lmap latches {011 101 110} {bench rtl $rtl {} [list upset +latches=$latches]}
} -result [lrepeat 3 {cycles=205 armed=1 fault=0 failed_group=0 alarm_n=0}]

test block-1.7 {an upset case without its latches is refused} -body {
    bench rtl $rtl {} upset
} -returnCodes error -match glob -result {testbench printed no result: testbench: no +latches given for an upset*}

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

test block-2.6 {the routed block outvotes one upset latch and not two} -body {
    lmap latches {001 010 100 011 101 110} {
        regexp -inline {alarm_n=.} [bench gate $gate -DGATE [list upset +latches=$latches]]
    }
} -result {alarm_n=1 alarm_n=1 alarm_n=1 alarm_n=0 alarm_n=0 alarm_n=0}

test block-2.7 {the routed netlist holds the three alarm latches} -body {
    regexp -all {\mflare_alarm_1\s} [read_file [file join $results 6_final.v]]
} -result 3

# The nets of the latches keep the names synthesis gave them and are marked
# don't-touch in the final database, so no buffer was put on them.
test block-2.8 {each pin of a latch is on its own don't-touch net} -body {
    set script [file join $scratch nets.tcl]
    write_file $script [string map [list @results $results] {
        read_db @results/6_final.odb
        foreach inst [[ord::get_db_block] getInsts] {
            if {[[$inst getMaster] getName] ne "flare_alarm_1"} {
                continue
            }
            foreach pin {SET CLR_N Q} {
                set net [[$inst findITerm $pin] getNet]
                puts "net [$inst getName]/$pin [$net getName] [$net isDoNotTouch]"
            }
        }
    }]
    set output [exec openroad -no_init -no_splash -exit $script 2>@1]
    lsort [lmap line [split $output \n] {
        if {![string match "net *" $line]} continue
        string range $line 4 end
    }]
} -result [list \
    {branch\[0\].latch/CLR_N clear_n 1} {branch\[0\].latch/Q alarm\[0\] 1} {branch\[0\].latch/SET any_flag 1} \
    {branch\[1\].latch/CLR_N clear_n 1} {branch\[1\].latch/Q alarm\[1\] 1} {branch\[1\].latch/SET any_flag 1} \
    {branch\[2\].latch/CLR_N clear_n 1} {branch\[2\].latch/Q alarm\[2\] 1} {branch\[2\].latch/SET any_flag 1}]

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

# Latch places on the same floorplan, through the flow's hook, which places the
# sensors first. The rows are 3.78 um from 18.90 um, flipped (MX) where odd, and
# the core runs from 17.76 um to 140.64 um. A latch is 48.48 um wide, so 92.16 um
# is the last site at which it fits, and ROW_21, where branch 2 stands, is the
# last flipped row with a row above it.
set default_places {20.16 37.80 90.72 68.04 20.16 98.28}

proc place_alarms {places} {
    global root results scratch env
    set script [file join $scratch place_alarms.tcl]
    write_file $script [join [list \
        "read_db [file join $results 2_1_floorplan.odb]" \
        {foreach inst [[ord::get_db_block] getInsts] {$inst setPlacementStatus PLACED}} \
        "source [file join $root block place.tcl]"] \n]
    set env(BLOCK_HOME) [file join $root block]
    set env(SENSOR_PITCH) {30.72 22.68}
    set env(SENSOR_GRID) {4 4}
    set env(ALARM_PLACES) $places
    set code [catch {exec openroad -no_init -no_splash -exit $script 2>@1} output]
    list $code [lmap line [split $output \n] {
        if {![string match place_alarms:* $line]} continue
        set line
    }]
}

# the exit code and the last line of a place
proc last_line {places} {
    lassign [place_alarms $places] code lines
    list $code [lindex $lines end]
}

test block-7.8 {each latch is fixed R0 at its place with its lower half on a flipped row} -body {
    place_alarms $default_places
} -result [list 0 [list \
    {place_alarms: branch\[0\].latch flare_alarm_1 at 20.16 37.80 R0 on ROW_5 (MX/R0)} \
    {place_alarms: branch\[1\].latch flare_alarm_1 at 90.72 68.04 R0 on ROW_13 (MX/R0)} \
    {place_alarms: branch\[2\].latch flare_alarm_1 at 20.16 98.28 R0 on ROW_21 (MX/R0)}]]

test block-7.9 {a latch flush with the core's right edge fits} -body {
    last_line {20.16 37.80 92.16 68.04 20.16 98.28}
} -result {0 {place_alarms: branch\[2\].latch flare_alarm_1 at 20.16 98.28 R0 on ROW_21 (MX/R0)}}

test block-7.10 {a latch one site past the core's right edge fails} -body {
    last_line {20.16 37.80 92.64 68.04 20.16 98.28}
} -result {1 {place_alarms: branch\[1\].latch at 92.64 68.04: the latch reaches out of the core}}

test block-7.11 {a latch flush with the core's left edge fits} -body {
    last_line {17.76 37.80 90.72 68.04 20.16 98.28}
} -result {0 {place_alarms: branch\[2\].latch flare_alarm_1 at 20.16 98.28 R0 on ROW_21 (MX/R0)}}

test block-7.12 {a latch one site left of the core fails} -body {
    last_line {17.28 37.80 90.72 68.04 20.16 98.28}
} -result {1 {place_alarms: branch\[0\].latch at 17.28 37.80: the latch reaches out of the core}}

test block-7.13 {a latch on a normal row, its lower edge on VSS, fails} -body {
    last_line {20.16 34.02 90.72 68.04 20.16 98.28}
} -result {1 {place_alarms: branch\[0\].latch at 20.16 34.02: its lower edge lies on a VSS line of R0/MX rows}}

test block-7.14 {a latch on the top flipped row has no row for its upper half} -body {
    last_line {20.16 37.80 90.72 68.04 20.16 105.84}
} -result {1 {place_alarms: branch\[2\].latch at 20.16 105.84: the core has no row above for its upper half}}

test block-7.15 {a latch between row edges fails} -body {
    last_line {20.16 37.82 90.72 68.04 20.16 98.28}
} -result {1 {place_alarms: branch\[0\].latch at 20.16 37.82: 20.16 37.82 is on no row's lower edge}}

test block-7.16 {a latch off the site grid fails} -body {
    last_line {20.20 37.80 90.72 68.04 20.16 98.28}
} -result {1 {place_alarms: branch\[0\].latch at 20.20 37.80: 20.20 37.80 is not on a whole site}}

test block-7.17 {a latch over a row of sensors fails, naming each one it covers} -body {
    last_line {20.16 45.36 90.72 68.04 20.16 98.28}
} -result {1 {place_alarms: branch\[0\].latch at 20.16 45.36 overlaps row\[1\].column\[0\].s2.sensor, row\[1\].column\[1\].s3.sensor}}

test block-7.18 {two latches on one place fail} -body {
    last_line {20.16 37.80 20.16 37.80 20.16 98.28}
} -result {1 {place_alarms: branch\[1\].latch at 20.16 37.80 overlaps branch\[0\].latch}}

test block-7.19 {fewer places than latches fail} -body {
    last_line {20.16 37.80 90.72 68.04}
} -result {1 {place_alarms: branch\[2\].latch is outside the 2 places or shares its place}}

test block-7.20 {more places than latches fail} -body {
    last_line {20.16 37.80 90.72 68.04 20.16 98.28 90.72 98.28}
} -result {1 {place_alarms: 3 latches for 4 places}}

test block-7.21 {a garbled place fails} -body {
    last_line {20.16 37.80 90.72 sixty 20.16 98.28}
} -result {1 {place_alarms: ALARM_PLACES holds sixty, which is no length in database units}}

test block-7.22 {a place finer than the database unit fails} -body {
    last_line {20.1602 37.80 90.72 68.04 20.16 98.28}
} -result {1 {place_alarms: ALARM_PLACES holds 20.1602, which is no length in database units}}

test block-7.23 {a place without its y fails} -body {
    last_line {20.16 37.80 90.72 68.04 20.16}
} -result {1 {place_alarms: ALARM_PLACES must give an x and a y for each latch: 20.16 37.80 90.72 68.04 20.16}}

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

# the don't-touch marks on the synthesised netlist, before the floorplan
proc dont_touch {places} {
    global root results scratch env
    set script [file join $scratch dont_touch.tcl]
    write_file $script [join [list \
        "read_db [file join $results 1_synth.odb]" \
        "source [file join $root block dont_touch.tcl]"] \n]
    set env(ALARM_PLACES) $places
    set code [catch {exec openroad -no_init -no_splash -exit $script 2>@1} output]
    list $code [lmap line [split $output \n] {
        if {![string match dont_touch:* $line]} continue
        set line
    }]
}

test block-9.1 {the nets of the three latches are marked, each once} -body {
    dont_touch $default_places
} -result [list 0 [list \
    {dont_touch: any_flag at branch\[0\].latch/SET, branch\[1\].latch/SET, branch\[2\].latch/SET} \
    {dont_touch: clear_n at branch\[0\].latch/CLR_N, branch\[1\].latch/CLR_N, branch\[2\].latch/CLR_N} \
    {dont_touch: alarm\[0\] at branch\[0\].latch/Q} \
    {dont_touch: alarm\[1\] at branch\[1\].latch/Q} \
    {dont_touch: alarm\[2\] at branch\[2\].latch/Q}]]

test block-9.2 {a netlist with another count of latches than places fails} -body {
    dont_touch {20.16 37.80 90.72 68.04}
} -result {1 {{dont_touch: 3 flare_alarm_1 in the netlist, 2 expected}}}

file delete -force $scratch
cleanupTests
