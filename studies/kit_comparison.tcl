namespace eval kit_comparison {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable ours lib/flare_typ_1p20V_25C.lib
    variable kit ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    variable report reports/kit_comparison.md
    variable sensors {flare_sensor_s1 flare_sensor_s2 flare_sensor_s3}

    # the entry the Verilog delays take
    variable slew 0.0966
    variable load 0.0234

    # Energy is read in pJ, which holds only for these voltage and load units.
    variable units {
        time_unit 1ns
        leakage_power_unit 1pW
        voltage_unit 1V
        capacitive_load_unit 1,pf
    }

    # arcs as {name pin related timing_type delay_table energy_table}
    variable sensor_arcs {
        {preset FLAG TEST preset cell_rise rise_power}
        {clear FLAG CLR_N clear cell_fall fall_power}
    }
    variable kit_cells {
        sg13g2_dfrbp_1 {
            {clock Q CLK rising_edge cell_rise rise_power}
            {clear Q RESET_B clear cell_fall fall_power}
        }
        sg13g2_inv_1 {
            {rise Y A combinational cell_rise rise_power}
            {fall Y A combinational cell_fall fall_power}
        }
    }

    # the delay ratios, sensor arc over kit arc
    variable pairs {
        preset {sg13g2_dfrbp_1 clock}
        clear {sg13g2_dfrbp_1 clear}
    }

    # The alarm latch stands beside the latch against which the
    # specification judges its hardness, and beside the kit latch nearest
    # it in area. A kit latch's arcs follow from its latch group.
    variable latch flare_alarm_1
    variable latch_reference sg13g2_dlhr_1
    variable latch_arcs {
        {preset Q SET preset cell_rise rise_power}
        {clear Q CLR_N clear cell_fall fall_power}
    }
}

source [file join $kit_comparison::root generator liberty.tcl]

proc kit_comparison::fail {message} {
    return -code error -errorcode {FLARE KIT} $message
}

proc kit_comparison::number {what value} {
    if {![string is double -strict $value]} {
        fail "$what \"$value\" is no number"
    }
    return $value
}

# Runs a script and puts a prefix in front of the message of any error it raises.
proc kit_comparison::within {prefix script} {
    if {[catch {uplevel 1 $script} message options]} {
        dict set options -errorcode {FLARE KIT}
        return -options $options "$prefix: $message"
    }
    return $message
}

# library checks

proc kit_comparison::check_units {file library} {
    variable units
    dict for {key expected} $units {
        if {![dict exists $library attributes $key]} {
            fail "$file: no $key"
        }
        set value [join [dict get $library attributes $key] ,]
        if {[string tolower $value] ne [string tolower $expected]} {
            fail "$file: $key is $value, the study reads $expected"
        }
    }
}

proc kit_comparison::conditions {file library} {
    set conditions {}
    foreach key {nom_voltage nom_temperature} {
        if {![dict exists $library attributes $key]} {
            fail "$file: no $key"
        }
        lappend conditions [number "$file: $key" [dict get $library attributes $key]]
    }
    return $conditions
}

proc kit_comparison::cell {file library name} {
    set found [lmap group [flare::liberty::children $library cell] {
        if {[dict get $group name] ne $name} continue
        set group
    }]
    if {[llength $found] == 0} {
        fail "$file: no cell $name"
    }
    if {[llength $found] > 1} {
        fail "$file: [llength $found] cells $name"
    }
    return [lindex $found 0]
}

proc kit_comparison::only {groups what} {
    if {[llength $groups] == 0} {
        fail "no $what"
    }
    if {[llength $groups] > 1} {
        fail "[llength $groups] groups $what"
    }
    return [lindex $groups 0]
}

# table lookup

proc kit_comparison::position {index value key quantity unit} {
    set position 0
    foreach entry $index {
        number "$key entry" $entry
        if {$entry == $value} {
            return $position
        }
        incr position
    }
    fail "$key ([join $index {, }]) does not hold $quantity $value $unit"
}

