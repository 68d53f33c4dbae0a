set here [file dirname [file normalize [info script]]]
source [file join $here charge_injection.tcl]

namespace eval backgen {}

proc backgen::fail {message} {
    return -code error -errorcode {FLARE INJECTION} $message
}

proc backgen::options {arguments} {
    set options [injection::named_options $arguments \
        {--cell --family --layout --wells --slave --loop --kit --kit-slave --kit-loop --kit-netlists}]
    foreach key {slave kit-slave} {
        dict set options $key [split [dict get $options $key] ,]
    }
    return $options
}

# The slave side's junctions: every drain and source junction, and every
# well, on a slave net.
proc backgen::slave_junctions {setup nets} {
    set found {}
    set seen {}
    foreach junction [dict get $setup junctions] {
        if {[dict get $junction net] in $nets} {
            lappend found $junction
            lappend seen [dict get $junction net]
        }
    }
    foreach net $nets {
        if {$net ni $seen} {
            fail "[dict get $setup cell]: the slave net $net has no junction"
        }
    }
    return $found
}

# the loop net's level before the pulse and 5 ns after its end
proc backgen::run {setup state loop {pulse {}}} {
    set family [dict get $setup family]
    set circuit [dict get $setup circuit]
    set start [dict get $family hit]
    set width 0
    set lines [injection::body $setup $state]
    if {$pulse ne ""} {
        lassign $pulse junction width
        lappend lines [injection::pulse_line $junction \
            [injection::node $circuit [dict get $junction net]] \
            [injection::node $circuit [dict get $junction body]] \
            $injection::pulse_current $width $start]
    }
    set watch [expr {$start + $width + [dict get $family settle]}]
    set node [injection::node $circuit $loop]
    set measures [list [list before "find v($node) at=$start"] [list after "find v($node) at=$watch"]]
    set name [format run%04d [expr {$injection::transients + 1}]]
    return [injection::simulate [dict get $setup folder] $name $lines [expr {$watch + 50e-12}] $measures]
}

proc backgen::high {setup value} {
    expr {$value > [dict get $setup vdd] / 2.0}
}

# Hits each reverse-biased slave junction in each threshold state with each
# pulse and counts the runs that leave the loop net off its stored level.
proc backgen::count {environment cell family islands netlist slave loop folder} {
    set start $injection::transients
    puts "note: cell $cell"
    set setup [injection::prepare $environment $cell $family $islands $folder $netlist]
    set junctions [slave_junctions $setup $slave]
    set flips 0
    set hits 0
    foreach state [dict get $setup family threshold] {
        set level [dict get $setup family states $state level]
        set voltages [dict get [injection::bias $setup $state] voltages]
        set values [run $setup $state $loop]
        if {[high $setup [dict get $values before]] != $level || [high $setup [dict get $values after]] != $level} {
            fail "$cell: the loop net $loop does not hold the level $level of state $state without a pulse"
        }
        lassign [injection::split_by_bias $junctions $voltages [dict get $setup vdd]] hit lowfield
        injection::note "state $state: [llength $hit] slave junctions hit, [llength $lowfield] below a tenth of the supply not simulated"
        foreach junction $lowfield {
            injection::note "not simulated in state $state: [dict get $junction name] at [injection::volts [dict get $junction bias]] V"
        }
        foreach junction $hit {
            foreach width $injection::pulse_widths {
                incr hits
                set values [run $setup $state $loop [list $junction $width]]
                if {[high $setup [dict get $values before]] != $level} {
                    fail "$cell: the loop net $loop left its level in state $state before the pulse on [dict get $junction name]"
                }
                if {[high $setup [dict get $values after]] != $level} {
                    injection::note "loop flipped in state $state by [format %.0f [expr {$width * 1e12}]] ps on [dict get $junction name]"
                    incr flips
                }
            }
        }
    }
    if {$hits == 0} {
        fail "$cell: no slave junction is reverse-biased in a threshold state"
    }
    return [dict create flips $flips hits $hits transients [expr {$injection::transients - $start}]]
}

proc backgen::main {arguments} {
    set options [options $arguments]
    set environment [injection::environment]
    set islands [injection::drawn_islands [dict get $options layout] [dict get $options wells]]
    set base [file join [dict get $environment SIGNOFF_DIR] backgen]

    # the latch, with its drawn wells
    set cell [dict get $options cell]
    set latch [count $environment $cell [dict get $options family] $islands \
        [dict get $environment SIGNOFF_NETLIST] [dict get $options slave] [dict get $options loop] \
        [file join $base $cell]]

    # the kit flip-flop, whose master's output gate conducts in these states
    set kit [dict get $options kit]
    set netlist [file join [dict get $options kit-netlists] $kit.spice]
    set reference [count $environment $kit $kit {} $netlist [dict get $options kit-slave] \
        [dict get $options kit-loop] [file join $base $kit]]

    puts "flips = [dict get $latch flips]"
    puts "hits = [dict get $latch hits]"
    puts "reference_flips = [dict get $reference flips]"
    puts "reference_hits = [dict get $reference hits]"
    puts "latch_transients = [dict get $latch transients]"
    puts "transients = $injection::transients"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {backgen::main $argv} problem]} {
        puts stderr "backgen_alarm: $problem"
        exit 1
    }
}
