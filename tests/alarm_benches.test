package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches hits_alarm.tcl]
source [file join $root benches backgen_alarm.tcl]

set scratch_handle [file tempfile scratch flare_alarm_benches]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

proc failure {script} {
    set code [catch {uplevel 1 $script} message options]
    set errorcode {}
    if {[dict exists $options -errorcode]} {
        set errorcode [dict get $options -errorcode]
    }
    return [list $code $errorcode $message]
}

proc within {value target share} {
    expr {abs($value / $target - 1.0) <= $share}
}

proc run_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    injection::spiceinit $folder
    return $folder
}

# Replaces procs for one test body and puts them back after it.
proc stubbed {stubs script} {
    foreach {name arguments body} $stubs {
        rename $name saved_[string map {:: _} $name]
        proc $name $arguments $body
    }
    set code [catch {uplevel 1 $script} result options]
    foreach {name arguments body} $stubs {
        rename $name {}
        rename saved_[string map {:: _} $name] $name
    }
    return -options $options $result
}

testConstraint python [expr {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""}]

# drawn wells
test alarm-1.1 "drawn wells are read with their source" -body {
    injection::read_wells "first_kp nwell 12.3123 20.7700\nnote: first_kn pwell sums 2 wells\nfirst_kn pwell 9.8040 15.9400\n" cell.gds
} -output "note: cell.gds: first_kn pwell sums 2 wells\n" -result [list \
    {net first_kp kind nwell area 12.3123 perimeter 20.7700 source {read from cell.gds by benches/well_junctions.py}} \
    {net first_kn kind pwell area 9.8040 perimeter 15.9400 source {read from cell.gds by benches/well_junctions.py}}]

test alarm-1.2 "a line of three fields fails" -body {
    failure {injection::read_wells "first_kp nwell 12.3" cell.gds}
} -result {1 {FLARE INJECTION} {the drawn wells of cell.gds: cannot read 'first_kp nwell 12.3'}}

test alarm-1.3 "an unknown kind fails" -body {
    failure {injection::read_wells "first_kp deep 12.3 20.7" cell.gds}
} -result {1 {FLARE INJECTION} {the drawn wells of cell.gds: cannot read 'first_kp deep 12.3 20.7'}}

test alarm-1.4 "a figure that is no plain number fails" -body {
    list [lindex [failure {injection::read_wells "first_kp nwell nan 20.7" cell.gds}] 0] \
        [lindex [failure {injection::read_wells "first_kp nwell 12.3 0" cell.gds}] 0]
} -result {1 1}

test alarm-1.5 "a net given twice fails" -body {
    failure {injection::read_wells "a nwell 1 5\na pwell 4 8" cell.gds}
} -result {1 {FLARE INJECTION} {the drawn wells of cell.gds: the net a is given twice}}

test alarm-1.6 "no well at all fails" -body {
    failure {injection::read_wells "\n" cell.gds}
} -result {1 {FLARE INJECTION} {the drawn wells of cell.gds: no well}}

test alarm-1.7 "a p-well perimeter at 3 um fails and one just above passes" -body {
    list [failure {injection::read_wells "kn pwell 2 3.0" cell.gds}] \
        [dict get [lindex [injection::read_wells "kn pwell 2 3.0001" cell.gds] 0] perimeter]
} -result {{1 {FLARE INJECTION} {the drawn wells of cell.gds: the p-well kn has a perimeter of 3.0 um, and dpwdnw needs more than 3.0 um}} 3.0001}

test alarm-1.8 "a drawn island takes its area and perimeter, in um2 and um" -body {
    list [injection::island_line 1 {net kp kind nwell area 12.3123 perimeter 20.77} xdut.kp] \
        [injection::island_line 2 {net kn kind pwell area 5.7608 perimeter 10.62} xdut.kn]
} -result {{xisland1 xdut.kp VSS flare_ddnwpsub ab=12.3123p pb=20.77u} {xisland2 xdut.kn VDD flare_dpwdnw aw=5.7608p pw=10.62u}}

test alarm-1.9 "a body with no island fails" -body {
    set devices {
        {name X1 type p drain y gate a source kp body kp}
        {name X2 type n drain y gate a source kn body kn}
        {name X3 type n drain kn gate a source VSS body VSS}
    }
    list [failure {injection::check_bodies {{net kp kind nwell}} $devices}] \
        [injection::check_bodies {{net kp kind nwell} {net kn kind pwell}} $devices]
} -result {{1 {FLARE INJECTION} {device X2 has the body kn, which no island gives a junction}} {}}

test alarm-1.10 "drawn wells need PYTHON_EXE" -setup {
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    unset -nocomplain ::env(PYTHON_EXE)
} -body {
    failure {injection::drawn_islands cell.gds cell.wells}
} -cleanup {
    if {$saved ne ""} {
        set ::env(PYTHON_EXE) $saved
    }
} -result {1 {FLARE INJECTION} {PYTHON_EXE is not set, so the drawn wells cannot be read}}