# The value of a table at the grid point, found by value in its indices.
proc kit_comparison::point {library table} {
    variable slew
    variable load
    set template [dict get $table name]
    set templates {}
    foreach type {lu_table_template power_lut_template} {
        foreach group [flare::liberty::children $library $type] {
            if {[dict get $group name] eq $template} {
                lappend templates $group
            }
        }
    }
    set template [only $templates "template ($template)"]
    set first [flare::liberty::attribute $template variable_1]
    set second [flare::liberty::attribute $template variable_2]
    if {$first ni {input_net_transition input_transition_time} || $second ne "total_output_net_capacitance"} {
        fail "the table varies with $first and $second, not input slew and load"
    }
    set read [flare::liberty::table $library $table]
    set indices [dict get $read indices]
    set rows [dict get $read rows]
    if {[llength $indices] != 2} {
        fail "the table does not give both index_1 and index_2"
    }
    lassign $indices slews loads
    if {[llength $rows] != [llength $slews]} {
        fail "[llength $rows] rows for [llength $slews] slews"
    }
    foreach row $rows {
        if {[llength $row] != [llength $loads]} {
            fail "a row of [llength $row] values for [llength $loads] loads"
        }
    }
    set row [position $slews $slew index_1 "input slew" ns]
    set column [position $loads $load index_2 load pF]
    return [lindex $rows $row $column]
}

# cell figures

proc kit_comparison::arc {library group arc} {
    lassign $arc name pin_name related type delay_table energy_table
    set pin [only [lmap candidate [flare::liberty::children $group pin] {
        if {[dict get $candidate name] ne $pin_name} continue
        set candidate
    }] "pin $pin_name"]
    set timings [lmap timing [flare::liberty::timings $pin] {
        if {[lindex $timing 0] ne $related || [lindex $timing 1] ne $type} continue
        lindex $timing 2
    }]
    set timing [only $timings "$type arc from $related to $pin_name"]
    set delay [within "$related to $pin_name $delay_table" {
        point $library [only [flare::liberty::children $timing $delay_table] $delay_table]
    }]
    set powers [lmap power [flare::liberty::children $pin internal_power] {
        if {![dict exists $power attributes related_pin] || [dict get $power attributes related_pin] ne $related
                || [llength [flare::liberty::children $power $energy_table]] == 0} continue
        set power
    }]
    set power [only $powers "internal_power with $energy_table related to $related on $pin_name"]
    set energy [within "$related to $pin_name $energy_table" {
        point $library [only [flare::liberty::children $power $energy_table] $energy_table]
    }]
    return [dict create name $name pin $pin_name related $related type $type \
        edge [string range $delay_table 5 end] \
        delay [expr {1000.0 * $delay}] energy [expr {1000.0 * $energy}]]
}

proc kit_comparison::figures {file library name arcs source} {
    set group [cell $file $library $name]
    within "$file: $name" {
        set area [number area [flare::liberty::attribute $group area]]
        set leakage [number cell_leakage_power [flare::liberty::attribute $group cell_leakage_power]]
        set read {}
        foreach arc $arcs {
            dict set read [lindex $arc 0] [arc $library $group $arc]
        }
    }
    return [dict create area $area leakage $leakage arcs $read source $source]
}

# kit latches

# the rise of Q through the open gate and the clear, from the latch group
proc kit_comparison::latch_arcs {file library name} {
    set group [cell $file $library $name]
    within "$file: $name" {
        set latch [only [flare::liberty::children $group latch] "latch group"]
        set enable [flare::liberty::attribute $latch enable]
        if {![regexp {^(!?)([A-Za-z_][A-Za-z0-9_]*)$} $enable -> inverted gate]} {
            fail "enable \"$enable\" is no single pin"
        }
        set clear [flare::liberty::attribute $latch clear]
        if {![regexp {^!([A-Za-z_][A-Za-z0-9_]*)$} $clear -> reset]} {
            fail "clear \"$clear\" is no single pin active low"
        }
        set outputs [lmap pin [flare::liberty::children $group pin] {
            if {![dict exists $pin attributes function] || [dict get $pin attributes function] ne "IQ"} continue
            dict get $pin name
        }]
        set output [only $outputs "pin with the function IQ"]
    }
    set edge [expr {$inverted eq "!" ? "falling_edge" : "rising_edge"}]
    return [list [list gate $output $gate $edge cell_rise rise_power] \
        [list clear $output $reset clear cell_fall fall_power]]
}

