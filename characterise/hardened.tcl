namespace eval characterise::hardened {
    # the circuits this family can characterise
    variable circuits {alarm}

    # time after an edge for the loop and Q to settle
    variable settle 20e-9

    # time that a set or clear before the measured edge is given
    variable prepare 3e-9

    # a final level between these shares of the supply decides nothing
    variable undecided {0.1 0.9}

    # settled levels
    variable settled 0.02

    # The loop's nets and their levels with Q high. A leakage deck starts
    # from the operating point of its state, because the isolated wells
    # take microseconds to settle after a set or clear.
    variable loop {store 1 store_n 0}
    variable leakage_hold 100e-9
    variable leakage_window 50e-9

    # leakage states: SET, CLR_N and the Q that the inputs leave
    variable states {
        {0 1 0}
        {0 1 1}
        {0 0 0}
        {1 1 1}
        {1 0 1}
    }
}

proc characterise::hardened::fail {message} {
    characterise::fail $message
}

proc characterise::hardened::check_params {cell params} {
    variable circuits
    set circuit [dict get $params circuit]
    if {$circuit ni $circuits} {
        fail "$cell: the characteriser knows the hardened circuit [join $circuits {, }] only, not $circuit"
    }
}

# the loop's nets must be in the netlist, since the leakage decks set them
proc characterise::hardened::check_loop {cell netlist} {
    variable loop
    set nets {}
    foreach device [dict get [injection::read_subckt $netlist $cell] devices] {
        foreach terminal {drain gate source body} {
            dict set nets [dict get $device $terminal] 1
        }
    }
    foreach net [dict keys $loop] {
        if {![dict exists $nets $net]} {
            fail "$netlist: $cell has no net $net in its loop"
        }
    }
}

proc characterise::hardened::circuit {cell ports vdd set clear load} {
    set nodes {}
    foreach port $ports {
        lappend nodes [string tolower $port]
    }
    set lines [list "xdut $nodes $cell" "vvdd vdd 0 $vdd" "vvss vss 0 0"]
    lappend lines [characterise::pwl set set $set]
    lappend lines [characterise::pwl clr_n clr_n $clear]
    lappend lines [format "cload q 0 %.6g" $load]
    return $lines
}

# Q set from the operating point with SET high, or cleared with CLR_N low,
# before the edge
proc characterise::hardened::set_first {vdd} {
    variable prepare
    set edge [characterise::ramp $characterise::sharp_slew]
    return [list 0 $vdd $prepare $vdd [expr {$prepare + $edge}] 0]
}

proc characterise::hardened::clear_first {vdd} {
    variable prepare
    set edge [characterise::ramp $characterise::sharp_slew]
    return [list 0 0 [expr {$prepare / 6.0}] 0 [expr {$prepare / 6.0 + $edge}] $vdd]
}

proc characterise::hardened::half {vdd} {
    return [expr {$characterise::delay_share * $vdd}]
}

# SET rises and sets Q, then falls with no change at the output
proc characterise::hardened::preset_job {name cell ports netlist corner slew load} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set first $prepare
    set second [expr {$first + $ramp + $settle}]
    set stop [expr {$second + $ramp + $settle}]
    set set [list 0 0 $first 0 [expr {$first + $ramp}] $vdd $second $vdd [expr {$second + $ramp}] 0]
    set half [half $vdd]
    set measures [list \
        [list delay "trig v(set) val=$half rise=1 targ v(q) val=$half rise=1 td=$first"] \
        [list slew "trig v(q) val=[expr {$characterise::slew_low * $vdd}] rise=1 td=$first targ v(q) val=[expr {$characterise::slew_high * $vdd}] rise=1 td=$first"] \
        [list level_start "find v(q) at=$first"] \
        [list level_edge "find v(q) at=$second"] \
        [list level_stop "find v(q) at=[expr {$stop - $characterise::tail}]"]]
    lappend measures {*}[characterise::sensor::energy_measures set $first $second $stop]
    set circuit [circuit $cell $ports $vdd $set [clear_first $vdd] $load]
    set text [characterise::deck "$name: SET to Q rising" $corner $netlist $circuit $stop 100e-12 $measures]
    return [dict replace [characterise::job $name $text $stop $measures] times [list $first $second $stop]]
}

