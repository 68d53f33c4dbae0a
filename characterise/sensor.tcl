namespace eval characterise::sensor {
    # time after an edge for the string and the flag to settle
    variable settle 20e-9

    # window before an edge over which the static current is taken
    variable quiet 1e-9

    # time that a set or clear before the measured edge is given
    variable prepare 3e-9

    # a final level between these shares of the supply decides nothing
    variable undecided {0.1 0.9}

    # settled levels
    variable settled 0.02

    variable leakage_hold 500e-9
    variable leakage_window 100e-9

    # leakage states: TEST, CLR_N and the flag that the inputs leave
    variable states {
        {0 1 0}
        {0 1 1}
        {0 0 0}
        {1 1 1}
        {1 0 0}
    }
}

proc characterise::sensor::fail {message} {
    characterise::fail $message
}

proc characterise::sensor::circuit {cell ports vdd test clear load} {
    set nodes {}
    foreach port $ports {
        lappend nodes [string tolower $port]
    }
    set lines [list "xdut $nodes $cell" "vvdd vdd 0 $vdd" "vvss vss 0 0"]
    lappend lines [characterise::pwl test test $test]
    lappend lines [characterise::pwl clr_n clr_n $clear]
    lappend lines [format "cload flag 0 %.6g" $load]
    return $lines
}

# flag set by a TEST pulse, or cleared by a CLR_N pulse, before the edge
proc characterise::sensor::set_first {vdd} {
    variable prepare
    set edge [characterise::ramp $characterise::sharp_slew]
    return [list 0 0 [expr {$prepare / 6.0}] 0 [expr {$prepare / 6.0 + $edge}] $vdd \
        $prepare $vdd [expr {$prepare + $edge}] 0]
}

proc characterise::sensor::clear_first {vdd} {
    variable prepare
    set edge [characterise::ramp $characterise::sharp_slew]
    return [list 0 0 [expr {$prepare / 6.0}] 0 [expr {$prepare / 6.0 + $edge}] $vdd]
}

proc characterise::sensor::half {vdd} {
    return [expr {$characterise::delay_share * $vdd}]
}

# supply, static current and input charge around two edges of one input
proc characterise::sensor::energy_measures {input first second stop} {
    variable quiet
    return [list \
        [list supply_edge "integ i(vvdd) from=$first to=$second"] \
        [list supply_back "integ i(vvdd) from=$second to=[expr {$stop - $characterise::tail}]"] \
        [list static_before "avg i(vvdd) from=[expr {$first - $quiet}] to=$first"] \
        [list static_middle "avg i(vvdd) from=[expr {$second - $quiet}] to=$second"] \
        [list static_after "avg i(vvdd) from=[expr {$stop - $quiet}] to=[expr {$stop - $characterise::tail}]"] \
        [list charge_edge "integ i(v$input) from=$first to=$second"] \
        [list charge_back "integ i(v$input) from=$second to=[expr {$stop - $characterise::tail}]"]]
}

# TEST rises and sets the flag, then falls with no change at the output
proc characterise::sensor::preset_job {name cell ports netlist corner slew load} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set first $prepare
    set second [expr {$first + $ramp + $settle}]
    set stop [expr {$second + $ramp + $settle}]
    set test [list 0 0 $first 0 [expr {$first + $ramp}] $vdd $second $vdd [expr {$second + $ramp}] 0]
    set half [half $vdd]
    set measures [list \
        [list delay "trig v(test) val=$half rise=1 targ v(flag) val=$half rise=1 td=$first"] \
        [list slew "trig v(flag) val=[expr {$characterise::slew_low * $vdd}] rise=1 td=$first targ v(flag) val=[expr {$characterise::slew_high * $vdd}] rise=1 td=$first"] \
        [list level_edge "find v(flag) at=$second"] \
        [list level_stop "find v(flag) at=[expr {$stop - $characterise::tail}]"]]
    lappend measures {*}[energy_measures test $first $second $stop]
    set circuit [circuit $cell $ports $vdd $test [clear_first $vdd] $load]
    set text [characterise::deck "$name: TEST to FLAG rising" $corner $netlist $circuit $stop 100e-12 $measures]
    return [dict replace [characterise::job $name $text $stop $measures] times [list $first $second $stop]]
}