# the cell with a latch group whose area lies nearest the given one
proc kit_comparison::nearest_latch {file library area} {
    set nearest {}
    set others {}
    foreach group [flare::liberty::children $library cell] {
        if {![llength [flare::liberty::children $group latch]]} continue
        set name [dict get $group name]
        set distance [expr {abs([number "$file: $name area" [flare::liberty::attribute $group area]] - $area)}]
        if {$nearest eq "" || $distance < $least} {
            set nearest $name
            set least $distance
            set others {}
        } elseif {$distance == $least} {
            lappend others $name
        }
    }
    if {$nearest eq ""} {
        fail "$file: no cell has a latch group"
    }
    if {[llength $others]} {
        fail "$file: [join [list $nearest {*}$others] { and }] lie equally near $area um2"
    }
    return $nearest
}

# sources

# Names a Liberty as the kit's shipped file or by its place in the project's git.
proc kit_comparison::source_name {file library} {
    variable root
    set path [file normalize $file]
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""
            && [string first [file normalize $::env(PDK_ROOT)]/ $path] == 0} {
        return "the kit's Liberty [dict get $library name], as shipped"
    }
    if {[string first $root/ $path] != 0} {
        fail "$file lies outside the project and the kit, so its source cannot be named"
    }
    set relative [string range $path [string length $root/] end]
    if {[catch {exec -ignorestderr git -C $root status --porcelain -- $relative} status]} {
        fail "git status of $relative failed: [lindex [split $status \n] 0]"
    }
    if {$status eq ""} {
        if {[catch {exec -ignorestderr git -C $root log -1 --format=%h -- $relative} hash]} {
            fail "git log of $relative failed: [lindex [split $hash \n] 0]"
        }
        if {$hash eq ""} {
            fail "$relative is in no commit and has no uncommitted change"
        }
        return "`$relative` at commit $hash"
    }
    set name "`$relative`, uncommitted"
    if {[dict exists $library attributes comment]
            && [regexp {generated by (\S+)} [dict get $library attributes comment] -> writer]} {
        append name ", written by $writer"
    }
    return $name
}

# report

