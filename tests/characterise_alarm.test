package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root characterise characterise.tcl]
source [file join $root generator liberty.tcl]
source [file join $root generator circuit.tcl]
source [file join $root generator flare.tcl]
set cases [file join $root tests cases characterise]

set scratch_handle [file tempfile scratch flare_characterise_alarm]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set errorcode {}
    if {[dict exists $options -errorcode]} {
        set errorcode [dict get $options -errorcode]
    }
    return [list $code $errorcode $message]
}

proc within {value target share} {
    expr {abs($value / $target - 1.0) <= $share}
}

# the pwl points of one source in a deck
proc source_points {text name} {
    if {![regexp -line "^v$name $name 0 pwl\\((.*)\\)$" $text -> words]} {
        error "no source $name"
    }
    return $words
}

# the first crossing of a level in the given sense
proc crossing {points level sense} {
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        break
    }
    set count [expr {[llength $points] / 2}]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] time value next_time next_value
        if {($sense eq "rise" && $value < $level && $next_value >= $level)
                || ($sense eq "fall" && $value > $level && $next_value <= $level)} {
            return [expr {$time + ($level - $value) * ($next_time - $time) / ($next_value - $value)}]
        }
    }
    error "no $sense through $level"
}

set typical [dict create name typ process tt vdd 1.2 temp 25 lib lib/flare_typ_1p20V_25C.lib]
set ports {SET CLR_N Q VDD VSS}
set netlist [file join $root build extracted flare_alarm_1.spice]

# circuits

test characterise-alarm-1.1 "a hardened circuit other than the alarm latch is refused by name" -body {
    lindex [failure {characterise::main [list --limits [file join $cases corners_typ.toml] \
        --params [file join $cases params] --extracted [file join $cases none] \
        --lef [file join $root lef] --out [file join $scratch refused] --work [file join $scratch refused_work] \
        --jobs 1 flare_majority_1]}] 2
} -result {flare_majority_1: the characteriser knows the hardened circuit alarm only, not majority}

test characterise-alarm-1.2 "the alarm latch is accepted" -body {
    characterise::hardened::check_params flare_alarm_1 [flare::params::read [file join $root params flare_alarm_1.tcl]]
} -result {}

test characterise-alarm-1.3 "a netlist without the loop's nets fails before any deck" -body {
    lindex [failure {characterise::hardened::arc_jobs flare_alarm_1 $typical [file join $cases alarm_no_loop.spice] $ports}] 2
} -match glob -result {*alarm_no_loop.spice: flare_alarm_1 has no net store in its loop}

# stimulus

proc removal_deck {delay slew} {
    set job [characterise::hardened::removal_job removal flare_alarm_1 $::ports $::netlist $::typical $slew $delay]
    dict get $job text
}

# CLR_N falls while SET is high, then the two are released in either order
test characterise-alarm-2.1 "CLR_N is released the given time after SET's half swing, in both orders" -body {
    set result {}
    foreach delay {0.3e-9 -0.3e-9} {
        set text [removal_deck $delay 0.51636e-9]
        set set [source_points $text set]
        set clear [source_points $text clr_n]
        lappend result [format %.4g [expr {[crossing $clear 0.6 rise] - [crossing $set 0.6 fall]}]]
    }
    set result
} -result {3e-10 -3e-10}

test characterise-alarm-2.2 "CLR_N falls while SET is still high" -body {
    set text [removal_deck 0.3e-9 0.0186e-9]
    set set [source_points $text set]
    set clear [source_points $text clr_n]
    list [lindex $set 1] [expr {[crossing $clear 0.6 fall] < [crossing $set 0.6 fall]}]
} -result {1.2 1}

test characterise-alarm-2.3 "a release before CLR_N has fallen fails" -body {
    lindex [failure {removal_deck -7e-9 0.0186e-9}] 2
} -result {deck removal: CLR_N would rise before it has fallen}

test characterise-alarm-2.4 "the deck ends after the slower of the two edges has settled" -body {
    set text [removal_deck 5e-12 2.5074e-9]
    regexp -line {^tran \S+ (\S+) } $text -> stop
    set set [source_points $text set]
    expr {$stop >= [lindex $set end-1] + 20e-9}
} -result 1

