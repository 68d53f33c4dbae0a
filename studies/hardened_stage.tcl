set hardened_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $hardened_root studies sensor_margin.tcl]
foreach part {params circuit schematic} {
    source [file join $hardened_root generator $part.tcl]
}
source [file join $hardened_root benches charge_injection.tcl]

namespace eval hardened {
    variable root $::hardened_root
    variable report reports/hardened_stage.md
    variable appendix reports/hardened_stage_junctions.md
    variable base build/hardened_study
    variable levels_bench benches/hardened_levels.tcl
    variable check_bench benches/island_check.tcl

    # searched charge range in fC, wide enough for the kit's own cells
    variable low 2.0
    variable high 2000.0
    variable load 15e-15

    variable circuits {inverter majority loop}
    variable variants {bulk triple}

    # sizing sweep on the inverter, one change at a time from the committed sizes in nm
    variable sweep {
        committed {}
        rail_3x {rail 3}
        shunt_narrow {shunt_w 560}
        shunt_wide {shunt_w 2240}
        shunt_long {shunt_l 500}
        pass_narrow {pass_w 1120}
        pass_wide {pass_w 4480}
    }

    # kit references by bench family
    variable references {sg13g2_inv_1 sg13g2_inv_2 sg13g2_buf_1 sg13g2_dlhr_1 kit_majority}

    # Each central cell is judged on the study circuit that holds its
    # hardened stage, in the states where its row counts an upset.
    variable cells {
        flare_voter_1 {
            circuit majority states all
            reference kit_majority reference_states all
            row voter_hardening long_net ALARM_N
        }
        flare_alarm_1 {
            circuit loop states all
            reference sg13g2_dlhr_1 reference_states all
            row alarm_hardening long_net {}
        }
        flare_clear_1 {
            circuit majority states idle
            reference sg13g2_buf_1 reference_states idle
            row clear_hardening long_net CLR_N
        }
    }
    # REQ low leaves every input of the clear cell's majority low and
    # CLR_N high; sg13g2_buf_1 is compared with its output high
    variable idle {hardened_majority inputs_000 sg13g2_buf_1 input_high}

    variable binding 1.5
    variable stretch 2.0

    # a reduced-swing output's low 6 ns after the edge, as a share of the supply
    variable swing_share 0.1

    set workers 8
    if {![catch {exec nproc} cores] && [string is integer -strict $cores] && $cores > 0} {
        set workers $cores
    }
}

proc hardened::fail {message} {
    return -code error -errorcode {FLARE HARDENED} $message
}

# study circuits

proc hardened::committed_params {circuit variant} {
    variable root
    flare::params::read [file join $root params hardened flare_hardened_${circuit}_$variant.tcl]
}

# Parameters of a sweep point, or nothing when the point changes a size
# the variant does not have.
proc hardened::point_params {circuit variant point} {
    variable sweep
    set params [committed_params $circuit $variant]
    dict for {key value} [dict get $sweep $point] {
        if {![dict exists $params $key]} {
            return {}
        }
        dict set params $key $value
    }
    if {$point ne "committed"} {
        dict set params cell "[dict get $params cell]_$point"
    }
    return $params
}

# The committed points are netlisted from the committed schematics, the
# others from schematics the generator writes for the study.
proc hardened::netlist {params} {
    variable root
    variable base
    set cell [dict get $params cell]
    set circuit [flare::circuit::build $params study]
    set folder [file join $root $base netlists]
    set schematic [file join $root xschem $cell.sch]
    if {![file exists $schematic]} {
        set schematic [lindex [flare::schematic::write $circuit [file join $root $base schematics]] 0]
    }
    set ports [lmap port [dict get $circuit ports] {lindex $port 0}]
    flare::schematic::netlist $schematic [file join $folder $cell.spice] \
        [llength [dict get $circuit devices]] $ports simulation
    return [dict create cell $cell netlist [file join $base netlists $cell.spice] \
        islands [islands $circuit] params $params]
}

