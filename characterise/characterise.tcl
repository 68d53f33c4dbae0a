#!/usr/bin/env tclsh

set flare_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $flare_root benches injection.tcl]
source [file join $flare_root generator params.tcl]
foreach part {corners pool decks liberty sensor hardened} {
    source [file join $flare_root characterise $part.tcl]
}

namespace eval characterise {
    # a search stops when its bracket is this narrow, and the stated
    # constraint is the least working value times the margin
    variable resolution 1.02
    variable margin 1.05
}

proc characterise::cell_size {lef cell} {
    if {![file readable $lef]} {
        fail "$lef: cannot read the LEF of $cell"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*MACRO\s+(\S+)} $text -> name] || $name ne $cell} {
        fail "$lef: no macro $cell"
    }
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> width height]} {
        fail "$lef: no SIZE in the macro $cell"
    }
    return [expr {$width * $height}]
}

# Bisects every search on a log scale, all of them a round at a time. The
# high end must work and is tried first with the low end; a low end that
# works is the result.
proc characterise::search {searches} {
    variable resolution
    set found {}
    set active {}
    set jobs {}
    foreach search $searches {
        set name [dict get $search name]
        foreach end {low high} {
            lappend jobs [{*}[dict get $search make] $name-$end [dict get $search $end]]
        }
    }
    set results [run_jobs $jobs]
    foreach search $searches {
        set name [dict get $search name]
        if {![{*}[dict get $search works] $name-high [dict get $results $name-high]]} {
            fail "search $name: the cell fails even at [format %.4g [dict get $search high]] s"
        }
        if {[{*}[dict get $search works] $name-low [dict get $results $name-low]]} {
            dict set found $name [dict get $search low]
        } else {
            dict set search step 0
            lappend active $search
        }
    }

    while {[llength $active]} {
        set jobs {}
        set middles {}
        foreach search $active {
            set middle [expr {sqrt([dict get $search low] * [dict get $search high])}]
            set name [dict get $search name]
            lappend jobs [{*}[dict get $search make] $name-[dict get $search step] $middle]
            dict set middles $name $middle
        }
        set results [run_jobs $jobs]
        set next {}
        foreach search $active {
            set name [dict get $search name]
            set step [dict get $search step]
            set middle [dict get $middles $name]
            if {[{*}[dict get $search works] $name-$step [dict get $results $name-$step]]} {
                dict set search high $middle
            } else {
                dict set search low $middle
            }
            dict set search step [incr step]
            if {[dict get $search high] / [dict get $search low] <= $resolution} {
                dict set found $name [dict get $search high]
            } else {
                lappend next $search
            }
        }
        set active $next
    }
    return $found
}

proc characterise::usage {} {
    fail "usage: characterise.tcl ?--limits FILE? ?--extracted FOLDER? ?--lef FOLDER? ?--params FOLDER? ?--out FOLDER? ?--work FOLDER? ?--jobs N? ?--budget N? CELL..."
}

proc characterise::main {arguments} {
    global flare_root
    variable transients
    variable budget
    set options [dict create --limits signoff/flare.limits.toml --extracted build/extracted \
        --lef build/lef --params params --out build/lib --work build/characterise \
        --jobs {} --budget $budget]
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match --* $word]} {
            if {![dict exists $options $word] || ![llength $arguments]} {
                usage
            }
            set arguments [lassign $arguments value]
            dict set options $word $value
        } else {
            lappend cells $word
        }
    }
    if {![llength $cells]} {
        usage
    }
    if {[dict get $options --jobs] eq ""} {
        dict set options --jobs [cores]
    }
    foreach key {--jobs --budget} {
        if {![string is integer -strict [dict get $options $key]] || [dict get $options $key] < 1} {
            fail "$key needs a positive count"
        }
    }
    set budget [dict get $options --budget]
    liberty::check_grids
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set corners [read_corners [dict get $options --limits]]

    # cells and their netlists
    set described {}
    foreach cell $cells {
        set params [flare::params::read [file join [dict get $options --params] $cell.tcl]]
        set family [dict get $params family]
        if {[namespace which characterise::${family}::arc_jobs] eq ""} {
            fail "$cell: the characteriser knows no family $family"
        }
        if {[namespace which characterise::${family}::check_params] ne ""} {
            characterise::${family}::check_params $cell $params
        }
        set netlist [file join [dict get $options --extracted] $cell.spice]
        set ports [dict get [injection::read_subckt $netlist $cell] ports]
        set area [cell_size [file join [dict get $options --lef] $cell.lef] $cell]
        lappend described [dict create name $cell family $family netlist $netlist ports $ports area $area]
    }

    set work [file normalize [dict get $options --work]]
    file delete -force $work
    prepare_workers $work [dict get $options --jobs]

    # tables and leakage
    set jobs {}
    foreach cell $described {
        set family [dict get $cell family]
        foreach corner $corners {
            foreach job [characterise::${family}::arc_jobs [dict get $cell name] $corner \
                    [dict get $cell netlist] [dict get $cell ports]] {
                dict set jobs [dict get $job name] $job
            }
        }
    }
    set results [run_jobs [dict values $jobs]]

    # constraint searches, a phase at a time, each phase seeing the last
    set found {}
    foreach phase {1 2} {
        set searches {}
        foreach cell $described {
            foreach corner $corners {
                lappend searches {*}[characterise::[dict get $cell family]::searches \
                    [dict get $cell name] $corner [dict get $cell netlist] [dict get $cell ports] \
                    $phase $found]
            }
        }
        set found [dict merge $found [search $searches]]
    }

    # every Liberty into a scratch folder, moved into place when all are written
    set out [dict get $options --out]
    file mkdir $out
    set scratch [file join $out .characterise-[pid]]
    file delete -force $scratch
    file mkdir $scratch
    if {[catch {
        foreach corner $corners {
            set tables {}
            foreach cell $described {
                lappend tables [characterise::[dict get $cell family]::assemble $cell $corner \
                    $jobs $results $found]
            }
            set file [file tail [dict get $corner lib]]
            characterise::liberty::write [file join $scratch $file] [file rootname $file] $corner $tables
        }
    } message return_options]} {
        file delete -force $scratch
        return -options $return_options $message
    }
    foreach file [glob -directory $scratch *.lib] {
        file rename -force $file [file join $out [file tail $file]]
    }
    file delete -force $scratch
    puts "characterise: [llength $cells] cells at [llength $corners] corners, $transients transients"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {characterise::main $argv} message]} {
        puts stderr "characterise: $message"
        exit 1
    }
}