test characterise-alarm-2.5 "the preset deck starts cleared and the clear deck starts set, each from its operating point" -body {
    set preset [dict get [characterise::hardened::preset_job p flare_alarm_1 $ports $netlist $typical 0.0966e-9 23.4e-15] text]
    set clear [dict get [characterise::hardened::clear_job c flare_alarm_1 $ports $netlist $typical 0.0966e-9 23.4e-15] text]
    list [lrange [source_points $preset clr_n] 0 1] [lrange [source_points $preset set] 0 1] \
        [lrange [source_points $clear set] 0 1] [lrange [source_points $clear clr_n] 0 1]
} -result {{0 0} {0 0} {0 1.2} {0 1.2}}

test characterise-alarm-2.6 "a leakage deck sets the loop to its state, and SET dominates" -body {
    set result {}
    foreach state {{0 1 0} {1 0 1}} {
        set text [dict get [characterise::hardened::leakage_job l flare_alarm_1 $ports $netlist $typical $state] text]
        regexp -line {^\.nodeset (.*)$} $text -> levels
        lappend result $levels
    }
    set result
} -result {{v(xdut.store)=0 v(xdut.store_n)=1.2} {v(xdut.store)=1.2 v(xdut.store_n)=0}}

# results

# Hand figures as in the sensor's tests: 1.2 V, 10 ns edge window at
# 1 uA static, 30 fC drawn, 10 fF load. Rising: 9.6 fJ, falling: 24 fJ.
set hand_values [dict create delay 2e-10 slew 1e-10 level_start 0.0 level_edge 1.2 level_stop 1.2 \
    supply_edge -30e-15 supply_back -12e-15 static_before -1e-6 static_middle -1e-6 static_after -1e-6 \
    charge_edge -1.2e-15 charge_back 1.8e-15]
set hand_times {0 10e-9 20.01e-9}

test characterise-alarm-3.1 "the preset arc leaves out the load's CV2 and the clear arc keeps it" -body {
    set preset [characterise::hardened::arc_result deck $hand_values $hand_times $typical 10e-15 1]
    set values [dict replace $hand_values level_start 1.2 level_edge 0.0 level_stop 0.0 \
        charge_edge 1.2e-15 charge_back -1.8e-15]
    set clear [characterise::hardened::arc_result deck $values $hand_times $typical 10e-15 0]
    list [format %.4g [dict get $preset arc_energy]] [format %.4g [dict get $preset delay]] \
        [format %.4g [dict get $clear arc_energy]]
} -result {0.0096 0.2 0.024}

test characterise-alarm-3.2 "a preset deck whose Q falls fails" -body {
    set values [dict replace $hand_values level_start 1.2 level_edge 0.0 level_stop 0.0]
    lindex [failure {characterise::hardened::arc_result deck $values $hand_times $typical 10e-15 1}] 2
} -result {deck deck: Q is at 1.2 V at the edge, not settled low}

test characterise-alarm-3.3 "a missing measure fails with its name" -body {
    set values [dict remove $hand_values static_middle]
    lindex [failure {characterise::hardened::arc_result deck $values $hand_times $typical 10e-15 1}] 2
} -result {deck deck: no measure static_middle}

test characterise-alarm-3.4 "a garbled measure fails with its value" -body {
    set values [dict replace $hand_values slew 1e-10x]
    lindex [failure {characterise::hardened::arc_result deck $values $hand_times $typical 10e-15 1}] 2
} -result {deck deck: measure slew is no number: 1e-10x}

test characterise-alarm-3.5 "a constraint deck without its final level fails" -body {
    list [lindex [failure {characterise::hardened::final_level deck {} 1.2}] 2] \
        [lindex [failure {characterise::hardened::final_level deck {level_stop 0.6.1} 1.2}] 2]
} -result {{deck deck: no measure level_stop} {deck deck: measure level_stop is no number: 0.6.1}}

test characterise-alarm-3.6 "a final level between 10 and 90 % decides nothing" -body {
    list [lindex [failure {characterise::hardened::final_level deck {level_stop 0.121} 1.2}] 0] \
        [characterise::hardened::final_level deck {level_stop 0.119} 1.2] \
        [lindex [failure {characterise::hardened::final_level deck {level_stop 1.079} 1.2}] 0] \
        [characterise::hardened::final_level deck {level_stop 1.081} 1.2]
} -result {1 0 1 1}