proc hardened::islands {circuit} {
    join [lmap island [dict get $circuit islands] {
        format %s:%s:%s:%s [dict get $island net] [dict get $island kind] \
            [flare::params::microns [dict get $island width]] \
            [flare::params::microns [dict get $island length]]
    }] ,
}

# jobs

proc hardened::environment {corner cell netlist} {
    variable base
    set values [dict get $margin::corners $corner]
    list SIGNOFF_HEADER $base/$corner/header.spice SIGNOFF_NETLIST $netlist \
        SIGNOFF_DIR $base/$corner/$cell SIGNOFF_VDD [dict get $values vdd] \
        SIGNOFF_SEED {} SIGNOFF_PROCESS [dict get $values process]
}

proc hardened::charge_job {corner cell family netlist islands} {
    variable low
    variable high
    set options [list --cell $cell --family $family --every --low $low --high $high]
    if {$islands ne ""} {
        lappend options --islands $islands
    }
    dict create name $corner/$cell kind charge corner $corner cell $cell \
        environment [environment $corner $cell $netlist] options $options patterns {}
}

proc hardened::levels_job {corner cell family netlist} {
    variable base
    variable load
    variable levels_bench
    set values [dict get $margin::corners $corner]
    set options [list --header $base/$corner/header.spice --netlist $netlist --cell $cell \
        --family $family --load $load --dir $base/$corner/$cell/levels --vdd [dict get $values vdd]]
    dict create name $corner/$cell/levels kind levels corner $corner cell $cell bench $levels_bench \
        environment [list SIGNOFF_DIR $base/$corner/$cell/levels] options $options patterns {}
}

# bench printouts

proc hardened::interval {charge bound} {
    switch -- $bound {
        inside {return [list $charge $charge]}
        above {return [list $charge Inf]}
        below {return [list 0 $charge]}
        failed {return [list 0 Inf]}
    }
    fail "unknown bound $bound"
}

# Reads the every-junction printout of the charge bench into its junction
# charges, low-field junctions and figures. A line the study does not know
# fails it, as does a junction the bench could not decide without saying so.
proc hardened::parse_charge {name text} {
    set junctions {}
    set lowfield {}
    set figures {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string match "note: *" $line] || [string match "weakest junction*" $line]} {
            continue
        }
        if {[regexp {^junction (\S+) (\S+) (\S+) (inside|above|below)$} $line -> state junction charge bound]} {
            if {![injection::positive $charge]} {
                fail "$name: junction $state $junction has no charge: $charge"
            }
            lappend junctions [dict create state $state junction $junction \
                interval [interval $charge $bound] status $bound reason {}]
        } elseif {[regexp {^junction (\S+) (\S+) failed ?(.*)$} $line -> state junction reason]} {
            lappend junctions [dict create state $state junction $junction \
                interval [interval 0 failed] status failed reason $reason]
        } elseif {[regexp {^lowfield (\S+) (\S+) (\S+)$} $line -> state junction bias]} {
            lappend lowfield [list $state $junction $bias]
        } elseif {[regexp {^([a-z_]+) = (\S+)$} $line -> figure value]} {
            if {[dict exists $figures $figure]} {
                fail "$name: the bench prints $figure twice"
            }
            dict set figures $figure $value
        } else {
            fail "$name: unparsed bench line: $line"
        }
    }
    if {![dict exists $figures transients] || ![string is entier -strict [dict get $figures transients]]} {
        fail "$name: the bench printed no count of transients"
    }
    if {![llength $junctions]} {
        fail "$name: the bench printed no junction"
    }
    dict create junctions $junctions lowfield $lowfield transients [dict get $figures transients]
}

# plain decimals only, because Tcl also reads nan, inf and hex as numbers
proc hardened::number {text} {
    regexp {^-?([0-9]+(\.[0-9]*)?|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

proc hardened::parse_levels {name text} {
    set figures {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [string match "note: *" $line]} {
            continue
        }
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> figure value]} {
            fail "$name: unparsed levels line: $line"
        }
        dict set figures $figure $value
    }
    foreach figure {low_6ns_v low_dc_v fall_30_ns fall_70_30_ns transients} {
        if {![dict exists $figures $figure] || ![number [dict get $figures $figure]]} {
            fail "$name: the levels bench printed no $figure"
        }
    }
    return $figures
}