# CLR_N falls and clears the set latch, then rises with no change
proc characterise::hardened::clear_job {name cell ports netlist corner slew load} {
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
        [list delay "trig v(clr_n) val=$half fall=1 targ v(q) val=$half fall=1 td=$first"] \
        [list slew "trig v(q) val=[expr {$characterise::slew_high * $vdd}] fall=1 td=$first targ v(q) val=[expr {$characterise::slew_low * $vdd}] fall=1 td=$first"] \
        [list level_start "find v(q) at=$first"] \
        [list level_edge "find v(q) at=$second"] \
        [list level_stop "find v(q) at=[expr {$stop - $characterise::tail}]"]]
    lappend measures {*}[characterise::sensor::energy_measures clr_n $first $second $stop]
    set circuit [circuit $cell $ports $vdd [set_first $vdd] $clear $load]
    set text [characterise::deck "$name: CLR_N to Q falling" $corner $netlist $circuit $stop 100e-12 $measures]
    return [dict replace [characterise::job $name $text $stop $measures] times [list $first $second $stop]]
}

proc characterise::hardened::number {name label values} {
    if {![dict exists $values $label]} {
        fail "deck $name: no measure $label"
    }
    set value [dict get $values $label]
    if {![string is double -strict $value]} {
        fail "deck $name: measure $label is no number: $value"
    }
    return $value
}

proc characterise::hardened::check_level {name label value vdd expected} {
    variable settled
    if {$expected} {
        set good [expr {$value > (1.0 - $settled) * $vdd}]
    } else {
        set good [expr {$value < $settled * $vdd}]
    }
    if {!$good} {
        fail "deck $name: Q is at $value V at $label, not settled [expr {$expected ? {high} : {low}}]"
    }
}

# The energy arithmetic is the sensor's: the load's CV2 is taken off the
# rising arc, whose supply charges it.
proc characterise::hardened::arc_result {name values times corner load rising} {
    set vdd [dict get $corner vdd]
    foreach label {delay slew level_start level_edge level_stop supply_edge supply_back
            static_before static_middle static_after charge_edge charge_back} {
        number $name $label $values
    }
    check_level $name "the edge" [dict get $values level_start] $vdd [expr {!$rising}]
    check_level $name "the end of the edge window" [dict get $values level_edge] $vdd $rising
    check_level $name "the end" [dict get $values level_stop] $vdd $rising
    foreach label {delay slew} {
        if {!([dict get $values $label] > 0)} {
            fail "deck $name: $label is [dict get $values $label] s"
        }
    }
    set result [characterise::sensor::energies $name $values $times $corner $load $rising]
    dict set result delay [expr {[dict get $values delay] * 1e9}]
    dict set result slew [expr {[dict get $values slew] * 1e9}]
    return $result
}

# constraint decks: the final level of Q says whether the cell worked

proc characterise::hardened::final_level {name values vdd} {
    variable undecided
    set level [number $name level_stop $values]
    lassign $undecided low high
    if {$level > $low * $vdd && $level < $high * $vdd} {
        fail "deck $name: Q ends at $level V, which decides nothing"
    }
    return [expr {$level > 0.5 * $vdd}]
}

# a SET pulse of the given width must set the cleared latch
proc characterise::hardened::set_pulse_job {name cell ports netlist corner slew width} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set set [characterise::pulse $prepare $ramp $width 0 $vdd]
    set stop [expr {$prepare + $ramp + $width + $settle}]
    set measures [list [list level_stop "find v(q) at=[expr {$stop - $characterise::tail}]"]]
    set circuit [circuit $cell $ports $vdd $set [clear_first $vdd] 1e-15]
    set text [characterise::deck "$name: SET pulse of [format %.4g $width] s" $corner $netlist $circuit $stop 100e-12 $measures]
    return [characterise::job $name $text $stop $measures]
}

# a CLR_N pulse of the given width, with SET low, must clear the set latch
proc characterise::hardened::clear_pulse_job {name cell ports netlist corner slew width} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set start [expr {$prepare + $settle}]
    set clear [characterise::pulse $start $ramp $width $vdd 0]
    set stop [expr {$start + $ramp + $width + $settle}]
    set measures [list [list level_stop "find v(q) at=[expr {$stop - $characterise::tail}]"]]
    set circuit [circuit $cell $ports $vdd [set_first $vdd] $clear 1e-15]
    set text [characterise::deck "$name: CLR_N pulse of [format %.4g $width] s" $corner $netlist $circuit $stop 100e-12 $measures]
    return [characterise::job $name $text $stop $measures]
}

