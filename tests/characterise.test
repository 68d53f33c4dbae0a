package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root characterise characterise.tcl]
source [file join $root generator liberty.tcl]
source [file join $root generator circuit.tcl]
source [file join $root generator flare.tcl]
set cases [file join $root tests cases characterise]

set scratch_handle [file tempfile scratch flare_characterise]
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

# half-swing crossings of a pwl list, rising then falling
proc crossings {points level} {
    set found {}
    foreach {time value} [lrange $points 0 end-2] {next_time next_value} [lrange $points 2 end] {
        break
    }
    set count [expr {[llength $points] / 2}]
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] time value next_time next_value
        if {($value - $level) * ($next_value - $level) < 0} {
            lappend found [expr {$time + ($level - $value) * ($next_time - $time) / ($next_value - $value)}]
        }
    }
    return $found
}

# corners

test characterise-1.1 "the locked limits give typ, slow and cold in order" -body {
    set corners [characterise::read_corners [file join $root signoff flare.limits.toml]]
    lmap corner $corners {list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [file tail [dict get $corner lib]]}
} -result {{typ tt 1.2 flare_typ_1p20V_25C.lib} {slow ss 1.08 flare_slow_1p08V_125C.lib} {cold ss 1.08 flare_cold_1p08V_m40C.lib}}

test characterise-1.2 "tables other than corners are passed over" -body {
    llength [characterise::read_corners [file join $cases corners_typ.toml]]
} -result 1

test characterise-1.3 "a missing limits file fails" -body {
    lrange [failure {characterise::read_corners [file join $cases none.toml]}] 0 1
} -result {1 {FLARE CHARACTERISE}}

test characterise-1.4 "a garbled corner line fails with its line number" -body {
    lindex [failure {characterise::read_corners [file join $cases corners_garbled.toml]}] 2
} -match glob -result {*corners_garbled.toml:6: garbled line in a corner: vdd 1.2}

test characterise-1.5 "a corner without a supply fails" -body {
    lindex [failure {characterise::read_corners [file join $cases corners_no_vdd.toml]}] 2
} -match glob -result {*a corner has no vdd}

test characterise-1.6 "an unknown process fails" -body {
    lindex [failure {characterise::read_corners [file join $cases corners_process.toml]}] 2
} -match glob -result {*corner typ has process nokit}

# grids

test characterise-2.1 "the kit's grids pass" -body {
    characterise::liberty::check_grids
} -result {}

