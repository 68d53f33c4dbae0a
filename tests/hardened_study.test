package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies hardened_stage.tcl]

set scratch_handle [file tempfile scratch flare_hardened_study]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc printout {args} {
    join [concat $args [list "transients = 12"]] \n
}

# A table as collect leaves it, with one charge per cell and corner. The
# charges are given as {corner cell state charge ...}.
proc table_of {charges} {
    set table {}
    foreach {corner cell state charge} $charges {
        dict lappend junctions $corner/$cell [dict create state $state junction Y/n \
            interval [list $charge $charge] status inside reason {}]
    }
    dict for {key list} $junctions {
        dict set table $key [dict create junctions $list lowfield {} transients 1]
    }
    return $table
}

# printouts
test hardened-study-1.1 "an every-junction printout is read with its bounds" -body {
    set result [hardened::parse_charge typ/cell [printout \
        "note: island kp: ddnwpsub 4.12 um by 1.2 um" \
        "junction input_low kn/n 45.3 inside" \
        "junction input_low kp/well 2000 above" \
        "junction input_high Y/p 2 below" \
        "lowfield input_low Y/p 0.000" \
        "qcrit_fc = 2"]]
    list [lmap entry [dict get $result junctions] {dict get $entry interval}] \
        [dict get $result lowfield] [dict get $result transients]
} -result {{{45.3 45.3} {2000 Inf} {0 2}} {{input_low Y/p 0.000}} 12}

test hardened-study-1.2 "a failed junction keeps its reason and leaves the charge open" -body {
    set result [hardened::parse_charge typ/cell [printout "junction input_low kp/well failed crawled past 20000 points"]]
    set entry [lindex [dict get $result junctions] 0]
    list [dict get $entry status] [dict get $entry reason] [dict get $entry interval]
} -result {failed {crawled past 20000 points} {0 Inf}}

test hardened-study-1.3 "an unknown line fails the study" -body {
    hardened::parse_charge typ/cell [printout "junction input_low Y/n 4.0 inside" "Error: no such vector y"]
} -returnCodes error -result {typ/cell: unparsed bench line: Error: no such vector y}

test hardened-study-1.4 "a printout without a transient count fails" -body {
    hardened::parse_charge typ/cell "junction input_low Y/n 4.0 inside"
} -returnCodes error -result {typ/cell: the bench printed no count of transients}

test hardened-study-1.5 "a printout without junctions fails" -body {
    hardened::parse_charge typ/cell [printout "qcrit_fc = 4"]
} -returnCodes error -result {typ/cell: the bench printed no junction}

test hardened-study-1.6 "a junction with no charge fails" -body {
    hardened::parse_charge typ/cell [printout "junction input_low Y/n nan inside"]
} -returnCodes error -result {typ/cell: junction input_low Y/n has no charge: nan}

test hardened-study-1.7 "a figure printed twice fails" -body {
    hardened::parse_charge typ/cell [printout "junction input_low Y/n 4 inside" "transients = 3"]
} -returnCodes error -result {typ/cell: the bench prints transients twice}

test hardened-study-1.8 "a levels printout is read" -body {
    hardened::parse_levels typ/cell/levels "low_6ns_v = 0.26\nlow_dc_v = 0.05\nfall_30_ns = 1.2\nfall_70_30_ns = 0.8\ntransients = 2"
} -result {low_6ns_v 0.26 low_dc_v 0.05 fall_30_ns 1.2 fall_70_30_ns 0.8 transients 2}

test hardened-study-1.9 "a levels printout with a failed figure fails" -body {
    hardened::parse_levels typ/cell/levels "low_6ns_v = 0.26\nlow_dc_v = 0.05\nfall_30_ns = failed\nfall_70_30_ns = 0.8\ntransients = 2"
} -returnCodes error -result {typ/cell/levels: the levels bench printed no fall_30_ns}

test hardened-study-1.9.1 "a level of nan fails" -body {
    hardened::parse_levels typ/cell/levels "low_6ns_v = nan\nlow_dc_v = -0.00001\nfall_30_ns = 1\nfall_70_30_ns = 0.8\ntransients = 2"
} -returnCodes error -result {typ/cell/levels: the levels bench printed no low_6ns_v}

test hardened-study-1.10 "a levels printout with a stray line fails" -body {
    hardened::parse_levels typ/cell/levels "low_6ns_v = 0.26\ntimestep too small"
} -returnCodes error -result {typ/cell/levels: unparsed levels line: timestep too small}