# SET is high from the start and CLR_N falls while it is. SET then falls
# at the given slew, and CLR_N rises the given time after SET's half
# swing; the latch must end clear. Released sooner, the loop keeps Q set.
# A negative time releases CLR_N first, which leaves the latch set.
proc characterise::hardened::removal_job {name cell ports netlist corner slew delay} {
    variable settle
    variable prepare
    set vdd [dict get $corner vdd]
    set ramp [characterise::ramp $slew]
    set edge [characterise::ramp $characterise::sharp_slew]
    set fall [expr {2.0 * $prepare}]
    set middle [expr {$fall + $ramp / 2.0}]
    set release [expr {$middle + $delay - $edge / 2.0}]
    if {$release <= $prepare + $edge} {
        fail "deck $name: CLR_N would rise before it has fallen"
    }
    set set [list 0 $vdd $fall $vdd [expr {$fall + $ramp}] 0]
    set clear [list 0 $vdd $prepare $vdd [expr {$prepare + $edge}] 0 $release 0 [expr {$release + $edge}] $vdd]
    set stop [expr {max($release + $edge, $fall + $ramp) + $settle}]
    set measures [list [list level_stop "find v(q) at=[expr {$stop - $characterise::tail}]"]]
    set circuit [circuit $cell $ports $vdd $set $clear 1e-15]
    set text [characterise::deck "$name: CLR_N rises [format %.4g $delay] s after SET falls" $corner $netlist $circuit $stop 100e-12 $measures]
    return [characterise::job $name $text $stop $measures]
}

# leakage: the state from its operating point, held, and the supplies averaged
proc characterise::hardened::leakage_job {name cell ports netlist corner state} {
    variable leakage_hold
    variable leakage_window
    variable loop
    lassign $state set clear q
    set vdd [dict get $corner vdd]
    set stop $leakage_hold
    set from [expr {$stop - $leakage_window}]
    set measures [list [list level_stop "find v(q) at=[expr {$stop - $characterise::tail}]"] \
        [list supply "avg i(vvdd) from=$from to=[expr {$stop - $characterise::tail}]"] \
        [list set_current "avg i(vset) from=$from to=[expr {$stop - $characterise::tail}]"] \
        [list clear_current "avg i(vclr_n) from=$from to=[expr {$stop - $characterise::tail}]"]]
    set levels {}
    dict for {net high} $loop {
        lappend levels [format "v(xdut.%s)=%.6g" $net [expr {($high == $q) * $vdd}]]
    }
    set circuit [list ".option gmin=1e-15" ".nodeset [join $levels]" \
        {*}[circuit $cell $ports $vdd [list 0 [expr {$set * $vdd}]] [list 0 [expr {$clear * $vdd}]] 1e-15]]
    set text [characterise::deck "$name: leakage with SET $set, CLR_N $clear, Q $q" $corner $netlist $circuit $stop 1e-9 $measures]
    return [characterise::job $name $text $stop $measures]
}

# power in pW drawn from every source
proc characterise::hardened::leakage_result {name values corner state} {
    lassign $state set clear q
    set vdd [dict get $corner vdd]
    foreach label {level_stop supply set_current clear_current} {
        number $name $label $values
    }
    check_level $name "the end" [dict get $values level_stop] $vdd $q
    set power [expr {-$vdd * ([dict get $values supply] + $set * [dict get $values set_current] \
        + $clear * [dict get $values clear_current]) * 1e12}]
    if {!($power > 0)} {
        fail "deck $name: the sources give $power pW"
    }
    return $power
}

# Liberty

proc characterise::hardened::leakage_when {state} {
    lassign $state set clear q
    set terms {}
    foreach {name value} [list SET $set CLR_N $clear Q $q] {
        lappend terms [expr {$value ? $name : "!$name"}]
    }
    return [join $terms &]
}

