package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root characterise characterise.tcl]
source [file join $root generator liberty.tcl]

set scratch_handle [file tempfile scratch flare_liberty_check]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

# Second simulations of the two figures that signoff does not simulate
# again for the sensors and the alarm latch: the internal energy and the
# removal. Each runs its own deck on the extracted netlist against the
# committed Liberty.

set typical [dict create name typ process tt vdd 1.2 temp 25]
set library_file [file join $root lib flare_typ_1p20V_25C.lib]
set library [flare::liberty::read $library_file]
characterise::prepare_workers [file join $scratch workers] 2

proc netlist {cell} {
    set file [file join $::root build extracted $cell.spice]
    if {![file readable $file]} {
        error "$file is missing: make extract"
    }
    return $file
}

proc entry {cell pin type related group {row 0} {column 0}} {
    set cell_group [flare::liberty::child $::library cell $cell]
    set pin_group [flare::liberty::child $cell_group pin $pin]
    foreach candidate [flare::liberty::children $pin_group $type] {
        set has_related [dict exists $candidate attributes related_pin]
        if {($related eq "" && !$has_related) || ($has_related && [dict get $candidate attributes related_pin] eq $related)} {
            set rows [dict get [flare::liberty::table $::library [flare::liberty::child $candidate $group *]] rows]
            return [lindex $rows $row $column]
        }
    }
    error "no $type $group on $cell/$pin related to $related"
}

proc source_line {name points} {
    characterise::pwl $name $name $points
}

proc run {name cell circuit stop measures} {
    set ports [dict get [injection::read_subckt [netlist $cell] $cell] ports]
    set lines [list "xdut [string tolower $ports] $cell" "vvdd vdd 0 1.2" "vvss vss 0 0" {*}$circuit]
    set text [characterise::deck $name $::typical [netlist $cell] $lines $stop 100e-12 $measures]
    dict get [characterise::run_jobs [list [characterise::job $name $text $stop $measures]]] $name
}

# One cycle at the first input slew and 23.4 fF: clear, TEST up and down,
# CLR_N down and up. Less the static current and the load's one charge,
# the supply's energy is the sum of the four Liberty entries.
proc cycle_energy {cell} {
    set edge [expr {0.0186e-9 / 0.6}]
    set load 23.4e-15
    set test [list 0 0 15e-9 0 [expr {15e-9 + $edge}] 1.2 30e-9 1.2 [expr {30e-9 + $edge}] 0]
    set clear [list 0 0 1e-9 0 [expr {1e-9 + $edge}] 1.2 45e-9 1.2 [expr {45e-9 + $edge}] 0 \
        60e-9 0 [expr {60e-9 + $edge}] 1.2]
    set circuit [list [source_line test $test] [source_line clr_n $clear] "cload flag 0 $load"]
    set measures {
        {drawn "integ i(vvdd) from=14e-9 to=74e-9"}
        {before "avg i(vvdd) from=13e-9 to=14e-9"}
        {after "avg i(vvdd) from=74e-9 to=74.99e-9"}
        {set_level "find v(flag) at=29e-9"}
        {clear_level "find v(flag) at=74e-9"}
    }
    set values [run $cell-cycle $cell $circuit 75e-9 $measures]
    if {[dict get $values set_level] < 1.1 || [dict get $values clear_level] > 0.1} {
        error "$cell: the cycle did not set and clear the flag"
    }
    set static [expr {-([dict get $values before] + [dict get $values after]) / 2.0}]
    set energy [expr {1.2 * (-[dict get $values drawn] - $static * 60e-9) - $load * 1.44}]
    return [expr {$energy * 1e12}]
}

proc liberty_cycle {cell} {
    expr {[entry $cell FLAG internal_power TEST rise_power 0 1] \
        + [entry $cell FLAG internal_power CLR_N fall_power 0 1] \
        + [entry $cell TEST internal_power "" fall_power 0] \
        + [entry $cell CLR_N internal_power "" rise_power 0]}
}

foreach cell {flare_sensor_s1 flare_sensor_s3} index {1 2} {
    test liberty-check-1.$index "the energy of a $cell cycle is the Liberty's sum" -body {
        set simulated [cycle_energy $cell]
        set tabled [liberty_cycle $cell]
        if {abs($simulated / $tabled - 1.0) > 0.1} {
            error "simulated $simulated pJ, Liberty $tabled pJ"
        }
        list ok
    } -result ok
}