# least charges
test hardened-study-2.1 "the least is taken in either order" -body {
    set one [dict create junctions [list \
        [dict create state a junction Y/n interval {5 5} status inside reason {}] \
        [dict create state b junction Y/p interval {3 3} status inside reason {}]]]
    set two [dict create junctions [lreverse [dict get $one junctions]]]
    list [hardened::least $one all] [hardened::least $two all]
} -result {{interval {3 3} junction {b Y/p}} {interval {3 3} junction {b Y/p}}}

test hardened-study-2.2 "only the named states count" -body {
    set result [dict create junctions [list \
        [dict create state a junction Y/n interval {5 5} status inside reason {}] \
        [dict create state b junction Y/p interval {3 3} status inside reason {}]]]
    hardened::least $result {a}
} -result {interval {5 5} junction {a Y/n}}

test hardened-study-2.3 "a failed junction leaves the least at most the others" -body {
    set result [dict create junctions [list \
        [dict create state a junction Y/n interval {5 5} status inside reason {}] \
        [dict create state a junction kp/well interval {0 Inf} status failed reason crawled]]]
    hardened::least $result all
} -result {interval {0 5} junction {a Y/n}}

test hardened-study-2.4 "no junction in the states fails" -body {
    hardened::least [dict create junctions [list [dict create state a junction Y/n interval {5 5} status inside reason {}]]] {b}
} -returnCodes error -result {no junction in the states b}

# sweep points
test hardened-study-3.1 "the best point is the one whose weakest corner needs most, in either order" -body {
    set table {inverter/bulk/committed/least 10 inverter/bulk/rail_3x/least 12 inverter/bulk/shunt_long/least 11}
    set reversed {inverter/bulk/shunt_long/least 11 inverter/bulk/rail_3x/least 12 inverter/bulk/committed/least 10}
    list [hardened::best_point $table bulk] [hardened::best_point $reversed bulk]
} -result {rail_3x rail_3x}

test hardened-study-3.1.1 "a variant without a swept point fails" -body {
    hardened::best_point {inverter/bulk/committed/least 10} triple
} -returnCodes error -result {no sweep point of the triple inverter has a charge}

test hardened-study-3.2 "a point that changes a size the variant lacks is left out" -body {
    list [hardened::point_params inverter triple pass_wide] \
        [dict get [hardened::point_params inverter bulk pass_wide] pass_w] \
        [dict get [hardened::point_params inverter bulk pass_wide] cell]
} -result {{} 4480 flare_hardened_inverter_bulk_pass_wide}

test hardened-study-3.3 "the islands go to the bench in microns" -body {
    hardened::islands [flare::circuit::build [hardened::committed_params inverter triple] study]
} -result {kp:nwell:4.12:1.2,kn:pwell:5.75:3.3}

# commands in the report
test hardened-study-3.5 "a levels run does not rename the bench of the charge runs after it" -body {
    set netlist [hardened::reference_netlist sg13g2_inv_1]
    set levels [hardened::levels_job typ sg13g2_inv_1 kit_inverter $netlist]
    set charge [hardened::charge_job typ sg13g2_inv_1 sg13g2_inv_1 $netlist {}]
    hardened::command $levels
    set text [hardened::command $charge]
    list [regexp { tclsh benches/charge_injection.tcl } $text] [string first $::env(PDK_ROOT) $text] \
        [regexp {SIGNOFF_NETLIST=\$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice } $text]
} -result {1 -1 1}

# choice
proc choice_table {bulk_voter triple_voter kit bulk_low triple_low} {
    set charges {}
    foreach corner {typ slow cold} {
        lappend charges $corner flare_hardened_majority_bulk s $bulk_voter \
            $corner flare_hardened_majority_triple s $triple_voter \
            $corner kit_majority s $kit \
            $corner flare_hardened_loop_bulk s $bulk_voter \
            $corner flare_hardened_loop_triple s $triple_voter \
            $corner sg13g2_dlhr_1 s $kit \
            $corner sg13g2_buf_1 s $kit
    }
    set table [table_of $charges]
    foreach corner {typ slow cold} {
        dict set table $corner/flare_hardened_majority_bulk/levels low_6ns_v $bulk_low
        dict set table $corner/flare_hardened_majority_triple/levels low_6ns_v $triple_low
    }
    return $table
}

proc choice_points {} {
    set points {}
    foreach circuit {majority loop} {
        foreach variant {bulk triple} {
            dict set points $circuit/$variant/committed cell flare_hardened_${circuit}_$variant
        }
    }
    return $points
}

proc chosen {table} {
    # every state counts, so the idle states of the clear cell are those of the test table
    set saved $hardened::cells
    dict set hardened::cells flare_clear_1 states all
    dict set hardened::cells flare_clear_1 reference_states all
    try {
        set choice [hardened::choose $table [choice_points] {bulk committed triple committed}]
    } finally {
        set hardened::cells $saved
    }
    lmap cell {flare_voter_1 flare_alarm_1 flare_clear_1} {
        set best [dict get $choice $cell best]
        expr {$best eq "" ? "none" : "[dict get $best variant] [format %.2f [dict get $best worst]]"}
    }
}