test alarm-1.11 "a missing GDS fails with the script's message" -constraints python -body {
    failure {injection::drawn_islands [file join $scratch none.gds] [file join $scratch none.wells]}
} -match glob -result "1 {FLARE INJECTION} {the drawn wells of $scratch/none.gds: *}"

# rectangular pulses, against Q/C
foreach {index width step} {1 600e-12 0.6 2 900e-12 0.9} {
    test alarm-2.$index "a 10 mA pulse of [expr {int($width * 1e12)}] ps steps a lone 10 pF node down by Q/C" -setup {
        set folder [run_folder pulse$index]
    } -body {
        # 10 mA for the width into 10 pF; the 1 Tohm leak only gives the node
        # an operating point.
        set junction {name a/n net a type n body 0}
        set deck [list "cnode a 0 10p" "rleak a 0 1e12" \
            [injection::pulse_line $junction a 0 10e-3 $width 1e-9]]
        set values [injection::simulate $folder pulse $deck 4e-9 \
            {{before "find v(a) at=0.9e-9"} {after "find v(a) at=3e-9"}}]
        set found [expr {[dict get $values before] - [dict get $values after]}]
        expr {[within $found $step 0.02] ? "within 2 %" : "step of $found V"}
    } -cleanup {
        file delete -force [file join $scratch pulse$index]
    } -result {within 2 %}
}

test alarm-2.3 "a pulse on a p junction pushes its node up" -setup {
    set folder [run_folder pulse_up]
} -body {
    set junction {name a/p net a type p body top}
    set deck [list "vtop top 0 1.2" "cnode a 0 10p" "rleak a 0 1e12" \
        [injection::pulse_line $junction a top 10e-3 600e-12 1e-9]]
    set values [injection::simulate $folder up $deck 4e-9 \
        {{before "find v(a) at=0.9e-9"} {after "find v(a) at=3e-9"}}]
    expr {[dict get $values after] - [dict get $values before] > 0.5}
} -cleanup {
    file delete -force [file join $scratch pulse_up]
} -result 1

test alarm-2.4 "a pulse no longer than its edges fails" -body {
    list [failure {injection::pulse_line {type n} a 0 10e-3 10e-12 1e-9}] \
        [injection::pulse_line {type n} a 0 10e-3 11e-12 1e-9]
} -result {{1 {FLARE INJECTION} {a pulse of 1e-11 s is no longer than its edges}} {ipulse a 0 pulse(0 0.01 1e-09 1e-11 1e-11 1e-12 1)}}

# hits_alarm options
set good {--cell flare_alarm_1 --family flare_alarm --reference 200 --layout a.gds --wells a.wells
    --against sg13g2_dlhr_1:sg13g2_dlhr_1:30 --nearest sg13g2_sdfrbp_2:sg13g2_sdfrbp_2:30 --kit-netlists build/extracted}

test alarm-3.1 "good options are read" -body {
    set options [alarm::options $good]
    list [dict get $options reference] [dict get $options against] [dict get $options kit-netlists]
} -result {200 {cell sg13g2_dlhr_1 family sg13g2_dlhr_1 reference 30} build/extracted}

test alarm-3.2 "each option is needed" -body {
    set missing {}
    foreach {key value} $good {
        set options [dict remove [dict create {*}$good] $key]
        lappend missing [lindex [failure {alarm::options $options}] 2]
    }
    set missing
} -result {{no --cell} {no --family} {no --reference} {no --layout} {no --wells} {no --against} {no --nearest} {no --kit-netlists}}

test alarm-3.3 "a kit cell without its reference fails" -body {
    failure {alarm::options [dict replace $good --against sg13g2_dlhr_1:sg13g2_dlhr_1]}
} -result {1 {FLARE INJECTION} {--against 'sg13g2_dlhr_1:sg13g2_dlhr_1' is not CELL:FAMILY:REFERENCE}}

test alarm-3.4 "a reference of 0 fails" -body {
    list [failure {alarm::options [dict replace $good --reference 0]}] \
        [failure {alarm::options [dict replace $good --nearest sg13g2_sdfrbp_2:sg13g2_sdfrbp_2:0]}]
} -result {{1 {FLARE INJECTION} {--reference needs a charge in fC above 0}} {1 {FLARE INJECTION} {--nearest 'sg13g2_sdfrbp_2:sg13g2_sdfrbp_2:0' needs a reference charge in fC above 0}}}

test alarm-3.5 "an unknown option and a missing value fail" -body {
    list [failure {alarm::options [concat $good --colour red]}] [failure {alarm::options [concat $good --cell]}]
} -result {{1 {FLARE INJECTION} {unknown option --colour}} {1 {FLARE INJECTION} {option --cell has no value}}}

