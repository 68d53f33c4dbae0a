package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root studies sensor_margin.tcl]
set cases [file join $root tests cases margin]

# scratch folder for bench runs and decks
set scratch_handle [file tempfile scratch flare_margin]
close $scratch_handle
file delete $scratch
file mkdir $scratch
configure {*}$argv -tmpdir $scratch

set string_nets [dict get $margin::classes flare_sensor_s1 string]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

proc output {args} {
    return [join $args \n]\n
}

proc inverter_output {charge {bound {}}} {
    set weakest "weakest junction (laser): input_low:Y/n $charge fC"
    if {$bound ne ""} {
        append weakest " ($bound the searched decade)"
    }
    output "note: states not used: none" $weakest \
        "qcrit_fc = $charge" "qcrit_ion_fc = 30.1" "transients = 33"
}

proc sensor_output {charge} {
    output "weakest junction (laser): n1/n $charge fC" \
        "qcrit_fc = $charge" "qcrit_ion_fc = 3.0" "missed = 0" "erased = 0" "transients = 54"
}

proc flop_output {charge} {
    output "weakest junction (laser): stored_0:net6/n $charge fC" \
        "qcrit_fc = $charge" "qcrit_ion_fc = 10.1" "transients = 32"
}

# Printouts for every job of the study. The kit gives each corner's
# inverter charge and flip-flop printout.
proc study_results {kit} {
    set results {}
    foreach job [margin::jobs] {
        set name [dict get $job name]
        lassign [split $name /] corner cell
        switch -- $cell {
            sg13g2_inv_1 {dict set results $name [inverter_output [dict get $kit $corner inverter]]}
            sg13g2_dfrbp_1 {dict set results $name [dict get $kit $corner flop]}
            flare_sensor_s1 {dict set results $name [sensor_output 4.038]}
            flare_sensor_s2 {dict set results $name [sensor_output 7.121]}
            flare_sensor_s3 {dict set results $name [sensor_output 7.866]}
        }
    }
    return $results
}

# bench printouts read
test margin-1.1 {a charge inside the decade is a point} -body {
    margin::parse typ/sg13g2_inv_1 [inverter_output 99.16]
} -result {interval {99.16 99.16} junction input_low:Y/n transients 33}

test margin-1.2 {a charge below the decade is an upper bound} -body {
    set entry [margin::parse typ/sg13g2_inv_1 [inverter_output 20 below]]
    list [dict get $entry interval] [margin::charge [dict get $entry interval]]
} -result {{0 20} {at most 20}}

test margin-1.3 {a charge above the decade is a lower bound} -body {
    set entry [margin::parse typ/sg13g2_inv_1 [inverter_output 200 above]]
    list [dict get $entry interval] [margin::charge [dict get $entry interval]]
} -result {{200 Inf} {at least 200}}

test margin-1.4 {no upset at twice the reference is a lower bound} -body {
    set text [output "note: no upset at 8 fC: n1/n" "note: no junction upsets the cell at 8 fC" \
        "qcrit_fc = 8" "qcrit_ion_fc = 8" "missed = 0" "erased = 0" "transients = 20"]
    set entry [margin::parse typ/flare_sensor_s1 $text]
    list [dict get $entry interval] [margin::charge [dict get $entry interval]] [dict get $entry junction]
} -result {{8 Inf} {at least 8} {}}

test margin-1.5 {a sensor printout of the bench is read} -body {
    margin::parse typ/flare_sensor_s3 [case_text sensor_s3_typ.out] $string_nets
} -result {interval {11.27 11.27} junction n2/p transients 54}

test margin-1.6 {an inverter printout of the bench is read} -body {
    margin::parse typ/sg13g2_inv_1 [case_text inverter_typ.out]
} -result {interval {99.16 99.16} junction input_low:Y/n transients 33}

# the string's own junction
test margin-1.7 {a latch junction weaker than the string is passed over} -body {
    margin::parse typ/flare_sensor_s1 [output "weakest junction (laser): q/n 3.0 fC" \
        "note: junction 2 (laser): n1/n 4.038 fC" "qcrit_fc = 4.038" "qcrit_cell_fc = 3.0" \
        "transients = 50"] $string_nets
} -result {interval {4.038 4.038} junction n1/n transients 50}