test hardened-study-3.4 "the clear cell's idle states are named as the bench names them" -body {
    list [hardened::states hardened_majority idle] [hardened::states sg13g2_buf_1 idle] \
        [hardened::states kit_majority all] [catch {hardened::states sg13g2_inv_1 idle} message] $message
} -result {inputs_000 input_high all 1 {family sg13g2_inv_1 has no idle state}}

test hardened-study-4.1 "the variant with the greater ratio is chosen, in either order" -body {
    list [chosen [choice_table 40 30 20 0.01 0.01]] [chosen [choice_table 30 40 20 0.01 0.01]]
} -result {{{bulk 2.00} {bulk 2.00} {bulk 2.00}} {{triple 2.00} {triple 2.00} {triple 2.00}}}

test hardened-study-4.2 "a low just above a tenth of the supply bars a cell on a long net" -body {
    # typ is 1.20 V, the slow and cold corners 1.08 V, so 0.109 V passes at every corner and 0.121 V fails at typ too
    list [chosen [choice_table 40 30 20 0.107 0.01]] [chosen [choice_table 40 30 20 0.121 0.01]]
} -result {{{bulk 2.00} {bulk 2.00} {bulk 2.00}} {{triple 1.50} {bulk 2.00} {triple 1.50}}}

test hardened-study-4.3 "with both variants reduced in swing no variant is chosen for a long net" -body {
    chosen [choice_table 40 30 20 0.3 0.3]
} -result {none {bulk 2.00} none}

test hardened-study-4.4 "the weakest corner decides the ratio" -body {
    set table [choice_table 40 30 20 0.01 0.01]
    dict set table cold/flare_hardened_majority_bulk junctions [list [dict create state s junction Y/n interval {25 25} status inside reason {}]]
    lindex [chosen $table] 0
} -result {triple 1.50}
# second simulation of one study charge
# The study gives 134.6 fC at typ for the committed triple-well inverter,
# on the drain of N1 (kn/n) with A low. A deck written here, apart from the
# bench's deck writer, hits that junction 3 % under and 3 % over it.
proc second_hit {folder charge} {
    set netlist [file join $::root build simulation flare_hardened_inverter_triple.spice]
    if {![file readable $netlist]} {
        error "$netlist is missing (make views writes it)"
    }
    file mkdir $folder
    injection::spiceinit $folder
    set header [file join $folder header.spice]
    set channel [open $header w]
    puts $channel [margin::header typ]
    close $channel
    set library [injection::split_library $folder]
    set peak [expr {$charge * 1e-15 / (400e-12 - 20e-12)}]
    set lines [list "* second simulation of the triple-well inverter hit on kn/n" \
        ".include $header" ".include $library" ".include $netlist" \
        ".option noopiter gminsteps=20 method=gear" \
        "vsupply VDD 0 1.2" "vground VSS 0 0" "vinput A 0 0" \
        "xcell A Y VDD VSS flare_hardened_inverter_triple" "cout Y 0 5f"]
    foreach island [split [hardened::islands [flare::circuit::build [hardened::committed_params inverter triple] test]] ,] {
        lassign [split $island :] net kind width length
        if {$kind eq "nwell"} {
            lappend lines "xwell_$net xcell.$net VSS flare_ddnwpsub w=${width}u l=${length}u"
        } else {
            lappend lines "xwell_$net xcell.$net VDD VSS flare_isolbox w=${width}u l=${length}u"
        }
    }
    lappend lines "ihit xcell.kn VSS exp(0 $peak 5n 20p 5n 400p)" \
        ".control" "tran 10p 10n" "meas tran lowest min v(y) from=5n to=10n" ".endc" ".end"
    set deck [file join $folder hit.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    try {
        set output [exec env PDK=ihp-sg13g2 ngspice -b hit.sp 2>@1]
    } finally {
        cd $here
    }
    if {![regexp -line {^lowest\s*=\s*(\S+)} $output -> lowest]} {
        error "no measure in the second simulation: [lindex [split $output \n] end]"
    }
    return [expr {$lowest < 0.6}]
}

test hardened-study-5.1 "the study's typ charge of the triple-well inverter is between no upset and upset" -body {
    list [second_hit [file join $scratch under] [expr {0.97 * 134.6}]] \
        [second_hit [file join $scratch over] [expr {1.03 * 134.6}]]
} -cleanup {
    file delete -force [file join $scratch under] [file join $scratch over]
} -result {0 1}

cleanupTests