# CLR_N falls and clears the set flag, then rises with no change
proc characterise::sensor::clear_job {name cell ports netlist corner slew load} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set first [expr {$prepare + $settle}]
    set second [expr {$first + $ramp + $settle}]
    set stop [expr {$second + $ramp + $settle}]
    set clear [list 0 $vdd $first $vdd [expr {$first + $ramp}] 0 $second 0 [expr {$second + $ramp}] $vdd]
    set half [half $vdd]
    set measures [list \
        [list delay "trig v(clr_n) val=$half fall=1 targ v(flag) val=$half fall=1 td=$first"] \
        [list slew "trig v(flag) val=[expr {$characterise::slew_high * $vdd}] fall=1 td=$first targ v(flag) val=[expr {$characterise::slew_low * $vdd}] fall=1 td=$first"] \
        [list level_start "find v(flag) at=$first"] \
        [list level_edge "find v(flag) at=$second"] \
        [list level_stop "find v(flag) at=[expr {$stop - $characterise::tail}]"]]
    lappend measures {*}[energy_measures clr_n $first $second $stop]
    set circuit [circuit $cell $ports $vdd [set_first $vdd] $clear $load]
    set text [characterise::deck "$name: CLR_N to FLAG falling" $corner $netlist $circuit $stop 100e-12 $measures]
    return [dict replace [characterise::job $name $text $stop $measures] times [list $first $second $stop]]
}

proc characterise::sensor::check_level {name label value vdd expected} {
    variable settled
    if {$expected} {
        set good [expr {$value > (1.0 - $settled) * $vdd}]
    } else {
        set good [expr {$value < $settled * $vdd}]
    }
    if {!$good} {
        fail "deck $name: FLAG is at $value V at $label, not settled [expr {$expected ? {high} : {low}}]"
    }
}

# Energies in pJ and capacitances in pF from one arc deck. The load's CV2
# is taken off the rising arc, whose supply charges it.
proc characterise::sensor::energies {name values times corner load rising} {
    set vdd [dict get $corner vdd]
    lassign $times first second job_stop
    set static_edge [expr {-([dict get $values static_before] + [dict get $values static_middle]) / 2.0}]
    set static_back [expr {-([dict get $values static_middle] + [dict get $values static_after]) / 2.0}]
    set edge [expr {$vdd * (-[dict get $values supply_edge] - $static_edge * ($second - $first))}]
    set back [expr {$vdd * (-[dict get $values supply_back] - $static_back * ($job_stop - $characterise::tail - $second))}]
    if {$rising} {
        set edge [expr {$edge - $load * $vdd * $vdd}]
    }

    # charge into the pin on its rise, out of it on its fall
    set edge_charge [dict get $values charge_edge]
    set back_charge [dict get $values charge_back]
    if {$rising} {
        set rise [expr {-$edge_charge / $vdd}]
        set fall [expr {$back_charge / $vdd}]
    } else {
        set fall [expr {$edge_charge / $vdd}]
        set rise [expr {-$back_charge / $vdd}]
    }
    foreach capacitance [list $rise $fall] {
        if {!($capacitance > 0)} {
            fail "deck $name: input charge gives a capacitance of $capacitance F"
        }
    }
    return [dict create arc_energy [expr {$edge * 1e12}] back_energy [expr {$back * 1e12}] \
        rise_capacitance [expr {$rise * 1e12}] fall_capacitance [expr {$fall * 1e12}]]
}

proc characterise::sensor::arc_result {name values times corner load rising} {
    set vdd [dict get $corner vdd]
    if {$rising} {
        check_level $name "the end of the edge window" [dict get $values level_edge] $vdd 1
        check_level $name "the end" [dict get $values level_stop] $vdd 1
    } else {
        check_level $name "the falling edge" [dict get $values level_start] $vdd 1
        check_level $name "the end of the edge window" [dict get $values level_edge] $vdd 0
        check_level $name "the end" [dict get $values level_stop] $vdd 0
    }
    foreach label {delay slew} {
        if {!([dict get $values $label] > 0)} {
            fail "deck $name: $label is [dict get $values $label] s"
        }
    }
    set result [energies $name $values $times $corner $load $rising]
    dict set result delay [expr {[dict get $values delay] * 1e9}]
    dict set result slew [expr {[dict get $values slew] * 1e9}]
    return $result
}

# constraint decks: the flag's final level says whether the cell worked

proc characterise::sensor::final_level {name values vdd} {
    variable undecided
    set level [dict get $values level_stop]
    lassign $undecided low high
    if {$level > $low * $vdd && $level < $high * $vdd} {
        fail "deck $name: FLAG ends at $level V, which decides nothing"
    }
    return [expr {$level > 0.5 * $vdd}]
}