# least charges

# The least over the junctions of the given states; a failed junction
# leaves the least open below the others.
proc hardened::least {result states} {
    set intervals {}
    set weakest {}
    set best Inf
    foreach entry [dict get $result junctions] {
        if {$states ne "all" && [dict get $entry state] ni $states} {
            continue
        }
        lappend intervals [dict get $entry interval]
        lassign [dict get $entry interval] low high
        if {[dict get $entry status] ne "failed" && $high < $best} {
            set best $high
            set weakest "[dict get $entry state] [dict get $entry junction]"
        }
    }
    if {![llength $intervals]} {
        fail "no junction in the states $states"
    }
    dict create interval [margin::least $intervals] junction $weakest
}

# the states a cell's row judges, by the bench's names for them
proc hardened::states {family which} {
    variable idle
    if {$which eq "all"} {
        return all
    }
    if {![dict exists $idle $family]} {
        fail "family $family has no idle state"
    }
    return [dict get $idle $family]
}

# jobs of the first phase

proc hardened::first_jobs {} {
    variable circuits
    variable variants
    variable sweep
    variable references
    variable base
    variable root
    set jobs {}
    set points {}
    foreach variant $variants {
        foreach point [dict keys $sweep] {
            set params [point_params inverter $variant $point]
            if {$params ne ""} {
                dict set points inverter/$variant/$point [netlist $params]
            }
        }
        foreach circuit {majority loop} {
            dict set points $circuit/$variant/committed [netlist [point_params $circuit $variant committed]]
        }
    }
    injection::kit_majority_netlist [file join $root $base netlists kit_majority.spice]
    foreach corner [dict keys $margin::corners] {
        dict for {key point} $points {
            lassign [split $key /] circuit variant
            lappend jobs [charge_job $corner [dict get $point cell] hardened_$circuit \
                [dict get $point netlist] [dict get $point islands]]
            if {$circuit ne "loop"} {
                lappend jobs [levels_job $corner [dict get $point cell] $circuit [dict get $point netlist]]
            }
        }
        foreach cell $references {
            lappend jobs [charge_job $corner $cell $cell [reference_netlist $cell] {}]
        }
        lappend jobs [levels_job $corner sg13g2_inv_1 kit_inverter [reference_netlist sg13g2_inv_1]]
    }
    return [list $points $jobs]
}

proc hardened::reference_netlist {cell} {
    variable base
    if {$cell eq "kit_majority"} {
        return $base/netlists/kit_majority.spice
    }
    return $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
}

# the point whose inverter needs the most charge at its weakest corner
proc hardened::best_point {table variant} {
    variable sweep
    set best committed
    set best_charge -1
    foreach point [dict keys $sweep] {
        if {![dict exists $table inverter/$variant/$point/least]} {
            continue
        }
        set charge [lindex [dict get $table inverter/$variant/$point/least] 0]
        if {$charge > $best_charge} {
            set best $point
            set best_charge $charge
        }
    }
    if {$best_charge < 0} {
        fail "no sweep point of the $variant inverter has a charge"
    }
    return $best
}

# results into the table by circuit, variant and point

proc hardened::collect {table jobs results points} {
    foreach job $jobs {
        set name [dict get $job name]
        set text [dict get $results $name]
        if {[dict get $job kind] eq "levels"} {
            dict set table $name [parse_levels $name $text]
        } else {
            dict set table $name [parse_charge $name $text]
        }
    }
    dict for {key point} $points {
        lassign [split $key /] circuit
        set least {}
        foreach corner [dict keys $margin::corners] {
            set entry [least [dict get $table $corner/[dict get $point cell]] all]
            dict set table $key/$corner $entry
            lappend least [lindex [dict get $entry interval] 0]
        }
        dict set table $key/least [list [tcl::mathfunc::min {*}$least]]
    }
    return $table
}