# a figure to so many significant digits, never in exponent form
proc kit_comparison::figure {value digits} {
    set text [format %#.${digits}g $value]
    if {[string first e $text] >= 0} {
        set text [format %.0f $text]
    }
    return [string trimright $text .]
}

proc kit_comparison::ratio {ours kit} {
    if {$kit == 0} {
        fail "a ratio over a kit figure of zero"
    }
    figure [expr {double($ours) / $kit}] 3
}

proc kit_comparison::arc_name {arc} {
    return "`[dict get $arc related]` to `[dict get $arc pin]`"
}

proc kit_comparison::report_text {command cells sensors latch kit_latches sources conditions} {
    variable slew
    variable load
    variable kit_cells
    variable pairs
    set kit_names [dict keys $kit_cells]
    set lines {}
    lappend lines "Generated by `$command` from `studies/kit_comparison.tcl`. Do not edit this file." ""
    lassign $kit_latches reference nearest
    if {$nearest eq ""} {
        set latches "`$reference`, the latch against which the specification judges its hardness and the kit latch nearest it in area"
    } else {
        set latches "`$reference`, the latch against which the specification judges its hardness, and `$nearest`, the kit latch nearest it in area"
    }
    lappend lines "# Library cells beside the kit's references" ""
    lappend lines "Each sensor cell is set beside the two kit cells that the design takes as its references, `sg13g2_dfrbp_1` for the flag storage and `sg13g2_inv_1` for a string stage. The alarm latch `$latch` is set beside $latches. All are compared at the nominal conditions of both files, [lindex $conditions 0] V and [lindex $conditions 1] C. Every figure is read from a Liberty file, named by the source column and the table of sources at the end. The study reads the two files and runs no simulation." ""

    lappend lines "## Area and leakage" ""
    lappend lines "| Cell | Area (um2) | Leakage (pW) | Source |"
    lappend lines "|---|---|---|---|"
    dict for {name cell} $cells {
        lappend lines "| `$name` | [figure [dict get $cell area] 4] | [figure [dict get $cell leakage] 4] | [dict get $cell source] |"
    }
    lappend lines ""
    lappend lines "Leakage is the cell's `cell_leakage_power`."
    if {"flare_sensor_s1" in $sensors} {
        lappend lines "`flare_sensor_s1` carries a bias branch whose static current dominates its leakage."
    }
    lappend lines ""

    lappend lines "## Arcs" ""
    lappend lines "All arcs are read at input slew $slew ns and load $load pF, an entry that every table holds. Delay is the arc's `cell_rise` or `cell_fall`, and energy is the `rise_power` or `fall_power` of the output pin's `internal_power` related to the arc's input." ""
    lappend lines "| Cell | Arc | Timing type | Output | Delay (ps) | Energy (fJ) | Source |"
    lappend lines "|---|---|---|---|---|---|---|"
    dict for {name cell} $cells {
        dict for {key arc} [dict get $cell arcs] {
            lappend lines "| `$name` | [arc_name $arc] | [dict get $arc type] | [dict get $arc edge] | [figure [dict get $arc delay] 4] | [figure [dict get $arc energy] 4] | [dict get $cell source] |"
        }
    }
    lappend lines ""

    lappend lines "## Ratios, sensor over kit" ""
    set sample [dict get $cells [lindex $sensors 0] arcs]
    set header "| Sensor |"
    foreach kit_name $kit_names {
        append header " Area over `$kit_name` |"
    }
    foreach kit_name $kit_names {
        append header " Leakage over `$kit_name` |"
    }
    dict for {key pair} $pairs {
        lassign $pair kit_name kit_key
        set kit_arc [dict get $cells $kit_name arcs $kit_key]
        append header " Delay, [arc_name [dict get $sample $key]] over [arc_name $kit_arc] |"
    }
    lappend lines $header
    lappend lines "|---[string repeat |--- [expr {2 * [llength $kit_names] + [dict size $pairs]}]]|"
    foreach name $sensors {
        set cell [dict get $cells $name]
        set row "| `$name` |"
        foreach key {area leakage} {
            foreach kit_name $kit_names {
                append row " [ratio [dict get $cell $key] [dict get $cells $kit_name $key]] |"
            }
        }
        dict for {key pair} $pairs {
            lassign $pair kit_name kit_key
            append row " [ratio [dict get $cell arcs $key delay] [dict get $cells $kit_name arcs $kit_key delay]] |"
        }
        lappend lines $row
    }
    lappend lines ""
    lappend lines "Each ratio divides a sensor's figure (source O) by the kit cell's figure (source K) from the tables above. The delay ratios set different arcs side by side. The sensor's preset from `TEST` raises `FLAG` without a clock and stands against the flip-flop's clocked rise of `Q`. The sensor's clear from `CLR_N` and the flip-flop's clear from `RESET_B` both drop the output asynchronously." ""

    lappend lines "## Ratios, alarm latch over kit latches" ""
    set ours [dict get $cells $latch]
    set preset [arc_name [dict get $ours arcs preset]]
    set clear [arc_name [dict get $ours arcs clear]]
    lappend lines "| Kit latch | Area | Leakage | Delay, $preset over the gate's rise of the output | Delay, $clear over the clear | Energy, $preset over the gate's rise of the output | Energy, $clear over the clear |"
    lappend lines "|---|---|---|---|---|---|---|"
    foreach name $kit_latches {
        set kit [dict get $cells $name]
        set row "| `$name` |"
        foreach key {area leakage} {
            append row " [ratio [dict get $ours $key] [dict get $kit $key]] |"
        }
        foreach key {delay energy} {
            foreach {arc kit_arc} {preset gate clear clear} {
                append row " [ratio [dict get $ours arcs $arc $key] [dict get $kit arcs $kit_arc $key]] |"
            }
        }
        lappend lines $row
    }
    lappend lines ""
    lappend lines "Each ratio divides the alarm latch's figure (source O) by the kit latch's figure (source K) from the tables above. The latch's preset from `SET` raises `Q` without an enable and stands against the kit latch's rise of `Q` through its gate as it opens on a high `D`. Both clears drop `Q` asynchronously. The nearest kit latch is the cell with a latch group in the kit's Liberty whose area lies nearest the alarm latch's." ""

    lappend lines "## Sources" ""
    lappend lines "| Source | Liberty |"
    lappend lines "|---|---|"
    dict for {key source} $sources {
        lappend lines "| $key | $source |"
    }
    return [join $lines \n]\n
}

# command line

proc kit_comparison::main {arguments} {
    variable root
    variable ours
    variable kit
    variable report
    variable sensors
    variable sensor_arcs
    variable kit_cells
    variable latch
    variable latch_reference
    variable latch_arcs

    set options [dict create --ours [file join $root $ours] --out [file join $root $report] \
        --sensors [join $sensors ,] --latch $latch]
    if {[llength $arguments] % 2 != 0} {
        fail "option [lindex $arguments end] has no value"
    }
    foreach {key value} $arguments {
        if {$key ni {--ours --kit --out --sensors --latch}} {
            fail "unknown option $key (known are --ours, --kit, --out, --sensors and --latch)"
        }
        dict set options $key $value
    }
    if {![dict exists $options --kit]} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "PDK_ROOT is not set, so the kit's Liberty cannot be found"
        }
        dict set options --kit [file join $::env(PDK_ROOT) $kit]
    }
    set names [split [dict get $options --sensors] ,]
    if {[llength $names] == 0 || "" in $names} {
        fail "--sensors names no cell"
    }
    set latch_name [dict get $options --latch]
    if {$latch_name eq ""} {
        fail "--latch names no cell"
    }

    # both libraries
    set ours_file [dict get $options --ours]
    set kit_file [dict get $options --kit]
    set ours_library [flare::liberty::read $ours_file]
    check_units $ours_file $ours_library
    set kit_library [flare::liberty::read $kit_file]
    check_units $kit_file $kit_library
    set conditions [conditions $ours_file $ours_library]
    set kit_conditions [conditions $kit_file $kit_library]
    if {[lindex $conditions 0] != [lindex $kit_conditions 0] || [lindex $conditions 1] != [lindex $kit_conditions 1]} {
        fail "$ours_file is at [join $conditions { V, }] C and $kit_file at [join $kit_conditions { V, }] C"
    }

    # figures at the grid point
    set cells {}
    foreach name $names {
        dict set cells $name [figures $ours_file $ours_library $name $sensor_arcs O]
    }
    dict for {name arcs} $kit_cells {
        dict set cells $name [figures $kit_file $kit_library $name $arcs K]
    }
    dict set cells $latch_name [figures $ours_file $ours_library $latch_name $latch_arcs O]
    set nearest [nearest_latch $kit_file $kit_library [dict get $cells $latch_name area]]
    set kit_latches [list $latch_reference]
    if {$nearest ne $latch_reference} {
        lappend kit_latches $nearest
    }
    foreach name $kit_latches {
        dict set cells $name [figures $kit_file $kit_library $name [latch_arcs $kit_file $kit_library $name] K]
    }
    set sources [list O [source_name $ours_file $ours_library] K [source_name $kit_file $kit_library]]

    # report
    set command [expr {[llength $arguments] ? "tclsh studies/kit_comparison.tcl [join $arguments]" : "make kit-comparison"}]
    set text [report_text $command $cells $names $latch_name $kit_latches $sources $conditions]
    set out [dict get $options --out]
    file mkdir [file dirname $out]
    set channel [open $out w]
    puts -nonewline $channel $text
    close $channel
    puts "kit_comparison: wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {kit_comparison::main $argv} problem]} {
        puts stderr "kit_comparison: [string map {\n { }} $problem]"
        exit 1
    }
}
