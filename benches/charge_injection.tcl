set here [file dirname [file normalize [info script]]]
source [file join $here injection.tcl]
source [file join $here families.tcl]

proc injection::options {arguments} {
    set options [dict create family sensor weakest {} string {} only {} reference {}]
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index} {
        set key [lindex $arguments $index]
        if {$key eq "--every"} {
            dict set options every 1
            continue
        }
        if {$key ni {--cell --family --reference --weakest --string --only --islands --low --high}} {
            fail "unknown option $key"
        }
        if {$index + 1 == $count} {
            fail "option $key has no value"
        }
        set value [lindex $arguments [incr index]]
        switch -- $key {
            --cell {dict set options cell $value}
            --family {dict set options family $value}
            --reference {dict set options reference $value}
            --weakest {dict set options weakest [split $value ,]}
            --string {dict set options string [split $value ,]}
            --only {dict set options only [split $value ,]}
            --islands {dict set options islands [read_islands $value]}
            --low {dict set options low $value}
            --high {dict set options high $value}
        }
    }
    if {![dict exists $options cell]} {
        fail "no --cell"
    }
    if {[dict exists $options every]} {
        foreach name {low high} {
            if {![dict exists $options $name]} {
                fail "--every needs --low and --high in fC"
            }
            if {![positive [dict get $options $name]]} {
                fail "--$name needs a charge in fC above 0"
            }
        }
        if {[dict get $options low] >= [dict get $options high]} {
            fail "--low must be below --high"
        }
        foreach name {reference weakest string} {
            if {[dict get $options $name] ne ""} {
                fail "--every searches from --low to --high and takes no --$name"
            }
        }
        return $options
    }
    foreach name {low high} {
        if {[dict exists $options $name]} {
            fail "--$name needs --every"
        }
    }
    if {![positive [dict get $options reference]]} {
        fail "--reference needs a charge in fC above 0"
    }
    return $options
}

# Reads --KEY VALUE pairs into a dict by KEY without the dashes. Every key
# of needed must be given and the optional ones take their defaults; no
# value may be empty.
proc injection::named_options {arguments needed {optional {}}} {
    set options [dict create]
    set keys [concat $needed [dict keys $optional]]
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index} {
        set key [lindex $arguments $index]
        if {$key ni $keys} {
            fail "unknown option $key"
        }
        if {$index + 1 == $count || [lindex $arguments $index+1] eq ""} {
            fail "option $key has no value"
        }
        dict set options [string range $key 2 end] [lindex $arguments [incr index]]
    }
    foreach key $needed {
        if {![dict exists $options [string range $key 2 end]]} {
            fail "no $key"
        }
    }
    dict for {key value} $optional {
        if {![dict exists $options [string range $key 2 end]]} {
            dict set options [string range $key 2 end] $value
        }
    }
    return $options
}

# deck

proc injection::node {circuit net} {
    if {$net in [dict get $circuit ports]} {
        return $net
    }
    return xdut.$net
}

proc injection::pwl {points vdd} {
    set values {}
    foreach {time share} $points {
        lappend values [format %.6g $time] [format %.6g [expr {$share * $vdd}]]
    }
    return "pwl([join $values])"
}

proc injection::body {setup state {hit {}}} {
    set family [dict get $setup family]
    set circuit [dict get $setup circuit]
    set vdd [dict get $setup vdd]
    set lines [list ".include [dict get $setup header]" ".include [dict get $setup netlist]"]
    if {[llength [dict get $setup islands]] > 0} {
        variable island_options
        lappend lines {*}[dict get $setup library] $island_options
    }
    lappend lines "vsupply VDD 0 $vdd" "vground VSS 0 0"
    dict for {port points} [dict get $family states $state inputs] {
        lappend lines "v[string tolower $port] $port 0 [pwl $points $vdd]"
    }
    lappend lines "xdut [join [dict get $circuit ports]] [dict get $setup cell]"
    lappend lines "cload [dict get $family output] 0 [dict get $family load]"
    if {[dict exists $family states $state initial]} {
        set values {}
        dict for {net share} [dict get $family states $state initial] {
            lappend values [format "v(%s)=%.6g" [node $circuit $net] [expr {$share * $vdd}]]
        }
        lappend lines ".ic [join $values]"
    }
    set index 0
    foreach island [dict get $setup islands] {
        incr index
        lappend lines [island_line $index $island [node $circuit [dict get $island net]]]
    }
    if {$hit ne ""} {
        lassign $hit junction charge shape
        lappend lines {*}[hit_lines $circuit $junction $charge $shape [dict get $family hit]]
    }
    return $lines
}