proc hardened::main {} {
    variable root
    variable base
    variable variants
    variable circuits
    set start [clock milliseconds]

    foreach corner [dict keys $margin::corners] {
        file mkdir [file join $root $base $corner]
        set channel [open [file join $root $base $corner header.spice] w]
        puts $channel [margin::header $corner]
        close $channel
    }
    set margin::workers $hardened::workers

    # every junction of every circuit, the sweep and the kit, after the
    # island hand check, which needs the netlists that first_jobs writes
    lassign [first_jobs] points jobs
    set check [island_check]
    set results [margin::run_all $jobs]
    set table [collect {} $jobs $results $points]

    # majority and loop again at each variant's best sweep point
    set second {}
    set chosen {}
    foreach variant $variants {
        set point [best_point $table $variant]
        dict set chosen $variant $point
        if {$point eq "committed"} {
            continue
        }
        foreach circuit {majority loop} {
            set params [point_params $circuit $variant $point]
            if {$params eq ""} {
                continue
            }
            set entry [netlist $params]
            dict set second $circuit/$variant/$point $entry
        }
    }
    set more {}
    foreach corner [dict keys $margin::corners] {
        dict for {key point} $second {
            lassign [split $key /] circuit
            lappend more [charge_job $corner [dict get $point cell] hardened_$circuit \
                [dict get $point netlist] [dict get $point islands]]
            if {$circuit eq "majority"} {
                lappend more [levels_job $corner [dict get $point cell] majority [dict get $point netlist]]
            }
        }
    }
    if {[llength $more]} {
        set table [collect $table $more [margin::run_all $more] $second]
    }
    set points [dict merge $points $second]
    lappend jobs {*}$more

    set total [write_report $jobs $table $points $chosen $check]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "hardened_stage: wrote $hardened::report from [llength $jobs] bench runs, $total transients, in [format %.0f $seconds] s"
}

# choice per central cell

proc hardened::ratio_at {table corner cell_name states reference reference_states} {
    set own [dict get [least [dict get $table $corner/$cell_name] $states] interval]
    set kit [dict get [least [dict get $table $corner/$reference] $reference_states] interval]
    dict create own $own kit $kit ratio [margin::ratio $own $kit]
}

# A cell that drives a long net needs a full-swing low 6 ns after the edge
# at every corner; the variant whose weakest corner gives the greatest
# ratio is chosen among those allowed.
proc hardened::choose {table points chosen} {
    variable cells
    variable variants
    variable swing_share
    set choice {}
    dict for {cell settings} $cells {
        set circuit [dict get $settings circuit]
        set reference [dict get $settings reference]
        set candidates {}
        foreach variant $variants {
            set point [dict get $chosen $variant]
            if {![dict exists $points $circuit/$variant/$point]} {
                set point committed
            }
            set name [dict get $points $circuit/$variant/$point cell]
            set states [states hardened_$circuit [dict get $settings states]]
            set reference_states [states $reference [dict get $settings reference_states]]
            set corners {}
            set worst Inf
            set swing 1
            foreach corner [dict keys $margin::corners] {
                set entry [ratio_at $table $corner $name $states $reference $reference_states]
                dict set corners $corner $entry
                set worst [expr {min($worst, [lindex [dict get $entry ratio] 0])}]
                if {[dict get $settings long_net] ne ""} {
                    set low [dict get $table $corner/$name/levels low_6ns_v]
                    set vdd [dict get $margin::corners $corner vdd]
                    if {$low > $swing_share * $vdd} {
                        set swing 0
                    }
                }
            }
            lappend candidates [dict create variant $variant point $point cell $name \
                corners $corners worst $worst swing $swing]
        }
        set best {}
        foreach candidate $candidates {
            if {[dict get $settings long_net] ne "" && ![dict get $candidate swing]} {
                continue
            }
            if {$best eq "" || [dict get $candidate worst] > [dict get $best worst]} {
                set best $candidate
            }
        }
        dict set choice $cell [dict create candidates $candidates best $best]
    }
    return $choice
}

# island hand check

