package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches charge_injection.tcl]
set cases [file join $root tests cases injection]
set small [file join $cases small.spice]

set scratch_handle [file tempfile scratch flare_injection]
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

proc names {junctions} {
    lmap junction $junctions {dict get $junction name}
}

proc threshold_upset {threshold charge} {
    expr {$charge >= $threshold}
}

proc candidate_upset {thresholds candidate charge} {
    expr {$charge >= [dict get $thresholds $candidate]}
}

proc within {value target share} {
    expr {abs($value / $target - 1.0) <= $share}
}

# junctions
test injection-1.1 "the small cell is read across continuation lines" -body {
    set circuit [injection::read_subckt $small flare_small]
    list [dict get $circuit ports] [llength [dict get $circuit devices]] \
        [lindex [dict get $circuit devices] 2]
} -result {{A B Y VDD VSS} 6 {name X2 type n drain mid gate B source VSS body VSS}}

test injection-1.2 "each net and type gives one junction" -body {
    injection::junctions [dict get [injection::read_subckt $small flare_small] devices]
} -result {{name Y/n net Y type n body VSS} {name Y/p net Y type p body VDD} {name mid/n net mid type n body VSS}}

test injection-1.3 "a device with drain and source on its body gives no junction" -body {
    set devices [dict get [injection::read_subckt $small flare_small] devices]
    injection::junctions [list [lindex $devices 4]]
} -result {}

test injection-1.4 "a device with its drain on its body gives only its source" -body {
    set devices [dict get [injection::read_subckt $small flare_small] devices]
    injection::junctions [list [lindex $devices 5]]
} -result {{name mid/n net mid type n body VSS}}

# bias limit
set bias_junctions {
    {name N/n net N type n body VSS}
    {name P/p net P type p body VDD}
}

test injection-2.1 "a reverse bias just past a tenth of the supply is hit" -body {
    names [lindex [injection::split_by_bias $bias_junctions {N 0.121 P 1.079 VSS 0 VDD 1.2} 1.2] 0]
} -result {N/n P/p}

test injection-2.2 "a reverse bias just under a tenth of the supply is not hit" -body {
    names [lindex [injection::split_by_bias $bias_junctions {N 0.119 P 1.081 VSS 0 VDD 1.2} 1.2] 1]
} -result {N/n P/p}

test injection-2.3 "an n node below its body and a p node above it are not reverse-biased" -body {
    lassign [injection::split_by_bias $bias_junctions {N -0.6 P 1.8 VSS 0 VDD 1.2} 1.2] hit low
    list [names $hit] [names $low]
} -result {{} {N/n P/p}}

test injection-2.4 "a junction whose net has no voltage fails" -body {
    failure {injection::reverse_bias {name N/n net N type n body VSS} {VSS 0}}
} -match glob -result {1 {FLARE INJECTION} {*no voltage for net N*}}

# bisection
test injection-3.1 "the bisection ends within 2 % above the threshold" -body {
    set result [injection::bisect [list threshold_upset 3.3e-15] 1e-15 1e-14]
    set charge [dict get $result charge]
    list [dict get $result bound] [expr {$charge >= 3.3e-15 && $charge <= 3.3e-15 * 1.02}]
} -result {inside 1}

test injection-3.2 "a threshold below the decade is bounded below" -body {
    set result [injection::bisect [list threshold_upset 0.5e-15] 1e-15 1e-14]
    list [dict get $result bound] [dict get $result charge]
} -result {below 1e-15}

test injection-3.3 "a threshold above the decade is bounded above" -body {
    set result [injection::bisect [list threshold_upset 2e-14] 1e-15 1e-14]
    list [dict get $result bound] [dict get $result charge]
} -result {above 1e-14}

# weakest candidates
set thresholds {a 2e-15 b 5e-15 c 3e-15 d 8e-15 e 1.5e-15}