# a TEST pulse of the given width must set the flag
proc characterise::sensor::test_pulse_job {name cell ports netlist corner slew width} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set test [characterise::pulse $prepare $ramp $width 0 $vdd]
    set stop [expr {$prepare + $ramp + $width + $settle}]
    set measures [list [list level_stop "find v(flag) at=[expr {$stop - $characterise::tail}]"]]
    set circuit [circuit $cell $ports $vdd $test [clear_first $vdd] 1e-15]
    set text [characterise::deck "$name: TEST pulse of [format %.4g $width] s" $corner $netlist $circuit $stop 100e-12 $measures]
    return [characterise::job $name $text $stop $measures]
}

# a CLR_N pulse of the given width must clear the set flag
proc characterise::sensor::clear_pulse_job {name cell ports netlist corner slew width} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set start [expr {$prepare + $settle}]
    set clear [characterise::pulse $start $ramp $width $vdd 0]
    set stop [expr {$start + $ramp + $width + $settle}]
    set measures [list [list level_stop "find v(flag) at=[expr {$stop - $characterise::tail}]"]]
    set circuit [circuit $cell $ports $vdd [set_first $vdd] $clear 1e-15]
    set text [characterise::deck "$name: CLR_N pulse of [format %.4g $width] s" $corner $netlist $circuit $stop 100e-12 $measures]
    return [characterise::job $name $text $stop $measures]
}

# The flag is set, and a CLR_N pulse of the stated least width ends the
# given time after TEST's half swing. It must leave the flag clear. A
# barely cleared latch is the one that the string's residue can set again,
# so this removal also covers CLR_N held low while TEST falls.
proc characterise::sensor::removal_job {name cell ports netlist corner slew clear_width delay} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set edge [characterise::ramp $characterise::sharp_slew]
    set fall [expr {2.0 * $prepare}]
    set middle [expr {$fall + $ramp / 2.0}]
    set start [expr {$middle + $delay - $clear_width - $edge / 2.0}]
    if {$start < $prepare} {
        fail "deck $name: the CLR_N pulse would start before the flag is set"
    }
    set test [list 0 0 [expr {$prepare / 6.0}] 0 [expr {$prepare / 6.0 + $edge}] $vdd \
        $fall $vdd [expr {$fall + $ramp}] 0]
    set clear [characterise::pulse $start $edge $clear_width $vdd 0]
    set stop [expr {$start + $edge + $clear_width + $settle}]
    set measures [list [list level_stop "find v(flag) at=[expr {$stop - $characterise::tail}]"]]
    set circuit [circuit $cell $ports $vdd $test $clear 1e-15]
    set text [characterise::deck "$name: CLR_N pulse ends [format %.4g $delay] s after TEST falls" $corner $netlist $circuit $stop 100e-12 $measures]
    return [characterise::job $name $text $stop $measures]
}

# leakage: the state is set, held, and the supplies averaged at the end
proc characterise::sensor::leakage_job {name cell ports netlist corner state} {
    variable leakage_hold
    variable leakage_window
    variable prepare
    lassign $state test clear flag
    set vdd [dict get $corner vdd]
    set edge [characterise::ramp $characterise::sharp_slew]
    set rise [list 0 0 [expr {$prepare / 6.0}] 0 [expr {$prepare / 6.0 + $edge}] $vdd]
    if {$test} {
        set test_wave $rise
    } elseif {$flag} {
        set test_wave [set_first $vdd]
    } else {
        set test_wave {0 0}
    }
    if {$clear} {
        set clear_wave [expr {$flag ? [list 0 $vdd] : $rise}]
    } else {
        set clear_wave {0 0}
    }
    set stop $leakage_hold
    set from [expr {$stop - $leakage_window}]
    set measures [list [list level_stop "find v(flag) at=[expr {$stop - $characterise::tail}]"] \
        [list supply "avg i(vvdd) from=$from to=[expr {$stop - $characterise::tail}]"] \
        [list test_current "avg i(vtest) from=$from to=[expr {$stop - $characterise::tail}]"] \
        [list clear_current "avg i(vclr_n) from=$from to=[expr {$stop - $characterise::tail}]"]]
    set circuit [list ".option gmin=1e-15" {*}[circuit $cell $ports $vdd $test_wave $clear_wave 1e-15]]
    set text [characterise::deck "$name: leakage with TEST $test, CLR_N $clear, FLAG $flag" $corner $netlist $circuit $stop 1e-9 $measures]
    return [characterise::job $name $text $stop $measures]
}

# power in pW drawn from every source
proc characterise::sensor::leakage_result {name values corner state} {
    lassign $state test clear flag
    set vdd [dict get $corner vdd]
    set level [dict get $values level_stop]
    check_level $name "the end" $level $vdd $flag
    set power [expr {-$vdd * ([dict get $values supply] + $test * [dict get $values test_current] \
        + $clear * [dict get $values clear_current]) * 1e12}]
    if {!($power > 0)} {
        fail "deck $name: the sources give $power pW"
    }
    return $power
}