test alarm-3.6 "the ratio is the latch's charge over the reference's, in both orders" -body {
    list [alarm::ratio 300e-15 20e-15] [alarm::ratio 20e-15 300e-15] [failure {alarm::ratio 300e-15 0}]
} -result {15.000 0.067 {1 {FLARE INJECTION} {a reference charge of 0 gives no ratio}}}

# hits_alarm search, with the runs stubbed
set stub_prepare {injection::prepare {environment cell family islands folder netlist} {
    dict create cell $cell junctions {} family {threshold {}}
}}
proc least_with {kept {upset_before 0} {targets {one}}} {
    set stubs [concat $::stub_prepare \
        [list injection::targets {setup {every 0}} [list list $targets $upset_before]] \
        [list injection::nominal_weakest {setup hit low high} [list list $kept {}]] \
        [list injection::report_kept {kept shape} {}]]
    stubbed $stubs {
        alarm::least {SIGNOFF_DIR /nowhere} cell family {} cell.spice 100
    }
}

test alarm-4.1 "the least charge inside the decade is the weakest kept" -body {
    set kept [list [dict create charge 150e-15 bound inside target {name stored_0:a/n}] \
        [dict create charge 170e-15 bound inside target {name stored_1:b/p}]]
    set result [least_with $kept]
    list [dict get $result charge] [dict get $result name]
} -output "note: cell cell\n" -result {150e-15 stored_0:a/n}

test alarm-4.2 "a least charge below the decade fails" -body {
    failure {least_with [list [dict create charge 20e-15 bound below target {name stored_0:a/n}]]}
} -output "note: cell cell\n" -result {1 {FLARE INJECTION} {cell: the least charge lies below the searched decade of 20 to 200 fC}}

test alarm-4.3 "no upset at twice the reference fails" -body {
    failure {least_with {}}
} -output "note: cell cell\n" -result {1 {FLARE INJECTION} {cell: no junction upsets the cell at 200 fC, so its least charge lies above the searched decade; raise its reference}}

test alarm-4.4 "a cell already upset before the hit gives 0" -body {
    dict get [least_with {} 1] charge
} -output "note: cell cell\n" -result 0

test alarm-4.5 "a cell with no reverse-biased junction fails" -body {
    failure {least_with {} 0 {}}
} -output "note: cell cell\n" -result {1 {FLARE INJECTION} {cell: no junction is reverse-biased in a threshold state}}

# pairs under one spot
set pair_setup {cell latch family {threshold {stored_0 stored_1}} junctions {
    {name a/well net a type n body VSS} {name b/well net b type n body VSS} {name c/n net c type n body VSS}}}
set pair_hit {
    {name stored_0:a/well state stored_0 junction {name a/well net a type n body VSS} holds 1}
    {name stored_0:b/well state stored_0 junction {name b/well net b type n body VSS} holds 1}
    {name stored_1:a/well state stored_1 junction {name a/well net a type n body VSS} holds 1}}

test alarm-4.6 "a pair is hit in each state where both its junctions are" -body {
    set added [alarm::pair_targets $pair_setup $pair_hit {{a/well b/well}}]
    list [llength $added] [dict get [lindex $added 0] name] \
        [lmap part [dict get [lindex $added 0] junction parts] {dict get $part name}]
} -output "note: pair a/well+b/well not hit in state stored_1: b/well below a tenth of the supply\n" \
    -result {1 stored_0:a/well+b/well {a/well b/well}}

test alarm-4.7 "a pair naming no junction of the cell fails" -body {
    failure {alarm::pair_targets $pair_setup $pair_hit {{a/well z/well}}}
} -result {1 {FLARE INJECTION} {latch: the pair a/well+z/well names z/well, which is no junction of the cell}}

test alarm-4.8 "a garbled pair fails" -body {
    list [failure {alarm::pair_option a/well}] [failure {alarm::pair_option a/well+a/well}] \
        [alarm::pair_option a/well+b/well,c/n+a/well]
} -result {{1 {FLARE INJECTION} {--pairs entry 'a/well' is not two junctions A+B}} {1 {FLARE INJECTION} {--pairs entry 'a/well+a/well' is not two junctions A+B}} {{a/well b/well} {c/n a/well}}}

test alarm-4.9 "a pair gives one source on each junction, each with the full charge" -body {
    set junction [dict create name a/well+b/well parts {
        {name a/well net a type n body VSS} {name b/well net b type p body VDD}}]
    injection::hit_lines {ports {VDD VSS}} $junction 100e-15 laser 5e-9
} -result {{ihit1 xdut.a VSS exp(0 0.000263158 5e-09 2e-11 5e-09 4e-10)} {ihit2 VDD xdut.b exp(0 0.000263158 5e-09 2e-11 5e-09 4e-10)}}

