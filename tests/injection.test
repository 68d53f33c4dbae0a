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

# every-junction options
test injection-10.1 "good every-junction options are read" -body {
    injection::options {--cell flare_hardened_inverter_triple --family hardened_inverter --every --low 1 --high 200}
} -result {family hardened_inverter weakest {} string {} only {} reference {} cell flare_hardened_inverter_triple every 1 low 1 high 200}

test injection-10.2 "--every without --high fails" -body {
    failure {injection::options {--cell c --every --low 1}}
} -result {1 {FLARE INJECTION} {--every needs --low and --high in fC}}

test injection-10.3 "--every without --low fails" -body {
    failure {injection::options {--cell c --high 200 --every}}
} -result {1 {FLARE INJECTION} {--every needs --low and --high in fC}}

test injection-10.4 "a low equal to the high fails" -body {
    failure {injection::options {--cell c --every --low 2 --high 2}}
} -result {1 {FLARE INJECTION} {--low must be below --high}}

test injection-10.5 "a low just under the high is taken" -body {
    dict get [injection::options {--cell c --every --low 1.99 --high 2}] low
} -result 1.99

test injection-10.6 "a low above the high fails" -body {
    failure {injection::options {--cell c --every --low 300 --high 200}}
} -result {1 {FLARE INJECTION} {--low must be below --high}}

test injection-10.7 "a low of nan and a high of 0 fail" -body {
    list [failure {injection::options {--cell c --every --low nan --high 200}}] \
        [failure {injection::options {--cell c --every --low 1 --high 0}}]
} -result {{1 {FLARE INJECTION} {--low needs a charge in fC above 0}} {1 {FLARE INJECTION} {--high needs a charge in fC above 0}}}

test injection-10.8 "--low without --every fails" -body {
    failure {injection::options {--cell c --reference 4 --low 1}}
} -result {1 {FLARE INJECTION} {--low needs --every}}

test injection-10.9 "--every with --reference fails" -body {
    failure {injection::options {--cell c --every --low 1 --high 200 --reference 4}}
} -result {1 {FLARE INJECTION} {--every searches from --low to --high and takes no --reference}}

test injection-10.10 "--islands without a value fails" -body {
    failure {injection::options {--cell c --reference 4 --islands}}
} -result {1 {FLARE INJECTION} {option --islands has no value}}

# islands
test injection-11.1 "good islands are read, a pwell just over 2.1 um included" -body {
    injection::read_islands kp:nwell:4:3,kn:pwell:2.11:5
} -result {{net kp kind nwell width 4 length 3} {net kn kind pwell width 2.11 length 5}}

test injection-11.2 "a pwell of 2.1 um fails" -body {
    failure {injection::read_islands kn:pwell:5:2.1}
} -result {1 {FLARE INJECTION} {--islands entry 'kn:pwell:5:2.1': an isolbox needs a width and a length above 2.1 um}}

test injection-11.3 "a pwell of 5.7 um width and length together fails, one just above passes" -body {
    list [lindex [failure {injection::read_islands kn:pwell:2.85:2.85}] 2] \
        [dict get [lindex [injection::read_islands kn:pwell:2.86:2.85] 0] width]
} -result {{--islands entry 'kn:pwell:2.85:2.85': an isolbox needs a width and a length above 5.7 um together} 2.86}

test injection-11.4 "an nwell island may be smaller than an isolbox" -body {
    dict get [lindex [injection::read_islands kp:nwell:1:0.5] 0] length
} -result 0.5

test injection-11.5 "entries of three and of five fields fail" -body {
    list [failure {injection::read_islands kp:nwell:4}] [failure {injection::read_islands kp:nwell:4:3:1}]
} -result {{1 {FLARE INJECTION} {--islands entry 'kp:nwell:4' is not NET:KIND:W:L}} {1 {FLARE INJECTION} {--islands entry 'kp:nwell:4:3:1' is not NET:KIND:W:L}}}