test margin-1.8 {a string junction found after the three weakest is taken} -body {
    margin::parse typ/flare_sensor_s1 [output "weakest junction (laser): q/n 3.0 fC" \
        "note: junction 2 (laser): qb/n 3.5 fC" "weakest junction (laser, string): n2/p 6.0 fC" \
        "qcrit_fc = 6.0" "qcrit_cell_fc = 3.0" "transients = 50"] $string_nets
} -result {interval {6.0 6.0} junction n2/p transients 50}

test margin-1.9 {no string junction upsetting at twice the reference is a lower bound} -body {
    set entry [margin::parse typ/flare_sensor_s1 [output "weakest junction (laser): q/n 3.0 fC" \
        "note: no string junction upsets the cell at 8 fC" "qcrit_fc = 8" "qcrit_cell_fc = 3.0" \
        "transients = 50"] $string_nets]
    margin::charge [dict get $entry interval]
} -result {at least 8}

test margin-1.10 {a string junction below the decade on a note line is an upper bound} -body {
    set entry [margin::parse typ/flare_sensor_s1 [output \
        "weakest junction (laser): q/n 0.8 fC (below the searched decade)" \
        "note: junction 2 (laser): n1/n 0.8 fC (below the searched decade)" \
        "qcrit_fc = 0.8" "qcrit_cell_fc = 0.8" "transients = 50"] $string_nets]
    list [margin::charge [dict get $entry interval]] [dict get $entry junction]
} -result {{at most 0.8} n1/n}

# missing or garbled printouts
test margin-2.1 {an empty printout fails} -body {
    margin::parse typ/sg13g2_inv_1 ""
} -returnCodes error -result {typ/sg13g2_inv_1: the bench printed no qcrit_fc}

test margin-2.2 {a printout cut before the figures fails} -body {
    margin::parse typ/sg13g2_inv_1 [output "note: states not used: none" \
        "weakest junction (laser): input_low:Y/n 99.16 fC"]
} -returnCodes error -result {typ/sg13g2_inv_1: the bench printed no qcrit_fc}

test margin-2.3 {a printout without the count of transients fails} -body {
    margin::parse typ/sg13g2_inv_1 [output "weakest junction (laser): input_low:Y/n 99.16 fC" "qcrit_fc = 99.16"]
} -returnCodes error -result {typ/sg13g2_inv_1: the bench printed no transients}

test margin-2.4 {a garbled charge fails} -body {
    margin::parse typ/sg13g2_inv_1 [output "weakest junction (laser): input_low:Y/n 99.16 fC" \
        "qcrit_fc = 99.1x6" "transients = 33"]
} -returnCodes error -result {typ/sg13g2_inv_1: qcrit_fc is no charge: 99.1x6}

test margin-2.5 {a garbled count of transients fails} -body {
    margin::parse typ/sg13g2_inv_1 [output "weakest junction (laser): input_low:Y/n 99.16 fC" \
        "qcrit_fc = 99.16" "transients = 3.5"]
} -returnCodes error -result {typ/sg13g2_inv_1: transients is no count of runs: 3.5}

test margin-2.6 {an unparsed line fails} -body {
    margin::parse typ/sg13g2_inv_1 "Error: no such vector y\n[inverter_output 99.16]"
} -returnCodes error -result {typ/sg13g2_inv_1: unparsed bench line: Error: no such vector y}

test margin-2.7 {a figure without a weakest junction fails} -body {
    margin::parse typ/sg13g2_inv_1 [output "qcrit_fc = 99.16" "transients = 33"]
} -returnCodes error -result {typ/sg13g2_inv_1: the bench names neither a weakest junction nor that none upsets}

test margin-2.8 {a weakest junction that disagrees with the figure fails} -body {
    margin::parse typ/sg13g2_inv_1 [output "weakest junction (laser): input_low:Y/n 99.16 fC" \
        "qcrit_fc = 98.16" "transients = 33"]
} -returnCodes error -result {typ/sg13g2_inv_1: the bench gives qcrit_fc = 98.16 but a least charge of 99.16 fC}

test margin-2.9 {a figure printed twice fails} -body {
    margin::parse typ/sg13g2_inv_1 "[inverter_output 99.16]qcrit_fc = 20\n"
} -returnCodes error -result {typ/sg13g2_inv_1: the bench prints qcrit_fc twice}