proc hardened::island_check {} {
    variable root
    variable base
    variable check_bench
    set folder [file join $root $base typ island_check]
    file mkdir $folder
    set circuit [flare::circuit::build [committed_params inverter triple] study]
    set well [lsearch -inline [split [islands $circuit] ,] *:pwell:*]
    # the report shows the command from the root, the run takes whole paths
    # because ngspice reads the decks from its own folder
    set line [list env SIGNOFF_HEADER=$base/typ/header.spice tclsh $check_bench \
        --netlist $base/netlists/flare_hardened_inverter_triple.spice \
        --island $well --dir $base/typ/island_check]
    set run [list env SIGNOFF_HEADER=[file join $root $base typ header.spice] \
        [info nameofexecutable] [file join $root $check_bench] \
        --netlist [file join $root $base netlists flare_hardened_inverter_triple.spice] \
        --island $well --dir $folder]
    if {[catch {exec {*}$run 2>@1} output]} {
        fail "island check failed: [join [lrange [split $output \n] end-1 end] { }]"
    }
    set figures {}
    foreach text [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} [string trim $text] -> figure value]} {
            dict set figures $figure $value
        }
    }
    foreach figure {island_current_ua island_v_simulated island_v_computed island_apart_pct} {
        if {![dict exists $figures $figure] || ![number [dict get $figures $figure]]} {
            fail "island check printed no $figure"
        }
    }
    dict create figures $figures command [join [lrange $line 1 end]] output $output
}

# report

# the command as the report shows it, with the kit named through PDK_ROOT
proc hardened::command {job} {
    string map [list $::env(PDK_ROOT) {$PDK_ROOT}] [margin::command $job]
}

proc hardened::commit {} {
    variable root
    if {[catch {exec git -C $root rev-parse --short HEAD} hash]} {
        fail "the study names its run by commit, and git gives none: $hash"
    }
    set changed [exec git -C $root status --porcelain --untracked-files=no]
    if {$changed ne ""} {
        set files [lmap line [split $changed \n] {string range $line 3 end}]
        return "$hash with uncommitted changes to [join $files {, }]"
    }
    return $hash
}

proc hardened::sizes {params} {
    set text "rail [dict get $params rail]x, isolated [dict get $params isolated]x, PS [flare::params::microns [dict get $params shunt_w]]/[flare::params::microns [dict get $params shunt_l]] um"
    if {[dict exists $params pass_w]} {
        append text ", P4 [flare::params::microns [dict get $params pass_w]] um"
    }
    if {[dict exists $params n_shunt_w]} {
        append text ", NS [flare::params::microns [dict get $params n_shunt_w]]/[flare::params::microns [dict get $params n_shunt_l]] um"
    }
    return $text
}

proc hardened::weakest {entry} {
    if {[dict get $entry junction] eq ""} {
        return none
    }
    lassign [dict get $entry junction] state junction
    return "$state `$junction`"
}

proc hardened::volts {value} {
    format %.3f $value
}