# The flag is set, TEST falls, and a CLR_N pulse of the stated least width
# ends the stated removal after TEST's half swing: the flag must end clear.
# Ended 30 % sooner, the string's residue sets it again. With CLR_N held
# low while TEST falls and released at the removal, the flag stays clear.
proc released {cell delay {clear_width {}}} {
    set edge [expr {0.0186e-9 / 0.6}]
    set middle [expr {10e-9 + $edge / 2.0}]
    set release [expr {$middle + $delay - $edge / 2.0}]
    set test [list 0 0 1e-9 0 [expr {1e-9 + $edge}] 1.2 10e-9 1.2 [expr {10e-9 + $edge}] 0]
    if {$clear_width eq ""} {
        set clear [list 0 0 $release 0 [expr {$release + $edge}] 1.2]
    } else {
        set fall [expr {$release - $clear_width}]
        set clear [list 0 1.2 $fall 1.2 [expr {$fall + $edge}] 0 $release 0 [expr {$release + $edge}] 1.2]
    }
    set stop [expr {$release + 20e-9}]
    set circuit [list [source_line test $test] [source_line clr_n $clear] "cload flag 0 1e-15"]
    set name $cell-release-[format %.4g $delay]-[expr {$clear_width eq "" ? "held" : "pulse"}]
    set values [run $name $cell $circuit $stop \
        [list [list level "find v(flag) at=[expr {$stop - 1e-11}]"]]]
    return [expr {[dict get $values level] > 0.6}]
}

proc stated {cell} {
    list [expr {[entry $cell CLR_N timing TEST rise_constraint 0] * 1e-9}] \
        [expr {[entry $cell CLR_N timing CLR_N fall_constraint 0] * 1e-9}]
}

test liberty-check-2.1 "flare_sensor_s1 clears at its stated removal and width, and not 30 % short" -body {
    lassign [stated flare_sensor_s1] removal width
    list [released flare_sensor_s1 $removal $width] [released flare_sensor_s1 [expr {0.7 * $removal}] $width]
} -result {0 1}

test liberty-check-2.2 "flare_sensor_s1 stays clear with CLR_N held low and released at the removal" -body {
    lassign [stated flare_sensor_s1] removal width
    released flare_sensor_s1 $removal
} -result 0

# signoff's logic check holds each vector for step_ns, which must outlast
# every removal, or a legal vector sequence would set the flag again
proc greatest_removal {files} {
    set greatest 0.0
    foreach file $files {
        set library [flare::liberty::read $file]
        foreach cell [flare::liberty::children $library cell] {
            foreach pin [flare::liberty::children $cell pin] {
                foreach timing [flare::liberty::timings $pin] {
                    if {![string match removal_* [lindex $timing 1]]} {
                        continue
                    }
                    foreach table [flare::liberty::children [lindex $timing 2] rise_constraint] {
                        foreach row [dict get [flare::liberty::table $library $table] rows] {
                            foreach value $row {
                                set greatest [expr {max($greatest, $value)}]
                            }
                        }
                    }
                }
            }
        }
    }
    if {!($greatest > 0)} {
        error "no removal in [join $files {, }]"
    }
    return $greatest
}

proc step_outlasts {step files} {
    expr {$step > [greatest_removal $files]}
}

set check_cases [file join $root tests cases characterise]
set early [file join $check_cases small.lib]
set late [file join $check_cases removal_late.lib]

test liberty-check-3.1 "the greatest removal is found in either order of the files" -body {
    list [greatest_removal [list $early $late]] [greatest_removal [list $late $early]]
} -result {2.0 2.0}

test liberty-check-3.2 "a step equal to the greatest removal does not outlast it" -body {
    list [step_outlasts 2.0 [list $early $late]] [step_outlasts 2.01 [list $early $late]]
} -result {0 1}

test liberty-check-3.3 "a garbled removal fails" -body {
    catch {greatest_removal [list [file join $check_cases removal_garbled.lib]]} message
    set message
} -result {table rise_constraint: "1.6.1" is no number}

test liberty-check-3.4 "a Liberty without a removal fails" -body {
    catch {greatest_removal [list [file join $check_cases no_removal.lib]]} message
    set message
} -match glob -result {no removal in *no_removal.lib}

test liberty-check-3.5 "the sign-off's vector step outlasts every removal" -body {
    set channel [open [file join $root signoff flare.toml] r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^step_ns\s*=\s*([0-9.]+)\s*$} $text -> step]} {
        error "signoff/flare.toml sets no step_ns"
    }
    step_outlasts $step [glob -directory [file join $root lib] *.lib]
} -result 1