test injection-11.6 "an entry without a net, an empty entry and a space fail" -body {
    list [lindex [failure {injection::read_islands :nwell:4:3}] 2] \
        [lindex [failure {injection::read_islands kp:nwell:4:3,}] 2] \
        [lindex [failure {injection::read_islands {kp:nwell:4: 3}}] 2]
} -result {{--islands entry ':nwell:4:3' is not NET:KIND:W:L} {--islands entry '' is not NET:KIND:W:L} {--islands entry 'kp:nwell:4: 3' is not NET:KIND:W:L}}

test injection-11.7 "an unknown kind fails" -body {
    failure {injection::read_islands kp:deepwell:4:3}
} -result {1 {FLARE INJECTION} {--islands entry 'kp:deepwell:4:3' has the unknown kind 'deepwell' (nwell or pwell)}}

test injection-11.8 "sizes of 0, nan and in words fail" -body {
    lmap entry {kp:nwell:0:3 kp:nwell:4:nan kp:nwell:four:3} {
        lindex [failure {injection::read_islands $entry}] 2
    }
} -result {{--islands entry 'kp:nwell:0:3' needs a width and a length in um above 0} {--islands entry 'kp:nwell:4:nan' needs a width and a length in um above 0} {--islands entry 'kp:nwell:four:3' needs a width and a length in um above 0}}

test injection-11.9 "a net named twice fails" -body {
    failure {injection::read_islands kp:nwell:4:3,kp:nwell:5:3}
} -result {1 {FLARE INJECTION} {--islands names the net kp twice}}

set hardened [file join $root tests cases hardened_bench inverter.spice]

proc devices {cell} {
    dict get [injection::read_subckt $::hardened $cell] devices
}

test injection-12.1 "a net with p diffusion in two wells gives a junction in each" -body {
    names [injection::junctions [devices flare_hardened_inverter_bulk]]
} -result {Y/p@inb Y/p@kp inb/n inb/p kn/n kn/p kp/p}

test injection-12.2 "a junction in a second well is hit towards that well" -body {
    injection::find [injection::junctions [devices flare_hardened_inverter_bulk]] Y/p@inb
} -result {name Y/p@inb net Y type p body inb}

test injection-13.1 "islands on the bodies of their own device type pass" -body {
    injection::check_islands [injection::read_islands kp:nwell:4:3,inb:nwell:3:3] [devices flare_hardened_inverter_bulk]
} -result {}

test injection-13.2 "an island on a net that is no body fails" -body {
    failure {injection::check_islands [injection::read_islands Y:nwell:4:3] [devices flare_hardened_inverter_bulk]}
} -result {1 {FLARE INJECTION} {island on Y: no device has Y as its body}}

test injection-13.3 "an nwell island under n devices fails" -body {
    failure {injection::check_islands [injection::read_islands kn:nwell:4:3] [devices flare_hardened_inverter_triple]}
} -result {1 {FLARE INJECTION} {island on kn is a nwell, but only n devices have kn as their body}}

test injection-13.4 "an nwell island is n over VSS and a pwell island p under VDD" -body {
    lmap island [injection::read_islands kp:nwell:4:3,kn:pwell:5:4] {injection::island_junction $island}
} -result {{name kp/well net kp type n body VSS} {name kn/well net kn type p body VDD}}

test injection-13.5 "islands are the split ddnwpsub and isolbox" -body {
    set index 0
    lmap island [injection::read_islands kp:nwell:4:3,kn:pwell:5.5:4] {
        injection::island_line [incr index] $island xdut.[dict get $island net]
    }
} -result {{xisland1 xdut.kp VSS flare_ddnwpsub w=4u l=3u} {xisland2 xdut.kn VDD VSS flare_isolbox w=5.5u l=4u}}

# the kit's diodes
test injection-14.1 "the kit's ddnwpsub and isolbox take the pins and sizes the bench gives" -body {
    injection::check_diodes
} -result {}

proc nokit {text} {
    set saved $::env(PDK_ROOT)
    set folder [file join $::scratch nokit ihp-sg13g2 libs.tech ngspice models]
    file mkdir $folder
    set channel [open [file join $folder diodes.lib] w]
    puts $channel [join $text \n]
    close $channel
    set ::env(PDK_ROOT) [file join $::scratch nokit]
    try {
        return [failure injection::check_diodes]
    } finally {
        set ::env(PDK_ROOT) $saved
        file delete -force [file join $::scratch nokit]
    }
}