test characterise-alarm-3.7 "leakage adds the input sources that sit at the supply" -body {
    set values [dict create level_stop 1.2 supply -1e-9 set_current -1e-12 clear_current -2e-12]
    list [format %.5g [characterise::hardened::leakage_result deck $values $typical {1 0 1}]] \
        [format %.5g [characterise::hardened::leakage_result deck $values $typical {0 1 1}]] \
        [format %.5g [characterise::hardened::leakage_result deck [dict replace $values level_stop 0.0] $typical {0 0 0}]]
} -result {1201.2 1202.4 1200}

test characterise-alarm-3.8 "a leakage deck in the wrong state fails" -body {
    set values [dict create level_stop 0.0 supply -1e-9 set_current 0 clear_current 0]
    lindex [failure {characterise::hardened::leakage_result deck $values $typical {1 0 1}}] 2
} -result {deck deck: Q is at 0.0 V at the end, not settled high}

test characterise-alarm-3.9 "a leakage deck without its supply fails" -body {
    set values [dict create level_stop 1.2 set_current 0 clear_current 0]
    lindex [failure {characterise::hardened::leakage_result deck $values $typical {1 0 1}}] 2
} -result {deck deck: no measure supply}

# searches, with a stand-in for ngspice

proc fake_job {name value} {
    dict create name $name value $value
}

proc fake_works {threshold name values} {
    expr {[dict get $values value] >= $threshold}
}

proc with_fake_runs {script} {
    rename characterise::run_jobs real_run_jobs
    proc characterise::run_jobs {jobs} {
        set results {}
        foreach job $jobs {
            dict set results [dict get $job name] $job
        }
        return $results
    }
    set code [catch {uplevel 1 $script} result options]
    rename characterise::run_jobs {}
    rename real_run_jobs characterise::run_jobs
    return -options $options $result
}

# the latch's own searches at the first slew, each with a stand-in threshold
proc latch_search {kind threshold} {
    foreach search [characterise::hardened::searches flare_alarm_1 $::typical $::netlist $::ports 1 {}] {
        if {[dict get $search name] eq "flare_alarm_1-typ-$kind-0"} {
            return [dict replace $search make fake_job works [list fake_works $threshold]]
        }
    }
    error "no search $kind"
}

test characterise-alarm-4.1 "every constraint is searched at every constraint slew in the first phase, none in the second" -body {
    list [llength [characterise::hardened::searches flare_alarm_1 $typical $netlist $ports 1 {}]] \
        [llength [characterise::hardened::searches flare_alarm_1 $typical $netlist $ports 2 {}]]
} -result {12 0}

foreach kind {width-SET width-CLR_N removal} index {2 3 4} {
    test characterise-alarm-4.$index "$kind: just inside its 10 ns limit is found, just past it stops the run" -body {
        with_fake_runs {
            set found [characterise::search [list [latch_search $kind 9.9e-9]]]
            set past [failure {characterise::search [list [latch_search $kind 10.01e-9]]}]
        }
        list [within [dict get $found flare_alarm_1-typ-$kind-0] 9.9e-9 0.02] [lindex $past 2]
    } -result [list 1 "search flare_alarm_1-typ-$kind-0: the cell fails even at 1e-08 s"]

    test characterise-alarm-4.[expr {$index + 3}] "$kind: just under its 5 ps limit gives the limit" -body {
        with_fake_runs {characterise::search [list [latch_search $kind 4.99e-12]]}
    } -result [list flare_alarm_1-typ-$kind-0 5e-12]
}

test characterise-alarm-4.8 "a missing search result fails by name" -body {
    lindex [failure {characterise::hardened::assemble {name flare_alarm_1} $typical {} {} {}}] 2
} -result {deck flare_alarm_1-typ-preset-0-0 gave no result}

# Liberty and Verilog

proc grid {base} {
    set rows {}
    for {set row 0} {$row < 7} {incr row} {
        set values {}
        for {set column 0} {$column < 7} {incr column} {
            lappend values [expr {$base + 0.01 * $row + 0.001 * $column}]
        }
        lappend rows $values
    }
    return $rows
}

set written_cell [dict create name flare_alarm_1 family hardened area 366.5 \
    leakage {1 2 3 4 5} \
    preset [dict create delay [grid 0.2] slew [grid 0.1] energy [grid 0.09] back_energy {0.007 0.007 0.007 0.007 0.007 0.007 0.007}] \
    clear [dict create delay [grid 0.4] slew [grid 0.12] energy [grid 0.12] back_energy {-0.009 -0.009 -0.009 -0.009 -0.009 -0.009 -0.009}] \
    capacitance {SET {rise 0.022 fall 0.016} CLR_N {rise 0.021 fall 0.023}} \
    width {SET {0.16 0.46 0.68 0.89} CLR_N {0.38 0.62 0.88 1.2}} \
    removal {0.37 0.53 0.72 0.9}]