# A pair of junctions under one spot is hit at once, each with the full charge.
proc injection::hit_lines {circuit junction charge shape start} {
    if {![dict exists $junction parts]} {
        return [list [hit_line $junction [node $circuit [dict get $junction net]] \
            [node $circuit [dict get $junction body]] $charge $shape $start]]
    }
    set lines {}
    set index 0
    foreach part [dict get $junction parts] {
        set line [hit_line $part [node $circuit [dict get $part net]] \
            [node $circuit [dict get $part body]] $charge $shape $start]
        lappend lines [regsub {^ihit} $line "ihit[incr index]"]
    }
    return $lines
}

proc injection::run {setup state measures {hit {}}} {
    variable transients
    set family [dict get $setup family]
    set name [format run%04d [expr {$transients + 1}]]
    set hit_time [dict get $family hit]
    set watch [expr {$hit_time + [dict get $family settle]}]
    set output [dict get $family output]
    lappend measures [list before "find v($output) at=$hit_time"] \
        [list after "find v($output) at=$watch"]
    if {[dict get $family upset] eq "crossed"} {
        set kind [expr {[dict get $family states $state level] ? "min" : "max"}]
        lappend measures [list extreme "$kind v($output) from=$hit_time to=$watch"]
    }
    return [simulate [dict get $setup folder] $name [body $setup $state $hit] \
        [expr {$watch + 50e-12}] $measures]
}

# the output has left the level of its state
proc injection::upset {setup state values} {
    set middle [expr {[dict get $setup vdd] / 2.0}]
    set level [dict get $setup family states $state level]
    switch -- [dict get $setup family upset] {
        held {set value [dict get $values after]}
        crossed {set value [dict get $values extreme]}
        default {fail "unknown upset [dict get $setup family upset]"}
    }
    return [expr {($value > $middle) != $level}]
}

proc injection::upset_at {setup shape target charge} {
    set state [dict get $target state]
    set values [run $setup $state {} [list [dict get $target junction] $charge $shape]]
    return [upset $setup $state $values]
}

proc injection::bias {setup state} {
    set circuit [dict get $setup circuit]
    set nets {}
    foreach junction [dict get $setup junctions] {
        lappend nets [dict get $junction net] [dict get $junction body]
    }
    set nets [lsort -unique $nets]
    set measures {}
    set index 0
    foreach net $nets {
        lappend measures [list node$index "find v([node $circuit $net]) at=[dict get $setup family hit]"]
        incr index
    }
    set values [run $setup $state $measures]
    set voltages {}
    set index 0
    foreach net $nets {
        dict set voltages $net [dict get $values node$index]
        incr index
    }
    set middle [expr {[dict get $setup vdd] / 2.0}]
    set level [dict get $setup family states $state level]
    set holds [expr {([dict get $values before] > $middle) == $level && ![upset $setup $state $values]}]
    return [dict create voltages $voltages holds $holds]
}

proc injection::find {junctions name} {
    foreach junction $junctions {
        if {[dict get $junction name] eq $name} {
            return $junction
        }
    }
    return {}
}

proc injection::fc {charge} {
    return [format %.4g [expr {$charge * 1e15}]]
}

proc injection::note {text} {
    puts "note: $text"
}