# Liberty

proc characterise::sensor::leakage_when {state} {
    lassign $state test clear flag
    set terms {}
    foreach {name value} [list TEST $test CLR_N $clear FLAG $flag] {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

proc characterise::sensor::liberty_cell {cell} {
    variable states
    set name [dict get $cell name]
    set leakage [dict get $cell leakage]
    set total 0.0
    foreach value $leakage {
        set total [expr {$total + $value}]
    }
    set number characterise::liberty::number
    set table characterise::liberty::table

    append text "  cell ($name) {\n"
    append text "    area : [$number [dict get $cell area]];\n"
    append text "    dont_use : true;\n"
    append text "    cell_leakage_power : [$number [expr {$total / [llength $leakage]}]];\n"
    foreach state $states value $leakage {
        append text "    leakage_power () {\n      value : [$number $value];\n      when : \"[leakage_when $state]\";\n    }\n"
    }

    # output
    append text "    pin (FLAG) {\n      direction : output;\n      function : \"IQ\";\n"
    append text "      max_capacitance : [lindex $characterise::liberty::loads end];\n"
    append text "      timing () {\n        related_pin : \"TEST\";\n        timing_sense : positive_unate;\n        timing_type : preset;\n"
    append text [$table 8 cell_rise delay_7x7 [dict get $cell preset delay]]
    append text [$table 8 rise_transition delay_7x7 [dict get $cell preset slew]]
    append text "      }\n"
    append text "      timing () {\n        related_pin : \"CLR_N\";\n        timing_sense : positive_unate;\n        timing_type : clear;\n"
    append text [$table 8 cell_fall delay_7x7 [dict get $cell clear delay]]
    append text [$table 8 fall_transition delay_7x7 [dict get $cell clear slew]]
    append text "      }\n"
    append text "      internal_power () {\n        related_pin : \"TEST\";\n"
    append text [$table 8 rise_power energy_7x7 [dict get $cell preset energy]]
    append text "      }\n"
    append text "      internal_power () {\n        related_pin : \"CLR_N\";\n"
    append text [$table 8 fall_power energy_7x7 [dict get $cell clear energy]]
    append text "      }\n    }\n"

    # inputs
    foreach pin {TEST CLR_N} arc {preset clear} {
        set rise [dict get $cell capacitance $pin rise]
        set fall [dict get $cell capacitance $pin fall]
        append text "    pin ($pin) {\n      direction : input;\n"
        append text "      capacitance : [$number [expr {($rise + $fall) / 2.0}]];\n"
        append text "      rise_capacitance : [$number $rise];\n"
        append text "      fall_capacitance : [$number $fall];\n"
        append text "      max_transition : [lindex $characterise::liberty::slews end];\n"
        append text "      timing () {\n        related_pin : \"$pin\";\n        timing_type : min_pulse_width;\n"
        set group [expr {$pin eq "TEST" ? "rise_constraint" : "fall_constraint"}]
        append text [$table 8 $group width_4 [dict get $cell width $pin]]
        append text "      }\n"
        if {$pin eq "CLR_N"} {
            append text "      timing () {\n        related_pin : \"TEST\";\n        timing_type : removal_falling;\n"
            append text [$table 8 rise_constraint removal_4 [dict get $cell removal]]
            append text "      }\n"
        }
        set group [expr {$pin eq "TEST" ? "fall_power" : "rise_power"}]
        append text "      internal_power () {\n"
        append text [$table 8 $group passive_7 [dict get $cell $arc back_energy]]
        append text "      }\n    }\n"
    }

    append text "    latch (IQ, IQN) {\n      preset : \"TEST\";\n      clear : \"!CLR_N\";\n"
    append text "      clear_preset_var1 : L;\n      clear_preset_var2 : H;\n    }\n  }\n"
    return $text
}

# plan and results

proc characterise::sensor::arc_jobs {cell corner netlist ports} {
    variable states
    set prefix "$cell-[dict get $corner name]"
    set jobs {}
    set row 0
    foreach slew $characterise::liberty::slews {
        set column 0
        foreach load $characterise::liberty::loads {
            lappend jobs [preset_job $prefix-preset-$row-$column $cell $ports $netlist $corner \
                [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
            lappend jobs [clear_job $prefix-clear-$row-$column $cell $ports $netlist $corner \
                [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]
            incr column
        }
        incr row
    }
    set index 0
    foreach state $states {
        lappend jobs [leakage_job $prefix-leakage-$index $cell $ports $netlist $corner $state]
        incr index
    }
    return $jobs
}

proc characterise::sensor::make_test_pulse {cell ports netlist corner slew name width} {
    return [test_pulse_job $name $cell $ports $netlist $corner $slew $width]
}

proc characterise::sensor::make_clear_pulse {cell ports netlist corner slew name width} {
    return [clear_pulse_job $name $cell $ports $netlist $corner $slew $width]
}

proc characterise::sensor::make_removal {cell ports netlist corner slew clear_width name delay} {
    return [removal_job $name $cell $ports $netlist $corner $slew $clear_width $delay]
}

proc characterise::sensor::sets_flag {vdd name values} {
    return [final_level $name $values $vdd]
}

proc characterise::sensor::keeps_clear {vdd name values} {
    return [expr {![final_level $name $values $vdd]}]
}

# The least pulse widths over the constraint slews first, then the
# removal, whose CLR_N pulse is the stated width at the sharpest slew.
proc characterise::sensor::searches {cell corner netlist ports phase found} {
    set prefix "$cell-[dict get $corner name]"
    set vdd [dict get $corner vdd]
    set searches {}
    set index 0
    foreach slew $characterise::liberty::constraint_slews {
        set seconds [expr {$slew * 1e-9}]
        set common [list $cell $ports $netlist $corner $seconds]
        if {$phase == 1} {
            lappend searches [dict create name $prefix-width-TEST-$index low 5e-12 high 10e-9 \
                make [list characterise::sensor::make_test_pulse {*}$common] \
                works [list characterise::sensor::sets_flag $vdd]]
            lappend searches [dict create name $prefix-width-CLR_N-$index low 5e-12 high 10e-9 \
                make [list characterise::sensor::make_clear_pulse {*}$common] \
                works [list characterise::sensor::keeps_clear $vdd]]
        } elseif {$phase == 2} {
            set clear_width [expr {[dict get $found $prefix-width-CLR_N-0] * $characterise::margin}]
            lappend searches [dict create name $prefix-removal-$index low 5e-12 high 40e-9 \
                make [list characterise::sensor::make_removal {*}$common $clear_width] \
                works [list characterise::sensor::keeps_clear $vdd]]
        }
        incr index
    }
    return $searches
}

proc characterise::sensor::assemble {cell corner jobs results found} {
    variable states
    set prefix "[dict get $cell name]-[dict get $corner name]"
    set slew_count [llength $characterise::liberty::slews]
    set load_count [llength $characterise::liberty::loads]

    foreach arc {preset clear} {
        foreach key {delay slew energy} {
            set $key {}
        }
        set back {}
        for {set row 0} {$row < $slew_count} {incr row} {
            foreach key {delay slew energy} {
                set ${key}_row {}
            }
            for {set column 0} {$column < $load_count} {incr column} {
                set name $prefix-$arc-$row-$column
                set load [expr {[lindex $characterise::liberty::loads $column] * 1e-12}]
                set result [arc_result $name [dict get $results $name] \
                    [dict get $jobs $name times] $corner $load [expr {$arc eq "preset"}]]
                lappend delay_row [dict get $result delay]
                lappend slew_row [dict get $result slew]
                lappend energy_row [dict get $result arc_energy]
                if {$column == 0} {
                    lappend back [dict get $result back_energy]
                }
                if {$row == 1 && $column == 0} {
                    set capacitance [dict create \
                        rise [dict get $result rise_capacitance] fall [dict get $result fall_capacitance]]
                }
            }
            foreach key {delay slew energy} {
                lappend $key [set ${key}_row]
            }
        }
        dict set cell $arc [dict create delay $delay slew $slew energy $energy back_energy $back]
        dict set cell capacitance [expr {$arc eq "preset" ? "TEST" : "CLR_N"}] $capacitance
    }

    set leakage {}
    set index 0
    foreach state $states {
        set name $prefix-leakage-$index
        lappend leakage [leakage_result $name [dict get $results $name] $corner $state]
        incr index
    }
    dict set cell leakage $leakage

    # constraints in ns, with the search's margin
    foreach {key pattern} {TEST width-TEST CLR_N width-CLR_N removal removal} {
        set values {}
        for {set index 0} {$index < [llength $characterise::liberty::constraint_slews]} {incr index} {
            lappend values [expr {[dict get $found $prefix-$pattern-$index] * $characterise::margin * 1e9}]
        }
        if {$key eq "removal"} {
            dict set cell removal $values
        } else {
            dict set cell width $key $values
        }
    }
    return $cell
}