proc written {} {
    set file [file join $::scratch alarm_typ.lib]
    characterise::liberty::write $file alarm_typ $::typical [list $::written_cell]
    flare::liberty::read $file
}

test characterise-alarm-5.1 "the latch group is set dominant: SET presets, CLR_N low clears, Q high while both are active" -body {
    set library [written]
    set latch [flare::liberty::child [flare::liberty::child $library cell flare_alarm_1] latch IQ,IQN]
    lmap key {preset clear clear_preset_var1 clear_preset_var2} {flare::liberty::attribute $latch $key}
} -result {SET !CLR_N H L}

test characterise-alarm-5.2 "Q has a preset arc from SET and a clear arc from CLR_N, CLR_N a removal against SET" -body {
    set cell [flare::liberty::child [written] cell flare_alarm_1]
    set arcs {}
    foreach pin {Q SET CLR_N} {
        foreach timing [flare::liberty::timings [flare::liberty::child $cell pin $pin]] {
            lappend arcs "$pin [lrange $timing 0 1]"
        }
    }
    set arcs
} -result {{Q SET preset} {Q CLR_N clear} {SET SET min_pulse_width} {CLR_N CLR_N min_pulse_width} {CLR_N SET removal_falling}}

test characterise-alarm-5.3 "the leakage states name the level of Q that the inputs leave, and the cell's figure is their mean" -body {
    set cell [flare::liberty::child [written] cell flare_alarm_1]
    list [lmap group [flare::liberty::children $cell leakage_power] {flare::liberty::attribute $group when}] \
        [flare::liberty::attribute $cell cell_leakage_power]
} -result {{!SET&CLR_N&!Q !SET&CLR_N&Q !SET&!CLR_N&!Q SET&CLR_N&Q SET&!CLR_N&Q} 3}

test characterise-alarm-5.4 "the Verilog takes the second slew and load and the first constraint" -body {
    flare::specify flare_alarm_1 [written] lib/alarm_typ.lib
} -result "\n\tspecify\n\t\t// alarm_typ, input slew 0.0966 ns, load 0.0234 pF\n\t\t// timing checks at slew 0.0186 ns\n\t\t(SET => Q) = 0.211;\n\t\t(CLR_N => Q) = 0.411;\n\t\t\$width(posedge SET, 0.16);\n\t\t\$width(negedge CLR_N, 0.38);\n\t\t\$removal(posedge CLR_N, negedge SET, 0.37);\n\tendspecify\n"

# decks in ngspice on the extracted latch

if {[file readable $netlist]} {
    characterise::prepare_workers [file join $scratch workers] 2
}

proc simulate {jobs} {
    if {![file readable $::netlist]} {
        error "$::netlist is missing: make extract"
    }
    characterise::run_jobs $jobs
}

# SET falls at the sharpest slew while CLR_N is low; CLR_N then rises
# 1 ns after it, or 1 ns before it
test characterise-alarm-6.1 "CLR_N released after SET falls clears the latch, released before it keeps the latch set" -body {
    set jobs {}
    foreach delay {1e-9 -1e-9} name {after before} {
        lappend jobs [characterise::hardened::removal_job $name flare_alarm_1 $ports $netlist $typical 0.0186e-9 $delay]
    }
    set results [simulate $jobs]
    list [characterise::hardened::keeps_clear 1.2 after [dict get $results after]] \
        [characterise::hardened::sets_q 1.2 before [dict get $results before]]
} -result {1 1}

test characterise-alarm-6.2 "with both inputs active Q is high, and a cleared latch held by CLR_N stays low" -body {
    set jobs {}
    foreach state {{1 0 1} {0 0 0}} index {0 1} {
        lappend jobs [characterise::hardened::leakage_job leakage$index flare_alarm_1 $ports $netlist $typical $state]
    }
    set results [simulate $jobs]
    lmap index {0 1} {
        characterise::hardened::final_level leakage$index [dict get $results leakage$index] 1.2
    }
} -result {1 0}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
