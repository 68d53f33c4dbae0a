package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches hardened_levels.tcl]
source $bench
set cases [file join $root tests cases hardened_levels]
set simulation [file join $root build simulation]
set kit $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

set scratch_handle [file tempfile scratch flare_levels]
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

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc typical {} {
    return [join [list \
        ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 25" ".param vdd=1.2"] \n]
}

set header [write [file join $scratch typical.spice] [typical]]

# run the bench and return its exit, printout and error lines
proc run_bench {name arguments} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set errors [file join $folder bench.err]
    set status [catch {
        exec [info nameofexecutable] $::bench --dir $folder {*}$arguments 2>$errors
    } output]
    set channel [open $errors r]
    set error [string trimright [read $channel] \n]
    close $channel
    if {$status} {
        set output [string map [list "child process exited abnormally" ""] $output]
    }
    list $status [string trimright $output \n] $error
}

proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc triple {name header arguments} {
    run_bench $name [list --header $header \
        --netlist [file join $::simulation flare_hardened_inverter_triple.spice] \
        --cell flare_hardened_inverter_triple --family inverter --vdd 1.2 {*}$arguments]
}

proc bulk {name arguments} {
    run_bench $name [list --header $::header \
        --netlist [file join $::simulation flare_hardened_inverter_bulk.spice] \
        --cell flare_hardened_inverter_bulk --family inverter --vdd 1.2 {*}$arguments]
}

proc within {value target share} {
    expr {abs($value / $target - 1.0) <= $share}
}

# options
set complete {--header h --netlist n --cell c --family inverter --load 15e-15 --dir d --vdd 1.2}

test levels-1.1 "a complete option set keeps the default window" -body {
    dict get [levels::options $complete] window
} -result 500e-9

test levels-1.2 "no cell fails" -body {
    failure {levels::options [lreplace $complete 4 5]}
} -result {1 {FLARE LEVELS} {no --cell}}

test levels-1.3 "an unknown family fails" -body {
    failure {levels::options [lreplace $complete 7 7 nand]}
} -result {1 {FLARE LEVELS} {unknown family nand (inverter, majority or kit_inverter)}}

test levels-1.4 "a load given with a unit fails" -body {
    failure {levels::options [lreplace $complete 9 9 15f]}
} -result {1 {FLARE LEVELS} {--load needs a value in F above 0, got 15f}}

test levels-1.5 "a load of 0 fails" -body {
    failure {levels::options [lreplace $complete 9 9 0]}
} -result {1 {FLARE LEVELS} {--load needs a value in F above 0, got 0}}

test levels-1.6 "an option without a value fails" -body {
    failure {levels::options [lrange $complete 0 end-1]}
} -result {1 {FLARE LEVELS} {option --vdd has no value}}

# header
test levels-2.1 "the corner header is read" -body {
    levels::read_header $header 1.2
} -result {section mos_tt temperature 25 vdd 1.2}

test levels-2.2 "a supply written 1.20 is the same supply" -body {
    dict get [levels::read_header $header 1.20] vdd
} -result 1.2

test levels-2.3 "a header supply just under the bench's fails" -body {
    set file [write [file join $scratch under.spice] [string map {vdd=1.2 vdd=1.1999} [typical]]]
    lindex [failure {levels::read_header $file 1.2}] 2
} -result "$scratch/under.spice: the header sets vdd=1.1999, the bench drives 1.2 V"

test levels-2.4 "a header supply just over the bench's fails" -body {
    set file [write [file join $scratch over.spice] [string map {vdd=1.2 vdd=1.2001} [typical]]]
    lindex [failure {levels::read_header $file 1.2}] 2
} -result "$scratch/over.spice: the header sets vdd=1.2001, the bench drives 1.2 V"

test levels-2.5 "a header without a MOS corner section fails" -body {
    set file [write [file join $scratch nolib.spice] ".temp 25\n.param vdd=1.2"]
    lindex [failure {levels::read_header $file 1.2}] 2
} -result "$scratch/nolib.spice: the header names no MOS corner section"

test levels-2.6 "a temperature that is no number fails" -body {
    set file [write [file join $scratch warm.spice] [string map {{.temp 25} {.temp warm}} [typical]]]
    lindex [failure {levels::read_header $file 1.2}] 2
} -result "$scratch/warm.spice:2: garbled header line: .temp warm"

test levels-2.7 "a header without a supply fails" -body {
    set file [write [file join $scratch nosupply.spice] [join [lrange [split [typical] \n] 0 1] \n]]
    lindex [failure {levels::read_header $file 1.2}] 2
} -result "$scratch/nosupply.spice: the header sets no vdd"

test levels-2.8 "a missing header fails" -body {
    lindex [failure {levels::read_header [file join $scratch absent.spice] 1.2}] 2
} -result "$scratch/absent.spice: cannot read the header"

# figures
test levels-3.1 "an output starting just above 70 % of the supply is measured" -body {
    levels::figures {before 0.841 low_6ns 0.25 low_dc 0.05 fall_30 6.4e-10 fall_70_30 failed} 1.2
} -result {low_6ns_v 0.25 low_dc_v 0.05 fall_30_ns 0.64 fall_70_30_ns failed}

test levels-3.2 "an output starting just below 70 % of the supply fails" -body {
    failure {levels::figures {before 0.839 low_6ns 0.25 low_dc 0.05 fall_30 6.4e-10 fall_70_30 5.9e-10} 1.2}
} -result {1 {FLARE LEVELS} {the output starts at 0.839 V, not above 70 % of the supply}}

# deck
test levels-4.1 "the held kit inverter takes its input from the supply" -body {
    set options [dict create vdd 1.2 cell sg13g2_inv_1 load 15e-15 header h netlist n]
    set family [dict get $levels::families kit_inverter]
    lsearch -inline [levels::body $options $family {ports {Y A VDD VSS}}] xheld*
} -result {xheld held VDD VDD VSS sg13g2_inv_1}

test levels-4.2 "the majority ramps A and B and holds C low" -body {
    set options [dict create vdd 1.2 cell m load 15e-15 header h netlist n]
    set family [dict get $levels::families majority]
    set lines [levels::body $options $family {ports {A B C Y VDD VSS}}]
    list [lsearch -inline $lines vb*] [lsearch -inline $lines vc*] [lsearch -inline $lines xheld*]
} -result {{vb B 0 pwl(0 0 1e-09 0 1.05e-09 1.2)} {vc C 0 0} {xheld VDD VDD VSS held VDD VSS m}}

# failures before a transient
test levels-5.1 "a missing netlist fails in one line" -body {
    set missing [file join $scratch absent.spice]
    lassign [run_bench nonetlist [list --header $header --netlist $missing \
        --cell flare_hardened_inverter_triple --family inverter --load 15e-15 --vdd 1.2]] status output error
    list $status $output $error
} -result [list 1 {} "hardened_levels: $scratch/absent.spice: cannot read the netlist"]

test levels-5.2 "a cell missing from the netlist fails in one line" -body {
    lassign [run_bench nocell [list --header $header --netlist [file join $simulation flare_hardened_inverter_triple.spice] \
        --cell flare_hardened_inverter_absent --family inverter --load 15e-15 --vdd 1.2]] status output error
    list $status $output [string match "hardened_levels: *: no subcircuit flare_hardened_inverter_absent" $error] \
        [llength [split $error \n]]
} -result {1 {} 1 1}

test levels-5.3 "a garbled header fails in one line" -body {
    set file [write [file join $scratch garbled.spice] "[typical]\nmos_tt 25"]
    lassign [triple garbled $file {--load 15e-15}] status output error
    list $status $output $error
} -result [list 1 {} "hardened_levels: $scratch/garbled.spice:4: garbled header line: mos_tt 25"]

test levels-5.4 "an inverter run as a majority fails" -body {
    lassign [run_bench family [list --header $header --netlist [file join $simulation flare_hardened_inverter_triple.spice] \
        --cell flare_hardened_inverter_triple --family majority --load 15e-15 --vdd 1.2]] status output error
    list $status $error
} -result {1 {hardened_levels: flare_hardened_inverter_triple has ports A Y VDD VSS, the family majority has A B C Y VDD VSS}}

# second simulations
test levels-6.1 "the triple-well inverter agrees with a deck written apart within 5 %" -body {
    lassign [triple triple $header {--load 15e-15}] status output error
    set measured [figures $output]

    set folder [file join $scratch apart]
    file mkdir $folder
    injection::spiceinit $folder
    write [file join $folder header.spice] [typical]
    file copy [file join $simulation flare_hardened_inverter_triple.spice] [file join $folder cell.spice]
    file copy [file join $cases triple_typ.sp] $folder
    set here [pwd]
    cd $folder
    set text [exec env PDK=ihp-sg13g2 ngspice -b triple_typ.sp 2>@1]
    cd $here
    set found [list [regexp -line {^fall_30 = (\S+)$} $text -> fall] \
        [regexp -line {^late\s+=\s+(\S+)} $text -> late]]

    list $status [dict get $measured transients] $found \
        [within [dict get $measured fall_30_ns] [expr {$fall * 1e9}] 0.05] \
        [within [dict get $measured low_6ns_v] $late 0.05]
} -result {0 1 {1 1} 1 1}

test levels-6.2 "the kit inverter's output sits below 1 mV at DC" -body {
    lassign [run_bench kit [list --header $header --netlist $kit --cell sg13g2_inv_1 \
        --family kit_inverter --load 15e-15 --vdd 1.2]] status output error
    set low [dict get [figures $output] low_dc_v]
    list $status [expr {$low >= 0 && $low < 1e-3}]
} -result {0 1}

# window
test levels-7.1 "a load the output cannot pull under 30 % in the window prints failed" -body {
    lassign [bulk huge {--load 1e-9}] status output error
    list $status [regexp -line {^fall_30_ns = failed$} $output] \
        [regexp -line {^fall_70_30_ns = failed$} $output] [regexp -line {^transients = 1$} $output] $error
} -result {1 1 1 1 {hardened_levels: flare_hardened_inverter_bulk: no fall_30_ns, fall_70_30_ns within 500 ns of the input's half swing}}

test levels-7.2 "a window ending just before the 30 % crossing fails, one just after it measures it" -body {
    lassign [bulk window {--load 300e-15}] status output error
    set fall [dict get [figures $output] fall_30_ns]
    set result [list $status [expr {$fall > 6.5}]]

    lassign [bulk short [list --load 300e-15 --window [expr {0.99 * $fall * 1e-9}]]] status output error
    lappend result $status [regexp -line {^fall_30_ns = failed$} $output]

    lassign [bulk long [list --load 300e-15 --window [expr {1.01 * $fall * 1e-9}]]] status output error
    lappend result $status [within [dict get [figures $output] fall_30_ns] $fall 0.001]
} -result {0 1 1 1 0 1}

foreach folder [glob -nocomplain -directory $scratch *] {
    file delete -force $folder
}
cleanupTests
file delete -force $scratch