test margin-2.10 {a cell upset before the hit fails} -body {
    margin::parse typ/flare_sensor_s1 [output \
        "note: the output leaves its level in state clear without a hit, so the cell is already upset" \
        "qcrit_fc = 0" "qcrit_ion_fc = 0" "missed = 0" "erased = 5" "transients = 3"]
} -returnCodes error -result {typ/flare_sensor_s1: the cell is upset before the hit, so its critical charge is no threshold}

test margin-2.11 {a bench that exits with an error fails the study} -setup {
    set saved $margin::bench
    set margin::bench [file join $cases failing_bench.tcl]
} -body {
    margin::run_all [list [margin::job typ sg13g2_inv_1 {family sg13g2_inv_1 reference 100} $scratch]]
} -cleanup {
    set margin::bench $saved
    file delete -force [file join $scratch typ]
} -returnCodes error -result {typ/sg13g2_inv_1: the bench failed: charge_injection: deck run0003.sp: ngspice failed}

test margin-2.12 {a figure taken off the string fails} -body {
    margin::parse typ/flare_sensor_s1 [output "weakest junction (laser): q/n 3.0 fC" \
        "note: junction 2 (laser): n1/n 4.038 fC" "qcrit_fc = 3.0" "transients = 50"] $string_nets
} -returnCodes error -result {typ/flare_sensor_s1: the bench gives qcrit_fc = 3.0 but a least charge of 4.038 fC}

test margin-2.13 {a garbled junction name fails} -body {
    margin::parse typ/flare_sensor_s1 [output "weakest junction (laser): n1 4.038 fC" \
        "qcrit_fc = 4.038" "transients = 50"] $string_nets
} -returnCodes error -result {typ/flare_sensor_s1: garbled junction name n1}

# least kit charge
test margin-3.1 {the flip-flop is the least when it is lower} -body {
    margin::least {{99.16 99.16} {26.23 26.23}}
} -result {26.23 26.23}

test margin-3.2 {the inverter is the least when it is lower} -body {
    margin::least {{17.5 17.5} {26.23 26.23}}
} -result {17.5 17.5}

test margin-3.3 {a lower bound over the other charge leaves that charge} -body {
    margin::charge [margin::least {{30 30} {40 Inf}}]
} -result 30

test margin-3.4 {a lower bound under the other charge gives no number} -body {
    margin::charge [margin::least {{30 30} {20 Inf}}]
} -result {20 to 30}

test margin-3.5 {an upper bound stays a bound} -body {
    margin::charge [margin::least {{0 20} {30 30}}]
} -result {at most 20}

test margin-3.6 {no charges fail} -body {
    margin::least {}
} -returnCodes error -result {no charges to take the least of}

# margin
test margin-4.1 {the margin is the kit least over the threshold} -body {
    margin::factor [margin::ratio {26.23 26.23} {4.038 4.038}]
} -result 6.50

test margin-4.2 {a margin under 1 is printed as it is} -body {
    margin::factor [margin::ratio {3.9 3.9} {4.0 4.0}]
} -result 0.975

test margin-4.3 {a kit lower bound gives a lower bound} -body {
    margin::factor [margin::ratio {200 Inf} {4.0 4.0}]
} -result {at least 50.0}

test margin-4.4 {a threshold upper bound gives a lower bound} -body {
    margin::factor [margin::ratio {26.23 26.23} {0 0.8}]
} -result {at least 32.8}

test margin-4.5 {a kit upper bound gives an upper bound} -body {
    margin::factor [margin::ratio {0 20} {4.0 4.0}]
} -result {at most 5.00}

test margin-4.6 {a threshold of 0 fC fails} -body {
    margin::ratio {26.23 26.23} {0 0}
} -returnCodes error -result {a threshold of 0 fC gives no margin}

# whole table
test margin-5.1 {each corner takes its own least kit charge} -body {
    set kit [dict create \
        typ [list inverter 99.16 flop [flop_output 26.23]] \
        slow [list inverter 15.5 flop [flop_output 17.66]] \
        cold [list inverter 64.39 flop [flop_output 17.98]]]
    set table [margin::tabulate [margin::jobs] [study_results $kit]]
    lmap corner {typ slow cold} {
        list [margin::charge [dict get $table $corner/kit]] \
            [margin::factor [dict get $table $corner/flare_sensor_s1/margin]]
    }
} -result {{26.23 6.50} {15.5 3.84} {17.98 4.45}}