# backgen_alarm options and junctions
set backgen_good {--cell flare_alarm_1 --family flare_alarm --layout a.gds --wells a.wells --slave Q,output_kp
    --loop store --kit sg13g2_dfrbp_1 --kit-slave net5,Q --kit-loop net4 --kit-netlists build/extracted}

test alarm-5.1 "good back-generation options are read" -body {
    set options [backgen::options $backgen_good]
    list [dict get $options slave] [dict get $options kit-slave] [dict get $options loop]
} -result {{Q output_kp} {net5 Q} store}

test alarm-5.2 "each back-generation option is needed, and none is empty" -body {
    set missing {}
    foreach {key value} $backgen_good {
        set options [dict remove [dict create {*}$backgen_good] $key]
        lappend missing [lindex [failure {backgen::options $options}] 2]
    }
    lappend missing [lindex [failure {backgen::options [dict replace $backgen_good --loop ""]}] 2]
} -result {{no --cell} {no --family} {no --layout} {no --wells} {no --slave} {no --loop} {no --kit} {no --kit-slave} {no --kit-loop} {no --kit-netlists} {option --loop has no value}}

test alarm-5.3 "the slave junctions are those on slave nets, wells included" -body {
    set setup {cell latch junctions {
        {name Q/n net Q type n body kn} {name store/n net store type n body VSS}
        {name kp/well net kp type n body VSS} {name kp/p net kp type p body VDD}}}
    lmap junction [backgen::slave_junctions $setup {Q kp}] {dict get $junction name}
} -result {Q/n kp/well kp/p}

test alarm-5.4 "a slave net with no junction fails" -body {
    failure {backgen::slave_junctions {cell latch junctions {{name Q/n net Q type n body kn}}} {Q qx}}
} -result {1 {FLARE INJECTION} {latch: the slave net qx has no junction}}

# back-generation count, with the runs stubbed: the loop net ends at the
# voltage given for each junction, and 0.6 V is half the supply
proc count_with {level ends {before {}}} {
    set setup [dict create cell latch vdd 1.2 junctions {
        {name Q/n net Q type n body VSS} {name Q/p net Q type p body VDD}} \
        family [dict create threshold {held} states [dict create held [dict create level $level]]]]
    set stubs [list \
        injection::prepare {environment cell family islands folder netlist} [list return $setup] \
        injection::bias {setup state} {dict create voltages {Q 0.6 VSS 0 VDD 1.2} holds 1} \
        backgen::run {setup state loop {pulse {}}} [format {
            set level [dict get $setup family states $state level]
            set rest [expr {$level ? 1.2 : 0.0}]
            if {$pulse eq ""} {
                return [dict create before $rest after $rest]
            }
            set name [dict get [lindex $pulse 0] name]
            set before [dict create %s]
            set start [expr {[dict exists $before $name] ? [dict get $before $name] : $rest}]
            return [dict create before $start after [dict get {%s} $name]]
        } $before $ends]]
    stubbed $stubs {
        backgen::count {} latch flare_alarm {} latch.spice {Q} store folder
    }
}

test alarm-6.1 "a loop just past half the supply counts as flipped, one just short does not" -body {
    list [dict get [count_with 0 {Q/n 0.61 Q/p 0.59}] flips] [dict get [count_with 1 {Q/n 0.59 Q/p 0.61}] flips]
} -match glob -output "*" -result {2 2}

test alarm-6.2 "both pulse widths count on each junction" -body {
    dict get [count_with 0 {Q/n 0.0 Q/p 0.0}] hits
} -output "*" -match glob -result 4

test alarm-6.3 "a loop that leaves its level before the pulse fails" -body {
    failure {count_with 0 {Q/n 0.0 Q/p 0.0} {Q/p 1.2}}
} -output "*" -match glob -result {1 {FLARE INJECTION} {latch: the loop net store left its level in state held before the pulse on Q/p}}

test alarm-6.4 "a pulse run that fails in ngspice fails the count" -body {
    set setup [dict create cell latch vdd 1.2 junctions {{name Q/n net Q type n body VSS}} \
        family {threshold {held} states {held {level 0}}}]
    set stubs [list \
        injection::prepare {environment cell family islands folder netlist} [list return $setup] \
        injection::bias {setup state} {dict create voltages {Q 0.6 VSS 0} holds 1} \
        backgen::run {setup state loop {pulse {}}} {
            if {$pulse ne ""} {
                injection::fail "deck run0003.sp: crawled: the transient needed more than 20000 points"
            }
            dict create before 0.0 after 0.0
        }]
    failure {stubbed $stubs {backgen::count {} latch flare_alarm {} latch.spice {Q} store folder}}
} -output "*" -match glob -result {1 {FLARE INJECTION} {deck run0003.sp: crawled*}}

file delete -force $scratch
cleanupTests