test injection-14.2 "an isolbox with other pins fails" -body {
    nokit {".subckt ddnwpsub NWell bn" ".params" "+l=3u" "+w=3u" ".ends ddnwpsub" ".subckt isolbox NWell isosub bn" ".params" "+l=3u" "+w=3u" ".ends isolbox"}
} -match glob -result {1 {FLARE INJECTION} {*isolbox has the pins NWell isosub bn, the bench connects isosub NWell bn}}

test injection-14.3 "a ddnwpsub without a length fails" -body {
    nokit {".subckt ddnwpsub NWell bn" ".params" "+w=3u" ".ends ddnwpsub" ".subckt isolbox isosub NWell bn" ".params" "+l=3u" "+w=3u" ".ends isolbox"}
} -match glob -result {1 {FLARE INJECTION} {*ddnwpsub takes no parameter l}}

test injection-14.4 "a kit without diodes fails" -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $scratch nokit]
    try {
        failure injection::check_diodes
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result {1 {FLARE INJECTION} {*cannot read the kit's diodes}}

# counted steps
proc counted {rejected} {
    output "points = 5.0800000000e+02" "finish = 1.0000000000e-08" \
        "before              =  -2.181921e-03" "after               =  -5.006176e-01" \
        "Accepted timepoints = 508" "Rejected timepoints = $rejected" "Transient iterations = 1100"
}

test injection-15.1 "a transient that rejected as many steps as the limit passes" -body {
    injection::read_measures hand.sp [counted $injection::rejected_limit] 10e-9 $measures 0 1
} -result {before -2.181921e-03 after -5.006176e-01}

test injection-15.2 "a transient that rejected one step more fails as a crawl" -body {
    failure {injection::read_measures hand.sp [counted [expr {$injection::rejected_limit + 1}]] 10e-9 $measures 0 1}
} -match glob -result {1 {FLARE INJECTION} {*crawled: the transient rejected more than 5000 steps}}

test injection-15.3 "a counted transient without its count fails" -body {
    set text [output "points = 5.0800000000e+02" "finish = 1.0000000000e-08" \
        "before              =  -2.181921e-03" "after               =  -5.006176e-01"]
    failure {injection::read_measures hand.sp $text 10e-9 $measures 0 1}
} -match glob -result {1 {FLARE INJECTION} {*ngspice gave no count of rejected steps}}

test injection-15.4 "a garbled count fails" -body {
    failure {injection::read_measures hand.sp [counted many] 10e-9 $measures 0 1}
} -match glob -result {1 {FLARE INJECTION} {*garbled count of rejected steps: many}}

test injection-15.5 "a time step too small is named as the reason" -body {
    set text [output {doAnalyses: TRAN:  Timestep too small; time = 5.12862e-09, timestep = 2.5125e-23: trouble with node "xdut.kp"} \
        "tran simulation(s) aborted" "Error: measure  after  find(AT) : out of interval"]
    failure {injection::read_measures hand.sp $text 10e-9 $measures 1 1}
} -result {1 {FLARE INJECTION} {deck hand.sp: ngspice failed: timestep too small at 5.12862e-09 s, trouble with node "xdut.kp"}}

test injection-15.6 "a time step too small at the start is named as the reason" -body {
    set text [output {doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node "vsupply#branch"} \
        "Error: indexing a scalar (time)"]
    failure {injection::read_measures hand.sp $text 10e-9 $measures 1 1}
} -result {1 {FLARE INJECTION} {deck hand.sp: ngspice failed: timestep too small at the initial time point, trouble with node "vsupply#branch"}}

# every junction
test injection-16.1 "the least charge is found in both orders" -body {
    set first {charge 3e-15 bound inside target a}
    set second {charge 2e-15 bound inside target b}
    list [dict get [injection::least [list $first $second]] target] \
        [dict get [injection::least [list $second $first]] target]
} -result {b b}

test injection-16.2 "no charges to take the least of fails" -body {
    failure {injection::least {}}
} -result {1 {FLARE INJECTION} {no charges to take the least of}}

proc every_targets {names {holds 1}} {
    lmap name $names {
        dict create name $name state input_low junction [dict create name $name net [lindex [split $name /] 0]] holds $holds
    }
}

# Bisections answer from a table of thresholds; bad/n fails as a crawled run would.
proc every_with {thresholds targets} {
    rename injection::upset_at saved_upset_at
    proc injection::upset_at {setup shape target charge} [format {
        set name [dict get $target junction name]
        if {$name eq "bad/n"} {
            injection::fail "deck run0001.sp: crawled: the transient needed more than 20000 points"
        }
        expr {$charge >= [dict get {%s} $name]}
    } $thresholds]
    set injection::transients 0
    try {
        return [failure {injection::every {} $targets 1e-15 10e-15}]
    } finally {
        rename injection::upset_at {}
        rename saved_upset_at injection::upset_at
    }
}

test injection-17.1 "every junction gets a line and the least is the figure, in both orders" -body {
    set thresholds {a/n 3e-15 b/p 5e-15}
    list [every_with $thresholds [every_targets {a/n b/p}]] [every_with $thresholds [every_targets {b/p a/n}]]
} -match glob -output {junction input_low a/n 3.0* inside
junction input_low b/p 5.0* inside
qcrit_fc = 3.0*
failed = 0
transients = 0
junction input_low b/p 5.0* inside
junction input_low a/n 3.0* inside
qcrit_fc = 3.0*
failed = 0
transients = 0
} -result {{0 {} {}} {0 {} {}}}

test injection-17.2 "a failed junction is marked, the others go on and the bench fails at the end" -body {
    every_with {a/n 3e-15} [every_targets {bad/n a/n}]
} -match glob -output {junction input_low bad/n failed deck run0001.sp: crawled: the transient needed more than 20000 points
junction input_low a/n 3.0* inside
qcrit_fc = 3.0*
failed = 1
transients = 0
} -result {1 {FLARE INJECTION} {1 of 2 junctions failed}}

test injection-17.3 "a junction of a state that does not hold fails without a run" -body {
    every_with {a/n 3e-15} [every_targets {a/n} 0]
} -output {junction input_low a/n failed the output leaves its level without a hit
failed = 1
transients = 0
} -result {1 {FLARE INJECTION} {1 of 1 junctions failed}}

test injection-17.4 "junctions that upset above the range are bounds" -body {
    every_with {a/n 20e-15} [every_targets {a/n}]
} -output {junction input_low a/n 10 above
note: no junction upsets the cell at 10 fC
qcrit_fc = 10
failed = 0
transients = 0
} -result {0 {} {}}

test injection-17.5 "every mode without a reverse-biased junction fails" -body {
    failure {injection::every {} {} 1e-15 10e-15}
} -result {1 {FLARE INJECTION} {no junction is reverse-biased in a threshold state}}

# The lone node of test 7.2 stands in for a cell: a run cut at 10 points
# is a failed junction, never an upset or a pass.
test injection-17.6 "a run that meets the point bound fails its junction" -setup {
    set folder [run_folder bound]
    set saved $injection::point_limit
    set injection::point_limit 10
    rename injection::run saved_run
    proc injection::run {setup state measures {hit {}}} {
        lassign $hit junction charge shape
        set deck [list "vhigh top 0 1.2" "rpull top a 100k" "cnode a 0 10f" \
            [injection::hit_line $junction a 0 $charge $shape 1e-9]]
        injection::simulate [dict get $setup folder] bound $deck 10e-9 \
            {{before "find v(a) at=0.5e-9"} {after "find v(a) at=9e-9"}}
    }
} -body {
    set injection::transients 0
    set targets [list [dict create name a/n state hold junction {name a/n net a type n body 0} holds 1]]
    failure {injection::every [dict create folder $folder] $targets 1e-15 10e-15}
} -cleanup {
    rename injection::run {}
    rename saved_run injection::run
    set injection::point_limit $saved
    file delete -force $folder
} -match glob -output {junction hold a/n failed deck *bound.sp: crawled: the transient needed more than 10 points
failed = 1
transients = 1
} -result {1 {FLARE INJECTION} {1 of 1 junctions failed}}

file delete -force $scratch
cleanupTests