test characterise-2.2 "a load just past 0.3 pF fails" -body {
    lindex [failure {characterise::liberty::check_grid loads {0.001 0.3001} $characterise::liberty::load_range}] 2
} -result {grid loads: 0.3001 lies outside the kit's range 0.001 to 0.3}

test characterise-2.3 "a load just under 1 fF fails" -body {
    lindex [failure {characterise::liberty::check_grid loads {0.00099 0.3} $characterise::liberty::load_range}] 2
} -result {grid loads: 0.00099 lies outside the kit's range 0.001 to 0.3}

test characterise-2.4 "a slew just past 2.5074 ns fails" -body {
    lindex [failure {characterise::liberty::check_grid slews {0.0186 2.5075} $characterise::liberty::slew_range}] 2
} -result {grid slews: 2.5075 lies outside the kit's range 0.0186 to 2.5074}

test characterise-2.5 "a grid that does not rise fails" -body {
    lindex [failure {characterise::liberty::check_grid slews {0.0186 0.5 0.5} $characterise::liberty::slew_range}] 2
} -result {grid slews does not rise at 0.5}

test characterise-2.6 "a garbled grid point fails" -body {
    lindex [failure {characterise::liberty::check_grid slews {0.0186 0.5x} $characterise::liberty::slew_range}] 2
} -result {grid slews: 0.5x is no number}

# area

test characterise-2.7 "the area is the LEF's size" -body {
    format %.4f [characterise::cell_size [file join $root lef flare_sensor_s1.lef] flare_sensor_s1]
} -result 67.1328

test characterise-2.8 "a LEF without SIZE fails" -body {
    lindex [failure {characterise::cell_size [file join $cases no_size.lef] flare_sensor_s1}] 2
} -match glob -result {*no_size.lef: no SIZE in the macro flare_sensor_s1}

test characterise-2.9 "a LEF of another cell fails" -body {
    lindex [failure {characterise::cell_size [file join $root lef flare_sensor_s1.lef] flare_sensor_s2}] 2
} -match glob -result {*flare_sensor_s1.lef: no macro flare_sensor_s2}

# stimulus

test characterise-3.1 "a straight edge spans its slew over 60 % of the swing" -body {
    format %.6g [characterise::ramp 0.06e-9]
} -result 1e-10

test characterise-3.2 "a pulse wider than its edges has its width between half-swing crossings" -body {
    set points [characterise::pulse 1e-9 0.1e-9 0.5e-9 0 1.2]
    lassign [crossings $points 0.6] up down
    format %.4g [expr {$down - $up}]
} -result 5e-10

test characterise-3.3 "a pulse narrower than its edges peaks above half swing with its width" -body {
    set points [characterise::pulse 1e-9 0.1e-9 0.04e-9 0 1.2]
    lassign [crossings $points 0.6] up down
    list [format %.4g [expr {$down - $up}]] [expr {[lindex $points 5] > 0.6}]
} -result {4e-11 1}

test characterise-3.4 "a low pulse keeps its width" -body {
    set points [characterise::pulse 1e-9 0.1e-9 0.3e-9 1.2 0]
    lassign [crossings $points 0.6] down up
    format %.4g [expr {$up - $down}]
} -result 3e-10

# levels and energies

set typical [dict create name typ process tt vdd 1.2 temp 25 lib lib/flare_typ_1p20V_25C.lib]

test characterise-4.1 "a level 2 % short of the rail is not settled" -body {
    list [lindex [failure {characterise::sensor::check_level deck end 1.175 1.2 1}] 0] \
        [lindex [failure {characterise::sensor::check_level deck end 1.177 1.2 1}] 0] \
        [lindex [failure {characterise::sensor::check_level deck end 0.025 1.2 0}] 0] \
        [lindex [failure {characterise::sensor::check_level deck end 0.023 1.2 0}] 0]
} -result {1 0 1 0}

test characterise-4.2 "a final level between 10 and 90 % decides nothing" -body {
    list [lindex [failure {characterise::sensor::final_level deck {level_stop 0.121} 1.2}] 0] \
        [characterise::sensor::final_level deck {level_stop 0.119} 1.2] \
        [lindex [failure {characterise::sensor::final_level deck {level_stop 1.079} 1.2}] 0] \
        [characterise::sensor::final_level deck {level_stop 1.081} 1.2]
} -result {1 0 1 1}

# Hand figures: 1.2 V, 10 ns edge window at 1 uA static, 30 fC drawn, 10 fF
# load. Rising: 1.2 * (30e-15 - 1e-6 * 10e-9) - 10e-15 * 1.44 = 9.6 fJ.
# Falling: the load is not charged by the supply, 24 fJ. The back window
# ends 10 ps short of the stop, at 20 ns.
set hand_values [dict create supply_edge -30e-15 supply_back -12e-15 \
    static_before -1e-6 static_middle -1e-6 static_after -1e-6 \
    charge_edge -1.2e-15 charge_back 1.8e-15]
set hand_times {0 10e-9 20.01e-9}

test characterise-4.3 "the rising arc's energy leaves out the static current and the load's CV2" -body {
    set result [characterise::sensor::energies deck $hand_values $hand_times $typical 10e-15 1]
    list [format %.4g [dict get $result arc_energy]] [format %.4g [dict get $result back_energy]] \
        [format %.4g [dict get $result rise_capacitance]] [format %.4g [dict get $result fall_capacitance]]
} -result {0.0096 0.0024 0.001 0.0015}

test characterise-4.4 "the falling arc's energy keeps the load's share" -body {
    set values [dict replace $hand_values charge_edge 1.2e-15 charge_back -1.8e-15]
    set result [characterise::sensor::energies deck $values $hand_times $typical 10e-15 0]
    list [format %.4g [dict get $result arc_energy]] [format %.4g [dict get $result fall_capacitance]] \
        [format %.4g [dict get $result rise_capacitance]]
} -result {0.024 0.001 0.0015}

test characterise-4.5 "input charge of the wrong sense fails" -body {
    set values [dict replace $hand_values charge_edge 1.2e-15]
    lindex [failure {characterise::sensor::energies deck $values $hand_times $typical 10e-15 1}] 2
} -match glob -result {deck deck: input charge gives a capacitance of -1e-15 F}

test characterise-4.6 "leakage adds the input sources that sit at the supply" -body {
    set values [dict create level_stop 0.0 supply -1e-9 test_current -1e-12 clear_current -2e-12]
    list [format %.5g [characterise::sensor::leakage_result deck $values $typical {0 1 0}]] \
        [format %.5g [characterise::sensor::leakage_result deck [dict replace $values level_stop 1.2] $typical {1 1 1}]]
} -result {1202.4 1203.6}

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

proc fake_search {name threshold {low 5e-12} {high 10e-9}} {
    dict create name $name low $low high $high make fake_job works [list fake_works $threshold]
}

test characterise-5.1 "searches find their own thresholds in either order" -body {
    with_fake_runs {
        set first [characterise::search [list [fake_search a 0.3e-9] [fake_search b 0.1e-9]]]
        set second [characterise::search [list [fake_search b 0.1e-9] [fake_search a 0.3e-9]]]
    }
    list [within [dict get $first a] 0.3e-9 0.02] [within [dict get $first b] 0.1e-9 0.02] \
        [expr {[dict get $first a] >= 0.3e-9}] [expr {[dict get $first a] == [dict get $second a] && [dict get $first b] == [dict get $second b]}]
} -result {1 1 1 1}

test characterise-5.2 "a low end that works is the result" -body {
    with_fake_runs {characterise::search [list [fake_search a 1e-12]]}
} -result {a 5e-12}

test characterise-5.3 "a high end that fails stops the run" -body {
    with_fake_runs {lindex [failure {characterise::search [list [fake_search a 20e-9]]}] 2}
} -result {search a: the cell fails even at 1e-08 s}

# jobs in ngspice

proc deck_text {title circuit measures} {
    characterise::deck $title $::typical $::small_netlist $circuit 1e-9 10e-12 $measures
}

set small_netlist [file join $scratch small.spice]
set channel [open $small_netlist w]
puts $channel "* two resistors\n.subckt divider a b\nr1 a b 1k\nr2 b 0 1k\n.ends"
close $channel

test characterise-6.1 "a deck runs and gives its measures" -setup {
    characterise::prepare_workers [file join $scratch workers1] 2
} -body {
    set measures {{level "find v(b) at=0.5e-9"}}
    set job [characterise::job good [deck_text good {"x1 a b divider" "va a 0 1.2"} $measures] 1e-9 $measures]
    set values [characterise::run_jobs [list $job]]
    format %.4g [dict get $values good level]
} -result 0.6

test characterise-6.2 "a deck that crashes stops the run with its name" -setup {
    characterise::prepare_workers [file join $scratch workers2] 2
} -body {
    set measures {{level "find v(b) at=0.5e-9"}}
    set good [characterise::job good [deck_text good {"x1 a b divider" "va a 0 1.2"} $measures] 1e-9 $measures]
    set bad [characterise::job crashed [deck_text crashed {"x1 a b nosuchcell" "va a 0 1.2"} $measures] 1e-9 $measures]
    lindex [failure {characterise::run_jobs [list $good $bad]}] 2
} -match glob -result {deck */crashed.sp: *}

test characterise-6.3 "a failed measure stops the run with the deck's name" -setup {
    characterise::prepare_workers [file join $scratch workers3] 1
} -body {
    set measures {{level "find v(b) at=5e-9"}}
    set job [characterise::job outside [deck_text outside {"x1 a b divider" "va a 0 1.2"} $measures] 1e-9 $measures]
    lindex [failure {characterise::run_jobs [list $job]}] 2
} -match glob -result {deck */outside.sp: measure level failed}

test characterise-6.9 "a deck whose ngspice cannot start stops the run" -setup {
    characterise::prepare_workers [file join $scratch workers4] 1
    set saved_path $env(PATH)
    set env(PATH) [file join $scratch nothing]
} -body {
    set measures {{level "find v(b) at=0.5e-9"}}
    set job [characterise::job unstarted [deck_text unstarted {"x1 a b divider" "va a 0 1.2"} $measures] 1e-9 $measures]
    lindex [failure {characterise::run_jobs [list $job]}] 2
} -cleanup {
    set env(PATH) $saved_path
} -match glob -result {deck */unstarted.sp: *}

test characterise-6.4 "a garbled measure line is no value" -body {
    lindex [failure {injection::read_measures deck.sp "points = 100\nfinish = 1e-9\nlevel = 0.6.1\n" 1e-9 {{level x}} 0}] 2
} -result {deck deck.sp: measure level failed}

test characterise-6.5 "a run past the transient budget fails before it starts" -setup {
    set saved $characterise::budget
    set characterise::budget [expr {$characterise::transients + 1}]
} -body {
    lindex [failure {characterise::run_jobs [list [fake_job a 1] [fake_job b 2]]}] 2
} -cleanup {
    set characterise::budget $saved
} -match glob -result {the transient budget of * would be exceeded: *}

test characterise-6.6 "two decks of one name fail" -body {
    lindex [failure {characterise::run_jobs [list [fake_job a 1] [fake_job a 2]]}] 2
} -result {two decks named a}

test characterise-6.7 "a crashed cell writes no Liberty" -body {
    set out [file join $scratch broken_out]
    set result [failure {characterise::main [list --limits [file join $cases corners_typ.toml] \
        --params [file join $root params] --extracted [file join $cases broken extracted] \
        --lef [file join $root lef] --out $out --work [file join $scratch broken_work] --jobs 1 flare_sensor_s1]}]
    list [lindex $result 0] [string match {deck *flare_sensor_s1-typ-*.sp: ngspice failed*} [lindex $result 2]] \
        [glob -nocomplain -directory $out *.lib]
} -result {1 1 {}}

test characterise-6.8 "an unknown option fails" -body {
    lindex [failure {characterise::main {--speed 3 flare_sensor_s1}}] 2
} -match glob -result {usage: *}

# Liberty out and Verilog delays back

test characterise-7.1 "a table reads back as written" -body {
    set text [characterise::liberty::table 0 cell_rise delay_7x7 {{0.1 0.2} {0.3 0.4}}]
    set library [flare::liberty::parse written "library (x) {\n  cell (c) {\n    pin (Y) {\n      timing () {\n$text      }\n    }\n  }\n}\n"]
    set timing [lindex [flare::liberty::children [flare::liberty::child [flare::liberty::child $library cell c] pin Y] timing] 0]
    dict get [flare::liberty::table $library [flare::liberty::child $timing cell_rise delay_7x7]] rows
} -result {{0.1 0.2} {0.3 0.4}}

test characterise-7.2 "the Verilog takes the second slew and load and the first constraint" -body {
    set library [flare::liberty::read [file join $cases small.lib]]
    flare::specify flare_small $library lib/small_typ.lib
} -result "\n\tspecify\n\t\t// small_typ, input slew 0.0966 ns, load 0.0234 pF\n\t\t// timing checks at slew 0.0186 ns\n\t\t(TEST => FLAG) = 0.4;\n\t\t(CLR_N => FLAG) = 0.8;\n\t\t\$width(posedge TEST, 0.05);\n\t\t\$removal(posedge CLR_N, negedge TEST, 1.5);\n\tendspecify\n"

test characterise-7.3 "a cell missing from the Liberty gets no delays" -body {
    set library [flare::liberty::read [file join $cases small.lib]]
    flare::specify flare_other $library lib/small_typ.lib
} -output "flare: note: lib/small_typ.lib holds no flare_other, so its Verilog has no delays\n" -result {}

test characterise-7.4 "an arc the writer does not know fails" -body {
    set library [flare::liberty::read [file join $cases small.lib]]
    lindex [failure {flare::specify flare_setup $library lib/small_typ.lib}] 2
} -result {lib/small_typ.lib: flare_setup has a setup_rising arc, which the Verilog writer does not know}

test characterise-7.5 "a garbled table value fails" -body {
    set library [flare::liberty::read [file join $cases garbled.lib]]
    lindex [failure {flare::specify flare_small $library lib/garbled.lib}] 2
} -result {table cell_rise: "0.4x" is no number}

test characterise-7.7 "a file without a library group fails" -body {
    lindex [failure {flare::liberty::read [file join $cases no_library.lib]}] 2
} -match glob -result {*no_library.lib: no library group}

test characterise-7.6 "a missing Liberty fails" -body {
    lindex [failure {flare::liberty::read [file join $cases none.lib]}] 2
} -match glob -result {*none.lib: cannot read the Liberty}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