# Reads the cell, adds its wells and makes the run folder in SIGNOFF_DIR.
proc injection::prepare {environment cell family_name islands folder netlist} {
    variable families
    if {![dict exists $families $family_name]} {
        fail "unknown cell family $family_name"
    }
    set family [dict get $families $family_name]
    set circuit [read_subckt $netlist $cell]
    if {[lsort [dict get $circuit ports]] ne [lsort [dict get $family ports]]} {
        fail "$cell has ports [dict get $circuit ports], the family $family_name has [dict get $family ports]"
    }

    set library {}
    if {[llength $islands] > 0} {
        check_islands $islands [dict get $circuit devices]
        check_bodies $islands [dict get $circuit devices]
        check_diodes
    }

    file delete -force $folder
    file mkdir $folder
    spiceinit $folder
    if {[llength $islands] > 0} {
        set library [list ".include [split_library $folder]"]
    }

    set junctions [junctions [dict get $circuit devices]]
    foreach island $islands {
        lappend junctions [island_junction $island]
    }

    note "states not used: [dict get $family unused]"
    if {[llength $islands] == 0} {
        note "well junctions: none extracted, and none added for the family $family_name"
    }
    foreach island $islands {
        note [island_text $island]
    }
    if {[llength $library] > 0} {
        note "island diodes: [lindex $library 0]"
    }
    return [dict create cell $cell family $family circuit $circuit \
        vdd [dict get $environment SIGNOFF_VDD] folder $folder junctions $junctions islands $islands \
        library $library header [file normalize [dict get $environment SIGNOFF_HEADER]] \
        netlist [file normalize $netlist]]
}

# The junctions reverse-biased in the threshold states, each a target with its
# state, and whether the cell already left its state before a hit. With every,
# the low-field junctions are printed as lines of their own.
proc injection::targets {setup {every 0}} {
    set family [dict get $setup family]
    set hit {}
    set upset_before 0
    foreach state [dict get $family threshold] {
        set result [bias $setup $state]
        lassign [split_by_bias [dict get $setup junctions] [dict get $result voltages] [dict get $setup vdd]] state_hit lowfield
        note "state $state: [llength $state_hit] junctions hit, [llength $lowfield] below a tenth of the supply not simulated"
        foreach junction $lowfield {
            if {$every} {
                puts "lowfield $state [dict get $junction name] [volts [dict get $junction bias]]"
            } else {
                note "not simulated in state $state: [dict get $junction name] at [volts [dict get $junction bias]] V"
            }
        }
        set holds [dict get $result holds]
        if {!$holds} {
            note "the output leaves its level in state $state without a hit, so the cell is already upset"
            set upset_before 1
        }
        foreach junction $state_hit {
            lappend hit [dict create name [label $family $state $junction] state $state junction $junction holds $holds]
        }
    }
    return [list $hit $upset_before]
}