test margin-5.2 {a bound reaches the report as a bound} -body {
    set unknown [output "note: no junction upsets the cell at 60 fC" \
        "qcrit_fc = 60" "qcrit_ion_fc = 60" "transients = 4"]
    set kit [dict create \
        typ [list inverter 99.16 flop [flop_output 26.23]] \
        slow [list inverter 99.16 flop [flop_output 26.23]] \
        cold [list inverter 99.16 flop $unknown]]
    set jobs [margin::jobs]
    set table [margin::tabulate $jobs [study_results $kit]]
    set path [file join $scratch report.md]
    margin::write_report $path $jobs $table
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    list [lsearch -inline -glob $lines "| cold | 99.16 |*"] \
        [lsearch -inline -glob $lines "| cold | `flare_sensor_s1` |*"] \
        [string match "Generated by `make sensor-margin`*" [lindex $lines 0]]
} -cleanup {
    file delete -force [file join $scratch report.md]
} -result {{| cold | 99.16 | `input_low:Y/n` | R11 | at least 60 | none | R12 | 60 to 99.16 |} {| cold | `flare_sensor_s1` | 4.038 | `n1/n` | R13 | 14.9 to 24.6 |} 1}

# The inverter's critical charge at typ from the bench, and a plain deck
# that hits the same junction 3 % under and over it. The deck is run by
# this file alone, apart from the bench's code.
proc inverter_hit {folder charge} {
    file mkdir $folder
    set netlist [file join $::root build extracted sg13g2_inv_1.spice]
    set files [list \
        header.spice [margin::header typ] \
        netlist.spice ".include $netlist" \
        charge.spice ".param charge=[format %.6g [expr {$charge * 1e-15}]]"]
    set init [list "set num_threads=1" "set ng_nomodcheck"]
    foreach model [lsort [glob -directory $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi *.osdi]] {
        lappend init "osdi $model"
    }
    lappend files .spiceinit [join $init \n]
    foreach {name text} $files {
        set channel [open [file join $folder $name] w]
        puts $channel $text
        close $channel
    }
    file copy -force [file join $::cases inverter_hit.sp] $folder

    set here [pwd]
    cd $folder
    set status [catch {exec env PDK=ihp-sg13g2 ngspice -b inverter_hit.sp 2>@1} text]
    cd $here
    if {$status} {
        error "inverter deck at $charge fC: ngspice failed: [lindex [split [string trim $text] \n] end]"
    }
    foreach name {before lowest} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text -> value] || ![string is double -strict $value]} {
            error "inverter deck at $charge fC: no measure $name"
        }
        set values($name) $value
    }
    set vdd [dict get $margin::corners typ vdd]
    if {$values(before) < 0.9 * $vdd} {
        error "inverter deck at $charge fC: Y is at $values(before) V before the hit, not high"
    }
    return [expr {$values(lowest) < $vdd / 2.0}]
}

test margin-6.1 {a plain deck agrees with the bench on the inverter at typ} -setup {
    set netlist [file join $root build extracted sg13g2_inv_1.spice]
    if {![file readable $netlist]} {
        error "$netlist is missing (make sensor-margin extracts it)"
    }
} -body {
    set job [margin::job typ sg13g2_inv_1 [dict get $margin::kit sg13g2_inv_1] $scratch]
    file mkdir [file join $scratch typ]
    set channel [open [file join $scratch typ header.spice] w]
    puts $channel [margin::header typ]
    close $channel
    set entry [margin::parse typ/sg13g2_inv_1 [dict get [margin::run_all [list $job]] typ/sg13g2_inv_1]]
    lassign [dict get $entry interval] low high
    if {$low != $high} {
        error "the bench gives no number: [margin::charge [dict get $entry interval]] fC"
    }
    list [dict get $entry junction] \
        [inverter_hit [file join $scratch under] [expr {0.97 * $low}]] \
        [inverter_hit [file join $scratch over] [expr {1.03 * $low}]]
} -cleanup {
    file delete -force {*}[lmap name {typ under over} {file join $scratch $name}]
} -result {input_low:Y/n 0 1}

cleanupTests
file delete -force $scratch