proc characterise::hardened::liberty_cell {cell} {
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
    append text "    pin (Q) {\n      direction : output;\n      function : \"IQ\";\n"
    append text "      max_capacitance : [lindex $characterise::liberty::loads end];\n"
    append text "      timing () {\n        related_pin : \"SET\";\n        timing_sense : positive_unate;\n        timing_type : preset;\n"
    append text [$table 8 cell_rise delay_7x7 [dict get $cell preset delay]]
    append text [$table 8 rise_transition delay_7x7 [dict get $cell preset slew]]
    append text "      }\n"
    append text "      timing () {\n        related_pin : \"CLR_N\";\n        timing_sense : positive_unate;\n        timing_type : clear;\n"
    append text [$table 8 cell_fall delay_7x7 [dict get $cell clear delay]]
    append text [$table 8 fall_transition delay_7x7 [dict get $cell clear slew]]
    append text "      }\n"
    append text "      internal_power () {\n        related_pin : \"SET\";\n"
    append text [$table 8 rise_power energy_7x7 [dict get $cell preset energy]]
    append text "      }\n"
    append text "      internal_power () {\n        related_pin : \"CLR_N\";\n"
    append text [$table 8 fall_power energy_7x7 [dict get $cell clear energy]]
    append text "      }\n    }\n"

    # inputs
    foreach pin {SET CLR_N} arc {preset clear} {
        set rise [dict get $cell capacitance $pin rise]
        set fall [dict get $cell capacitance $pin fall]
        append text "    pin ($pin) {\n      direction : input;\n"
        append text "      capacitance : [$number [expr {($rise + $fall) / 2.0}]];\n"
        append text "      rise_capacitance : [$number $rise];\n"
        append text "      fall_capacitance : [$number $fall];\n"
        append text "      max_transition : [lindex $characterise::liberty::slews end];\n"
        append text "      timing () {\n        related_pin : \"$pin\";\n        timing_type : min_pulse_width;\n"
        set group [expr {$pin eq "SET" ? "rise_constraint" : "fall_constraint"}]
        append text [$table 8 $group width_4 [dict get $cell width $pin]]
        append text "      }\n"
        if {$pin eq "CLR_N"} {
            append text "      timing () {\n        related_pin : \"SET\";\n        timing_type : removal_falling;\n"
            append text [$table 8 rise_constraint removal_4 [dict get $cell removal]]
            append text "      }\n"
        }
        set group [expr {$pin eq "SET" ? "fall_power" : "rise_power"}]
        append text "      internal_power () {\n"
        append text [$table 8 $group passive_7 [dict get $cell $arc back_energy]]
        append text "      }\n    }\n"
    }

    # SET dominates, so Q is high while both are active
    append text "    latch (IQ, IQN) {\n      preset : \"SET\";\n      clear : \"!CLR_N\";\n"
    append text "      clear_preset_var1 : H;\n      clear_preset_var2 : L;\n    }\n  }\n"
    return $text
}

# plan and results

proc characterise::hardened::arc_jobs {cell corner netlist ports} {
    variable states
    check_loop $cell $netlist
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

proc characterise::hardened::make_set_pulse {cell ports netlist corner slew name width} {
    return [set_pulse_job $name $cell $ports $netlist $corner $slew $width]
}

proc characterise::hardened::make_clear_pulse {cell ports netlist corner slew name width} {
    return [clear_pulse_job $name $cell $ports $netlist $corner $slew $width]
}

proc characterise::hardened::make_removal {cell ports netlist corner slew name delay} {
    return [removal_job $name $cell $ports $netlist $corner $slew $delay]
}

proc characterise::hardened::sets_q {vdd name values} {
    return [final_level $name $values $vdd]
}

proc characterise::hardened::keeps_clear {vdd name values} {
    return [expr {![final_level $name $values $vdd]}]
}

# The pulse widths and the removal over the constraint slews, all in the
# first phase, since none depends on another.
proc characterise::hardened::searches {cell corner netlist ports phase found} {
    if {$phase != 1} {
        return {}
    }
    set prefix "$cell-[dict get $corner name]"
    set vdd [dict get $corner vdd]
    set searches {}
    set index 0
    foreach slew $characterise::liberty::constraint_slews {
        set common [list $cell $ports $netlist $corner [expr {$slew * 1e-9}]]
        lappend searches [dict create name $prefix-width-SET-$index low 5e-12 high 10e-9 \
            make [list characterise::hardened::make_set_pulse {*}$common] \
            works [list characterise::hardened::sets_q $vdd]]
        lappend searches [dict create name $prefix-width-CLR_N-$index low 5e-12 high 10e-9 \
            make [list characterise::hardened::make_clear_pulse {*}$common] \
            works [list characterise::hardened::keeps_clear $vdd]]
        lappend searches [dict create name $prefix-removal-$index low 5e-12 high 10e-9 \
            make [list characterise::hardened::make_removal {*}$common] \
            works [list characterise::hardened::keeps_clear $vdd]]
        incr index
    }
    return $searches
}

proc characterise::hardened::assemble {cell corner jobs results found} {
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
                if {![dict exists $results $name]} {
                    fail "deck $name gave no result"
                }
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
        dict set cell capacitance [expr {$arc eq "preset" ? "SET" : "CLR_N"}] $capacitance
    }

    set leakage {}
    set index 0
    foreach state $states {
        set name $prefix-leakage-$index
        if {![dict exists $results $name]} {
            fail "deck $name gave no result"
        }
        lappend leakage [leakage_result $name [dict get $results $name] $corner $state]
        incr index
    }
    dict set cell leakage $leakage

    # constraints in ns, with the search's margin
    foreach {key pattern} {SET width-SET CLR_N width-CLR_N removal removal} {
        set values {}
        for {set index 0} {$index < [llength $characterise::liberty::constraint_slews]} {incr index} {
            if {![dict exists $found $prefix-$pattern-$index]} {
                fail "search $prefix-$pattern-$index gave no result"
            }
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