proc kept {order count} {
    set result [injection::weakest $order [list candidate_upset $::thresholds] 1e-15 1e-14 $count]
    lmap entry [dict get $result kept] {
        set target [dict get $entry target]
        list $target [within [dict get $entry charge] [dict get $::thresholds $target] 0.02]
    }
}

test injection-4.1 "the weakest candidate is found when it comes first" -body {
    kept {e a c b d} 1
} -result {{e 1}}

test injection-4.2 "the weakest candidate is found when it comes last" -body {
    kept {d b c a e} 1
} -result {{e 1}}

test injection-4.3 "the three kept are the three weakest in order" -body {
    list [kept {d b c a e} 3] [kept {e a c b d} 3] [kept {b e d c a} 3]
} -result {{{e 1} {a 1} {c 1}} {{e 1} {a 1} {c 1}} {{e 1} {a 1} {c 1}}}

# missing and garbled netlists
proc netlist {name text} {
    makeFile [join $text \n] $name
}

test injection-5.1 "a missing netlist fails" -body {
    failure {injection::read_subckt [file join $scratch absent.spice] flare_small}
} -match glob -result {1 {FLARE INJECTION} {*cannot read the netlist*}}

test injection-5.2 "a device line too short fails" -body {
    set file [netlist short.spice {".subckt flare_small A Y VSS" "X0 Y A VSS" ".ends"}]
    failure {injection::read_subckt $file flare_small}
} -match glob -result {1 {FLARE INJECTION} {*garbled device line: X0 Y A VSS}}

test injection-5.3 "a device line without its body fails" -body {
    set file [netlist nobody.spice {".subckt flare_small A Y VSS" "X0 Y A VSS sg13_lv_nmos w=0.3u l=0.13u" ".ends"}]
    failure {injection::read_subckt $file flare_small}
} -match glob -result {1 {FLARE INJECTION} {*garbled device line*}}

test injection-5.4 "a device of an unknown model fails" -body {
    failure {injection::read_subckt $small flare_bipolar}
} -match glob -result {1 {FLARE INJECTION} {*model npn13G2, which is no transistor*}}

test injection-5.5 "a subcircuit without .ends fails" -body {
    set file [netlist open.spice {".subckt flare_small A Y VSS" "X0 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u"}]
    failure {injection::read_subckt $file flare_small}
} -match glob -result {1 {FLARE INJECTION} {*has no .ends}}

test injection-5.6 "a missing subcircuit fails" -body {
    failure {injection::read_subckt $small flare_large}
} -match glob -result {1 {FLARE INJECTION} {*no subcircuit flare_large}}

test injection-5.7 "a subcircuit without transistors fails" -body {
    set file [netlist empty.spice {".subckt flare_small A Y VSS" "C0 Y VSS 1e-16" ".ends"}]
    failure {injection::read_subckt $file flare_small}
} -match glob -result {1 {FLARE INJECTION} {*has no transistors}}

# ngspice output
set measures {{before "find v(a) at=0.5e-9"} {after "find v(a) at=9e-9"}}

proc output {args} {
    set lines {"" "Circuit: * flare charge injection hand" "" "No. of Data Rows : 508"}
    join [concat $lines $args] \n
}

test injection-6.1 "a good output gives the measures" -body {
    set text [output "points = 5.0800000000e+02" "finish = 1.0000000000e-08" \
        "before              =  -2.181921e-03" "after               =  -5.006176e-01"]
    injection::read_measures hand.sp $text 10e-9 $measures 0
} -result {before -2.181921e-03 after -5.006176e-01}

test injection-6.2 "a missing measure fails" -body {
    set text [output "points = 5.0800000000e+02" "finish = 1.0000000000e-08" \
        "before              =  -2.181921e-03" " meas tran after find v(a) at=9.000000e-09 failed!"]
    failure {injection::read_measures hand.sp $text 10e-9 $measures 0}
} -match glob -result {1 {FLARE INJECTION} {*measure after failed}}