# The alarm latch's energies in two halves of one cycle at the first input
# slew and 23.4 fF, cleared from the operating point: SET up and down,
# then CLR_N down and up. Each half, less the static current, and the
# first less the load's one charge, is the sum of its two Liberty entries,
# so a factor of two or an energy on the other arc shows.
proc alarm_halves {} {
    set cell flare_alarm_1
    set edge [expr {0.0186e-9 / 0.6}]
    set load 23.4e-15
    set set [list 0 0 15e-9 0 [expr {15e-9 + $edge}] 1.2 30e-9 1.2 [expr {30e-9 + $edge}] 0]
    set clear [list 0 0 1e-9 0 [expr {1e-9 + $edge}] 1.2 45e-9 1.2 [expr {45e-9 + $edge}] 0 \
        60e-9 0 [expr {60e-9 + $edge}] 1.2]
    set circuit [list [source_line set $set] [source_line clr_n $clear] "cload q 0 $load"]
    set measures {
        {drawn_set "integ i(vvdd) from=14e-9 to=44e-9"}
        {drawn_clear "integ i(vvdd) from=44e-9 to=74e-9"}
        {before "avg i(vvdd) from=13e-9 to=14e-9"}
        {middle "avg i(vvdd) from=43e-9 to=44e-9"}
        {after "avg i(vvdd) from=74e-9 to=74.99e-9"}
        {set_level "find v(q) at=44e-9"}
        {clear_level "find v(q) at=74e-9"}
    }
    set values [run $cell-halves $cell $circuit 75e-9 $measures]
    if {[dict get $values set_level] < 1.1 || [dict get $values clear_level] > 0.1} {
        error "$cell: the cycle did not set and clear the latch"
    }
    set static_set [expr {-([dict get $values before] + [dict get $values middle]) / 2.0}]
    set static_clear [expr {-([dict get $values middle] + [dict get $values after]) / 2.0}]
    set set_energy [expr {1.2 * (-[dict get $values drawn_set] - $static_set * 30e-9) - $load * 1.44}]
    set clear_energy [expr {1.2 * (-[dict get $values drawn_clear] - $static_clear * 30e-9)}]
    list [expr {$set_energy * 1e12}] [expr {$clear_energy * 1e12}]
}

proc alarm_liberty_halves {} {
    set cell flare_alarm_1
    list [expr {[entry $cell Q internal_power SET rise_power 0 1] + [entry $cell SET internal_power "" fall_power 0]}] \
        [expr {[entry $cell Q internal_power CLR_N fall_power 0 1] + [entry $cell CLR_N internal_power "" rise_power 0]}]
}

test liberty-check-4.1 "each half of a flare_alarm_1 cycle draws the sum of its two Liberty entries" -body {
    set problems {}
    foreach half {SET CLR_N} simulated [alarm_halves] tabled [alarm_liberty_halves] {
        if {abs($simulated / $tabled - 1.0) > 0.1} {
            lappend problems "$half half: simulated $simulated pJ, Liberty $tabled pJ"
        }
    }
    if {[llength $problems]} {
        error [join $problems "; "]
    }
    list ok
} -result ok

# SET falls at the first slew while CLR_N is low, and CLR_N rises the given
# time after SET's half swing. CLR_N either falls while SET is high, or
# holds the latch clear before a SET pulse inside it. At the stated removal
# the latch must end clear, and 30 % sooner the loop must keep it set.
proc alarm_released {order delay} {
    set cell flare_alarm_1
    set edge [expr {0.0186e-9 / 0.6}]
    set fall 10e-9
    set release [expr {$fall + $delay}]
    if {$order eq "set_first"} {
        set set [list 0 1.2 $fall 1.2 [expr {$fall + $edge}] 0]
        set clear [list 0 1.2 2e-9 1.2 [expr {2e-9 + $edge}] 0 $release 0 [expr {$release + $edge}] 1.2]
    } else {
        set set [list 0 0 5e-9 0 [expr {5e-9 + $edge}] 1.2 $fall 1.2 [expr {$fall + $edge}] 0]
        set clear [list 0 0 $release 0 [expr {$release + $edge}] 1.2]
    }
    set stop [expr {$release + 20e-9}]
    set circuit [list [source_line set $set] [source_line clr_n $clear] "cload q 0 1e-15"]
    set values [run $cell-$order-[format %.4g $delay] $cell $circuit $stop \
        [list [list level "find v(q) at=[expr {$stop - 1e-11}]"]]]
    set level [dict get $values level]
    if {$level > 0.12 && $level < 1.08} {
        error "$cell: Q ends at $level V"
    }
    return [expr {$level > 0.6}]
}

foreach order {set_first clear_first} index {2 3} {
    test liberty-check-4.$index "flare_alarm_1 ends clear at its stated removal and set 30 % short, $order" -body {
        set removal [expr {[entry flare_alarm_1 CLR_N timing SET rise_constraint 0] * 1e-9}]
        list [alarm_released $order $removal] [alarm_released $order [expr {0.7 * $removal}]]
    } -result {0 1}
}

file delete -force {*}[glob -nocomplain -directory $scratch *]
cleanupTests
file delete -force $scratch