proc injection::main {arguments} {
    variable decade
    variable transients

    set options [options $arguments]
    set environment [environment]
    set cell [dict get $options cell]
    set islands {}
    if {[dict exists $options islands]} {
        set islands [dict get $options islands]
    }
    set folder [file join [dict get $environment SIGNOFF_DIR] injection]
    set setup [prepare $environment $cell [dict get $options family] $islands $folder \
        [dict get $environment SIGNOFF_NETLIST]]
    set family [dict get $setup family]
    set sample [expr {[dict get $environment SIGNOFF_SEED] ne ""}]

    # threshold states
    set every [dict exists $options every]
    lassign [targets $setup $every] hit upset_before
    set only [dict get $options only]
    if {[llength $only] > 0} {
        set hit [lmap target $hit {expr {[dict get $target name] in $only ? $target : [continue]}}]
        if {[llength $hit] != [llength $only]} {
            fail "--only names junctions that are not reverse-biased: [join $only ,]"
        }
    }
    if {$every} {
        every $setup $hit [expr {[dict get $options low] * 1e-15}] [expr {[dict get $options high] * 1e-15}]
        return
    }
    set reference [expr {[dict get $options reference] * 1e-15}]
    set high [expr {2.0 * $reference}]
    set low [expr {$high / $decade}]

    set figures {}
    set patterns [dict get $options string]
    if {$upset_before} {
        dict set figures qcrit_fc 0
        if {!$sample} {
            dict set figures qcrit_cell_fc 0
            dict set figures qcrit_ion_fc 0
        }
        set kept {}
    } elseif {$sample} {
        set kept [sample_weakest $setup $hit [dict get $options weakest] $low $high]
        report_kept $kept laser
        set string_kept [on_string $kept $patterns]
        if {[llength $string_kept] == 0} {
            fail "--weakest names no junction on the string ([join $patterns ,])"
        }
        dict set figures qcrit_fc [fc [dict get [lindex $string_kept 0] charge]]
    } else {
        lassign [nominal_weakest $setup $hit $low $high] kept candidates
        if {[llength $kept] == 0} {
            note "no junction upsets the cell at [fc $high] fC"
            dict set figures qcrit_fc [fc $high]
            dict set figures qcrit_cell_fc [fc $high]
        } else {
            report_kept $kept laser
            note "weakest junctions: [join [lmap entry $kept {dict get $entry target name}] ,]"
            check_listed $environment $options $kept

            # the string's own least charge, when the three weakest lie off it
            set string_kept [on_string $kept $patterns]
            if {[llength $string_kept] == 0} {
                set others [lmap target $candidates {expr {[string_target $target $patterns] ? $target : [continue]}}]
                set found [dict get [weakest $others [list injection::upset_at $setup laser] $low $high 1] kept]
                if {[llength $found] == 0} {
                    note "no string junction upsets the cell at [fc $high] fC"
                    set string_kept [list [dict create charge $high bound above]]
                } else {
                    report_kept $found {laser, string}
                    set string_kept $found
                }
            }
            dict set figures qcrit_fc [fc [dict get [lindex $string_kept 0] charge]]
            dict set figures qcrit_cell_fc [fc [dict get [lindex $kept 0] charge]]
        }
        set least [ion $setup $kept $low $high]
        if {$least eq ""} {
            note "ion shape not bisected, because no junction was kept"
        } else {
            dict set figures qcrit_ion_fc [fc $least]
        }
    }

    # string and kept state
    if {!$sample && [dict exists $family kept]} {
        if {$upset_before} {
            dict set figures missed 0
        } else {
            dict set figures missed [missed $setup $hit $kept $options $reference]
        }
        lassign [erased $setup [dict get $family kept] $reference] laser ion
        dict set figures erased $laser
        dict set figures erased_ion $ion
    }

    dict set figures transients $transients
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

proc injection::label {family state junction} {
    if {[llength [dict get $family threshold]] > 1} {
        return "$state:[dict get $junction name]"
    }
    return [dict get $junction name]
}

proc injection::volts {value} {
    set text [format %.3f $value]
    if {$text eq "-0.000"} {
        return 0.000
    }
    return $text
}

proc injection::report_kept {kept shape} {
    set index 0
    foreach entry $kept {
        incr index
        set text "[dict get $entry target name] [fc [dict get $entry charge]] fC"
        if {[dict get $entry bound] ne "inside"} {
            append text " ([dict get $entry bound] the searched decade)"
        }
        if {$index == 1} {
            puts "weakest junction ($shape): $text"
        } else {
            note "junction $index ($shape): $text"
        }
    }
}

# Every mode bisects each reverse-biased junction from low to high. A
# junction whose runs fail is reported as failed and the others go on;
# the bench then fails once the figures are printed.
proc injection::every {setup hit low high} {
    variable transients
    if {[llength $hit] == 0} {
        fail "no junction is reverse-biased in a threshold state"
    }
    set results {}
    set failed 0
    foreach target $hit {
        set state [dict get $target state]
        set name [dict get $target junction name]
        if {![dict get $target holds]} {
            puts "junction $state $name failed the output leaves its level without a hit"
            incr failed
            continue
        }
        try {
            set result [bisect [list injection::upset_at $setup laser $target] $low $high]
        } trap {FLARE INJECTION} problem {
            puts "junction $state $name failed $problem"
            incr failed
            continue
        }
        puts "junction $state $name [fc [dict get $result charge]] [dict get $result bound]"
        lappend results [dict merge $result [dict create target $target]]
    }

    if {[llength $results] > 0} {
        set least [least $results]
        if {[dict get $least bound] eq "above"} {
            note "no junction upsets the cell at [fc $high] fC"
        }
        puts "qcrit_fc = [fc [dict get $least charge]]"
    }
    puts "failed = $failed"
    puts "transients = $transients"
    if {$failed > 0} {
        fail "$failed of [llength $hit] junctions failed"
    }
}

proc injection::least {results} {
    if {[llength $results] == 0} {
        fail "no charges to take the least of"
    }
    return [lindex [lsort -command injection::by_charge $results] 0]
}

# nominal: screen every junction at the top of the decade, then bisect
proc injection::nominal_weakest {setup hit low high} {
    set family [dict get $setup family]
    set start [dict get $family hit]
    set stop [expr {$start + [dict get $family settle]}]
    set screened {}
    foreach target $hit {
        set state [dict get $target state]
        set measure [list area "integ v([dict get $family output]) from=$start to=$stop"]
        set values [run $setup $state [list $measure] [list [dict get $target junction] $high laser]]
        if {[upset $setup $state $values]} {
            set area [dict get $values area]
            if {[dict get $family states $state level]} {
                set area [expr {-$area}]
            }
            lappend screened [list $area $target]
        } else {
            note "no upset at [fc $high] fC: [dict get $target name]"
        }
    }

    # the earliest upsets are bisected first, which saves runs but decides nothing
    set candidates [lmap pair [lsort -real -decreasing -index 0 $screened] {lindex $pair 1}]
    set result [weakest $candidates [list injection::upset_at $setup laser] $low $high 3]
    return [list [dict get $result kept] $candidates]
}

# junctions on the string nets; with no patterns every junction counts
proc injection::string_target {target patterns} {
    if {[llength $patterns] == 0} {
        return 1
    }
    foreach pattern $patterns {
        if {[string match $pattern [dict get $target junction net]]} {
            return 1
        }
    }
    return 0
}

proc injection::on_string {kept patterns} {
    lmap entry $kept {expr {[string_target [dict get $entry target] $patterns] ? $entry : [continue]}}
}

# mismatch samples bisect only the junctions that were weakest at nominal
proc injection::sample_weakest {setup hit names low high} {
    if {[llength $names] == 0} {
        fail "a mismatch sample needs --weakest"
    }
    set kept {}
    foreach name $names {
        set target [find $hit $name]
        if {$target eq ""} {
            fail "junction $name of --weakest is not reverse-biased in this sample"
        }
        set result [bisect [list injection::upset_at $setup laser $target] $low $high]
        lappend kept [dict merge $result [dict create target $target]]
    }
    return [lsort -command injection::by_charge $kept]
}

# The typical nominal run must find the junctions the samples bisect,
# or the samples would judge stale junctions.
proc injection::check_listed {environment options kept} {
    if {[dict get $environment SIGNOFF_PROCESS] ne "tt" || [llength [dict get $options weakest]] == 0} {
        return
    }
    set found [lsort [lmap entry $kept {dict get $entry target name}]]
    set listed [lsort [dict get $options weakest]]
    if {$found ne $listed} {
        fail "the weakest junctions at nominal are [join $found ,], but --weakest names [join $listed ,]"
    }
}

proc injection::ion {setup kept low high} {
    set least {}
    foreach entry $kept {
        set target [dict get $entry target]
        set result [bisect [list injection::upset_at $setup ion $target] $low $high]
        set text "[dict get $target name] [fc [dict get $result charge]] fC"
        if {[dict get $result bound] ne "inside"} {
            append text " ([dict get $result bound] the searched decade)"
        }
        note "ion: $text"
        if {$least eq "" || [dict get $result charge] < $least} {
            set least [dict get $result charge]
        }
    }
    return $least
}

# string junctions that a hit at the reference leaves without an upset
proc injection::missed {setup hit kept options reference} {
    set patterns [dict get $options string]
    if {[llength $patterns] == 0} {
        fail "a family with a kept state needs --string to count missed junctions"
    }
    set missed 0
    set matched 0
    foreach target $hit {
        if {![string_target $target $patterns]} {
            continue
        }
        incr matched
        set known {}
        foreach entry $kept {
            if {[dict get $entry target name] eq [dict get $target name]} {
                set known $entry
            }
        }
        if {$known ne "" && [dict get $known bound] ne "above"} {
            set flagged [expr {[dict get $known charge] <= $reference}]
        } else {
            set flagged [upset_at $setup laser $target $reference]
        }
        if {!$flagged} {
            note "missed at [fc $reference] fC: [dict get $target name]"
            incr missed
        }
    }
    if {$matched == 0} {
        fail "no reverse-biased junction lies on the string nets [join $patterns ,]"
    }
    return $missed
}

# junctions whose laser or ion hit at the reference upsets the kept state
proc injection::erased {setup state reference} {
    set result [bias $setup $state]
    lassign [split_by_bias [dict get $setup junctions] [dict get $result voltages] [dict get $setup vdd]] hit lowfield
    note "state $state: [llength $hit] junctions hit, [llength $lowfield] below a tenth of the supply not simulated"
    foreach junction $lowfield {
        note "not simulated in state $state: [dict get $junction name] at [volts [dict get $junction bias]] V"
    }
    if {![dict get $result holds]} {
        note "the output does not hold its level in state $state, so every junction counts as upsetting it"
        return [list [llength $hit] [llength $hit]]
    }
    set counts {}
    foreach shape {laser ion} {
        set erased 0
        foreach junction $hit {
            set target [dict create name [dict get $junction name] state $state junction $junction]
            if {[upset_at $setup $shape $target $reference]} {
                note "upset in state $state by $shape at [fc $reference] fC: [dict get $junction name]"
                incr erased
            }
        }
        lappend counts $erased
    }
    return $counts
}

# kit reference majority

# the kit cells' transistor lines, by cell, with their ports
proc injection::kit_cells {file cells} {
    if {![file readable $file]} {
        fail "$file: cannot read the kit's cell netlist"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    set result {}
    set cell {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] in $cells} {
            set cell [lindex $words 1]
            dict set result $cell [dict create ports [lrange $words 2 end] devices {}]
        } elseif {$cell ne "" && $first eq ".ends"} {
            set cell {}
        } elseif {$cell ne "" && [string match x* $first]} {
            if {[llength $words] < 6} {
                fail "$file: garbled device line in $cell: $line"
            }
            dict with result $cell {
                lappend devices $words
            }
        } elseif {$cell ne "" && $first ne "" && ![string match {\**} $first]} {
            fail "$file: unexpected line in $cell: $line"
        }
    }
    foreach cell $cells {
        if {![dict exists $result $cell] || [llength [dict get $result $cell devices]] == 0} {
            fail "$file: no transistors of $cell"
        }
    }
    return $result
}