test injection-6.3 "a transient that met the point limit fails as a crawl" -body {
    set text [output "1 : condition met: stop  after 20000" "doAnalyses: pause requested" \
        "points = 2.0000000000e+04" "finish = 1.0000000000e-08" \
        "before              =  -2.181921e-03" "after               =  -5.006176e-01"]
    failure {injection::read_measures hand.sp $text 10e-9 $measures 0}
} -match glob -result {1 {FLARE INJECTION} {*crawled*}}

test injection-6.4 "a transient that stops short fails" -body {
    set text [output "points = 5.0000000000e+01" "finish = 8.4560000000e-10" \
        "before              =  -2.181921e-03" "after               =  -5.006176e-01"]
    failure {injection::read_measures hand.sp $text 10e-9 $measures 0}
} -match glob -result {1 {FLARE INJECTION} {*stopped at 8.4560000000e-10 s*}}

test injection-6.5 "a nonzero status fails" -body {
    set text [output "points = 5.0800000000e+02" "finish = 1.0000000000e-08" \
        "before              =  -2.181921e-03" "after               =  -5.006176e-01"]
    failure {injection::read_measures hand.sp $text 10e-9 $measures 1}
} -match glob -result {1 {FLARE INJECTION} {*ngspice failed*}}

# hand checks with ngspice
proc run_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    injection::spiceinit $folder
    return $folder
}

test injection-7.1 "a 5 fC laser hit steps a lone 10 fF node down by Q/C" -setup {
    set folder [run_folder step]
} -body {
    # The 1 Tohm leak gives the node an operating point, and its 10 ms time
    # constant moves the step by about one part in a million over the 10 ns run.
    set junction {name a/n net a type n body 0}
    set deck [list "cnode a 0 10f" "rleak a 0 1e12" \
        [injection::hit_line $junction a 0 5e-15 laser 1e-9]]
    set values [injection::simulate $folder step $deck 10e-9 $measures]
    set step [expr {[dict get $values before] - [dict get $values after]}]
    expr {[within $step 0.5 0.02] ? "within 2 %" : "step of $step V"}
} -cleanup {
    file delete -force [file join $scratch step]
} -result {within 2 %}

test injection-7.2 "an n hit moves a node held high down" -setup {
    set folder [run_folder down]
} -body {
    set junction {name a/n net a type n body 0}
    set deck [list "vhigh top 0 1.2" "rpull top a 100k" "cnode a 0 10f" \
        [injection::hit_line $junction a 0 5e-15 laser 1e-9]]
    set values [injection::simulate $folder down $deck 10e-9 \
        {{before "find v(a) at=0.5e-9"} {least "min v(a) from=1e-9 to=10e-9"}}]
    list [expr {abs([dict get $values before] - 1.2) < 1e-3}] \
        [expr {[dict get $values least] < [dict get $values before] - 0.1}]
} -cleanup {
    file delete -force [file join $scratch down]
} -result {1 1}

test injection-7.3 "a p hit moves a node held low up" -setup {
    set folder [run_folder up]
} -body {
    set junction {name a/p net a type p body top}
    set deck [list "vhigh top 0 1.2" "rpull a 0 100k" "cnode a 0 10f" \
        [injection::hit_line $junction a top 5e-15 laser 1e-9]]
    set values [injection::simulate $folder up $deck 10e-9 \
        {{before "find v(a) at=0.5e-9"} {greatest "max v(a) from=1e-9 to=10e-9"}}]
    list [expr {abs([dict get $values before]) < 1e-3}] \
        [expr {[dict get $values greatest] > [dict get $values before] + 0.1}]
} -cleanup {
    file delete -force [file join $scratch up]
} -result {1 1}

# options and environment
test injection-8.1 "good options are read" -body {
    injection::options {--cell flare_sensor_s1 --reference 40 --weakest q/n,qb/p}
} -result {family sensor weakest {q/n qb/p} string {} only {} reference 40 cell flare_sensor_s1}

