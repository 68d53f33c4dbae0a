set here [file dirname [file normalize [info script]]]
source [file join $here charge_injection.tcl]

namespace eval alarm {}

proc alarm::fail {message} {
    return -code error -errorcode {FLARE INJECTION} $message
}

# A kit cell is given as CELL:FAMILY:REFERENCE, its reference in fC.
proc alarm::kit_option {key value} {
    set fields [split $value :]
    if {[llength $fields] != 3 || [lindex $fields 0] eq "" || [lindex $fields 1] eq ""} {
        fail "$key '$value' is not CELL:FAMILY:REFERENCE"
    }
    if {![injection::positive [lindex $fields 2]]} {
        fail "$key '$value' needs a reference charge in fC above 0"
    }
    return [dict create cell [lindex $fields 0] family [lindex $fields 1] reference [lindex $fields 2]]
}

# Pairs of junctions under one spot are given as A+B,C+D.
proc alarm::pair_option {value} {
    set pairs {}
    foreach entry [split $value ,] {
        set parts [split $entry +]
        if {[llength $parts] != 2 || "" in $parts || [lindex $parts 0] eq [lindex $parts 1]} {
            fail "--pairs entry '$entry' is not two junctions A+B"
        }
        lappend pairs $parts
    }
    return $pairs
}

# Adds a target for each pair whose two junctions are both hit in a state.
proc alarm::pair_targets {setup hit pairs} {
    set names [lmap junction [dict get $setup junctions] {dict get $junction name}]
    foreach pair $pairs {
        foreach name $pair {
            if {$name ni $names} {
                fail "[dict get $setup cell]: the pair [join $pair +] names $name, which is no junction of the cell"
            }
        }
    }
    set added {}
    foreach state [dict get $setup family threshold] {
        set found {}
        foreach target $hit {
            if {[dict get $target state] eq $state} {
                dict set found [dict get $target junction name] $target
            }
        }
        foreach pair $pairs {
            set missing [lmap name $pair {expr {[dict exists $found $name] ? [continue] : $name}}]
            if {[llength $missing] > 0} {
                injection::note "pair [join $pair +] not hit in state $state: [join $missing {, }] below a tenth of the supply"
                continue
            }
            set parts [lmap name $pair {dict get $found $name junction}]
            set first [dict get $found [lindex $pair 0]]
            set junction [dict create name [join $pair +] parts $parts]
            lappend added [dict create name $state:[join $pair +] state $state junction $junction \
                holds [dict get $first holds]]
        }
    }
    return $added
}

proc alarm::options {arguments} {
    set options [injection::named_options $arguments \
        {--cell --family --reference --layout --wells --against --nearest --kit-netlists} {--pairs {}}]
    foreach key {against nearest} {
        dict set options $key [kit_option --$key [dict get $options $key]]
    }
    if {[dict get $options pairs] ne ""} {
        dict set options pairs [pair_option [dict get $options pairs]]
    }
    if {![injection::positive [dict get $options reference]]} {
        fail "--reference needs a charge in fC above 0"
    }
    return $options
}

# Screens every reverse-biased junction of the cell in each threshold state
# at twice its reference and bisects the three weakest over the decade
# below. A least charge outside that decade leaves the figure undecided.
proc alarm::least {environment cell family islands netlist reference {pairs {}}} {
    set start $injection::transients
    puts "note: cell $cell"
    set folder [file join [dict get $environment SIGNOFF_DIR] hits $cell]
    set setup [injection::prepare $environment $cell $family $islands $folder $netlist]
    lassign [injection::targets $setup] hit upset_before
    lappend hit {*}[pair_targets $setup $hit $pairs]
    set high [expr {2.0 * $reference * 1e-15}]
    set low [expr {$high / $injection::decade}]
    if {$upset_before} {
        return [dict create charge 0 name "already upset" transients [expr {$injection::transients - $start}]]
    }
    if {[llength $hit] == 0} {
        fail "$cell: no junction is reverse-biased in a threshold state"
    }
    lassign [injection::nominal_weakest $setup $hit $low $high] kept
    if {[llength $kept] == 0} {
        fail "$cell: no junction upsets the cell at [injection::fc $high] fC, so its least charge lies above the searched decade; raise its reference"
    }
    injection::report_kept $kept laser
    set weakest [lindex $kept 0]
    if {[dict get $weakest bound] ne "inside"} {
        fail "$cell: the least charge lies [dict get $weakest bound] the searched decade of [injection::fc $low] to [injection::fc $high] fC"
    }
    return [dict create charge [dict get $weakest charge] name [dict get $weakest target name] \
        transients [expr {$injection::transients - $start}]]
}

proc alarm::ratio {numerator denominator} {
    if {$denominator <= 0} {
        fail "a reference charge of 0 gives no ratio"
    }
    return [format %.3f [expr {double($numerator) / $denominator}]]
}

proc alarm::main {arguments} {
    set options [options $arguments]
    set environment [injection::environment]
    set layout [dict get $options layout]
    set islands [injection::drawn_islands $layout [dict get $options wells]]

    # the latch, with its drawn wells
    set latch [least $environment [dict get $options cell] [dict get $options family] $islands \
        [dict get $environment SIGNOFF_NETLIST] [dict get $options reference] [dict get $options pairs]]

    # the kit's latch and the kit cell nearest in area, as extracted
    set kit {}
    foreach key {against nearest} {
        set entry [dict get $options $key]
        set netlist [file join [dict get $options kit-netlists] [dict get $entry cell].spice]
        dict set kit $key [least $environment [dict get $entry cell] [dict get $entry family] {} \
            $netlist [dict get $entry reference]]
    }

    set figures [dict create]
    dict set figures qcrit_fc [injection::fc [dict get $latch charge]]
    dict set figures reference_fc [injection::fc [dict get $kit against charge]]
    dict set figures ratio [ratio [dict get $latch charge] [dict get $kit against charge]]
    dict set figures nearest_fc [injection::fc [dict get $kit nearest charge]]
    dict set figures nearest_ratio [ratio [dict get $latch charge] [dict get $kit nearest charge]]
    dict set figures latch_transients [dict get $latch transients]
    dict set figures transients $injection::transients

    puts "weakest of [dict get $options cell]: [dict get $latch name]"
    puts "weakest of [dict get $options against cell]: [dict get $kit against name]"
    puts "weakest of [dict get $options nearest cell]: [dict get $kit nearest name]"
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {alarm::main $argv} problem]} {
        puts stderr "hits_alarm: $problem"
        exit 1
    }
}