# Writes kit_majority (A B C -> Y, not inverting) from two sg13g2_nand2_1
# and one sg13g2_o21ai_1. Devices and inner nets take the instance name
# as a prefix.
proc injection::kit_majority_netlist {path} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set file $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
    set cells [kit_cells $file {sg13g2_nand2_1 sg13g2_o21ai_1}]
    set instances {
        nand_ab sg13g2_nand2_1 {Y nand_ab_Y A A B B VDD VDD VSS VSS}
        or_c sg13g2_o21ai_1 {Y or_c_Y A1 A A2 B B1 C VDD VDD VSS VSS}
        nand_y sg13g2_nand2_1 {Y Y A nand_ab_Y B or_c_Y VDD VDD VSS VSS}
    }
    set lines [list "* kit_majority, written by benches/charge_injection.tcl from the kit's sg13g2_stdcell.spice" \
        "* Y = nand2(nand2(A, B), o21ai(A1=A, A2=B, B1=C))" \
        ".subckt kit_majority A B C Y VDD VSS"]
    foreach {instance cell connections} $instances {
        set ports [dict get $cells $cell ports]
        if {[lsort $ports] ne [lsort [dict keys $connections]]} {
            fail "$file: $cell has the ports $ports"
        }
        foreach words [dict get $cells $cell devices] {
            set nets {}
            foreach net [lrange $words 1 4] {
                lappend nets [expr {[dict exists $connections $net] ? [dict get $connections $net] : "${instance}_$net"}]
            }
            lappend lines [join [list X${instance}_[string range [lindex $words 0] 1 end] {*}$nets {*}[lrange $words 5 end]]]
        }
    }
    lappend lines ".ends kit_majority"
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {injection::main $argv} problem]} {
        puts stderr "charge_injection: $problem"
        exit 1
    }
}