test injection-8.2 "an unknown option fails" -body {
    failure {injection::options {--cell flare_sensor_s1 --reference 40 --colour red}}
} -match glob -result {1 {FLARE INJECTION} {unknown option --colour}}

test injection-8.3 "a missing --cell fails" -body {
    failure {injection::options {--reference 40}}
} -match glob -result {1 {FLARE INJECTION} {no --cell}}

test injection-8.4 "a reference of 0 fails" -body {
    failure {injection::options {--cell flare_sensor_s1 --reference 0}}
} -match glob -result {1 {FLARE INJECTION} {--reference needs*}}

test injection-8.5 "a reference in words fails" -body {
    failure {injection::options {--cell flare_sensor_s1 --reference forty}}
} -match glob -result {1 {FLARE INJECTION} {--reference needs*}}

test injection-8.6 "a reference of nan fails" -body {
    failure {injection::options {--cell flare_sensor_s1 --reference nan}}
} -match glob -result {1 {FLARE INJECTION} {--reference needs*}}

test injection-8.7 "a reference of inf fails" -body {
    failure {injection::options {--cell flare_sensor_s1 --reference inf}}
} -match glob -result {1 {FLARE INJECTION} {--reference needs*}}

set signoff_names {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD PDK_ROOT}

proc save_environment {} {
    set saved {}
    foreach name $::signoff_names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
    }
    foreach name $::signoff_names {
        set ::env($name) [file join $::scratch [string tolower $name]]
    }
    set ::env(SIGNOFF_VDD) 1.2
    return $saved
}

proc restore_environment {saved} {
    foreach name $::signoff_names {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
}

test injection-8.8 "a missing SIGNOFF_NETLIST fails" -setup {
    set saved [save_environment]
    unset ::env(SIGNOFF_NETLIST)
} -body {
    failure {injection::environment}
} -cleanup {
    restore_environment $saved
} -result {1 {FLARE INJECTION} {SIGNOFF_NETLIST is not set}}

test injection-8.9 "a supply in words fails" -setup {
    set saved [save_environment]
    set ::env(SIGNOFF_VDD) high
} -body {
    failure {injection::environment}
} -cleanup {
    restore_environment $saved
} -result {1 {FLARE INJECTION} {SIGNOFF_VDD is no supply in volts}}

test injection-8.10 "a supply of nan fails" -setup {
    set saved [save_environment]
    set ::env(SIGNOFF_VDD) nan
} -body {
    failure {injection::environment}
} -cleanup {
    restore_environment $saved
} -result {1 {FLARE INJECTION} {SIGNOFF_VDD is no supply in volts}}

# string junctions for the missed count
proc targets {} {
    set circuit [injection::read_subckt $::small flare_small]
    lmap junction [injection::junctions [dict get $circuit devices]] {
        dict create name [dict get $junction name] state clear junction $junction
    }
}

test injection-9.1 "a missed count without string patterns fails" -body {
    failure {injection::missed {} [targets] {} {string {}} 4e-15}
} -result {1 {FLARE INJECTION} {a family with a kept state needs --string to count missed junctions}}

test injection-9.2 "string patterns that match no junction fail" -body {
    failure {injection::missed {} [targets] {} {string {n[0-9]*}} 4e-15}
} -result {1 {FLARE INJECTION} {no reverse-biased junction lies on the string nets n[0-9]*}}

test injection-9.3 "a junction known below the reference is not missed, one known above is" -body {
    set hit [lmap target [targets] {expr {[dict get $target junction net] eq "Y" ? $target : [continue]}}]
    set kept [lmap target $hit {dict create target $target charge [expr {[dict get $target name] eq "Y/n" ? 3e-15 : 5e-15}] bound inside}]
    injection::missed {} $hit $kept {string Y} 4e-15
} -output {*missed at 4 fC: Y/p*} -match glob -result 1

file delete -force $scratch
cleanupTests