proc hardened::write_report {jobs table points chosen check} {
    variable root
    variable report
    variable appendix
    variable sweep
    variable variants
    variable references
    variable cells
    variable low
    variable high
    variable binding
    variable stretch
    variable swing_share

    set runs {}
    foreach job $jobs {
        dict set runs [dict get $job name] R[expr {[dict size $runs] + 1}]
    }
    set commit [commit]
    set choice [choose $table $points $chosen]
    set total 0
    foreach job $jobs {
        incr total [expr {int([dict get $table [dict get $job name] transients])}]
    }
    set corners [dict keys $margin::corners]

    set lines {}
    lappend lines "Generated by `make hardened-study` from `studies/hardened_stage.tcl`. Edit the study, not this file." ""
    lappend lines "# Hardened stage study" ""
    lappend lines "The study settles the variant and sizes of the hardened stage on schematics, before any hardened layout. The generator's transform builds an inverter, the inverting majority `Y = !(A&B | B&C | A&C)` and a loop of two inverters, each in the bulk variant (P4 in its own well, driven by a plain gate of the same function) and in the triple-well variant (N2 and NS in a p-well over nBuLay). Their netlists are written by xschem from the committed schematics in `xschem/`, and from schematics the study generates for the sweep points. The kit references are the transistor netlists of the kit's cells, and `kit_majority` is two `sg13g2_nand2_1` and one `sg13g2_o21ai_1` flattened from that netlist." ""
    lappend lines "Every figure below was made by `make hardened-study` at commit $commit, in the runs named R1 to R[dict size $runs], $total transients in all, at the corners of the specification. The appendix beside this report, Hardened stage study: runs and every junction, gives the command of each run. The charge-injection bench adds each isolated well's junction from the kit's diode models, `ddnwpsub` for an NWell island and `isolbox` for the p-well, sized from the generator's estimate of the island before layout. It writes them into its run folder with each sidewall capacitance moved into a diode of its own, because ngspice continues a sidewall charge in forward bias with the bottom junction's coefficient and stops at the step (Charge-injection bench, Islands). It hits every junction reverse-biased by more than a tenth of the supply in every state with the laser pulse, and bisects the least upsetting charge between $low fC and $high fC to 2 %. The inverters, majorities, `sg13g2_buf_1` and `kit_majority` are upset when the output crosses half the supply, and the loops and `sg13g2_dlhr_1` when the stored state differs 5 ns after the hit. Each output carries 5 fF. The appendix also lists the junctions each run left out at low field." ""

    # least charges
    lappend lines "## Least critical charge" "" "The committed sizes of each study circuit." ""
    lappend lines "| Circuit | Variant | Corner | Least (fC) | Weakest state and junction | Run |"
    lappend lines "|---|---|---|---|---|---|"
    foreach circuit {inverter majority loop} {
        foreach variant $variants {
            set point [dict get $points $circuit/$variant/committed]
            foreach corner $corners {
                set entry [dict get $table $circuit/$variant/committed/$corner]
                lappend lines "| $circuit | $variant | $corner | [margin::charge [dict get $entry interval]] | [weakest $entry] | [dict get $runs $corner/[dict get $point cell]] |"
            }
        }
    }
    lappend lines ""

    lappend lines "## Kit references" ""
    lappend lines "| Cell | Corner | Least (fC) | Weakest state and junction | Run |"
    lappend lines "|---|---|---|---|---|"
    foreach cell $references {
        foreach corner $corners {
            set entry [least [dict get $table $corner/$cell] all]
            lappend lines "| `$cell` | $corner | [margin::charge [dict get $entry interval]] | [weakest $entry] | [dict get $runs $corner/$cell] |"
        }
    }
    lappend lines ""

    # levels
    lappend lines "## Output low level and fall at 15 fF" ""
    lappend lines "The output falls from a 50 ps input edge. The low level is read 6 ns after the input's half swing and at DC, and the fall is timed from the input's half swing to the output at 30 % of the supply, and from 70 % to 30 %." ""
    lappend lines "| Circuit | Variant | Corner | Low at 6 ns (V) | Low at DC (V) | Fall to 30 % (ns) | Fall 70 % to 30 % (ns) | Run |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach circuit {inverter majority} {
        foreach variant $variants {
            set cell [dict get $points $circuit/$variant/committed cell]
            foreach corner $corners {
                set figures [dict get $table $corner/$cell/levels]
                lappend lines "| $circuit | $variant | $corner | [volts [dict get $figures low_6ns_v]] | [volts [dict get $figures low_dc_v]] | [format %.3g [dict get $figures fall_30_ns]] | [format %.3g [dict get $figures fall_70_30_ns]] | [dict get $runs $corner/$cell/levels] |"
            }
        }
    }
    foreach corner $corners {
        set figures [dict get $table $corner/sg13g2_inv_1/levels]
        lappend lines "| `sg13g2_inv_1` | kit | $corner | [volts [dict get $figures low_6ns_v]] | [volts [dict get $figures low_dc_v]] | [format %.3g [dict get $figures fall_30_ns]] | [format %.3g [dict get $figures fall_70_30_ns]] | [dict get $runs $corner/sg13g2_inv_1/levels] |"
    }
    lappend lines ""

    # sweep
    lappend lines "## Sizing sweep" ""
    lappend lines "The inverter is swept one size at a time from its committed sizes. Each point gives the least charge over every junction and state, and the low level 6 ns after the edge at 15 fF." ""
    set header "| Variant | Point | Sizes |"
    set rule "|---|---|---|"
    foreach corner $corners {
        append header " Least $corner (fC) |"
        append rule "---|"
    }
    foreach corner $corners {
        append header " Low $corner (V) |"
        append rule "---|"
    }
    append header " Runs |"
    append rule "---|"
    lappend lines $header $rule
    foreach variant $variants {
        foreach point [dict keys $sweep] {
            if {![dict exists $points inverter/$variant/$point]} {
                continue
            }
            set entry [dict get $points inverter/$variant/$point]
            set cell [dict get $entry cell]
            set row "| $variant | $point | [sizes [dict get $entry params]] |"
            set labels {}
            foreach corner $corners {
                append row " [margin::charge [dict get $table inverter/$variant/$point/$corner interval]] |"
                lappend labels [dict get $runs $corner/$cell]
            }
            foreach corner $corners {
                append row " [volts [dict get $table $corner/$cell/levels low_6ns_v]] |"
                lappend labels [dict get $runs $corner/$cell/levels]
            }
            append row " [join $labels {, }] |"
            lappend lines $row
        }
    }
    lappend lines "" "The best point of a variant is the one whose weakest corner needs the most charge. It is [join [lmap variant $variants {format "`%s` for the %s variant" [dict get $chosen $variant] $variant}] { and }]." ""

    # hand check
    lappend lines "## Island clamp hand check" ""
    lappend lines "One laser hit on the p-well of the triple-well inverter at typ, with its output high, drives the well above `VDD` until the junction of the `isolbox` clamps it. `benches/island_check.tcl` reads the island voltage and the current in the diode at the clamped peak, and computes the voltage at that current from the equations of the kit's `dpwdnw` diodes (area and perimeter scaling, temperature, high-injection knee, recombination current and series resistance)." ""
    foreach text [split [dict get $check output] \n] {
        if {[regexp {^note: (.*)$} $text -> note]} {
            lappend lines "- $note"
        }
    }
    lappend lines ""
    lappend lines "| Figure | Value |" "|---|---|"
    dict for {figure value} [dict get $check figures] {
        lappend lines "| `$figure` | $value |"
    }
    lappend lines "" "Command: `[dict get $check command]`." ""

    # ratios and choice
    lappend lines "## Ratios against the specification rows" ""
    lappend lines "Each central cell is judged on the study circuit that holds its stage: the voter and the clear cell on the majority, the alarm latch on the loop. The clear cell counts only hits in its idle state (`REQ` low, so every input of the majority low and `CLR_N` high) that pull its output low, against `sg13g2_buf_1` with its output high. The voter and the alarm latch count every state against every state of their reference. The ratio is the cell's least charge over its reference's at the same corner." ""
    lappend lines "| Cell | Variant | Point | Corner | Cell least (fC) | Reference least (fC) | Ratio |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {cell entry} $choice {
        foreach candidate [dict get $entry candidates] {
            dict for {corner values} [dict get $candidate corners] {
                lappend lines "| `$cell` | [dict get $candidate variant] | [dict get $candidate point] | $corner | [margin::charge [dict get $values own]] | [margin::charge [dict get $values kit]] | [margin::factor [dict get $values ratio]] |"
            }
        }
    }
    lappend lines ""

    lappend lines "## Choice" ""
    lappend lines "A cell that drives `ALARM_N` or `CLR_N` must have a full-swing output, which the study takes as a low below [format %g [expr {$swing_share * 100}]] % of the supply 6 ns after the edge at every corner. Among the variants allowed, the one whose weakest corner gives the greatest ratio is chosen. The rows bind at $binding and print $stretch as a stretch." ""
    lappend lines "| Cell | Variant | Sizes | Ratio at the weakest corner | Row | Expected |"
    lappend lines "|---|---|---|---|---|---|"
    set misses {}
    dict for {cell entry} $choice {
        set best [dict get $entry best]
        set row [dict get $cells $cell row]
        if {$best eq ""} {
            lappend lines "| `$cell` | none | | | `$row` | no variant has a full-swing output |"
            lappend misses "`$row` for `$cell`, because no variant gives a full-swing output"
            continue
        }
        set worst [dict get $best worst]
        set params [dict get $points [dict get $cells $cell circuit]/[dict get $best variant]/[dict get $best point] params]
        if {$worst >= $stretch} {
            set expected "meets the row and its stretch"
        } elseif {$worst >= $binding} {
            set expected "meets the row, misses the stretch"
        } else {
            set expected "misses the row"
            lappend misses "`$row` for `$cell` ([format %.2f $worst] against $binding)"
        }
        lappend lines "| `$cell` | [dict get $best variant] | [sizes $params] | [format %.2f $worst] | `$row` | $expected |"
    }
    lappend lines ""
    if {[llength $misses]} {
        lappend lines "The rows expected to miss are [join $misses {, }]." ""
    } else {
        lappend lines "No hardening row is expected to miss." ""
    }

    lappend lines "The study does not judge the rows that need a built cell or the alarm path: `clear_filter`, `clear_single_pulse`, `alarm_backgen`, `path_errors` and `hardened_swing`."
    set reduced {}
    dict for {cell entry} $choice {
        set best [dict get $entry best]
        if {$best ne "" && [dict get $best variant] eq "bulk"} {
            lappend reduced `$cell`
        }
    }
    if {[llength $reduced]} {
        lappend lines "The bulk variant chosen for [join $reduced { and }] gives a reduced-swing output, which `hardened_swing` judges once the cell is built." ""
    } else {
        lappend lines "With the variants chosen here no central cell has a reduced-swing output." ""
    }
    write_text [file join $root $report] $lines

    # every junction
    set lines {}
    lappend lines "Generated by `make hardened-study` from `studies/hardened_stage.tcl`. Edit the study, not this file." ""
    lappend lines "# Hardened stage study: runs and every junction" ""
    lappend lines "The runs of the hardened stage study at commit $commit, and the critical charge of every junction in every state. A charge at an end of the searched range is a bound. A junction at low field was not simulated and is listed with its bias." ""
    lappend lines "## Runs" ""
    lappend lines "Each run is one command from the project's root, with the corner's header (`.lib` of `cornerMOSlv.lib` in the corner's section, `.temp`, `.param vdd`) in `build/hardened_study/CORNER/header.spice`. The printout of each run is kept in `build/hardened_study/CORNER/CELL/bench.log`." ""
    lappend lines "| Run | Transients | Command |" "|---|---|---|"
    foreach job $jobs {
        set name [dict get $job name]
        lappend lines "| [dict get $runs $name] | [expr {int([dict get $table $name transients])}] | `[command $job]` |"
    }
    lappend lines "" "The study ran $total transients in all." ""
    lappend lines "| Corner | Process | Supply (V) | Temperature (C) |" "|---|---|---|---|"
    dict for {corner values} $margin::corners {
        lappend lines "| $corner | [dict get $values process] | [dict get $values vdd] | [dict get $values temp] |"
    }
    lappend lines ""
    foreach job $jobs {
        if {[dict get $job kind] ne "charge"} {
            continue
        }
        set name [dict get $job name]
        set result [dict get $table $name]
        lappend lines "## [dict get $runs $name]: `[dict get $job cell]` at [dict get $job corner]" ""
        lappend lines "| State | Junction | Critical charge (fC) |" "|---|---|---|"
        foreach junction [dict get $result junctions] {
            set shown [margin::charge [dict get $junction interval]]
            if {[dict get $junction status] eq "failed"} {
                set shown "failed: [dict get $junction reason]"
            }
            lappend lines "| [dict get $junction state] | `[dict get $junction junction]` | $shown |"
        }
        if {[llength [dict get $result lowfield]]} {
            lappend lines "" "Not simulated at low field: [join [lmap item [dict get $result lowfield] {format "%s `%s` at %s V" {*}$item}] {, }]."
        }
        lappend lines ""
    }
    write_text [file join $root $appendix] $lines
    return $total
}

proc hardened::write_text {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]\n
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hardened::main} problem]} {
        puts stderr "hardened_stage: $problem"
        exit 1
    }
}
